"""Tests of the gm second opinion (kavsize.gmcheck)."""
import os
import shutil
import subprocess
import sys

import pytest

import planted_logs
from kavsize import gmcheck
from kavsize.gmcheck import CheckError, compare, figure_blocks, fit_k, gm_blocks, read_gm_log

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
# the sizing on which the measured log tests/cases/gm2_tt.log was taken
PARAM = os.path.join(CASES, "gm2_sizing.param")
MATCHED, FAST = "gm_unit_matched", "gm_unit_fast"


def case(name):
    return planted_logs.case(name)


# ---------------------------------------------------------------- log reader

@pytest.mark.parametrize("cell,vtune,gm,track", [
    (MATCHED, 50, 6.82845, -0.442225),
    (FAST, 50, 6.95758, 0.513979),
    (MATCHED, 231.4, 32.3332, -0.182177),
    (FAST, 242.9, 34.037, 0.394491),
    (MATCHED, 600, 82.9695, -0.164646),
    (FAST, 400, 56.1865, 0.321955),
])
def test_reads_each_cell_at_each_point(cell, vtune, gm, track):
    g, t = read_gm_log(case("gm2_tt.log"), cell, vtune)
    assert g == pytest.approx(gm)
    assert t == pytest.approx(track)


def test_blocks_of_the_bench():
    blocks = gm_blocks(case("gm2_tt.log"), FAST)
    assert [b["vtune_mv"] for b in blocks] == [50, 100, 200, 231.4, 242.9, 400, 600]
    assert all(len(b["gm_us"]) == 1 and len(b["track_mv"]) == 2 for b in blocks)


def test_once_a_run_figures_land_in_the_last_block():
    last = figure_blocks(case("gm2_tt.log"))[-1]["figures"]
    assert last["matched_gm_span"] == [8.21874]
    assert last["fast_settle_ns"] == [86.9284]


def test_unknown_cell_fails():
    with pytest.raises(CheckError, match="unknown cell gm_unit: one of gm_unit_matched, gm_unit_fast"):
        read_gm_log(case("gm2_tt.log"), "gm_unit", 50)


@pytest.mark.parametrize("name,cell,word", [
    # a garbled figure of the other cell still stops the reader
    ("gm2_tt_garbled.log", MATCHED, r"gm2_tt_garbled.log:\d+: unparsed figure line: fast_gm_us = 13.9x155"),
    ("gm2_tt_garbled.log", FAST, r"unparsed figure line: fast_gm_us = 13.9x155"),
    ("gm2_tt_matched_no_gm50.log", MATCHED, "0 matched_gm_us values at vtune_mv = 50"),
    ("gm2_tt_fast_gm50_twice.log", FAST, "2 fast_gm_us values at vtune_mv = 50"),
    ("gm2_tt_before_vtune.log", MATCHED, r":18: matched_track_mv before any vtune_mv line"),
    ("gm2_tt_before_vtune.log", FAST, r":18: matched_track_mv before any vtune_mv line"),
    ("gm2_tt_ffhot_header.log", MATCHED, "not a run at the typical corner"),
    ("gm2_tt_ffhot_header.log", FAST, "not a run at the typical corner"),
])
def test_bad_logs_fail(name, cell, word):
    print(f"reading {name} for {cell}")
    with pytest.raises(CheckError, match=word):
        read_gm_log(case(name), cell, 50)


def test_missing_gm_of_one_cell_leaves_the_other():
    assert read_gm_log(case("gm2_tt_matched_no_gm50.log"), FAST, 50)[0] == pytest.approx(6.95758)


def test_absent_vtune_fails():
    with pytest.raises(CheckError, match="0 blocks at vtune_mv = 75"):
        read_gm_log(case("gm2_tt.log"), MATCHED, 75)


def test_missing_log_fails():
    with pytest.raises(OSError):
        read_gm_log(case("no_such.log"), MATCHED, 50)


# ---------------------------------------------------------------- comparison and fit

def test_compare_limits():
    tol = gmcheck.TOLERANCE
    assert compare(1.0 + tol - 0.001, 1.0)[0]
    assert not compare(1.0 + tol + 0.001, 1.0)[0]
    assert compare(1.0 - tol + 0.001, 1.0)[0]
    assert not compare(1.0 - tol - 0.001, 1.0)[0]


def test_compare_catches_factor_2_both_ways():
    assert not compare(2.0, 1.0)[0]
    assert not compare(1.0, 2.0)[0]


def test_compare_catches_wrong_polarity():
    assert not compare(-1.0, 1.0)[0]
    assert not compare(1.0, -1.0)[0]
    assert not compare(1.0, 0.0)[0]


def synthetic(k, vt, vds, vgs_list):
    return [(v, k * ((v - vt) * vds - vds * vds / 2)) for v in vgs_list]


def test_fit_recovers_k_and_vt():
    pts = synthetic(40e-6, 0.65, 0.05, [1.55 + 0.01 * i for i in range(21)])
    k, vt = fit_k(pts, 0.05)
    assert k == pytest.approx(40e-6, rel=1e-9)
    assert vt == pytest.approx(0.65, rel=1e-9)


def test_fit_order_of_points_does_not_matter():
    pts = synthetic(40e-6, 0.65, 0.05, [1.55 + 0.01 * i for i in range(21)])
    assert fit_k(pts[::-1], 0.05)[0] == pytest.approx(fit_k(pts, 0.05)[0])


def test_fit_refuses_wrong_sense():
    pts = [(v, -i) for v, i in synthetic(40e-6, 0.65, 0.05, [1.55, 1.65, 1.75])]
    with pytest.raises(CheckError):
        fit_k(pts, 0.05)


@pytest.mark.parametrize("pts,vds", [([(1.6, 1e-6), (1.7, 2e-6)], 0.05),
                                     ([(1.6, 1e-6), (1.7, 2e-6), (1.8, 3e-6)], 0.0),
                                     ([(1.6, 1e-6), (1.6, 2e-6), (1.6, 3e-6)], 0.05)])
def test_fit_refuses_too_little(pts, vds):
    with pytest.raises(CheckError):
        fit_k(pts, vds)


# ---------------------------------------------------------------- whole check (ngspice)

def test_whole_check_on_the_reference_log(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed: a check that cannot run fails"
    ok, text = gmcheck.run(case("gm2_tt.log"), PARAM, 50, workdir=str(tmp_path))
    print(text)
    assert ok, text
    assert "gmcheck: gm_unit_matched, vtune 50 mV" in text and "gmcheck: gm_unit_fast, vtune 50 mV" in text


@pytest.mark.parametrize("name,bad", [
    ("gm2_tt_matched_wrong_sense.log", MATCHED), ("gm2_tt_fast_wrong_sense.log", FAST),
    ("gm2_tt_matched_factor2.log", MATCHED), ("gm2_tt_fast_factor2.log", FAST),
    ("gm2_tt_matched_other_edge.log", MATCHED), ("gm2_tt_fast_other_edge.log", FAST),
])
def test_whole_check_catches_planted_logs(tmp_path, name, bad):
    ok, text = gmcheck.run(case(name), PARAM, 50, workdir=str(tmp_path))
    print(text)
    assert not ok, text
    assert text.endswith(f"gmcheck: FAIL: {bad}")

    # the other cell alone passes
    other = FAST if bad == MATCHED else MATCHED
    ok, text = gmcheck.run(case(name), PARAM, 50, cells=[other], workdir=str(tmp_path))
    assert ok, text


def test_cli_fails_on_one_cell_and_on_an_unknown_cell():
    base = [sys.executable, "-m", "kavsize", "gmcheck", "--param", PARAM]
    r = subprocess.run(base + ["--log", case("gm2_tt_fast_factor2.log")], cwd=ROOT, capture_output=True,
                       text=True, timeout=300)
    print(r.stdout)
    assert r.returncode == 1 and r.stdout.rstrip().endswith("gmcheck: FAIL: gm_unit_fast"), r.stdout + r.stderr
    r = subprocess.run(base + ["--log", case("gm2_tt.log"), "--cell", "nokit_unit"], cwd=ROOT,
                       capture_output=True, text=True, timeout=300)
    print(r.stdout)
    assert r.returncode == 1 and "gmcheck: FAIL: unknown cell nokit_unit" in r.stdout, r.stdout + r.stderr


def test_hand_k_against_square_law_numbers(tmp_path):
    # the sweep's k = uCox*W/L for M1 (W = 2 x 5.54 um, L = 12.31 um) gives uCox 153 uA/V2 at tt;
    # the bounds 100..220 uA/V2 leave out a factor of 2 either way, as from W and L swapped in
    # the deck or m left out
    params = gmcheck.read_params(PARAM)
    k, vt = fit_k(gmcheck.triode_sweep(params, str(tmp_path), 0.05), 0.05)
    ucox = k * params["m1_l"] / (params["m1_w"] * params["m1_nf"])
    print(f"uCox {ucox * 1e6:.1f} uA/V2, VT {vt:.3f} V")
    assert 100e-6 < ucox < 220e-6
    assert 0.4 < vt < 0.9
