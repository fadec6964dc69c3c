"""Tests of the gm second opinion (kavsize.gmcheck)."""
import os
import shutil

import pytest

from kavsize import gmcheck
from kavsize.gmcheck import CheckError, compare, fit_k, read_gm_log

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
# the hand start point, the sizing of the measured log tests/cases/gm_tt.log
PARAM = os.path.join(ROOT, "tests", "cases", "hand_start.param")


def case(name):
    return os.path.join(CASES, name)


def test_reads_the_50mv_block():
    gm, track = read_gm_log(case("gm_tt.log"), 50)
    assert gm == pytest.approx(2.24846)
    assert track == pytest.approx(0.477597)


def test_reads_another_block():
    gm, _ = read_gm_log(case("gm_tt.log"), 400)
    assert gm == pytest.approx(18.1323)


@pytest.mark.parametrize("name", ["gm_tt_garbled.log", "gm_tt_no_gm.log", "gm_ffhot_header.log"])
def test_bad_logs_fail(name):
    with pytest.raises(CheckError):
        read_gm_log(case(name), 50)


def test_absent_vtune_fails():
    with pytest.raises(CheckError):
        read_gm_log(case("gm_tt.log"), 75)


def test_missing_log_fails():
    with pytest.raises(OSError):
        read_gm_log(case("no_such.log"), 50)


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



def test_whole_check_on_the_schematic_log(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed: a check that cannot run fails"
    ok, text = gmcheck.run(case("gm_tt.log"), PARAM, 50, workdir=str(tmp_path))
    assert ok, text


@pytest.mark.parametrize("name", ["gm_tt_wrong_sense.log", "gm_tt_factor2.log", "gm_tt_other_edge.log"])
def test_whole_check_catches_planted_logs(tmp_path, name):
    ok, text = gmcheck.run(case(name), PARAM, 50, workdir=str(tmp_path))
    assert not ok, text


def test_hand_k_against_square_law_numbers(tmp_path):
    # the sweep's k = uCox*W/L for M1 (W = 2 x 3 um, L = 20 um) gave uCox 148 uA/V2 at tt when
    # this test was written (issue 2); the bounds 100..220 uA/V2 leave out a factor of 2 either
    # way, as from W and L swapped in the deck or m left out
    params = gmcheck.read_params(PARAM)
    k, vt = fit_k(gmcheck.triode_sweep(params, str(tmp_path), 0.05), 0.05)
    ucox = k * params["m1_l"] / (params["m1_w"] * params["m1_nf"])
    assert 100e-6 < ucox < 220e-6
    assert 0.4 < vt < 0.9
