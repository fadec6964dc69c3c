"""The sizing model (kavsize.model) on made-up square-law device tables, against hand figures.

The stand-in tables give, for every device, corner and temperature:
  triode: ID = K (W/L) ((VGS - VT) VDS - VDS^2/2), gm = K (W/L) VDS, gds = K (W/L) (VGS - VT - VDS),
          cgg = COX W L, cdd = COX W L / 2; with CUBIC != 0, ID gains CUBIC (W/L) (VGS - VCM)^3 VDS
  gm/ID:  ID = K/2 (W/L) (VGS - VT)^2 (1 + LAM VDS), gm = K (W/L) (VGS - VT)(1 + LAM VDS),
          gds = K/2 (W/L) (VGS - VT)^2 LAM, cgg = 2/3 COX W L, cdd = COX W L / 10; per unit of the
          drain's own lengths (kavsize.char.drain_edges) CJ_BOT, CJ_STI, CJ_GAT and CGDO, no fringe
  Pelgrom: sigma VT = AVT/sqrt(W L), sigma dbeta/beta = ABETA/sqrt(W L) (one device).
No ngspice and no build/char: these run before the tables are made.
"""
import dataclasses
import math
from types import SimpleNamespace

import numpy as np
import pytest

from kavsize import equations as eq
from kavsize import model as mdl
from kavsize.corners import Corner
from kavsize.params import read_params
from kavsize.predict import read_counts, read_structure
from kavsize.spec import read_spec
from kavsize.tables import drain_cap_from

K, VT, COX, LAM = 150e-6, 0.65, 4.5e-3, 0.05
AVT, ABETA = 7e-9, 0.5e-8          # V m and m: 7 mV um, 0.5 %um
VCM = 1.65
CJ_BOT, CJ_STI, CJ_GAT, CGDO = 1e-3, 3e-11, 2e-11, 2.5e-10     # F/m2, F/m: 1 fF/um2, 0.03, 0.02, 0.25 fF/um


class FakeGrid:
    def __init__(self, kind):
        self.names = ("temp_c", "l_um", "vgs_v", "vds_v") if kind == "triode" else ("temp_c", "l_um", "vds_v", "vgs_v")
        vgs = np.round(np.arange(0.6, 3.3001, 0.15), 6) if kind == "triode" else np.round(np.arange(0.0, 3.3001, 0.025), 6)
        ax = {"temp_c": np.array([-40.0, 27.0, 125.0]), "l_um": np.array([0.5, 20.0]),
              "vgs_v": vgs, "vds_v": np.array([0.0, 1.0]) if kind == "triode" else np.array([0.1, 3.3])}
        self.axes = [ax[n] for n in self.names]


class FakeTables:
    def __init__(self, cubic=0.0):
        self.cubic = cubic

    def grid(self, kind, device, corner):
        return FakeGrid(kind)

    def lookup(self, kind, device, corner, figure, temp, l, vgs, vds, w=None):
        w = 5e-6 if w is None else w
        b = K * w / l
        if kind == "triode":
            c = self.cubic * (w / l) * (vgs - VCM) ** 3
            return {"id_a": b * ((vgs - VT) * vds - vds * vds / 2) + c * vds,
                    "gm_s": b * vds + 3 * self.cubic * (w / l) * (vgs - VCM) ** 2 * vds,
                    "gds_s": b * (vgs - VT - vds) + c,
                    "cgg_f": COX * w * l, "cdd_f": COX * w * l / 2}[figure]
        ov = np.maximum(vgs - VT, 0.0)
        return {"id_a": b / 2 * ov * ov * (1 + LAM * vds), "gm_s": b * ov * (1 + LAM * vds),
                "gds_s": b / 2 * ov * ov * LAM, "cgg_f": 2 / 3 * COX * w * l, "cdd_f": COX * w * l / 10,
                "cjbot_f_m2": CJ_BOT, "cjsti_f_m": CJ_STI, "cjgat_f_m": CJ_GAT, "cgdol_f_m": CGDO,
                "cgdfr_f_m": 0.0}[figure]

    def drain_cap(self, device, corner, temp, l, vgs, vds, w, ng=1, vdb=None):
        return drain_cap_from(self.lookup, device, corner, temp, l, vgs, vds, w, ng, vdb)

    def slice(self, kind, device, corner, figure, temp, l, vgs, vds, axis, w=None):
        # the square law along a dense axis (1e-5 V steps): the model
        # interpolates it linearly. Every figure is proportional to W: kept at 5 um, then scaled.
        key = (kind, device, figure, l, vgs if axis == "vds_v" else None, vds if axis == "vgs_v" else None, axis)
        cache = self.__dict__.setdefault("_slices", {})
        if key not in cache:
            if axis == "vds_v":
                ax = np.linspace(0.0, 1.0, 100001)
                val = self.lookup(kind, device, corner, figure, temp, l, vgs, ax, 5e-6)
            else:
                ax = np.linspace(0.0, 3.3, 330001)
                val = self.lookup(kind, device, corner, figure, temp, l, ax, vds, 5e-6)
            cache[key] = (ax, np.broadcast_to(np.asarray(val, dtype=float), ax.shape))
        ax, val = cache[key]
        return ax, val * ((5e-6 if w is None else w) / 5e-6)

    def slices(self, kind, device, corner, figure, temp, l, vgs, vds, axis):
        # slice() of each member, the rows of equal members read once
        args = np.broadcast_arrays(*(np.atleast_1d(np.asarray(x, dtype=float)) for x in (l, vgs, vds)))
        rows = {}
        for point in zip(*args):
            if point not in rows:
                ax, rows[point] = self.slice(kind, device, corner, figure, temp, *point, axis)
        if len(rows) == 1:
            val = next(iter(rows.values()))[None, :]
        else:
            val = np.array([rows[point] for point in zip(*args)])
        return ax, val

    def sigma_vt(self, device, corner, w, l):
        return AVT / np.sqrt(w * l)

    def sigma_beta(self, device, corner, w, l):
        return ABETA / np.sqrt(w * l)


TT = Corner(name="tt", process="tt", vdd=3.3, temp=27, res=None, cap=None, cap_factor=1.0)
WCS = Corner(name="ss_hot", process="ss", vdd=3.0, temp=125, res="wcs", cap="wcs", cap_factor=1.1)


def design():
    # the hand start point (tests/cases/hand_start.*): one range, folded regulator
    return SimpleNamespace(params=read_params("tests/cases/hand_start.param"),
                           counts=read_counts("tests/cases/hand_start.counts.yaml"),
                           structure=read_structure("tests/cases/hand_start.counts.yaml"),
                           spec=read_spec("spec/lpf_bridge.yaml"))


@pytest.fixture
def m():
    return mdl.Model(FakeTables(), design(), TT)


def test_gm_and_caps_by_hand(m):
    p, n = m.d.params, m.d.counts
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    assert m.gm_tc(0.2) == pytest.approx(n["units"] * K * w / l * 0.2)
    unit = COX * 0 + 1.5e-3 * p["cap_w"] * p["cap_l"] + 40e-12 * 2 * (p["cap_w"] + p["cap_l"])
    c1 = n["c1_units"] * unit + 2 * n["units"] * COX * w * l + 3 * n["units"] * p["cout_half"] + p["cwire1"]
    c2 = (n["c2_units"] * unit + n["units"] * COX * w * l + 0.5e-12 + n["units"] * p["cout_half"] + p["cwire2"])
    assert m.c1_total(0.2) == pytest.approx(c1)
    assert m.c2_total(0.2) == pytest.approx(c2)
    g = m.gm_tc(0.2)
    f0 = g / (2 * math.pi * math.sqrt(c1 * c2))
    assert m.fc(0.2) == pytest.approx(f0 * eq.f3db_over_f0(math.sqrt(c1 / c2)))


def test_cap_factor_moves_only_the_mim_part():
    d = design()
    a, b = mdl.Model(FakeTables(), d, TT), mdl.Model(FakeTables(), d, WCS)
    unit = eq.mim_cap(d.params["cap_w"], d.params["cap_l"])
    area = 1.5e-3 * d.params["cap_w"] * d.params["cap_l"]
    assert b.c1_total(0.2) - a.c1_total(0.2) == pytest.approx(d.counts["c1_units"] * 0.1 * area)
    assert unit > area


def test_control_to_vds_by_hand(m):
    """The dummy is one finger of n: a unit half carries n ictl = k (Vov VDS - VDS^2/2), so
    VDS = Vov - sqrt(Vov^2 - 2 n ictl / k)."""
    p = m.d.params
    k = K * p["m1_nf"] * p["m1_w"] / p["m1_l"]
    vov = VCM - VT
    ictl = 5e-6 / p["m1_nf"]
    want = vov - math.sqrt(vov * vov - 2 * p["m1_nf"] * ictl / k)
    assert m.replica_fingers() == p["m1_nf"]
    assert m.vds_for_ictl(ictl) == pytest.approx(want, rel=1e-9)
    assert m.ictl_for_vds(want) == pytest.approx(ictl, rel=1e-9)
    assert m.vds_for_ictl(1.0) is None                 # past the table's 1 V: not reached


def test_replica_current_falls_with_its_finger_count():
    """Four fingers instead of two halve the dummy's and the reference's share at one VDS."""
    d2, d4 = design(), design()
    d4.params = dict(d4.params, m1_nf=4, m1_w=d4.params["m1_w"] / 2)
    a, b = mdl.Model(FakeTables(), d2, TT), mdl.Model(FakeTables(), d4, TT)
    assert b.i_half(0.2) == pytest.approx(a.i_half(0.2))
    assert b.ictl_for_vds(0.2) == pytest.approx(a.ictl_for_vds(0.2) / 2)
    ra = sum(x for n, x in a.supply(0.2, a.ictl_for_vds(0.2))["parts"].items() if "ictl" in n and "replica" in n)
    rb = sum(x for n, x in b.supply(0.2, b.ictl_for_vds(0.2))["parts"].items() if "ictl" in n and "replica" in n)
    assert rb == pytest.approx(ra / 2)


def test_tuned_point_and_g(m):
    v = m.vds_for_fc(1e6)
    assert m.fc(v) == pytest.approx(1e6, rel=1e-9)
    assert m.g_factor(0.1) == pytest.approx(((VCM - VT) - 0.1) / 0.1)
    assert m.vov_eff(0.1) == pytest.approx(VCM - VT - 0.05)
    assert m.vov(0.1) == pytest.approx(VCM - VT)


def _sat(w, l, i, vds):
    """Hand operating point of the stand-in saturated device: Vov from ID, then gm and gds."""
    b = K * w / l
    ov = math.sqrt(2 * i / (b * (1 + LAM * vds)))
    return b * ov * (1 + LAM * vds), b / 2 * ov * ov * LAM


def test_regulator_offset_by_hand(m):
    p = m.d.params
    ireg = p["ireg"]
    gm3, _ = _sat(p["m3_w"], p["m3_l"], ireg / 2, mdl.VDS_REG)
    gm6, gds6 = _sat(p["m6_w"], p["m6_l"], ireg, mdl.VDS_REG)
    gm8, gds8 = _sat(p["m8_w"], p["m8_l"], ireg / 2, mdl.VDS_REG)
    gm10, gds10 = _sat(p["m10_w"], p["m10_l"], ireg / 2, mdl.VDS_REG)
    sv = lambda w, l: AVT / math.sqrt(w * l)
    sb = lambda w, l: ABETA / math.sqrt(w * l)
    s3 = math.sqrt(2) * math.hypot(sv(p["m3_w"], p["m3_l"]), sb(p["m3_w"], p["m3_l"]) * (ireg / 2) / gm3)
    s6 = math.sqrt(2) * math.hypot(gm6 * sv(p["m6_w"], p["m6_l"]), ireg * sb(p["m6_w"], p["m6_l"])) / gm3
    s10 = math.sqrt(2) * math.hypot(gm10 * sv(p["m10_w"], p["m10_l"]), ireg / 2 * sb(p["m10_w"], p["m10_l"])) / gm3
    r = m.regulator()
    assert r["sigma"] == pytest.approx(math.sqrt(s3 ** 2 + s6 ** 2 + s10 ** 2), rel=1e-6)
    assert r["gain"] == pytest.approx(gm3 / (gds10 + gds8 * gds6 / gm8), rel=1e-6)


def test_offset_terms_by_hand(m):
    p, n = m.d.params, m.d.counts["units"]
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    vds = 0.1
    o = m.offset(vds)
    k = math.sqrt(2) / math.sqrt(n)
    vov_eff = VCM - VT - vds / 2
    t = o["terms"]
    assert t["M1 dVT (4 transconductors)"][0] == pytest.approx(2 * k * AVT / math.sqrt(w * l))
    assert t["M1 dbeta/beta (4 transconductors)"][0] == pytest.approx(2 * k * ABETA / math.sqrt(w * l) * vov_eff)
    g = (VCM - VT - vds) / vds
    assert t["regulator G*dVDS (4 transconductors)"][0] == pytest.approx(2 * k * g * m.regulator()["sigma"])
    # the V1 load carries three halves' currents; its pair's dI/I over gm
    i1 = 3 * n * m.i_half(vds)
    gml, _ = _sat(p["load1_w"], p["load1_l"], i1, TT.vdd - VCM)
    rel = math.sqrt(2) * math.hypot(gml / i1 * AVT / math.sqrt(p["load1_w"] * p["load1_l"]),
                                    ABETA / math.sqrt(p["load1_w"] * p["load1_l"]))
    assert t["V1 load pair (3 currents)"][0] == pytest.approx(rel * i1 / m.gm_tc(vds), rel=1e-6)
    assert o["sigma"] == pytest.approx(eq.rss(s for s, _ in t.values()))


def test_offset_grows_as_vds_falls(m):
    """G = (Vov - VDS)/VDS: the regulator's term is larger at the bottom of the band."""
    a = m.offset(0.05)["terms"]["regulator G*dVDS (4 transconductors)"][0]
    b = m.offset(0.4)["terms"]["regulator G*dVDS (4 transconductors)"][0]
    assert a > 5 * b


def test_supply_by_hand(m):
    """Every branch as drawn: the core from vdd (branches, regulators, the ifix diode, the CMFB
    tail diode and two CMFBs of 2 cmt_m ifix), the divider from vcm, the replica and the bias."""
    p, n = m.d.params, m.d.counts["units"]
    vds, ictl = 0.2, 6e-6
    s = m.supply(vds, ictl)
    fix = 2 * n * p["m1_nf"] * ictl / p["load_units"]
    core = 8 * n * m.i_half(vds) + 16 * n * p["ireg"] + 2 * fix + 4 * p["cmt_m"] * fix
    unit = 1360 * p["rref_l"] / (p["rref_w"] - 0.04e-6)
    divider = VCM / ((p["rref_top"] + p["rref_bottom"]) * unit)
    replica = ictl + 2 * p["ireg"] + p["irep"] + ictl
    bias = 3 * p["ireg"]
    assert s["total"] == pytest.approx(core + divider + replica + bias)
    by = {}
    for name, x in s["parts"].items():
        by[s["where"][name]] = by.get(s["where"][name], 0.0) + x
    assert by["core"] == pytest.approx(core)
    assert by["core_vcm"] == pytest.approx(divider)
    assert by["replica"] == pytest.approx(replica)
    assert by["bias"] == pytest.approx(bias)
    assert set(s["where"]) == set(s["parts"])


def test_supply_counts_the_cmfb_tail_ratio(m):
    """One tail device more a pair adds 4 ifix (two CMFBs, two tails each)."""
    d = design()
    d.params = dict(d.params, cmt_m=d.params["cmt_m"] + 1)
    b = mdl.Model(FakeTables(), d, TT)
    fix = m.ifix(6e-6)
    assert b.supply(0.2, 6e-6)["total"] - m.supply(0.2, 6e-6)["total"] == pytest.approx(4 * fix)


def test_thd_of_a_linear_triode_device_is_nil(m):
    """The stand-in triode ID is linear in VGS at fixed VDS: the pair has no odd harmonics."""
    f = m.tc_curve(0.3, with_regulator=False)
    th = np.arange(512) * 2 * math.pi / 512
    assert eq.thd_db(f(0.5 * np.sin(th))) < -150


def test_thd_of_a_known_cubic():
    """Half: ID = I0 + g v + c v^3 (v = VGS - vcm), with g = k VDS and c = CUBIC (W/L) VDS. The
    pair: N (g vd + c vd^3 / 4). At amplitude A: HD3 = (c A^3/16) / (g A + 3 c A^3 / 16)."""
    cubic = -20e-6
    mm = mdl.Model(FakeTables(cubic=cubic), design(), TT)
    p = mm.d.params
    wl = p["m1_nf"] * p["m1_w"] / p["m1_l"]
    vds, a = 0.3, 0.5
    g, c = K * wl * vds, cubic * wl * vds
    want = 20 * math.log10(abs(c * a ** 3 / 16) / (g * a + 3 * c * a ** 3 / 16))
    f = mm.tc_curve(vds, with_regulator=False)
    th = np.arange(512) * 2 * math.pi / 512
    assert eq.thd_db(f(a * np.sin(th))) == pytest.approx(want, abs=0.01)
    r = mm.thd(vds)
    assert r["tc_db"] == pytest.approx(want, abs=0.1)           # the regulator moves VDS a little
    assert r["biquad_db"] < r["tc_db"] - 6                       # gm4 in the loop undoes gm1
    assert r["gain_v2"] == pytest.approx(1.0, abs=0.02)          # 100 kHz, well inside the band


def test_bias_outside_the_table_fails(m):
    with pytest.raises(mdl.ModelError):
        m.bias("sg13_hv_pmos", 1e-6, 20e-6, 1e-3, 0.5)


def test_bisect_fixed_steps_and_outside():
    assert mdl.bisect(lambda x: x * x, 0.0, 2.0, 2.0) == pytest.approx(math.sqrt(2), abs=1e-12)
    assert mdl.bisect(lambda x: x, 0.0, 1.0, 1.5) is None
    assert mdl.bisect(lambda x: x, 0.0, 1.0, -0.1) is None


def test_dc_gain_mismatch_by_hand(m):
    """A half's gm = k VDS: sigma(gm)/gm = sqrt(sb^2 + (sigma_reg/VDS)^2); a transconductor averages
    2N halves; the gain gm1/gm4 is a ratio of two: sigma in dB = 8.686 sqrt(2) sigma_tc."""
    p, n = m.d.params, m.d.counts["units"]
    vds = 0.1
    sb = ABETA / math.sqrt(p["m1_nf"] * p["m1_w"] * p["m1_l"])
    s_tc = math.hypot(sb, m.regulator()["sigma"] / vds) / math.sqrt(2 * n)
    assert m.dc_gain_sigma_db(vds) == pytest.approx(20 / math.log(10) * math.sqrt(2) * s_tc)
    assert m.dc_gain_sigma_db(0.05) > m.dc_gain_sigma_db(0.4)


def test_dc_gain_with_the_loads_by_hand(m):
    vds = 0.2
    g = m.gm_tc(vds)
    go1, go2 = m.load(1, vds)["gds"], m.load(2, vds)["gds"]
    assert m.dc_gain_db(vds) == pytest.approx(20 * math.log10(g * g / ((g + go1) * go2 + g * g)))
    assert m.dc_gain_db(vds) < 0


def test_x_pole_by_hand(m):
    p = m.d.params
    vds = 0.1
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    i = m.i_half(vds)
    gm2, _ = _sat(p["m2_w"], p["m2_l"], i, mdl.VDS_REG)
    cx = COX * w * l / 2 + 2 / 3 * COX * p["m3_w"] * p["m3_l"] + 2 / 3 * COX * p["m2_w"] * p["m2_l"]
    gds1 = K * w / l * (VCM - VT - vds)
    f, c = m.x_pole(vds)
    assert c == pytest.approx(cx)
    assert f == pytest.approx((gm2 + gds1) / (2 * math.pi * cx), rel=1e-6)


def test_unit_offset_by_hand(m):
    p = m.d.params
    vds = 0.05
    a = p["m1_nf"] * p["m1_w"] * p["m1_l"]
    g = (VCM - VT - vds) / vds
    half = math.sqrt((AVT / math.sqrt(a)) ** 2 + (g * m.regulator()["sigma"]) ** 2
                     + (ABETA / math.sqrt(a) * (VCM - VT - vds / 2)) ** 2)
    assert m.unit_offset_sigma(vds) == pytest.approx(math.sqrt(2) * half)


def test_regulator_bandwidth_by_hand(m):
    """Unity-gain frequency gm3/C_gp times the follower gain gm2/(gm2 + gds1); second pole the X
    node's; closed-loop -3 dB of the two-pole loop."""
    p = m.d.params
    vds = 0.1
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    gm3, _ = _sat(p["m3_w"], p["m3_l"], p["ireg"] / 2, mdl.VDS_REG)
    gm2, _ = _sat(p["m2_w"], p["m2_l"], m.i_half(vds), mdl.VDS_REG)
    gds1 = K * w / l * (VCM - VT - vds)
    c_gp = eq.mim_cap(p["cc_w"], p["cc_l"]) + 2 / 3 * COX * p["m2_w"] * p["m2_l"]
    fu = gm3 / c_gp * gm2 / (gm2 + gds1) / (2 * math.pi)
    fx, _ = m.x_pole(vds)
    # rel 1e-7: the model interpolates the stand-in square law on a 1e-5 V axis (about 4e-9 here)
    assert m.regulator_bandwidth(vds) == pytest.approx(eq.two_pole_closed_loop_bw(fu, fx), rel=1e-7)


# ---------------------------------------------------------------- structures (issue 9)

from kavsize.structure import Structure


def design_with(structure=None, **params):
    d = design()
    if structure is not None:
        d.structure = structure
    d.params.update(params)
    return d


def test_pmos_input_takes_vdd_minus_the_common_mode(m):
    s = Structure("pmos", 1.65, "folded", "unit", ((1, 1.0),), None)
    mp = mdl.Model(FakeTables(), design_with(s), TT)
    p = mp.d.params
    k = K * p["m1_nf"] * p["m1_w"] / p["m1_l"]
    # |VGS| = vdd - vcm = 1.65 V at tt (3.3 V); at vdd 3.0 V it is 1.35 V
    assert mp.i_half(0.1) == pytest.approx(k * ((3.3 - 1.65 - VT) * 0.1 - 0.005))
    mw = mdl.Model(FakeTables(), design_with(s), WCS)
    assert mw.i_half(0.1) == pytest.approx(k * ((3.0 - 1.65 - VT) * 0.1 - 0.005))


def test_internal_common_mode_moves_gm2_to_gm4_only():
    s = Structure("nmos", 1.35, "folded", "unit", ((1, 1.0),), None)
    mm = mdl.Model(FakeTables(), design_with(s), TT)
    p = mm.d.params
    k = K * p["m1_nf"] * p["m1_w"] / p["m1_l"]
    assert mm.i_half(0.1, 1) == pytest.approx(k * ((1.65 - VT) * 0.1 - 0.005))
    for j in (2, 3, 4):
        assert mm.i_half(0.1, j) == pytest.approx(k * ((1.35 - VT) * 0.1 - 0.005))
    # the V1 load carries gm1's and two internal halves' currents
    assert mm.load(1, 0.1)["i"] == pytest.approx(mm.i_half(0.1, 1) + 2 * mm.i_half(0.1, 2))


def test_weights_of_the_node_equations_by_hand():
    s = Structure("nmos", 1.65, "folded", "unit", ((1, 1.0),), None)
    mm = mdl.Model(FakeTables(), design_with(s), TT)
    wt, wl = mm.weights(0.1)
    assert wt == {1: 1.0, 2: 1.0, 3: 1.0, 4: 1.0}
    g = mm.gm_tc(0.1)
    assert wl[1] == pytest.approx(1 / g) and wl[2] == pytest.approx(1 / g)


def test_cell_ranges_scale_gm_not_the_gates():
    d = design()
    d.counts = dict(d.counts, units=4)
    d.structure = Structure("nmos", 1.65, "folded", "half", ((1, 1.0), (2, 1.0), (4, 1.0)), (0.2, 0.5))
    mm = mdl.Model(FakeTables(), d, TT)
    assert mm.gm_tc(0.3, 1, 0) == pytest.approx(mm.gm_tc(0.3, 1, 2) / 4)
    assert mm.c1_total(0.3, 0) == pytest.approx(mm.c1_total(0.3, 2))
    # one regulator a transconductor half: 8 run, whatever the range
    assert mm.regulators(0) == 8 and mm.regulators(2) == 8
    # its term is not averaged over the active units; M1's is
    a, b = mm.offset(0.3, 0)["terms"], mm.offset(0.3, 2)["terms"]
    assert a["regulator G*dVDS (4 transconductors)"][0] == pytest.approx(b["regulator G*dVDS (4 transconductors)"][0])
    assert a["M1 dVT (4 transconductors)"][0] == pytest.approx(2 * b["M1 dVT (4 transconductors)"][0])


def test_cap_ranges_scale_the_mim_part_only():
    d = design()
    d.structure = Structure("nmos", 1.65, "folded", "unit", ((1, 4.0), (1, 2.0), (1, 1.0)), (0.2, 0.5))
    d.params.update(sw_w=20e-6, sw_l=0.5e-6)
    mm = mdl.Model(FakeTables(), d, TT)
    unit = eq.mim_cap(d.params["cap_w"], d.params["cap_l"])
    assert mm.c1_total(0.3, 0) - mm.c1_total(0.3, 2) == pytest.approx(3 * d.counts["c1_units"] * unit)
    assert mm.bank_switch(0.3, 2) is None
    b = mm.bank_switch(0.3, 0)
    ron = 1 / (K * 20 / 0.5 * (3.3 - VT))
    assert b["ron_ohm"] == pytest.approx(ron)
    assert b["q_with_switch"] < b["q"]


def test_tune_picks_the_highest_vds_inside_the_window():
    d = design()
    d.counts = dict(d.counts, units=4)
    d.structure = Structure("nmos", 1.65, "folded", "half", ((1, 1.0), (2, 1.0), (4, 1.0)), (0.05, 0.5))
    mm = mdl.Model(FakeTables(), d, TT)
    f = mm.fc(0.1, 2)
    k, v, inside = mm.tune(f)
    vs = {kk: mm.vds_for_fc(f, kk) for kk in range(3)}
    lo, hi = mm.tune_window()
    ok = {kk: vv for kk, vv in vs.items() if vv is not None and lo <= vv <= hi}
    assert inside and v == pytest.approx(max(ok.values())) and k == max(ok, key=ok.get)


def test_tune_window_narrowed_to_the_control_range():
    """The window (0.05, 0.9) narrowed to the replica's VDS at ictl_min and ictl_max."""
    d = design()
    d.counts = dict(d.counts, units=4)
    d.structure = Structure("nmos", 1.65, "folded", "half", ((1, 1.0), (4, 1.0)), (0.05, 0.9))
    mm = mdl.Model(FakeTables(), d, TT)
    a, b = mm.vds_for_ictl(d.params["ictl_min"]), mm.vds_for_ictl(d.params["ictl_max"])
    assert 0.05 < a < b < 0.9
    assert mm.tune_window() == (pytest.approx(a), pytest.approx(b))
    d.structure = Structure("nmos", 1.65, "folded", "half", ((1, 1.0), (4, 1.0)), (a + 0.01, b - 0.01))
    assert mdl.Model(FakeTables(), d, TT).tune_window() == (pytest.approx(a + 0.01), pytest.approx(b - 0.01))


def test_two_path_regulator_by_hand():
    d = design()
    d.structure = Structure("nmos", 1.65, "two_path", "unit", ((1, 1.0),), None)
    d.params.update(ms3_w=40e-6, ms3_l=20e-6, ms10_w=10e-6, ms10_l=20e-6, islow=2e-6)
    mm = mdl.Model(FakeTables(), d, TT)
    p = d.params
    fast = mdl.Model(FakeTables(), design(), TT).regulator()
    gs, _ = _sat(p["ms3_w"], p["ms3_l"], 1e-6, mdl.VDS_REG)
    gmm, _ = _sat(p["ms10_w"], p["ms10_l"], 1e-6, mdl.VDS_REG)
    ratio = gs / fast["m3"]["gm"]
    sv = lambda w, l: AVT / math.sqrt(w * l)
    sb = lambda w, l: ABETA / math.sqrt(w * l)
    pair = math.sqrt(2) * math.hypot(sv(p["ms3_w"], p["ms3_l"]), sb(p["ms3_w"], p["ms3_l"]) * 1e-6 / gs)
    mir = math.sqrt(2) * math.hypot(gmm * sv(p["ms10_w"], p["ms10_l"]), 1e-6 * sb(p["ms10_w"], p["ms10_l"])) / gs
    r = mm.regulator()
    assert r["slow_ratio"] == pytest.approx(ratio)
    w = ratio / (1 + ratio)
    assert r["sigma"] == pytest.approx(math.sqrt((fast["sigma"] / (1 + ratio)) ** 2 + (w * pair) ** 2
                                                 + (w * mir) ** 2), rel=1e-6)
    assert r["current"] == pytest.approx(2 * p["ireg"] + 2e-6)


def test_area_by_hand(m):
    p, c = m.d.params, m.d.counts
    a = m.area()
    unit = p["cap_w"] * p["cap_l"]
    assert a["parts"]["C1, C2 cap_cmim (both sides)"] == pytest.approx(2 * (c["c1_units"] + c["c2_units"]) * unit)
    assert a["parts"]["M1 (4 x N x 2)"] == pytest.approx(8 * p["m1_nf"] * p["m1_w"] * p["m1_l"])
    assert a["total"] == pytest.approx(sum(a["parts"].values()))


# ---------------------------------------------------------------- damped on V2

TWO_PATH = {"ms3_w": 40e-6, "ms3_l": 20e-6, "ms10_w": 10e-6, "ms10_l": 20e-6, "islow": 2e-6}


def design_v2(units=2, vcm_int=1.35, regulator=None, sharing=None):
    """The hand start point damped on V2, N units active, the two-path regulator on gm1 and gm2
    and the folded one on gm3 and gm4 unless given."""
    d = design()
    d.counts = dict(d.counts, units=units)
    d.structure = dataclasses.replace(
        d.structure, damping="v2", vcm_int=vcm_int, ranges=((units, 1.0),),
        regulator=regulator or {"matched": "two_path", "other": "folded"},
        sharing=sharing or {"matched": "half", "other": "unit"})
    d.params.update(TWO_PATH)
    return d


def _i_half(vgs, vds, w, l):
    return K * w / l * ((vgs - VT) * vds - vds * vds / 2)


def _drain(w, l):
    """A one-finger stand-in drain by hand: cdd, AD w 0.34 um, STI edge PD - W = w + 0.68 um, the
    gate edge and the overlap w."""
    return COX * w * l / 10 + CJ_BOT * w * 0.34e-6 + CJ_STI * (w + 0.68e-6) + CJ_GAT * w + CGDO * w


def test_v2_caps_and_biquad_by_hand():
    """C1: the gates of gm3, the outputs (M2 drains) of gm1 and gm2, the drawn V1 load (load1_fixed
    units and st1_m steered devices), CMFB1's sense gate, wiring; C2: the gates of gm2 and gm4,
    the output load, the outputs of gm3 and gm4, V2's st2_m steered devices, CMFB2's sense gate,
    wiring. Equal gm: h0 1, w0 = g/sqrt(C1 C2), Q = sqrt(C2/C1)."""
    mm = mdl.Model(FakeTables(), design_v2(), TT)
    p, c, n = mm.d.params, mm.d.counts, 2
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    unit = 1.5e-3 * p["cap_w"] * p["cap_l"] + 40e-12 * 2 * (p["cap_w"] + p["cap_l"])
    outputs = 2 * n * _drain(p["m2_w"], p["m2_l"])
    load1 = p["load1_fixed"] * _drain(p["load1_w"] / p["load_units"], p["load1_l"]) + p["st1_m"] * _drain(p["st1_w"], p["st1_l"])
    load2 = p["st2_m"] * _drain(p["st2_w"], p["st2_l"])
    sense = 2 / 3 * COX * p["cmi_w"] * p["cmi_l"]
    parts1, parts2 = mm.node_parts(1), mm.node_parts(2)
    assert parts1["outputs (M2 drains)"] == pytest.approx(outputs) and parts2["outputs (M2 drains)"] == pytest.approx(outputs)
    assert parts1["load drains"] == pytest.approx(load1) and parts2["load drains"] == pytest.approx(load2)
    assert parts1["CMFB sense gate"] == pytest.approx(sense)
    c1 = c["c1_units"] * unit + n * COX * w * l + outputs + load1 + sense + p["cwire1"]
    c2 = c["c2_units"] * unit + 2 * n * COX * w * l + 0.5e-12 + outputs + load2 + sense + p["cwire2"]
    assert mm.c1_total(0.2) == pytest.approx(c1)
    assert mm.c2_total(0.2) == pytest.approx(c2)
    g = n * K * w / l * 0.2
    bq = mm.biquad(0.2)
    f0 = g / (2 * math.pi * math.sqrt(c1 * c2))
    assert bq["h0"] == pytest.approx(1.0)
    assert bq["f0_hz"] == pytest.approx(f0)
    assert bq["q"] == pytest.approx(math.sqrt(c2 / c1))
    assert mm.fc(0.2) == pytest.approx(f0 * eq.f3db_over_f0(math.sqrt(c2 / c1)))


def test_v2_loads_weights_and_gain_by_hand():
    """Unequal gm set by hand: h0 gm1/gm2, w0^2 gm2 gm3/(C1 C2), Q sqrt(gm2 gm3 C1 C2)/(gm4 C1).
    The V1 load carries gm1's and gm2's currents at vcm_int, the V2 load gm3's (at vcm_int) and
    gm4's at vcm; a stand-in load's gds is LAM ID/(1 + LAM VDS)."""
    vds = 0.2
    mm = mdl.Model(FakeTables(), design_v2(), TT)
    p, n = mm.d.params, 2
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    i1 = n * 2 * _i_half(VCM, vds, w, l)
    i2 = n * (_i_half(1.35, vds, w, l) + _i_half(VCM, vds, w, l))
    assert mm.load(1, vds)["i"] == pytest.approx(i1, rel=1e-9)
    assert mm.load(2, vds)["i"] == pytest.approx(i2, rel=1e-9)
    go1 = LAM * i1 / (1 + LAM * (3.3 - 1.35))
    go2 = LAM * i2 / (1 + LAM * (3.3 - VCM))
    assert mm.load(1, vds)["gds"] == pytest.approx(go1, rel=1e-6)
    assert mm.load(2, vds)["gds"] == pytest.approx(go2, rel=1e-6)

    g = {1: 8e-6, 2: 10e-6, 3: 9e-6, 4: 7e-6}
    mm.gm_tc = lambda v, j=1, k=None: g[j]
    c1, c2 = mm.c1_total(vds), mm.c2_total(vds)
    bq = mm.biquad(vds)
    assert bq["h0"] == pytest.approx(0.8)
    assert bq["f0_hz"] == pytest.approx(math.sqrt(g[2] * g[3] / (c1 * c2)) / (2 * math.pi))
    assert bq["q"] == pytest.approx(math.sqrt(g[2] * g[3] * c1 * c2) / (g[4] * c1))
    wt, wl = mm.weights(vds)
    assert wt[1] == 1.0 and wt[2] == pytest.approx(g[2] / g[1])
    assert wt[3] == pytest.approx(go1 / g[1], rel=1e-6)
    assert wt[4] == pytest.approx(g[4] * go1 / (g[3] * g[1]), rel=1e-6)
    assert wl[1] == pytest.approx(1 / g[1]) and wl[2] == pytest.approx(go1 / (g[3] * g[1]), rel=1e-6)
    want = g[1] * g[3] / (g[2] * g[3] + go1 * (g[4] + go2))
    assert mm.dc_gain_db(vds) == pytest.approx(20 * math.log10(want), abs=1e-6)


@pytest.mark.parametrize("sharing,matched,other", [({"matched": "half", "other": "unit"}, 4, 8),
                                                   ({"matched": "unit", "other": "half"}, 8, 4)])
def test_v2_supply_by_role_by_hand(sharing, matched, other):
    """N 2: a role shared a transconductor half runs 4 regulators, one a unit half 4 N. Two-path
    regulators draw 2 ireg + islow, folded ones 2 ireg; the replica's is a folded one."""
    mm = mdl.Model(FakeTables(), design_v2(sharing=sharing), TT)
    p, n = mm.d.params, 2
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    vds, ictl = 0.2, 6e-6
    two, fold = 2 * p["ireg"] + p["islow"], 2 * p["ireg"]
    assert (mm.regulators(None, "matched"), mm.regulators(None, "other"), mm.regulators()) == \
        (matched, other, matched + other)
    s = mm.supply(vds, ictl)
    assert s["parts"][f"regulators of gm1, gm2 ({matched} two_path)"] == pytest.approx(matched * two)
    assert s["parts"][f"regulators of gm3, gm4 ({other} folded)"] == pytest.approx(other * fold)
    branches = 2 * n * (3 * _i_half(VCM, vds, w, l) + _i_half(1.35, vds, w, l))
    fix = 2 * n * p["m1_nf"] * ictl / p["load_units"]
    divider = VCM / ((p["rref_top"] + p["rref_bottom"]) * 1360 * p["rref_l"] / (p["rref_w"] - 0.04e-6))
    want = (branches + matched * two + other * fold + (2 + 4 * p["cmt_m"]) * fix + divider
            + ictl + fold + p["irep"] + 3 * p["ireg"] + ictl)
    assert s["total"] == pytest.approx(want, rel=1e-9)


def test_v2_offset_terms_and_gain_mismatch():
    """Damped on V2 the M1 and regulator terms are gm1's and gm2's (equal here), with the matched
    regulator shared a half (not averaged); gm3, gm4 and V2's loads enter as one term."""
    vds = 0.2
    mm = mdl.Model(FakeTables(), design_v2(), TT)
    p, na = mm.d.params, 2
    a = p["m1_nf"] * p["m1_w"] * p["m1_l"]
    o = mm.offset(vds)
    t, src = o["terms"], o["sources"]
    assert list(t) == ["M1 dVT (gm1, gm2)", "regulator G*dVDS (gm1, gm2)", "M1 dbeta/beta (gm1, gm2)",
                       "V1 load pairs (gm1, gm2 currents)", "gm3, gm4, V2 loads (through 1/(gm r1))"]
    assert list(src) == ["gm1", "gm2", "gm3", "gm4", "V1 load", "V2 load"]
    assert t["M1 dVT (gm1, gm2)"][0] == pytest.approx(2 * AVT / math.sqrt(a) / math.sqrt(na))
    g = (VCM - VT - vds) / vds
    sig_m = mm.regulator("matched")["sigma"]
    assert t["regulator G*dVDS (gm1, gm2)"][0] == pytest.approx(2 * g * sig_m)
    assert t["gm3, gm4, V2 loads (through 1/(gm r1))"][0] == pytest.approx(
        eq.rss([src["gm3"], src["gm4"], src["V2 load"]]))
    assert t["V1 load pairs (gm1, gm2 currents)"][0] == pytest.approx(src["V1 load"])
    assert o["sigma"] == pytest.approx(eq.rss(s for s, _ in t.values()))
    sb = ABETA / math.sqrt(a)
    var = 2 * (sb ** 2 / (2 * na) + (sig_m / vds) ** 2 / 2)
    assert mm.dc_gain_sigma_db(vds) == pytest.approx(20 / math.log(10) * math.sqrt(var))


def test_v2_replica_and_common_modes():
    """Damped on V2 the replica's dummy half sits at vcm (gm1's), and only gm3 at vcm_int."""
    mm = mdl.Model(FakeTables(), design_v2(), TT)
    assert mm.cm == {1: VCM, 2: VCM, 3: 1.35, 4: VCM}
    assert mm.ictl_for_vds(0.2) == pytest.approx(mm.i_half(0.2, 1) / mm.d.params["m1_nf"])
    assert mm.i_half(0.2, 3) < mm.i_half(0.2, 1)


# ---------------------------------------------------------------- a population of designs

MEMBERS = [{"m1_w": 3e-6, "ireg": 1.2e-6, "vcm_int": 1.35}, {"m1_w": 5e-6, "ireg": 2e-6, "vcm_int": 1.5},
           {"m1_w": 4e-6, "ireg": 0.8e-6, "vcm_int": 1.2}]


def member_design(values):
    from kavsize.structure import binary_ranges
    d = design_v2(vcm_int=values["vcm_int"])
    d.structure = dataclasses.replace(d.structure, ranges=binary_ranges(2, 2), bits=2, code_rule="fastest",
                                      vds_window=(0.1, 0.6))
    d.params.update({k: v for k, v in values.items() if k != "vcm_int"})
    return d


def population_design(members):
    d = member_design(members[0])
    for k in ("m1_w", "ireg"):
        d.params[k] = np.array([m[k] for m in members])
    d.structure = dataclasses.replace(d.structure, vcm_int=np.array([m["vcm_int"] for m in members]))
    return d


def figures(m):
    from kavsize.noise import lpf_noise
    k, v, inside = m.tune(1e6)
    return {"k": k, "v": v, "inside": inside, "fc": m.fc(0.3, 1), "fc_codes": m.vds_for_fc(1e6, 3),
            "offset": m.offset(0.3)["sigma"], "supply": m.supply(0.3, 5e-6)["total"],
            "x_pole": m.x_pole(0.3, 1)[0], "reg_bw": m.regulator_bandwidth(0.3, 3), "dc_gain": m.dc_gain_db(0.3),
            "gain_sigma": m.dc_gain_sigma_db(0.3), "ctl": m.vds_for_ictl(5e-6), "tc_thd": m.tc_thd(0.3),
            "thd": m.thd(0.3)["biquad_db"], "dr": lpf_noise(m, 0.3)["dr_db"], "c1": m.c1_total(0.3, 2)}


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_population_figures_equal_each_member_alone(order):
    """Each member of a population design (M1's W, ireg and vcm_int by member, so gm3's THD fit
    is one group a member) gets the figures of its own design of plain numbers."""
    members = [MEMBERS[i] for i in order]
    pop = figures(mdl.Model(FakeTables(), population_design(members), TT))
    for i, values in enumerate(members):
        alone = figures(mdl.Model(FakeTables(), member_design(values), TT))
        for name, x in alone.items():
            assert np.asarray(pop[name]).shape == (3,), name
            assert pop[name][i] == pytest.approx(x, rel=1e-12, abs=0), name


def test_population_failure_names_the_failing_member():
    # the stand-in fold sink (1 um x 10 um) carries at most about 54 uA
    members = [dict(MEMBERS[0]), dict(MEMBERS[1], ireg=100e-6), dict(MEMBERS[2])]
    m = mdl.Model(FakeTables(), population_design(members), TT)
    with pytest.raises(mdl.ModelError, match="cannot carry 100 uA") as e:
        m.regulator()
    assert list(e.value.members) == [False, True, False]
    with pytest.raises(mdl.ModelError, match="cannot carry 100 uA") as e:
        mdl.Model(FakeTables(), member_design(members[1]), TT).regulator()
    assert e.value.members is None


def test_population_of_arrays_of_two_lengths_fails():
    d = population_design(MEMBERS)
    d.params["m1_l"] = np.array([10e-6, 20e-6])
    with pytest.raises(mdl.ModelError, match="arrays of one length"):
        mdl.Model(FakeTables(), d, TT)


def test_curve_is_np_interp_held_at_its_ends():
    ax = np.array([0.0, 0.1, 0.25, 0.7, 1.0])
    rows = np.array([[0.0, 1.0, 4.0, 2.0, 8.0], [1.0, 3.0, 2.0, 5.0, 5.5]])
    c = mdl.Curve(ax, rows, np.array([2.0, 0.5]))
    x = np.array([[-0.2, 0.05], [0.1, 0.6], [1.0, 1.3], [0.3, 0.99]])
    want = np.array([[2 * np.interp(a, ax, rows[0]), 0.5 * np.interp(b, ax, rows[1])] for a, b in x])
    np.testing.assert_allclose(c.at(x), want, rtol=1e-15)
    assert mdl.Curve(ax, rows[:1]).at(0.25) == pytest.approx(4.0)


def test_bisect_of_each_element():
    x = mdl.bisect(lambda v: v * v, 0.0, 2.0, np.array([1.0, 2.0, 5.0]))
    assert x[0] == pytest.approx(1.0, abs=1e-12) and x[1] == pytest.approx(math.sqrt(2), abs=1e-12)
    assert np.isnan(x[2])


def test_m1_lag_by_hand(m):
    # square-law stand-in: gm = K (W/L) VDS, cgg = COX W L, so tau = COX W L / 2 / gm
    p = m.d.params
    w, l = p["m1_nf"] * p["m1_w"], p["m1_l"]
    for vds in (0.05, 0.2, 0.4):
        assert m.m1_lag(vds) == pytest.approx(COX * w * l / 2 / (K * w / l * vds), rel=1e-6)
    # a factor of 2 (the whole gate) or the lag rising with gm is caught
    assert m.m1_lag(0.05) == pytest.approx(4 * m.m1_lag(0.2), rel=1e-6)
