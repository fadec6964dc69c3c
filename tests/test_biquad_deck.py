"""The biquad model (kavsize.equations.biquad_lowpass) against ngspice on an ideal gm-C low-pass
(tests/cases/biquad_ideal.spice: four VCCS, C1 and C2 grounded; a test deck, not a signed-off cell).

H(s) = gm1*gm2 / (s^2*C1*C2 + s*gm3*C2 + gm2*gm4); H(0) = gm1/gm4; w0 = sqrt(gm2*gm4/(C1*C2));
Q = sqrt(gm2*gm4*C1*C2)/(gm3*C2) (thesis "Tuning High Frequency gm-C Filters Based on Short
Channel MOSFETs", eqs. 2.10 and 2.11). Half-power frequency: f3db = f0*sqrt(a + sqrt(a^2 + 1)),
a = 1 - 1/(2*Q^2). Peak over DC for Q > 0.7071: P = Q/sqrt(1 - 1/(4*Q^2)), so
Q^2 = (P^2 + P*sqrt(P^2 - 1))/2.

Point (a), equal gm: gm 10 uS, C1 1 pF, C2 2 pF.
    H(0) = 1 (0 dB); Q = sqrt(C1/C2) = 0.7071, no peak;
    f3db = f0 = 10 uS/(2*pi*sqrt(2) pF) = 1.1254 MHz.
Point (b), unequal: gm1 = gm4 = 8 uS, gm2 = 12 uS, gm3 = 5 uS, C1 2 pF, C2 1.5 pF.
    H(0) = 8/8 = 1 (0 dB);
    w0 = sqrt(96e-12/3e-24) = 5.657e6 rad/s, f0 = 900.3 kHz;
    Q = sqrt(96e-12*3e-24)/(5e-6*1.5e-12) = 1.697e-17/7.5e-18 = 2.263;
    a = 1 - 1/(2*5.12) = 0.9023, f3db/f0 = sqrt(0.9023 + 1.3456) = 1.4998, f3db = 1.3503 MHz;
    peak P = 2.263/sqrt(1 - 1/20.48) = 2.320 (7.31 dB) at f0*sqrt(1 - 1/(2Q^2)) = 855 kHz.
Point (b) with C1 and C2 swapped (1.5 pF, 2 pF): f0 unchanged (900.3 kHz), Q = 1.697,
    f3db = 1.3120 MHz (-2.8 %), peak 1.776 (4.99 dB): outside the tolerances below.

Tolerances: 0.5 % on f3db and on Q from the peak (200 points a decade, 1.16 % a step, linear
interpolation between points); 0.01 dB on the DC gain (read at 1 kHz, 1e-5 dB below DC here).
"""
import math
import os

import pytest

from kavsize.equations import biquad_lowpass
from deck_run import run_param_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "biquad_ideal.spice")
NAMES = ("gm1", "gm2", "gm3", "gm4", "c1", "c2")
F3DB_REL = 0.005
Q_REL = 0.005
H0_DB = 0.01

EQUAL = {"gm1": 10e-6, "gm2": 10e-6, "gm3": 10e-6, "gm4": 10e-6, "c1": 1e-12, "c2": 2e-12}
UNEQUAL = {"gm1": 8e-6, "gm2": 12e-6, "gm3": 5e-6, "gm4": 8e-6, "c1": 2e-12, "c2": 1.5e-12}


def run_deck(tmp_path, values):
    """A copy of the deck with its six .param values set, run by ngspice in tmp_path:
    returns {"h0_db", "f3db_hz", "peak_db"}. A missing ngspice, a failed run or a figure
    missing, doubled or unparsed fails the test."""
    figs = run_param_deck(tmp_path, DECK, {n: values[n] for n in NAMES}, ("h0_db", "f3db_hz", "peak_db"))
    return figs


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


def h0_matches(deck, model):
    return abs(deck["h0_db"] - 20 * math.log10(model["h0"])) <= H0_DB


@pytest.fixture(scope="module")
def equal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("equal"), EQUAL)


@pytest.fixture(scope="module")
def unequal(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("unequal"), UNEQUAL)


def test_equal_gm_hand_figures():
    model = biquad_lowpass(*(EQUAL[n] for n in NAMES))
    assert model["h0"] == pytest.approx(1.0, rel=1e-12)
    assert model["q"] == pytest.approx(math.sqrt(0.5), rel=1e-12)
    assert model["f0_hz"] == pytest.approx(1.125395e6, rel=1e-5)
    assert model["f3db_hz"] == pytest.approx(model["f0_hz"], rel=1e-12)


def test_equal_gm_deck_against_model(equal):
    model = biquad_lowpass(*(EQUAL[n] for n in NAMES))
    assert f3db_matches(equal, model), (equal, model)
    assert h0_matches(equal, model), (equal, model)
    assert equal["peak_db"] == pytest.approx(0.0, abs=0.01)   # Q = 0.7071: no peak


def test_unequal_hand_figures():
    model = biquad_lowpass(*(UNEQUAL[n] for n in NAMES))
    assert model["h0"] == pytest.approx(1.0, rel=1e-12)
    assert model["f0_hz"] == pytest.approx(900316, rel=1e-5)
    assert model["q"] == pytest.approx(2.26274, rel=1e-5)
    assert model["f3db_hz"] == pytest.approx(1.350257e6, rel=1e-5)


def test_unequal_deck_against_model(unequal):
    model = biquad_lowpass(*(UNEQUAL[n] for n in NAMES))
    assert f3db_matches(unequal, model), (unequal, model)
    assert h0_matches(unequal, model), (unequal, model)
    assert q_matches(unequal, model), (q_from_peak_db(unequal["peak_db"]), model)


def test_swapped_capacitors_are_detected(tmp_path):
    """C1 and C2 swapped in the deck only: the unswapped model no longer matches; the deck still
    matches the model at the swapped values (the run itself is sound)."""
    swapped = dict(UNEQUAL, c1=UNEQUAL["c2"], c2=UNEQUAL["c1"])
    deck = run_deck(tmp_path, swapped)
    model = biquad_lowpass(*(UNEQUAL[n] for n in NAMES))
    assert not (f3db_matches(deck, model) and q_matches(deck, model)), (deck, model)
    model_swapped = biquad_lowpass(*(swapped[n] for n in NAMES))
    assert f3db_matches(deck, model_swapped) and q_matches(deck, model_swapped)


@pytest.mark.parametrize("name", NAMES)
def test_factor_two_is_detected(tmp_path, name):
    """One gm or C doubled in the deck only: f3db, Q or the DC gain leaves its tolerance."""
    deck = run_deck(tmp_path, dict(UNEQUAL, **{name: 2 * UNEQUAL[name]}))
    model = biquad_lowpass(*(UNEQUAL[n] for n in NAMES))
    assert not (f3db_matches(deck, model) and q_matches(deck, model)
                and h0_matches(deck, model)), (name, deck, model)
