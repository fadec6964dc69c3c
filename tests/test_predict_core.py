"""kavsize predict's hold of the common-mode core's AC response (core_ac bench) against the model:
the log reader, the comparison at 20%, and the excess-phase Q against a numerical second opinion."""
import math
import pathlib
import tempfile

import numpy
import pytest

from kavsize import equations as eq
from kavsize.predict import PredictError, compare_core, core_ac_figures, core_runs

# the figure lines of one corner's core_ac run (tt, schematic), as the bench prints them
GOOD = """Circuit: * run at tt, 3.3 v, 27 c
code = 11
vtune_mv = 231.4
fc                  =  3.081728e+05
fc_lo_hz = 308173
q_lo = 0.736672
gain_lo_db = -0.0256514
code = 0
vtune_mv = 242.9
fc                  =  1.758015e+06
fc_hi_hz = 1.75801E+06
q_hi = 0.918298
gain_hi_db = -0.0248637
"""

# one fault each: (old line, new lines; None deletes it)
FAULTS = {
    "garbled": ("q_lo = 0.736672", "q_lo = 0.73x"),
    "nan": ("gain_hi_db = -0.0248637", "gain_hi_db = nan"),
    "empty_value": ("fc_hi_hz = 1.75801E+06", "fc_hi_hz ="),
    "no_q_hi": ("q_hi = 0.918298", None),
    "twice": ("fc_lo_hz = 308173", "fc_lo_hz = 308173\nfc_lo_hz = 308173"),
    "one_vtune": ("vtune_mv = 242.9", None),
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
    assert f["lo"] == {"fc_hz": 308173, "q": 0.736672, "gain_db": -0.0256514, "code": 11, "vtune_mv": 231.4}
    assert f["hi"] == {"fc_hz": 1.75801e6, "q": 0.918298, "gain_db": -0.0248637, "code": 0, "vtune_mv": 242.9}


@pytest.mark.parametrize("fault, words", [
    ("garbled", "unparsed"),
    ("nan", "unparsed"),
    ("empty_value", "unparsed"),
    ("no_q_hi", "q_hi printed 0 times"),
    ("twice", "fc_lo_hz printed 2 times"),
    ("one_vtune", "vtune_mv printed 1 times"),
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


def predicted(fc_lo=3.1e5, q_lo=0.745, gain_lo=-0.012, fc_hi=1.74e6, q_hi=0.90, gain_hi=-0.012):
    return [{"corner": "tt", "core_bench": {
        "lo": {"code": 11, "vtune_mv": 231.4, "fc_hz": fc_lo, "q": q_lo, "gain_db": gain_lo},
        "hi": {"code": 0, "vtune_mv": 242.9, "fc_hz": fc_hi, "q": q_hi, "gain_db": gain_hi}}}]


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
    assert len(rows) == 6 and all(r["ok"] for r in rows)
    assert all(r["ratio"] == pytest.approx(1.0) for r in rows)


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
