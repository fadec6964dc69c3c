"""Tests of the sizing model's equations (kavsize.equations) against hand calculations.
No device tables, no ngspice. The kit test reads the kit's capacitor model files."""
import inspect
import math
import os
import re

import numpy as np
import pytest

from kavsize import equations as eq
from kavsize.char import kit_dir

REL = 1e-9


# ---------------------------------------------------------------- triode and saturated gm

def test_triode_gm_hand():
    # 150 uA/V2 * (6 um / 20 um) * 50 mV = 150e-6 * 0.3 * 0.05 = 2.25 uS
    assert eq.triode_gm(150e-6, 6e-6, 20e-6, 0.05) == pytest.approx(2.25e-6, rel=REL)


@pytest.mark.parametrize("i,scale", [(0, 2.0), (1, 2.0), (2, 0.5), (3, 2.0)])
def test_triode_gm_factor_2_in_any_input(i, scale):
    # ucox, w, vds doubled: 4.5 uS; l doubled: 1.125 uS
    args = [150e-6, 6e-6, 20e-6, 0.05]
    args[i] *= 2.0
    got = eq.triode_gm(*args)
    assert got != pytest.approx(2.25e-6, rel=0.1)
    assert got == pytest.approx(2.25e-6 * scale, rel=REL)


def test_triode_current_hand():
    # k = 150e-6 * 0.3 = 45 uA/V2; ID = k (1.0 - 0.05) 0.1 = 4.275 uA
    k = 150e-6 * 6e-6 / 20e-6
    assert eq.triode_current(150e-6, 6e-6, 20e-6, 1.0, 0.1) == pytest.approx(k * 0.95 * 0.1, rel=REL)


def test_triode_current_derivatives():
    # dID/dVDS = k (vov - vds) = 45e-6 * 0.9; dID/dVov = k vds = triode_gm
    k = 150e-6 * 6e-6 / 20e-6
    h = 1e-6

    def i(vov, vds):
        return eq.triode_current(150e-6, 6e-6, 20e-6, vov, vds)

    d_vds = (i(1.0, 0.1 + h) - i(1.0, 0.1 - h)) / (2 * h)
    d_vov = (i(1.0 + h, 0.1) - i(1.0 - h, 0.1)) / (2 * h)
    assert d_vds == pytest.approx(k * (1.0 - 0.1), rel=1e-6)
    assert d_vov == pytest.approx(eq.triode_gm(150e-6, 6e-6, 20e-6, 0.1), rel=1e-6)


def test_saturated_gm_limit_hand():
    # 1e5 m/s * 4.2e-3 F/m2 * 6e-6 m = 2.52 mS
    assert eq.saturated_gm_limit(4.2e-3, 6e-6) == pytest.approx(1e5 * 4.2e-3 * 6e-6, rel=REL)
    assert eq.saturated_gm_limit(4.2e-3, 6e-6) == pytest.approx(2.52e-3, rel=REL)


def test_saturated_gm_limit_has_no_l():
    assert list(inspect.signature(eq.saturated_gm_limit).parameters) == ["cox", "w", "vsat"]


def test_saturated_limit_far_from_triode_gm():
    # 2.52 mS / 2.25 uS = 1120
    assert eq.saturated_gm_limit(4.2e-3, 6e-6) / eq.triode_gm(150e-6, 6e-6, 20e-6, 0.05) > 100


def test_first_order_fc_hand():
    # 10 uS / (2 pi 1 pF) = 1.59155 MHz
    assert eq.first_order_fc(10e-6, 1e-12) == pytest.approx(1.5915494e6, rel=1e-7)


# ---------------------------------------------------------------- biquad

def test_f3db_over_f0_butterworth():
    assert eq.f3db_over_f0(1 / math.sqrt(2)) == pytest.approx(1.0, abs=1e-12)


def test_f3db_over_f0_q_half():
    # a = 1 - 1/(2 * 0.25) = -1; sqrt(-1 + sqrt(2)) = 0.64359
    assert eq.f3db_over_f0(0.5) == pytest.approx(math.sqrt(math.sqrt(2) - 1), rel=REL)
    assert eq.f3db_over_f0(0.5) == pytest.approx(0.6436, abs=1e-4)


def test_f3db_over_f0_q_one():
    # a = 0.5; sqrt(0.5 + sqrt(1.25)) = 1.27202
    assert eq.f3db_over_f0(1.0) == pytest.approx(1.2720, abs=1e-4)


@pytest.mark.parametrize("q", [0.0, -0.5, -1 / math.sqrt(2)])
def test_f3db_over_f0_non_positive_q_raises(q):
    with pytest.raises(ValueError, match="not positive"):
        eq.f3db_over_f0(q)


G, C1, C2 = 10e-6, 1e-12, 2e-12


def test_biquad_hand():
    # h0 = gm1/gm4 = 1; Q = sqrt(C1/C2) = 0.70711; f0 = 10 uS / sqrt(2e-24) / 2 pi = 1.12540 MHz;
    # f-3dB = f0 at Q = 1/sqrt(2)
    b = eq.biquad_lowpass(G, G, G, G, C1, C2)
    assert b["h0"] == pytest.approx(1.0, rel=REL)
    assert b["q"] == pytest.approx(0.70711, abs=1e-5)
    assert b["f0_hz"] == pytest.approx(1.12540e6, rel=1e-5)
    assert b["f3db_hz"] == pytest.approx(1.12540e6, rel=1e-5)


def test_biquad_c1_c2_swapped_fails_the_q():
    # C1 2 pF, C2 1 pF: Q = sqrt(2) = 1.41421
    b = eq.biquad_lowpass(G, G, G, G, C2, C1)
    assert b["q"] == pytest.approx(math.sqrt(2), rel=REL)
    assert b["q"] != pytest.approx(0.70711, abs=1e-3)


def test_biquad_gm4_doubled_halves_h0():
    assert eq.biquad_lowpass(G, G, G, 2 * G, C1, C2)["h0"] == pytest.approx(0.5, rel=REL)


def test_biquad_gm3_doubled_halves_q():
    assert eq.biquad_lowpass(G, G, 2 * G, G, C1, C2)["q"] == pytest.approx(0.70711 / 2, abs=1e-5)


@pytest.mark.parametrize("i", range(6))
@pytest.mark.parametrize("sign", [-1.0, 0.0])
def test_biquad_negative_or_zero_input_raises(i, sign):
    args = [G, G, G, G, C1, C2]
    args[i] *= sign
    with pytest.raises(ValueError, match="not positive"):
        eq.biquad_lowpass(*args)


def test_dc_gain_without_output_conductance():
    # gm1 20 uS, gm4 10 uS: gm1/gm4 = 2
    assert eq.dc_gain_with_output_conductance(2 * G, G, G, G, 0.0, 0.0) == pytest.approx(2.0, rel=REL)


def test_dc_gain_with_output_conductance_hand():
    # gm 10 uS, go 0.1 uS: 1e-10 / (10.1e-6 * 0.1e-6 + 1e-10) = 1 / 1.0101 = 0.990001
    hand = G * G / ((G + 0.1e-6) * 0.1e-6 + G * G)
    got = eq.dc_gain_with_output_conductance(G, G, G, G, 0.1e-6, 0.1e-6)
    assert got == pytest.approx(hand, rel=REL)
    assert got == pytest.approx(0.990001, abs=1e-6)


def test_r8_dropped_c2_unit_shift_is_1_over_2m_not_1_over_4m():
    # Design review R8 states +1/(4M) for one lost C2 unit; the exact shift is about 1/(2M).
    # C1 1 pF; C2 = 2M = 8 units of 0.25 pF (no gate); one lost: C2 1.75 pF.
    # f0 ratio sqrt(2/1.75) = 1.069045; Q 0.70711 -> sqrt(1/1.75) = 0.755929,
    # a = 1 - 1/(2 Q^2) = 0.125, f3db/f0 = sqrt(0.125 + sqrt(1.015625)) = 1.064322;
    # shift 1.069045 * 1.064322 - 1 = +13.78 %. 1/(2M) = 12.5 %; 1/(4M) = 6.25 %.
    # Q rises with the lost C2 as f0 does: the two first-order 1/(4M) terms add.
    m = 4
    hand = math.sqrt(2 / 1.75) * eq.f3db_over_f0(math.sqrt(1 / 1.75)) / eq.f3db_over_f0(math.sqrt(0.5)) - 1
    got = eq.biquad_f3db_dropped_unit(1e-12, 2e-12, 0.25e-12, "c2", "v1")
    assert got == pytest.approx(hand, rel=1e-9)
    assert got == pytest.approx(0.13781, abs=1e-5)
    assert got == pytest.approx(1 / (2 * m), rel=0.15)
    assert got != pytest.approx(1 / (4 * m), rel=0.5)


# ---------------------------------------------------------------- MIM capacitor

def test_mim_cap_hand():
    # 1.5 fF/um2 * 100 um2 = 150 fF; 40 aF/um * 4 * 10 um = 1.6 fF; 151.6 fF
    assert eq.mim_cap(10e-6, 10e-6) == pytest.approx(151.6e-15, rel=REL)


def test_mim_cap_factor_scales_only_the_area():
    # x1.1: 165 fF + 1.6 fF = 166.6 fF
    assert eq.mim_cap(10e-6, 10e-6, 1.1) == pytest.approx(166.6e-15, rel=REL)
    assert eq.mim_cap(10e-6, 10e-6, 1.1) - eq.mim_cap(10e-6, 10e-6) == pytest.approx(15e-15, rel=1e-9)


def _kit_models():
    d = os.path.join(kit_dir(), "models")      # kavsize.char.kit_dir: PDK_ROOT unset or no kit fails
    if not os.path.isdir(d):
        pytest.fail(f"no kit model folder {d}")
    return d


def test_cmim_numbers_match_the_kit():
    d = _kit_models()
    carea, inside = None, False
    with open(os.path.join(d, "cornerCAP.lib")) as fh:
        for line in fh:
            s = line.strip()
            if re.fullmatch(r"\.lib\s+cap_typ", s, re.I):
                inside = True
            elif re.match(r"\.endl\b", s, re.I):
                inside = False
            elif inside:
                m = re.fullmatch(r"\.param\s+cap_carea\s*=\s*(\S+)", s, re.I)
                if m:
                    carea = float(m.group(1))
    cjsw = None
    with open(os.path.join(d, "capacitors_mod.lib")) as fh:
        for line in fh:
            if re.match(r"\s*\.model\s+cmim_core\b", line, re.I):
                m = re.search(r"\bCJSW=(\S+?)[\s)]", line, re.I)
                if m:
                    cjsw = float(m.group(1))
    assert carea is not None, "no cap_carea under .LIB cap_typ in cornerCAP.lib"
    assert cjsw is not None, "no CJSW on the cmim_core model line of capacitors_mod.lib"
    assert eq.CMIM_F_PER_M2 * 1e-12 == pytest.approx(carea, rel=1e-12)   # F/um2
    assert eq.CMIM_F_PER_M * 1e-6 == pytest.approx(cjsw, rel=1e-12)      # F/um


# ---------------------------------------------------------------- offset

def test_g_factor_hand():
    # (1.0 - 0.1) / 0.1 = 9
    assert eq.g_factor(1.0, 0.1) == pytest.approx(9.0, rel=REL)


def test_offset_terms_half_hand():
    # vt 1 mV; vds 9 * 0.2 mV = 1.8 mV; beta 1 % * 0.5 V = 5 mV; load 2 % * 2 * 0.5 V = 20 mV
    t = eq.offset_terms_half(1e-3, 0.01, 0.5, 9.0, 0.2e-3, 0.02, load_weight=2.0)
    assert set(t) == {"vt", "vds", "beta", "load"}
    assert t["vt"] == pytest.approx(1e-3, rel=REL)
    assert t["vds"] == pytest.approx(1.8e-3, rel=REL)
    assert t["beta"] == pytest.approx(5e-3, rel=REL)
    assert t["load"] == pytest.approx(20e-3, rel=REL)


def test_rss_hand():
    assert eq.rss([3, 4]) == pytest.approx(5.0, rel=REL)


# ---------------------------------------------------------------- THD

def _wave(n, *harm):
    """sin(x) plus amplitude a of harmonic k for each (k, a), n samples of one period."""
    x = 2 * np.pi * np.arange(n) / n
    return np.sin(x) + sum(a * np.sin(k * x) for k, a in harm)


def test_thd_third_harmonic():
    # 1 % third: 20 log10(0.01) = -40 dB
    assert eq.thd_db(_wave(64, (3, 0.01))) == pytest.approx(-40.0, abs=1e-9)


def test_thd_second_and_third():
    # 1 % second and 1 % third: 20 log10(sqrt(2) 0.01) = -36.990 dB
    assert eq.thd_db(_wave(64, (2, 0.01), (3, 0.01))) == pytest.approx(20 * math.log10(math.sqrt(2) * 0.01), abs=1e-9)


def test_thd_fifth_harmonic():
    assert eq.thd_db(_wave(64, (5, 0.01))) == pytest.approx(-40.0, abs=1e-9)


def test_harmonics_amplitudes():
    h = eq.harmonics(_wave(64, (3, 0.01)))
    assert h[0] == pytest.approx(1.0, abs=1e-12)
    assert h[2] == pytest.approx(0.01, abs=1e-12)
    assert h[1] == pytest.approx(0.0, abs=1e-12)


def test_thd_constant_raises():
    with pytest.raises(ValueError, match="no fundamental"):
        eq.thd_db(np.full(64, 0.3))


@pytest.mark.parametrize("n", [4, 7])
def test_harmonics_too_few_samples_raise(n):
    with pytest.raises(ValueError, match="too few"):
        eq.harmonics(_wave(n))


def test_harmonics_eight_samples_read():
    # n = 8, the least taken: bins 1..3 hold the third harmonic
    assert eq.thd_db(_wave(8, (3, 0.01))) == pytest.approx(-40.0, abs=1e-9)


def test_two_pole_closed_loop_bandwidth_by_hand():
    """Loop gain fu/(jf (1 + jf/f2)): closed loop fn^2/(s^2 + s fn/Q ... ) with fn = sqrt(fu f2),
    zeta = sqrt(f2/fu)/2. At f2 = 2 fu, zeta = 1/sqrt(2): the -3 dB point is fn = sqrt(2) fu.
    With f2 much above fu the loop is one pole: the -3 dB point tends to fu."""
    assert eq.two_pole_closed_loop_bw(1e6, 2e6) == pytest.approx(math.sqrt(2) * 1e6, rel=1e-12)
    assert eq.two_pole_closed_loop_bw(1e6, 1e9) == pytest.approx(1e6, rel=2e-3)
    # swapped arguments give another figure (the order matters)
    assert eq.two_pole_closed_loop_bw(2e6, 1e6) != pytest.approx(eq.two_pole_closed_loop_bw(1e6, 2e6), rel=0.05)
    with pytest.raises(ValueError):
        eq.two_pole_closed_loop_bw(0.0, 1e6)
