"""Tests of kavsize predict's readers, margins and worst corner (kavsize.predict), without the
device tables or ngspice, and of one corner's prediction on the stand-in tables of test_model.
The CLI runs stop before any table is read."""
import dataclasses
import os
import re
import subprocess
import sys

import pytest

from kavsize import model as mdl
from kavsize.params import read_params
from kavsize.predict import (Design, PredictError, _per_corner, compare_gm, gm_bench_figures, margin,
                             read_counts, read_rows, worst)
from test_model import TT, FakeTables, design_v2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PARAM = os.path.join(ROOT, "sizing", "lpf_bridge.param")
COUNTS = os.path.join(ROOT, "sizing", "lpf_bridge.counts.yaml")
SPEC = os.path.join(ROOT, "spec", "lpf_bridge.yaml")
LIMITS = os.path.join(ROOT, "signoff", "lpf.limits.toml")
GM_LOG = os.path.join(CASES, "gm_tt.log")


def case(name):
    return os.path.join(CASES, name)


# ---------------------------------------------------------------- counts

def test_read_counts_committed():
    c = read_counts(COUNTS)
    assert list(c) == ["units", "c1_units", "c2_units", "c1_trim", "c2_trim"]
    for k, v in c.items():
        assert type(v) is int and v >= (0 if k.endswith("trim") else 1), k


@pytest.mark.parametrize("name,word", [
    ("predict_counts_missing_field.yaml", "c2_units is missing"),
    ("predict_counts_extra_field.yaml", "unknown field c3_units"),
    ("predict_counts_zero.yaml", r"c1_units = 0 is not a whole number >= 1"),
    ("predict_counts_half.yaml", r"units = 1\.5 is not"),
    ("predict_counts_string.yaml", r"c2_units = '12' is not"),
    ("predict_counts_bool.yaml", r"units = True is not"),
    ("predict_counts_trim_negative.yaml", r"c1_trim = -1 is not a whole number >= 0"),
    ("predict_counts_not_yaml.yaml", "predict_counts_not_yaml.yaml: not YAML"),
    ("predict_counts_not_mapping.yaml", "predict_counts_not_mapping.yaml: not a mapping"),
    # kavsize/predict.py line 62 catches yaml.YAMLError only: the UnicodeDecodeError escapes
    # (kavsize predict prints a traceback, not a FAIL line). The spec and corner readers catch it.
    ("predict_counts_not_utf8.yaml", "predict_counts_not_utf8.yaml"),
    ("predict_counts_no_such_file.yaml", "no counts file .*predict_counts_no_such_file.yaml"),
])
def test_read_counts_fails(name, word):
    with pytest.raises(PredictError, match=word):
        read_counts(case(name))


# ---------------------------------------------------------------- margin

@pytest.mark.parametrize("value,lo,hi,want", [
    (299, None, 300, 1.0),          # fc_low, max 300
    (301, None, 300, -1.0),
    (1.499e6, 1.5e6, None, -1e3),   # fc_high, min 1.5e6
    (0.49, -0.5, 0.5, 0.01),        # dc_gain, -0.5 .. 0.5
    (-0.49, -0.5, 0.5, 0.01),
    (0.51, -0.5, 0.5, -0.01),
    (-0.51, -0.5, 0.5, -0.01),
])
def test_margin(value, lo, hi, want):
    assert margin(value, lo, hi) == pytest.approx(want, abs=1e-9)


def test_margin_none_value():
    assert margin(None, None, 300) is None


def test_margin_no_limit_raises():
    with pytest.raises(PredictError, match="without a limit"):
        margin(1.0)


# ---------------------------------------------------------------- worst

def pts(*values):
    return [{"id": i, "value": v} for i, v in enumerate(values)]


@pytest.mark.parametrize("values,lo,hi,want", [
    ((290, 310), None, 300, 310),     # max row: the larger
    ((310, 290), None, 300, 310),
    ((1.4e6, 1.6e6), 1.5e6, None, 1.4e6),   # min row: the smaller
    ((1.6e6, 1.4e6), 1.5e6, None, 1.4e6),
    ((0.1, -0.4), -0.5, 0.5, -0.4),   # two-sided: the farther from the middle
    ((-0.4, 0.1), -0.5, 0.5, -0.4),
    ((0.4, -0.1), -0.5, 0.5, 0.4),
    ((-0.1, 0.4), -0.5, 0.5, 0.4),
])
def test_worst_picks_least_margin_either_order(values, lo, hi, want):
    w, m = worst(pts(*values), lo, hi)
    assert w["value"] == want
    assert m == pytest.approx(margin(want, lo, hi))


@pytest.mark.parametrize("values", [(None, -1e9), (-1e9, None), (None, 299), (299, None)])
def test_worst_none_picked_over_any_number(values):
    w, m = worst(pts(*values), None, 300)
    assert w["value"] is None and m is None


def test_worst_tie_keeps_first():
    w, _ = worst(pts(310, 310), None, 300)
    assert w["id"] == 0
    w, _ = worst(pts(0.25, -0.25), -0.5, 0.5)
    assert w["id"] == 0


def test_worst_empty_raises():
    with pytest.raises(PredictError, match="no point"):
        worst([], None, 300)


# ---------------------------------------------------------------- rows

def test_read_rows_binding():
    assert list(read_rows(LIMITS)) == ["fc_low", "fc_high", "dc_gain", "dc_gain_mc_lo", "dc_gain_mc_hi",
                                       "offset_lo", "offset_hi", "thd", "supply_current", "tune_loop_pm",
                                       "cm_loop_pm"]


@pytest.mark.parametrize("name,word", [
    ("predict_rows_nolimit.toml", "without a name or a limit"),
    ("predict_rows_garbled.toml", "not TOML"),
    ("predict_rows_no_such_file.toml", "cannot read"),
])
def test_read_rows_fails(name, word):
    with pytest.raises(PredictError, match=word):
        read_rows(case(name))


# ---------------------------------------------------------------- gm bench log

def test_gm_bench_figures_tt():
    # gm_tt.log: gm_us 2.24846, 4.49766, 9.03949, 18.1323 at vtune 50, 100, 200, 400 mV
    f = gm_bench_figures(GM_LOG)
    want = {50: 2.24846, 100: 4.49766, 200: 9.03949, 400: 18.1323}
    assert {v: f[v] for v in want} == want


@pytest.mark.parametrize("name,word", [
    ("predict_gm_no200.log", "no gm_us at vtune 200 mV"),
    ("predict_gm_garbled.log", r"predict_gm_garbled.log:63: unparsed figure line: gm_us = 4.49x766"),
    # the shared reader (kavsize.gmcheck.gm_blocks) stops at the first figure before any vtune_mv:
    # in this case a track_mv on line 14, before the moved gm_us of line 23
    ("predict_gm_before_vtune.log", r":14: track_mv before any vtune_mv"),
    ("predict_gm_no_such_file.log", "no gm bench log"),
])
def test_gm_bench_figures_fail(name, word):
    with pytest.raises(PredictError, match=word):
        gm_bench_figures(case(name))


@pytest.mark.parametrize("measured,ok", [
    (2.4, True),     # ratio 1.2, just inside
    (2.41, False),   # 1.205, just past
    (1.6, True),     # 0.8, just inside
    (1.59, False),   # 0.795, just past
    (4.0, False),    # a factor 2
    (-2.0, False),   # a sign flip
])
def test_compare_gm(measured, ok):
    predicted = {str(v): 2.0e-6 for v in (50, 100, 200, 400)}
    rows = compare_gm(predicted, {v: measured for v in (50, 100, 200, 400)})
    assert [r[0] for r in rows] == [50, 100, 200, 400]
    assert [r[4] for r in rows] == [ok] * 4
    assert rows[0][3] == pytest.approx(measured / 2.0)


# ---------------------------------------------------------------- Design

def edited_param(tmp_path, name, new):
    """sizing/lpf_bridge.param with the line of .param NAME replaced by NEW (None: deleted)."""
    with open(PARAM) as fh:
        text = fh.read()
    pat = re.compile(rf"^\.param\s+{name}\s*=.*\n", re.M)
    assert len(pat.findall(text)) == 1, f"{PARAM}: .param {name} not found once"
    path = tmp_path / "lpf_bridge.param"
    path.write_text(pat.sub("" if new is None else f".param {name} = {new}\n", text))
    return str(path)


def test_design_reads_the_committed_sizing():
    d = Design(PARAM, COUNTS, SPEC)
    assert d.params["ictl_min"] < d.params["ictl_max"]


def test_design_missing_param(tmp_path):
    with pytest.raises(PredictError, match=r"no \.param ictl_max"):
        Design(edited_param(tmp_path, "ictl_max", None), COUNTS, SPEC)


@pytest.mark.parametrize("factor", [1.0, 1.03])   # ictl_min equal to ictl_max, above it
def test_design_control_ends_out_of_order(tmp_path, factor):
    imax = read_params(PARAM)["ictl_max"]
    with pytest.raises(PredictError, match="ictl_min .* ictl_max .* not 0 < min < max"):
        Design(edited_param(tmp_path, "ictl_min", f"{imax * factor * 1e6:.6g}u"), COUNTS, SPEC)


@pytest.mark.parametrize("vcm", ["1.651", "1.649"])
def test_design_vcm_other_than_spec(tmp_path, vcm):
    with pytest.raises(PredictError, match=r"vcm = .* the spec file's vcm is 1.65 V"):
        Design(edited_param(tmp_path, "vcm", vcm), COUNTS, SPEC)


# ---------------------------------------------------------------- CLI

def run_predict(tmp_path, *extra):
    tables = tmp_path / "tables"
    tables.mkdir()
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "kavsize", "predict", "sizing/lpf_bridge.param",
                        "--tables", str(tables), "--out", str(out), *extra],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert not out.exists()
    return r


def test_cli_missing_tables_name_make_char(tmp_path):
    r = run_predict(tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    assert any("make char" in line for line in r.stdout.splitlines()), r.stdout + r.stderr


def test_cli_unknown_corner_lists_allowed(tmp_path):
    r = run_predict(tmp_path, "--corners", "nokit")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "'nokit'" in r.stdout
    assert "allowed: tt, ss_hot, ff_cold, ss_cold, ff_hot, ss, ff, all" in r.stdout


# ---------------------------------------------------------------- per corner, on the stand-in tables

@pytest.mark.parametrize("damping", ["v1", "v2"])
def test_headroom_takes_the_least_vov_of_the_four(damping):
    d = design_v2()
    d.structure = dataclasses.replace(d.structure, damping=damping)
    m = mdl.Model(FakeTables(), d, TT)
    t = _per_corner(m, d.spec, d.params)["tuned"]["hi"]
    v = t["vds_v"]
    want = min(m.vov(v, j) for j in (1, 2, 3, 4)) - v - d.spec.swing_vpp_diff / 4
    assert t["headroom_v"] == pytest.approx(want, abs=1e-9)


def test_x_pole_takes_the_lower_of_gm1_and_gm3():
    d = design_v2()
    m = mdl.Model(FakeTables(), d, TT)
    t = _per_corner(m, d.spec, d.params)["tuned"]["hi"]
    v = t["vds_v"]
    assert t["x_pole_hz"] == pytest.approx(min(m.x_pole(v, j)[0] for j in (1, 3)))
