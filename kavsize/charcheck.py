"""Second opinions on the tables of kavsize char (build/char/), run after `make char`.

    python -m kavsize charcheck [--tables build/char] [--corners tt,ss,ff]

- Pelgrom against the kit's own mismatch parameters (sg13g2_moshv_mismatch.lib): the fitted A_VT
  of one device within KIT_TOL_VT of the kit's, and a pair's within KIT_TOL_VT of sqrt(2) times
  it (a missing sqrt(2) is 41% off, a factor of 2 is 100% off); the area term of beta within
  KIT_TOL_BETA; each geometry's sigma of dVT and of dbeta/beta within GEOMETRY_TOL of the kit's
  (kavsize.char.kit_sigma_pair, with the kit's dW and dL edge terms).
- Triode gm by hand: k = uCox*W/L from ID at two VGS points (VGS +- 0.15 V) at VDS = 50 mV,
  hand gm = k*VDS against the table's gm at VGS, within HAND_TOL. (From ID at two VDS points the
  square-law fit takes up the body factor n instead of k: see kavsize.gmcheck.)
- gds by hand: (ID(VDS + 10 mV) - ID(VDS - 10 mV))/20 mV against the table's gds, within HAND_TOL.
- Weak inversion: the largest gm/ID of each (L, VDS) curve, over points with ID/W of
  ID_W_FLOOR or more, lies between 1/(N_MAX*UT) and 1/UT (slope factor n from 1 to N_MAX). A
  wrong sign or a unit off by 1000 lies outside.
- Drain capacitance (Tables.drain_cap) of devices of another geometry than the char device
  (DRAIN_CASES) against an ngspice operating point: the total against cdd + cjd + cgdol within
  DRAIN_TOL, the junction against cjd within JUNCTION_TOL, and the AD and PD of drain_edges
  against those the kit's subcircuit hands to PSP.
Each check prints its worst case (the ratio furthest from 1, or the n furthest outside).
"""
import math
import os
import sys

import numpy as np

from . import char
from .tables import Tables, TableError

# Tolerances. KIT_TOL_VT and GEOMETRY_TOL were set before the tables were first compared with the
# kit; KIT_TOL_BETA and N_MAX after (the make char of 2026-12-23 gave A_VT 1.019 nmos, 1.028
# pmos; A_beta 0.947 nmos, 0.971 pmos; geometries 0.873 .. 1.064; n 1.30 .. 2.01).
KIT_TOL_VT = 0.10      # the fit pools 6 x 400 pairs: about 1.5% of sampling error (one sigma)
KIT_TOL_BETA = 0.15    # the three-term fit of beta scatters about 5% (one sigma) at 400 pairs
GEOMETRY_TOL = 0.20    # 400 pairs give a sigma about 3.5% off (one sigma) for one geometry
HAND_TOL = 0.05
N_MAX = 2.5
ID_W_FLOOR = 1e-9      # A/um: below it the drain junction's leakage is a part of ID
Q_OVER_K = 1.602176634e-19 / 1.380649e-23
DRAIN_TOL = 0.05
JUNCTION_TOL = 0.02
GEOMETRY_EXACT = 1e-6
VDD = 3.3
# (device, corner, temp C, W m, L m, fingers, |VGS| V, |VDS| V): a wide single-finger load and a
# two-finger nmos, neither of them the char device's shape
DRAIN_CASES = (("sg13_hv_pmos", "tt", 27.0, 435e-6, 20e-6, 1, 1.2, 1.65),
               ("sg13_hv_nmos", "ss", 125.0, 8e-6, 1e-6, 2, 1.2, 1.4))
DRAIN_VECTORS = ("cdd", "cjd", "cgdol", "ad", "pd")
RUN_DIR = "build/run/charcheck"


class CharCheckError(RuntimeError):
    pass


def ratio_ok(ratio, tol):
    """ratio within 1 +- tol (a NaN or a non-positive ratio fails)."""
    return bool(ratio > 0 and abs(ratio - 1.0) <= tol)


def _worst(items, badness):
    """items: [(key, value)] -> the (key, value) of the greatest badness(value) (the first of
    equals; a value that is not finite is the worst). An empty list is an error."""
    items = list(items)
    if not items:
        raise CharCheckError("nothing to judge")
    best = None
    for key, v in items:
        b = badness(v) if math.isfinite(v) else math.inf
        if best is None or b > best[0]:
            best = (b, key, v)
    return best[1], best[2]


def worst(items):
    """items: [(key, ratio)] -> the (key, ratio) furthest from 1."""
    return _worst(items, lambda r: abs(r - 1.0))


def pelgrom_vs_kit(fit, kit_dev):
    """[(name, ratio, tol)] of the fit (kavsize.char.fit_pelgrom) against one device's kit figures."""
    s2 = math.sqrt(2)
    return [("A_VT of one device", fit["avt_mv_um"] / kit_dev["avt_mv_um"], KIT_TOL_VT),
            ("A_VT of a pair / sqrt(2)", fit["avt_pair_mv_um"] / (s2 * kit_dev["avt_mv_um"]), KIT_TOL_VT),
            ("A_beta of one device", fit["abeta_pct_um"] / kit_dev["abeta_pct_um"], KIT_TOL_BETA),
            ("A_beta of a pair / sqrt(2)", fit["abeta_pair_pct_um"] / (s2 * kit_dev["abeta_pct_um"]), KIT_TOL_BETA)]


def geometry_vs_kit(rows, kit, device):
    """[(name, ratio)] of each geometry's sigma of dVT and of dbeta/beta against the kit's."""
    out = []
    for r in np.asarray(rows, dtype=float):
        kv, kb = char.kit_sigma_pair(kit, device, r[0], r[1])
        out.append((f"{r[0]:g}x{r[1]:g} um dVT", r[3] / kv))
        out.append((f"{r[0]:g}x{r[1]:g} um dbeta/beta", r[4] / kb))
    return out


def triode_hand(tables, device, corner, temp, l_um, vgs=1.65, vds=0.05, dv=0.15):
    """Table gm over the hand gm k*VDS, k = (ID(vgs + dv) - ID(vgs - dv))/(2 dv VDS)."""
    l = l_um * 1e-6
    i_hi = tables.lookup("triode", device, corner, "id_a", temp, l, vgs + dv, vds)
    i_lo = tables.lookup("triode", device, corner, "id_a", temp, l, vgs - dv, vds)
    k = (i_hi - i_lo) / (2 * dv * vds)
    hand = k * vds
    gm = tables.lookup("triode", device, corner, "gm_s", temp, l, vgs, vds)
    return gm / hand if hand > 0 else float("nan")


def gds_hand(tables, device, corner, temp, l_um, vgs=1.65, vds=0.5, dv=0.01):
    """Table gds over (ID(vds + dv) - ID(vds - dv))/(2 dv)."""
    l = l_um * 1e-6
    i_hi = tables.lookup("triode", device, corner, "id_a", temp, l, vgs, vds + dv)
    i_lo = tables.lookup("triode", device, corner, "id_a", temp, l, vgs, vds - dv)
    hand = (i_hi - i_lo) / (2 * dv)
    gds = tables.lookup("triode", device, corner, "gds_s", temp, l, vgs, vds)
    return gds / hand if hand > 0 else float("nan")


def slope_factors(rows, temp):
    """rows of a gm/ID table (kavsize.char.GMID_COLUMNS) -> [((l_um, vds_v), n)] at temp (C),
    n = 1/(UT * largest gm/ID) over the points with ID/W >= ID_W_FLOOR; a curve with no such point,
    or whose largest gm/ID is not positive, gives n = inf. No curve at temp is an error."""
    rows = np.asarray(rows, dtype=float)
    ut = (temp + 273.15) / Q_OVER_K
    sel = rows[np.abs(rows[:, 0] - temp) < 1e-9]
    if not len(sel):
        raise CharCheckError(f"no gm/ID curve at {temp:g} C")
    out = []
    for l in np.unique(sel[:, 1]):
        for vds in np.unique(sel[sel[:, 1] == l][:, 2]):
            c = sel[(sel[:, 1] == l) & (sel[:, 2] == vds) & (sel[:, 8] >= ID_W_FLOOR)]
            peak = float(np.max(c[:, 7])) if len(c) else 0.0
            out.append(((float(l), float(vds)), 1.0 / (ut * peak) if peak > 0 else math.inf))
    return out


def n_ok(n):
    return bool(1.0 <= n <= N_MAX)


def worst_n(items):
    """[(key, n)] -> the (key, n) furthest outside [1, N_MAX], or nearest to an end when all are in."""
    return _worst(items, lambda n: max(1.0 - n, n - N_MAX))


def drain_deck(case):
    """An operating point of one DRAIN_CASES device, drawn the right way up (the pmos's source
    and bulk at VDD), its op variables written to drain.raw."""
    device, corner, temp, w, l, ng, vgs, vds = case
    source = VDD if device == "sg13_hv_pmos" else 0.0
    sense = -1.0 if device == "sg13_hv_pmos" else 1.0
    bias = [f"Vs s 0 {source:g}", f"Vg g 0 {source + sense * vgs:g}", f"Vd d 0 {source + sense * vds:g}"]
    saves = " ".join(f"@n.x1.n{device}[{v}]" for v in DRAIN_VECTORS)
    lines = [f"* kavsize charcheck: drain capacitance of {device} {w * 1e6:g} um x {l * 1e6:g} um, "
             f"{ng} fingers, at model corner {corner}",
             f".lib cornerMOShv.lib mos_{corner}",
             f".temp {temp:g}"] + bias + [
             f"X1 d g s s {device} w={w * 1e6:g}u l={l * 1e6:g}u ng={ng}",
             f".save {saves}",
             ".control", "set filetype=ascii", "op", "write drain.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def drain_op(op, device):
    """The DRAIN_VECTORS of an operating point read by kavsize.char.read_raw_op (ngspice names a
    saved instance parameter v(...)); a missing one fails."""
    out = {}
    for v in DRAIN_VECTORS:
        key = f"@n.x1.n{device}[{v}]"
        for name in (key, f"v({key})"):
            if name in op:
                out[v] = op[name]
                break
        else:
            raise CharCheckError(f"no vector {key} in the drain capacitance run")
    return out


def drain_ratios(tables, case, op):
    """[(name, ratio, tol)] of one DRAIN_CASES device: Tables.drain_cap against the operating
    point's DRAIN_VECTORS (drain_op)."""
    device, corner, temp, w, l, ng, vgs, vds = case
    cap = tables.drain_cap(device, corner, temp, l, vgs, vds, w, ng=ng)
    area, sti, gate = char.drain_edges(w, ng)
    sim = op["cdd"] + op["cjd"] + op["cgdol"]
    return [("total against cdd + cjd + cgdol", cap["total"] / sim, DRAIN_TOL),
            ("junction against cjd", cap["junction"] / op["cjd"], JUNCTION_TOL),
            ("AD against the kit's", area / op["ad"], GEOMETRY_EXACT),
            ("PD against the kit's", (sti + gate) / op["pd"], GEOMETRY_EXACT)]


def drain_check(tables, run_dir=RUN_DIR, pdk_root=None, echo=print):
    """Each DRAIN_CASES device in an ngspice run of its own under run_dir; returns [(label,
    [(name, ratio, tol)])]."""
    out = []
    for case in DRAIN_CASES:
        device, corner, temp, w, l, ng, vgs, vds = case
        label = f"{device} {w * 1e6:g} um x {l * 1e6:g} um ng={ng} {corner} {temp:g} C |VDS| {vds:g} V"
        echo(f"charcheck: drain capacitance run: {label}")
        folder = os.path.join(run_dir, f"drain-{device}-{corner}")
        env = char.run_folder(folder, pdk_root)
        log = char.run_ngspice(folder, drain_deck(case), env)
        try:
            op = drain_op(char.read_raw_op(os.path.join(folder, "drain.raw")), device)
        except (char.CharError, CharCheckError) as e:
            raise CharCheckError(f"{e}; log: {log}")
        echo(f"charcheck: {label}: ngspice cdd {op['cdd'] * 1e15:.3f} fF, cjd {op['cjd'] * 1e15:.3f} fF, "
             f"cgdol {op['cgdol'] * 1e15:.3f} fF")
        out.append((label, drain_ratios(tables, case, op)))
    return out


def run(folder, corners, devices=char.DEVICES, pdk_root=None, run_dir=RUN_DIR):
    """All checks on the tables in folder; returns (ok, lines)."""
    tables = Tables(folder, kit=char.kit_version(pdk_root))
    kit = char.kit_mismatch(pdk_root)
    lines, ok = [], True

    def judge(label, items, tol):
        nonlocal ok
        key, r = worst(items)
        good = all(ratio_ok(x, tol) for _, x in items)
        ok = ok and good
        lines.append(f"charcheck: {label}: worst {key}: ratio {r:.4f} (allowed 1 +- {tol:g}): "
                     f"{'PASS' if good else 'FAIL'}")

    for dev in devices:
        for c in corners:
            fit = tables.pelgrom(dev, c)
            for name, r, tol in pelgrom_vs_kit(fit, kit[dev]):
                judge(f"{dev} {c} {name} against the kit", [(name, r)], tol)
            rows = tables.rows("pelgrom", dev, c)
            judge(f"{dev} {c} Pelgrom pairs by geometry against the kit", geometry_vs_kit(rows, kit, dev),
                  GEOMETRY_TOL)
            tri = [((t, l), triode_hand(tables, dev, c, t, l)) for t in char.TEMPS_C for l in char.L_UM]
            judge(f"{dev} {c} triode gm at VDS 50 mV against k*VDS by hand (every temp, L)",
                  [(f"{t:g} C, L {l:g} um", r) for (t, l), r in tri], HAND_TOL)
            gds = [((t, l), gds_hand(tables, dev, c, t, l)) for t in char.TEMPS_C for l in char.L_UM]
            judge(f"{dev} {c} triode gds at VDS 0.5 V against dID/dVDS by hand (every temp, L)",
                  [(f"{t:g} C, L {l:g} um", r) for (t, l), r in gds], HAND_TOL)
            grows = tables.rows("gmid", dev, c)
            ns = []
            for t in char.TEMPS_C:
                ns += [(f"{t:g} C, L {k[0]:g} um, VDS {k[1]:g} V", n) for k, n in slope_factors(grows, t)]
            key, n = worst_n(ns)
            good = all(n_ok(x) for _, x in ns)
            ok = ok and good
            lines.append(f"charcheck: {dev} {c} weak-inversion gm/ID: slope factor n from "
                         f"{min(x for _, x in ns):.3f} to {max(x for _, x in ns):.3f}, worst {key}: "
                         f"n {n:.3f} (allowed 1 .. {N_MAX:g}): {'PASS' if good else 'FAIL'}")

    # compare drain capacitance with ngspice
    for label, items in drain_check(tables, run_dir, pdk_root):
        for name, r, tol in items:
            judge(f"{label} drain capacitance", [(name, r)], tol)

    lines.append(f"charcheck: {'PASS' if ok else 'FAIL'}")
    return ok, lines


def main(args):
    try:
        corners = char.parse_list(args.corners, char.CORNERS, "corner")
        ok, lines = run(args.tables, corners)
    except (char.CharError, CharCheckError, TableError) as e:
        print(f"charcheck: FAIL: {e}")
        return 1
    print("\n".join(lines))
    return 0 if ok else 1
