"""The sizing model of the lpf block at one corner, over the device tables of kavsize char.

    m = Model(tables, design, corner)       # design: kavsize.predict.Design; corner: kavsize.corners.Corner
    m.fc(vds)                               # biquad of the four transconductors at VDS
    m.vds_for_ictl(ictl), m.vds_for_fc(f)   # the control and the tuned-to-F point, by bisection
    m.offset(vds), m.thd(vds), m.supply(vds, ictl), m.x_pole(vds)

Every figure is keyed by the corner: its process (the table's model corner), its temperature,
its vdd and its cap_cmim factor (design review R5). The equations are kavsize.equations; the
device figures come from the triode and gm/ID tables (kavsize.tables), never from a square law.
Parts that are not designed yet (loads, CMFB, replica amplifier, wiring) enter as the sizing's
stated estimates; the report marks each.

Conventions:
- One gm_unit half: triode input M1 (sg13_hv_nmos, gate at vcm, source at vss, drain at X held at
  VDS = vtune by the regulator), cascode M2, regulator (PMOS-input folded cascode: pair M3/M4 with
  tail M5, fold sinks M6/M7, cascodes M8/M9, mirror M10/M11). gm of a transconductor is N times
  one half's triode gm (the gm bench's gm_us is one half's uCox (W/L) VDS).
- Regulator branch currents: tail ireg, each input device ireg/2, each sink ireg, each cascode
  and mirror device ireg/2; from vdd a half draws the tail and the two mirror branches: 2 ireg.
- The regulator's devices are looked up at |VDS| = VDS_REG; the loads at |VDS| = vdd - vcm.
"""
import math

import numpy as np

from . import equations as eq

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
VDS_REG = 0.5            # |VDS| (V) at which the regulator's devices are looked up
VDS_SEARCH = (0.002, 1.0)   # VDS range of the bisections (V): the triode table's span
SEARCH_STEPS = 48        # bisection steps (fixed count): 1 V / 2^48
VGS_FIT_HALF = 0.6       # THD: I(VGS) fitted over vcm +- this (V) ...
VGS_FIT_DEGREE = 6       # ... by a polynomial of this degree (the table is linear between its
                         # 0.15 V grid lines, so harmonics need a smooth fit)
THD_FREQ = 100e3         # THD tone (Hz): the bench contract's
THD_STEPS = 512          # integration steps a period of the tone (2048 and 3 periods: same THD within 1e-4 dB)
THD_PERIODS = 2          # periods integrated, the last one analysed (the poles settle within 1 us)


class ModelError(ValueError):
    pass


def bisect(f, lo, hi, target, steps=SEARCH_STEPS):
    """x in [lo, hi] where the rising function f crosses target, by a fixed number of halvings;
    None when target lies outside [f(lo), f(hi)]."""
    flo, fhi = f(lo), f(hi)
    if not flo <= target <= fhi:
        return None
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        if f(mid) < target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


class Model:
    def __init__(self, tables, design, corner):
        self.t = tables
        self.d = design
        self.c = corner
        self.proc = corner.process
        self.temp = corner.temp
        p = design.params
        self.w1 = p["m1_nf"] * p["m1_w"]
        self.l1 = p["m1_l"]
        self.n = design.counts["units"]
        self._reg = None
        self._fit = {}

    # ------------------------------------------------------------ devices

    def m1(self, figure, vds, vgs=None):
        """A figure of one M1 (W = m1_nf * m1_w) at its operating point: gate at vcm (or vgs),
        source at vss, drain at VDS."""
        vgs = self.d.spec.vcm_v if vgs is None else vgs
        return self.t.lookup("triode", NMOS, self.proc, figure, self.temp, self.l1, vgs, vds, w=self.w1)

    def bias(self, device, w, l, i, vds):
        """Operating point of a saturated device of w x l carrying i at |VDS| = vds: the |VGS|
        found by bisection on the gm/ID table's ID, and gm, gds, cgg there."""
        def idr(vgs):
            return self.t.lookup("gmid", device, self.proc, "id_a", self.temp, l, vgs, vds, w=w)
        g = self.t.grid("gmid", device, self.proc)
        vg = g.axes[g.names.index("vgs_v")]
        vgs = bisect(idr, float(vg[0]), float(vg[-1]), i)
        if vgs is None:
            raise ModelError(f"{device} {w * 1e6:g}/{l * 1e6:g} um cannot carry {i * 1e6:.3g} uA inside "
                             f"the table's VGS {vg[0]:g} .. {vg[-1]:g} V at {self.c.name}")
        out = {"vgs": vgs, "id": i}
        for f in ("gm_s", "gds_s", "cgg_f"):
            out[f[:-2]] = self.t.lookup("gmid", device, self.proc, f, self.temp, l, vgs, vds, w=w)
        return out

    def i_half(self, vds):
        return self.m1("id_a", vds)

    def gm_half(self, vds):
        return self.m1("gm_s", vds)

    def gm_tc(self, vds):
        """Differential gm of one transconductor: N units, each one half's triode gm."""
        return self.n * self.gm_half(vds)

    # ------------------------------------------------------------ tuning

    def c1_total(self, vds):
        """Capacitance of a V1 node a side: c1_units cap_cmim units at the corner's factor, the
        M1 gates of gm2 and gm3 (N halves each), the outputs of gm1, gm3, gm4 (estimate) and wiring
        (estimate)."""
        p = self.d.params
        mim = self.d.counts["c1_units"] * eq.mim_cap(p["cap_w"], p["cap_l"], self.c.cap_factor)
        return mim + 2 * self.n * self.m1("cgg_f", vds) + 3 * self.n * p["cout_half"] + p["cwire1"]

    def c2_total(self, vds):
        """Capacitance of a V2 node a side: c2_units cap_cmim units, the M1 gates of gm4, the
        output load of the spec, the output of gm2 (estimate) and wiring (estimate)."""
        p = self.d.params
        mim = self.d.counts["c2_units"] * eq.mim_cap(p["cap_w"], p["cap_l"], self.c.cap_factor)
        return (mim + self.n * self.m1("cgg_f", vds) + self.d.spec.load_c_f + self.n * p["cout_half"]
                + p["cwire2"])

    def biquad(self, vds):
        g = self.gm_tc(vds)
        return eq.biquad_lowpass(g, g, g, g, self.c1_total(vds), self.c2_total(vds))

    def fc(self, vds):
        return self.biquad(vds)["f3db_hz"]

    def vds_for_ictl(self, ictl):
        """VDS that the replica sets for control ictl: its dummy half (one M1 at vcm) carries
        krep * ictl. None when that current lies outside the table's VDS span."""
        return bisect(self.i_half, *VDS_SEARCH, self.d.params["krep"] * ictl)

    def ictl_for_vds(self, vds):
        return self.i_half(vds) / self.d.params["krep"]

    def vds_for_fc(self, f):
        """VDS at which the -3 dB corner is f (None outside the table's VDS span)."""
        return bisect(self.fc, *VDS_SEARCH, f)

    def vov_eff(self, vds):
        """Vov - VDS/2 = ID/gm of the triode device (long-channel ID = k (Vov - VDS/2) VDS, gm =
        k VDS), from the table's ID and gm."""
        return self.i_half(vds) / self.gm_half(vds)

    def vov(self, vds):
        return self.vov_eff(vds) + vds / 2.0

    def g_factor(self, vds):
        """G = (Vov - VDS)/VDS, taken as gds/gm of the table (the same in the long-channel law)."""
        return self.m1("gds_s", vds) / self.gm_half(vds)

    # ------------------------------------------------------------ regulator

    def regulator(self):
        """Operating points of the regulator's devices and its input-referred offset sigma
        (dVDS, V) and DC gain; the same at every VDS (its currents are ireg's)."""
        if self._reg is not None:
            return self._reg
        p = self.d.params
        ireg = p["ireg"]
        b3 = self.bias(PMOS, p["m3_w"], p["m3_l"], ireg / 2, VDS_REG)
        b6 = self.bias(NMOS, p["m6_w"], p["m6_l"], ireg, VDS_REG)
        b8 = self.bias(NMOS, p["m8_w"], p["m8_l"], ireg / 2, VDS_REG)
        b10 = self.bias(PMOS, p["m10_w"], p["m10_l"], ireg / 2, VDS_REG)
        sv = lambda dev, w, l: self.t.sigma_vt(dev, self.proc, w, l)
        sb = lambda dev, w, l: self.t.sigma_beta(dev, self.proc, w, l)
        # pair differences: sqrt(2) x one device
        s3 = math.sqrt(2) * math.hypot(sv(PMOS, p["m3_w"], p["m3_l"]),
                                       sb(PMOS, p["m3_w"], p["m3_l"]) * b3["id"] / b3["gm"])
        di6 = math.sqrt(2) * math.hypot(b6["gm"] * sv(NMOS, p["m6_w"], p["m6_l"]),
                                        b6["id"] * sb(NMOS, p["m6_w"], p["m6_l"]))
        di10 = math.sqrt(2) * math.hypot(b10["gm"] * sv(PMOS, p["m10_w"], p["m10_l"]),
                                         b10["id"] * sb(PMOS, p["m10_w"], p["m10_l"]))
        terms = {"input pair M3/M4": s3, "fold sinks M6/M7": di6 / b3["gm"],
                 "mirror M10/M11": di10 / b3["gm"]}
        # gain at the node gp (M2's gate): gm3 times (mirror output || cascoded sink)
        g_out = b10["gds"] + b8["gds"] * b6["gds"] / b8["gm"]
        a_reg = b3["gm"] / g_out
        area = sum(p[f"m{k}_w"] * p[f"m{k}_l"] for k in (3, 6, 8, 10)) * 2 + p["m5_w"] * p["m5_l"]
        self._reg = {"sigma": eq.rss(terms.values()), "terms": terms, "gain": a_reg,
                     "m3": b3, "m6": b6, "m8": b8, "m10": b10, "area_m2": area}
        return self._reg

    def m2(self, vds):
        p = self.d.params
        return self.bias(NMOS, p["m2_w"], p["m2_l"], self.i_half(vds), VDS_REG)

    def x_pole(self, vds):
        """The X node's pole with the loop open: (gm(M2) + gds(M1)) over the capacitance on X:
        M1's drain (cdd), the regulator's input gate M3 (cgg) and M2's gate capacitance as a
        stand-in for its source side (cgg). Hz."""
        reg = self.regulator()
        b2 = self.m2(vds)
        cx = self.m1("cdd_f", vds) + reg["m3"]["cgg"] + b2["cgg"]
        return (b2["gm"] + self.m1("gds_s", vds)) / (2 * math.pi * cx), cx

    def regulator_bandwidth(self, vds):
        """Closed-loop -3 dB bandwidth of X/vtune (Hz), a two-pole estimate: the error amplifier's
        unity-gain frequency gm(M3)/C_gp (C_gp: the compensation cap_cmim and M2's gate), times
        the follower gain gm(M2)/(gm(M2) + gds(M1)) from M2's gate to X, with the X node's pole
        (x_pole) as the second pole. The gm bench prints the same figure (reg_bw_mhz)."""
        p = self.d.params
        reg = self.regulator()
        b2 = self.m2(vds)
        gds1 = self.m1("gds_s", vds)
        c_gp = eq.mim_cap(p["cc_w"], p["cc_l"], self.c.cap_factor) + b2["cgg"]
        w_u = reg["m3"]["gm"] / c_gp * b2["gm"] / (b2["gm"] + gds1)
        f_x, _ = self.x_pole(vds)
        return eq.two_pole_closed_loop_bw(w_u / (2 * math.pi), f_x)

    # ------------------------------------------------------------ offset

    def load(self, node, vds):
        """Load pair of node 1 (V1: the DC currents of gm1, gm3 and gm4) or 2 (V2: gm2), an
        estimate: one sg13_hv_pmos a side of load<node>_w x load<node>_l carrying the node's
        current. Returns its operating point and the pair's sigma of dI/I."""
        p = self.d.params
        w, l = p[f"load{node}_w"], p[f"load{node}_l"]
        i = (3 if node == 1 else 1) * self.n * self.i_half(vds)
        b = self.bias(PMOS, w, l, i, self.c.vdd - self.d.spec.vcm_v)
        s = math.sqrt(2) * math.hypot(b["gm"] / i * self.t.sigma_vt(PMOS, self.proc, w, l),
                                      self.t.sigma_beta(PMOS, self.proc, w, l))
        return {"i": i, "rel_sigma": s, "bias": b, "area_m2": 2 * w * l, "gds": b["gds"]}

    def offset(self, vds):
        """Input-referred offset sigma of the lpf (V) term by term (design review R2). Per
        transconductor: the four terms of a half (kavsize.equations.offset_terms_half, load
        apart) times sqrt(2) for the pair, over sqrt(N) for N units in parallel; four
        transconductors at weight 1; each load pair's current mismatch over gm (V1's load
        carries three currents), weight 1."""
        reg = self.regulator()
        sv1 = self.t.sigma_vt(NMOS, self.proc, self.w1, self.l1)
        sb1 = self.t.sigma_beta(NMOS, self.proc, self.w1, self.l1)
        g = self.g_factor(vds)
        half = eq.offset_terms_half(sv1, sb1, self.vov_eff(vds), g, reg["sigma"], 0.0)
        k = math.sqrt(2) / math.sqrt(self.n)
        gm = self.gm_tc(vds)
        l1, l2 = self.load(1, vds), self.load(2, vds)
        terms = {
            "M1 dVT (4 transconductors)": (2 * k * half["vt"], self.w1 * self.l1),
            "regulator G*dVDS (4 transconductors)": (2 * k * half["vds"], reg["area_m2"]),
            "M1 dbeta/beta (4 transconductors)": (2 * k * half["beta"], self.w1 * self.l1),
            "V1 load pair (3 currents)": (l1["rel_sigma"] * l1["i"] / gm, l1["area_m2"]),
            "V2 load pair (1 current)": (l2["rel_sigma"] * l2["i"] / gm, l2["area_m2"]),
        }
        total = eq.rss(s for s, _ in terms.values())
        return {"sigma": total, "terms": terms, "g": g, "sigma_reg": reg["sigma"],
                "sigma_vt1": sv1, "sigma_beta1": sb1, "vov_eff": self.vov_eff(vds)}

    def unit_offset_sigma(self, vds):
        """Input-referred offset sigma (V) of one gm_unit alone at VDS (the gm bench's vos_mv):
        the difference of its two halves, each dVT + G dVDS + (dbeta/beta)(Vov - VDS/2); no load."""
        reg = self.regulator()
        sv1 = self.t.sigma_vt(NMOS, self.proc, self.w1, self.l1)
        sb1 = self.t.sigma_beta(NMOS, self.proc, self.w1, self.l1)
        h = eq.offset_terms_half(sv1, sb1, self.vov_eff(vds), self.g_factor(vds), reg["sigma"], 0.0)
        return math.sqrt(2) * eq.rss([h["vt"], h["vds"], h["beta"]])

    def dc_gain_sigma_db(self, vds):
        """sigma of the DC gain gm1/gm4 (dB) from mismatch: a half's gm = k VDS moves with
        dbeta/beta and with dVDS/VDS; a transconductor's differential gm averages its two halves
        and its N units; the gain is the ratio of two transconductors."""
        reg = self.regulator()
        sb1 = self.t.sigma_beta(NMOS, self.proc, self.w1, self.l1)
        s_half = math.hypot(sb1, reg["sigma"] / vds)
        s_tc = s_half / math.sqrt(2 * self.n)
        return 20 / math.log(10) * math.sqrt(2) * s_tc

    def dc_gain_db(self, vds):
        """DC gain with the output conductances: on V1 the outputs of three transconductors and
        the V1 load, on V2 one and the V2 load (load estimates; the units' own output
        conductance, about 1/(5 Gohm) measured, is left out beside the loads')."""
        g = self.gm_tc(vds)
        go1, go2 = self.load(1, vds)["gds"], self.load(2, vds)["gds"]
        return 20 * math.log10(eq.dc_gain_with_output_conductance(g, g, g, g, go1, go2))

    # ------------------------------------------------------------ THD

    def _half_curve(self, vds):
        """Polynomials in v = VGS - vcm of one half's ID and gds at VDS (fitted to the table's
        VGS grid points within vcm +- VGS_FIT_HALF)."""
        key = round(vds, 12)
        if key not in self._fit:
            g = self.t.grid("triode", NMOS, self.proc)
            vg = g.axes[g.names.index("vgs_v")]
            vcm = self.d.spec.vcm_v
            pts = [float(v) for v in vg if abs(v - vcm) <= VGS_FIT_HALF + 1e-9]
            if len(pts) < VGS_FIT_DEGREE + 1:
                raise ModelError(f"THD: {len(pts)} VGS grid points within vcm +- {VGS_FIT_HALF} V")
            x = np.array(pts) - vcm
            i = [self.m1("id_a", vds, vgs=v) for v in pts]
            gds = [self.m1("gds_s", vds, vgs=v) for v in pts]
            self._fit[key] = (np.polyfit(x, i, VGS_FIT_DEGREE), np.polyfit(x, gds, VGS_FIT_DEGREE))
        return self._fit[key]

    def tc_curve(self, vds, with_regulator=True):
        """The differential output current of one transconductor against its differential input
        vd: N (I(vcm + vd/2) - I(vcm - vd/2)). With the regulator, each half's VDS moves by
        -(I - I0) Rx, Rx = 1/(gm(M2) A_reg): I = (I_s + gds Rx I0)/(1 + gds Rx)."""
        pi, pg = self._half_curve(vds)
        i0 = float(np.polyval(pi, 0.0))
        rx = 0.0
        if with_regulator:
            rx = 1.0 / (self.m2(vds)["gm"] * self.regulator()["gain"])

        def half(v):
            return (np.polyval(pi, v) + np.polyval(pg, v) * rx * i0) / (1 + np.polyval(pg, v) * rx)

        def f(vd):
            return self.n * (half(vd / 2.0) - half(-vd / 2.0))
        return f

    def thd(self, vds):
        """THD (dB) at the spec's swing and 100 kHz: of one transconductor with the whole swing
        at its input (static curve), and of the biquad, whose two node equations are integrated
        with the four transconductors' curves (RK4, THD_STEPS a period, the last of THD_PERIODS
        periods analysed). At low frequency gm4's curve in the loop undoes gm1's, so the
        biquad's THD lies under one transconductor's."""
        amp = self.d.spec.swing_vpp_diff / 2.0
        f = self.tc_curve(vds)
        th = np.arange(THD_STEPS) * 2 * math.pi / THD_STEPS
        static = eq.thd_db(f(amp * np.sin(th)))
        c1, c2 = self.c1_total(vds), self.c2_total(vds)
        h = 1.0 / (THD_FREQ * THD_STEPS)
        w = 2 * math.pi * THD_FREQ

        def deriv(t, y):
            v1, v2 = y
            vin = amp * math.sin(w * t)
            return np.array([(f(vin) - f(v1) - f(v2)) / c1, f(v1) / c2])

        y = np.zeros(2)
        out = []
        t = 0.0
        for k in range(THD_PERIODS * THD_STEPS):
            if k >= (THD_PERIODS - 1) * THD_STEPS:
                out.append(y[1])
            k1 = deriv(t, y)
            k2 = deriv(t + h / 2, y + h / 2 * k1)
            k3 = deriv(t + h / 2, y + h / 2 * k2)
            k4 = deriv(t + h, y + h * k3)
            y = y + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += h
        return {"tc_db": static, "biquad_db": eq.thd_db(np.array(out)),
                "gain_v2": float(2 * np.abs(np.fft.rfft(out)[1]) / len(out) / amp)}

    # ------------------------------------------------------------ supply

    def supply(self, vds, ictl):
        """Supply current (A) by branch, reference currents included (design review R11). Parts
        not designed yet carry the sizing's estimates, marked (estimate)."""
        p = self.d.params
        ih = self.i_half(vds)
        n = self.n
        parts = {
            "transconductor branches (4 x N x 2 halves, M1 current)": 8 * n * ih,
            "unit regulators (4 x N x 2 halves x 2 ireg)": 8 * n * 2 * p["ireg"],
            "replica dummy half (krep x ictl) and its regulator (2 ireg)": p["krep"] * ictl + 2 * p["ireg"],
            "replica amplifier (estimate)": p["irep"],
            "CMFB, two loops (estimate)": 2 * p["icmfb"],
            "bias: vbp, vbn, vbcas references (3 ireg, ibias among them)": 3 * p["ireg"],
            "control reference ictl": ictl,
        }
        return {"total": sum(parts.values()), "parts": parts}
