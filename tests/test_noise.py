"""The noise model (kavsize.noise) on the stand-in square-law tables of tests/test_model.py, against
hand figures. No ngspice: tests/test_noise_deck.py is the second simulation.

Stand-in triode device (tests/test_model.py): gm = b VDS, gds = b (Vov - VDS), b = K W/L,
Vov = VCM - VT = 1.0 V at every transconductor (vcm_int = vcm = 1.65 V); so g_d0 = b Vov,
eta = VDS/Vov. Saturated devices: gm = b (VGS - VT)(1 + LAM VDS) at the bisected VGS (_sat).
"""
import dataclasses
import math

import numpy as np
import pytest
from scipy import integrate

from kavsize import model as mdl
from kavsize import noise
from kavsize.structure import Structure
from test_model import COX, K, TT, VCM, VT, WCS, FakeGrid, FakeTables, _sat, design, design_v2

KT4 = 4 * noise.BOLTZMANN * (27 + 273.15)


@pytest.fixture
def m():
    return mdl.Model(FakeTables(), design(), TT)


# ---------------------------------------------------------------- pure functions

def test_gamma_by_hand():
    assert noise.gamma_triode(0.0) == pytest.approx(1.0, rel=1e-15)
    # eta 0.5: (1 - 0.5 + 0.25/3) / (1 - 0.25) = (7/12) / (3/4) = 7/9
    assert noise.gamma_triode(0.5) == pytest.approx(7.0 / 9.0, rel=1e-15)
    assert noise.gamma_triode(1.0) == pytest.approx(2.0 / 3.0, rel=1e-15)
    for bad in (-0.1, 1.1, None, float("nan")):
        with pytest.raises(ValueError):
            noise.gamma_triode(bad)


GM = (8e-6, 12e-6, 9e-6, 7e-6)
C1, C2 = 1.8e-12, 1.2e-12


def _numeric(b1, b0, a2, a1, a0):
    """int_0^inf |H(j 2 pi f)|^2 df by scipy quad over x = w/w0 (0..1 and 1..inf), times w0/(2 pi)."""
    w0 = math.sqrt(a0 / a2)

    def f(x):
        w = w0 * x
        num = b0 * b0 + (b1 * w) ** 2
        den = (a0 - a2 * w * w) ** 2 + (a1 * w) ** 2
        return num / den
    lo, _ = integrate.quad(f, 0.0, 1.0, epsabs=0, epsrel=1e-10, limit=200)
    hi, _ = integrate.quad(f, 1.0, np.inf, epsabs=0, epsrel=1e-10, limit=200)
    return (lo + hi) * w0 / (2 * math.pi)


@pytest.mark.parametrize("gm3", [9e-6, 2e-6])        # Q 1.25 and 5.6
def test_closed_form_against_numeric_integral(gm3):
    gm1, gm2, _, gm4 = GM
    a2, a1, a0 = C1 * C2, gm3 * C2, gm2 * gm4
    g1, g2 = noise.noise_gains(gm2, gm3, gm4, C1, C2)
    assert g1 == pytest.approx(_numeric(0.0, gm2, a2, a1, a0), rel=1e-6)
    assert g2 == pytest.approx(_numeric(C1, gm3, a2, a1, a0), rel=1e-6)


@pytest.mark.parametrize("gm4", [7e-6, 1.5e-6])        # Q 1.42 and 6.6
def test_v2_closed_form_against_numeric_integral(gm4):
    """Damped on V2: V2 = (gm3 i1 + s C1 i2)/D, D = s^2 C1 C2 + s gm4 C1 + gm2 gm3."""
    _, gm2, gm3, _ = GM
    a2, a1, a0 = C1 * C2, gm4 * C1, gm2 * gm3
    g1, g2 = noise.noise_gains(gm2, gm3, gm4, C1, C2, "v2")
    assert g1 == pytest.approx(_numeric(0.0, gm3, a2, a1, a0), rel=1e-6)
    assert g2 == pytest.approx(_numeric(C1, 0.0, a2, a1, a0), rel=1e-6)
    assert g1 == pytest.approx(gm3 / (4 * gm2 * gm4 * C1)) and g2 == pytest.approx(1 / (4 * gm4 * C2))


def test_unknown_damping_fails():
    with pytest.raises(noise.NoiseError, match="nokit"):
        noise.noise_gains(*GM[1:], C1, C2, "nokit")


def test_node2_alone_by_hand():
    """A current i2 into node 2 alone: V2 = i2 (s C1 + gm3)/D. Equal gm g: D = s^2 C1 C2 + s g C2
    + g^2, int |H|^2 df = (C1 g^2 + g^2 C2)/(4 g^3 C2^2) = (C1 + C2)/(4 g C2^2)."""
    g, s2 = 10e-6, 1e-24
    want = math.sqrt(s2 * (C1 + C2) / (4 * g * C2 * C2))
    assert noise.vn_rms_from_psd(g, g, g, g, C1, C2, 0.0, s2) == pytest.approx(want, rel=1e-12)
    # node 1 alone: gm2/(4 gm3 gm4 C2) = 1/(4 g C2): kT/C2 for s1 = 4kT g
    assert noise.vn_rms_from_psd(g, g, g, g, C1, C2, KT4 * g, 0.0) ** 2 == pytest.approx(
        KT4 / 4 / C2, rel=1e-12)


def test_doubled_c_halves_the_noise_power():
    s1, s2 = 3e-24, 5e-25
    a = noise.vn_rms_from_psd(*GM, C1, C2, s1, s2)
    b = noise.vn_rms_from_psd(*GM, 2 * C1, 2 * C2, s1, s2)
    assert b * b == pytest.approx(a * a / 2, rel=1e-12)


def test_gm1_does_not_enter():
    a = noise.vn_rms_from_psd(*GM, C1, C2, 3e-24, 5e-25)
    b = noise.vn_rms_from_psd(2 * GM[0], *GM[1:], C1, C2, 3e-24, 5e-25)
    assert a == b


@pytest.mark.parametrize("args", [
    (None, *GM[1:], C1, C2, 1e-24, 1e-24),
    (*GM, C1, 0.0, 1e-24, 1e-24),
    (*GM, C1, C2, -1e-24, 1e-24),
    (*GM, C1, C2, 1e-24, float("nan")),
    (*GM[:2], "9u", GM[3], C1, C2, 1e-24, 1e-24),
])
def test_pure_function_garbled_input_fails(args):
    with pytest.raises(ValueError):
        noise.vn_rms_from_psd(*args)


def test_largest_term_in_both_orders():
    assert noise.largest_term({"a": 1e-4, "b": 3e-4}) == "b"
    assert noise.largest_term({"b": 3e-4, "a": 1e-4}) == "b"
    assert noise.largest_term({"a": 3e-4, "b": 1e-4}) == "a"
    assert noise.largest_term({"b": 1e-4, "a": 3e-4}) == "a"
    assert noise.largest_term({"b": 2e-4, "a": 2e-4}) == noise.largest_term({"a": 2e-4, "b": 2e-4}) == "a"
    with pytest.raises(ValueError):
        noise.largest_term({})


# ---------------------------------------------------------------- lpf_noise on the stand-in tables

def test_lpf_noise_by_hand(m):
    """Every term at VDS 0.2 V, N = 1, sharing unit, from the stand-in law by hand."""
    p, n = m.d.params, m.d.counts
    vds = 0.2
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    b = K * w / l
    vov = VCM - VT
    g = b * vds
    eta = vds / vov
    gam = (1 - eta + eta * eta / 3) / (1 - eta / 2)
    gd0, gds = b * vov, b * (vov - vds)
    unit = 1.5e-3 * p["cap_w"] * p["cap_l"] + 40e-12 * 2 * (p["cap_w"] + p["cap_l"])
    c1 = n["c1_units"] * unit + 2 * COX * w * l + 3 * p["cout_half"] + p["cwire1"]
    c2 = n["c2_units"] * unit + COX * w * l + 0.5e-12 + p["cout_half"] + p["cwire2"]
    ireg = p["ireg"]
    gm3, _ = _sat(p["m3_w"], p["m3_l"], ireg / 2, mdl.VDS_REG)
    gm6, _ = _sat(p["m6_w"], p["m6_l"], ireg, mdl.VDS_REG)
    gm10, _ = _sat(p["m10_w"], p["m10_l"], ireg / 2, mdl.VDS_REG)
    s_vreg = 2 * KT4 * 2 / 3 / gm3 * (1 + gm6 / gm3 + gm10 / gm3)
    i_half = b * (vov * vds - vds * vds / 2)
    gl1, _ = _sat(p["load1_w"], p["load1_l"], 3 * i_half, 3.3 - 1.65)
    gl2, _ = _sat(p["load2_w"], p["load2_l"], i_half, 3.3 - 1.65)
    # equal gm: G1 = 1/(4 g C2), G2 = (C1 + C2)/(4 g C2^2)
    g1, g2 = 1 / (4 * g * c2), (c1 + c2) / (4 * g * c2 * c2)
    ch, rg = 2 * KT4 * gam * gd0, 2 * gds * gds * s_vreg
    want = {"gm1 M1 channel": ch * g1, "gm3 M1 channel": ch * g1, "gm4 M1 channel": ch * g1,
            "gm2 M1 channel": ch * g2,
            "gm1 regulator": rg * g1, "gm3 regulator": rg * g1, "gm4 regulator": rg * g1,
            "gm2 regulator": rg * g2,
            "V1 load": 2 * KT4 * 2 / 3 * gl1 * g1, "V2 load": 2 * KT4 * 2 / 3 * gl2 * g2}
    r = noise.lpf_noise(m, vds)
    assert set(r["terms"]) == set(want)
    for name, pw in want.items():
        assert r["terms"][name] == pytest.approx(math.sqrt(pw), rel=1e-6), name
    total = math.sqrt(sum(want.values()))
    assert r["vn_rms_v"] == pytest.approx(total, rel=1e-6)
    assert sum(t * t for t in r["terms"].values()) == pytest.approx(r["vn_rms_v"] ** 2, rel=1e-12)
    vsig = 1.0 / (2 * math.sqrt(2))
    assert r["vsig_rms_v"] == pytest.approx(vsig, rel=1e-12)
    assert r["dr_db"] == pytest.approx(20 * math.log10(vsig / total), abs=1e-6)
    assert r["devices"][1]["gamma"] == pytest.approx(gam, rel=1e-9)
    assert r["temp_k"] == pytest.approx(300.15)
    assert r["g_d0_vds_v"] == 0.0
    assert r["largest"] == max(want, key=want.get)


def test_corner_temperature_enters(m):
    mw = mdl.Model(FakeTables(), design(), WCS)
    r = noise.lpf_noise(mw, 0.2)
    assert r["temp_k"] == pytest.approx(398.15)
    d = r["devices"][1]
    want = 2 * 4 * noise.BOLTZMANN * 398.15 * d["gamma"] * d["g_d0"] * r["g1"]
    assert r["terms"]["gm1 M1 channel"] == pytest.approx(math.sqrt(want), rel=1e-12)


@pytest.mark.parametrize("vds", [None, -0.1, 0.0, float("nan"), float("inf"), "0.2", True])
def test_garbled_vds_fails(m, vds):
    with pytest.raises(ValueError):
        noise.lpf_noise(m, vds)


def test_unknown_range_code_fails(m):
    with pytest.raises(ValueError):
        noise.lpf_noise(m, 0.2, k=1)
    with pytest.raises(ValueError):
        noise.lpf_noise(m, 0.2, k=-1)


class FirstVdsTables(FakeTables):
    """The stand-in tables with the triode VDS axis starting at 0.01 V."""
    def grid(self, kind, device, corner):
        g = FakeGrid(kind)
        if kind == "triode":
            g.axes[g.names.index("vds_v")] = np.array([0.01, 1.0])
        return g


def test_g_d0_at_the_first_vds_point():
    mm = mdl.Model(FirstVdsTables(), design(), TT)
    p = mm.d.params
    b = K * p["m1_nf"] * p["m1_w"] / p["m1_l"]
    r = noise.lpf_noise(mm, 0.2)
    assert r["g_d0_vds_v"] == 0.01
    assert r["devices"][1]["g_d0"] == pytest.approx(b * (VCM - VT - 0.01), rel=1e-12)


def test_eta_past_one_is_taken_as_one():
    mm = mdl.Model(FakeTables(), design(), TT)
    mm.vov = lambda vds, j=1: 0.5           # VDS 0.8 V past Vov 0.5 V
    r = noise.lpf_noise(mm, 0.8)
    assert r["devices"][1]["eta"] == 1.0 and r["devices"][1]["gamma"] == pytest.approx(2 / 3)


@pytest.mark.parametrize("sharing,want", [("unit", 1.0), ("half", 4.0)])
def test_regulator_over_active_units(sharing, want):
    """Regulator over channel power, 4 active units against 1: the same (unit: na regulators,
    powers add) or 4 times (half: one regulator moves the na units together, na^2)."""
    d = design()
    d.counts = dict(d.counts, units=4)
    d.structure = Structure("nmos", 1.65, "folded", sharing, ((1, 1.0), (2, 1.0), (4, 1.0)), (0.05, 0.5))
    mm = mdl.Model(FakeTables(), d, TT)
    ratio = {}
    for k in (0, 2):
        t = noise.lpf_noise(mm, 0.2, k)["terms"]
        ratio[k] = (t["gm1 regulator"] / t["gm1 M1 channel"]) ** 2
    assert ratio[2] / ratio[0] == pytest.approx(want, rel=1e-12)


@pytest.mark.parametrize("wide,largest", [("load1_w", "V1 load"), ("load2_w", "V2 load")])
def test_largest_term_follows_the_larger_load(wide, largest):
    """A 100 times wider load device: the stand-in gm = sqrt(2 K (W/L) I (1 + LAM VDS)) is 10 times
    larger; that load's term becomes the largest, whichever load is widened."""
    d = design()
    d.params[wide] = 100 * d.params[wide]
    r = noise.lpf_noise(mdl.Model(FakeTables(), d, TT), 0.5)
    assert r["largest"] == largest, r["terms"]
    other = "V2 load" if largest == "V1 load" else "V1 load"
    assert r["terms"][largest] > r["terms"][other]


def test_v2_lpf_noise_node_mapping_by_hand():
    """Damped on V2, all at vcm (vcm_int 1.65 V), N 1, folded regulators a unit half: gm1, gm2 and
    the V1 load on node 1 with G1 = gm3/(4 gm2 gm4 C1) = 1/(4 g C1); gm3, gm4 and the V2 load on
    node 2 with G2 = 1/(4 gm4 C2) = 1/(4 g C2). Each load carries two halves' currents."""
    d = design_v2(units=1, vcm_int=VCM, regulator="folded", sharing="unit")
    mm = mdl.Model(FakeTables(), d, TT)
    p = d.params
    vds = 0.2
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    b = K * w / l
    vov = VCM - VT
    g = b * vds
    eta = vds / vov
    gam = (1 - eta + eta * eta / 3) / (1 - eta / 2)
    c1, c2 = mm.c1_total(vds), mm.c2_total(vds)
    g1, g2 = 1 / (4 * g * c1), 1 / (4 * g * c2)
    gm3, _ = _sat(p["m3_w"], p["m3_l"], p["ireg"] / 2, mdl.VDS_REG)
    gm6, _ = _sat(p["m6_w"], p["m6_l"], p["ireg"], mdl.VDS_REG)
    gm10, _ = _sat(p["m10_w"], p["m10_l"], p["ireg"] / 2, mdl.VDS_REG)
    s_vreg = 2 * KT4 * 2 / 3 / gm3 * (1 + gm6 / gm3 + gm10 / gm3)
    i_half = b * (vov * vds - vds * vds / 2)
    gl1, _ = _sat(p["load1_w"], p["load1_l"], 2 * i_half, 3.3 - VCM)
    gl2, _ = _sat(p["load2_w"], p["load2_l"], 2 * i_half, 3.3 - VCM)
    ch, rg = 2 * KT4 * gam * b * vov, 2 * (b * (vov - vds)) ** 2 * s_vreg
    want = {"V1 load": 2 * KT4 * 2 / 3 * gl1 * g1, "V2 load": 2 * KT4 * 2 / 3 * gl2 * g2}
    for j, gain in ((1, g1), (2, g1), (3, g2), (4, g2)):
        want[f"gm{j} M1 channel"] = ch * gain
        want[f"gm{j} regulator"] = rg * gain
    r = noise.lpf_noise(mm, vds)
    assert r["g1"] == pytest.approx(g1, rel=1e-9) and r["g2"] == pytest.approx(g2, rel=1e-9)
    assert set(r["terms"]) == set(want)
    for name, pw in want.items():
        assert r["terms"][name] == pytest.approx(math.sqrt(pw), rel=1e-6), name
    assert r["vn_rms_v"] == pytest.approx(math.sqrt(sum(want.values())), rel=1e-6)


@pytest.mark.parametrize("sharing,want", [({"matched": "half", "other": "unit"}, (4.0, 1.0)),
                                          ({"matched": "unit", "other": "half"}, (1.0, 4.0))])
def test_v2_regulator_noise_by_role_sharing(sharing, want):
    """Regulator over channel power at 4 active units against 1, by role: 4 times for a role
    shared a transconductor half, the same for a role of one a unit half."""
    d = design_v2(units=4, vcm_int=VCM, regulator="folded", sharing=sharing)
    d.structure = dataclasses.replace(d.structure, ranges=((1, 1.0), (4, 1.0)), vds_window=(0.05, 0.5))
    mm = mdl.Model(FakeTables(), d, TT)
    got = []
    for j in (1, 3):
        ratio = {}
        for k in (0, 1):
            t = noise.lpf_noise(mm, 0.2, k)["terms"]
            ratio[k] = (t[f"gm{j} regulator"] / t[f"gm{j} M1 channel"]) ** 2
        got.append(ratio[1] / ratio[0])
    assert got == [pytest.approx(x, rel=1e-12) for x in want]
