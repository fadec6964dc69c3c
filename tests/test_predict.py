"""Tests of kavsize predict's readers, margins and worst corner (kavsize.predict), without the
device tables or ngspice, and of one corner's prediction on the stand-in tables of test_model.
The CLI runs stop before any table is read."""
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys

import pytest

import planted_logs
from kavsize import model as mdl
from kavsize.params import read_params
from kavsize.predict import (GM_VTUNE_MV, MC_CORNER, SPEC_ROWS, Design, PredictError, _per_corner, _rows,
                             bench_points, check_points, compare_gm, compare_offsets, disagreement_md,
                             gm_bench_figures, judged_rows, margin, offset_points, offset_runs, predict, read_counts,
                             read_rows, report_md, three_sigma, worst)
from kavsize.spec import SpecError, read_spec
from test_model import TT, FakeTables, design_v2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
PARAM = os.path.join(ROOT, "sizing", "lpf_bridge.param")
COUNTS = os.path.join(ROOT, "sizing", "lpf_bridge.counts.yaml")
SPEC = os.path.join(ROOT, "spec", "lpf_bridge.yaml")
LIMITS = os.path.join(ROOT, "signoff", "lpf.limits.toml")
# the sizing on which the reference logs tests/cases/gm2_tt.log and gm2_offset_tt.log were taken
GM_PARAM = os.path.join(CASES, "gm2_sizing.param")
GM_LOG = os.path.join(CASES, "gm2_tt.log")
CELLS = ("gm_unit_matched", "gm_unit_fast")
PREFIX = {"gm_unit_matched": "matched", "gm_unit_fast": "fast"}


def case(name):
    return planted_logs.case(name)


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

def gm_points():
    return check_points(read_params(GM_PARAM), GM_VTUNE_MV)


def test_bench_points_in_rising_vtune():
    assert bench_points(read_params(GM_PARAM)) == [("50", 50.0), ("100", 100.0), ("200", 200.0),
                                                   ("vtune_lo", 231.4), ("vtune_hi", 242.9),
                                                   ("400", 400.0), ("600", 600.0)]
    assert [n for n, _ in gm_points()] == ["50", "100", "200", "vtune_lo", "vtune_hi", "400"]


def test_bench_points_without_the_edges():
    p = read_params(GM_PARAM)
    del p["vtune_lo"], p["vtune_hi"]
    assert [n for n, _ in bench_points(p)] == ["50", "100", "200", "400", "600"]


@pytest.mark.parametrize("gone", ["vtune_lo", "vtune_hi"])
def test_comparisons_need_both_edges(gone):
    p = read_params(GM_PARAM)
    del p[gone]
    with pytest.raises(PredictError, match=f"no .param {gone}"):
        check_points(p, GM_VTUNE_MV)
    with pytest.raises(PredictError, match=f"no .param {gone}"):
        offset_points(p)


def test_gm_bench_figures_both_cells():
    f = gm_bench_figures(GM_LOG, gm_points())
    assert f == {"gm_unit_matched": {"50": 6.82845, "100": 13.8208, "200": 27.8946, "vtune_lo": 32.3332,
                                     "vtune_hi": 33.9596, "400": 56.1212},
                 "gm_unit_fast": {"50": 6.95758, "100": 13.9155, "200": 27.9758, "vtune_lo": 32.4116,
                                  "vtune_hi": 34.037, "400": 56.1865}}


@pytest.mark.parametrize("name,word", [
    ("gm2_tt_matched_no_gm50.log", "no matched_gm_us at vtune 50 mV"),
    ("gm2_tt_fast_no_gm_lo.log", "no fast_gm_us at vtune 231.4 mV"),
    ("gm2_tt_matched_gm200_twice.log", "1 blocks and 2 matched_gm_us values at vtune 200 mV"),
    ("gm2_tt_fast_gm50_twice.log", "1 blocks and 2 fast_gm_us values at vtune 50 mV"),
    # a bench run on another sizing: its vtune_hi block is at 243 mV, the sizing's at 242.9 mV
    ("gm2_tt_stale_hi.log", "no matched_gm_us at vtune 242.9 mV"),
    ("gm2_tt_garbled.log", r"gm2_tt_garbled.log:83: unparsed figure line: fast_gm_us = 13.9x155"),
    ("gm2_tt_nan.log", r"gm2_tt_nan.log:31: unparsed figure line: matched_gm_us = nan"),
    ("gm2_tt_before_vtune.log", r":18: matched_track_mv before any vtune_mv line"),
    ("gm2_tt_ffhot_header.log", "not a run at the typical corner"),
    ("gm2_tt_no_such_file.log", "no gm bench log"),
])
def test_gm_bench_figures_fail(name, word):
    print(f"reading {name}")
    with pytest.raises(PredictError, match=word):
        gm_bench_figures(case(name), gm_points())


def fake_cells(gm_s=2.0e-6, offset_v=3.0e-3, names=("50", "100", "200", "vtune_lo", "vtune_hi", "400", "600")):
    """Predicted unit cells of equal figures at every point."""
    v = {"50": 50.0, "100": 100.0, "200": 200.0, "vtune_lo": 231.4, "vtune_hi": 242.9, "400": 400.0, "600": 600.0}
    return {c: {"transconductor": j, "regulator": "folded", "gate_cm_v": 1.65, "at_bench_cm": True,
                "points": {n: {"vtune_mv": v[n], "gm_s": gm_s, "offset_3sigma_v": offset_v} for n in names}}
            for c, j in zip(CELLS, (1, 4))}


@pytest.mark.parametrize("measured,ok", [
    (2.4, True),     # ratio 1.2, just inside
    (2.41, False),   # 1.205, just past
    (1.6, True),     # 0.8, just inside
    (1.59, False),   # 0.795, just past
    (4.0, False),    # a factor 2
    (-2.0, False),   # a sign flip
])
@pytest.mark.parametrize("cell", CELLS)
def test_compare_gm_one_cell_off(measured, ok, cell):
    names = [n for n, _ in gm_points()]
    figures = {c: {n: (measured if c == cell else 2.0) for n in names} for c in CELLS}
    rows = compare_gm(fake_cells(), figures)
    assert [(r["cell"], r["point"]) for r in rows] == [(c, n) for c in CELLS for n in names]
    assert [r["ok"] for r in rows if r["cell"] == cell] == [ok] * len(names)
    assert all(r["ok"] for r in rows if r["cell"] != cell)
    assert rows[0 if cell == CELLS[0] else len(names)]["ratio"] == pytest.approx(measured / 2.0)


def test_compare_gm_one_point_off():
    names = [n for n, _ in gm_points()]
    figures = {c: {n: 2.0 for n in names} for c in CELLS}
    figures["gm_unit_fast"]["vtune_hi"] = 2.5
    bad = [(r["cell"], r["point"]) for r in compare_gm(fake_cells(), figures) if not r["ok"]]
    assert bad == [("gm_unit_fast", "vtune_hi")]


def test_compare_needs_the_bench_common_mode():
    cells = fake_cells()
    cells["gm_unit_fast"].update(at_bench_cm=False, gate_cm_v=1.386)
    with pytest.raises(PredictError, match="unit gm of gm_unit_fast: .* gates at 1.386 V, not at the bench's vcm"):
        compare_gm(cells, {"gm_unit_fast": {"50": 2.0}})


# ---------------------------------------------------------------- offset Monte Carlo

TEMPLATE = case("gm2_offset_template.log")
OFFSET_KEYS = [f"{PREFIX[c]}_{f}" for c in CELLS for f in ("vos_mv", "vos_lo_mv", "vos_hi_mv")]


def write_samples(folder, samples):
    """tt_sample_1 .. N in folder, each run.log the template with one sample's figures
    ({figure: mV}, every other figure 0)."""
    with open(TEMPLATE) as fh:
        text = fh.read()
    for n, values in enumerate(samples, 1):
        d = folder / f"tt_sample_{n}"
        d.mkdir(parents=True)
        (d / "run.log").write_text(text.format(**{k: f"{values.get(k, 0.0):.9g}" for k in OFFSET_KEYS}))
    return str(folder)


def opoints():
    return offset_points(read_params(GM_PARAM))


def test_template_is_the_reference_log():
    # the template with the reference run's figures is the reference run's log
    with open(case("gm2_offset_tt.log")) as fh:
        ref = fh.read()
    with open(TEMPLATE) as fh:
        text = fh.read()
    figures = {"matched_vos_mv": "-4.99614E-09", "fast_vos_mv": "4.32244E-08", "matched_vos_lo_mv": "8.42495E-11",
               "fast_vos_lo_mv": "3.91585E-10", "matched_vos_hi_mv": "-1.22078E-09", "fast_vos_hi_mv": "1.30799E-09"}
    assert text.format(**figures) == ref


def test_reads_the_reference_log_as_one_sample(tmp_path):
    sample = tmp_path / "run" / "tt_sample_1"
    sample.mkdir(parents=True)
    shutil.copy(case("gm2_offset_tt.log"), sample / "run.log")
    shutil.copytree(sample, tmp_path / "run" / "tt_sample_2")
    runs = offset_runs(str(tmp_path / "run"), opoints())
    assert runs["samples"] == 2
    assert runs["values"]["gm_unit_fast"] == {"50": [4.32244e-08] * 2, "vtune_lo": [3.91585e-10] * 2,
                                               "vtune_hi": [1.30799e-09] * 2}
    assert runs["values"]["gm_unit_matched"]["vtune_hi"] == [-1.22078e-09] * 2


def test_three_sigma_by_hand():
    # 20 times +a and 20 times -a about a mean of 5: sum of squares 40 a^2 over 39
    a = 0.7
    values = [5 + a * (-1) ** i for i in range(40)]
    assert three_sigma(values) == pytest.approx(3 * a * math.sqrt(40 / 39), rel=1e-12)
    # 1, 2, 3, 4, 5 eight times: deviations 4 + 1 + 0 + 1 + 4 = 10 a round, 80 over 39
    values = [1.0, 2.0, 3.0, 4.0, 5.0] * 8
    assert three_sigma(values) == pytest.approx(3 * math.sqrt(80 / 39), rel=1e-12)
    assert three_sigma(values[::-1]) == pytest.approx(three_sigma(values), rel=1e-12)


def test_three_sigma_of_one_value_fails():
    with pytest.raises(PredictError, match="1 value: a spread needs 2 or more"):
        three_sigma([1.0])


def spread(ratio, predicted_mv=3.0, n=40):   # fake_cells' 3 sigma
    """n values of +-a whose 3 sigma (n - 1) is ratio times predicted_mv."""
    a = ratio * predicted_mv / 3 / math.sqrt(n / (n - 1))
    return [a * (-1) ** i for i in range(n)]


@pytest.mark.parametrize("ratio,ok", [(1.21, False), (1.19, True), (0.81, True), (0.79, False), (1.0, True)])
@pytest.mark.parametrize("key", OFFSET_KEYS)
def test_offset_ratio_limits(tmp_path, key, ratio, ok):
    # one figure at the ratio, the others at the prediction, through sample logs
    unit = spread(1.0)
    off = spread(ratio)
    folder = write_samples(tmp_path / "run", [{k: (off[i] if k == key else unit[i]) for k in OFFSET_KEYS}
                                              for i in range(40)])
    pts = opoints()
    rows = compare_offsets(fake_cells(), offset_runs(folder, pts), pts)
    figure = {"50": "vos_mv", "vtune_lo": "vos_lo_mv", "vtune_hi": "vos_hi_mv"}
    hit = [r for r in rows if f"{PREFIX[r['cell']]}_{figure[r['point']]}" == key]
    assert len(rows) == 6 and len(hit) == 1
    print(f"{key}: ratio {hit[0]['ratio']:.4f}, {'ok' if hit[0]['ok'] else 'outside'}")
    assert hit[0]["ratio"] == pytest.approx(ratio, rel=1e-6)
    assert hit[0]["ok"] is ok
    assert all(r["ok"] for r in rows if r is not hit[0])
    assert hit[0]["samples"] == 40 and hit[0]["predicted_3sigma_mv"] == pytest.approx(3.0)


def test_offset_rows_carry_the_points(tmp_path):
    folder = write_samples(tmp_path / "run", [{"fast_vos_lo_mv": 1.0}, {"fast_vos_lo_mv": 3.0}])
    pts = opoints()
    rows = compare_offsets(fake_cells(), offset_runs(folder, pts), pts)
    assert [(r["cell"], r["vtune_mv"]) for r in rows] == [(c, v) for c in CELLS for v in (50, 231.4, 242.9)]
    r = rows[4]
    assert r["mean_mv"] == pytest.approx(2.0)
    assert r["measured_3sigma_mv"] == pytest.approx(3 * math.sqrt(2))


@pytest.mark.parametrize("planted,word", [
    ("gm2_offset_tt_no_matched_hi.log", r"matched_vos_hi_mv printed 0 times \(want 1\)"),
    ("gm2_offset_tt_fast_twice.log", r"fast_vos_mv printed 2 times \(lines 25, 26\)"),
    ("gm2_offset_tt_garbled.log", r"run.log:42: unparsed figure line: fast_vos_lo_mv = 3.91x585E-10"),
    ("gm2_offset_tt_stale_lo.log", "matched_vos_lo_mv printed at vtune 231.5 mV, the sizing's point is 231.4 mV"),
    ("gm2_offset_tt_ffhot_header.log", "not a run at the typical corner"),
])
def test_offset_bad_sample_fails(tmp_path, planted, word):
    folder = write_samples(tmp_path / "run", [{} for _ in range(5)])
    shutil.copy(case(planted), tmp_path / "run" / "tt_sample_3" / "run.log")
    print(f"sample 3 is {planted}")
    with pytest.raises(PredictError, match=word):
        offset_runs(folder, opoints())


def test_offset_one_sample_fails(tmp_path):
    folder = write_samples(tmp_path / "run", [{}])
    with pytest.raises(PredictError, match="1 sample: a spread needs 2 or more"):
        offset_runs(folder, opoints())


def test_offset_no_folder_fails(tmp_path):
    with pytest.raises(PredictError, match="no offset run folder"):
        offset_runs(str(tmp_path / "nothing"), opoints())


def test_offset_folder_without_samples_fails(tmp_path):
    (tmp_path / "run" / "tt").mkdir(parents=True)
    with pytest.raises(PredictError, match="no tt_sample_N folder"):
        offset_runs(str(tmp_path / "run"), opoints())


def test_offset_gap_in_the_samples_fails(tmp_path):
    folder = write_samples(tmp_path / "run", [{} for _ in range(4)])
    shutil.rmtree(tmp_path / "run" / "tt_sample_2")
    with pytest.raises(PredictError, match="numbered 1, 3, 4, not 1 .. 3"):
        offset_runs(folder, opoints())


def test_offset_sample_without_log_fails(tmp_path):
    folder = write_samples(tmp_path / "run", [{} for _ in range(3)])
    os.remove(tmp_path / "run" / "tt_sample_2" / "run.log")
    with pytest.raises(PredictError, match="no .*tt_sample_2/run.log"):
        offset_runs(folder, opoints())


def test_offset_nominal_folder_beside_the_samples_is_left_out(tmp_path):
    folder = write_samples(tmp_path / "run", [{"matched_vos_mv": 1.0}, {"matched_vos_mv": -1.0}])
    (tmp_path / "run" / "tt").mkdir()
    assert offset_runs(folder, opoints())["samples"] == 2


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


# ---------------------------------------------------------------- unit cells, on the stand-in tables

def design_with_points(**points):
    d = design_v2()
    d.params.update(points)
    d.paths = {"limits": LIMITS, "param": "stand-in", "counts": "stand-in", "spec": SPEC}
    return d


def test_unit_cells_at_the_seven_points_by_role():
    d = design_with_points(vtune_lo=0.2314, vtune_hi=0.2429)
    m = mdl.Model(FakeTables(), d, TT)
    cells = _per_corner(m, d.spec, d.params)["unit_cells"]
    assert list(cells) == ["gm_unit_matched", "gm_unit_fast"]
    for cell, j, reg in (("gm_unit_matched", 1, "two_path"), ("gm_unit_fast", 4, "folded")):
        u = cells[cell]
        assert (u["transconductor"], u["regulator"], u["at_bench_cm"]) == (j, reg, True)
        assert [p["vtune_mv"] for p in u["points"].values()] == [50, 100, 200, 231.4, 242.9, 400, 600]
        for p in u["points"].values():
            assert p["gm_s"] == pytest.approx(m.gm_half(p["vtune_mv"] * 1e-3, j), rel=1e-12)
            assert p["offset_3sigma_v"] == pytest.approx(3 * m.unit_offset_sigma(p["vtune_mv"] * 1e-3, j), rel=1e-12)
    # the folded regulator's offset is not the two-path one's
    for name in ("50", "vtune_lo", "vtune_hi"):
        a = cells["gm_unit_matched"]["points"][name]["offset_3sigma_v"]
        b = cells["gm_unit_fast"]["points"][name]["offset_3sigma_v"]
        assert abs(a / b - 1) > 0.1, name


def test_unit_cells_on_v1_are_not_at_the_bench_common_mode():
    d = design_with_points(vtune_lo=0.2314, vtune_hi=0.2429)
    d.structure = dataclasses.replace(d.structure, damping="v1")
    m = mdl.Model(FakeTables(), d, TT)
    cells = _per_corner(m, d.spec, d.params)["unit_cells"]
    assert cells["gm_unit_matched"]["at_bench_cm"] and not cells["gm_unit_fast"]["at_bench_cm"]
    with pytest.raises(PredictError, match="unit offset of gm_unit_fast"):
        compare_offsets(cells, {"values": {}}, [])


def checks():
    gm = [("schematic", "gm.log", [
        {"cell": "gm_unit_fast", "point": "vtune_hi", "vtune_mv": 242.9, "predicted_us": 34.0, "measured_us": 42.0,
         "ratio": 42 / 34, "ok": False}])]
    off = [("mc", "runs", [
        {"cell": "gm_unit_matched", "point": "vtune_lo", "vtune_mv": 231.4, "samples": 40, "mean_mv": 0.1,
         "measured_3sigma_mv": 5.0, "predicted_3sigma_mv": 5.2, "ratio": 5 / 5.2, "ok": True}])]
    return gm, off


def test_report_carries_the_unit_cells_and_both_checks():
    d = design_with_points(vtune_lo=0.2314, vtune_hi=0.2429)
    result = predict(d, FakeTables(), [TT])
    gm, off = checks()
    md = report_md(result, d, gm, "kavsize predict", head=False, offset_checks=off)
    assert "| tt | gm_unit_fast | 2.250 | 4.500 | 9.000 | 10.413 | 10.931 | 18.000 | 27.000 |" in md
    assert "| schematic (gm.log) | gm_unit_fast | 242.9 | 34.000 | 42.000 | 1.235 | NO |" in md
    assert "| mc (runs) | gm_unit_matched | 231.4 | 40 | +0.100 | 5.000 | 5.200 | 0.962 | yes |" in md
    u = result["corners"][0]["unit_cells"]["gm_unit_fast"]["points"]
    line = next(x for x in md.splitlines() if x.startswith("| tt | gm_unit_fast | ") and x.count("|") == 10)
    assert line == "| tt | gm_unit_fast | " + " | ".join(f"{p['offset_3sigma_v'] * 1e3:.2f}" for p in u.values()) + " |"


def test_report_without_the_edges_says_so():
    d = design_with_points()
    result = predict(d, FakeTables(), [TT])
    assert list(result["corners"][0]["unit_cells"]["gm_unit_matched"]["points"]) == ["50", "100", "200", "400", "600"]
    md = report_md(result, d, [], "kavsize predict", head=False)
    assert "The sizing holds no vtune_lo and no vtune_hi" in md
    assert "No offset Monte Carlo was given (--offset-runs)" in md


# ---------------------------------------------------------------- CLI: bench logs read before the tables

def predict_cli(tmp_path, *extra):
    tables = tmp_path / "tables"
    tables.mkdir()
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "kavsize", "predict", GM_PARAM, "--counts", COUNTS,
                        "--tables", str(tables), "--out", str(out), *extra],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(r.stdout)
    assert not out.exists()
    return r


def test_cli_good_logs_reach_the_tables(tmp_path):
    folder = write_samples(tmp_path / "runs", [{"matched_vos_mv": 1.0}, {"matched_vos_mv": -1.0}])
    r = predict_cli(tmp_path, "--gm-log", f"schematic={GM_LOG}", "--offset-runs", f"mc={folder}")
    assert r.returncode == 1, r.stdout + r.stderr
    assert "make char" in r.stdout, r.stdout + r.stderr


@pytest.mark.parametrize("planted,word", [
    ("gm2_offset_tt_no_matched_hi.log", "matched_vos_hi_mv printed 0 times"),
    ("gm2_offset_tt_garbled.log", "unparsed figure line: fast_vos_lo_mv = 3.91x585E-10"),
])
def test_cli_bad_sample_fails_before_the_tables(tmp_path, planted, word):
    folder = write_samples(tmp_path / "runs", [{} for _ in range(3)])
    shutil.copy(case(planted), tmp_path / "runs" / "tt_sample_2" / "run.log")
    r = predict_cli(tmp_path, "--offset-runs", f"mc={folder}")
    assert r.returncode == 1 and "predict: FAIL: " in r.stdout and word in r.stdout, r.stdout + r.stderr
    assert "make char" not in r.stdout


@pytest.mark.parametrize("extra,word", [
    (("--offset-runs", "runs"), "--offset-runs 'runs': want LABEL=DIR"),
    (("--gm-log", "=x.log"), "--gm-log '=x.log': want LABEL=PATH"),
    (("--gm-log", f"s={case('gm2_tt_fast_no_gm_lo.log')}"), "no fast_gm_us at vtune 231.4 mV"),
    (("--offset-runs", "mc=build/no_such_folder"), "no offset run folder build/no_such_folder"),
    (("--offset-runs", f"mc={CASES}", "--corners", "ss_hot"), "need the tt corner among the corners run"),
])
def test_cli_refuses_bad_options(tmp_path, extra, word):
    r = predict_cli(tmp_path, *extra)
    assert r.returncode == 1 and word in r.stdout, r.stdout + r.stderr


def test_cli_sizing_without_the_edges_fails_a_comparison(tmp_path):
    text = open(GM_PARAM).read()
    stripped = re.sub(r"^\.param vtune_(lo|hi) = .*\n", "", text, flags=re.M)
    assert stripped != text
    param = tmp_path / "lpf_bridge.param"
    param.write_text(stripped)
    tables = tmp_path / "tables"
    tables.mkdir()
    r = subprocess.run([sys.executable, "-m", "kavsize", "predict", str(param), "--counts", COUNTS, "--tables",
                        str(tables), "--out", str(tmp_path / "out"), "--gm-log", f"s={GM_LOG}"],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(r.stdout)
    assert r.returncode == 1 and "no .param vtune_lo, vtune_hi" in r.stdout, r.stdout + r.stderr


# ---------------------------------------------------------------- limits of the spec file and of the limits file

BAND = os.path.join(CASES, "spec_band_100k_500k.yaml")
LOOSE = os.path.join(CASES, "spec_offset_10_supply_500.yaml")


def test_committed_spec_keeps_the_limits_files_figures():
    """make predict passes spec/lpf_bridge.yaml: every row is judged on the limits file's figures."""
    rows = read_rows(LIMITS)
    judged, notes = judged_rows(rows, read_spec(SPEC), LIMITS)
    assert notes == [] and disagreement_md(notes) == []
    assert list(judged) == list(rows)
    for name, r in rows.items():
        assert judged[name].get("min") == pytest.approx(r.get("min")), name
        assert judged[name].get("max") == pytest.approx(r.get("max")), name
        want = f"{SPEC} {SPEC_ROWS[name][0]}" if name in SPEC_ROWS else f"{LIMITS} [[spec]] {name}"
        assert judged[name]["source"] == want


def test_band_of_the_spec_file_is_judged_and_said():
    judged, notes = judged_rows(read_rows(LIMITS), read_spec(BAND), LIMITS)
    assert (judged["fc_low"]["max"], judged["fc_high"]["min"]) == (100e3, 500e3)
    assert judged["fc_low"].get("min") is None and judged["fc_high"].get("max") is None
    assert judged["offset_lo"]["max"] == pytest.approx(6.0) and judged["dc_gain"]["max"] == 0.5
    assert notes == [
        f"the spec file's limit of fc_low, max 100 kHz ({BAND} fc_lo), is judged, not the limits file's "
        f"max 300 kHz ({LIMITS} [[spec]] fc_low)",
        f"the spec file's limit of fc_high, min 500 kHz ({BAND} fc_hi), is judged, not the limits file's "
        f"min 1.5 MHz ({LIMITS} [[spec]] fc_high)"]
    assert disagreement_md(notes)[2] == f"- The spec file's limit of fc_low, max 100 kHz ({BAND} fc_lo), is " \
                                        f"judged, not the limits file's max 300 kHz ({LIMITS} [[spec]] fc_low)."


def test_offset_and_supply_of_the_spec_file_are_judged_and_said():
    judged, notes = judged_rows(read_rows(LIMITS), read_spec(LOOSE), LIMITS)
    for name in ("offset_lo", "offset_hi"):
        assert (judged[name]["min"], judged[name]["max"]) == (pytest.approx(-10.0), pytest.approx(10.0))
    assert judged["supply_current"]["max"] == pytest.approx(500.0)
    assert [n.split(",")[0] for n in notes] == [f"the spec file's limit of {n}"
                                                for n in ("offset_lo", "offset_hi", "supply_current")]
    assert notes[2] == (f"the spec file's limit of supply_current, max 500 uA ({LOOSE} supply_current), is judged, "
                        f"not the limits file's max 300 uA ({LIMITS} [[spec]] supply_current)")


@pytest.mark.parametrize("gone", ["fc_high", "thd"])
def test_judged_rows_without_a_row_to_compare_fails(gone):
    rows = {n: r for n, r in read_rows(LIMITS).items() if n != gone}
    with pytest.raises(PredictError, match=rf"no \[\[spec\]\] row {gone}"):
        judged_rows(rows, read_spec(SPEC), LIMITS)


@pytest.mark.parametrize("change,word", [({"unit": "kHz"}, "unit 'kHz', not 'Hz'"),
                                         ({"min": "1.5 MHz"}, "limit '1.5 MHz' is not a finite number"),
                                         ({"min": float("nan")}, "limit nan is not a finite number"),
                                         ({"min": None}, "row fc_high has no limit")])
def test_judged_rows_with_a_garbled_row_fails(change, word):
    rows = read_rows(LIMITS)
    rows["fc_high"] = {k: v for k, v in {**rows["fc_high"], **change}.items() if v is not None}
    with pytest.raises(PredictError, match=word):
        judged_rows(rows, read_spec(SPEC), LIMITS)


def hand_corner(name, fc_min=200e3, fc_max=1e6, offset_mv=1.0, supply_ua=100.0):
    """A corner's figures as _per_corner gives them, only those the rows read: fc at the control
    ends, and tuned to both edges the offset 3 sigma, THD and supply current."""
    tuned = {lab: {"vds_v": 0.3, "in_control_range": True, "offset_sigma_v": offset_mv / 3e3,
                   "dc_gain_sigma_db": 0.01, "supply": {"total": supply_ua * 1e-6}, "thd": {"biquad_db": -60.0}}
             for lab in ("lo", "hi")}
    ends = {end: {"fc_hz": fc, "dc_gain_db": 0.0} for end, fc in (("ictl_min", fc_min), ("ictl_max", fc_max))}
    return {"corner": name, "ends": ends, "tuned": tuned}


@pytest.mark.parametrize("spec,row,field,near,far,inside,past", [
    (BAND, "fc_low", "fc_min", 100e3, 60e3, 99.9e3, 100.1e3),
    (BAND, "fc_high", "fc_max", 500e3, 800e3, 500.1e3, 499.9e3),
    (LOOSE, "supply_current", "supply_ua", 500.0, 200.0, 499.9, 500.1)])
@pytest.mark.parametrize("order", [1, -1])
def test_spec_limit_just_past_each_side_at_the_worst_corner(spec, row, field, near, far, inside, past, order):
    """Two corners of unequal figures in either order: the one nearer the spec file's limit is the
    worst; just inside it the row is met, just past it missed."""
    rows, _ = judged_rows(read_rows(LIMITS), read_spec(spec), LIMITS)
    for value, met in ((inside, True), (past, False)):
        per = [hand_corner(MC_CORNER, **{field: value}), hand_corner("ss_hot", **{field: far})][::order]
        r = _rows({row: rows[row]}, per)[row]
        print(f"{row}: {value} at tt, {far} at ss_hot: worst {r['worst']['corner']}, margin {r['margin']:+.4g}")
        assert r["worst"]["corner"] == MC_CORNER and r["worst"]["value"] == pytest.approx(value)
        assert r["met"] is met and r["source"] == f"{spec} {SPEC_ROWS[row][0]}"


@pytest.mark.parametrize("row", ["offset_lo", "offset_hi"])
@pytest.mark.parametrize("value,met", [(9.99, True), (10.01, False)])
def test_offset_just_past_the_spec_files_limit(row, value, met):
    rows, _ = judged_rows(read_rows(LIMITS), read_spec(LOOSE), LIMITS)
    r = _rows({row: rows[row]}, [hand_corner("ss_hot", offset_mv=20.0), hand_corner(MC_CORNER, offset_mv=value)])[row]
    assert r["worst"]["value"] == pytest.approx(value) and r["met"] is met


def test_report_names_each_limits_source():
    d = design_with_points(vtune_lo=0.2314, vtune_hi=0.2429)
    d.spec, d.paths["spec"] = read_spec(LOOSE), LOOSE
    md = report_md(predict(d, FakeTables(), [TT]), d, [], "kavsize predict", head=False)
    assert "| row | limit | limit from | worst corner |" in md
    assert f"| supply_current | max 500 uA | {LOOSE} supply_current |" in md
    assert f"| offset_hi | -10 .. 10 mV | {LOOSE} offset |" in md
    assert f"| dc_gain | -0.5 .. 0.5 dB | {LIMITS} [[spec]] dc_gain |" in md
    # the head lines are kavsize predict's own; kavsize size writes them in its report
    assert "is judged, not" not in md


def test_cli_says_the_spec_file_disagrees_before_the_tables(tmp_path):
    r = run_predict(tmp_path, "--spec", BAND)
    print(r.stdout)
    assert r.returncode == 1 and "make char" in r.stdout
    lines = [x for x in r.stdout.splitlines() if "is judged" in x]
    assert lines == ["predict: the spec file's limit of fc_low, max 100 kHz (" + BAND + " fc_lo), is judged, not the "
                     "limits file's max 300 kHz (signoff/lpf.limits.toml [[spec]] fc_low)",
                     "predict: the spec file's limit of fc_high, min 500 kHz (" + BAND + " fc_hi), is judged, not the "
                     "limits file's min 1.5 MHz (signoff/lpf.limits.toml [[spec]] fc_high)"]


def test_cli_committed_spec_says_nothing_extra(tmp_path):
    r = run_predict(tmp_path)
    assert r.returncode == 1 and "make char" in r.stdout and "is judged" not in r.stdout, r.stdout + r.stderr


@pytest.mark.parametrize("name,field", [("spec_supply_garbled.yaml", "supply_current"),
                                        ("spec_no_offset.yaml", "offset")])
def test_spec_field_missing_or_garbled_fails(tmp_path, name, field):
    with pytest.raises(SpecError, match=field):
        Design(PARAM, COUNTS, os.path.join(CASES, name))
    r = run_predict(tmp_path, "--spec", os.path.join(CASES, name))
    print(r.stdout)
    assert r.returncode == 1 and "predict: FAIL" in r.stdout and field in r.stdout and name in r.stdout
