"""kavsize predict's hold of the common-mode core's AC response (core_ac bench) against the model:
the log reader, the comparison at 20% (10% for the core's vdd current and node capacitances), the
worst point of each figure, the supply split by place, and the excess-phase Q against a numerical
second opinion."""
import math
import pathlib
import tempfile

import numpy
import pytest

from kavsize import equations as eq
from kavsize.predict import PredictError, compare_core, core_ac_figures, core_bench, core_runs, core_worst

# the figure lines of one corner's core_ac run (tt, schematic), as the bench prints them
GOOD = """Circuit: * run at tt, 3.3 v, 27 c
code = 11
vtune_mv = 231.4
core_idd_lo_ua = 253.648
core_ivcm_lo_ua = 0.72021
fc                  =  3.081728e+05
fc_lo_hz = 308173
q_lo = 0.736672
gain_lo_db = -0.0256514
f90_c1              =  2.863348e+05
c1_lo_ff = 21344.1
f90_c2              =  2.804509e+05
c2_lo_ff = 10960.3
code = 0
vtune_mv = 242.9
core_idd_hi_ua = 260.509
core_ivcm_hi_ua = 0.72021
fc                  =  1.758015e+06
fc_hi_hz = 1.75801E+06
q_hi = 0.918298
gain_hi_db = -0.0248637
f90_c1              =  1.196229e+06
c1_hi_ff = 4710.76
f90_c2              =  1.133302e+06
c2_hi_ff = 2851.91
"""

# one fault each: (old line, new lines; None deletes it)
FAULTS = {
    "garbled": ("q_lo = 0.736672", "q_lo = 0.73x"),
    "nan": ("gain_hi_db = -0.0248637", "gain_hi_db = nan"),
    "empty_value": ("fc_hi_hz = 1.75801E+06", "fc_hi_hz ="),
    "no_q_hi": ("q_hi = 0.918298", None),
    "twice": ("fc_lo_hz = 308173", "fc_lo_hz = 308173\nfc_lo_hz = 308173"),
    "one_vtune": ("vtune_mv = 242.9", None),
    "no_c2_hi": ("c2_hi_ff = 2851.91", None),
    "no_idd_lo": ("core_idd_lo_ua = 253.648", None),
    "idd_twice": ("core_idd_lo_ua = 253.648", "core_idd_lo_ua = 253.648\ncore_idd_lo_ua = 253.648"),
    "ivcm_in_both": ("core_ivcm_hi_ua = 0.72021", "core_ivcm_lo_ua = 0.72021"),
    "c1_garbled": ("c1_lo_ff = 21344.1", "c1_lo_ff = 21344.1x"),
    "c1_bare": ("c1_hi_ff = 4710.76", "c1_hi_ff ="),
}


def log(tmp_path, fault=None):
    text = GOOD
    if fault:
        old, new = FAULTS[fault]
        assert text.count(old + "\n") == 1
        text = text.replace(old + "\n", "" if new is None else new + "\n")
    path = tmp_path / f"core_ac_{fault or 'good'}.log"
    path.write_text(text)
    return str(path)


def test_good_log_reads_every_figure(tmp_path):
    print("core reader: the good log")
    f = core_ac_figures(log(tmp_path))
    assert f["lo"] == {"fc_hz": 308173, "q": 0.736672, "gain_db": -0.0256514, "code": 11, "vtune_mv": 231.4,
                       "core_idd_ua": 253.648, "core_ivcm_ua": 0.72021, "c1_ff": 21344.1, "c2_ff": 10960.3}
    assert f["hi"] == {"fc_hz": 1.75801e6, "q": 0.918298, "gain_db": -0.0248637, "code": 0, "vtune_mv": 242.9,
                       "core_idd_ua": 260.509, "core_ivcm_ua": 0.72021, "c1_ff": 4710.76, "c2_ff": 2851.91}


@pytest.mark.parametrize("fault, words", [
    ("garbled", "unparsed"),
    ("nan", "unparsed"),
    ("empty_value", "unparsed"),
    ("no_q_hi", "q_hi printed 0 times"),
    ("twice", "fc_lo_hz printed 2 times"),
    ("one_vtune", "vtune_mv printed 1 times"),
    ("no_c2_hi", "c2_hi_ff printed 0 times"),
    ("no_idd_lo", "core_idd_lo_ua printed 0 times"),
    ("idd_twice", "core_idd_lo_ua printed 2 times"),
    ("ivcm_in_both", "core_ivcm_lo_ua printed 2 times"),
    ("c1_garbled", "unparsed"),
    ("c1_bare", "unparsed"),
])
def test_bad_log_fails(tmp_path, fault, words):
    print(f"core reader: {fault}")
    with pytest.raises(PredictError, match=words):
        core_ac_figures(log(tmp_path, fault))


def test_missing_log_fails(tmp_path):
    with pytest.raises(PredictError, match="no core_ac log"):
        core_ac_figures(str(tmp_path / "core_ac_missing.log"))


def test_missing_folder_and_corner_fail(tmp_path):
    with pytest.raises(PredictError, match="no core_ac run folder"):
        core_runs(str(tmp_path / "none"), ["tt"])
    (tmp_path / "tt").mkdir()
    with pytest.raises(PredictError, match="no core_ac log"):
        core_runs(str(tmp_path), ["tt"])


# the model's figures at the good log's points, equal to the log's where not given (A, F)
GOOD_MODEL = {"lo": {"fc_hz": 3.08173e5, "q": 0.736672, "gain_db": -0.0256514, "core_idd_a": 253.648e-6,
                     "core_ivcm_a": 0.72021e-6, "c1_f": 21344.1e-15, "c2_f": 10960.3e-15,
                     "c1_read_f": 21344.1e-15, "c2_read_f": 10960.3e-15},
              "hi": {"fc_hz": 1.75801e6, "q": 0.918298, "gain_db": -0.0248637, "core_idd_a": 260.509e-6,
                     "core_ivcm_a": 0.72021e-6, "c1_f": 4710.76e-15, "c2_f": 2851.91e-15,
                     "c1_read_f": 4710.76e-15, "c2_read_f": 2851.91e-15}}
POINTS = {"lo": (11, 231.4), "hi": (0, 242.9)}
# figure of compare_core: (key of the log, key of the model, model unit in the figure's, tolerance)
DRAWN = {"core_idd_ua": ("core_idd_ua", "core_idd_a", 1e6, 0.10),
         "core_ivcm_ua": ("core_ivcm_ua", "core_ivcm_a", 1e6, 0.20),
         "c1_ff": ("c1_ff", "c1_read_f", 1e15, 0.10),
         "c2_ff": ("c2_ff", "c2_read_f", 1e15, 0.10)}


def bench_of(**change):
    out = {}
    for edge, figures in GOOD_MODEL.items():
        code, vtune = POINTS[edge]
        out[edge] = dict(figures, code=code, vtune_mv=vtune)
    for key, value in change.items():
        edge, name = key.split("__")
        out[edge][name] = value
    return out


def predicted(fc_lo=3.1e5, q_lo=0.745, gain_lo=-0.012, fc_hi=1.74e6, q_hi=0.90, gain_hi=-0.012, **change):
    bench = bench_of(lo__fc_hz=fc_lo, lo__q=q_lo, lo__gain_db=gain_lo, hi__fc_hz=fc_hi, hi__q=q_hi,
                     hi__gain_db=gain_hi, **change)
    return [{"corner": "tt", "core_bench": bench}]


def measured(**change):
    with tempfile.TemporaryDirectory() as folder:
        f = core_ac_figures(log(pathlib.Path(folder)))
    for key, value in change.items():
        edge, name = key.split("__")
        f[edge][name] = value
    return {"tt": f}


def verdicts(rows):
    return {(r["edge"], r["figure"]): r["ok"] for r in rows}


def test_good_run_within_20_percent():
    rows = compare_core(predicted(fc_lo=3.08173e5, q_lo=0.736672, fc_hi=1.75801e6, q_hi=0.918298,
                                  gain_lo=-0.0256514, gain_hi=-0.0248637), measured())
    assert len(rows) == 14 and all(r["ok"] for r in rows)
    assert all(r["ratio"] == pytest.approx(1.0) for r in rows)
    bands = {r["figure"]: r["tolerance"] for r in rows}
    assert bands == {"fc_hz": 0.20, "q": 0.20, "gain": 0.20, "core_idd_ua": 0.10, "core_ivcm_ua": 0.20,
                     "c1_ff": 0.10, "c2_ff": 0.10}


@pytest.mark.parametrize("edge, figure, key, base", [
    ("lo", "fc_hz", "fc_hz", 3.08173e5), ("hi", "fc_hz", "fc_hz", 1.75801e6),
    ("lo", "q", "q", 0.736672), ("hi", "q", "q", 0.918298),
])
@pytest.mark.parametrize("ratio, ok", [(1.21, False), (1.19, True), (0.81, True), (0.79, False)])
def test_ratio_just_past_and_inside(edge, figure, key, base, ratio, ok):
    print(f"core compare: {edge} {figure} measured/predicted {ratio}")
    rows = compare_core(predicted(**{f"{figure.split('_')[0]}_{edge}": base}), measured(**{f"{edge}__{key}": base * ratio}))
    v = verdicts(rows)
    assert v[(edge, figure)] is ok
    # the other figures are untouched: each verdict is its own figure's
    others = [k for k in v if k != (edge, figure) and k[1] == figure]
    assert others


@pytest.mark.parametrize("edge", ["lo", "hi"])
@pytest.mark.parametrize("figure", list(DRAWN))
@pytest.mark.parametrize("side", [1.0, -1.0])
def test_drawn_figures_just_past_and_inside(edge, figure, side):
    log_key, model_key, unit, band = DRAWN[figure]
    base = GOOD_MODEL[edge][model_key] * unit
    for past, ok in ((1.1, False), (0.9, True)):
        ratio = 1 + side * band * past
        print(f"core compare: {edge} {figure} measured/predicted {ratio:.3f} against {band:.0%}")
        rows = compare_core(predicted(), measured(**{f"{edge}__{log_key}": base * ratio}))
        assert [r["ratio"] for r in rows if (r["edge"], r["figure"]) == (edge, figure)] == [pytest.approx(ratio)]
        v = verdicts(rows)
        assert v[(edge, figure)] is ok
        other = "hi" if edge == "lo" else "lo"
        assert v[(other, figure)] is True


def test_drawn_figures_in_their_units():
    # the model's A and F against the log's uA and fF: a factor of 1e6 or 1e9 off would fail
    rows = {(r["edge"], r["figure"]): r for r in compare_core(predicted(), measured())}
    assert rows[("lo", "core_idd_ua")]["predicted"] == pytest.approx(253.648)
    assert rows[("hi", "c2_ff")]["predicted"] == pytest.approx(2851.91)
    assert rows[("lo", "core_ivcm_ua")]["measured"] == pytest.approx(0.72021)


def test_drawn_figure_of_no_model_fails():
    rows = compare_core(predicted(lo__core_idd_a=0.0, hi__c1_read_f=-4710.76e-15), measured())
    v = verdicts(rows)
    assert v[("lo", "core_idd_ua")] is False and v[("hi", "c1_ff")] is False


@pytest.mark.parametrize("figure", ["c1_ff", "core_idd_ua"])
@pytest.mark.parametrize("tt_ratio, ss_ratio, worst", [(1.05, 0.92, "ss_hot"), (0.92, 1.05, "tt")])
@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_point_of_two_corners(figure, tt_ratio, ss_ratio, worst, order):
    log_key, model_key, unit, _ = DRAWN[figure]
    base = GOOD_MODEL["hi"][model_key] * unit
    runs = {"tt": measured(**{f"hi__{log_key}": base * tt_ratio})["tt"],
            "ss_hot": measured(**{f"hi__{log_key}": base * ss_ratio})["tt"]}
    per = [{"corner": c, "core_bench": bench_of()} for c in order]
    rows = compare_core(per, {c: runs[c] for c in order})
    w = core_worst(rows)[figure]
    print(f"core worst: {figure}, tt {tt_ratio}, ss_hot {ss_ratio}, order {order}: {w['corner']} {w['ratio']:.3f}")
    assert (w["corner"], w["edge"]) == (worst, "hi")
    assert w["ratio"] == pytest.approx(min(tt_ratio, ss_ratio))
    assert w["ok"] is True


def test_worst_of_an_unreadable_ratio():
    rows = compare_core(predicted(lo__c2_f=0.0, hi__c2_f=2851.91e-15 / 1.5), measured())
    assert core_worst(rows)["c2_ff"]["edge"] == "lo"


@pytest.mark.parametrize("db, ok", [(20 * math.log10(1.21), False), (20 * math.log10(1.19), True),
                                    (20 * math.log10(0.81), True), (20 * math.log10(0.79), False)])
def test_gain_compared_as_a_ratio(db, ok):
    rows = compare_core(predicted(gain_hi=0.0), measured(hi__gain_db=db))
    assert verdicts(rows)[("hi", "gain")] is ok


def test_wrong_sense_gain_fails():
    # a negative predicted figure (or a sign flip) never passes
    rows = compare_core(predicted(q_lo=-0.736672), measured())
    assert verdicts(rows)[("lo", "q")] is False


def test_stale_point_fails():
    with pytest.raises(PredictError, match="run at code 1"):
        compare_core(predicted(), measured(hi__code=1))
    with pytest.raises(PredictError, match="vtune 243"):
        compare_core(predicted(), measured(lo__vtune_mv=243.0))


def test_corner_not_predicted_fails():
    runs = measured()
    runs["ss_hot"] = runs["tt"]
    with pytest.raises(PredictError, match="ss_hot: no prediction"):
        compare_core(predicted(), runs)


# excess phase: the formula against the pole Q of the biquad whose gm2 and gm3 are one-pole
# transconductors, from the roots of its characteristic polynomial

def pole_q(c1, c2, gm, pole_hz):
    """Q of the dominant pole pair of s^2 C1 C2 + s C1 gm + gm^2 / (1 + s/wp)^2, times (1 + s/wp)^2."""
    wp = 2 * math.pi * pole_hz
    a = [1 / wp ** 2, 2 / wp, 1.0]                      # (1 + s/wp)^2
    b = [c1 * c2, c1 * gm, 0.0]                          # s^2 C1 C2 + s C1 gm
    poly = [0.0] * 5
    for i, x in enumerate(b):
        for j, y in enumerate(a):
            poly[i + j] += x * y
    poly[4] += gm * gm
    roots = numpy.roots(poly)
    pair = min((r for r in roots if r.imag > 0), key=abs)
    return abs(pair) / (-2 * pair.real)


@pytest.mark.parametrize("pole_hz", [10e6, 20e6, 50e6])
def test_excess_phase_q_against_pole_pair(pole_hz):
    c1, c2, gm = 5e-12, 2.5e-12, 34e-6
    q0 = math.sqrt(c2 / c1)
    f0 = gm / math.sqrt(c1 * c2) / (2 * math.pi)
    phase = math.atan(f0 / pole_hz)
    q = eq.q_with_excess_phase(q0, [phase, phase])
    qp = pole_q(c1, c2, gm, pole_hz)
    print(f"excess phase: pole {pole_hz / 1e6:g} MHz, formula Q {q:.4f}, pole pair Q {qp:.4f}, base {q0:.4f}")
    assert q == pytest.approx(qp, rel=0.03)
    assert q > q0


def test_excess_phase_by_hand():
    # tt fc_hi: model Q 0.736, phases 7.6 and 6.7 deg: 1/(1/0.736 - 0.2496) = 0.9016
    q = eq.q_with_excess_phase(0.736, [math.radians(7.6), math.radians(6.7)])
    assert q == pytest.approx(1 / (1 / 0.736 - math.radians(14.3)), rel=1e-12)
    assert q == pytest.approx(0.9016, abs=5e-4)


def test_excess_phase_refuses_unstable_and_bad_q():
    with pytest.raises(ValueError, match="no stable biquad"):
        eq.q_with_excess_phase(0.707, [0.8, 0.7])
    with pytest.raises(ValueError, match="not positive"):
        eq.q_with_excess_phase(0.0, [0.1])


# the model's side of the comparison on a stand-in model whose figures are known
class StandInModel:
    def __init__(self, where):
        self.c = type("Corner", (), {"name": "tt"})()
        self.s = type("Structure", (), {"k": 2, "code": staticmethod(lambda k: (11, 0)[k])})()
        self.where = where
        self.asked = []

    def biquad(self, vds, k):
        return {"f0_hz": 1e6, "q": 0.7}

    def regulator_bandwidth(self, vds, j):
        return 1e9

    def gm_tc(self, vds, j, k):
        return 2 * 3.1416 * 1e6 * 1e-12 * (4 + 12 * (1 - k))

    def dc_gain_db(self, vds, k):
        return 0.0

    def ictl_for_vds(self, vds):
        return 2e-6 * vds

    def supply(self, vds, ictl, k):
        self.asked.append((vds, ictl, k))
        parts = {"branches": 100e-6 + 10e-6 * k, "tails": 20e-6, "divider": 0.7e-6, "dummy": ictl,
                 "references": 30e-6}
        out = {"total": sum(parts.values()), "parts": parts}
        if self.where is not None:
            out["where"] = {n: w for n, w in self.where.items() if n in parts}
        return out

    def c1_total(self, vds, k):
        return (5 + 16 * (1 - k)) * 1e-12

    def c2_total(self, vds, k):
        return (3 + 8 * (1 - k)) * 1e-12


PLACES = {"branches": "core", "tails": "core", "divider": "core_vcm", "dummy": "replica", "references": "bias"}
SIZING = {"code_tt_lo": 11, "code_tt_hi": 0, "vtune_tt_lo": 0.2314, "vtune_tt_hi": 0.2429}


def test_core_bench_splits_the_supply_by_place():
    model = StandInModel(PLACES)
    bench = core_bench(model, SIZING)

    # each edge at its own range and the replica's ictl of its VDS
    assert model.asked == [(0.2314, pytest.approx(0.4628e-6), 0), (0.2429, pytest.approx(0.4858e-6), 1)]
    lo, hi = bench["lo"], bench["hi"]
    print(f"core bench: lo {lo['core_idd_a'] * 1e6:.3f} uA, hi {hi['core_idd_a'] * 1e6:.3f} uA by place")
    assert lo["core_idd_a"] == pytest.approx(120e-6) and hi["core_idd_a"] == pytest.approx(130e-6)
    assert lo["core_ivcm_a"] == pytest.approx(0.7e-6) and hi["core_ivcm_a"] == pytest.approx(0.7e-6)
    assert lo["subtracted"] == {"dummy": ("replica", pytest.approx(0.4628e-6)), "references": ("bias", 30e-6)}
    assert (lo["c1_f"], lo["c2_f"]) == (pytest.approx(21e-12), pytest.approx(11e-12))
    assert (hi["c1_f"], hi["c2_f"]) == (pytest.approx(5e-12), pytest.approx(3e-12))
    # a lag a thousand times above f0 leaves the bench's reading at the node totals
    assert (hi["c1_read_f"], hi["c2_read_f"]) == (pytest.approx(5e-12, rel=1e-2), pytest.approx(3e-12, rel=1e-2))


@pytest.mark.parametrize("where, words", [
    (None, "branches, divider, dummy, references, tails have no place"),
    ({n: w for n, w in PLACES.items() if n != "tails"}, "part.s. tails have no place"),
    (dict(PLACES, divider="vcm"), "part.s. divider have no place"),
])
def test_core_bench_refuses_an_unplaced_part(where, words):
    with pytest.raises(PredictError, match=words):
        core_bench(StandInModel(where), SIZING)
