"""Schematic Monte Carlo of a transconductor unit variant: SAMPLES instances of the cell in one
netlist, each instance one sample of the kit's mismatch.

    python -m studies.mc_unit --cell FILE.spice --subckt NAME --corner tt --vds 0.05
        [--input nmos|pmos] [--samples 200] [--seed 7] [--vdd 3.3] [--temp 27] [--cap typ|bcs|wcs]
        [--vcm 1.65] [--vcm-out 1.65] [--param sizing/lpf_bridge.param] [--xnodes xp,xn]
        [--load W,L,I] [--run-dir build/study/mc] [--out build/study/mc/NAME_CORNER.json] [-j 1]

The cell:
- its .subckt has exactly the pins inp inn outp outn vtune vbp vbn vbcas vdd vss, in any order;
- its X nodes (--xnodes, default xp,xn) are held at vtune by its regulators.
- --input nmos: vtune = VDS (X held VDS above vss); pmos: vtune = vdd - VDS (X held VDS below vdd).

The netlist:
- `.lib cornerMOShv.lib mos_<corner>_mismatch`, `.lib cornerCAP.lib cap_<cap>`, `.option seed`,
  `.temp`, the sizes .param file, the cell's text;
- vdd source; vbp, vbn, vbcas from ireg through the diodes of the gm bench (benches/gm.spice:
  m5, m6, mbc sizes), each mm_ok=0: nominal, shared by all instances;
- X1..XN of the cell on shared inp, inn, vtune, bias and supplies; each instance's outp and outn
  held at vcm_out by its own source to ground (Vop<i>, Von<i>), which reads its current;
- --load W,L,I: N pairs of current sources of the type opposite to the input device (nmos input:
  sg13_hv_pmos, source at vdd; pmos input: sg13_hv_nmos, source at vss), gates on a nominal diode
  (mm_ok=0) of the same size carrying I, drains held at vcm_out; per pair (I_a - I_b)/I.
- One netlist holds at most MAX_DEVICES devices (element lines of the cell's subckt, each kit
  device one, times N, plus the load pairs and the diodes). Above that the samples are split over
  equal runs; run k draws with seed SEED + 1000*k. Each instance is one sample; the seed fixes the
  draw.

The two operating points:
- op 1: inp = inn = vcm; op 2: inp = vcm + 1 mV, inn = vcm - 1 mV.
- Each op point is its own ngspice process on the same netlist and seed: the same draws (checked:
  the drawn delvto of every top-level kit MOS of the cell, of the load pairs and of the nominal
  diodes must agree between the two). A second `op` after `alter` in one process, solved by
  source stepping, missed the fresh solution by up to 46 pA a current on 25 gm_unit instances
  (gm off by up to 1.8%); a fresh op agrees with gmin stepping to 1e-13 A.
- `.option gminsteps=0 reltol=1e-6 abstol=1e-15 vntol=1e-9`: source stepping first. 100 gm_unit
  instances at tt: 23 s an op point; gmin stepping 163 s for the two. The tolerances lie far
  under the 4.5 nA step of gm*2 mV.

Per instance, Idiff = i(Von) - i(Vop): current into the cell at outp less at outn, the gm
bench's sense (gm_unit at tt, vtune 50 mV: gm +2.24 uS, the mean of 200 samples: more current
into outp as inp rises).
- gm = (Idiff2 - Idiff1) / 2 mV.
- vos = Idiff1 / gm: the bench's vos_mv sense; the DC source in series with inp that makes the
  same output; a planted +10 mV in series with inp reads +10 mV. Every gm must be non-zero and of
  one sign.
- track_p, track_n = V(X) - V(vtune) at op 1.

Output JSON: inputs, runs, per-sample arrays (gm S, vos V, track_p V, track_n V, load_rel), summary
(mean and sigma (n - 1) of each, count). Written under a temporary name, then renamed. A failed
run, a missing vector, an unparsed raw line, a draw that differs between the op runs or a sample
count short of SAMPLES: error, exit 1, nothing written.
"""
import argparse
import concurrent.futures
import json
import math
import os
import re
import shutil
import sys
import time

import numpy as np

from kavsize.char import CharError, ngspice_version, read_raw_op, run_ngspice
from kavsize.gmcheck import CheckError, ngspice_dir
from kavsize.params import ParamError, read_params, spice_number

PINS = ("inp", "inn", "outp", "outn", "vtune", "vbp", "vbn", "vbcas", "vdd", "vss")
CORNERS = ("tt", "ss", "ff")
CAPS = ("typ", "bcs", "wcs")
BIAS_PARAMS = ("ireg", "m5_w", "m5_l", "m6_w", "m6_l", "mbc_w", "mbc_l")
KIT_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
MAX_DEVICES = 5000
BIAS_DEVICES = 3
DVIN = 2e-3          # op 2: inp - inn
SEED_STEP = 1000     # run k of a split draws with seed + SEED_STEP*k
OPTIONS = ".option gminsteps=0 reltol=1e-6 abstol=1e-15 vntol=1e-9"
# ngspice falls back to a transient op when every stepping method fails; that run stops short of
# DC and has given gm of either sign and X off vtune by up to 168 mV, so it is an abort too
ABORT = re.compile(r"simulation\(s\) aborted|iteration limit reached|timestep too small|transient op started", re.I)


class McError(RuntimeError):
    pass


# ---------------------------------------------------------------- the cell

def _logical_lines(text):
    """SPICE lines with '+' continuations joined; comment lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def read_cell(path, subckt):
    """{'pins': [...], 'devices': n, 'mos': [(instance, model)]} of .subckt `subckt` in the file.
    Fails on a missing file, no such subckt or two, or pins other than PINS."""
    if not os.path.isfile(path):
        raise McError(f"no cell file {path}")
    with open(path, errors="replace") as fh:
        lines = _logical_lines(fh.read())
    name = subckt.lower()
    heads = [i for i, l in enumerate(lines)
             if l.lower().startswith(".subckt ") and len(l.split()) > 1 and l.split()[1].lower() == name]
    if len(heads) != 1:
        raise McError(f"{path}: {len(heads)} '.subckt {subckt}' lines (want 1)")
    i0 = heads[0]
    pins = []
    for tok in lines[i0].split()[2:]:
        if "=" in tok or tok.lower() == "params:":
            break
        pins.append(tok.lower())
    missing = [p for p in PINS if p not in pins]
    extra = [p for p in pins if p not in PINS]
    if missing or extra or len(set(pins)) != len(pins):
        raise McError(f"{path}: .subckt {subckt} pins {' '.join(pins)}: want exactly {' '.join(PINS)}"
                      + (f"; missing {' '.join(missing)}" if missing else "")
                      + (f"; unknown {' '.join(extra)}" if extra else ""))
    devices, mos, depth = 0, [], 0
    for l in lines[i0 + 1:]:
        low = l.lower()
        if low.startswith(".subckt"):
            depth += 1
            continue
        if low.startswith(".ends"):
            if depth == 0:
                break
            depth -= 1
            continue
        if depth or low.startswith("."):
            continue
        devices += 1
        toks = low.split()
        if toks[0].startswith("x"):
            for t in toks[1:]:
                if t in KIT_MOS:
                    mos.append((toks[0], t))
                    break
    else:
        raise McError(f"{path}: .subckt {subckt} has no .ends")
    if devices == 0:
        raise McError(f"{path}: .subckt {subckt} holds no element")
    return {"pins": pins, "devices": devices, "mos": mos}


def split_runs(samples, per_instance, fixed, limit=MAX_DEVICES):
    """Sample counts of the runs: one run if samples*per_instance + fixed <= limit, else the
    fewest equal runs that each hold at most limit devices."""
    if samples * per_instance + fixed <= limit:
        return [samples]
    per_run = (limit - fixed) // per_instance
    if per_run < 1:
        raise McError(f"one instance ({per_instance} devices) does not fit in {limit} devices")
    n = math.ceil(samples / per_run)
    base, rest = divmod(samples, n)
    return [base + (1 if k < rest else 0) for k in range(n)]


# ---------------------------------------------------------------- the deck

def _num(x):
    return f"{x:.9g}"


def fingerprints(cell, n, load):
    """Drawn delvto vectors that must agree between the op runs: every top-level kit MOS of each
    instance, each load device, and the nominal diodes (which must read 0)."""
    fp = []
    for i in range(1, n + 1):
        for inst, model in cell["mos"]:
            fp.append(f"@n.x{i}.{inst}.n{model}[delvto]")
        if load:
            for side in "ab":
                fp.append(f"@n.xl{side}{i}.n{load['model']}[delvto]")
    nominal = ["@n.xmbp.nsg13_hv_pmos[delvto]", "@n.xmbn.nsg13_hv_nmos[delvto]",
               "@n.xmbc.nsg13_hv_nmos[delvto]"]
    if load:
        nominal.append(f"@n.xld.n{load['model']}[delvto]")
    return fp, nominal


def deck(a, cell, n, seed, op, load):
    """The netlist of one run: n instances, op point 1 or 2, written to op.raw."""
    vtune = a.vds if a.input == "nmos" else a.vdd - a.vds
    dv = 0.0 if op == 1 else DVIN / 2
    order = {p: k for k, p in enumerate(cell["pins"])}
    lines = [f"* studies.mc_unit: {a.subckt} at {a.corner}, {n} instances, seed {seed}, op {op}",
             f".lib cornerMOShv.lib mos_{a.corner}_mismatch",
             f".lib cornerCAP.lib cap_{a.cap}",
             f".option seed={int(seed)}",
             a.options,
             f".temp {a.temp:g}",
             f".include {os.path.abspath(a.param)}",
             f".include {os.path.abspath(a.cell)}",
             f"Vdd vdd 0 {_num(a.vdd)}",
             "Vss vss 0 0",
             "* bias references of benches/gm.spice, nominal (mm_ok=0), shared",
             "Ibp vbp 0 {ireg}",
             "XMbp vbp vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m=1 mm_ok=0",
             "Ibn vdd vbn {ireg}",
             "XMbn vbn vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1 mm_ok=0",
             "Ibc vdd vbcas {ireg}",
             "XMbc vbcas vbcas vss vss sg13_hv_nmos w={mbc_w} l={mbc_l} ng=1 m=1 mm_ok=0",
             f"Vinp inp 0 {_num(a.vcm + dv)}",
             f"Vinn inn 0 {_num(a.vcm - dv)}",
             f"Vtune vtune 0 {_num(vtune)}"]
    saves = ["v(inp)", "v(inn)", "v(vtune)"]
    for i in range(1, n + 1):
        nets = {"outp": f"op{i}", "outn": f"on{i}"}
        conn = [nets.get(p, p) for p in sorted(cell["pins"], key=order.get)]
        lines += [f"X{i} {' '.join(conn)} {a.subckt}",
                  f"Vop{i} op{i} 0 {_num(a.vcm_out)}",
                  f"Von{i} on{i} 0 {_num(a.vcm_out)}"]
        saves += [f"i(vop{i})", f"i(von{i})"]
        if op == 1:
            saves += [f"v(x{i}.{a.xnodes[0]})", f"v(x{i}.{a.xnodes[1]})"]
    if load:
        m, rail = load["model"], load["rail"]
        size = f"w={_num(load['w'])} l={_num(load['l'])} ng=1 m=1"
        lines.append(f"* load pairs: {m}, source at {rail}, gate on the nominal diode, drain at vcm_out")
        if rail == "vdd":
            lines.append(f"Ild lg 0 {_num(load['i'])}")
        else:
            lines.append(f"Ild vdd lg {_num(load['i'])}")
        lines.append(f"XLd lg lg {rail} {rail} {m} {size} mm_ok=0")
        for i in range(1, n + 1):
            for side in "ab":
                lines += [f"XL{side}{i} dl{side}{i} lg {rail} {rail} {m} {size}",
                          f"VL{side}{i} dl{side}{i} 0 {_num(a.vcm_out)}"]
                saves.append(f"i(vl{side}{i})")
    fp, nominal = fingerprints(cell, n, load)
    saves += fp + nominal
    for k in range(0, len(saves), 16):
        lines.append(".save " + " ".join(saves[k:k + 16]))
    lines += [".control", "set filetype=ascii", "op", "write op.raw", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------- runs

def run_one(a, cell, n, seed, op, load, folder):
    """One ngspice process in a fresh folder; returns its op point {vector: value}."""
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    try:
        env = ngspice_dir(folder)
        log = run_ngspice(folder, deck(a, cell, n, seed, op, load), env)
    except (CheckError, CharError) as e:
        raise McError(str(e))
    with open(log, errors="replace") as fh:
        for line in fh:
            if ABORT.search(line):
                raise McError(f"ngspice reported '{line.strip()[:100]}'; log: {log}")
    try:
        return read_raw_op(os.path.join(folder, "op.raw"))
    except CharError as e:
        raise McError(f"{e}; log: {log}")


def _get(opv, key, where):
    """A vector of an op point; a device parameter (@...) may be written as v(@...)."""
    if key not in opv and key.startswith("@") and f"v({key})" in opv:
        key = f"v({key})"
    if key not in opv:
        raise McError(f"{where}: no vector {key}")
    v = opv[key]
    if not math.isfinite(v):
        raise McError(f"{where}: {key} = {v}")
    return v


def figures(a, cell, n, load, op1, op2, where):
    """Per-sample arrays of one run from its two op points."""
    vtune = a.vds if a.input == "nmos" else a.vdd - a.vds
    for opv, k, dv in ((op1, 1, 0.0), (op2, 2, DVIN / 2)):
        for node, want in (("v(inp)", a.vcm + dv), ("v(inn)", a.vcm - dv), ("v(vtune)", vtune)):
            got = _get(opv, node, f"{where} op {k}")
            if abs(got - want) > 1e-9:
                raise McError(f"{where} op {k}: {node} = {got:.9g} V, want {want:.9g} V")
    fp, nominal = fingerprints(cell, n, load)
    for key in fp + nominal:
        d1, d2 = _get(op1, key, f"{where} op 1"), _get(op2, key, f"{where} op 2")
        if d1 != d2 and abs(d1 - d2) > 1e-12 * max(abs(d1), abs(d2)):
            raise McError(f"{where}: {key} is {d1:.9g} in op 1 and {d2:.9g} in op 2: not the same draw")
    for key in nominal:
        d = _get(op1, key, f"{where} op 1")
        if d != 0.0:
            raise McError(f"{where}: {key} = {d:.4g}: the nominal diode has mismatch (mm_ok=0 not taken)")
    out = {"gm": [], "vos": [], "track_p": [], "track_n": []}
    if load:
        out["load_rel"] = []
    for i in range(1, n + 1):
        idiff = []
        for opv, k in ((op1, 1), (op2, 2)):
            idiff.append(_get(opv, f"i(von{i})", f"{where} op {k}") - _get(opv, f"i(vop{i})", f"{where} op {k}"))
        gm = (idiff[1] - idiff[0]) / DVIN
        out["gm"].append(gm)
        out["vos"].append(idiff[0] / gm if gm != 0 else float("nan"))
        vt = op1["v(vtune)"]
        out["track_p"].append(_get(op1, f"v(x{i}.{a.xnodes[0]})", f"{where} op 1") - vt)
        out["track_n"].append(_get(op1, f"v(x{i}.{a.xnodes[1]})", f"{where} op 1") - vt)
        if load:
            ia = _get(op1, f"i(vla{i})", f"{where} op 1")
            ib = _get(op1, f"i(vlb{i})", f"{where} op 1")
            if load["rail"] == "vss":
                ia, ib = -ia, -ib
            if not (ia > 0 and ib > 0):
                raise McError(f"{where}: load pair {i} carries {ia:.4g} A, {ib:.4g} A: not a source of I")
            out["load_rel"].append((ia - ib) / load["i"])
    return out


def _summary(res):
    s = {}
    for key in ("gm", "vos", "track_p", "track_n", "load_rel"):
        if key in res:
            x = np.array(res[key])
            s[f"{key}_mean"] = float(np.mean(x))
            s[f"{key}_sigma"] = float(np.std(x, ddof=1))
    s["count"] = len(res["gm"])
    return s


def run(a, argv, echo=print):
    t0 = time.monotonic()
    cell = read_cell(a.cell, a.subckt)
    if not os.path.isfile(a.param):
        raise McError(f"no sizes file {a.param}")
    try:
        p = read_params(a.param)
    except ParamError as e:
        raise McError(str(e))
    missing = [k for k in BIAS_PARAMS if k not in p]
    if missing:
        raise McError(f"{a.param}: no {', '.join(missing)} (the bias diodes need them)")
    load = None
    if a.load:
        f = a.load.split(",")
        if len(f) != 3:
            raise McError(f"--load {a.load}: want W,L,I")
        try:
            w, l, i = (spice_number(x) for x in f)
        except ParamError as e:
            raise McError(f"--load {a.load}: {e}")
        if not (w > 0 and l > 0 and i > 0):
            raise McError(f"--load {a.load}: W, L and I must be positive")
        model, rail = ("sg13_hv_pmos", "vdd") if a.input == "nmos" else ("sg13_hv_nmos", "vss")
        load = {"w": w, "l": l, "i": i, "model": model, "rail": rail}
    per = cell["devices"] + (2 if load else 0)
    sizes = split_runs(a.samples, per, BIAS_DEVICES + (1 if load else 0), a.max_devices)
    version = ngspice_version()
    base = os.path.join(a.run_dir, f"{a.subckt}_{a.corner}")
    jobs = []
    for k, n in enumerate(sizes):
        seed = a.seed + SEED_STEP * k
        for op in (1, 2):
            jobs.append((k, n, seed, op, os.path.join(base, f"run{k}_op{op}")))
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        futs = {ex.submit(run_one, a, cell, n, seed, op, load, folder): (k, op) for k, n, seed, op, folder in jobs}
        err = None
        for fu in concurrent.futures.as_completed(futs):
            try:
                results[futs[fu]] = fu.result()
            except McError as e:
                err = err or e
                for other in futs:
                    other.cancel()
        if err:
            raise err
    res = {}
    runs = []
    for k, n in enumerate(sizes):
        seed = a.seed + SEED_STEP * k
        where = os.path.join(base, f"run{k}")
        part = figures(a, cell, n, load, results[(k, 1)], results[(k, 2)], where)
        for key, v in part.items():
            res.setdefault(key, []).extend(v)
        runs.append({"folders": [os.path.join(base, f"run{k}_op1"), os.path.join(base, f"run{k}_op2")],
                     "seed": seed, "samples": n, "devices": n * per + BIAS_DEVICES + (1 if load else 0)})
    gm = np.array(res["gm"])
    if len(gm) != a.samples or any(len(v) != a.samples for v in res.values()):
        raise McError(f"{len(gm)} samples, want {a.samples}")
    if not (np.all(gm > 0) or np.all(gm < 0)):
        raise McError(f"gm of {int(np.sum(gm > 0))} samples positive, {int(np.sum(gm < 0))} negative, "
                      f"{int(np.sum(gm == 0))} zero: want one sign")
    summary = _summary(res)
    out = {"inputs": {"cell": a.cell, "subckt": a.subckt, "corner": a.corner, "input": a.input,
                      "vds": a.vds, "vtune": a.vds if a.input == "nmos" else a.vdd - a.vds,
                      "samples": a.samples, "seed": a.seed, "vdd": a.vdd, "temp": a.temp, "cap": a.cap,
                      "vcm": a.vcm, "vcm_out": a.vcm_out, "param": a.param, "xnodes": list(a.xnodes),
                      "load": ({"w": load["w"], "l": load["l"], "i": load["i"], "device": load["model"]}
                               if load else None),
                      "command": "python -m studies.mc_unit " + " ".join(argv), "ngspice": version},
           "units": {"gm": "S", "vos": "V", "track_p": "V", "track_n": "V", "load_rel": "1"},
           "runs": runs,
           "samples": res,
           "summary": summary,
           "seconds": round(time.monotonic() - t0, 1)}
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    tmp = a.out + ".tmp"
    with open(tmp, "w") as fh:
        json.dump(out, fh, indent=1)
    os.replace(tmp, a.out)
    s = summary
    head = f"mc_unit {a.subckt} {a.corner} VDS {a.vds * 1e3:g} mV, {s['count']} samples:"
    echo(f"{head} gm mean {s['gm_mean'] * 1e6:.4f} uS, sigma {s['gm_sigma'] * 1e6:.4f} uS")
    echo(f"{head} vos mean {s['vos_mean'] * 1e3:.3f} mV, sigma {s['vos_sigma'] * 1e3:.3f} mV")
    echo(f"{head} track_p mean {s['track_p_mean'] * 1e3:.4f} mV, sigma {s['track_p_sigma'] * 1e3:.4f} mV")
    echo(f"{head} track_n mean {s['track_n_mean'] * 1e3:.4f} mV, sigma {s['track_n_sigma'] * 1e3:.4f} mV")
    if load:
        echo(f"{head} load_rel mean {s['load_rel_mean'] * 1e2:.4f} %, sigma {s['load_rel_sigma'] * 1e2:.4f} %")
    echo(f"mc_unit: {len(jobs)} ngspice runs, {out['seconds']:.1f} s; wrote {a.out}")
    return out


def parser():
    ap = argparse.ArgumentParser(prog="python -m studies.mc_unit", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--corner", required=True)
    ap.add_argument("--vds", type=float, required=True)
    ap.add_argument("--input", default="nmos")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--vdd", type=float, default=3.3)
    ap.add_argument("--temp", type=float, default=27.0)
    ap.add_argument("--cap", default="typ")
    ap.add_argument("--vcm", type=float, default=1.65)
    ap.add_argument("--vcm-out", type=float, default=1.65)
    ap.add_argument("--param", default="sizing/lpf_bridge.param")
    ap.add_argument("--xnodes", default="xp,xn")
    ap.add_argument("--load", default=None)
    ap.add_argument("--run-dir", default="build/study/mc")
    ap.add_argument("--out", default=None)
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--max-devices", type=int, default=MAX_DEVICES, help="devices a netlist at most")
    ap.add_argument("--options", default=OPTIONS, help="the .option line of the deck")
    return ap


def check_args(a):
    if a.corner not in CORNERS:
        raise McError(f"--corner {a.corner}: want one of {', '.join(CORNERS)}")
    if a.cap not in CAPS:
        raise McError(f"--cap {a.cap}: want one of {', '.join(CAPS)}")
    if a.input not in ("nmos", "pmos"):
        raise McError(f"--input {a.input}: want nmos or pmos")
    if a.samples < 2:
        raise McError(f"--samples {a.samples}: want 2 or more (a sigma needs two)")
    if a.seed < 1:
        raise McError(f"--seed {a.seed}: want 1 or more")
    if a.jobs < 1:
        raise McError(f"-j {a.jobs}: want 1 or more")
    if not (a.vdd > 0 and 0 < a.vds < a.vdd):
        raise McError(f"--vds {a.vds:g} with --vdd {a.vdd:g}: want 0 < VDS < vdd")
    for name, v in (("--vcm", a.vcm), ("--vcm-out", a.vcm_out)):
        if not 0 < v < a.vdd:
            raise McError(f"{name} {v:g}: want between 0 and vdd {a.vdd:g}")
    x = [s.strip().lower() for s in a.xnodes.split(",")]
    if len(x) != 2 or not all(re.fullmatch(r"[a-z_][a-z0-9_]*", s) for s in x):
        raise McError(f"--xnodes {a.xnodes}: want two node names, p half first")
    a.xnodes = x
    if a.out is None:
        a.out = os.path.join(a.run_dir, f"{a.subckt}_{a.corner}.json")


def main(argv=None, echo=print):
    argv = list(sys.argv[1:] if argv is None else argv)
    a = parser().parse_args(argv)
    try:
        check_args(a)
        run(a, argv, echo)
    except McError as e:
        print(f"mc_unit: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
