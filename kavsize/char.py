"""kavsize char: device tables of the 3.3 V devices from batch ngspice (architecture, section 3).

    kavsize char --dev sg13_hv_nmos,sg13_hv_pmos --corners tt,ss,ff [-j N] [--seed 7]

Per model corner one ngspice process for the tables and one a device for the Pelgrom pairs, each
loading its corner library once:
- tables: `.lib cornerMOShv.lib mos_<corner>`; one device of each kind (W = W_UM, bulk on
  source); the channel length swept with alterparam/reset and the temperature with `option temp`
  inside the process; at each (temperature, L) two nested DC sweeps:
  - gm/ID: VGS 0 to 3.3 V at VDS 0.1 to 3.3 V: ID, gm, gds, gm/ID, ID/W, cgg, cdd, and the
    drain's junction (bottom, STI edge, gate edge) and gate overlap over their own lengths
    (drain_edges), the junction at a reverse bias of VDS;
  - triode: VDS 0 to 1 V at VGS 0.6 to 3.3 V: ID, gm (dID/dVGS), gds (dID/dVDS), cgg, cdd.
  gm, gds, cgg (gate) and cdd (drain capacitance) are the device's own operating-point values
  (PSP), ID the drain terminal current.
  The PMOS is driven mirrored (gate and drain at minus the sweep voltages, source and bulk at 0),
  so its tables are in magnitudes |VGS|, |VDS|, |ID|, like the NMOS's.
- pelgrom, one run a device: `.lib cornerMOShv.lib mos_<corner>_mismatch`, `.option
  seed=SEED`; PAIRS identical pairs of each geometry of PELGROM_GEOMETRIES, all in one netlist,
  solved at two operating points with the same drawn devices: saturation at low overdrive
  (PELGROM_SAT, large gm/I) and triode at the input common mode (PELGROM_TRIODE, gm/I near
  1/Vov). Per pair, with r = (Ia - Ib)/I at each point and g = gm/I of a nominal device
  (mm_ok=0) of that geometry:
      dI/I = -g*dVT + dbeta/beta   at both points, so
      dVT = -(r_sat - r_tri)/(g_sat - g_tri),   dbeta/beta = r_tri + g_tri*dVT.
  Sigma over the pairs, by geometry, is written; the fit (fit_pelgrom) gives A_VT, A_beta and
  the edge terms of beta, of a pair and of one device (a pair's / sqrt(2)).

Each run has a folder of its own (build/run/char/<corner>-tables/ and <corner>-pelgrom-<device>/:
deck, .spiceinit, log, data) and one thread (num_threads 1); runs go side by side up to -j.
Tables are parsed and checked against their grid in full, then written to the output folder
(build/char/) under temporary names and renamed only when every run has passed; a failed run
stops with the path of its log and leaves nothing in the output folder.
"""
import concurrent.futures
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

from .gmcheck import CheckError, ngspice_dir

CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
TEMPS_C = (-40.0, 27.0, 125.0)
L_UM = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
W_UM = 5.0
# (start, stop, step) of the sweeps, in V; the inner sweep first
GMID_VGS = (0.0, 3.3, 0.025)
GMID_VDS = (0.1, 3.3, 0.4)
TRIODE_VDS = (0.0, 1.0, 0.01)
TRIODE_VGS = (0.6, 3.3, 0.15)
# Pelgrom pairs: (W um, L um); square and long/wide shapes, so that an edge term of beta
# (the kit's dW, dL) can be told from the area term
PELGROM_GEOMETRIES = ((1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 8.0), (1.0, 8.0), (8.0, 1.0))
PELGROM_PAIRS = 400
PELGROM_SAT = (0.9, 1.65)      # |VGS|, |VDS| in V: saturation, low overdrive (large gm/I)
PELGROM_TRIODE = (1.65, 0.05)  # |VGS|, |VDS| in V: triode at the input common mode (gm/I about 1/Vov)
PELGROM_TEMP_C = 27.0
DEFAULT_SEED = 7

MODEL_FILES = ("models/cornerMOShv.lib", "models/sg13g2_moshv_mod.lib", "models/sg13g2_moshv_parm.lib",
               "models/sg13g2_moshv_mismatch.lib", "models/sg13g2_moshv_mod_mismatch.lib",
               "osdi/psp103.osdi")

GMID_COLUMNS = ("temp_c", "l_um", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id_per_v", "id_w_a_per_um",
                "cgg_f", "cdd_f", "cjbot_f_m2", "cjsti_f_m", "cjgat_f_m", "cgdol_f_m", "cgdfr_f_m")
TRIODE_COLUMNS = ("temp_c", "l_um", "vgs_v", "vds_v", "id_a", "gm_s", "gds_s", "cgg_f", "cdd_f")
PELGROM_COLUMNS = ("w_um", "l_um", "pairs", "sigma_dvt_mv", "sigma_dbeta_pct", "mean_dvt_mv",
                   "mean_dbeta_pct", "gm_i_sat_per_v", "gm_i_tri_per_v")
SHORT = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
# drain strips of the hv devices (sg13g2_moshv_mod.lib: z1 outer, z2 between two fingers, wmin)
STRIP_OUTER = 0.34e-6
STRIP_SHARED = 0.38e-6
FINGER_MIN = 0.15e-6


class CharError(RuntimeError):
    pass


def grid(spec):
    """(start, stop, step) -> the points a DC sweep gives, rounded to 1e-9 V."""
    start, stop, step = spec
    n = int(round((stop - start) / step)) + 1
    return tuple(round(start + i * step, 9) for i in range(n))


def check_names(items, allowed, what):
    """Each item in allowed; else CharError naming the allowed."""
    for t in items:
        if t not in allowed:
            raise CharError(f"unknown {what} {t!r}; allowed: {', '.join(allowed)}")


def parse_list(text, allowed, what):
    """'a,b' -> ('a', 'b'), each in allowed, none twice; else CharError naming the allowed."""
    items = [t.strip() for t in text.split(",")]
    if not items or any(not t for t in items):
        raise CharError(f"empty {what} in {text!r}; allowed: {', '.join(allowed)}")
    check_names(items, allowed, what)
    if len(set(items)) != len(items):
        raise CharError(f"a {what} is given twice in {text!r}")
    return tuple(items)


def drain_edges(w, ng=1):
    """(AD m2, STI edge m, gate edge m) of the drain of a schematic device of total width w (m)
    in ng fingers; arrays broadcast, plain numbers give floats."""
    scalar = np.ndim(w) == 0 and np.ndim(ng) == 0
    w = np.asarray(w, dtype=float)
    ng = np.asarray(ng, dtype=float)
    if np.any(~(w > 0)) or np.any(~(ng >= 1)) or np.any(ng != np.round(ng)):
        raise CharError(f"drain of width {w} m in {ng} fingers: want a width above 0 and a whole number of "
                        "fingers, 1 or more")

    # take the kit's AD and PD
    finger = np.maximum(w / ng, FINGER_MIN)
    odd = np.mod(ng, 2) == 1
    inner = (ng - 1) / 2
    area = np.where(odd, finger * (STRIP_OUTER + inner * STRIP_SHARED), finger * STRIP_SHARED / 2 * ng)
    perimeter = np.where(odd, 2 * (finger * (inner + 1) + STRIP_OUTER + inner * STRIP_SHARED),
                         (finger + STRIP_SHARED) * ng)

    # The kit's PSP cards have swjuncap = 3, so the junction's gate edge is the effective width
    # of each finger and its STI edge is PD less that. A second ngspice geometry confirms it:
    # cjdgat stays put for ng 1 to 3 and for another pd, and cjdsti follows PD - W, not PD. The
    # drawn W stands in for the effective width here (the nmos's WOT of 30 nm a side is left out).
    sti = perimeter - w
    if scalar:
        return float(area), float(sti), float(w)
    return area, sti, w


# ---------------------------------------------------------------- kit and tools

def kit_dir(pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CharError("PDK_ROOT is not set")
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isfile(os.path.join(path, ".spiceinit")):
        raise CharError(f"no ihp-sg13g2 ngspice set-up in {path}")
    return path


def kit_version(pdk_root=None):
    """The kit's CHANGELOG head and a hash of the hv MOS model files (a table made with other
    models is stale)."""
    path = kit_dir(pdk_root)
    top = os.path.dirname(os.path.dirname(path))
    head = "no CHANGELOG"
    log = os.path.join(top, "CHANGELOG.md")
    if os.path.isfile(log):
        with open(log) as fh:
            for line in fh:
                if line.startswith("## "):
                    head = line[3:].strip()
                    break
    h = hashlib.sha256()
    for name in MODEL_FILES:
        f = os.path.join(path, name)
        if not os.path.isfile(f):
            raise CharError(f"kit model file missing: {f}")
        with open(f, "rb") as fh:
            h.update(fh.read())
    return f"ihp-sg13g2 {head}; hv MOS models sha256 {h.hexdigest()[:16]}"


def kit_mismatch(pdk_root=None):
    """The kit's mismatch parameters of the hv devices (sg13g2_moshv_mismatch.lib), per device:
    {'avt_mv_um', 'abeta_pct_um', 'dw_nm', 'dl_nm'}, each the sigma of one device."""
    f = os.path.join(kit_dir(pdk_root), "models", "sg13g2_moshv_mismatch.lib")
    vals = {}
    with open(f) as fh:
        for line in fh:
            m = re.match(r"^\.param\s+sg13g2_hv_([np])mos_(delvto|factuo|dw|dl)_mm\s*=\s*(\S+)", line)
            if m:
                vals[(m.group(1), m.group(2))] = float(m.group(3))
    out = {}
    for dev, s in SHORT.items():
        try:
            out[dev] = {"avt_mv_um": vals[(s, "delvto")] * 1e3, "abeta_pct_um": vals[(s, "factuo")] * 1e2,
                        "dw_nm": vals[(s, "dw")] * 1e9, "dl_nm": vals[(s, "dl")] * 1e9}
        except KeyError as e:
            raise CharError(f"{f}: no mismatch parameter {e} for {dev}")
    return out


def ngspice_version():
    exe = shutil.which("ngspice")
    if exe is None:
        raise CharError("ngspice is not on PATH")
    r = subprocess.run([exe, "-v"], capture_output=True, text=True)
    m = re.search(r"ngspice-\S+", r.stdout + r.stderr)
    if r.returncode != 0 or not m:
        raise CharError(f"`ngspice -v` gave no version (exit {r.returncode})")
    return m.group(0)


def run_folder(folder, pdk_root=None):
    """Make folder a fresh ngspice run folder on the kit (kavsize.gmcheck.ngspice_dir: the kit's
    .spiceinit, one thread) and return the environment to run it in."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    try:
        return ngspice_dir(folder, pdk_root)
    except CheckError as e:
        raise CharError(str(e))


# ---------------------------------------------------------------- decks

def _um(x):
    return f"{x:g}u"


def _sweep(spec):
    return f"{spec[0]:g} {spec[1]:g} {spec[2]:g}"


DRAIN_PARTS = ("cjdbot", "cjdsti", "cjdgat", "cgdol", "lp_cfrd")


def _dev_vectors(devices):
    cols = []
    for dev in devices:
        s = SHORT[dev]
        inst = f"@n.xm{s}.n{dev}"
        cols += [f"i(vs{s})", f"{inst}[gm]", f"{inst}[gds]", f"{inst}[cgg]", f"{inst}[cdd]"]
        cols += [f"{inst}[{part}]" for part in DRAIN_PARTS]
    return cols


def _tables_netlist(corner, devices, l_um):
    lines = [f".lib cornerMOShv.lib mos_{corner}",
             f".param lchar={_um(l_um)}",
             "Vg g 0 1",
             "Vd d 0 1"]
    if "sg13_hv_nmos" in devices:
        lines += ["* sg13_hv_nmos: source and bulk at 0; drain current through Vsn",
                  "Vsn d dn 0",
                  f"XMN dn g 0 0 sg13_hv_nmos w={_um(W_UM)} l={{lchar}} ng=1 m=1"]
    if "sg13_hv_pmos" in devices:
        lines += ["* sg13_hv_pmos, mirrored: gate and drain at -v(g) and -v(d), source and bulk at 0",
                  "Egp gp 0 g 0 -1",
                  "Edp dp 0 d 0 -1",
                  "Vsp dpp dp 0",
                  f"XMP dpp gp 0 0 sg13_hv_pmos w={_um(W_UM)} l={{lchar}} ng=1 m=1"]
    return lines


def _sweep_lines(kind, ti, li, vecs):
    if kind == "gmid":
        return [f"dc vg {_sweep(GMID_VGS)} vd {_sweep(GMID_VDS)}", f"wrdata gmid_t{ti}_l{li}.txt {vecs}"]
    return [f"dc vd {_sweep(TRIODE_VDS)} vg {_sweep(TRIODE_VGS)}", f"wrdata triode_t{ti}_l{li}.txt {vecs}"]


def single_sweep_deck(corner, devices, kind, ti, li):
    """One sweep of the tables run (kind 'gmid' or 'triode', temperature TEMPS_C[ti], length
    L_UM[li]) as a deck of its own: .temp and the length written in, no alterparam or reset. The
    speed benchmark runs the grid this way, and a test compares its data with the batch run's."""
    vecs = "v(g) v(d) " + " ".join(_dev_vectors(devices))
    lines = [f"* kavsize char: one {kind} sweep at model corner {corner}, {TEMPS_C[ti]:g} C, L {L_UM[li]:g} um",
             f".temp {TEMPS_C[ti]:g}"] + _tables_netlist(corner, devices, L_UM[li])
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {vecs}"]
    lines += _sweep_lines(kind, ti, li, vecs)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def tables_deck(corner, devices):
    """The deck of the tables run at one model corner; data files gmid_t<i>_l<j>.txt and
    triode_t<i>_l<j>.txt (ngspice wrdata, one header line of vector names)."""
    lines = [f"* kavsize char: gm/ID and triode tables at model corner {corner}"]
    lines += _tables_netlist(corner, devices, L_UM[0])
    vecs = "v(g) v(d) " + " ".join(_dev_vectors(devices))
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for ti, t in enumerate(TEMPS_C):
        for li, l in enumerate(L_UM):
            lines += [f"alterparam lchar={_um(l)}",
                      "reset",
                      f"option temp={t:g}",
                      f"save {vecs}"]
            lines += _sweep_lines("gmid", ti, li, vecs) + _sweep_lines("triode", ti, li, vecs)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _pair_name(dev, gi, p, side):
    return f"{SHORT[dev]}{gi}_{p}{side}"


def pelgrom_deck(corner, devices, seed):
    """The deck of the Pelgrom run at one model corner: op at the saturation point, written to
    pelgrom_sat.raw, then the gate and drain moved to the triode point and op again
    (pelgrom_tri.raw); the drawn devices are the same in both."""
    vgs_s, vds_s = PELGROM_SAT
    lines = [f"* kavsize char: Pelgrom pairs at model corner {corner} (mismatch library, seed {seed})",
             f".lib cornerMOShv.lib mos_{corner}_mismatch",
             f".option seed={int(seed)}",
             f".temp {PELGROM_TEMP_C:g}",
             f"Vg g 0 {vgs_s:g}",
             f"Vd d 0 {vds_s:g}",
             "* the PMOS are driven mirrored: gate and drain at -v(g) and -v(d), source and bulk at 0",
             "Egp gp 0 g 0 -1",
             "Edp dp 0 d 0 -1"]
    saves = []
    for dev in devices:
        s = SHORT[dev]
        gate, drain = ("g", "d") if s == "n" else ("gp", "dp")
        for gi, (w, l) in enumerate(PELGROM_GEOMETRIES):
            lines.append(f"* {dev}, geometry {gi}: W {w:g} um, L {l:g} um, {PELGROM_PAIRS} pairs and one nominal device")
            for p in range(PELGROM_PAIRS):
                for side in "ab":
                    n = _pair_name(dev, gi, p, side)
                    lines.append(f"V{n} {drain} {n} 0")
                    lines.append(f"X{n} {n} {gate} 0 0 {dev} w={_um(w)} l={_um(l)}")
                    saves.append(f"i(v{n})")
            nom = f"nom{s}{gi}"
            lines.append(f"V{nom} {drain} {nom} 0")
            lines.append(f"X{nom} {nom} {gate} 0 0 {dev} w={_um(w)} l={_um(l)} mm_ok=0")
            saves += [f"i(v{nom})", f"@n.x{nom}.n{dev}[gm]"]
    for i in range(0, len(saves), 16):
        lines.append(".save " + " ".join(saves[i:i + 16]))
    vgs_t, vds_t = PELGROM_TRIODE
    lines += [".control", "set filetype=ascii", "op", "write pelgrom_sat.raw",
              f"alter vg {vgs_t:g}", f"alter vd {vds_t:g}", "op", "write pelgrom_tri.raw",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- parsers

def read_wrdata(path, want_rows, names):
    """An ngspice wrdata file (one header line of names, then numbers): {name: array} for the
    names asked. A missing file or column, a non-number, a short row or another row count fails."""
    if not os.path.isfile(path):
        raise CharError(f"no data file {path}")
    with open(path) as fh:
        head = fh.readline().split()
        rows = []
        for n, line in enumerate(fh, 2):
            f = line.split()
            if not f:
                continue
            if len(f) != len(head):
                raise CharError(f"{path}:{n}: {len(f)} fields, want {len(head)}")
            try:
                rows.append([float(x) for x in f])
            except ValueError:
                raise CharError(f"{path}:{n}: not a number: {line.strip()[:80]}")
    if len(rows) != want_rows:
        raise CharError(f"{path}: {len(rows)} rows, want {want_rows}")
    data = np.array(rows)
    out = {}
    for name in names:
        if name not in head:
            raise CharError(f"{path}: no column {name}")
        out[name] = data[:, head.index(name)]
    if not np.all(np.isfinite(data)):
        raise CharError(f"{path}: a value is not finite")
    return out


def read_raw_op(path):
    """An ASCII ngspice raw file of one operating point: {vector name: value}."""
    if not os.path.isfile(path):
        raise CharError(f"no raw file {path}")
    with open(path) as fh:
        lines = fh.read().splitlines()
    try:
        nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        npts = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        iv = lines.index("Variables:")
        ival = lines.index("Values:")
    except (StopIteration, ValueError, IndexError):
        raise CharError(f"{path}: not an ngspice ASCII raw file")
    if npts != 1:
        raise CharError(f"{path}: {npts} points, want 1 (an operating point)")
    names = []
    for l in lines[iv + 1:iv + 1 + nvar]:
        f = l.split()
        if len(f) < 2:
            raise CharError(f"{path}: unparsed variable line: {l}")
        names.append(f[1])
    vals = []
    for l in lines[ival + 1:]:
        f = l.split()
        if not f:
            continue
        try:
            vals.append(float(f[-1]))
        except ValueError:
            raise CharError(f"{path}: unparsed value line: {l}")
    if len(vals) != nvar or len(names) != nvar:
        raise CharError(f"{path}: {len(vals)} values for {nvar} variables")
    return dict(zip(names, vals))


def _check_axis(path, got, want, what):
    if got.shape != want.shape or np.max(np.abs(got - want)) > 1e-6:
        raise CharError(f"{path}: {what} points are not the grid's")


def drain_per_unit(data, inst, path):
    """The drain's junction and overlap parts of the char device (one finger, W_UM wide) over its
    own lengths: cjbot_f_m2, cjsti_f_m, cjgat_f_m, cgdol_f_m and cgdfr_f_m as columns."""
    w = W_UM * 1e-6
    area, sti, gate = drain_edges(w, 1)
    fringe = data[f"{inst}[lp_cfrd]"]

    # The kit's outer fringe (cfrw, nmos only) is part of cgdol but is written as 1.2e-16/ng per
    # um of finger, so a device's fringe goes as its finger width, not its total width.
    overlap = data[f"{inst}[cgdol]"] - fringe
    cols = np.column_stack([data[f"{inst}[cjdbot]"] / area, data[f"{inst}[cjdsti]"] / sti,
                            data[f"{inst}[cjdgat]"] / gate, overlap / w, fringe / w])
    if np.any(cols[:, :3] <= 0) or np.any(overlap <= 0) or np.any(fringe < 0):
        raise CharError(f"{path}: a drain junction or overlap capacitance of {inst} is not positive")
    return cols


def tables_from_run(folder, devices):
    """Parse the tables run's data files: {(kind, device): 2-D array of rows}, rows in the
    column order of GMID_COLUMNS or TRIODE_COLUMNS."""
    gv, gd = np.array(grid(GMID_VGS)), np.array(grid(GMID_VDS))
    tv, tg = np.array(grid(TRIODE_VDS)), np.array(grid(TRIODE_VGS))
    out = {("gmid", d): [] for d in devices}
    out.update({("triode", d): [] for d in devices})
    cols = _dev_vectors(devices)
    for ti, t in enumerate(TEMPS_C):
        for li, l in enumerate(L_UM):
            for kind in ("gmid", "triode"):
                path = os.path.join(folder, f"{kind}_t{ti}_l{li}.txt")
                if kind == "gmid":
                    n = len(gv) * len(gd)
                    want_g, want_d = np.tile(gv, len(gd)), np.repeat(gd, len(gv))
                else:
                    n = len(tv) * len(tg)
                    want_d, want_g = np.tile(tv, len(tg)), np.repeat(tg, len(tv))
                d = read_wrdata(path, n, ["v(g)", "v(d)"] + cols)
                _check_axis(path, d["v(g)"], want_g, "VGS")
                _check_axis(path, d["v(d)"], want_d, "VDS")
                for dev in devices:
                    s = SHORT[dev]
                    # Vsn d dn (into the NMOS drain) and Vsp dpp dp (out of the PMOS drain):
                    # either branch current is the drain current's magnitude
                    idr = d[f"i(vs{s})"]
                    gm = d[f"@n.xm{s}.n{dev}[gm]"]
                    gds = d[f"@n.xm{s}.n{dev}[gds]"]
                    # the model's gate and drain capacitances (PSP op variables cgg, cdd):
                    # positive for either device, mirrored PMOS included
                    cgg = d[f"@n.xm{s}.n{dev}[cgg]"]
                    cdd = d[f"@n.xm{s}.n{dev}[cdd]"]
                    tt = np.full(n, t)
                    ll = np.full(n, l)
                    if kind == "gmid":
                        with np.errstate(divide="ignore", invalid="ignore"):
                            gmid = np.where(idr != 0, gm / idr, 0.0)
                        rows = np.column_stack([tt, ll, want_d, want_g, idr, gm, gds, gmid, idr / W_UM, cgg, cdd,
                                                drain_per_unit(d, f"@n.xm{s}.n{dev}", path)])
                    else:
                        rows = np.column_stack([tt, ll, want_g, want_d, idr, gm, gds, cgg, cdd])
                    out[(kind, dev)].append(rows)
    return {k: np.vstack(v) for k, v in out.items()}


def pelgrom_from_run(folder, devices):
    """Parse the Pelgrom run: {device: rows in PELGROM_COLUMNS order, one a geometry}."""
    sat = read_raw_op(os.path.join(folder, "pelgrom_sat.raw"))
    tri = read_raw_op(os.path.join(folder, "pelgrom_tri.raw"))
    out = {}
    for dev in devices:
        s = SHORT[dev]
        rows = []
        for gi, (w, l) in enumerate(PELGROM_GEOMETRIES):
            def cur(op, name):
                key = f"i(v{name})"
                if key not in op:
                    raise CharError(f"{folder}: no vector {key} in the Pelgrom run")
                return op[key]
            g = []
            for op in (sat, tri):
                nom = f"nom{s}{gi}"
                gm_key = f"@n.x{nom}.n{dev}[gm]"
                if gm_key not in op:
                    raise CharError(f"{folder}: no vector {gm_key} in the Pelgrom run")
                i_nom = abs(cur(op, nom))
                if not i_nom > 0:
                    raise CharError(f"{folder}: the nominal {dev} of geometry {gi} carries no current")
                g.append(op[gm_key] / i_nom)
            g_s, g_t = g
            if not g_s > g_t > 0:
                raise CharError(f"{folder}: gm/I of {dev} geometry {gi} is {g_s:.4g} /V in saturation and "
                                f"{g_t:.4g} /V in triode: the two points do not separate VT from beta")
            dvt, dbeta = [], []
            for p in range(PELGROM_PAIRS):
                a, b = _pair_name(dev, gi, p, "a"), _pair_name(dev, gi, p, "b")
                r = []
                for op in (sat, tri):
                    ia, ib = cur(op, a), cur(op, b)
                    if ia == 0 or ib == 0 or (ia > 0) != (ib > 0):
                        raise CharError(f"{folder}: pair {a}/{b} currents {ia:.4g}, {ib:.4g} A")
                    ia, ib = abs(ia), abs(ib)
                    r.append((ia - ib) / (0.5 * (ia + ib)))
                r_s, r_t = r
                vt = -(r_s - r_t) / (g_s - g_t)
                dvt.append(vt)
                dbeta.append(r_t + g_t * vt)
            dvt, dbeta = np.array(dvt), np.array(dbeta)
            rows.append([w, l, PELGROM_PAIRS, np.std(dvt, ddof=1) * 1e3, np.std(dbeta, ddof=1) * 1e2,
                         np.mean(dvt) * 1e3, np.mean(dbeta) * 1e2, g_s, g_t])
        out[dev] = np.array(rows)
    return out


def fit_pelgrom(rows):
    """Fit of a pair's sigmas over geometries (rows in PELGROM_COLUMNS order, sizes in um):
    - sigma(dVT)^2 = A_VT^2/(W L): A_VT^2 is the mean over geometries of sigma^2 * W L (each
      geometry's estimate has the same relative error, so equal weights);
    - sigma(dbeta/beta)^2 = A_beta^2/(W L) + C_W^2/W^2 + C_L^2/L^2 (the area term and the edge
      terms of the kit's dW and dL), by least squares on sigma^2 relative to each geometry's own.
    Returns a pair's and one device's (a pair's over sqrt(2)) figures: 'avt_pair_mv_um',
    'avt_mv_um', 'abeta_pair_pct_um', 'abeta_pct_um', 'cw_pct_um', 'cl_pct_um' (one device's edge
    terms; a negative fitted square gives a negative figure). Needs 3 geometries or more,
    positive sizes and sigmas, and a positive area term of beta."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] < 5:
        raise CharError("fit_pelgrom: rows must hold w_um, l_um, pairs, sigma_dvt_mv, sigma_dbeta_pct")
    w, l, s_vt, s_b = rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 4]
    if len(rows) < 3:
        raise CharError(f"fit_pelgrom: {len(rows)} geometries, want 3 or more")
    if np.any(~(w > 0)) or np.any(~(l > 0)) or np.any(~(s_vt > 0)) or np.any(~(s_b > 0)):
        raise CharError("fit_pelgrom: a size or sigma is not positive")
    a_vt = math.sqrt(float(np.mean(s_vt ** 2 * w * l)))
    m = np.column_stack([1.0 / (w * l), 1.0 / w ** 2, 1.0 / l ** 2]) / (s_b ** 2)[:, None]
    (a2, cw2, cl2), *_ = np.linalg.lstsq(m, np.ones(len(rows)), rcond=None)
    if not a2 > 0:
        raise CharError(f"fit_pelgrom: the area term of beta fits to {a2:.4g} (not positive)")
    a_b = math.sqrt(a2)

    def signed_root(x):
        return math.copysign(math.sqrt(abs(x) / 2.0), x)

    return {"avt_pair_mv_um": a_vt, "avt_mv_um": a_vt / math.sqrt(2),
            "abeta_pair_pct_um": a_b, "abeta_pct_um": a_b / math.sqrt(2),
            "cw_pct_um": signed_root(cw2), "cl_pct_um": signed_root(cl2)}


def kit_sigma_pair(kit, device, w_um, l_um):
    """A pair's sigma of dVT (mV) and of dbeta/beta (%) for W x L (um) from the kit's own
    parameters (kit_mismatch): sqrt(2) times one device's, whose dbeta/beta has the factuo area
    term and the dW, dL edge terms."""
    k = kit[device]
    s_vt = k["avt_mv_um"] / math.sqrt(w_um * l_um)
    s_b = math.sqrt(k["abeta_pct_um"] ** 2 / (w_um * l_um) + (k["dw_nm"] * 0.1 / w_um) ** 2
                    + (k["dl_nm"] * 0.1 / l_um) ** 2)
    return math.sqrt(2) * s_vt, math.sqrt(2) * s_b


# ---------------------------------------------------------------- files

def _fmt(x):
    if float(x).is_integer() and abs(x) < 1e6:
        return f"{x:g}"
    return f"{x:.7g}"


def table_text(kind, device, corner, rows, meta):
    """A table file: '# key: value' header lines, a '# columns:' line, tab-separated rows,
    and a '# rows: N' line last (a file cut short has none)."""
    cols = {"gmid": GMID_COLUMNS, "triode": TRIODE_COLUMNS, "pelgrom": PELGROM_COLUMNS}[kind]
    if kind == "gmid":
        g = (f"temp_c {','.join(_fmt(t) for t in TEMPS_C)}; l_um {','.join(_fmt(x) for x in L_UM)}; "
             f"vds_v {_sweep(GMID_VDS)}; vgs_v {_sweep(GMID_VGS)}; w_um {_fmt(W_UM)}")
        what = "gm/ID table"
    elif kind == "triode":
        g = (f"temp_c {','.join(_fmt(t) for t in TEMPS_C)}; l_um {','.join(_fmt(x) for x in L_UM)}; "
             f"vgs_v {_sweep(TRIODE_VGS)}; vds_v {_sweep(TRIODE_VDS)}; w_um {_fmt(W_UM)}")
        what = "triode table"
    else:
        g = (f"geometries {' '.join(f'{_fmt(w)}x{_fmt(l)}' for w, l in PELGROM_GEOMETRIES)} (W x L um); "
             f"pairs {PELGROM_PAIRS}; sat |VGS| {_fmt(PELGROM_SAT[0])} |VDS| {_fmt(PELGROM_SAT[1])}; "
             f"triode |VGS| {_fmt(PELGROM_TRIODE[0])} |VDS| {_fmt(PELGROM_TRIODE[1])}; temp_c {_fmt(PELGROM_TEMP_C)}")
        what = "Pelgrom pairs"
    head = [f"# kavsize char: {what} of {device} at model corner {corner}",
            f"# kind: {kind}",
            f"# device: {device}",
            f"# corner: {corner}",
            f"# command: {meta['command']}",
            f"# kit: {meta['kit']}",
            f"# ngspice: {meta['ngspice']}",
            f"# seed: {meta['seed']}",
            f"# date: {meta['date']}",
            f"# grid: {g}",
            "# sense: magnitudes (|VGS|, |VDS|, |ID|); bulk on source; ID the drain terminal current, "
            "gm and gds the device's operating-point values",
            "# columns: " + " ".join(cols)]
    body = ["\t".join(_fmt(x) for x in r) for r in rows]
    return "\n".join(head + body + [f"# rows: {len(rows)}", ""])


def table_name(kind, device, corner):
    return f"{kind}_{device}_{corner}.tsv"


def write_atomic(files, out_dir):
    """files: {name: text or bytes}. All are written under temporary names first, then renamed;
    if any write fails, the temporary files are removed and nothing is renamed."""
    os.makedirs(out_dir, exist_ok=True)
    tmps = []
    try:
        for name, data in files.items():
            tmp = os.path.join(out_dir, f".{os.path.basename(name)}.{os.getpid()}.tmp")
            os.makedirs(os.path.dirname(os.path.join(out_dir, name)), exist_ok=True)
            with open(tmp, "wb" if isinstance(data, bytes) else "w") as fh:
                fh.write(data)
            tmps.append((tmp, os.path.join(out_dir, name)))
    except BaseException:
        for tmp, _ in tmps:
            if os.path.exists(tmp):
                os.remove(tmp)
        raise
    for tmp, final in tmps:
        os.replace(tmp, final)


# ---------------------------------------------------------------- runs

def run_ngspice(folder, deck, env):
    """Run `ngspice -b deck.sp` in folder, its output in run.log. Fails on a non-zero exit or
    an error line in the log, naming the log."""
    with open(os.path.join(folder, "deck.sp"), "w") as fh:
        fh.write(deck)
    log = os.path.join(folder, "run.log")
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, stdout=fh,
                           stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise CharError(f"ngspice failed (exit {r.returncode}); log: {log}")
    with open(log, errors="replace") as fh:
        for line in fh:
            if re.match(r"^\s*(error|fatal)", line, re.I):
                raise CharError(f"ngspice reported '{line.strip()[:100]}'; log: {log}")
    return log


def _job(kind, corner, devices, seed, run_dir, pdk_root):
    """One ngspice run: the tables of the devices, or the Pelgrom pairs of one device."""
    name = f"{corner}-tables" if kind == "tables" else f"{corner}-pelgrom-{devices[0]}"
    folder = os.path.join(run_dir, name)
    env = run_folder(folder, pdk_root)
    deck = tables_deck(corner, devices) if kind == "tables" else pelgrom_deck(corner, devices, seed)
    log = run_ngspice(folder, deck, env)
    try:
        if kind == "tables":
            return tables_from_run(folder, devices)
        return pelgrom_from_run(folder, devices)
    except CharError as e:
        raise CharError(f"{e}; log: {log}")


def default_jobs():
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run_char(devices, corners, seed=DEFAULT_SEED, jobs=None, out_dir="build/char",
             run_dir="build/run/char", command="kavsize char", plots=True, pdk_root=None, echo=print):
    """The whole command. Returns {(device, corner): Pelgrom fit}. Raises CharError; nothing is
    written to out_dir unless every run and every parse passed."""
    devices = tuple(devices)
    corners = tuple(corners)
    check_names(devices, DEVICES, "device")
    check_names(corners, CORNERS, "corner")
    meta = {"command": command, "kit": kit_version(pdk_root), "ngspice": ngspice_version(),
            "seed": int(seed), "date": datetime.date.today().isoformat()}
    jobs = jobs or default_jobs()
    # the Pelgrom runs are the long ones: one a device, so that they share the cores evenly, and
    # started first
    work = [("pelgrom", c, (d,)) for c in corners for d in devices] + [("tables", c, devices) for c in corners]
    results = {("pelgrom", c): {} for c in corners}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futs = {pool.submit(_job, k, c, devs, seed, run_dir, pdk_root): (k, c, devs) for k, c, devs in work}
        errors = []
        for f in concurrent.futures.as_completed(futs):
            k, c, devs = futs[f]
            what = f"{c} {k}" + (f" {devs[0]}" if k == "pelgrom" else "")
            try:
                got = f.result()
                if k == "pelgrom":
                    results[(k, c)].update(got)
                else:
                    results[(k, c)] = got
                echo(f"char: {what}: done")
            except CharError as e:
                errors.append(f"{what}: {e}")
    if errors:
        raise CharError("; ".join(sorted(errors)))
    files, fits, prow = {}, {}, {}
    for c in corners:
        for (kind, dev), rows in results[("tables", c)].items():
            files[table_name(kind, dev, c)] = table_text(kind, dev, c, rows, meta)
        for dev, rows in results[("pelgrom", c)].items():
            files[table_name("pelgrom", dev, c)] = table_text("pelgrom", dev, c, rows, meta)
            fits[(dev, c)] = fit_pelgrom(rows)
            prow[(dev, c)] = rows
    kit = kit_mismatch(pdk_root)
    files["summary.md"] = summary_text(fits, prow, kit, meta)
    if plots:
        from . import plots as plotmod
        files.update(plotmod.char_plots(results, corners, devices, fits, kit))
    write_atomic(files, out_dir)
    return fits


def summary_text(fits, pelgrom_rows, kit, meta):
    """build/char/summary.md: the Pelgrom fits and, by geometry, a pair's sigmas against the
    kit's (kit_sigma_pair)."""
    lines = ["# kavsize char: Pelgrom fits", "",
             f"Written by `{meta['command']}` on {meta['date']} (seed {meta['seed']}, {meta['ngspice']}, "
             f"{meta['kit']}). Per device: the kit's sigma of one device (sg13g2_moshv_mismatch.lib) "
             "and the fit over the pairs (a pair's sigma over sqrt(2)).", "",
             "| device | corner | A_VT fit mV um | A_VT kit mV um | A_beta fit %um | A_beta kit %um | "
             "C_W fit %um | C_L fit %um | C_W, C_L kit %um |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for (dev, c), f in sorted(fits.items()):
        k = kit[dev]
        lines.append(f"| {dev} | {c} | {f['avt_mv_um']:.3f} | {k['avt_mv_um']:g} | {f['abeta_pct_um']:.3f} | "
                     f"{k['abeta_pct_um']:g} | {f['cw_pct_um']:.3f} | {f['cl_pct_um']:.3f} | "
                     f"{k['dw_nm'] * 0.1:g}, {k['dl_nm'] * 0.1:g} |")
    lines += ["", f"A pair's sigma by geometry ({PELGROM_PAIRS} pairs each) against the kit's parameters:", "",
              "| device | corner | W x L um | sigma dVT mV | kit | ratio | sigma dbeta/beta % | kit | ratio |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for (dev, c), rows in sorted(pelgrom_rows.items()):
        for r in rows:
            kv, kb = kit_sigma_pair(kit, dev, r[0], r[1])
            lines.append(f"| {dev} | {c} | {r[0]:g} x {r[1]:g} | {r[3]:.3f} | {kv:.3f} | {r[3] / kv:.3f} | "
                         f"{r[4]:.4f} | {kb:.4f} | {r[4] / kb:.3f} |")
    return "\n".join(lines) + "\n"


def main(args, argv):
    """The command line's char (kavsize.cli); returns the exit status."""
    try:
        devices = parse_list(args.dev, DEVICES, "device")
        corners = parse_list(args.corners, CORNERS, "corner")
        if args.jobs is not None and args.jobs < 1:
            raise CharError(f"-j {args.jobs}: want 1 or more")
        command = "kavsize " + " ".join(argv)
        fits = run_char(devices, corners, seed=args.seed, jobs=args.jobs, out_dir=args.out,
                        run_dir=args.run_dir, command=command, plots=not args.no_plots)
    except CharError as e:
        print(f"char: FAIL: {e}", file=sys.stderr)
        return 1
    for (dev, c), f in sorted(fits.items()):
        print(f"char: {dev} {c}: A_VT {f['avt_mv_um']:.3f} mV um, A_beta {f['abeta_pct_um']:.3f} %um "
              f"(one device, from {len(PELGROM_GEOMETRIES)} geometries x {PELGROM_PAIRS} pairs)")
    print(f"char: tables written to {args.out}")
    return 0
