"""Tests of kavsize size (kavsize.size, kavsize.arrays): the optimiser on a case whose optimum is
known by hand, the worst corner in both orders, the limits and the row limits of the spec file
given, determinism, the infeasible path with and without --accept-miss, the binary cap banks and
the range code table, and the committed arrays against the committed json (design review R6).
The model runs on the stand-in square-law tables of test_model, damped on V2 with a 2-bit range
code; the CLI cases stop before any table is read."""
import dataclasses
import json
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from kavsize import arrays
from kavsize import size as sz
from kavsize.codes import read_codes
from kavsize.noise import lpf_noise
from kavsize.spec import SpecError, read_spec
from test_model import TT, WCS, FakeTables

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = os.path.join(ROOT, "spec", "lpf_bridge.yaml")
LIMITS = os.path.join(ROOT, "signoff", "lpf.limits.toml")
SIZING = os.path.join(ROOT, "sizing")


class SizeTables(FakeTables):
    """The stand-in tables with the two gm/ID figures that the load sizing reads."""

    def lookup(self, kind, device, corner, figure, temp, l, vgs, vds, w=None):
        if kind == "gmid" and figure in ("gm_id_per_v", "id_w_a_per_um"):
            i = super().lookup(kind, device, corner, "id_a", temp, l, vgs, vds, None)
            if figure == "id_w_a_per_um":
                return np.asarray(i) / 5.0
            g = super().lookup(kind, device, corner, "gm_s", temp, l, vgs, vds, None)
            return np.where(np.asarray(i) > 0, np.asarray(g) / np.maximum(np.asarray(i), 1e-300), 0.0)
        return super().lookup(kind, device, corner, figure, temp, l, vgs, vds, w)


SMALL = dataclasses.replace(
    sz.SETUP, units=(1,), small_units=(1, 2), bits=(2,), damping="v2", code_rule="fastest",
    regulator={"matched": "two_path", "other": "folded"}, sharing={"matched": "half", "other": "half"},
    popsize=2, maxiter=2,
    variables=(sz.Var("m1_w", 1e-6, 12e-6, 0.01e-6, 6e-6), sz.Var("cap_side", 4e-6, 30e-6, 0.01e-6, 10e-6),
               sz.Var("vds_lo", 0.12, 0.35, 1e-3, 0.2), sz.Var("vds_hi", 0.36, 0.8, 1e-3, 0.6)),
    fixed=dict(sz.SETUP.fixed, m1_l=20e-6, m3_w=8e-6, ireg=1e-6, ms3_w=240e-6, islow=3e-6),
    held={"vcm_int": 1.65})
# the stand-in triode current peaks at VDS = Vov: vcm_int 1.65 V keeps it rising over the 1 V span
SMALL_START = {v.name: v.start for v in SMALL.variables} | {"vcm_int": 1.65}


def small_setup():
    return SMALL


def limits():
    return sz.row_limits(read_spec(SPEC), LIMITS)


# ---------------------------------------------------------------- limits and signs

@pytest.mark.parametrize("value,limit,want", [(300.3, 300.0, 0.001), (299.7, 300.0, -0.001),
                                              (-39.96, -40.0, 0.001), (-40.04, -40.0, -0.001)])
def test_over_just_past_each_side(value, limit, want):
    assert sz._over(value, limit) == pytest.approx(want)


@pytest.mark.parametrize("value,limit,want", [(1.4985e6, 1.5e6, 0.001), (1.5015e6, 1.5e6, -0.001)])
def test_under_just_past_each_side(value, limit, want):
    assert sz._under(value, limit) == pytest.approx(want)


def test_score_hard_exact_penalty_and_rows_squared():
    a, wa, ha = sz.score({"offset_lo": (0.1, "tt", "p", 6.6)}, 200e-6, 300e-6)
    b, wb, hb = sz.score({"x_pole": (0.1, "tt", "p", 0.9)}, 200e-6, 300e-6)
    assert a == pytest.approx(sz.PENALTY_WEIGHT * 0.1 ** 2 + 200 / 300)
    assert b == pytest.approx(sz.HARD_PENALTY * 0.1 + 200 / 300)
    assert (wa, ha) == (0.1, 0.0) and (wb, hb) == (0.1, 0.1)


def test_score_worst_leaves_the_stretch_rows_out():
    _, worst, _ = sz.score({"offset_lo": (0.1, "tt", "p", 6.6), "dynamic_range": (0.3, "tt", "p", 40.0)}, 1e-4,
                           300e-6)
    assert worst == pytest.approx(0.1)


@pytest.mark.parametrize("value,step,want", [(2.345e-6, 0.01e-6, 2.35e-6), (2.3449e-6, 0.01e-6, 2.34e-6),
                                             (0.2015, 1e-3, 0.202), (1.0, 1e-3, 1.0)])
def test_snap(value, step, want):
    assert sz.snap(value, step) == pytest.approx(want, abs=1e-15)


def test_pack_unpack_round_trip():
    s = sz.SETUP
    sizes = sz.start_sizes(s)
    back = sz.unpack(s, sz.pack(s, sizes))
    for k, v in sizes.items():
        assert back[k] == pytest.approx(v, rel=1e-12)


def test_unpack_takes_the_bounds_at_the_cube_ends():
    s = sz.SETUP
    lo = sz.unpack(s, [0.0] * len(s.variables))
    hi = sz.unpack(s, [1.0] * len(s.variables))
    for v in s.variables:
        assert lo[v.name] == pytest.approx(v.lo) and hi[v.name] == pytest.approx(v.hi)


@pytest.mark.parametrize("bad", [-1e-12, 1.0 + 1e-12, float("nan"), float("inf")])
def test_member_outside_the_unit_cube_fails_naming_its_index(bad):
    s = sz.SETUP
    u = np.full((3, len(s.variables)), 0.5)
    u[2, 4] = bad
    with pytest.raises(sz.SizeError, match="member 2 of the population"):
        sz.members(s, u)
    with pytest.raises(sz.SizeError, match="member 0 of the population"):
        sz.unpack(s, u[2])


def test_empty_population_fails():
    with pytest.raises(sz.SizeError, match="a population of 0 members"):
        sz.members(sz.SETUP, np.zeros((0, len(sz.SETUP.variables))))


# ---------------------------------------------------------------- row limits

CASES = os.path.join(ROOT, "tests", "cases")


def test_row_limits_of_another_spec_file():
    lim = sz.row_limits(read_spec(os.path.join(CASES, "spec_supply_500.yaml")), LIMITS)
    assert lim["supply_current"] == (None, pytest.approx(500.0))
    assert lim["thd"] == (None, pytest.approx(-30.0))
    assert lim["dc_gain"] == (-0.5, 0.5) and lim["dynamic_range"] == (55.0, None)
    assert sz._past(499.9, lim["supply_current"]) < 0 < sz._past(500.1, lim["supply_current"])
    assert sz._past(-30.1, lim["thd"]) < 0 < sz._past(-29.9, lim["thd"])
    assert sz._past(-0.49, lim["dc_gain"]) < 0 < sz._past(-0.51, lim["dc_gain"])
    assert sz._past(0.49, lim["dc_gain"]) < 0 < sz._past(0.51, lim["dc_gain"])


def test_row_limits_good_file_matches_the_specification():
    spec = read_spec(SPEC)
    assert sz.row_limits(spec, os.path.join(CASES, "limits_good.toml")) == sz.row_limits(spec, LIMITS)


@pytest.mark.parametrize("name,word", [
    ("limits_no_dc_gain.toml", r"no \[\[spec\]\] row dc_gain"),
    ("limits_dc_gain_nolimit.toml", "row dc_gain has no limit"),
    ("limits_dc_gain_string.toml", r"row dc_gain: limit '0.5 dB' is not a finite number"),
    ("limits_no_such_file.toml", "cannot read the specification"),
    ("predict_rows_garbled.toml", "not TOML"),
    ("limits_dc_gain_nan.toml", "row dc_gain: limit nan is not a finite number"),
    ("limits_dc_gain_crossed.toml", "row dc_gain: min 0.5 is above max -0.5"),
    ("limits_no_fc_high.toml", r"no \[\[spec\]\] row fc_high"),
    ("limits_offset_in_volts.toml", "row offset_lo: unit 'V', not 'mV'"),
    ("limits_supply_string.toml", "row supply_current: limit '300 uA' is not a finite number"),
])
def test_row_limits_fault_names_the_row(name, word):
    with pytest.raises(sz.SizeError, match=word):
        sz.row_limits(read_spec(SPEC), os.path.join(CASES, name))


def test_supply_judged_against_the_given_limit(tables, spec):
    """The worst supply of a design judged against a limit 0.01 % over it and 0.01 % under it."""
    corners = {"tt": TT, "ss_hot": WCS}
    d = sz.build_design(small_setup(), spec, tables, corners, 1, 2, 2, SMALL_START)
    lim = limits()
    _, supply = sz.evaluate(tables, d, corners, lim)
    ua = supply * 1e6
    inside, _ = sz.evaluate(tables, d, corners, dict(lim, supply_current=(None, ua * 1.0001)))
    past, _ = sz.evaluate(tables, d, corners, dict(lim, supply_current=(None, ua * 0.9999)))
    assert inside["supply_current"][0] == 0.0
    assert past["supply_current"][0] == pytest.approx(1e-4 / 0.9999, rel=1e-6)
    assert past["supply_current"][3] == pytest.approx(ua)


# ---------------------------------------------------------------- the optimiser, known by hand

def test_optimiser_finds_the_hand_optimum(monkeypatch):
    """Least supply a x + b y (uA) under x y >= c: by hand x = sqrt(c b/a), y = sqrt(c a/b).
    a 1, b 4, c 4: x 4, y 1 (the quadratic penalty leaves x y a little under c)."""
    a, b, c = 1.0, 4.0, 4.0

    def toy(setup, spec, tables, corners, lim, key, sizes, noise=None, full=False, steps=None, designs=False):
        out = []
        for x, y in zip(sizes["x"].tolist(), sizes["y"].tolist()):
            viol = {"offset_lo": (max(0.0, (c - x * y) / c), "tt", "toy", x * y)}
            out.append((sz.score(viol, (a * x + b * y) * 1e-6 * 50, 300e-6), viol, None) + ((None,) if designs else ()))
        return out

    monkeypatch.setattr(sz, "population_score", toy)
    setup = dataclasses.replace(sz.SETUP, popsize=10, maxiter=60, variables=(
        sz.Var("x", 0.1, 10.0, 0.01, 8.0), sz.Var("y", 0.1, 10.0, 0.01, 0.2)))
    r = sz.optimise_run(setup, None, None, None, {"supply_current": (None, 300.0)}, (1, 1, 2))
    assert (r["n"], r["m"], r["bits"]) == (1, 1, 2)
    assert r["sizes"]["x"] == pytest.approx(4.0, rel=0.03)
    assert r["sizes"]["y"] == pytest.approx(1.0, rel=0.03)
    # on the grid
    for k in ("x", "y"):
        assert abs(r["sizes"][k] / 0.01 - round(r["sizes"][k] / 0.01)) < 1e-6


def test_pick_either_order_and_ties_keep_first():
    r1 = {"objective": 2.0, "worst": 0.3, "hard": 0.0, "id": 1}
    r2 = {"objective": 1.0, "worst": 0.2, "hard": 0.0, "id": 2}
    assert sz.pick([r1, r2])["id"] == 2 and sz.pick([r2, r1])["id"] == 2
    # the least worst violation wins over a lower objective
    r3 = {"objective": 0.5, "worst": 0.25, "hard": 0.0, "id": 3}
    assert sz.pick([r2, r3])["id"] == 2 and sz.pick([r3, r2])["id"] == 2
    # a design-margin violation loses to any run without one
    r4 = {"objective": 0.1, "worst": 0.01, "hard": 0.01, "id": 4}
    assert sz.pick([r4, r1])["id"] == 1 and sz.pick([r1, r4])["id"] == 1
    t1, t2 = dict(r1, id="a"), dict(r1, id="b")
    assert sz.pick([t1, t2])["id"] == "a"
    with pytest.raises(sz.SizeError):
        sz.pick([])


# ---------------------------------------------------------------- the model's constraints

@pytest.fixture(scope="module")
def tables():
    return SizeTables()


@pytest.fixture(scope="module")
def spec():
    return read_spec(SPEC)


def test_evaluate_worst_corner_either_order(tables, spec):
    setup = small_setup()
    d = sz.build_design(setup, spec, tables, {"tt": TT, "ss_hot": WCS}, 1, 2, 2, SMALL_START)
    a, sa = sz.evaluate(tables, d, {"tt": TT, "ss_hot": WCS}, limits())
    b, sb = sz.evaluate(tables, d, {"ss_hot": WCS, "tt": TT}, limits())
    assert sa == sb
    assert a == b
    # the corners differ (cap factor 1.1 against 1): at least one constraint's worst is at each
    assert {v[1] for v in a.values()} >= {"tt", "ss_hot"}


def test_control_range_covers_both_corners(tables, spec):
    corners = {"tt": TT, "ss_hot": WCS}
    d = sz.build_design(small_setup(), spec, tables, corners, 1, 2, 2, SMALL_START)
    p = d.params
    assert 0 < p["ictl_min"] < p["ictl_max"]
    viol, _ = sz.evaluate(tables, d, corners, limits())
    assert viol["fc_low"][0] == 0 and viol["fc_high"][0] == 0


# ---------------------------------------------------------------- run: determinism, misses

@pytest.fixture(scope="module")
def runs(tables):
    corners = {"tt": TT, "ss_hot": WCS}
    quiet = lambda line: None
    a = sz.run(small_setup(), SPEC, LIMITS, tables, corners, progress=quiet)
    b = sz.run(small_setup(), SPEC, LIMITS, tables, corners, progress=quiet)
    c = sz.run(small_setup(), SPEC, LIMITS, tables, corners, accept=list(a[1]), progress=quiet)
    return a, b, c


def test_run_twice_same_bytes(runs):
    a, b, _ = runs
    assert set(a[0]) == {"lpf_bridge.param", "lpf_bridge.counts.yaml", "lpf_arrays.spice",
                         "lpf_bridge.json", "lpf_bridge.md", "lpf_codes.tsv"}
    for name in a[0]:
        assert a[0][name] == b[0][name], name


def test_run_infeasible_without_accept_names_each_miss(runs):
    texts, misses, accepted, bad = runs[0]
    assert misses, "the small case is expected to miss (the offset rows on the stand-in tables)"
    assert not accepted
    assert bad == [n for n in misses if n not in sz.STRETCH]
    js = json.loads(texts["lpf_bridge.json"])
    assert sorted(js["misses"]) == sorted(misses)
    for n in misses:
        assert n in texts["lpf_bridge.md"]


def test_run_with_every_miss_accepted_passes(runs):
    a, _, c = runs
    texts, misses, accepted, bad = c
    assert bad == []
    assert accepted == set(a[1])
    assert "accepted by --accept-miss" in texts["lpf_bridge.md"]
    # the best point does not depend on what is accepted
    assert texts["lpf_bridge.param"] == a[0]["lpf_bridge.param"]


def test_run_accepting_one_of_two_misses_still_fails(tables):
    misses = {"offset_lo": {}, "offset_hi": {}}
    accepted = {x for x in ["offset_lo"] if x in misses}
    bad = [n for n in misses if n not in accepted and n not in sz.STRETCH]
    assert bad == ["offset_hi"]


def test_run_files_agree(runs):
    texts = runs[0][0]
    js = json.loads(texts["lpf_bridge.json"])
    got = arrays.count_instances(texts["lpf_arrays.spice"])
    assert got["gm_array_matched"] == {"gm_unit_matched": js["counts"]["units"]}
    assert got["gm_array_fast"] == {"gm_unit_fast": js["counts"]["units"]}
    for node in ("c1", "c2"):
        assert got[f"cap_{node}"] == {"cap_cmim": sum(js["arrays"]["cap_banks_units"][node])}
    bits = js["chosen"]["bits"]
    for node in ("c1", "c2"):
        units = js["counts"][f"{node}_units"]
        assert js["arrays"]["cap_banks_units"][node] == \
            [units + js["counts"][f"{node}_trim"]] + [units * 2 ** i for i in range(bits)]
    for line in texts["lpf_bridge.param"].splitlines():
        m = re.match(r"\.param (\w+) = (\S+)$", line)
        if m and m.group(1) in js["params"]:
            from kavsize.params import spice_number
            assert spice_number(m.group(2)) == pytest.approx(js["params"][m.group(1)], rel=1e-9), m.group(1)


def test_run_code_table_reads_back(runs, tmp_path):
    texts = runs[0][0]
    js = json.loads(texts["lpf_bridge.json"])
    path = tmp_path / "lpf_codes.tsv"
    path.write_text(texts["lpf_codes.tsv"])
    rows = read_codes(str(path), corners=["tt", "ss_hot"], bits=js["chosen"]["bits"])
    assert [(r["corner"], r["edge"]) for r in rows] == [("tt", "fc_lo"), ("tt", "fc_hi"),
                                                         ("ss_hot", "fc_lo"), ("ss_hot", "fc_hi")]
    assert [r["code"] for r in rows] == [r["code"] for r in js["codes"]]


def test_codes_text_with_an_unreached_edge_fails():
    row = {"corner": "ss_hot", "edge": "fc_hi", "f_hz": 1.5e6, "code": 0, "ictl_a": None, "vds_v": None,
           "g": None, "in_window": False}
    reached = dict(row, corner="tt", ictl_a=5e-6, vds_v=0.3, g=1.2, in_window=True)
    assert "tt\tfc_hi\t1500000\t0\t5.000\t300.0\t1.200\tyes" in sz.codes_text([reached], SPEC)
    with pytest.raises(sz.SizeError, match="ss_hot fc_hi is not reached"):
        sz.codes_text([reached, row], SPEC)


# ---------------------------------------------------------------- arrays

def test_cap_banks_binary_steps():
    d = dataclasses.make_dataclass("D", ["counts", "structure"])(
        {"c1_units": 2, "c2_units": 7}, sz.structure_of(small_setup(), 1, 3, SMALL_START))
    assert sz.cap_banks(d) == {"c1": [2, 2, 4, 8], "c2": [7, 7, 14, 28]}
    # trim units go to bank 0 alone
    d.counts.update(c1_trim=1, c2_trim=0)
    assert sz.cap_banks(d) == {"c1": [3, 2, 4, 8], "c2": [7, 7, 14, 28]}


def test_cap_banks_without_a_binary_code_fail():
    st = dataclasses.replace(sz.structure_of(small_setup(), 1, 2, SMALL_START), bits=None)
    d = dataclasses.make_dataclass("D", ["counts", "structure"])({"c1_units": 1, "c2_units": 2}, st)
    with pytest.raises(sz.SizeError, match="no binary range code"):
        sz.cap_banks(d)


def test_count_instances_m_and_cells():
    text = ".subckt a x y\nX1 x y gm_unit\nX2 x y gm_unit m=3\nXC x y cap_cmim w=1u l=1u m=1\n.ends a\n"
    assert arrays.count_instances(text) == {"a": {"gm_unit": 4, "cap_cmim": 1}}


@pytest.mark.parametrize("text,word", [
    ("X1 a b gm_unit\n", "outside a subckt"),
    (".subckt a x\nX1 x gm_unit\n", "not closed"),
    (".subckt a x\n.subckt b y\n.ends\n.ends\n", "inside a"),
    (".ends\n", "without .subckt"),
    (".subckt a x\nX1 x gm_unit m=two\n.ends\n", "m= is not a whole number"),
])
def test_count_instances_garbled_fails(text, word):
    with pytest.raises(arrays.ArrayError, match=word):
        arrays.count_instances(text)


def test_committed_arrays_match_the_committed_json():
    """Design review R6: the instance counts of the committed arrays (equal to the rebuilt ones:
    the sign-off run's rebuilt check) against the committed sizing json and counts."""
    with open(os.path.join(SIZING, "lpf_arrays.spice")) as fh:
        text = fh.read()
    with open(os.path.join(SIZING, "lpf_bridge.json")) as fh:
        js = json.load(fh)
    got = arrays.count_instances(text)
    assert got["gm_array_matched"] == {"gm_unit_matched": js["counts"]["units"]}
    assert got["gm_array_fast"] == {"gm_unit_fast": js["counts"]["units"]}
    banks = js["arrays"]["cap_banks_units"]
    for node in ("c1", "c2"):
        assert got[f"cap_{node}"] == {"cap_cmim": sum(banks[node])}
        body = text.split(f".subckt cap_{node} ")[1].split(f".ends cap_{node}")[0]
        for k, units in enumerate(banks[node]):
            assert len(re.findall(rf"^XC{k}_\d+ top b{k} cap_cmim ", body, re.M)) == units
    from kavsize.predict import read_counts
    c = read_counts(os.path.join(SIZING, "lpf_bridge.counts.yaml"))
    assert c == js["counts"]


# ---------------------------------------------------------------- the command

def _cli(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "kavsize", "size", *args], cwd=cwd, capture_output=True, text=True)


def test_cli_missing_spec_writes_nothing(tmp_path):
    r = _cli(str(tmp_path / "none.yaml"), "--out", str(tmp_path / "out"))
    assert r.returncode == 1 and "size: FAIL" in r.stdout
    assert not (tmp_path / "out").exists()


def test_cli_missing_tables_names_make_char(tmp_path):
    r = _cli(SPEC, "--tables", str(tmp_path / "none"), "--out", str(tmp_path / "out"))
    assert r.returncode == 1 and "make char" in r.stdout
    assert not (tmp_path / "out").exists()


def test_cli_unknown_corner_fails(tmp_path):
    r = _cli(SPEC, "--corners", "nokit", "--out", str(tmp_path / "out"))
    assert r.returncode == 1 and "size: FAIL" in r.stdout
    assert not (tmp_path / "out").exists()


def test_offset_need_by_hand():
    """Two terms of 3 and 1 mV sigma, areas 100 and 400 um2, limit 6 mV: share 2 mV / sqrt(2) =
    1.414 mV; the first needs 100 (3/1.414)^2 = 450 um2, the second 400 (1/1.414)^2 = 200 um2."""
    terms = {"a": {"sigma_v": 3e-3, "area_um2": 100.0}, "b": {"sigma_v": 1e-3, "area_um2": 400.0}}
    pred = {"corners": [{"corner": "ss_hot", "tuned": {}},
                        {"corner": "tt", "tuned": {"lo": {"vds_v": 0.2, "offset_terms": terms},
                                                   "hi": {"vds_v": None}}}]}
    got = sz.offset_need(pred, 6e-3)
    assert set(got) == {"lo"}
    assert got["lo"]["a"]["area_needed_um2"] == pytest.approx(450.0)
    assert got["lo"]["b"]["area_needed_um2"] == pytest.approx(200.0)


def test_offset_need_without_tt_is_none():
    assert sz.offset_need({"corners": [{"corner": "ss_hot", "tuned": {}}]}, 6e-3) is None


def test_make_size_accepts_only_the_rows_in_pending():
    """make size passes --accept-miss for each lpf:spec:ROW of signoff/pending and no other."""
    r = subprocess.run(["make", "-n", "size", "PYTHON=python3"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    line = [x for x in r.stdout.splitlines() if "kavsize size" in x]
    assert len(line) == 1
    got = re.findall(r"--accept-miss (\S+)", line[0])
    with open(os.path.join(ROOT, "signoff", "pending")) as fh:
        want = re.findall(r"^lpf:spec:([a-z0-9_]+)\s", fh.read(), re.M)
    assert got == want and "dynamic_range" not in got


# the vcm_int divider and the core benches' points

def test_divider_counts_exact_and_closest():
    from kavsize.size import divider_counts
    assert divider_counts(1.386 / 1.65) == (4, 21)
    assert divider_counts(0.5) == (1, 1)
    assert divider_counts(1.0) == (0, 1)
    top, bottom = divider_counts(0.123457, most=20)
    assert abs(bottom / (top + bottom) - 0.123457) < 1 / 40


@pytest.mark.parametrize("ratio", [0.0, -0.2, 1.2, float("nan")])
def test_divider_counts_refuses_a_ratio_out_of_range(ratio):
    from kavsize.size import SizeError, divider_counts
    with pytest.raises(SizeError, match="not in"):
        divider_counts(ratio)


def _code_rows():
    rows = []
    for corner, codes in (("tt", (11, 0)), ("ss_hot", (10, 0))):
        for edge, code, vds in (("fc_lo", codes[0], 0.23144), ("fc_hi", codes[1], 0.24286)):
            rows.append({"corner": corner, "edge": edge, "code": code, "vds_v": vds})
    return rows


def test_corner_points_of_each_corner():
    from types import SimpleNamespace
    from kavsize.size import corner_points
    corners = {"tt": SimpleNamespace(vdd=3.3, temp=27), "ss_hot": SimpleNamespace(vdd=3.0, temp=125)}
    p = corner_points(_code_rows(), corners)
    assert p["vdd_ss_hot"] == 3.0 and p["temp_ss_hot"] == 125
    assert p["code_tt_lo"] == 11 and p["code_ss_hot_hi"] == 0
    assert p["vtune_tt_lo"] == pytest.approx(0.2314) and p["vtune_tt_hi"] == pytest.approx(0.2429)
    assert list(p)[:2] == ["vdd_tt", "temp_tt"]


def test_corner_points_missing_edge_or_bad_name_fails():
    from types import SimpleNamespace
    from kavsize.size import SizeError, corner_points
    rows = [r for r in _code_rows() if not (r["corner"] == "ss_hot" and r["edge"] == "fc_hi")]
    corners = {"tt": SimpleNamespace(vdd=3.3, temp=27), "ss_hot": SimpleNamespace(vdd=3.0, temp=125)}
    with pytest.raises(SizeError, match="ss_hot fc_hi"):
        corner_points(rows, corners)
    with pytest.raises(SizeError, match="cannot be a .param name"):
        corner_points(_code_rows(), {"ss-hot": SimpleNamespace(vdd=3.0, temp=125)})


# ---------------------------------------------------------------- the population at once

KEY = (1, 2, 2)
BOTH = {"tt": TT, "ss_hot": WCS}


def _same(a, b, rel=1e-9):
    """Two population_score results of one member agree: scores, supply, every constraint's
    violation and value within rel, its corner and point exactly."""
    def close(x, y):
        if x is None or y is None or isinstance(x, str):
            return x == y
        return abs(x - y) <= rel * max(abs(x), abs(y), 1e-300)
    (sa, va, pa), (sb, vb, pb) = a, b
    assert all(close(x, y) for x, y in zip(sa, sb)), (sa, sb)
    assert close(pa, pb), (pa, pb)
    assert set(va) == set(vb)
    for name in va:
        assert all(close(x, y) for x, y in zip(va[name], vb[name])), (name, va[name], vb[name])


def _alone(tables, spec, sizes, **kw):
    out = []
    for i in range(len(next(iter(sizes.values())))):
        out += sz.population_score(SMALL, spec, tables, BOTH, limits(), KEY, {k: x[[i]] for k, x in sizes.items()},
                                   lpf_noise, **kw)
    return out


@pytest.mark.parametrize("count", [1, 2, 7])
def test_population_equals_each_member_alone_in_both_orders(spec, count):
    # a cubic term gives the THD a figure of its own: the linear stand-in's -170 dB is the FFT's
    # rounding, which differs between array shapes
    tables = SizeTables(cubic=1e-5)
    u = np.random.default_rng(5).random((count, len(SMALL.variables)))
    u[0] = sz.pack(SMALL, SMALL_START)
    sizes = sz.members(SMALL, u)
    together = sz.population_score(SMALL, spec, tables, BOTH, limits(), KEY, sizes, lpf_noise)
    alone = _alone(tables, spec, sizes)
    backward = sz.population_score(SMALL, spec, tables, BOTH, limits(), KEY, sz.members(SMALL, u[::-1]), lpf_noise)
    for a, b, c in zip(alone, together, backward[::-1]):
        _same(a, b)
        _same(a, c)


def test_population_with_the_biquad_thd_equals_each_member_alone(tables, spec):
    # the integration runs on plain floats for one member and on arrays for two
    u = np.random.default_rng(6).random((2, len(SMALL.variables)))
    u[0] = sz.pack(SMALL, SMALL_START)
    sizes = sz.members(SMALL, u)
    together = sz.population_score(SMALL, spec, tables, BOTH, limits(), KEY, sizes, lpf_noise, full=True)
    for a, b in zip(_alone(tables, spec, sizes, full=True), together):
        _same(a, b)
    assert "thd" in together[0][1]


def test_member_the_model_fails_is_judged_alone(tables, spec):
    """A member whose regulator sink cannot carry ireg (the stand-in's 1 um x 10 um carries at
    most about 54 uA) fails at every corner, as alone; the members beside it are unchanged."""
    sizes = sz.members(SMALL, np.full((3, len(SMALL.variables)), 0.5))
    for order in ([1e-6, 100e-6, 1.2e-6], [100e-6, 1.2e-6, 1e-6]):
        sizes["ireg"] = np.array(order)
        together = sz.population_score(SMALL, spec, tables, BOTH, limits(), KEY, sizes, lpf_noise)
        for a, b in zip(_alone(tables, spec, sizes), together):
            _same(a, b)
        bad = order.index(100e-6)
        viol = together[bad][1]["model"]
        assert viol[0] == sz.FAIL and "cannot carry 100 uA" in viol[2]
        assert all("model" not in together[i][1] for i in range(3) if i != bad)


def test_members_the_build_fails_are_built_alone(monkeypatch, tables, spec):
    """build_members: a ModelError naming members leaves the others built together; a TableError
    (which names none) builds each member alone."""
    real = sz.build_design
    calls = []

    def flaky(setup, spec_, tables_, corners, n, m, bits, sizes, steps=sz.SEARCH_STEPS):
        w = sizes["m1_w"]
        calls.append(len(w))
        if np.any(w > 10e-6):
            raise sz.ModelError("too wide", w > 10e-6)
        if len(w) > 1 and np.any(w < 2e-6):
            raise sz.TableError("beside others only")
        return real(setup, spec_, tables_, corners, n, m, bits, sizes, steps)
    monkeypatch.setattr(sz, "build_design", flaky)
    sizes = {k: np.full(4, x) for k, x in SMALL_START.items()}
    sizes["m1_w"] = np.array([6e-6, 11e-6, 1.5e-6, 5e-6])
    built = sz.build_members(SMALL, spec, tables, BOTH, KEY, sizes)
    failed = {tuple(i): d for i, d in built if isinstance(d, str)}
    good = sorted(i for index, d in built if not isinstance(d, str) for i in index)
    assert failed == {(1,): "too wide"} and good == [0, 2, 3]
    assert calls == [4, 3, 1, 1, 1, 1]
    for index, d in built:
        if not isinstance(d, str):
            assert list(d.params["m1_w"]) == [sizes["m1_w"][i] for i in index]


@pytest.mark.parametrize("first", [0, 1])
def test_judge_keeps_each_members_worst_in_either_order(first):
    """Two members, two corners put in either order: each member keeps its own greatest excess
    with its corner, point and value (None where the worst put had none); equal excesses keep
    the corner first in name order."""
    puts = [("tt", np.array([0.1, 0.3]), "tuned to fc_lo", np.array([7.1, 7.3])),
            ("ss_hot", np.array([0.2, 0.3]), "control above the VDS span", None)]
    judge = sz.Judge(2)
    for corner, x, point, value in (puts if first == 0 else puts[::-1]):
        judge.put("offset_lo", x, corner, point, value, np.array([True, True]))
    assert judge.member(0)["offset_lo"] == (0.2, "ss_hot", "control above the VDS span", None)
    assert judge.member(1)["offset_lo"] == (0.3, "ss_hot", "control above the VDS span", None)


def test_judge_skips_members_outside_where():
    judge = sz.Judge(2)
    judge.put("q", np.array([0.5, -0.1]), "tt", "tuned to fc_hi", np.array([0.8, 0.7]), np.array([False, True]))
    assert "q" not in judge.member(0)
    assert judge.member(1)["q"] == (0.0, "tt", "tuned to fc_hi", pytest.approx(0.7))


# ---------------------------------------------------------------- a spec file that disagrees with the limits file

BAND = os.path.join(CASES, "spec_band_100k_500k.yaml")
LOOSE = os.path.join(CASES, "spec_offset_10_supply_500.yaml")


def test_row_limits_follow_the_spec_file():
    band = sz.row_limits(read_spec(BAND), LIMITS)
    assert band["fc_low"] == (None, pytest.approx(100e3)) and band["fc_high"] == (pytest.approx(500e3), None)
    loose = sz.row_limits(read_spec(LOOSE), LIMITS)
    assert loose["offset_lo"] == loose["offset_hi"] == (pytest.approx(-10.0), pytest.approx(10.0))
    assert loose["supply_current"] == (None, pytest.approx(500.0))
    assert loose["dc_gain"] == (-0.5, 0.5)


@pytest.mark.parametrize("path,row,inside,past", [
    (BAND, "fc_low", 99.9e3, 100.1e3), (BAND, "fc_high", 500.1e3, 499.9e3),
    (LOOSE, "offset_lo", 9.99, 10.01), (LOOSE, "offset_lo", -9.99, -10.01),
    (LOOSE, "offset_hi", 9.99, 10.01), (LOOSE, "offset_hi", -9.99, -10.01),
    (LOOSE, "supply_current", 499.9, 500.1)])
def test_spec_limit_just_past_each_side(path, row, inside, past):
    lim = sz.row_limits(read_spec(path), LIMITS)[row]
    print(f"{os.path.basename(path)} {row} {lim}: {inside} inside, {past} past")
    assert sz._past(inside, lim) < 0 < sz._past(past, lim)


@pytest.fixture(scope="module")
def other_runs(tables):
    """kavsize size on the small setup for each spec file that disagrees: (run, progress lines)."""
    out = {}
    for path in (BAND, LOOSE):
        lines = []
        out[path] = (sz.run(small_setup(), path, LIMITS, tables, {"tt": TT, "ss_hot": WCS}, progress=lines.append),
                     lines)
    return out


def said(path, row, field, ours, theirs):
    return (f"the spec file's limit of {row}, {ours} ({path} {field}), is judged, not the limits file's "
            f"{theirs} ({LIMITS} [[spec]] {row})")


def head_of(md):
    return md[:md.index("## The optimiser")]


def test_band_of_the_spec_file_is_judged(other_runs):
    (texts, misses, _, bad), lines = other_runs[BAND]
    want = [said(BAND, "fc_low", "fc_lo", "max 100 kHz", "max 300 kHz"),
            said(BAND, "fc_high", "fc_hi", "min 500 kHz", "min 1.5 MHz")]
    assert [x for x in lines if "is judged" in x] == [f"size: {x}" for x in want]
    md = texts["lpf_bridge.md"]
    for x in want:
        assert f"- {x[0].upper()}{x[1:]}." in head_of(md)
    rows = json.loads(texts["lpf_bridge.json"])["prediction"]["rows"]
    assert (rows["fc_low"]["max"], rows["fc_high"]["min"]) == (100e3, 500e3)
    # the top of the band lies far under the limits file's 1.5 MHz, and no miss says so
    assert rows["fc_high"]["met"] and rows["fc_high"]["worst"]["value"] < 1.5e6
    assert "fc_high" not in misses and "fc_low" not in misses and "fc_high" not in bad
    assert f"| fc_high | min 500 kHz | {BAND} fc_hi |" in md
    assert f"| fc_low | max 100 kHz | {BAND} fc_lo |" in md
    assert f"| fc_high | row | min 525 kHz ({BAND} fc_hi times 1 + 0.05) |" in md


def test_offset_and_supply_of_the_spec_file_are_judged(other_runs):
    (texts, misses, _, bad), lines = other_runs[LOOSE]
    want = [said(LOOSE, "offset_lo", "offset", "-10 .. 10 mV", "-6 .. 6 mV"),
            said(LOOSE, "offset_hi", "offset", "-10 .. 10 mV", "-6 .. 6 mV"),
            said(LOOSE, "supply_current", "supply_current", "max 500 uA", "max 300 uA")]
    assert [x for x in lines if "is judged" in x] == [f"size: {x}" for x in want]
    md = texts["lpf_bridge.md"]
    for x in want:
        assert f"- {x[0].upper()}{x[1:]}." in head_of(md)
    rows = json.loads(texts["lpf_bridge.json"])["prediction"]["rows"]
    assert (rows["offset_lo"]["min"], rows["offset_lo"]["max"]) == (-10, 10)
    assert rows["supply_current"]["max"] == 500
    for name, limit, source in (("offset_lo", 10, "-10 .. 10 mV ({} offset)"),
                                ("offset_hi", 10, "-10 .. 10 mV ({} offset)"),
                                ("supply_current", 500, "max 500 uA ({} supply_current)")):
        value = rows[name]["worst"]["value"]
        print(f"{name}: worst {value} against {limit}")
        assert rows[name]["met"] == (value <= limit)
        assert (name in misses) == (value > limit)
        if name in misses:
            assert misses[name]["limit"] == source.format(LOOSE)
            assert f"- {name}: {misses[name]['value']:.4g} at tt ({misses[name]['point']}) against " \
                   f"{source.format(LOOSE)}" in md
    assert bad == [n for n in misses if n not in sz.STRETCH]


def test_spec_file_that_agrees_says_nothing_extra(runs):
    md = runs[0][0]["lpf_bridge.md"]
    assert "is judged, not" not in md and "disagrees" not in md
    assert f"| supply_current | max 300 uA | {SPEC} supply_current |" in md


def start_point_only(setup, spec, tables, corners, lim, jobs=1, init=None, progress=None):
    """optimise without the search: the small setup's start point of (N, M, B) = KEY as the one run."""
    (objective, worst, hard), _, _, supply = sz.point_score(setup, spec, tables, corners, lim, KEY, SMALL_START)
    r = {"n": KEY[0], "m": KEY[1], "bits": KEY[2], "sizes": dict(SMALL_START), "objective": objective,
         "worst": worst, "hard": hard, "evaluations": 1, "supply_a": supply, "seconds": 0.0}
    return [r], r


def _main(monkeypatch, spec, out, accept, capsys):
    """kavsize size in this process on the small setup, its start point and the stand-in tables:
    (exit status, stdout)."""
    class Stand(SizeTables):
        def pelgrom(self, device, corner):
            return None
    monkeypatch.setattr(sz, "SETUP", SMALL)
    monkeypatch.setattr(sz, "optimise", start_point_only)
    monkeypatch.setattr(sz, "Tables", lambda folder, kit=None: Stand())
    monkeypatch.setattr(sz.char, "kit_version", lambda: "stand-in")
    from kavsize import cli
    args = ["size", spec, "--corners", "tt,ss_hot", "--limits", LIMITS, "--out", str(out)]
    status = cli.main(args + [x for n in accept for x in ("--accept-miss", n)])
    return status, capsys.readouterr().out


def test_exit_status_follows_the_spec_file(monkeypatch, tmp_path, capsys, tables):
    """One design point judged against the 10 mV, 500 uA spec file with each of its misses
    accepted passes. Against the committed spec file (6 mV, 300 uA) with the same acceptances it
    fails on exactly the rows whose figure lies between the two spec files' limits."""
    monkeypatch.setattr(sz, "optimise", start_point_only)
    texts, misses, _, _ = sz.run(SMALL, LOOSE, LIMITS, tables, {"tt": TT, "ss_hot": WCS}, progress=lambda line: None)
    rows = json.loads(texts["lpf_bridge.json"])["prediction"]["rows"]
    values = {n: rows[n]["worst"]["value"] for n in ("offset_lo", "offset_hi", "supply_current")}
    between = sorted(n for n, v in values.items() if (6 < v <= 10 if n.startswith("offset") else 300 < v <= 500))
    print(f"start point: {values}; between the limits: {between}")
    assert between, "the start point's offset or supply no longer lies between the two spec files' limits"
    accept = sorted(misses)
    loose = _main(monkeypatch, LOOSE, tmp_path / "loose", accept, capsys)
    committed = _main(monkeypatch, SPEC, tmp_path / "spec", accept, capsys)
    print(loose[1] + committed[1])
    status, out = loose
    assert status == 0 and "size: FAIL" not in out
    assert [x for x in out.splitlines() if "is judged" in x] == [
        f"size: {said(LOOSE, 'offset_lo', 'offset', '-10 .. 10 mV', '-6 .. 6 mV')}",
        f"size: {said(LOOSE, 'offset_hi', 'offset', '-10 .. 10 mV', '-6 .. 6 mV')}",
        f"size: {said(LOOSE, 'supply_current', 'supply_current', 'max 500 uA', 'max 300 uA')}"]
    status, out = committed
    assert status == 1 and "is judged" not in out
    assert f"size: FAIL: predicted miss not accepted: {', '.join(between)} (--accept-miss ROW)" in out
    for name in between:
        field = "supply_current" if name == "supply_current" else "offset"
        assert re.search(rf"size: miss {name} .* against .* \({re.escape(SPEC)} {field}\); NOT accepted", out)


@pytest.mark.parametrize("name,field", [("spec_no_offset.yaml", "offset"),
                                        ("spec_supply_garbled.yaml", "supply_current"),
                                        ("spec_missing_field.yaml", "vdd"), ("spec_wrong_unit.yaml", "fc_lo")])
def test_spec_field_missing_or_garbled_fails(tables, tmp_path, name, field):
    path = os.path.join(CASES, name)
    with pytest.raises(SpecError, match=field):
        sz.run(small_setup(), path, LIMITS, tables, {"tt": TT}, progress=lambda line: None)
    r = _cli(path, "--out", str(tmp_path / "out"))
    print(r.stdout)
    assert r.returncode == 1 and "size: FAIL" in r.stdout and field in r.stdout and name in r.stdout
    assert not (tmp_path / "out").exists()
