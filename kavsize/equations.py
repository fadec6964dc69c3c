"""The sizing model's equations as code, each with the thesis equation it comes from.

Thesis: "Tuning High Frequency gm-C Filters Based on Short Channel MOSFETs" (Queen's University,
1997). Section and equation numbers are the thesis's. SI units throughout (A, V, S, F, Hz, m).

The triode gm (eq. 3.1) is the model of every transconductor here. The saturated short-channel
limit (eq. 2.1) is printed beside the triode span and never used as a triode gm.
"""
import math

import numpy as np

# cap_cmim of the kit (libs.tech/ngspice/models: cornerCAP.lib, cap_typ, and capacitors_mod.lib,
# model cmim_core): CJ = cap_carea = 1.5 fF/um2 on the area, CJSW = 40 aF/um on the perimeter;
# the corner libraries scale the area term by 0.9 (bcs) and 1.1 (wcs). tests/test_equations.py
# reads both numbers from the kit's files.
CMIM_F_PER_M2 = 1.5e-15 / 1e-12
CMIM_F_PER_M = 40e-18 / 1e-6
# rhigh: the kit's typical sheet resistance (ohm/sq) and its width loss (m)
RHIGH_SHEET_OHM = 1360.0
RHIGH_DW = 0.04e-6

# Saturation velocity of electrons in silicon, the textbook 1e5 m/s (thesis section 2.2 names
# vsat without a number). Only the reported short-channel limit uses it.
VSAT_M_PER_S = 1.0e5


def _positive(name, v):
    """ValueError unless v (a number, or every element of an array) is positive."""
    if not np.all(np.asarray(v) > 0):
        raise ValueError(f"{name} = {v} is not positive")


def triode_gm(ucox, w, l, vds):
    """Gate transconductance of a MOSFET in triode at drain-source voltage vds (thesis eq. 3.1,
    section 3.2): gm = uCox (W/L) VDS. Linear in VDS: the tuning law of the transconductor."""
    return ucox * (w / l) * vds


def triode_current(ucox, w, l, vov, vds):
    """Drain current in triode (long channel, thesis Table 2): ID = uCox (W/L) (Vov - VDS/2) VDS,
    Vov = VGS - VT. Its derivative in VGS is triode_gm; in VDS it is uCox (W/L)(Vov - VDS)."""
    return ucox * (w / l) * (vov - vds / 2.0) * vds


def saturated_gm_limit(cox, w, vsat=VSAT_M_PER_S):
    """The short-channel saturated limit (thesis eq. 2.1, section 2.2): ID = vsat Cox W (VGS - VT -
    Vdsat), so gm = vsat Cox W, independent of L and of the bias. Reported beside the triode span
    as the ceiling a saturated device of that width would give; never the model of a triode gm."""
    return vsat * cox * w


def first_order_fc(gm, c):
    """-3 dB corner of a first-order gm-C low-pass (thesis eq. 3.6, section 3.5): gm / (2 pi C)."""
    return gm / (2.0 * math.pi * c)


def f3db_over_f0(q):
    """-3 dB frequency of a second-order low-pass over its natural frequency f0, for quality
    factor q: |H(jw)|^2 = 1/2 |H(0)|^2 solved for w. Equals 1 at q = 1/sqrt(2)."""
    _positive("q", q)
    a = 1.0 - 1.0 / (2.0 * q * q)
    return np.sqrt(a + np.sqrt(a * a + 1.0))


def biquad_lowpass(gm1, gm2, gm3, gm4, c1, c2):
    """The two-integrator biquad of four transconductors and two grounded capacitors (thesis eqs.
    2.10 and 2.11, section 2.7; architecture, section 2):
        node V1: s C1 V1 = gm1 Vin - gm3 V1 - gm4 V2;  node V2: s C2 V2 = gm2 V1
        H(s) = V2/Vin = gm1 gm2 / (s^2 C1 C2 + s gm3 C2 + gm2 gm4)
    Returns h0 = gm1/gm4, f0 = sqrt(gm2 gm4 / (C1 C2)) / 2 pi, q = sqrt(gm2 gm4 C1 C2) / (gm3 C2)
    and the -3 dB frequency. With equal gm: w0 = gm / sqrt(C1 C2), Q = sqrt(C1/C2)."""
    for name, v in (("gm1", gm1), ("gm2", gm2), ("gm3", gm3), ("gm4", gm4), ("c1", c1), ("c2", c2)):
        _positive(name, v)
    w0 = np.sqrt(gm2 * gm4 / (c1 * c2))
    q = np.sqrt(gm2 * gm4 * c1 * c2) / (gm3 * c2)
    f0 = w0 / (2.0 * math.pi)
    return {"h0": gm1 / gm4, "f0_hz": f0, "q": q, "f3db_hz": f0 * f3db_over_f0(q)}


def biquad_lowpass_v2(gm1, gm2, gm3, gm4, c1, c2):
    """The two-integrator biquad damped on its output node V2 (architecture, section 2): gm1
    drives V1 from the input, gm2 feeds V2 back into V1 (crossed), gm3 drives V2 from V1, and gm4
    damps V2 (its input and output both on V2):
        node V1: s C1 V1 = gm1 Vin - gm2 V2;  node V2: s C2 V2 = gm3 V1 - gm4 V2
        H(s) = V2/Vin = gm1 gm3 / (s^2 C1 C2 + s gm4 C1 + gm2 gm3)
    Returns h0 = gm1/gm2, f0 = sqrt(gm2 gm3 / (C1 C2)) / 2 pi, q = sqrt(gm2 gm3 C1 C2) / (gm4 C1)
    and the -3 dB frequency. With equal gm: w0 = gm / sqrt(C1 C2), Q = sqrt(C2/C1), so Q 0.707
    needs C1 = 2 C2."""
    for name, v in (("gm1", gm1), ("gm2", gm2), ("gm3", gm3), ("gm4", gm4), ("c1", c1), ("c2", c2)):
        _positive(name, v)
    w0 = np.sqrt(gm2 * gm3 / (c1 * c2))
    q = np.sqrt(gm2 * gm3 * c1 * c2) / (gm4 * c1)
    f0 = w0 / (2.0 * math.pi)
    return {"h0": gm1 / gm2, "f0_hz": f0, "q": q, "f3db_hz": f0 * f3db_over_f0(q)}


def dc_gain_v2_with_output_conductance(gm1, gm2, gm3, gm4, go1, go2):
    """DC gain of the biquad damped on V2 with the output conductances go1 (on V1) and go2 (on
    V2): gm1 gm3 / (gm2 gm3 + go1 (gm4 + go2)). With go1 = 0 it is gm1/gm2 whatever go2 is."""
    return gm1 * gm3 / (gm2 * gm3 + go1 * (gm4 + go2))


def dc_weights_v2(gm1, gm3, go1):
    """Input-referred weights (V/A) of a DC error current on V1 and on V2 of the biquad damped on
    V2, from its node equations with go1 on V1: Vin_eq = (e1 + (go1/gm3) e2)/gm1. V1 integrates
    without loss, so an error on V2 (gm3, gm4, V2's loads) reaches the input only through go1:
    its weight is 1/(gm3 r1) of V1's. A transconductor's offset vos gives gm vos on its output
    node. Returns {"v1": 1/gm1, "v2": go1/(gm3 gm1)}."""
    for name, v in (("gm1", gm1), ("gm3", gm3)):
        _positive(name, v)
    if not np.all(np.asarray(go1) >= 0):
        raise ValueError(f"go1 = {go1} is negative")
    return {"v1": 1.0 / gm1, "v2": go1 / (gm3 * gm1)}


def dc_gain_with_output_conductance(gm1, gm2, gm3, gm4, go1, go2):
    """DC gain of the biquad with the output conductances go1 (all on V1) and go2 (on V2):
    gm1 gm2 / ((gm3 + go1) go2 + gm2 gm4). With go = 0 it is gm1/gm4."""
    return gm1 * gm2 / ((gm3 + go1) * go2 + gm2 * gm4)


def q_with_excess_phase(q, phases):
    """Q of the V2-damped biquad when its loop transconductors gm2 and gm3 lag by the given phases
    (rad) at f0: their product gm2 gm3 (1 - j(phi2 + phi3)) adds a negative conductance
    w0 C2 (phi2 + phi3) beside gm4 on V2, so 1/Q falls by phi2 + phi3 (first order in the phases).
    A sum that reaches 1/q is an unstable biquad and raises ValueError."""
    if not q > 0:
        raise ValueError(f"q = {q} is not positive")
    inverse = 1.0 / q - sum(phases)
    if not inverse > 0:
        raise ValueError(f"excess phase {sum(phases):.4g} rad reaches 1/Q = {1.0 / q:.4g}: no stable biquad")
    return 1.0 / inverse


def biquad_f3db_dropped_unit(c1_total, c2_total, c_unit, node, damping="v2"):
    """Relative shift of the -3 dB frequency when one cap unit of c_unit is lost from node
    "c1" or "c2", equal gm, in the biquad damped on V2 (biquad_lowpass_v2) or on V1
    (biquad_lowpass). Damped on V2, Q = sqrt(C2/C1): a C1 unit lost raises w0 and Q by half its
    share each, so the corner rises by about c_unit/C1; a C2 unit lost raises w0 as it lowers
    Q, and the corner barely moves (design review, third section, T4)."""
    if node not in ("c1", "c2"):
        raise ValueError(f"node {node!r} is not c1 or c2")
    bq = {"v2": biquad_lowpass_v2, "v1": biquad_lowpass}.get(damping)
    if bq is None:
        raise ValueError(f"damping {damping!r} is not v1 or v2")
    g = 1.0
    a = bq(g, g, g, g, c1_total, c2_total)["f3db_hz"]
    c1, c2 = (c1_total - c_unit, c2_total) if node == "c1" else (c1_total, c2_total - c_unit)
    return bq(g, g, g, g, c1, c2)["f3db_hz"] / a - 1.0


def two_pole_closed_loop_bw(f_unity, f_pole2):
    """-3 dB bandwidth (Hz) of a unity-feedback loop with loop gain f_unity/(j f) (1 + j f/f_pole2)
    (an integrator and a second pole): the closed loop is a second-order low-pass with
    fn = sqrt(f_unity f_pole2) and zeta = sqrt(f_pole2 / f_unity) / 2."""
    if not (np.all(np.asarray(f_unity) > 0) and np.all(np.asarray(f_pole2) > 0)):
        raise ValueError("f_unity and f_pole2 must be positive")
    fn = np.sqrt(f_unity * f_pole2)
    zeta = np.sqrt(f_pole2 / f_unity) / 2.0
    a = 1.0 - 2.0 * zeta * zeta
    return fn * np.sqrt(a + np.sqrt(a * a + 1.0))


def mim_cap(w, l, factor=1.0):
    """Capacitance of one cap_cmim of w x l (m): area term times the corner's factor, plus the
    perimeter term (the kit scales only cap_carea by corner)."""
    return factor * CMIM_F_PER_M2 * w * l + CMIM_F_PER_M * 2.0 * (w + l)


def rhigh_ohm(w, l, sheet=RHIGH_SHEET_OHM):
    """Resistance of one rhigh of w x l (m), the body alone: sheet * l / (w - RHIGH_DW); the kit's
    typical sheet, its heads and contacts left out."""
    return sheet * l / (w - RHIGH_DW)


def g_factor(vov, vds):
    """The factor by which the regulator's error dVDS enters the input-referred offset (design
    review R2): G = (Vov - VDS)/VDS = gds/gm of the triode device (dID/dVDS over dID/dVGS)."""
    return (vov - vds) / vds


def offset_terms_half(sigma_vt, sigma_beta, vov_eff, g, sigma_vds, sigma_iload_rel, load_weight=1.0):
    """Input-referred offset terms of one transconductor half, each a sigma in V (design review
    R2; architecture, section 2, "The sizing model"):
      vt:    dVT of the triode input device
      vds:   G dVDS, the regulator's error times G = (Vov - VDS)/VDS
      beta:  (dbeta/beta) (Vov - VDS/2): the current factor's mismatch, with
             Vov - VDS/2 = ID/gm (vov_eff)
      load:  (dI_load/I) times the load's DC current over gm = load_weight (Vov - VDS/2)
    Returned as a dict of sigmas; they add in power."""
    return {"vt": sigma_vt, "vds": g * sigma_vds, "beta": sigma_beta * vov_eff,
            "load": sigma_iload_rel * load_weight * vov_eff}


def rss(values):
    """Root of the sum of squares (elementwise over arrays)."""
    return np.sqrt(sum(v * v for v in values))


def harmonics(samples):
    """Amplitudes of harmonics 1, 2, ... of one period of a waveform sampled at n equal steps (a
    DFT, no window: the period is whole); the mean is left out. Samples of several waveforms
    (n, ...) give the harmonics of each along the first axis."""
    x = np.asarray(samples, dtype=float)
    n = len(x)
    if n < 8:
        raise ValueError(f"{n} samples: too few for harmonics")
    return 2.0 * np.abs(np.fft.rfft(x, axis=0))[1:n // 2] / n


def thd_db(samples):
    """THD in dB of one period of a waveform: harmonics 2 up over the fundamental (a float; of
    each waveform, an array, for samples (n, ...))."""
    h = harmonics(samples)
    if not np.all(h[0] > 0):
        raise ValueError("no fundamental")
    db = 20.0 * np.log10(np.sqrt(np.sum(h[1:] ** 2, axis=0)) / h[0])
    return float(db) if np.ndim(db) == 0 else db


def biquad_v2_lagged(f, g, c1, c2, taus):
    """H(j 2 pi f) of the V2-damped biquad with each transconductor j a one pole of time constant
    taus[j - 1] (g: gm1..gm4): gm1(s) gm3(s) / (s^2 C1 C2 + s C1 gm4(s) + gm2(s) gm3(s))."""
    s = 2j * math.pi * f
    a1, a2, a3, a4 = (x / (1 + s * t) for x, t in zip(g, taus))
    return a1 * a3 / (s * s * c1 * c2 + s * c1 * a4 + a2 * a3)


def f90_lagged(g, c1, c2, taus, steps=80):
    """The frequency where the phase of biquad_v2_lagged passes -90 deg (Hz), by bisection between
    a fifth and five times w0/(2 pi) (fixed steps)."""
    f0 = math.sqrt(g[1] * g[2] / (c1 * c2)) / (2 * math.pi)
    lo, hi = f0 / 5, f0 * 5
    for _ in range(steps):
        mid = math.sqrt(lo * hi)
        h = biquad_v2_lagged(mid, g, c1, c2, taus)
        if math.atan2(h.imag, h.real) > -math.pi / 2:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def node_reading(g, c1, c2, taus, probe):
    """(C1, C2) as the core_ac bench reads them: probe added to one node at a time, each node's
    C = probe / ((f90 / f90')^2 - 1), on the lagged biquad (g: gm1..gm4, taus their time
    constants). With no lag, C1 and C2 themselves."""
    base = f90_lagged(g, c1, c2, taus)
    read1 = probe / ((base / f90_lagged(g, c1 + probe, c2, taus)) ** 2 - 1)
    read2 = probe / ((base / f90_lagged(g, c1, c2 + probe, taus)) ** 2 - 1)
    return read1, read2
