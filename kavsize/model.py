"""The sizing model of the lpf block at one corner, over the device tables of kavsize char.

    m = Model(tables, design, corner)       # design: kavsize.predict.Design; corner: kavsize.corners.Corner
    m.fc(vds)                               # biquad of the four transconductors at VDS
    m.vds_for_ictl(ictl), m.vds_for_fc(f)   # the control and the tuned-to-F point, by bisection
    m.offset(vds), m.thd(vds), m.supply(vds, ictl), m.x_pole(vds)

A design whose sizes are arrays of one length P is a population: every figure is then an array
over its members (kavsize size evaluates a generation of its optimiser at once), with the members
on the last axis. A design of plain numbers is a population of one, and the same code returns
plain numbers, None for a point not reached, and raises ModelError where a member fails; in a
population that error names the failing members (ModelError.members).

Every figure is keyed by the corner: its process (the table's model corner), its temperature,
its vdd and its cap_cmim factor (design review R5). The equations are kavsize.equations; the
device figures come from the triode and gm/ID tables (kavsize.tables), never from a square law.
Parts that are not designed yet (loads, CMFB, replica amplifier, wiring) enter as the sizing's
stated estimates; the report marks each.

Topology (the structure's damping): damped on V2 (architecture, section 2), gm1 drives V1 from
the input, gm2 feeds V2 back into V1 (crossed), gm3 drives V2 from V1 and gm4 damps V2, its input
and output on V2; V2 is the output at vcm, V1 sits at vcm_int. Damped on V1 (the first round's
topology, kept unchanged for the offset study's record): gm1 drives V1, gm3 damps V1, gm4 feeds
V2 back, gm2 drives V2 from V1; V1 and V2 at vcm_int.

Conventions:
- One gm_unit half: triode input M1 (sg13_hv_nmos, gate at vcm, source at vss, drain at X held at
  VDS = vtune by the regulator), cascode M2, regulator (PMOS-input folded cascode: pair M3/M4 with
  tail M5, fold sinks M6/M7, cascodes M8/M9, mirror M10/M11). gm of a transconductor is N times
  one half's triode gm (the gm bench's gm_us is one half's uCox (W/L) VDS).
- Regulator branch currents: tail ireg, each input device ireg/2, each sink ireg, each cascode
  and mirror device ireg/2; from vdd a half draws the tail and the two mirror branches: 2 ireg.
- The regulator's devices are looked up at |VDS| = VDS_REG; the loads at |VDS| = vdd - vcm.
"""
import functools
import math

import numpy as np

from . import equations as eq
from .structure import ROLES, role_of
from .tables import EPS, width_scale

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
    """A figure the model cannot give. members: in a population, a boolean array of the members
    that fail (the message words the first of them); None for a design of plain numbers."""

    def __init__(self, message, members=None):
        super().__init__(message)
        self.members = members


def _bisect(f, lo, hi, target, steps):
    """bisect over arrays: f takes and returns arrays; NaN where target lies outside."""
    flo, fhi = f(lo), f(hi)
    ok = (flo <= target) & (target <= fhi)
    shape = np.broadcast(flo, fhi, target).shape
    a = np.full(shape, lo, dtype=float)
    b = np.full(shape, hi, dtype=float)
    for _ in range(steps):
        mid = 0.5 * (a + b)
        below = f(mid) < target
        a = np.where(below, mid, a)
        b = np.where(below, b, mid)
    return np.where(ok, 0.5 * (a + b), np.nan)


def bisect(f, lo, hi, target, steps=SEARCH_STEPS):
    """x in [lo, hi] where the rising function f crosses target, by a fixed number of halvings,
    elementwise when f and target are arrays; None (NaN in an array) when target lies outside
    [f(lo), f(hi)]."""
    x = _bisect(f, lo, hi, target, steps)
    if np.ndim(x) == 0:
        return None if np.isnan(x) else float(x)
    return x


class Curve:
    """A figure along one table axis, one row a member or one row for all: linear between the
    axis's points and held at its ends, as np.interp, times scale (a width's, one a member or
    one for all)."""

    def __init__(self, axis, values, scale=1.0):
        v = np.atleast_2d(np.asarray(values, dtype=float))
        self.scale = scale
        rows, n = v.shape
        self.axis = np.asarray(axis, dtype=float)
        self.lo, self.hi = float(self.axis[0]), float(self.axis[-1])
        self.last = n - 2
        self.y = v.ravel()
        self.start = np.arange(rows) * n if rows > 1 else 0

    def at(self, x):
        x = np.minimum(np.maximum(np.asarray(x, dtype=float), self.lo), self.hi)
        i = np.minimum(np.maximum(np.searchsorted(self.axis, x, side="right") - 1, 0), self.last)
        j = i + self.start
        y0, x0 = self.y[j], self.axis[i]
        return (y0 + (x - x0) * ((self.y[j + 1] - y0) / (self.axis[i + 1] - x0))) * self.scale


def _key(x):
    if isinstance(x, np.ndarray):
        return (x.shape, x.tobytes())
    return x


def _one(x):
    """An array whose members hold one value, as that value (its table slice is read once)."""
    if isinstance(x, np.ndarray) and x.ndim and np.all(x == x.flat[0]):
        return float(x.flat[0])
    return x


def _el(x, shape, n):
    """Element n (a flat index) of x broadcast to shape, as a float (error messages)."""
    return float(np.broadcast_to(np.asarray(x, dtype=float), shape).flat[n])


def _plain(x):
    """A figure of a design of plain numbers as plain numbers: float, int, bool, None for NaN."""
    if isinstance(x, dict):
        return {k: _plain(v) for k, v in x.items()}
    if isinstance(x, tuple):
        return tuple(_plain(v) for v in x)
    if isinstance(x, list):
        return [_plain(v) for v in x]
    if isinstance(x, (np.ndarray, np.generic)) and np.size(x) == 1:
        x = x.item()
    if isinstance(x, float) and math.isnan(x):
        return None
    return x


def population_size(design):
    """P of a design whose sizes, counts or structure hold arrays of length P; None when every
    value is a plain number. Arrays of two lengths, or not one-dimensional, fail."""
    values = list(design.params.values()) + list(design.counts.values())
    s = design.structure
    values += [s.vcm_int] + list(s.vds_window or ())
    sizes = {v.shape for v in values if isinstance(v, np.ndarray)}
    if not sizes:
        return None
    if len(sizes) > 1 or any(len(shape) != 1 or shape[0] < 1 for shape in sizes):
        raise ModelError(f"a population needs arrays of one length, got shapes {sorted(sizes)}")
    return next(iter(sizes))[0]


def _public(method):
    """A figure that a caller outside the model gets as plain numbers (_plain) when the design is
    of plain numbers; the model's own calls, and every call on a population, keep arrays."""
    @functools.wraps(method)
    def call(self, *args, **kwargs):
        if not self.scalar or self._depth:
            return method(self, *args, **kwargs)
        self._depth += 1
        try:
            return _plain(method(self, *args, **kwargs))
        finally:
            self._depth -= 1
    return call


def _polyfit(x, y, degree):
    """Least-squares coefficients (highest power first, as np.polyfit) of y on x, of each column
    when y is (points, S); every column by the same arithmetic, whatever S."""
    pinv = np.linalg.pinv(np.vander(np.asarray(x, dtype=float), degree + 1))
    y2 = np.asarray(y, dtype=float).reshape(len(x), -1)
    out = np.zeros((degree + 1, y2.shape[1]))
    for n in range(len(x)):
        out = out + pinv[:, n, None] * y2[n]
    return out.reshape((degree + 1,) + np.shape(y)[1:])


class Model:
    def __init__(self, tables, design, corner):
        self.t = tables
        self.d = design
        self.c = corner
        self.proc = corner.process
        self.temp = corner.temp
        p = design.params
        self.s = design.structure
        size = population_size(design)
        self.scalar = size is None
        self.P = 1 if self.scalar else size
        self.shape = () if self.scalar else (size,)
        self._depth = 0
        self.w1 = p["m1_nf"] * p["m1_w"]
        self.l1 = p["m1_l"]
        self.n = design.counts["units"]
        # device types: M1 and M2 of the input's type; the regulator's input pair and mirror of
        # the other type (a PMOS pair senses X near vss), its fold sinks and cascodes of M1's type;
        # the loads of the other type
        self.dev1 = NMOS if self.s.input == "nmos" else PMOS
        self.dev_other = PMOS if self.dev1 == NMOS else NMOS
        vcm, vi = design.spec.vcm_v, self.s.vcm_int
        self.v2 = self.s.damping == "v2"
        if self.v2:
            self.cm = {1: vcm, 2: vcm, 3: vi, 4: vcm}
        else:
            self.cm = {1: vcm, 2: vi, 3: vi, 4: vi}
        # the replica's dummy half: its gate at vcm (damped on V2: one half of the matched unit)
        # or, damped on V1, at the internal common mode as the first round modelled it
        self.j_rep = 1 if self.v2 else 2
        self._units = np.array([r[0] for r in self.s.ranges])
        self._cf = np.array([float(r[1]) for r in self.s.ranges])
        self._reg = {}
        self._cdd = {}
        self._fit = {}
        self._sl = {}
        self._win = self._ctl = None
        self.steps = SEARCH_STEPS    # bisection steps (kavsize size's search loop takes fewer)

    def _fail(self, bad, message):
        """Raise ModelError for the elements where bad holds; message(n) words the first of them
        (n, a flat index into bad)."""
        bad = np.asarray(bad, dtype=bool)
        first = int(np.flatnonzero(bad)[0])
        members = None
        if not self.scalar:
            members = np.broadcast_to(bad, np.broadcast_shapes(bad.shape, self.shape))
            members = members.reshape(-1, self.P).any(axis=0)
        raise ModelError(message(first), members)

    # ------------------------------------------------------------ devices

    @_public
    def vgs_at(self, cm):
        """|VGS| of M1 with its gate at the common mode cm: cm (NMOS, source at vss) or vdd - cm
        (PMOS, source at vdd)."""
        return cm if self.dev1 == NMOS else self.c.vdd - cm

    def _curve(self, kind, device, figure, l, vgs, vds, axis, w):
        """A figure along a whole table axis at this corner, for each member, kept for the
        model's life (the tuning bisections interpolate it instead of looking the table up at
        each step)."""
        key = (kind, device, figure, _key(l), _key(vgs), _key(vds), axis, _key(w))
        c = self._sl.get(key)
        if c is None:
            ax, val = self.t.slices(kind, device, self.proc, figure, self.temp, _one(l), _one(vgs), _one(vds), axis)
            c = self._sl[key] = Curve(ax, val, width_scale(figure, w))
        return c

    @_public
    def m1(self, figure, vds, vgs=None, j=1):
        """A figure of one M1 (W = m1_nf * m1_w) at |VDS| = vds, its gate at transconductor j's
        input common mode (or at |VGS| = vgs). At the common mode, linear along the table's VDS
        slice (the same value as the multilinear lookup)."""
        if vgs is not None:
            return self.t.lookup("triode", self.dev1, self.proc, figure, self.temp, self.l1, vgs, vds, w=self.w1)
        vg = self.vgs_at(self.cm[j])
        c = self._curve("triode", self.dev1, figure, self.l1, vg, 0.0, "vds_v", self.w1)
        x = np.asarray(vds, dtype=float)
        if np.any((x < c.lo - EPS) | (x > c.hi + EPS)):
            # outside the table: the lookup raises the table's error
            self.t.lookup("triode", self.dev1, self.proc, figure, self.temp, self.l1, vg, x, w=self.w1)
        return c.at(x)

    @_public
    def bias(self, device, w, l, i, vds):
        """Operating point of a saturated device of w x l carrying i at |VDS| = vds: the |VGS|
        found by bisection on the gm/ID table's ID, and gm, gds, cgg there."""
        ids = self._curve("gmid", device, "id_a", l, 0.0, vds, "vgs_v", w)
        vgs = _bisect(ids.at, ids.lo, ids.hi, i, self.steps)
        bad = np.isnan(vgs)
        if bad.any():
            self._fail(bad, lambda n: f"{device} {_el(w, bad.shape, n) * 1e6:g}/{_el(l, bad.shape, n) * 1e6:g} um "
                                      f"cannot carry {_el(i, bad.shape, n) * 1e6:.3g} uA inside the table's VGS "
                                      f"{ids.lo:g} .. {ids.hi:g} V at {self.c.name}")
        out = {"vgs": vgs, "id": i}
        for f in ("gm_s", "gds_s", "cgg_f"):
            out[f[:-2]] = self._curve("gmid", device, f, l, 0.0, vds, "vgs_v", w).at(vgs)
        return out

    @_public
    def i_half(self, vds, j=1):
        return self.m1("id_a", vds, j=j)

    @_public
    def gm_half(self, vds, j=1):
        return self.m1("gm_s", vds, j=j)

    @_public
    def active(self, k=None):
        """(active units, cap factor) of range code k (default: the top range, the base sizing);
        of each element when k is an array of codes."""
        if k is None:
            return self.s.ranges[-1]
        if np.ndim(k) == 0:
            return self.s.ranges[int(k)]
        k = np.asarray(k)
        return self._units[k], self._cf[k]

    @_public
    def gm_tc(self, vds, j=1, k=None):
        """Differential gm of transconductor j: its active units, each one half's triode gm at
        its input common mode."""
        return self.active(k)[0] * self.gm_half(vds, j)

    # ------------------------------------------------------------ tuning

    @_public
    def node_parts(self, node):
        """The drawn parts of a V1 (node 1) or V2 (node 2) node a side besides its cap_cmim units
        and transconductor gates, damped on V2 (F), found once a model at the window's top (VDS_REG
        without a window): the drains of the outputs (M2 of each unit half, one finger) and of the
        load devices as lpf_core draws them, each the table's intrinsic cdd, the junction of its
        drawn diffusion and the gate-drain overlap (Tables.drain_cap; design review U3), the
        CMFB's sense gate, and wiring (estimate). V1's load: load1_fixed units of load1_w /
        load_units and st1_m steered devices; V2's: st2_m steered devices."""
        if ("parts", node) in self._cdd:
            return self._cdd[("parts", node)]
        p = self.d.params
        top = self.s.vds_window[1] if self.s.vds_window else VDS_REG
        v_node = self.s.vcm_int if node == 1 else self.d.spec.vcm_v
        js = self.load_nodes(node)[0]
        lb = self._load_bias(node, top)
        vsd = self.c.vdd - v_node
        parts = {}
        m2 = 0.0
        for j in js:
            b2 = self.m2(top, j)
            m2 = m2 + self.n * self.t.drain_cap(self.dev1, self.proc, self.temp, p["m2_l"], b2["vgs"],
                                                np.maximum(v_node - top, 0.1), p["m2_w"], vdb=v_node)["total"]
        parts["outputs (M2 drains)"] = m2

        def pmos(w, l, m):
            return m * self.t.drain_cap(self.dev_other, self.proc, self.temp, l, lb["vgs"], vsd, w)["total"]
        if node == 1:
            unit = p["load1_w"] / p["load_units"]
            parts["load drains"] = (pmos(unit, p["load1_l"], p["load1_fixed"])
                                    + pmos(p["st1_w"], p["st1_l"], p["st1_m"]))
        else:
            parts["load drains"] = pmos(p["st2_w"], p["st2_l"], p["st2_m"])
        tail = p["cmt_m"] * self.ifix(self.ictl_for_vds(top))
        bs = self.bias(self.dev1, p["cmi_w"], p["cmi_l"], tail / 2, np.maximum(self.c.vdd - v_node, 0.1))
        parts["CMFB sense gate"] = bs["cgg"]
        parts["wiring (estimate)"] = p[f"cwire{node}"]
        self._cdd[("parts", node)] = parts
        return parts

    @_public
    def off_banks(self, node, k=None):
        """The switched-off banks of node c1 or c2 in range k, each its units in series with its
        open bottom-plate switch's drain (F): every bank of a binary code whose bit is 0 (none for
        listed ranges)."""
        if self.s.bits is None:
            return 0.0
        if "switch" not in self._cdd:
            p = self.d.params
            self._cdd["switch"] = self.t.drain_cap(NMOS, self.proc, self.temp, p["sw_l"], 0.0, 0.1, p["sw_w"],
                                                   vdb=0.1)["total"]
        sw = self._cdd["switch"]
        code = np.asarray(self.active(k)[1], dtype=float) - 1.0
        unit = eq.mim_cap(self.d.params["cap_w"], self.d.params["cap_l"], self.c.cap_factor)
        total = 0.0
        for b in range(self.s.bits):
            off = 1.0 - np.floor(code / 2 ** b) % 2
            bank = 2 ** b * self.d.counts[f"{node}_units"] * unit
            total = total + off * bank * sw / (bank + sw)
        return total

    @_public
    def c1_total(self, vds, k=None):
        """Capacitance of a V1 node a side, by the damping (c1_v2, c1_v1)."""
        if self.v2:
            return self.c1_v2(vds, k)
        return self.c1_v1(vds, k)

    @_public
    def c2_total(self, vds, k=None):
        """Capacitance of a V2 node a side, by the damping (c2_v2, c2_v1)."""
        if self.v2:
            return self.c2_v2(vds, k)
        return self.c2_v1(vds, k)

    @_public
    def mim(self, node, k=None):
        """The cap_cmim part of a node a side: its banked units times the range's cap factor, and
        its trim units always in."""
        p = self.d.params
        return ((self.d.counts[f"{node}_units"] * self.active(k)[1] + self.d.counts.get(f"{node}_trim", 0))
                * eq.mim_cap(p["cap_w"], p["cap_l"], self.c.cap_factor))

    @_public
    def c1_v2(self, vds, k=None):
        """V1 a side, damped on V2: the cap_cmim units of range k, the M1 gates of gm3 (N halves),
        the drawn parts (node_parts: the outputs of gm1 and gm2, the load, the CMFB's sense gate,
        wiring) and the banks switched off (off_banks)."""
        return (self.mim("c1", k) + self.n * self.m1("cgg_f", vds, j=3) + sum(self.node_parts(1).values())
                + self.off_banks("c1", k))

    @_public
    def c2_v2(self, vds, k=None):
        """V2 a side, damped on V2: the cap_cmim units of range k, the M1 gates of gm2 and gm4, the
        spec file's output load, the drawn parts (node_parts: the outputs of gm3 and gm4, the load,
        the CMFB's sense gate, wiring) and the banks switched off (off_banks)."""
        return (self.mim("c2", k) + self.n * (self.m1("cgg_f", vds, j=2) + self.m1("cgg_f", vds, j=4))
                + self.d.spec.load_c_f + sum(self.node_parts(2).values()) + self.off_banks("c2", k))

    @_public
    def c1_v1(self, vds, k=None):
        """Capacitance of a V1 node a side: c1_units cap_cmim units at the corner's factor and the
        range's cap factor, c1_trim units always in (not banked), the M1 gates of gm2 and gm3 (all N halves each: an idle unit's gate
        stays on the node), the outputs of gm1, gm3, gm4 (estimate) and wiring (estimate)."""
        p = self.d.params
        return (self.mim("c1", k) + self.n * (self.m1("cgg_f", vds, j=2) + self.m1("cgg_f", vds, j=3))
                + 3 * self.n * p["cout_half"] + p["cwire1"])

    @_public
    def c2_v1(self, vds, k=None):
        """Capacitance of a V2 node a side: c2_units cap_cmim units (times the range's cap
        factor), c2_trim units always in, the M1 gates of gm4, the output load of the spec, the output of gm2 (estimate)
        and wiring (estimate)."""
        p = self.d.params
        return (self.mim("c2", k) + self.n * self.m1("cgg_f", vds, j=4) + self.d.spec.load_c_f
                + self.n * p["cout_half"] + p["cwire2"])

    @_public
    def biquad(self, vds, k=None):
        g = [self.gm_tc(vds, j, k) for j in (1, 2, 3, 4)]
        f = eq.biquad_lowpass_v2 if self.v2 else eq.biquad_lowpass
        return f(*g, self.c1_total(vds, k), self.c2_total(vds, k))

    @_public
    def bank_switch(self, vds, k=None):
        """Range k's cap_cmim banks behind their bottom-plate switches (sg13_hv_nmos sw_w x sw_l,
        gate at vdd, one a bank): the switch's on-resistance (1/gds at VDS 0 from the triode
        table) and Q with the loss it adds. A bank Cb behind R on a node of C adds a conductance
        of about w0^2 R Cb^2; on the biquad's two nodes 1/Q rises by w0 R (Cb1^2/C1 + Cb2^2/C2)
        (first order). None when range k switches no bank in."""
        cf = self.active(k)[1]
        if np.ndim(cf) == 0 and cf <= 1.0:
            return None
        p = self.d.params
        g = self.t.lookup("triode", NMOS, self.proc, "gds_s", self.temp, p["sw_l"], self.c.vdd, 0.0, w=p["sw_w"])
        ron = 1.0 / g
        unit = eq.mim_cap(p["cap_w"], p["cap_l"], self.c.cap_factor)
        cb1 = self.d.counts["c1_units"] * (cf - 1) * unit
        cb2 = self.d.counts["c2_units"] * (cf - 1) * unit
        bq = self.biquad(vds, k)
        w0 = 2 * math.pi * bq["f0_hz"]
        c1, c2 = self.c1_total(vds, k), self.c2_total(vds, k)
        q = 1.0 / (1.0 / bq["q"] + w0 * ron * (cb1 ** 2 / c1 + cb2 ** 2 / c2))
        return {"ron_ohm": ron, "q": bq["q"], "q_with_switch": q}

    @_public
    def fc(self, vds, k=None):
        return self.biquad(vds, k)["f3db_hz"]

    @_public
    def replica_fingers(self):
        """n: the replica's dummy is one finger of M1's drawing out of the m1_nf of a unit half
        (same finger W and L, its gate at vcm), so it carries a unit half's current over n."""
        return self.d.params["m1_nf"]

    @_public
    def vds_for_ictl(self, ictl):
        """VDS that the replica sets for control ictl: its dummy finger carries ictl, so a unit half
        (damped on V1: at the internal common mode) carries n ictl. None when that current lies
        outside the table's VDS span."""
        return _bisect(lambda v: self.i_half(v, j=self.j_rep), *VDS_SEARCH, self.d.params["m1_nf"] * ictl,
                       self.steps)

    @_public
    def ictl_for_vds(self, vds):
        return self.i_half(vds, j=self.j_rep) / self.d.params["m1_nf"]

    @_public
    def vds_for_fc(self, f, k=None):
        """VDS at which the -3 dB corner is f in range k (None outside the table's VDS span); k an
        array of codes gives the VDS of each."""
        return _bisect(lambda v: self.fc(v, k), *VDS_SEARCH, f, self.steps)

    @_public
    def tune_window(self):
        """The VDS span the range code keeps at this corner: the structure's window, narrowed to
        the VDS that the control range reaches here (the replica's VDS at ictl_min and ictl_max):
        the tuning loop cannot set a control outside its range."""
        if self._win is None:
            lo, hi = self.s.vds_window
            a, b = self.control_vds()
            self._win = (np.fmax(lo, a), np.fmin(hi, b))
        return self._win

    @_public
    def control_vds(self):
        """The replica's VDS at ictl_min and at ictl_max (None outside the table's VDS span),
        found once a model."""
        if self._ctl is None:
            self._ctl = (self.vds_for_ictl(self.d.params["ictl_min"]), self.vds_for_ictl(self.d.params["ictl_max"]))
        return self._ctl

    @_public
    def tune(self, f):
        """(range index, VDS, inside the window) that tune the corner to f. One range: its VDS.
        Several: of the ranges whose tuned VDS lies in the window (tune_window), the fastest (the
        least C, so the least current: code_rule fastest, design review T2) or the slowest (the
        highest VDS, the least G: code_rule slowest, the first round's); if none lies in it, the
        one nearest to it, the fastest first (code_rule fastest) or the slowest first of equally
        near ones. The tuned VDS rises with a range's C, so the fastest code whose VDS stays at or
        below the window top is the one just above the window's bottom. VDS None: not reached.
        Every range is tuned at once, so each member of a population gets its own pick."""
        if self.s.k == 1:
            v = self.vds_for_fc(f, 0)
            return 0, v, ~np.isnan(v)
        lo, hi = self.tune_window()
        top = self.s.k - 1
        ks = np.arange(self.s.k).reshape(-1, 1)
        v = np.broadcast_to(self.vds_for_fc(f, ks), (self.s.k, self.P))
        reach = ~np.isnan(v)
        inside = reach & (lo <= v) & (v <= hi)
        near = np.where(reach, np.minimum(np.abs(v - lo), np.abs(v - hi)), np.inf)
        if self.s.code_rule == "fastest":
            # the highest code inside; else the nearest, the fastest first of equal ones
            k_in = top - np.argmax(inside[::-1], axis=0)
            k_near = top - np.argmin(near[::-1], axis=0)
        else:
            # the highest VDS inside, the slowest first of equal ones; else the nearest, likewise
            k_in = np.argmax(np.where(inside, v, -np.inf), axis=0)
            k_near = np.argmin(near, axis=0)
        some_in, some = inside.any(axis=0), reach.any(axis=0)
        k = np.where(some_in, k_in, np.where(some, k_near, top))
        vk = v[k, np.arange(self.P)]
        return k.reshape(self.shape), vk.reshape(self.shape), some_in.reshape(self.shape)

    @_public
    def vov_eff(self, vds, j=1):
        """Vov - VDS/2 = ID/gm of the triode device (long-channel ID = k (Vov - VDS/2) VDS, gm =
        k VDS), from the table's ID and gm."""
        return self.i_half(vds, j) / self.gm_half(vds, j)

    @_public
    def vov(self, vds, j=1):
        return self.vov_eff(vds, j) + vds / 2.0

    @_public
    def g_factor(self, vds, j=1):
        """G = (Vov - VDS)/VDS, taken as gds/gm of the table (the same in the long-channel law)."""
        return self.m1("gds_s", vds, j=j) / self.gm_half(vds, j)

    # ------------------------------------------------------------ regulator

    def _pair_sigma(self, dev, w, l, b):
        """Input-referred sigma of a differential pair of dev (w x l) at operating point b (V)."""
        return math.sqrt(2) * np.hypot(self.t.sigma_vt(dev, self.proc, w, l),
                                       self.t.sigma_beta(dev, self.proc, w, l) * b["id"] / b["gm"])

    def _mirror_di(self, dev, w, l, b):
        """Sigma of the current difference of a pair of current-source or mirror devices (A)."""
        return math.sqrt(2) * np.hypot(b["gm"] * self.t.sigma_vt(dev, self.proc, w, l),
                                       b["id"] * self.t.sigma_beta(dev, self.proc, w, l))

    @_public
    def regulator(self, role="matched"):
        """Operating points of the regulator's devices, its input-referred offset sigma (dVDS, V)
        term by term, its DC gain and gate area; the same at every VDS (its currents are ireg's).
        folded: the pair M3/M4, the fold sinks M6/M7 and the mirror M10/M11 (the cascodes left
        out). two_path: the same fast loop with a slow pair MS3/MS4 (ms3_w x ms3_l, tail islow)
        on low-passed copies of X and vtune, its mirror load MS10/MS11 (ms10_w x ms10_l), its
        output into the fold: at DC the two errors weigh gm3 and gm(MS3): the fast loop's is
        divided by 1 + gm(MS3)/gm(M3). role: the matched transconductors' (gm1, gm2) or the
        others' (gm3, gm4) kind of the structure; the fast loop's sizes are the same in both."""
        kind = self.s.reg(role)
        if kind in self._reg:
            return self._reg[kind]
        p = self.d.params
        ireg = p["ireg"]
        pa, sk = self.dev_other, self.dev1
        b3 = self.bias(pa, p["m3_w"], p["m3_l"], ireg / 2, VDS_REG)
        b6 = self.bias(sk, p["m6_w"], p["m6_l"], ireg, VDS_REG)
        b8 = self.bias(sk, p["m8_w"], p["m8_l"], ireg / 2, VDS_REG)
        b10 = self.bias(pa, p["m10_w"], p["m10_l"], ireg / 2, VDS_REG)
        terms = {"input pair M3/M4": self._pair_sigma(pa, p["m3_w"], p["m3_l"], b3),
                 "fold sinks M6/M7": self._mirror_di(sk, p["m6_w"], p["m6_l"], b6) / b3["gm"],
                 "mirror M10/M11": self._mirror_di(pa, p["m10_w"], p["m10_l"], b10) / b3["gm"]}
        # gain at the node gp (M2's gate): gm3 times (mirror output || cascoded sink)
        g_out = b10["gds"] + b8["gds"] * b6["gds"] / b8["gm"]
        a_reg = b3["gm"] / g_out
        area = sum(p[f"m{k}_w"] * p[f"m{k}_l"] for k in (3, 6, 8, 10)) * 2 + p["m5_w"] * p["m5_l"]
        out = {"terms": terms, "gain": a_reg, "m3": b3, "m6": b6, "m8": b8, "m10": b10,
               "current": 2 * ireg}
        if kind == "two_path":
            # both pairs drive the fold: gm3 (X - vos_fast) + gms (X - vos_slow) = 0 at DC, so
            # X - vtune = (gm3 vos_fast + gms vos_slow) / (gm3 + gms)
            isl = p["islow"]
            bs = self.bias(pa, p["ms3_w"], p["ms3_l"], isl / 2, VDS_REG)
            bm = self.bias(sk, p["ms10_w"], p["ms10_l"], isl / 2, VDS_REG)
            ratio = bs["gm"] / b3["gm"]
            fast = eq.rss(terms.values())
            w = ratio / (1 + ratio)
            terms = {"fast loop / (1 + gm MS3 / gm M3)": fast / (1 + ratio),
                     "slow pair MS3/MS4": w * self._pair_sigma(pa, p["ms3_w"], p["ms3_l"], bs),
                     "slow mirror MS10/MS11": w * self._mirror_di(sk, p["ms10_w"], p["ms10_l"], bm) / bs["gm"]}
            area += 2 * (p["ms3_w"] * p["ms3_l"] + p["ms10_w"] * p["ms10_l"])
            out.update({"terms": terms, "slow": bs, "slow_ratio": ratio, "current": 2 * ireg + isl})
        out.update({"sigma": eq.rss(terms.values()), "area_m2": area})
        self._reg[kind] = out
        return out

    @_public
    def regulators(self, k=None, role=None):
        """How many regulators run: in each role's two transconductors, one an active unit half
        (sharing unit) or one a transconductor half (sharing half); role None: both roles."""
        if role is None:
            return sum(self.regulators(k, r) for r in ROLES)
        return 4 * (self.active(k)[0] if self.s.share(role) == "unit" else 1)

    @_public
    def m2(self, vds, j=1):
        p = self.d.params
        return self.bias(self.dev1, p["m2_w"], p["m2_l"], self.i_half(vds, j), VDS_REG)

    @_public
    def x_pole(self, vds, j=1):
        """The X node's pole with the loop open: (gm(M2) + gds(M1)) over the capacitance on X:
        M1's drain (cdd), the regulator's input gate M3 (cgg) and M2's gate capacitance as a
        stand-in for its source side (cgg); with one regulator a transconductor half (sharing
        half), the N units' M1 and M2 share the X node and one M3. Hz."""
        reg = self.regulator(role_of(j))
        b2 = self.m2(vds, j)
        m = self.n if self.s.share(role_of(j)) == "half" else 1
        cx = m * (self.m1("cdd_f", vds, j=j) + b2["cgg"]) + reg["m3"]["cgg"]
        return m * (b2["gm"] + self.m1("gds_s", vds, j=j)) / (2 * math.pi * cx), cx

    @_public
    def m1_lag(self, vds, j=1):
        """M1's own lag of transconductor j as a time constant (s): its gate-drain capacitance,
        taken as half the triode gate (the table's cgg at the unit's operating point), passes the
        input's current into the held X and on through M2 to the output, against the triode
        current: i_out = gm v (1 - s Cgd/gm), a phase lag of w Cgd/gm (design review W2). The
        same for one half and for N units in parallel (both scale with W). kavsize lagcheck holds
        it against an AC run of M1 alone with its drain held, at every corner."""
        return 0.5 * self.m1("cgg_f", vds, j=j) / self.gm_half(vds, j)

    @_public
    def regulator_bandwidth(self, vds, j=1):
        """Closed-loop -3 dB bandwidth of X/vtune (Hz), a two-pole estimate: the error amplifier's
        unity-gain frequency gm(M3)/C_gp (C_gp: the compensation cap_cmim and M2's gate, N of
        them when shared), times the follower gain gm(M2)/(gm(M2) + gds(M1)) from M2's gate to
        X, with the X node's pole (x_pole) as the second pole. The gm bench prints the same
        figure (reg_bw_mhz)."""
        p = self.d.params
        reg = self.regulator(role_of(j))
        b2 = self.m2(vds, j)
        m = self.n if self.s.share(role_of(j)) == "half" else 1
        gds1 = self.m1("gds_s", vds, j=j)
        c_gp = eq.mim_cap(p["cc_w"], p["cc_l"], self.c.cap_factor) + m * b2["cgg"]
        w_u = reg["m3"]["gm"] / c_gp * b2["gm"] / (b2["gm"] + gds1)
        f_x, _ = self.x_pole(vds, j)
        return eq.two_pole_closed_loop_bw(w_u / (2 * math.pi), f_x)

    # ------------------------------------------------------------ offset

    @_public
    def load_nodes(self, node):
        """The transconductors whose DC current the load of node 1 (V1) or 2 (V2) carries, and
        the common mode at its drain. Damped on V2: V1 the outputs of gm1 and gm2 at vcm_int, V2
        those of gm3 and gm4 at vcm. Damped on V1: V1 gm1, gm3, gm4; V2 gm2; both at vcm_int."""
        if self.v2:
            return ((1, 2), self.s.vcm_int) if node == 1 else ((3, 4), self.d.spec.vcm_v)
        return ((1, 3, 4) if node == 1 else (2,)), self.s.vcm_int

    def _load_bias(self, node, vds, k=None):
        p = self.d.params
        w, l = p[f"load{node}_w"], p[f"load{node}_l"]
        js, cm = self.load_nodes(node)
        i = self.active(k)[0] * sum(self.i_half(vds, j) for j in js)
        vds_l = self.c.vdd - cm if self.dev_other == PMOS else cm
        return self.bias(self.dev_other, w, l, i, vds_l)

    @_public
    def load(self, node, vds, k=None):
        """Load pair of node 1 (V1) or 2 (V2) (load_nodes), an estimate: one device a side of
        load<node>_w x load<node>_l, of the type opposite to M1, carrying the node's current.
        Returns its operating point and the pair's sigma of dI/I."""
        p = self.d.params
        w, l = p[f"load{node}_w"], p[f"load{node}_l"]
        b = self._load_bias(node, vds, k)
        i = b["id"]
        s = self._mirror_di(self.dev_other, w, l, b) / i
        return {"i": i, "rel_sigma": s, "bias": b, "area_m2": 2 * w * l, "gds": b["gds"]}

    @_public
    def weights(self, vds, k=None, go1=None):
        """Input-referred weights of each transconductor's offset and of each load's error current
        (A), from the DC node equations.
        Damped on V2 (kavsize.equations.dc_weights_v2, go1 the V1 load's output conductance):
        V1 integrates without loss, Vin_eq = (e1 + (go1/gm3) e2)/gm1, so gm1 1, gm2 gm2/gm1, gm3
        go1/gm1, gm4 gm4 go1/(gm3 gm1); node 1 1/gm1, node 2 go1/(gm3 gm1).
        Damped on V1 (V1 = -Ierr2/gm2, Vin_eq = (Ierr1 + (gm3/gm2) Ierr2)/gm1): gm1 1, gm2
        gm3/gm1, gm3 gm3/gm1, gm4 gm4/gm1; node 1 1/gm1, node 2 (gm3/gm2)/gm1. go1: V1's load
        conductance when the caller has it (else it is found here)."""
        g = {j: self.gm_tc(vds, j, k) for j in (1, 2, 3, 4)}
        if self.v2:
            w = eq.dc_weights_v2(g[1], g[3], self.load(1, vds, k)["gds"] if go1 is None else go1)
            return ({1: 1.0, 2: g[2] * w["v1"], 3: g[3] * w["v2"], 4: g[4] * w["v2"]},
                    {1: w["v1"], 2: w["v2"]})
        return ({1: 1.0, 2: g[3] / g[1], 3: g[3] / g[1], 4: g[4] / g[1]},
                {1: 1.0 / g[1], 2: g[3] / g[2] / g[1]})

    def _sigma_half(self):
        return (self.t.sigma_vt(self.dev1, self.proc, self.w1, self.l1),
                self.t.sigma_beta(self.dev1, self.proc, self.w1, self.l1))

    @_public
    def offset(self, vds, k=None):
        """Input-referred offset sigma of the lpf (V) term by term (design review R2). Per
        transconductor j: the terms of a half (kavsize.equations.offset_terms_half, load apart)
        at its own Vov and G with its role's regulator, times sqrt(2) for the pair, over
        sqrt(active units) (the regulator term not averaged when one regulator serves the half);
        the four transconductors and the two load pairs with the weights of the DC node
        equations (weights). Damped on V2 the terms are gm1's and gm2's and V1's load pairs;
        gm3, gm4 and V2's load pairs enter as one term through 1/(gm r1). Also by source:
        {gm1, gm2, gm3, gm4, V1 load, V2 load: sigma}."""
        sv1, sb1 = self._sigma_half()
        na = self.active(k)[0]
        l1, l2 = self.load(1, vds, k), self.load(2, vds, k)
        wt, wl = self.weights(vds, k, l1["gds"])
        by_j = {}
        for j in (1, 2, 3, 4):
            role = role_of(j)
            reg = self.regulator(role)
            h = eq.offset_terms_half(sv1, sb1, self.vov_eff(vds, j), self.g_factor(vds, j), reg["sigma"], 0.0)
            by_j[j] = {key: np.abs(wt[j]) * math.sqrt(2) * h[key]
                       / np.sqrt(na if (key != "vds" or self.s.share(role) == "unit") else 1)
                       for key in ("vt", "vds", "beta")}
        ld = {1: l1["rel_sigma"] * l1["i"] * np.abs(wl[1]), 2: l2["rel_sigma"] * l2["i"] * np.abs(wl[2])}
        area1 = self.w1 * self.l1
        sources = {f"gm{j}": eq.rss(by_j[j].values()) for j in (1, 2, 3, 4)}
        sources.update({"V1 load": ld[1], "V2 load": ld[2]})

        def kind(key, js):
            return eq.rss(by_j[j][key] for j in js)
        if self.v2:
            m = (1, 2)
            terms = {
                "M1 dVT (gm1, gm2)": (kind("vt", m), area1),
                "regulator G*dVDS (gm1, gm2)": (kind("vds", m), self.regulator("matched")["area_m2"]),
                "M1 dbeta/beta (gm1, gm2)": (kind("beta", m), area1),
                "V1 load pairs (gm1, gm2 currents)": (ld[1], l1["area_m2"]),
                "gm3, gm4, V2 loads (through 1/(gm r1))": (eq.rss([sources["gm3"], sources["gm4"], ld[2]]), 0.0),
            }
        else:
            a = (1, 2, 3, 4)
            terms = {
                "M1 dVT (4 transconductors)": (kind("vt", a), area1),
                "regulator G*dVDS (4 transconductors)": (kind("vds", a), self.regulator("matched")["area_m2"]),
                "M1 dbeta/beta (4 transconductors)": (kind("beta", a), area1),
                "V1 load pair (3 currents)": (ld[1], l1["area_m2"]),
                "V2 load pair (1 current)": (ld[2], l2["area_m2"]),
            }
        total = eq.rss(s for s, _ in terms.values())
        return {"sigma": total, "terms": terms, "sources": sources, "g": self.g_factor(vds, 1),
                "g_int": self.g_factor(vds, 3 if self.v2 else 2),
                "sigma_reg": self.regulator("matched")["sigma"], "sigma_vt1": sv1, "sigma_beta1": sb1,
                "vov_eff": self.vov_eff(vds)}

    @_public
    def unit_offset_sigma(self, vds, j=1):
        """Input-referred offset sigma (V) of one unit alone at VDS (the gm bench's vos_mv), its
        gates at transconductor j's common mode with j's regulator: the difference of its two
        halves, each dVT + G dVDS + (dbeta/beta)(Vov - VDS/2); no load."""
        reg = self.regulator(role_of(j))
        sv1, sb1 = self._sigma_half()
        h = eq.offset_terms_half(sv1, sb1, self.vov_eff(vds, j), self.g_factor(vds, j), reg["sigma"], 0.0)
        return math.sqrt(2) * eq.rss([h["vt"], h["vds"], h["beta"]])

    @_public
    def dc_gain_sigma_db(self, vds, k=None):
        """sigma of the DC gain (dB) from mismatch, the ratio of two transconductors: gm1/gm2
        damped on V2 (both matched), gm1/gm4 damped on V1. A half's gm = k VDS moves with
        dbeta/beta and with dVDS/VDS; a transconductor's differential gm averages its two halves
        and its active units (one regulator a half: its dVDS is common to the units)."""
        sb1 = self._sigma_half()[1]
        na = self.active(k)[0]
        var = 0.0
        for j in ((1, 2) if self.v2 else (1, 4)):
            role = role_of(j)
            nreg = na if self.s.share(role) == "unit" else 1
            var = var + sb1 ** 2 / (2 * na) + (self.regulator(role)["sigma"] / vds) ** 2 / (2 * nreg)
        return 20 / math.log(10) * np.sqrt(var)

    @_public
    def dc_gain_db(self, vds, k=None):
        """DC gain with the output conductances of the loads (estimates; the units' own output
        conductance, about 1/(5 Gohm) measured, is left out beside the loads'). Damped on V2:
        gm1 gm3/(gm2 gm3 + go1 (gm4 + go2)), gm1 and gm2 at one common mode; damped on V1: gm1
        and gm4 differ when the internal common mode is not the input's."""
        g = [self.gm_tc(vds, j, k) for j in (1, 2, 3, 4)]
        go1, go2 = self.load(1, vds, k)["gds"], self.load(2, vds, k)["gds"]
        f = eq.dc_gain_v2_with_output_conductance if self.v2 else eq.dc_gain_with_output_conductance
        return 20 * np.log10(f(*g, go1, go2))

    # ------------------------------------------------------------ THD

    def _half_curve(self, vds, j=1):
        """Polynomials in v = (gate voltage) - (transconductor j's input common mode) of one
        half's ID and gds at VDS, fitted to the table's VGS grid points within +- VGS_FIT_HALF
        (a PMOS input: its VSG falls as the gate rises); coefficients first, members last."""
        key = (_key(np.round(np.asarray(vds, dtype=float), 12)), j)
        if key not in self._fit:
            g = self.t.grid("triode", self.dev1, self.proc)
            vg = g.axes[g.names.index("vgs_v")]
            sign = 1.0 if self.dev1 == NMOS else -1.0
            v0 = np.broadcast_to(np.asarray(self.vgs_at(self.cm[j]), dtype=float), self.shape)
            shape = (VGS_FIT_DEGREE + 1,) + self.shape
            ci, cg = np.zeros(shape), np.zeros(shape)
            # members of one gate common mode share the fit's points
            for u in np.unique(v0):
                pts = np.array([float(v) for v in vg if abs(v - u) <= VGS_FIT_HALF + 1e-9])
                group = v0 == u
                if len(pts) < VGS_FIT_DEGREE + 1:
                    self._fail(group, lambda n: f"THD: {len(pts)} VGS grid points within {u:g} +- {VGS_FIT_HALF} V")
                x = sign * (pts - u)
                if self.scalar:
                    at = pts
                    pick = lambda a: a
                else:
                    at = pts.reshape(-1, 1)
                    pick = lambda a: a[group] if np.ndim(a) else a
                want = (len(pts),) + ((int(group.sum()),) if not self.scalar else ())
                fig = {}
                for f in ("id_a", "gds_s"):
                    val = self.t.lookup("triode", self.dev1, self.proc, f, self.temp, pick(self.l1), at,
                                        pick(np.asarray(vds, dtype=float)), w=pick(self.w1))
                    fig[f] = _polyfit(x, np.broadcast_to(val, want), VGS_FIT_DEGREE)
                if self.scalar:
                    ci, cg = fig["id_a"], fig["gds_s"]
                else:
                    ci[:, group], cg[:, group] = fig["id_a"], fig["gds_s"]
            self._fit[key] = (ci, cg)
        return self._fit[key]

    def tc_curve(self, vds, with_regulator=True, j=1, k=None):
        """The differential output current of transconductor j against its differential input
        vd: active units x (I(cm + vd/2) - I(cm - vd/2)), its sign that of an NMOS input (a PMOS
        half's current falls as its gate rises; its pair is wired crossed). With the regulator,
        each half's VDS moves by -(I - I0) Rx, Rx = 1/(gm(M2) A_reg): I = (I_s + gds Rx I0)/(1 +
        gds Rx). In a population, vd's last axis is the members' (or of length 1)."""
        self._depth += 1
        try:
            pi, pg = self._half_curve(vds, j)
            rx = 0.0
            if with_regulator:
                rx = 1.0 / (self.m2(vds, j)["gm"] * self.regulator(role_of(j))["gain"])
            na = self.active(k)[0]
        finally:
            self._depth -= 1
        sign = 1.0 if self.dev1 == NMOS else -1.0
        if self.P == 1:
            # plain floats: the integration calls the curve 16k times
            ci, cg = [np.asarray(a).item() for a in pi], [np.asarray(a).item() for a in pg]
            rx, na = np.asarray(rx, dtype=float).item(), np.asarray(na, dtype=float).item()
        else:
            ci, cg = list(pi), list(pg)
        i0 = ci[-1]          # the polynomial at 0

        def horner(c, v):
            r = 0.0
            for a in c:
                r = r * v + a
            return r

        def half(v):
            g = horner(cg, v)
            return (horner(ci, v) + g * rx * i0) / (1 + g * rx)

        def f(vd):
            return sign * na * (half(vd / 2.0) - half(-vd / 2.0))
        return f

    @_public
    def tc_thd(self, vds, k=None, curve=None):
        """THD (dB) of gm1 alone with the spec's whole swing at its input (its static curve,
        THD_STEPS points a period); the biquad's THD lies under it (thd)."""
        f1 = self.tc_curve(vds, j=1, k=k) if curve is None else curve
        th = np.arange(THD_STEPS) * 2 * math.pi / THD_STEPS
        if not self.scalar:
            th = th.reshape(-1, 1)
        return eq.thd_db(f1(self.d.spec.swing_vpp_diff / 2.0 * np.sin(th)))

    @_public
    def thd(self, vds, k=None):
        """THD (dB) at the spec's swing and 100 kHz: of gm1 with the whole swing at its input
        (static curve), and of the biquad, whose two node equations are integrated with the four
        transconductors' curves, each at its input common mode (RK4, THD_STEPS a period, the
        last of THD_PERIODS periods analysed). At low frequency gm4's curve in the loop undoes
        gm1's (damped on V1) or gm2's feedback undoes it (damped on V2), so the biquad's THD lies
        under one transconductor's."""
        amp = self.d.spec.swing_vpp_diff / 2.0
        f1, f2, f3, f4 = (self.tc_curve(vds, j=j, k=k) for j in (1, 2, 3, 4))
        static = self.tc_thd(vds, k, f1)
        c1, c2 = self.c1_total(vds, k), self.c2_total(vds, k)
        one = self.P == 1
        if one:
            # one member: the state as plain floats, as the curves give them
            c1, c2 = np.asarray(c1).item(), np.asarray(c2).item()
        h = 1.0 / (THD_FREQ * THD_STEPS)
        w = 2 * math.pi * THD_FREQ

        if self.v2:
            def deriv(t, y):
                v1, v2 = y
                vin = amp * math.sin(w * t)
                return np.array([(f1(vin) - f2(v2)) / c1, (f3(v1) - f4(v2)) / c2])
        else:
            def deriv(t, y):
                v1, v2 = y
                vin = amp * math.sin(w * t)
                return np.array([(f1(vin) - f3(v1) - f4(v2)) / c1, f2(v1) / c2])

        y = np.zeros(2) if one else np.zeros((2,) + self.shape)
        out = []
        t = 0.0
        for n in range(THD_PERIODS * THD_STEPS):
            if n >= (THD_PERIODS - 1) * THD_STEPS:
                out.append(y[1])
            k1 = deriv(t, y)
            k2 = deriv(t + h / 2, y + h / 2 * k1)
            k3 = deriv(t + h / 2, y + h / 2 * k2)
            k4 = deriv(t + h, y + h * k3)
            y = y + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            t += h
        out = np.array(out).reshape((-1,) + self.shape)
        return {"tc_db": static, "biquad_db": eq.thd_db(out),
                "gain_v2": 2 * np.abs(np.fft.rfft(out, axis=0)[1]) / len(out) / amp}

    # ------------------------------------------------------------ supply and area

    @_public
    def ifix(self, ictl):
        """The replica's ictl copy into the V1 load's diode (lpf_core's pin ifix): one load unit's
        share of V1's branch currents, 2 N / load_units of a unit half's current, n ictl."""
        p = self.d.params
        return 2 * self.n * p["m1_nf"] * ictl / p["load_units"]

    @_public
    def divider_current(self):
        """Current of the vcm_int divider from vcm: rref_top + rref_bottom rhigh units of rref_w x
        rref_l in series, at the kit's typical sheet resistance (its heads left out)."""
        p = self.d.params
        unit = eq.rhigh_ohm(p["rref_w"], p["rref_l"])
        return self.d.spec.vcm_v / ((p["rref_top"] + p["rref_bottom"]) * unit)

    @_public
    def supply(self, vds, ictl, k=None):
        """Supply current (A) by branch as drawn, reference currents included (design review R11,
        U1, U3, V4). parts: {name: A}; where: {name: core (lpf_core, from vdd), core_vcm (lpf_core,
        from the vcm pin), replica or bias (cells not in lpf_core)}. Parts not designed yet carry
        the sizing's estimates, marked (estimate). Idle units and their regulators draw nothing."""
        p = self.d.params
        na = self.active(k)[0]
        mr, orr = self.regulator("matched"), self.regulator("other")
        fix = self.ifix(ictl)
        tails = 2 * p["cmt_m"] * fix
        core = {
            "transconductor branches (4 x active units x 2 halves, M1 current; the loads carry it)":
                2 * na * sum(self.i_half(vds, j) for j in (1, 2, 3, 4)),
            f"regulators of gm1, gm2 ({self._count(k, 'matched')} {self.s.reg('matched')})":
                self.regulators(k, "matched") * mr["current"],
            f"regulators of gm3, gm4 ({self._count(k, 'other')} {self.s.reg('other')})":
                self.regulators(k, "other") * orr["current"],
            "V1 load's ifix diode (the ictl copy, 2 N n / load_units ictl)": fix,
            "CMFB tail diode (one load unit from ifix)": fix,
            "CMFB1 tails (2 x cmt_m x ifix)": tails,
            "CMFB2 tails (2 x cmt_m x ifix)": tails,
        }
        parts = dict(core)
        where = {name: "core" for name in core}
        rest = (
            ("vcm_int divider (from vcm, typical rhigh sheet)", self.divider_current(), "core_vcm"),
            ("replica dummy finger (ictl, a unit half's current over n)", ictl, "replica"),
            ("replica folded regulator (2 ireg)", 2 * p["ireg"], "replica"),
            ("replica amplifier (estimate)", p["irep"], "replica"),
            ("control reference ictl", ictl, "replica"),
            ("bias: vbp, vbn, vbcas references (3 ireg, estimate)", 3 * p["ireg"], "bias"),
        )
        for name, x, at in rest:
            parts[name] = x
            where[name] = at
        return {"total": sum(parts.values()), "parts": parts, "where": where}

    def _count(self, k, role):
        """The regulator count of a role as the supply's part names it (one count for a
        population, as its members share their range code's units)."""
        n = np.unique(np.asarray(self.regulators(k, role)))
        return int(n[0]) if len(n) == 1 else "/".join(str(int(x)) for x in n)

    @_public
    def area(self):
        """Drawn device and capacitor area of the block (m2), by part: M1 of 4 x N x 2 halves;
        the regulators (one a unit half or one a transconductor half); the load pairs; the MIM
        units of both sides at the largest range cap factor; M2 and the compensation caps."""
        p = self.d.params
        cmax = max(cf for _, cf in self.s.ranges)
        unit = p["cap_w"] * p["cap_l"]
        regs = sum(4 * (self.n if self.s.share(r) == "unit" else 1) * (self.regulator(r)["area_m2"] + p["cc_w"] * p["cc_l"])
                   for r in ROLES)
        parts = {
            "M1 (4 x N x 2)": 8 * self.n * self.w1 * self.l1,
            "M2 (4 x N x 2)": 8 * self.n * p["m2_w"] * p["m2_l"],
            "regulators": regs,
            "load pairs (estimate)": 2 * (p["load1_w"] * p["load1_l"] + p["load2_w"] * p["load2_l"]),
            "C1, C2 cap_cmim (both sides)": 2 * ((self.d.counts["c1_units"] + self.d.counts["c2_units"]) * cmax
                                                  + self.d.counts.get("c1_trim", 0) + self.d.counts.get("c2_trim", 0)) * unit,
        }
        return {"total": sum(parts.values()), "parts": parts}
