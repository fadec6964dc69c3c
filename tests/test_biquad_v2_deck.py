"""The model of the biquad damped on V2 (kavsize.equations.biquad_lowpass_v2,
dc_gain_v2_with_output_conductance, dc_weights_v2, biquad_f3db_dropped_unit) against ngspice on an
ideal gm-C low-pass (tests/cases/biquad_v2.spice: four VCCS, C1 and C2 grounded, r1 on V1, r2 on
V2, DC error currents ie1 into V1 and ie2 into V2; a test deck, not a signed-off cell).

s C1 V1 = gm1 Vin - gm2 V2; s C2 V2 = gm3 V1 - gm4 V2 (architecture, section 2), so
H(s) = gm1*gm3 / (s^2*C1*C2 + s*gm4*C1 + gm2*gm3); H(0) = gm1/gm2; w0 = sqrt(gm2*gm3/(C1*C2));
Q = sqrt(gm2*gm3*C1*C2)/(gm4*C1). Half-power frequency: f3db = f0*sqrt(a + sqrt(a^2 + 1)),
a = 1 - 1/(2*Q^2). Peak over DC for Q > 0.7071: P = Q/sqrt(1 - 1/(4*Q^2)), so
Q^2 = (P^2 + P*sqrt(P^2 - 1))/2.

Point (a), equal gm: gm 10 uS, C1 2 pF, C2 1 pF.
    H(0) = 1 (0 dB); Q = sqrt(C2/C1) = 0.7071, no peak;
    f3db = f0 = 10 uS/(2*pi*sqrt(2) pF) = 1.1254 MHz.
Point (b), unequal: gm1 6 uS, gm2 8 uS, gm3 12 uS, gm4 5 uS, C1 1.5 pF, C2 2 pF.
    H(0) = 6/8 = 0.75 (-2.499 dB);
    w0 = sqrt(96e-12/3e-24) = 5.657e6 rad/s, f0 = 900.3 kHz;
    Q = sqrt(96e-12*3e-24)/(5e-6*1.5e-12) = 1.697e-17/7.5e-18 = 2.263;
    a = 1 - 1/(2*5.12) = 0.9023, f3db/f0 = sqrt(0.9023 + 1.3456) = 1.4998, f3db = 1.3503 MHz;
    peak P = 2.263/sqrt(1 - 1/20.48) = 2.320 (7.31 dB) at f0*sqrt(1 - 1/(2Q^2)) = 855 kHz.
Point (b) with C1 and C2 swapped (2 pF, 1.5 pF): f0 unchanged, Q = 1.697, f3db = 1.3120 MHz
    (-2.8 %), peak 1.776 (4.99 dB). With gm2 and gm4 swapped (5 uS, 8 uS): H(0) = 1.2 (+1.58 dB),
    f0 = 711.8 kHz, Q = 1.118, f3db = 945.9 kHz. Both lie outside the tolerances below, as does the
    biquad damped on V1 (kavsize.equations.biquad_lowpass) at point (b): H(0) = 1.2, Q = 0.456,
    f3db = 329.0 kHz.

DC gain with output resistances (go = 1/r), point (b):
    H(0) = gm1*gm3/(gm2*gm3 + go1*(gm4 + go2));
    r1 1 Mohm, r2 0.5 Mohm: 72/(96 + 1*(5 + 2)) = 0.6990 (-3.110 dB);
    r1 0.5 Mohm, r2 1 Mohm: 72/(96 + 2*(5 + 1)) = 0.6667 (-3.522 dB).
DC error currents, Vin = 0: V2 = H(0) * (e1 + (go1/gm3)*e2)/gm1, so the input-referred weights are
    w1 = 1/gm1 and w2 = go1/(gm3*gm1) (V/A), and the deck gives each as v2_dc_v/(H(0)*ie).
    Ideal deck, gm*r = 1500 (gm 10 uS, C1 2 pF, C2 1 pF, r1 = r2 = 150 Mohm):
    w1 = 1e5 V/A; w2 = 66.67 V/A; w2/w1 = 1/1500 = 6.667e-4 (a gm3 or gm4 offset against gm1's);
    H(0) = 1/(1 + (1/1500)*(1 + 1/1500)) = 0.99933. ie 10 nA: v2_dc_v = 0.9993 mV from V1,
    0.6662 uV from V2.
    Point (b): w1 = 1/6 uS = 166.7 kV/A; r1 1 Mohm: w2 = 1 uS/(12 uS*6 uS) = 13.89 kV/A;
    r1 0.5 Mohm: w2 = 27.78 kV/A. Taken with go2 in place of go1, each would be the other's.

Dropped unit (design review, third section, T4): equal gm 10 uS, unit 125 fF, C1 16 units
    (2 pF), C2 8 units (1 pF), Q = sqrt(C2/C1) = 0.7071, f3db = 1.1254 MHz.
    C1 unit lost (15 units): f0 up by sqrt(16/15) = 1.0328, Q = sqrt(8/15) = 0.7303,
        f3db/f0 = 1.0317: shift +6.556 % (unit/C1 = 6.25 %).
    C2 unit lost (7 units): f0 up by sqrt(8/7) = 1.0690, Q = sqrt(7/16) = 0.6614,
        f3db/f0 = 0.9313: shift -0.441 %.
    Damped on V1 the same losses give +2.59 % (C1) and +8.24 % (C2).

Tolerances: 0.5 % on f3db and on Q from the peak (200 points a decade, 1.16 % a step, linear
interpolation between points); 0.01 dB on the DC gain (read at 1 kHz, under 1e-5 dB below DC
here); 0.1 % on the DC weights; 0.05 % (absolute) on a dropped unit's f3db shift, a quarter of the
C2 shift's own size.
"""
import math
import os

import pytest

from kavsize.equations import (biquad_f3db_dropped_unit, biquad_lowpass, biquad_lowpass_v2,
                               dc_gain_v2_with_output_conductance, dc_weights_v2)
from deck_run import run_param_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "biquad_v2.spice")
NAMES = ("gm1", "gm2", "gm3", "gm4", "c1", "c2")
LOSSES = ("r1", "r2", "ie1", "ie2")
FIGURES = ("h0_db", "f3db_hz", "peak_db", "v2_dc_v")
F3DB_REL = 0.005
Q_REL = 0.005
H0_DB = 0.01
WEIGHT_REL = 0.001
SHIFT_ABS = 0.0005

IDEAL = {"r1": 1e15, "r2": 1e15, "ie1": 0.0, "ie2": 0.0}
EQUAL = {"gm1": 10e-6, "gm2": 10e-6, "gm3": 10e-6, "gm4": 10e-6, "c1": 2e-12, "c2": 1e-12}
UNEQUAL = {"gm1": 6e-6, "gm2": 8e-6, "gm3": 12e-6, "gm4": 5e-6, "c1": 1.5e-12, "c2": 2e-12}
GM_R = 1500
IE = 10e-9
UNIT = 125e-15
C1_UNITS = 16
C2_UNITS = 8


def run_deck(tmp_path, values):
    """A copy of the deck with its ten .param values set (r1, r2, ie1, ie2 ideal unless given),
    run by ngspice in tmp_path: returns {"h0_db", "f3db_hz", "peak_db", "v2_dc_v"}. A missing
    ngspice, a failed run or a figure missing, doubled or unparsed fails the test."""
    v = dict(IDEAL, **values)
    return run_param_deck(tmp_path, DECK, {n: v[n] for n in NAMES + LOSSES}, FIGURES)


def q_from_peak_db(peak_db):
    """Q of a second-order low-pass from its peak over DC (dB), for Q > 0.7071."""
    p = 10 ** (peak_db / 20)
    assert p > 1, f"no peak ({peak_db} dB)"
    return math.sqrt((p * p + p * math.sqrt(p * p - 1)) / 2)


def f3db_matches(deck, model):
    return abs(deck["f3db_hz"] / model["f3db_hz"] - 1) <= F3DB_REL


def q_matches(deck, model):
    if not deck["peak_db"] > 0:
        return False
    return abs(q_from_peak_db(deck["peak_db"]) / model["q"] - 1) <= Q_REL


def h0_matches(deck, h0):
    return abs(deck["h0_db"] - 20 * math.log10(h0)) <= H0_DB


def all_match(deck, model):
    return f3db_matches(deck, model) and q_matches(deck, model) and h0_matches(deck, model["h0"])


def weight(deck, ie):
    """Input-referred weight (V/A) of the deck's error current ie: v2_dc_v over H(0) ie, H(0) the
    deck's own gain at 1 kHz."""
    return deck["v2_dc_v"] / (10 ** (deck["h0_db"] / 20) * ie)


def weight_matches(got, want):
    return abs(got / want - 1) <= WEIGHT_REL


def shift_matches(got, want):
    return abs(got - want) <= SHIFT_ABS


@pytest.fixture(scope="module")
def equal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("equal"), EQUAL)


@pytest.fixture(scope="module")
def unequal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("unequal"), UNEQUAL)


# ideal gain, corner and Q

def test_equal_gm_hand_figures():
    model = biquad_lowpass_v2(*(EQUAL[n] for n in NAMES))
    assert model["h0"] == pytest.approx(1.0, rel=1e-12)
    assert model["q"] == pytest.approx(math.sqrt(0.5), rel=1e-12)
    assert model["f0_hz"] == pytest.approx(1.125395e6, rel=1e-5)
    assert model["f3db_hz"] == pytest.approx(model["f0_hz"], rel=1e-12)


def test_equal_gm_deck_against_model(equal):
    model = biquad_lowpass_v2(*(EQUAL[n] for n in NAMES))
    print(f"equal gm: deck f3db {equal['f3db_hz']:.6g} Hz, model {model['f3db_hz']:.6g} Hz")
    assert f3db_matches(equal, model), (equal, model)
    assert h0_matches(equal, model["h0"]), (equal, model)
    assert equal["peak_db"] == pytest.approx(0.0, abs=0.01)   # Q = 0.7071: no peak
    assert equal["v2_dc_v"] == 0.0


def test_unequal_hand_figures():
    model = biquad_lowpass_v2(*(UNEQUAL[n] for n in NAMES))
    assert model["h0"] == pytest.approx(0.75, rel=1e-12)
    assert model["f0_hz"] == pytest.approx(900316, rel=1e-5)
    assert model["q"] == pytest.approx(2.26274, rel=1e-5)
    assert model["f3db_hz"] == pytest.approx(1.350257e6, rel=1e-5)


def test_unequal_deck_against_model(unequal):
    model = biquad_lowpass_v2(*(UNEQUAL[n] for n in NAMES))
    q = q_from_peak_db(unequal["peak_db"])
    print(f"unequal: deck f3db {unequal['f3db_hz']:.6g} Hz, Q {q:.5g}, H0 {unequal['h0_db']:.5g} dB; "
          f"model {model['f3db_hz']:.6g} Hz, Q {model['q']:.5g}, H0 {20 * math.log10(model['h0']):.5g} dB")
    assert f3db_matches(unequal, model), (unequal, model)
    assert h0_matches(unequal, model["h0"]), (unequal, model)
    assert q_matches(unequal, model), (q, model)


def test_damping_on_v1_is_detected(unequal):
    """The biquad damped on V1 at point (b) misses the deck on every figure."""
    old = biquad_lowpass(*(UNEQUAL[n] for n in NAMES))
    assert not f3db_matches(unequal, old), (unequal, old)
    assert not q_matches(unequal, old), (unequal, old)
    assert not h0_matches(unequal, old["h0"]), (unequal, old)


@pytest.mark.parametrize("pair", [("c1", "c2"), ("gm2", "gm4")], ids=["c1_c2", "gm2_gm4"])
def test_swapped_pair_is_detected(tmp_path, pair):
    """C1 and C2, or gm2 and gm4, swapped in the deck only: the unswapped model no longer matches;
    the deck still matches the model at the swapped values (the run itself is sound)."""
    a, b = pair
    swapped = dict(UNEQUAL, **{a: UNEQUAL[b], b: UNEQUAL[a]})
    deck = run_deck(tmp_path, swapped)
    model = biquad_lowpass_v2(*(UNEQUAL[n] for n in NAMES))
    assert not all_match(deck, model), (pair, deck, model)
    model_swapped = biquad_lowpass_v2(*(swapped[n] for n in NAMES))
    assert all_match(deck, model_swapped), (pair, deck, model_swapped)


@pytest.mark.parametrize("name", NAMES)
def test_factor_two_is_detected(tmp_path, name):
    """One gm or C doubled in the deck only: f3db, Q or the DC gain leaves its tolerance."""
    deck = run_deck(tmp_path, dict(UNEQUAL, **{name: 2 * UNEQUAL[name]}))
    model = biquad_lowpass_v2(*(UNEQUAL[n] for n in NAMES))
    assert not all_match(deck, model), (name, deck, model)


def test_corner_beyond_the_sweep_fails(tmp_path):
    """C1 and C2 a thousand times smaller put the corner near 1.1 GHz, past the sweep's 100 MHz:
    the deck prints no f3db, and the run must fail rather than give a figure."""
    with pytest.raises(AssertionError, match="f3db_hz"):
        run_deck(tmp_path, dict(EQUAL, c1=2e-15, c2=1e-15))


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(AssertionError, match="r3"):
        run_param_deck(tmp_path, DECK, {"r3": 1e6}, FIGURES)


# DC gain with output resistances

@pytest.mark.parametrize("r1, r2, gain", [(1e6, 0.5e6, 72 / 103), (0.5e6, 1e6, 72 / 108)],
                         ids=["r1_high", "r2_high"])
def test_dc_gain_with_output_resistance(tmp_path, r1, r2, gain):
    """Point (b) with r1 and r2 unequal, in both orders: the deck's DC gain against the model; the
    model with r1 and r2 exchanged leaves the tolerance."""
    deck = run_deck(tmp_path, dict(UNEQUAL, r1=r1, r2=r2))
    g = [UNEQUAL[n] for n in NAMES[:4]]
    model = dc_gain_v2_with_output_conductance(*g, 1 / r1, 1 / r2)
    print(f"r1 {r1:g}, r2 {r2:g}: deck H0 {deck['h0_db']:.5g} dB, model {20 * math.log10(model):.5g} dB")
    assert model == pytest.approx(gain, rel=1e-12)
    assert h0_matches(deck, model), (deck, model)
    exchanged = dc_gain_v2_with_output_conductance(*g, 1 / r2, 1 / r1)
    assert not h0_matches(deck, exchanged), (deck, exchanged)


# input-referred DC weights

@pytest.fixture(scope="module")
def weights_1500(tmp_path_factory):
    """Weights of ie1 and ie2 at equal gm, gm*r = 1500 on both nodes, from one run each."""
    r = GM_R / EQUAL["gm1"]
    v1 = run_deck(tmp_path_factory.mktemp("ie1"), dict(EQUAL, r1=r, r2=r, ie1=IE))
    v2 = run_deck(tmp_path_factory.mktemp("ie2"), dict(EQUAL, r1=r, r2=r, ie2=IE))
    return {"v1": weight(v1, IE), "v2": weight(v2, IE), "v2_dc": (v1["v2_dc_v"], v2["v2_dc_v"])}


def test_weights_hand_figures():
    w = dc_weights_v2(EQUAL["gm1"], EQUAL["gm3"], EQUAL["gm1"] / GM_R)
    assert w["v1"] == pytest.approx(1e5, rel=1e-12)
    assert w["v2"] / w["v1"] == pytest.approx(1 / 1500, rel=1e-12)
    assert 1 / 1500 == pytest.approx(6.667e-4, rel=1e-4)


def test_weights_at_gm_r_1500(weights_1500):
    model = dc_weights_v2(EQUAL["gm1"], EQUAL["gm3"], EQUAL["gm1"] / GM_R)
    got = weights_1500
    print(f"gm*r 1500: v2_dc {got['v2_dc'][0]:.6g} V (ie1), {got['v2_dc'][1]:.6g} V (ie2); "
          f"deck w1 {got['v1']:.6g} V/A, w2 {got['v2']:.6g} V/A, w2/w1 {got['v2'] / got['v1']:.5g}; "
          f"model w1 {model['v1']:.6g}, w2 {model['v2']:.6g}")
    assert weight_matches(got["v1"], model["v1"]), (got, model)
    assert weight_matches(got["v2"], model["v2"]), (got, model)
    assert weight_matches(got["v2"] / got["v1"], 1 / GM_R), got


def test_weights_swapped_node_is_detected(weights_1500):
    """The V1 weight taken for V2's error, and the other way round, is off by 1500."""
    model = dc_weights_v2(EQUAL["gm1"], EQUAL["gm3"], EQUAL["gm1"] / GM_R)
    assert not weight_matches(weights_1500["v1"], model["v2"])
    assert not weight_matches(weights_1500["v2"], model["v1"])


@pytest.mark.parametrize("r1, r2", [(1e6, 0.5e6), (0.5e6, 1e6)], ids=["r1_high", "r2_high"])
def test_weights_unequal(tmp_path, r1, r2):
    """Point (b) with r1 and r2 unequal, in both orders: the V2 weight follows go1; taken with go2
    it leaves the tolerance."""
    for name in ("ie1", "ie2"):
        (tmp_path / name).mkdir()
    dc1 = run_deck(tmp_path / "ie1", dict(UNEQUAL, r1=r1, r2=r2, ie1=IE))
    dc2 = run_deck(tmp_path / "ie2", dict(UNEQUAL, r1=r1, r2=r2, ie2=IE))
    model = dc_weights_v2(UNEQUAL["gm1"], UNEQUAL["gm3"], 1 / r1)
    w1, w2 = weight(dc1, IE), weight(dc2, IE)
    print(f"r1 {r1:g}, r2 {r2:g}: deck w1 {w1:.6g}, w2 {w2:.6g} V/A; model {model['v1']:.6g}, {model['v2']:.6g}")
    assert model["v1"] == pytest.approx(1 / 6e-6, rel=1e-12)
    assert model["v2"] == pytest.approx((1 / r1) / 72e-12, rel=1e-12)
    assert weight_matches(w1, model["v1"]), (w1, model)
    assert weight_matches(w2, model["v2"]), (w2, model)
    wrong = dc_weights_v2(UNEQUAL["gm1"], UNEQUAL["gm3"], 1 / r2)
    assert not weight_matches(w2, wrong["v2"]), (w2, wrong)


# dropped cap unit (design review, third section, T4)

@pytest.fixture(scope="module")
def dropped(tmp_path_factory):
    """f3db shift of the deck with one unit of C1, and of C2, lost (C1 16 units, C2 8, equal gm)."""
    c1, c2 = C1_UNITS * UNIT, C2_UNITS * UNIT
    runs = {}
    for name, caps in (("base", (c1, c2)), ("c1", (c1 - UNIT, c2)), ("c2", (c1, c2 - UNIT))):
        values = dict(EQUAL, c1=caps[0], c2=caps[1])
        runs[name] = run_deck(tmp_path_factory.mktemp(f"drop_{name}"), values)["f3db_hz"]
    return {node: runs[node] / runs["base"] - 1 for node in ("c1", "c2")}


def model_shift(node, damping="v2"):
    return biquad_f3db_dropped_unit(C1_UNITS * UNIT, C2_UNITS * UNIT, UNIT, node, damping)


def test_dropped_unit_hand_figures():
    assert model_shift("c1") == pytest.approx(0.06556, abs=1e-5)
    assert model_shift("c2") == pytest.approx(-0.00441, abs=1e-5)


def test_dropped_c1_unit(dropped):
    print(f"C1 unit lost: deck {100 * dropped['c1']:+.4f} %, model {100 * model_shift('c1'):+.4f} %, "
          f"unit/C1 {100 / C1_UNITS:.4f} %")
    assert shift_matches(dropped["c1"], model_shift("c1")), (dropped, model_shift("c1"))
    assert abs(dropped["c1"] * C1_UNITS - 1) < 0.1, dropped


def test_dropped_c2_unit(dropped):
    print(f"C2 unit lost: deck {100 * dropped['c2']:+.4f} %, model {100 * model_shift('c2'):+.4f} %")
    assert shift_matches(dropped["c2"], model_shift("c2")), (dropped, model_shift("c2"))
    assert abs(dropped["c2"]) < 0.005, dropped


def test_dropped_unit_swapped_node_is_detected(dropped):
    """Each measured shift against the other node's model, and against the damping on V1, leaves
    the tolerance."""
    assert not shift_matches(dropped["c1"], model_shift("c2")), dropped
    assert not shift_matches(dropped["c2"], model_shift("c1")), dropped
    for node in ("c1", "c2"):
        assert not shift_matches(dropped[node], model_shift(node, "v1")), (node, dropped)
