"""Drawn unit cell against the sizing"""
import math
import os
import re
import shutil
import subprocess
import time

from .params import ParamError, read_params, spice_number

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACT_SCRIPT = os.path.join(ROOT, "layout", "extract.tcl")
TOLERANCE = 0.005
MAGIC_TIMEOUT = 600

NMOS, PMOS, CAP = "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"
CELLS = {"gm_unit_matched": "matched", "gm_unit_fast": "fast"}

# Devices of both halves of a unit, one row a role: W of one finger, L, and the fingers in each
# unit ("-" where the unit has none). A cap_cmim takes W and L as its own sides.
ROLES = (
    # role      model  w               l         fast       matched
    ("M1",      NMOS,  "m1_w",         "m1_l",   "2*m1_nf", "2*m1_nf"),
    ("MD1/MD2", NMOS,  "m1_w",         "m1_l",   "2",       "2"),
    ("M2",      NMOS,  "m2_w",         "m2_l",   "2",       "2"),
    ("M3/M4",   PMOS,  "m3_w",         "m3_l",   "4",       "4"),
    ("M5",      PMOS,  "m5_w",         "m5_l",   "2",       "2"),
    ("M6/M7",   NMOS,  "m6_w",         "m6_l",   "4",       "4"),
    ("M8/M9",   NMOS,  "m8_w",         "m8_l",   "4",       "4"),
    ("M10/M11", PMOS,  "m10_w",        "m10_l",  "4",       "4"),
    ("CC",      CAP,   "cc_w",         "cc_l",   "2",       "2"),
    ("RX/RV",   NMOS,  "mr_w",         "mr_l",   "-",       "4"),
    ("MST",     PMOS,  "mst_w",        "m5_l",   "-",       "2"),
    ("MS3/MS4", PMOS,  "ms3_w/ms3_nf", "ms3_l",  "-",       "4*ms3_nf"),
    ("MC3/MC4", PMOS,  "mc_w",         "mc_l",   "-",       "4"),
    ("ML3/ML4", NMOS,  "ms10_w",       "ms10_l", "-",       "4"),
)
UNITS = ("fast", "matched")


class DrawnError(RuntimeError):
    pass


class Group:
    def __init__(self, key):
        self.key = key
        self.roles = []
        self.count = 0
        self.width = 0.0

    def label(self):
        model = self.key[0]
        if len(self.key) == 3:
            return f"{model} {um(self.key[1] * 1e-9)} x {um(self.key[2] * 1e-9)}"
        if len(self.key) == 2:
            return f"{model} L={um(self.key[1] * 1e-9)}"
        return model


def um(metres):
    return f"{metres * 1e6:.3f}".rstrip("0").rstrip(".") + "u"


def grid(metres):
    """Snap to the 5 nm drawing grid, halves away from zero as the generators do."""
    return math.floor(metres * 2e8 + 0.5) / 2e8


def group_key(model, w, l):
    if model.startswith("cap_"):
        return (model, round(w * 1e9), round(l * 1e9))
    if w is not None and l is not None:
        return (model, round(l * 1e9))
    return (model,)


def role_of(cell):
    if cell not in CELLS:
        raise DrawnError(f"unknown cell {cell}: one of {', '.join(CELLS)}")
    return CELLS[cell]


# ---------------------------------------------------------------- expected devices

def evaluate(expression, params, path):
    """A product or quotient of parameter names and numbers, as in the table of roles."""
    tokens = re.split(r"([*/])", expression.replace(" ", ""))
    value = None
    operator = "*"
    for token in tokens:
        if token in ("*", "/"):
            operator = token
            continue
        if re.fullmatch(r"[0-9]+(\.[0-9]*)?", token):
            term = float(token)
        elif token in params:
            term = params[token]
        else:
            raise DrawnError(f"parameter {token} missing from {path}")
        value = term if value is None else (value * term if operator == "*" else value / term)
    return value


def expected(params, role, path="the sizing"):
    """{key: Group} of a unit from its sizing."""
    if role not in UNITS:
        raise DrawnError(f"unknown unit role {role}: one of {', '.join(UNITS)}")
    column = 4 + UNITS.index(role)
    groups = {}
    for row in ROLES:
        name, model, w, l = row[:4]
        count = row[column]
        if count == "-":
            continue
        n = evaluate(count, params, path)
        if n != round(n) or n < 1:
            raise DrawnError(f"{name}: {count} = {n:g} in {path} is not a positive whole number")
        width = grid(evaluate(w, params, path))
        length = grid(evaluate(l, params, path))
        if width <= 0 or length <= 0:
            raise DrawnError(f"{name}: W {w} or L {l} in {path} is not positive")
        key = group_key(model, width, length)
        g = groups.setdefault(key, Group(key))
        g.roles.append(name)
        g.count += int(round(n))
        g.width += int(round(n)) * width
    return groups


# ---------------------------------------------------------------- extracted netlist

def read_netlist(path, cell):
    """[(name, model, nets, w, l, fingers, total W)] of the one .subckt of an extracted netlist.
    Every line must be a comment, .subckt, .ends, .end or a device; w is the whole device's
    (all its nf fingers), m multiplies."""
    with open(path) as fh:
        raw = fh.read().splitlines()
    lines = []
    for n, text in enumerate(raw, 1):
        t = text.strip()
        if not t or t.startswith("*"):
            continue
        if t.startswith("+"):
            if not lines:
                raise DrawnError(f"{path}:{n}: continuation before any line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + t[1:])
            continue
        lines.append((n, t))
    if not lines:
        raise DrawnError(f"{path}: empty netlist")

    devices = []
    state = "before"
    for n, t in lines:
        word = t.split()[0].lower()
        if word == ".subckt":
            if state != "before":
                raise DrawnError(f"{path}:{n}: a second .subckt")
            name = t.split()[1] if len(t.split()) > 1 else ""
            if name != cell:
                raise DrawnError(f"{path}:{n}: .subckt {name}, not {cell}")
            state = "inside"
        elif word == ".ends":
            if state != "inside":
                raise DrawnError(f"{path}:{n}: .ends outside a .subckt")
            state = "after"
        elif word == ".end":
            if state != "after":
                raise DrawnError(f"{path}:{n}: .end before .ends")
        elif state == "inside" and re.match(r"[A-Za-z]", word):
            devices.append(device_line(t, f"{path}:{n}"))
        else:
            raise DrawnError(f"{path}:{n}: unparsed line: {t}")
    if state == "before":
        raise DrawnError(f"{path}: no .subckt {cell}")
    if state == "inside":
        raise DrawnError(f"{path}: .subckt {cell} has no .ends (cut short?)")
    if not devices:
        raise DrawnError(f"{path}: no devices in {cell}")
    return devices


def device_line(text, where):
    tokens = text.split()
    positional = []
    values = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            if not key or not value:
                raise DrawnError(f"{where}: unparsed parameter {token!r}: {text}")
            values[key.lower()] = value
        elif values:
            raise DrawnError(f"{where}: {token!r} after the parameters: {text}")
        else:
            positional.append(token)
    if len(positional) < 3:
        raise DrawnError(f"{where}: a device needs two nets and a model: {text}")
    model, nets = positional[-1], positional[:-1]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", model):
        raise DrawnError(f"{where}: model {model!r} is not a name: {text}")

    def number(key):
        try:
            return spice_number(values[key])
        except ParamError:
            raise DrawnError(f"{where}: {key}={values[key]} is not a number: {text}")

    def whole(key):
        if key not in values:
            return 1
        v = number(key)
        if v != round(v) or v < 1:
            raise DrawnError(f"{where}: {key}={values[key]} is not a positive whole number: {text}")
        return int(round(v))

    is_mos = "mos" in model
    if is_mos and len(nets) != 4:
        raise DrawnError(f"{where}: a MOS needs four nets: {text}")
    if (is_mos or model.startswith("cap_")) and not ("w" in values and "l" in values):
        raise DrawnError(f"{where}: no w or l: {text}")
    w = number("w") if "w" in values else None
    l = number("l") if "l" in values else None
    if (w is not None and w <= 0) or (l is not None and l <= 0):
        raise DrawnError(f"{where}: w or l not positive: {text}")
    m = whole("m")
    fingers = m * whole("nf") * whole("ng")
    return (tokens[0], model, nets, w, l, fingers, (w or 0.0) * m)


def drawn_groups(devices):
    groups = {}
    for name, model, nets, w, l, fingers, total in devices:
        key = group_key(model, w, l)
        g = groups.setdefault(key, Group(key))
        g.roles.append(name)
        g.count += fingers
        g.width += total
    return groups


# ---------------------------------------------------------------- comparison

def compare(want, have, tolerance=TOLERANCE):
    """(ok, rows): one row a group, expected groups first."""
    rows = []
    keys = list(want) + sorted((k for k in have if k not in want), key=str)
    for key in keys:
        e, d = want.get(key), have.get(key)
        label = (e or d).label()
        row = {"group": label, "roles": ", ".join(e.roles) if e else "-",
               "expected_count": e.count if e else 0, "expected_width": e.width if e else 0.0,
               "drawn_count": d.count if d else 0, "drawn_width": d.width if d else 0.0,
               "ratio": None, "verdict": "ok"}
        if e is None:
            row["verdict"] = "extra"
        elif d is None:
            row["verdict"] = "missing"
        else:
            row["ratio"] = d.width / e.width
            off = []
            if d.count != e.count:
                off.append("count")
            if abs(row["ratio"] - 1.0) > tolerance:
                off.append("W")
            if off:
                row["verdict"] = " and ".join(off) + " off"
        rows.append(row)
    return all(r["verdict"] == "ok" for r in rows), rows


def table(rows):
    head = ("group", "roles", "exp n", "exp W", "drawn n", "drawn W", "W ratio", "verdict")
    body = []
    for r in rows:
        body.append((r["group"], r["roles"], str(r["expected_count"]), um(r["expected_width"]),
                     str(r["drawn_count"]), um(r["drawn_width"]),
                     "-" if r["ratio"] is None else f"{r['ratio']:.4f}", r["verdict"]))
    widths = [max(len(line[i]) for line in [head] + body) for i in range(len(head))]
    return "\n".join("  ".join(c.ljust(wd) for c, wd in zip(line, widths)).rstrip()
                     for line in [head] + body)


def faults(rows):
    out = []
    for r in rows:
        if r["verdict"] == "ok":
            continue
        text = f"{r['group']}"
        if r["roles"] != "-":
            text += f" ({r['roles']})"
        text += f" {r['verdict']}"
        if r["ratio"] is not None:
            text += f" (n {r['drawn_count']}/{r['expected_count']}, W ratio {r['ratio']:.4f})"
        out.append(text)
    return "; ".join(out)


# ---------------------------------------------------------------- extraction

def extract(gds, cell, workdir, script=EXTRACT_SCRIPT):
    """Run Magic's extraction of one GDS cell into workdir; returns the netlist's path."""
    if not os.path.isfile(gds):
        raise DrawnError(f"no GDS {gds}")
    magic = shutil.which("magic")
    if magic is None:
        raise DrawnError("magic is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        raise DrawnError("PDK_ROOT is not set")
    rcfile = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    if not os.path.isfile(rcfile):
        raise DrawnError(f"no Magic setup {rcfile} (PDK_ROOT)")
    if not os.path.isfile(script):
        raise DrawnError(f"no extraction script {script}")

    # remove the last run's output, so that a failed run cannot leave it to be read
    os.makedirs(workdir, exist_ok=True)
    netlist = os.path.join(workdir, cell + ".spice")
    for old in (netlist, os.path.join(workdir, cell + ".ext")):
        if os.path.exists(old):
            os.remove(old)

    env = dict(os.environ, KAVSIZE_GDS=os.path.abspath(gds), KAVSIZE_CELL=cell,
               KAVSIZE_EXTRACT_DIR=os.path.abspath(workdir))
    log = os.path.join(workdir, "extract.log")
    try:
        r = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rcfile, script],
                           cwd=workdir, env=env, stdin=subprocess.DEVNULL,
                           capture_output=True, text=True, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise DrawnError(f"Magic extraction of {cell} ran past {MAGIC_TIMEOUT} s")
    with open(log, "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.isfile(netlist):
        tail = " | ".join((r.stderr or r.stdout).strip().splitlines()[-3:])
        raise DrawnError(f"Magic extraction of {cell} failed (exit {r.returncode}, {log}): {tail}")
    return netlist


def run(cell, gds=None, param="sizing/lpf_bridge.param", workdir=None, role=None):
    """(ok, text) of one drawn cell; role defaults to the cell's own."""
    role = role or role_of(cell)
    gds = gds or os.path.join("build", "gds", cell + ".gds")
    workdir = workdir or os.path.join("build", "drawn", cell)
    try:
        params = read_params(param)
    except (OSError, ParamError) as e:
        raise DrawnError(f"sizing: {e}")
    want = expected(params, role, param)

    start = time.monotonic()
    netlist = extract(gds, cell, workdir)
    devices = read_netlist(netlist, cell)
    seconds = time.monotonic() - start

    ok, rows = compare(want, drawn_groups(devices))
    lines = [f"drawn: {cell} ({role} unit) from {gds}, sizes of {param}",
             f"drawn: {len(devices)} devices extracted in {seconds:.1f} s ({netlist})",
             table(rows),
             f"drawn: {cell} PASS" if ok else f"drawn: {cell} FAIL: {faults(rows)}"]
    return ok, "\n".join(lines)


def main(args):
    try:
        ok, text = run(args.cell, args.gds, args.param, args.workdir)
    except DrawnError as e:
        print(f"drawn: {args.cell} FAIL: {e}")
        return 1
    print(text)
    return 0 if ok else 1
