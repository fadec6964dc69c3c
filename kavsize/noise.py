"""Output noise and dynamic range of the lpf biquad (the stretch row dynamic_range, figure
noise.dr_db, min 55 dB), over the device tables of kavsize char.

    r = lpf_noise(model, vds, k=None)     # model: kavsize.model.Model at one corner
    r["vn_rms_v"], r["dr_db"], r["terms"]

Node equations: those of Model.thd's deriv, linear, with a noise current on each node. V1 and V2
are differential voltages, C1 and C2 the capacitance a side, gm_j the differential gm. Damped on
V2 (the structure's damping v2): s C1 V1 = gm1 Vin - gm2 V2 + i1, s C2 V2 = gm3 V1 - gm4 V2 + i2,
so V2 = (gm3 i1 + s C1 i2)/D, D = s^2 C1 C2 + s gm4 C1 + gm2 gm3; node 1 takes gm1, gm2 and the
V1 load, node 2 gm3, gm4 and the V2 load (noise_gains gives both forms). Damped on V1:
    s C1 V1 = gm1 Vin - gm3 V1 - gm4 V2 + i1
    s C2 V2 = gm2 V1 + i2
    gm_j = model.gm_tc(vds, j, k), C1 = model.c1_total(vds, k), C2 = model.c2_total(vds, k).
With Vin = 0 (the input is a source, shorted for noise), D(s) = s^2 C1 C2 + s gm3 C2 + gm2 gm4:
    V2 = (gm2 i1 + (s C1 + gm3) i2) / D
gm1 does not enter the output noise.

Mapping of a side's current onto these equations: a half's current into its own node, say
i1p into V1p and i1n into V1n, gives s C1 (V1p - V1n) = ... + (i1p - i1n). So i1 = i1p - i1n, and
its PSD is the sum of the two sides' PSDs (independent sources): twice one side's for a symmetric
pair. The deck tests/cases/biquad_noise.spice (a fully differential G-element biquad with C a
side) checks this factor (tests/test_noise_deck.py).

Integral of |H(j 2 pi f)|^2 over f from 0 to infinity, closed form (two-sided table integral
of a second-order rational function, halved): for H = (b1 s + b0)/(a2 s^2 + a1 s + a0),
    int_0^inf |H|^2 df = (b1^2 a0 + b0^2 a2) / (4 a0 a1 a2)
    node 1 (b1 = 0, b0 = gm2):   G1 = gm2 / (4 gm3 gm4 C2)
    node 2 (b1 = C1, b0 = gm3):  G2 = (C1 gm2 gm4 + gm3^2 C2) / (4 gm2 gm3 gm4 C2^2)
    vn_rms^2 = S1 G1 + S2 G2   (S1, S2: node PSDs in A^2/Hz)
The integral runs over 0..infinity: the biquad's whole noise bandwidth. The bench contract of the
lpf specification prints the noise "in the band"; the whole-band noise is not less, so this
dr_db is not more than an in-band one.

Sources (one side each; the node PSD is the two sides' sum, see above):
- node 1: the output noise of gm1, gm3, gm4 and the V1 load device; node 2: gm2 and the V2 load.
- A transconductor half's output current noise, per active unit:
    M1 channel thermal noise 4kT gamma(eta) g_d0, long-channel triode:
      gamma(eta) = (1 - eta + eta^2/3) / (1 - eta/2), eta = VDS/Vov, Vov = model.vov(vds, j);
      eta above 1 (VDS past Vov) is taken as 1: gamma 2/3, the saturated long-channel value.
      g_d0 = M1's gds at the triode table's first VDS grid point (0 V in the tables of kavsize
      char; the point used is returned as g_d0_vds_v).
    plus the regulator's input-referred noise voltage at X times M1's gds at VDS:
      S_vreg = 2 * 4kT (2/3) / gm3 * (1 + gm6/gm3 + gm10/gm3)  (V^2/Hz), gm3, gm6, gm10 of
      model.regulator() (the pair M3/M4, the fold sinks M6/M7, the mirror M10/M11; the cascodes
      M8/M9 left out). The fast loop only: the slow path of a two-path regulator lies behind a
      low-pass and is left out at signal frequencies.
      S = gds(M1 at VDS)^2 S_vreg.
  Active units model.active(k)[0] = na: M1 channel noise na times (powers add); regulator noise
  na times with one regulator a unit half (sharing unit, powers add), na^2 times with one regulator
  a transconductor half (sharing half: one noise voltage moves the na units' X node together).
  Cascode M2 noise left out (the regulator loop holds X, and M1's current, the output current,
  moves only with X). Flicker noise left out.
- A load device (one a side): 4kT (2/3) gm, gm of model.load(node, vds, k)["bias"].
- T = model.temp + 273.15 K.

Dynamic range: dr_db = 20 log10(Vsig_rms / vn_rms), Vsig_rms = swing_vpp_diff / (2 sqrt 2) of the
specification (model.d.spec).
"""
import math
import numbers

import numpy as np

from .structure import ROLES, role_of

BOLTZMANN = 1.380649e-23   # J/K (SI, exact)
KELVIN = 273.15            # K at 0 C


class NoiseError(ValueError):
    """members: in a population, a boolean array of the members that fail (the message words the
    first of them); None for plain numbers."""

    def __init__(self, message, members=None):
        super().__init__(message)
        self.members = members


def _members(name, v, good, words):
    """v (a plain number, or an array over a population's members) where good holds for every
    element; else NoiseError naming the first bad element and the failing members."""
    if isinstance(v, np.ndarray) and v.ndim:
        if v.dtype.kind not in "fiu":
            raise NoiseError(f"{name} is not an array of numbers")
        ok = good(v.astype(float))
        if not ok.all():
            members = (~ok).reshape(-1, v.shape[-1]).any(axis=0)
            raise NoiseError(f"{name} = {v[~ok].flat[0]!r} {words}", members)
        return v.astype(float)
    if isinstance(v, np.ndarray):
        v = v.item()
    if isinstance(v, bool) or not isinstance(v, numbers.Real) or not good(np.float64(v)):
        raise NoiseError(f"{name} = {v!r} {words}")
    return float(v)


def _positive(name, v):
    return _members(name, v, lambda x: np.isfinite(x) & (x > 0), "is not a positive finite number")


def _nonnegative(name, v):
    return _members(name, v, lambda x: np.isfinite(x) & (x >= 0), "is not a finite number >= 0")


def gamma_triode(eta):
    """Channel thermal-noise factor of a long-channel MOSFET in triode: S_id = 4kT gamma g_d0,
    gamma = (1 - eta + eta^2/3)/(1 - eta/2), eta = VDS/Vov in [0, 1]. 1 at VDS = 0 (the channel
    a resistor of conductance g_d0), 2/3 at eta = 1 (saturation)."""
    eta = _nonnegative("eta", eta)
    if np.any(eta > 1.0):
        raise NoiseError(f"eta = {np.max(eta)} is above 1: the device is not in triode")
    return (1.0 - eta + eta * eta / 3.0) / (1.0 - eta / 2.0)


def second_order_integral(b1, b0, a2, a1, a0):
    """int_0^inf |H(j 2 pi f)|^2 df for H(s) = (b1 s + b0)/(a2 s^2 + a1 s + a0), a stable H
    (a2, a1, a0 > 0): (b1^2 a0 + b0^2 a2) / (4 a0 a1 a2)."""
    a2, a1, a0 = (_positive(n, v) for n, v in (("a2", a2), ("a1", a1), ("a0", a0)))
    return (b1 * b1 * a0 + b0 * b0 * a2) / (4.0 * a0 * a1 * a2)


def noise_gains(gm2, gm3, gm4, c1, c2, damping="v1"):
    """(G1, G2): int_0^inf |V2/i|^2 df for a noise current i into node 1 and into node 2
    (V^2 per A^2/Hz).
    Damped on V1: G1 = gm2/(4 gm3 gm4 C2); G2 = (C1 gm2 gm4 + gm3^2 C2)/(4 gm2 gm3 gm4 C2^2).
    Damped on V2 (s C1 V1 = -gm2 V2 + i1, s C2 V2 = gm3 V1 - gm4 V2 + i2, so V2 = (gm3 i1 +
    s C1 i2)/D, D = s^2 C1 C2 + s gm4 C1 + gm2 gm3): G1 = gm3/(4 gm2 gm4 C1); G2 = 1/(4 gm4 C2)."""
    gm2, gm3, gm4, c1, c2 = (_positive(n, v) for n, v in
                             (("gm2", gm2), ("gm3", gm3), ("gm4", gm4), ("c1", c1), ("c2", c2)))
    if damping == "v1":
        a2, a1, a0 = c1 * c2, gm3 * c2, gm2 * gm4
        return second_order_integral(0.0, gm2, a2, a1, a0), second_order_integral(c1, gm3, a2, a1, a0)
    if damping == "v2":
        a2, a1, a0 = c1 * c2, gm4 * c1, gm2 * gm3
        return second_order_integral(0.0, gm3, a2, a1, a0), second_order_integral(c1, 0.0, a2, a1, a0)
    raise NoiseError(f"damping {damping!r} is not v1 or v2")


def vn_rms_from_psd(gm1, gm2, gm3, gm4, c1, c2, s1, s2, damping="v1"):
    """Differential output noise at V2, rms over 0..infinity (V), of the biquad with node noise
    PSDs s1 (node 1) and s2 (node 2) in A^2/Hz, each the sum of its two sides' PSDs:
    sqrt(s1 G1 + s2 G2) (noise_gains of the damping). gm1 is checked and does not enter."""
    _positive("gm1", gm1)
    s1, s2 = _nonnegative("s1", s1), _nonnegative("s2", s2)
    g1, g2 = noise_gains(gm2, gm3, gm4, c1, c2, damping)
    return np.sqrt(s1 * g1 + s2 * g2)


def largest_term(terms):
    """Name of the largest term of {name: value}; of equal ones the first by name, whatever the
    dict's order. Values that are arrays over a population give an array of names."""
    if not terms:
        raise NoiseError("no terms")
    names = sorted(terms)
    if not any(np.ndim(terms[n]) for n in names):
        return max(names, key=lambda n: terms[n])
    pick = np.argmax(np.array(np.broadcast_arrays(*(terms[n] for n in names))), axis=0)
    return np.array(names, dtype=object)[pick]


def _check_vds(vds):
    if isinstance(vds, np.ndarray) and vds.ndim:
        return _members("vds", vds, lambda x: np.isfinite(x) & (x > 0), "V is not a positive finite VDS")
    if vds is None or isinstance(vds, bool) or not isinstance(vds, numbers.Real):
        raise NoiseError(f"vds = {vds!r} is not a number")
    if not math.isfinite(vds) or not vds > 0:
        raise NoiseError(f"vds = {vds!r} V is not a positive finite VDS")
    return float(vds)


def _check_code(k, nr):
    """k: None, a range index or an array of them (one a member), each in 0 .. nr - 1."""
    if k is None:
        return
    if isinstance(k, np.ndarray) and k.ndim:
        if k.dtype.kind not in "iu" or not np.all((k >= 0) & (k < nr)):
            raise NoiseError(f"range codes k: the structure has codes 0 .. {nr - 1}")
        return
    if isinstance(k, bool) or not isinstance(k, numbers.Integral) or not 0 <= k < nr:
        raise NoiseError(f"range code k = {k!r}: the structure has codes 0 .. {nr - 1}")


def lpf_noise(model, vds, k=None):
    """Output noise and dynamic range of the biquad at VDS = vds (V) in range code k (default:
    the top range), by the model of this module's docstring. Returns:
      vn_rms_v: differential output noise at V2, rms over 0..infinity (V)
      vsig_rms_v: swing_vpp_diff / (2 sqrt 2) (V); dr_db: 20 log10(vsig_rms_v / vn_rms_v)
      terms: {source: its vn_rms (V)}, the squares add to vn_rms_v^2; largest: the largest term
      s1_a2_hz, s2_a2_hz: node PSDs (both sides); g1, g2: noise_gains; temp_k
      devices: {j: eta, gamma, g_d0, gds at VDS}; g_d0_vds_v; s_vreg_v2_hz; gm, c1, c2."""
    vds = _check_vds(vds)
    _check_code(k, len(model.s.ranges))
    t_k = _positive("temperature (K)", model.temp + KELVIN)
    kt4 = 4.0 * BOLTZMANN * t_k
    na = model.active(k)[0]
    damping = model.s.damping

    grid = model.t.grid("triode", model.dev1, model.proc)
    v0 = float(grid.axes[grid.names.index("vds_v")][0])

    s_vreg, n_reg = {}, {}
    for role in ROLES:
        reg = model.regulator(role)
        gm3r, gm6, gm10 = reg["m3"]["gm"], reg["m6"]["gm"], reg["m10"]["gm"]
        _positive("gm of M3", gm3r)
        s_vreg[role] = 2.0 * kt4 * (2.0 / 3.0) / gm3r * (1.0 + gm6 / gm3r + gm10 / gm3r)
        n_reg[role] = na if model.s.share(role) == "unit" else na * na

    gm = {j: _positive(f"gm{j}", model.gm_tc(vds, j, k)) for j in (1, 2, 3, 4)}
    c1 = _positive("C1", model.c1_total(vds, k))
    c2 = _positive("C2", model.c2_total(vds, k))
    g1, g2 = noise_gains(gm[2], gm[3], gm[4], c1, c2, damping)
    gain = {1: g1, 2: g2}

    devices = {}
    psd = {}          # source: (node, PSD of the node current, both sides, A^2/Hz)
    for j in (1, 2, 3, 4):
        if damping == "v2":
            node = 1 if j in (1, 2) else 2
        else:
            node = 2 if j == 2 else 1
        role = role_of(j)
        vov = _positive(f"Vov of gm{j}", model.vov(vds, j))
        eta = np.minimum(vds / vov, 1.0)
        gam = gamma_triode(eta)
        gd0 = _positive(f"g_d0 of gm{j}", model.m1("gds_s", v0, j=j))
        gds = _nonnegative(f"gds of gm{j}", model.m1("gds_s", vds, j=j))
        devices[j] = {"eta": eta, "gamma": gam, "g_d0": gd0, "gds": gds, "vov": vov}
        psd[f"gm{j} M1 channel"] = (node, 2.0 * na * kt4 * gam * gd0)
        psd[f"gm{j} regulator"] = (node, 2.0 * n_reg[role] * gds * gds * s_vreg[role])
    for node in (1, 2):
        gml = _positive(f"gm of the V{node} load", model.load(node, vds, k)["bias"]["gm"])
        psd[f"V{node} load"] = (node, 2.0 * kt4 * (2.0 / 3.0) * gml)

    terms = {name: np.sqrt(s * gain[node]) for name, (node, s) in psd.items()}
    s1 = sum(s for node, s in psd.values() if node == 1)
    s2 = sum(s for node, s in psd.values() if node == 2)
    vn = vn_rms_from_psd(gm[1], gm[2], gm[3], gm[4], c1, c2, s1, s2, damping)
    vsig = _positive("swing_vpp_diff", model.d.spec.swing_vpp_diff) / (2.0 * math.sqrt(2.0))
    largest = largest_term(terms)
    return {"vn_rms_v": vn, "vsig_rms_v": vsig, "dr_db": 20.0 * np.log10(vsig / vn),
            "terms": terms, "largest": largest, "s1_a2_hz": s1, "s2_a2_hz": s2, "g1": g1, "g2": g2,
            "temp_k": t_k, "devices": devices, "g_d0_vds_v": v0, "s_vreg_v2_hz": s_vreg["matched"],
            "gm": gm, "c1": c1, "c2": c2}
