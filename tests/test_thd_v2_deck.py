"""The biquad THD of the model damped on V2 (kavsize.model.Model.thd, biquad_db, damping "v2")
against ngspice on a nonlinear gm-C low-pass (tests/cases/biquad_thd_v2.spice: four B-source
transconductors, C1 and C2 grounded, gm2 from V2 back into V1 and gm4 damping V2; a test deck,
not a signed-off cell).

Point: the hand start point with damping v2 (one range, folded regulator, vcm_int = vcm =
    1.65 V), VDS = 0.3 V on the stand-in square-law tables of tests/test_model.py, cubic -200e-6,
    corner tt. All four transconductors sit at 1.65 V with one regulator kind, so one curve
    stands for the four.
    One transconductor's curve f(vd) (Model.tc_curve, with the regulator) fitted over vd in
    [-0.6, 0.6] V by a1 vd + a3 vd^3 + a5 vd^5 (least squares); worst error under 1e-4 of f(0.5).
    Fit: a1 = 13.50 uS, a3 = -4.499 uA/V3, a5 = -3.8e-13 A/V5 (the regulator's part).
    C1 = 1.293 pF, C2 = 3.615 pF: f0 = a1/(2 pi sqrt(C1 C2)) = 993.4 kHz,
    Q = sqrt(C2/C1) = 1.672; at 100 kHz (x = f/f0 = 0.1007) |H| = 1/sqrt((1 - x^2)^2 + (x/Q)^2)
    = 1.00837.
Hand HD3 of the fitted curve at A = 0.5 V:
    fundamental a1 A + 3/4 a3 A^3 + 5/8 a5 A^5; 3rd 1/4 a3 A^3 + 5/16 a5 A^5; 5th 1/16 a5 A^5.
    THD = sqrt(h3^2 + h5^2)/h1 = -33.06 dB (tc_db of the model).
Model at this point: biquad_db -43.61 dB, gain_v2 1.01140. Deck: thd_db -43.61 dB, gain_v2 1.0114.
    The deck with a3 = a5 = 0 reads thd_db -263 dB (the numerical floor) and gain_v2 1.00837,
    the hand |H|. The deck damped on V1 (biquad_thd.spice) at the same values reads -38.49 dB,
    5.1 dB off.
Planted: a3 and a5 doubled in the deck only: thd_db -32.05 dB, 11.6 dB off the unplanted model.
Deck figures: run_param_deck (tests/deck_run.py) at the fixture's values, ngspice 45, 2026-12-23.

Tolerances (those of tests/test_thd_deck.py, imported from it): 1.0 dB on thd_db, 0.2 % on
gain_v2, 0.05 dB on tc_db against the hand HD3; the planted case must differ by more than 4 dB.
"""
import dataclasses
import os

import numpy as np
import pytest

from deck_run import run_param_deck
from kavsize.model import Model
from test_model import TT, FakeTables, design
from test_thd_deck import (AMP, CUBIC, FIGURES, FIT_HALF, FIT_POINTS, FIT_REL, GAIN_REL, HAND_DB, NAMES,
                           PLANT_DB, THD_DB, VDS, fit_odd, hand_thd_db)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "biquad_thd_v2.spice")


def run_deck(tmp_path, values):
    """A copy of the deck with its five .param values set, run by ngspice in tmp_path:
    returns {"nwin", "thd_db", "gain_v2"}. A missing ngspice, a failed run or a figure
    missing, doubled or unparsed fails the test."""
    figs = run_param_deck(tmp_path, DECK, {n: values[n] for n in NAMES}, FIGURES)
    assert figs["nwin"] == 1000, f"{figs['nwin']} points in the analysed period (want 1000)"
    return figs


@pytest.fixture(scope="module")
def point():
    d = design()
    d.structure = dataclasses.replace(d.structure, damping="v2")
    m = Model(FakeTables(cubic=CUBIC), d, TT)
    assert m.v2 and m.d.spec.swing_vpp_diff / 2 == pytest.approx(AMP, rel=1e-12)
    f1 = m.tc_curve(VDS)
    (a1, a3, a5), worst = fit_odd(f1)

    # compare gm2..gm4 with gm1: the deck gives all four one curve
    x = np.linspace(-FIT_HALF, FIT_HALF, FIT_POINTS)
    spread = max(float(np.max(np.abs(m.tc_curve(VDS, j=j)(x) - f1(x)))) for j in (2, 3, 4)) / abs(float(f1(AMP)))
    return {"a1": a1, "a3": a3, "a5": a5, "c1": m.c1_total(VDS), "c2": m.c2_total(VDS),
            "worst": worst, "spread": spread, "model": m.thd(VDS)}


@pytest.fixture(scope="module")
def deck(point, tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("thd_v2"), point)


def test_fit_of_the_curve(point):
    assert point["worst"] < FIT_REL, point["worst"]
    assert point["spread"] < FIT_REL, point["spread"]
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
