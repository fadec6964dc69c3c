"""The biquad THD of the model (kavsize.model.Model.thd, biquad_db) against ngspice on a nonlinear
gm-C low-pass (tests/cases/biquad_thd.spice: four B-source transconductors, C1 and C2 grounded;
a test deck, not a signed-off cell).

Point: VDS = 0.3 V on the stand-in square-law tables of tests/test_model.py, cubic -200e-6, corner tt.
    One transconductor's curve f(vd) (Model.tc_curve, with the regulator) fitted over vd in
    [-0.6, 0.6] V by a1 vd + a3 vd^3 + a5 vd^5 (least squares); worst error under 1e-4 of f(0.5).
    Fit: a1 = 13.50 uS, a3 = -4.499 uA/V3, a5 = -3.8e-13 A/V5 (the regulator's part).
    C1 = 1.493 pF, C2 = 2.929 pF: f0 = 1.027 MHz, Q = 0.714; 100 kHz lies well inside the band.
Hand HD3 of the fitted curve at A = 0.5 V:
    fundamental a1 A + 3/4 a3 A^3 + 5/8 a5 A^5; 3rd 1/4 a3 A^3 + 5/16 a5 A^5; 5th 1/16 a5 A^5.
    THD = sqrt(h3^2 + h5^2)/h1 = -33.06 dB (tc_db of the model).
Model at this point: biquad_db -39.79 dB, gain_v2 0.99912. Deck: thd_db -39.79 dB, gain_v2 0.99912.
    The deck with a3 = a5 = 0 reads thd_db -258 dB: the numerical floor lies far below.
Planted: a3 and a5 doubled in the deck only: thd_db -31.9 dB, 7.9 dB off the unplanted model.

Tolerances: 1.0 dB on thd_db, 0.2 % on gain_v2, 0.05 dB on tc_db against the hand HD3;
the planted case must differ by more than 4 dB.
"""
import math
import os

import numpy as np
import pytest

from deck_run import run_param_deck
from kavsize.model import Model
from test_model import TT, FakeTables, design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "biquad_thd.spice")
NAMES = ("a1", "a3", "a5", "c1", "c2")
FIGURES = ("nwin", "thd_db", "gain_v2")
VDS = 0.3
CUBIC = -200e-6
AMP = 0.5                 # the deck's SIN amplitude (V)
FIT_HALF = 0.6            # fit range vd in [-FIT_HALF, FIT_HALF] (V)
FIT_POINTS = 1201
FIT_REL = 1e-4
THD_DB = 1.0
GAIN_REL = 0.002
HAND_DB = 0.05
PLANT_DB = 4.0


def fit_odd(f):
    """Least-squares a1, a3, a5 of f over the fit range, and the worst error over |f(AMP)|."""
    x = np.linspace(-FIT_HALF, FIT_HALF, FIT_POINTS)
    basis = np.vstack([x, x ** 3, x ** 5]).T
    y = f(x)
    coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
    worst = float(np.max(np.abs(basis @ coef - y))) / abs(float(f(AMP)))
    return [float(c) for c in coef], worst


def hand_thd_db(a1, a3, a5, amp):
    h1 = a1 * amp + 0.75 * a3 * amp ** 3 + 0.625 * a5 * amp ** 5
    h3 = 0.25 * a3 * amp ** 3 + 0.3125 * a5 * amp ** 5
    h5 = a5 * amp ** 5 / 16
    return 20 * math.log10(math.hypot(h3, h5) / abs(h1))


def run_deck(tmp_path, values):
    """A copy of the deck with its five .param values set, run by ngspice in tmp_path:
    returns {"nwin", "thd_db", "gain_v2"}. A missing ngspice, a failed run or a figure
    missing, doubled or unparsed fails the test."""
    figs = run_param_deck(tmp_path, DECK, {n: values[n] for n in NAMES}, FIGURES)
    assert figs["nwin"] == 1000, f"{figs['nwin']} points in the analysed period (want 1000)"
    return figs


@pytest.fixture(scope="module")
def point():
    m = Model(FakeTables(cubic=CUBIC), design(), TT)
    assert m.d.spec.swing_vpp_diff / 2 == pytest.approx(AMP, rel=1e-12)
    (a1, a3, a5), worst = fit_odd(m.tc_curve(VDS))
    return {"a1": a1, "a3": a3, "a5": a5, "c1": m.c1_total(VDS), "c2": m.c2_total(VDS),
            "worst": worst, "model": m.thd(VDS)}


@pytest.fixture(scope="module")
def deck(point, tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("thd"), point)


def test_fit_of_the_curve(point):
    assert point["worst"] < FIT_REL, point["worst"]
    assert point["a1"] > 0 and point["a3"] < 0, point


def test_chosen_distortion(point):
    """The cubic sets one transconductor's THD at -30 to -35 dB, far above the deck's floor."""
    assert -35.0 <= point["model"]["tc_db"] <= -30.0, point["model"]


def test_tc_db_against_hand_hd3(point):
    want = hand_thd_db(point["a1"], point["a3"], point["a5"], AMP)
    assert point["model"]["tc_db"] == pytest.approx(want, abs=HAND_DB), (point["model"], want)


def test_deck_thd_against_model(deck, point):
    model = point["model"]
    assert abs(deck["thd_db"] - model["biquad_db"]) <= THD_DB, (deck, model)


def test_deck_gain_against_model(deck, point):
    model = point["model"]
    assert deck["gain_v2"] == pytest.approx(model["gain_v2"], rel=GAIN_REL), (deck, model)


def test_doubled_cubic_is_detected(point, tmp_path):
    """a3 and a5 doubled in the deck only: its THD leaves the unplanted model by more than 4 dB."""
    planted = dict(point, a3=2 * point["a3"], a5=2 * point["a5"])
    deck = run_deck(tmp_path, planted)
    model = point["model"]
    assert abs(deck["thd_db"] - model["biquad_db"]) > PLANT_DB, (deck, model)
