"""Second opinion on M1's own lag (design review W2).

The model (Model.m1_lag) gives each transconductor a lag of w Cgd/gm: M1's gate-drain capacitance,
taken as half the triode gate, passes the input's current into the drain node X, which the
regulator holds, and on through M2 to the output. This check draws M1 alone as the unit's
schematic draws it (m1_nf devices of m1_w x m1_l), its drain held at the tuned VDS of each corner's
fc_hi point (vtune_<corner>_hi of the sizing), its gate at gm2's common mode, and compares the
phase of the drain current at fc_hi against its phase at 1 kHz with the model's lag there, within
TOLERANCE. The regulator's own lag is not in this deck. A run that fails or prints no figure fails
the check.

    python -m kavsize lagcheck [--param sizing/lpf_bridge.param] [--corners all] [--out FILE]
"""
import math
import os
import re
import shutil
import subprocess
import tempfile

from . import char
from .corners import CornerError, expand, read_corners
from .gmcheck import CheckError, figure_line, ngspice_dir
from .model import NMOS, Model, ModelError
from .params import ParamError
from .predict import Design, PredictError
from .spec import SpecError
from .tables import TableError, Tables

TOLERANCE = 0.20   # |measured/model - 1|
TRANSCONDUCTOR = 2
F_REFERENCE = 1e3  # Hz, where the lag is taken as zero
FIGURES = ("gm_s", "cgg_f", "ph_lo_deg", "ph_hi_deg")
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b")
DECK = "lag.sp"
LOG = "run.log"


def lag_deck(w, l, nf, vgs, vds, process, temp, f_hi, title="M1 alone"):
    """One M1 drawn as the unit's schematic draws it (nf devices of w x l), its drain held at vds,
    source and bulk at 0, an AC source on its gate: the drain current's phase at F_REFERENCE and
    at f_hi, and gm and cgg at the operating point."""
    if int(nf) != nf or nf < 1:
        raise CheckError(f"m1_nf = {nf:g} is not a count")
    if not 0 < vds <= 1.0:
        raise CheckError(f"VDS {vds:g} V is not in the triode range 0 .. 1 V")
    if not f_hi > F_REFERENCE:
        raise CheckError(f"fc_hi {f_hi:g} Hz is not above the reference {F_REFERENCE:g} Hz")
    op = "@n.xm1.nsg13_hv_nmos"
    return f"""* {title}: phase of the drain current, drain held (kavsize lagcheck)
.lib cornerMOShv.lib mos_{process}
.temp {temp:g}
Vg g 0 dc {vgs:.6g} ac 1
Vd d 0 {vds:.6g}
XM1 d g 0 0 sg13_hv_nmos w={w:.6g} l={l:.6g} ng=1 m={int(nf)}
.control
save all {op}[gm] {op}[cgg]
op
let gm_s = {op}[gm]
let cgg_f = {op}[cgg]
print gm_s cgg_f
ac lin 1 {F_REFERENCE:.6g} {F_REFERENCE:.6g}
let ph_lo_deg = ph(-i(vd)) * 180 / pi
print ph_lo_deg
ac lin 1 {f_hi:.6g} {f_hi:.6g}
let ph_hi_deg = ph(-i(vd)) * 180 / pi
print ph_hi_deg
quit
.endc
.end
"""


def run_deck(deck, workdir, pdk_root=None):
    """Run the deck in workdir (ngspice_dir makes it a run folder); the log goes to workdir/run.log
    and its path is returned. A non-zero exit fails."""
    env = ngspice_dir(workdir, pdk_root)
    with open(os.path.join(workdir, DECK), "w") as fh:
        fh.write(deck)
    r = subprocess.run(["ngspice", "-b", DECK], cwd=workdir, env=env, capture_output=True, text=True)
    log = os.path.join(workdir, LOG)
    with open(log, "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise CheckError(f"ngspice failed (exit {r.returncode}) in {workdir}: {(r.stdout + r.stderr)[-400:]}")
    return log


def read_figures(path):
    """The FIGURES of a lag deck's log, each exactly once and finite. A missing log, an ngspice
    error line or an unparsed figure line fails."""
    if not os.path.isfile(path):
        raise CheckError(f"no log {path}")
    with open(path, errors="replace") as fh:
        lines = fh.read().replace("\r", "\n").split("\n")
    found = {}
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        if ERROR.match(line):
            raise CheckError(f"{path}:{n}: {line}")
        head, value = figure_line(line, FIGURES, f"{path}:{n}")
        if head is None:
            continue
        if head in found:
            raise CheckError(f"{path}:{n}: {head} printed twice")
        found[head] = value
    missing = [f for f in FIGURES if f not in found]
    if missing:
        raise CheckError(f"{path}: no {', '.join(missing)}")
    if not (found["gm_s"] > 0 and found["cgg_f"] > 0):
        raise CheckError(f"{path}: gm {found['gm_s']:g} S, cgg {found['cgg_f']:g} F: not an NMOS in triode")
    return found


def measured_lag(figures):
    """Lag of the drain current at fc_hi against the reference (degrees, a lag positive)."""
    return figures["ph_lo_deg"] - figures["ph_hi_deg"]


def hand_lag(figures, f_hi):
    """The lag 2*pi*f*0.5*cgg/gm (degrees) from the run's own operating point."""
    return math.degrees(2 * math.pi * f_hi * 0.5 * figures["cgg_f"] / figures["gm_s"])


def compare(measured, model, tolerance=TOLERANCE):
    """(ok, ratio): ok when both figures are finite, the model's positive and the ratio within
    1 +- tolerance."""
    if not (math.isfinite(measured) and math.isfinite(model)) or model <= 0:
        return False, float("nan")
    ratio = measured / model
    return abs(ratio - 1.0) <= tolerance, ratio


def corner_points(params, corners):
    """[(corner, vds)]: the tuned VDS of each corner at fc_hi (.param vtune_<corner>_hi, V)."""
    out = []
    for c in corners:
        name = f"vtune_{c.name}_hi"
        if name not in params:
            raise CheckError(f"the sizing has no .param {name}")
        out.append((c, params[name]))
    return out


def model_lag(tables, design, corner, vds, f_hi):
    """The model's lag of M1 at fc_hi (degrees) and its gate voltage at transconductor 2."""
    model = Model(tables, design, corner)
    if model.dev1 != NMOS:
        raise CheckError(f"M1 is {model.dev1}: the deck draws sg13_hv_nmos")
    vgs = model.vgs_at(model.cm[TRANSCONDUCTOR])
    tau = float(model.m1_lag(vds, TRANSCONDUCTOR))
    return math.degrees(2 * math.pi * f_hi * tau), vgs


def check_corner(tables, design, corner, vds, workdir, pdk_root=None):
    """One corner: {corner, vds, vgs, model, measured, hand, ratio, ok, error}."""
    p = design.params
    f_hi = design.spec.fc_hi_hz

    # fail the corner, not the check, so that every corner is reported
    row = {"corner": corner.name, "vds": vds, "vgs": float("nan"), "model": float("nan"),
           "measured": float("nan"), "hand": float("nan"), "ratio": float("nan"), "ok": False, "error": None}
    try:
        row["model"], row["vgs"] = model_lag(tables, design, corner, vds, f_hi)
        deck = lag_deck(p["m1_w"], p["m1_l"], p["m1_nf"], row["vgs"], vds, corner.process, corner.temp, f_hi,
                        f"M1 at {corner.name}, VDS {vds * 1e3:.4g} mV")
        figures = read_figures(run_deck(deck, workdir, pdk_root))
    except (CheckError, ModelError, TableError) as e:
        row["error"] = str(e)
        return row
    row["measured"] = measured_lag(figures)
    row["hand"] = hand_lag(figures, f_hi)
    row["ok"], row["ratio"] = compare(row["measured"], row["model"])
    return row


def corner_line(row):
    if row["error"]:
        return f"lagcheck: {row['corner']}, VDS {row['vds'] * 1e3:.4g} mV: FAIL: {row['error']}"
    return (f"lagcheck: {row['corner']}, VDS {row['vds'] * 1e3:.4g} mV: model {row['model']:.4g} deg, "
            f"measured {row['measured']:.4g} deg, ratio {row['ratio']:.4g} (allowed 1 +- {TOLERANCE:g}): "
            f"{'ok' if row['ok'] else 'outside'}")


def report(rows, design, ok):
    p = design.params
    f_hi = design.spec.fc_hi_hz
    lines = ["# M1 lag check", "",
             f"The sizing model gives the phase lag of a transconductor's output current at fc_hi "
             f"({f_hi / 1e6:g} MHz) as 2*pi*f*tau, with tau the lag time constant of one triode input "
             f"device M1 (Model.m1_lag of transconductor {TRANSCONDUCTOR}). The check runs M1 alone in "
             f"ngspice at each corner ({int(p['m1_nf'])} devices of {p['m1_w'] * 1e6:g} um x "
             f"{p['m1_l'] * 1e6:g} um, gate at the common mode, drain held at the corner's tuned VDS at "
             f"fc_hi) and takes the drain current's phase at fc_hi against its phase at "
             f"{F_REFERENCE / 1e3:g} kHz. The hand figure is 2*pi*f*0.5*cgg/gm from the run's own "
             f"operating point.", "",
             "| Corner | VDS (mV) | Model (deg) | Measured (deg) | Hand (deg) | Measured/model | Result |",
             "|---|---|---|---|---|---|---|"]
    for r in rows:
        result = "ok" if r["ok"] else ("failed: " + r["error"].replace("|", "/") if r["error"] else "outside")
        lines.append(f"| {r['corner']} | {r['vds'] * 1e3:.4g} | {r['model']:.4g} | {r['measured']:.4g} | "
                     f"{r['hand']:.4g} | {r['ratio']:.4g} | {result} |")
    lines += ["", f"Every corner must fall within 1 +- {TOLERANCE:g} of the model. "
              f"Result: {'PASS' if ok else 'FAIL'}.", ""]
    return "\n".join(lines)


def run(design, tables, corners, out=None, workdir=None, pdk_root=None, echo=print):
    """Each corner in a run folder of its own; returns (ok, rows). ok only when every corner ran
    and lies within the tolerance."""
    if not corners:
        raise CheckError("no corner to check")
    points = corner_points(design.params, corners)
    own = workdir is None
    workdir = workdir or tempfile.mkdtemp(prefix="lagcheck.")
    rows = []

    # run each corner in a folder of its own
    try:
        for corner, vds in points:
            folder = os.path.join(workdir, corner.name)
            os.makedirs(folder, exist_ok=True)
            row = check_corner(tables, design, corner, vds, folder, pdk_root)
            echo(corner_line(row), flush=True)
            rows.append(row)
    finally:
        if own:
            shutil.rmtree(workdir, ignore_errors=True)
    ok = all(r["ok"] for r in rows)

    # write the report
    if out:
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        with open(out, "w") as fh:
            fh.write(report(rows, design, ok))
    return ok, rows


def main(a):
    counts = a.counts or re.sub(r"\.param$", "", a.param) + ".counts.yaml"
    try:
        design = Design(a.param, counts, a.spec)
        corners = expand(read_corners(a.limits), a.corners)
        tables = Tables(a.tables, kit=char.kit_version())
        ok, rows = run(design, tables, corners, out=a.out, workdir=a.workdir)
    except (OSError, ParamError, SpecError, CornerError, PredictError, TableError, ModelError,
            char.CharError, CheckError) as e:
        print(f"lagcheck: FAIL: {e}")
        return 1
    failed = [r["corner"] for r in rows if not r["ok"]]
    print("lagcheck: PASS" if ok else f"lagcheck: FAIL: {', '.join(failed)}")
    if a.out:
        print(f"lagcheck: wrote {a.out}")
    return 0 if ok else 1
