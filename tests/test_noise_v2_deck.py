"""The output-noise formula of kavsize.noise for the biquad damped on V2 (vn_rms_from_psd and
noise_gains, damping "v2") against an ngspice .noise run of a linear fully differential gm-C biquad
(tests/cases/biquad_noise_v2.spice: G elements, C a side, each noise source a resistor on an
isolated node sensed by a G element; a test deck, not a signed-off cell).

Deck: gm1 8 uS, gm2 12 uS, gm3 9 uS, gm4 7 uS, C1 1.8 pF, C2 1.2 pF a side:
    f0 = 1.1254 MHz, Q = 1.212 (kavsize.equations.biquad_lowpass_v2).
Sources (4kT gn each, T = 300.15 K): gn1p 30 uS, gn1n 20 uS into V1p, V1n; gn2p 5 uS, gn2n 9 uS
    into V2p, V2n.
Formula: S1 = 4kT (gn1p + gn1n), S2 = 4kT (gn2p + gn2n) (a side's current into its own node: the
    differential node current is i_p - i_n, its PSD the sum);
    V2 = (gm3 i1 + s C1 i2)/(s^2 C1 C2 + s gm4 C1 + gm2 gm3), so
    G1 = gm3/(4 gm2 gm4 C1) = 1.488e16, G2 = 1/(4 gm4 C2) = 2.976e16 (V^2 per A^2/Hz);
    vn_rms = sqrt(S1 G1 + S2 G2) = 138.7 uV.
    The formula damped on V1 at the same values gives 214.8 uV (+55 %).
ngspice: onoise_total over 1 Hz to 1 GHz (about 900 f0), 100 points a decade (901 points).
The band's ends leave out under 0.1 % of the power (node 2's tail above 1 GHz falls as 1/f^2 and
holds 0.06 % of G2).

Tolerance: 3 % on vn_rms (a factor 2 in a PSD moves it by 41 %; doubling C2, the least felt
value, moves it by 9 %).
"""
import os

import pytest

from deck_run import run_param_deck
from kavsize.equations import biquad_lowpass_v2
from kavsize.noise import BOLTZMANN, NoiseError, noise_gains, vn_rms_from_psd

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "biquad_noise_v2.spice")
GMC = ("gm1", "gm2", "gm3", "gm4", "c1", "c2")
SOURCES = ("gn1p", "gn1n", "gn2p", "gn2n")
FIGURES = ("npts", "vn_rms_v")
KT4 = 4 * BOLTZMANN * (27 + 273.15)
REL = 0.03

BASE = {"gm1": 8e-6, "gm2": 12e-6, "gm3": 9e-6, "gm4": 7e-6, "c1": 1.8e-12, "c2": 1.2e-12,
        "gn1p": 30e-6, "gn1n": 20e-6, "gn2p": 5e-6, "gn2n": 9e-6}


def run_deck(tmp_path, values):
    """A copy of the deck with its ten .param values set, run by ngspice in tmp_path: returns
    vn_rms_v. A missing ngspice, a failed run or a figure missing, doubled or unparsed fails."""
    figs = run_param_deck(tmp_path, DECK, {n: values[n] for n in GMC + SOURCES}, FIGURES)
    assert figs["npts"] == 901, f"{figs['npts']} frequency points (want 901)"
    return figs["vn_rms_v"]


def formula(v, side=1.0, damping="v2"):
    """vn_rms of kavsize.noise with node PSDs side * 4kT (gn_p + gn_n) (side 1: the sum of the
    sides, the mapping of kavsize.noise)."""
    s1 = side * KT4 * (v["gn1p"] + v["gn1n"])
    s2 = side * KT4 * (v["gn2p"] + v["gn2n"])
    return vn_rms_from_psd(*(v[n] for n in GMC), s1, s2, damping=damping)


def matches(deck, model):
    return abs(deck / model - 1) <= REL


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    return run_deck(tmp_path_factory.mktemp("noise"), BASE)


def test_hand_figures():
    bq = biquad_lowpass_v2(*(BASE[n] for n in GMC))
    assert bq["f0_hz"] == pytest.approx(1.1254e6, rel=1e-4)
    assert bq["q"] == pytest.approx(1.212, rel=1e-3)
    g1, g2 = noise_gains(*(BASE[n] for n in GMC[1:]), damping="v2")
    assert g1 == pytest.approx(9e-6 / (4 * 12e-6 * 7e-6 * 1.8e-12), rel=1e-12)
    assert g2 == pytest.approx(1 / (4 * 7e-6 * 1.2e-12), rel=1e-12)
    assert formula(BASE) == pytest.approx(138.7e-6, rel=1e-3)
    assert formula(BASE, damping="v1") == pytest.approx(214.8e-6, rel=1e-3)


def test_deck_against_formula(base):
    print(f"vn_rms: deck {base * 1e6:.5g} uV, formula {formula(BASE) * 1e6:.5g} uV, "
          f"ratio {base / formula(BASE):.5f}")
    assert matches(base, formula(BASE)), (base, formula(BASE), base / formula(BASE))


def test_deck_decides_the_side_mapping(base):
    """Node PSD = the sum of the two sides' PSDs; half of it or twice it leaves the tolerance."""
    for side in (0.5, 2.0):
        assert not matches(base, formula(BASE, side)), (side, base, formula(BASE, side))


def test_damping_on_v1_is_detected(base):
    assert not matches(base, formula(BASE, damping="v1")), (base, formula(BASE, damping="v1"))


def test_one_side_only(tmp_path):
    """Only the p sides' sources on: the node PSD is that side's alone."""
    v = dict(BASE, gn1n=0.0, gn2n=0.0)
    deck = run_deck(tmp_path, v)
    assert matches(deck, formula(v)), (deck, formula(v))


def test_swapped_nodes_are_detected(tmp_path):
    """The node 1 and node 2 sources swapped in the deck only: the unswapped formula leaves the
    tolerance; the formula at the swapped sources matches."""
    v = dict(BASE, gn1p=BASE["gn2p"], gn1n=BASE["gn2n"], gn2p=BASE["gn1p"], gn2n=BASE["gn1n"])
    deck = run_deck(tmp_path, v)
    assert not matches(deck, formula(BASE)), (deck, formula(BASE))
    assert matches(deck, formula(v)), (deck, formula(v))


def test_gm1_does_not_enter(tmp_path):
    v = dict(BASE, gm1=2 * BASE["gm1"])
    deck = run_deck(tmp_path, v)
    assert formula(v) == formula(BASE)
    assert matches(deck, formula(BASE)), (deck, formula(BASE))


@pytest.mark.parametrize("name", ["gm2", "gm3", "gm4", "c1", "c2", "gn1p", "gn2n"])
def test_factor_two_is_detected(tmp_path, name):
    """One value doubled in the deck only: the formula at the base values leaves the tolerance;
    the formula at the doubled value matches."""
    v = dict(BASE, **{name: 2 * BASE[name]})
    deck = run_deck(tmp_path, v)
    print(f"{name} doubled: deck {deck * 1e6:.5g} uV, formula {formula(v) * 1e6:.5g} uV, "
          f"base {formula(BASE) * 1e6:.5g} uV")
    assert not matches(deck, formula(BASE)), (name, deck, formula(BASE))
    assert matches(deck, formula(v)), (name, deck, formula(v))


def test_unknown_damping_fails():
    with pytest.raises(NoiseError, match="damping"):
        formula(BASE, damping="v3")
