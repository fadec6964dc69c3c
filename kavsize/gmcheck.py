"""Second opinion on the unit cells' transconductance.

The gm bench (benches/gm.spice) measures the differential gm of gm_unit_matched and gm_unit_fast
through their regulators and cascodes. Both cells draw the same M1, so one ngspice sweep of its
ID against VGS (vcm - 0.1 V to vcm + 0.1 V, VDS = vtune, VBS = 0, typical models, 27 C) gives by a
straight-line fit k = uCox*W/L = (dID/dVGS)/VDS, the triode law's coefficient, and the hand gm of
each cell is k*VDS at the X voltage the bench printed for it (vtune + track_mv). A sign change, a
factor of 2 or the other end of the tuning range (600 mV in place of 50 mV) lies far outside the
tolerance.

A fit of ID/VDS against VDS (square law, k = -2*slope) gives k too high by the body factor n,
because the VDS^2 term is n*k/2 (hand gm 3.23 uS against 2.25 uS measured at tt on the first
cell's schematic). The VGS sweep has no n in its slope.

    python -m kavsize gmcheck --log build/signoff/lpf/spec/gm/tt/run.log [--vtune-mv 50] [--cell CELL ...]
"""
import math
import os
import re
import shutil
import subprocess
import tempfile

from .params import read_params

TOLERANCE = 0.15   # |measured/hand - 1|: leaves room for the wiring resistance after extraction
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
CELLS = {"gm_unit_matched": "matched", "gm_unit_fast": "fast"}     # cell: its figures' prefix
# figures a cell prints in the gm and gm_offset benches, each under its prefix
CELL_FIGURES = ("track_mv", "gm_us", "gm1m_us", "cin_ff", "rout_mohm", "reg_peak_db", "reg_bw_mhz",
                "gm_span", "settle_ns", "vos_mv", "vos_lo_mv", "vos_hi_mv")
BENCH_NAMES = {"vtune_mv"} | {f"{p}_{f}" for p in CELLS.values() for f in CELL_FIGURES}
TYPICAL = re.compile(r"^Circuit: \* run at tt, ")


class CheckError(RuntimeError):
    pass


def prefix_of(cell):
    if cell not in CELLS:
        raise CheckError(f"unknown cell {cell}: one of {', '.join(CELLS)}")
    return CELLS[cell]


def figure_line(line, names, where):
    """(name, value) of a 'name = value' line whose name is one of names, (None, None) for any
    other line. A line of one of the names whose value is not one finite number fails, naming
    where."""
    head = line.split("=")[0].strip() if "=" in line else ""
    if head not in names:
        return None, None
    m = FIGURE.match(line)
    try:
        value = float(m.group(2)) if m else None
    except ValueError:
        value = None
    if value is None or not math.isfinite(value):
        raise CheckError(f"{where}: unparsed figure line: {line}")
    return head, value


def figure_blocks(path):
    """The figure blocks of a gm or gm_offset bench run.log of the typical corner, one a
    'vtune_mv = V' line: [{'vtune_mv': V, 'figures': {name: [values in log order]}, 'lines':
    {name: [line numbers]}}]. Any figure line of the bench (either cell's) that does not parse is
    an error, as is a cell figure before any vtune_mv line, or a log that is not of a run at tt."""
    blocks = []
    typical = False
    with open(path, newline="") as fh:
        try:
            text = fh.read()
        except UnicodeDecodeError as e:
            raise CheckError(f"{path}: not text: {e}")

    # number the lines as an editor does: ngspice's progress lines end in a bare CR, which
    # Python's universal newlines would count as a line of its own
    segments = [(n, part) for n, line in enumerate(text.split("\n"), 1) for part in line.split("\r")]
    for n, raw in segments:
        line = raw.strip()
        if TYPICAL.match(line):
            typical = True
        head, value = figure_line(line, BENCH_NAMES, f"{path}:{n}")
        if head is None:
            continue
        if head == "vtune_mv":
            blocks.append({"vtune_mv": value, "figures": {}, "lines": {}})
            continue
        if not blocks:
            raise CheckError(f"{path}:{n}: {head} before any vtune_mv line")
        blocks[-1]["figures"].setdefault(head, []).append(value)
        blocks[-1]["lines"].setdefault(head, []).append(n)
    if not typical:
        raise CheckError(f"{path}: no 'Circuit: * run at tt, ...' line: not a run at the typical corner")
    return blocks


def cell_blocks(blocks, cell):
    """figure_blocks' blocks with one cell's figures: [{'vtune_mv', 'track_mv': [...], 'gm_us':
    [...]}]."""
    prefix = prefix_of(cell)
    return [{"vtune_mv": b["vtune_mv"],
             "track_mv": b["figures"].get(f"{prefix}_track_mv", []),
             "gm_us": b["figures"].get(f"{prefix}_gm_us", [])} for b in blocks]


def gm_blocks(path, cell):
    """The blocks of a gm bench run.log with one cell's figures (cell_blocks)."""
    prefix_of(cell)
    return cell_blocks(figure_blocks(path), cell)


def same_vtune(a_mv, b_mv):
    """The bench prints vtune to six digits, so two points within 1 uV are one."""
    return abs(a_mv - b_mv) <= 1e-3


def read_gm_log(path, cell, vtune_mv=50.0):
    """From a gm bench run.log of the typical corner: (gm_us, mean track_mv) of the cell in the
    block printed after 'vtune_mv = <vtune_mv>' (gm_point)."""
    prefix_of(cell)
    return gm_point(figure_blocks(path), cell, vtune_mv, path)


def gm_point(blocks, cell, vtune_mv, path):
    """(gm_us, mean track_mv) of the cell in the blocks (figure_blocks of the log at path) at
    vtune_mv. A missing block, a block without exactly one gm_us, or other than two track_mv
    values is an error."""
    blocks = cell_blocks(blocks, cell)
    hits = [b for b in blocks if same_vtune(b["vtune_mv"], vtune_mv)]
    if len(hits) != 1:
        raise CheckError(f"{path}: {len(hits)} blocks at vtune_mv = {vtune_mv:g} (want 1)")
    b = hits[0]
    prefix = prefix_of(cell)
    if len(b["gm_us"]) != 1:
        raise CheckError(f"{path}: {len(b['gm_us'])} {prefix}_gm_us values at vtune_mv = {vtune_mv:g} (want 1)")
    if len(b["track_mv"]) != 2:
        raise CheckError(f"{path}: {len(b['track_mv'])} {prefix}_track_mv values at vtune_mv = {vtune_mv:g} (want 2)")
    return b["gm_us"][0], sum(b["track_mv"]) / 2.0


def fit_k(points, vds):
    """Straight-line fit of ID against VGS over (vgs, id) points at drain voltage vds:
    returns (k, vt) with k = slope/vds = uCox*W/L and vt the VGS where the line meets ID = 0
    less vds/2 (triode law ID = k*((VGS - VT)*VDS - VDS^2/2), body factor left out).
    Needs three points or more, vds > 0 and a rising ID (an NMOS in its own sense)."""
    pts = [(float(v), float(i)) for v, i in points]
    if len(pts) < 3:
        raise CheckError(f"fit needs 3 points or more, got {len(pts)}")
    if not vds > 0:
        raise CheckError(f"fit: VDS = {vds} is not positive")
    xs = [v for v, _ in pts]
    ys = [i for _, i in pts]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise CheckError("fit: all VGS points equal")
    b = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    if b <= 0:
        raise CheckError(f"fit: ID does not rise with VGS (slope {b:g} A/V): wrong sense or not this device")
    a = my - b * mx
    return b / vds, -a / b - vds / 2.0


def compare(measured_us, hand_us, tolerance=TOLERANCE):
    """(ok, ratio). Fails on a sign differing from the hand figure's, a non-positive hand figure,
    or a ratio outside 1 +- tolerance."""
    if hand_us <= 0:
        return False, float("nan")
    ratio = measured_us / hand_us
    return (abs(ratio - 1.0) <= tolerance), ratio


def ngspice_dir(workdir, pdk_root=None):
    """Make workdir a run folder for ngspice on the kit (its .spiceinit beside the deck, with
    num_threads 1 added: OMP_NUM_THREADS alone left ngspice on two threads) and return the
    environment to run it in (PDK set). Raises CheckError if ngspice, PDK_ROOT or the kit's
    .spiceinit is missing."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    init = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(init):
        raise CheckError(f"no {init}")
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    with open(init) as fh:
        text = fh.read()
    with open(os.path.join(workdir, ".spiceinit"), "w") as fh:
        fh.write(text + "\n* kavsize: one thread a run\nset num_threads=1\n")
    return dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def triode_sweep(params, workdir, vds, pdk_root=None):
    """Run the one-line sweep of M1 (ID against VGS at VDS = vds) in workdir; return [(vgs, id)]. Raises CheckError if ngspice
    is missing, fails, or writes no data."""
    env = ngspice_dir(workdir, pdk_root)
    w, l, m, vgs = params["m1_w"], params["m1_l"], params["m1_nf"], params["vcm"]
    if int(m) != m or m < 1:
        raise CheckError(f"m1_nf = {m:g} is not a count")
    deck = f"""* M1 of the unit cells alone: ID against VGS in triode (kavsize gmcheck)
.lib cornerMOShv.lib mos_tt
.temp 27
Vg g 0 {vgs}
Vd d 0 {vds:.6g}
XM1 d g 0 0 sg13_hv_nmos w={w:.6g} l={l:.6g} ng=1 m={int(m)}
.control
set wr_singlescale
dc vg {vgs - 0.1:.6g} {vgs + 0.1:.6g} 0.01
wrdata sweep.txt -i(vd)
quit
.endc
.end
"""
    with open(os.path.join(workdir, "sweep.sp"), "w") as fh:
        fh.write(deck)
    r = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, env=env,
                       capture_output=True, text=True, timeout=300)
    out = os.path.join(workdir, "sweep.txt")
    if r.returncode != 0 or not os.path.isfile(out):
        raise CheckError(f"ngspice sweep failed (exit {r.returncode}): {r.stdout[-400:]} {r.stderr[-400:]}")
    pts = []
    with open(out) as fh:
        for line in fh:
            f = line.split()
            if not f:
                continue
            try:
                pts.append((float(f[0]), float(f[1])))
            except (ValueError, IndexError):
                raise CheckError(f"unparsed line in sweep.txt: {line.strip()}")
    if len(pts) != 21:
        raise CheckError(f"sweep.txt holds {len(pts)} points, want 21")
    return pts


def run(log, param_file, vtune_mv=50.0, cells=tuple(CELLS), workdir=None):
    """Whole check of each cell given; returns (ok, text), ok only when every cell passes."""
    params = read_params(param_file)
    cells = list(dict.fromkeys(cells))
    if not cells:
        raise CheckError("no cell to check")
    for cell in cells:
        prefix_of(cell)
    blocks = figure_blocks(log)
    measured = {cell: gm_point(blocks, cell, vtune_mv, log) for cell in cells}

    # sweep M1 once: both cells draw the same device
    own = workdir is None
    workdir = workdir or tempfile.mkdtemp(prefix="gmcheck.")
    try:
        k, vt = fit_k(triode_sweep(params, workdir, vtune_mv * 1e-3), vtune_mv * 1e-3)
    finally:
        if own:
            shutil.rmtree(workdir, ignore_errors=True)
    ucox = k * params["m1_l"] / (params["m1_w"] * params["m1_nf"])
    lines = [f"gmcheck: M1 sweep at tt, 27 C, VGS {params['vcm']:g} +- 0.1 V, VDS {vtune_mv:g} mV: "
             f"k = uCox*W/L = {k*1e6:.4g} uA/V2 (uCox {ucox*1e6:.4g} uA/V2), VT {vt:.4g} V"]

    # compare each cell at its own X voltage
    failed = []
    for cell in cells:
        gm, track = measured[cell]
        vds = (vtune_mv + track) * 1e-3
        hand = k * vds * 1e6
        ok, ratio = compare(gm, hand)
        if not ok:
            failed.append(cell)
        lines.append(f"gmcheck: {cell}, vtune {vtune_mv:g} mV, X = {vds*1e3:.4g} mV: hand gm = k*VDS = "
                     f"{hand:.4g} uS, bench gm = {gm:.4g} uS, ratio {ratio:.4g} (allowed 1 +- {TOLERANCE:g}): "
                     f"{'ok' if ok else 'outside'}")
    lines.append("gmcheck: PASS" if not failed else f"gmcheck: FAIL: {', '.join(failed)}")
    return not failed, "\n".join(lines)
