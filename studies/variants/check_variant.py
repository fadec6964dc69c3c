"""Bench runner of a transconductor unit variant (pins inp inn outp outn vtune vbp vbn vbcas vdd vss).

Checks, each at the corners of the specification (signoff/lpf.limits.toml):
  track     op at VDS 50, 100, 200, 400, 600 mV: X - vtune of each half (track_p_mv, track_n_mv),
            gm at 1 kHz (gm_us), real gm at 1 MHz (gm1m_us), input capacitance (cin_ff),
            output resistance at outp (rout_mohm), peak of X/vtune from 1 kHz to 1 GHz and its
            frequency (reg_peak_db, reg_peak_mhz), -3 dB point of X/vtune (reg_bw_mhz), the cell's
            current from its vdd pin (idd_ua), the M1 branch current of the two halves
            (ibranch_ua); on request gm of named devices (--gm), saturation margins (--sat) and
            the corner of a low-pass node (--lp-node)
  step      transient, 10 us, 1 ns steps: vtune stepped at 0.5 us so that VDS rises 10 mV, from
            VDS 50, 200, 600 mV: overshoot (step_over_pct), last time X is more than 0.2 mV (2 %)
            off its final value (step_settle_us), X's peak-to-peak over the last tenth of the
            window (step_tail_pp_uv: sustained ringing if not small), crossings of the final value
            (step_crossings)
  mc        tt only: N instances in one netlist, mos_tt_mismatch, .option seed, VDS 50 mV:
            mean and sigma of X - vtune over the 2N halves (mc_track_mean_mv, mc_track_sigma_mv)
            and of the input-referred offset, each instance's DC output current difference over its
            own gm (mc_vos_mean_mv, mc_vos_sigma_mv); --mc-only REGEX keeps mismatch on the
            matching instances alone (one group's share)
  area      gate area W*L*m of the cell's MOS devices, cap_cmim area, and the area of the
            devices whose instance names start with each --group prefix

Bias as the gm bench: vbp from a PMOS diode of the tail's size (m5) carrying ireg from vdd, vbn
from an NMOS diode of the sinks' size (m6), vbcas from an NMOS diode of the mbc size, each fed
ireg (bench devices without mismatch). Inputs at vcm, outputs held at vcm. vtune = VDS
(--input nmos) or vdd - VDS (--input pmos). The cell's vdd pin has its own source (idd_ua).
gm sign: positive means more current into the cell at outp as inp rises (the gm bench's sense).
op_failed counts ngspice operating points that did not converge in a run: any value but 0 voids
that run's figures.

    python3 studies/variants/check_variant.py --cell studies/variants/gm_unit_2p.spice \
        --subckt gm_unit_2p --param studies/variants/gm_unit_2p.param --input nmos --corner all

One thread an ngspice run (kavsize.gmcheck.ngspice_dir); runs go side by side (--jobs). PDK_ROOT
must be set (the Makefile sets it). Run folders stay in --workdir (default: a new temporary folder).
Prints "name = value" lines; a 'corner = NAME' line opens each corner's block.
"""
import argparse
import concurrent.futures as cf
import math
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
sys.path.insert(0, ROOT)

from kavsize.corners import read_corners, expand  # noqa: E402
from kavsize.gmcheck import ngspice_dir  # noqa: E402
from kavsize.params import read_params  # noqa: E402

VDS_MV = (50, 100, 200, 400, 600)
STEP_VDS_MV = (50, 200, 600)
STEP_MV = 10.0
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def header(corner, cell, param, mismatch=False, seed=None):
    cap = corner.cap or "typ"
    mos = f"mos_{corner.process}" + ("_mismatch" if mismatch else "")
    lines = [f"* check_variant: run at {corner.name}, {corner.process}, {corner.vdd:g} V, {corner.temp:g} C, cap {cap}",
             f".lib cornerMOShv.lib {mos}",
             f".lib cornerCAP.lib cap_{cap}"]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".temp {corner.temp:g}",
              f".include {os.path.abspath(param)}",
              f".include {os.path.abspath(cell)}",
              f"Vdd vdd 0 {corner.vdd:g}",
              "* the cell's own supply pin, to read its current",
              f"Vddc vddc 0 {corner.vdd:g}",
              "Vss vss 0 0",
              "* bias references (as benches/gm.spice)",
              "Ibp vbp 0 {ireg}",
              "XMbp vbp vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m=1 mm_ok=0",
              "Ibn vdd vbn {ireg}",
              "XMbn vbn vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1 mm_ok=0",
              "Ibc vdd vbcas {ireg}",
              "XMbc vbcas vbcas vss vss sg13_hv_nmos w={mbc_w} l={mbc_l} ng=1 m=1 mm_ok=0"]
    return lines


def vtune_of(vds, corner, inp):
    return vds if inp == "nmos" else corner.vdd - vds


def track_deck(corner, a):
    sgn = -1 if a.input == "nmos" else 1
    models = {d[0].lower(): d[5] for d in parse_devices(a.cell, a.subckt, read_params(a.param))}
    gm_lines = []
    for inst in (a.gm.split(",") if a.gm else []):
        mod = models[inst.lower()]
        gm_lines += [f"let gmi = @n.xdut.{inst.lower()}.n{mod}[gm] * 1e6", f"echo gm_{inst}_us = $&gmi"]
    for inst in (a.sat.split(",") if a.sat else []):
        mod = models[inst.lower()]
        base = f"@n.xdut.{inst.lower()}.n{mod}"
        gm_lines += [f"let sm = (abs({base}[vds]) - abs({base}[vdss])) * 1e3", f"echo sat_{inst}_mv = $&sm"]
    lp_lines = []
    if a.lp_node:
        lp_lines = [f"let hl = mag(v(xdut.{a.lp_node}))", "meas ac lpf when hl = 0.7071 fall = 1",
                    "let lpk = lpf / 1e3", "echo lp_khz = $&lpk"]
    lines = header(corner, a.cell, a.param)
    lines += ["Vinp inp 0 dc {vcm} ac 0.5",
              "Vinn inn 0 dc {vcm} ac 0.5 180",
              "Voutp outp 0 dc {vcm} ac 0",
              "Voutn outn 0 dc {vcm} ac 0",
              f"Vtune vtune 0 dc {vtune_of(0.05, corner, a.input):.6g} ac 0",
              f"Xdut inp inn outp outn vtune vbp vbn vbcas vddc vss {a.subckt}",
              ".control", "set noaskquit", "set wr_singlescale"]
    for vds in VDS_MV:
        vt = vtune_of(vds * 1e-3, corner, a.input)
        lines += [f"alter vtune dc = {vt:.6g}",
                  "op",
                  f"echo vds_mv = {vds}",
                  "let trp = (v(xdut.xp) - v(vtune)) * 1e3",
                  "let trn = (v(xdut.xn) - v(vtune)) * 1e3",
                  "echo track_p_mv = $&trp",
                  "echo track_n_mv = $&trn",
                  "let idd = -i(vddc) * 1e6",
                  "echo idd_ua = $&idd",
                  f"let ibr = {sgn} * (i(voutp) + i(voutn)) * 1e6",
                  "echo ibranch_ua = $&ibr"] + gm_lines + [
                  "let idc = i(voutn) - i(voutp)",
                  "set idcs = $&idc",
                  "let idc_na = idc * 1e9",
                  "echo idiff_na = $&idc_na",
                  "alter vinp acmag = 0.5", "alter vinn acmag = 0.5", "alter voutp acmag = 0",
                  "ac dec 1 1k 1meg",
                  "let dio = i(voutn) - i(voutp)",
                  "let iin = -i(vinp)",
                  "let gmv = real(dio[0]) * 1e6",
                  "let gmh = real(dio[3]) * 1e6",
                  "let cin = imag(iin[3]) / (2 * pi * 1e6 * 0.5) * 1e15",
                  "echo gm_us = $&gmv", "echo gm1m_us = $&gmh", "echo cin_ff = $&cin",
                  "let vos = 1e3 * $idcs / (gmv * 1e-6)",
                  "echo vos_mv = $&vos",
                  "alter vinp acmag = 0", "alter vinn acmag = 0", "alter voutp acmag = 1",
                  "ac lin 1 1k 1k",
                  "let rov = 1e-6 / real(-i(voutp))",
                  "echo rout_mohm = $&rov",
                  "alter voutp acmag = 0", "alter vtune acmag = 1",
                  "ac dec 20 1k 1g",
                  "let hx = mag(v(xdut.xp))",
                  "let pk = 20 * log10(vecmax(hx))",
                  "echo reg_peak_db = $&pk",
                  f"wrdata xac_{vds}.txt hx",
                  "meas ac regbw when hx = 0.7071 fall = 1",
                  "let bwm = regbw / 1e6",
                  "echo reg_bw_mhz = $&bwm"] + lp_lines + [
                  "alter vtune acmag = 0"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def step_deck(corner, a, vds_mv, tstop_us, outfile):
    v0 = vtune_of(vds_mv * 1e-3, corner, a.input)
    v1 = vtune_of((vds_mv + STEP_MV) * 1e-3, corner, a.input)
    t0 = tstop_us * 0.05
    lines = header(corner, a.cell, a.param)
    lines += ["Vinp inp 0 dc {vcm}",
              "Vinn inn 0 dc {vcm}",
              "Voutp outp 0 dc {vcm}",
              "Voutn outn 0 dc {vcm}",
              f"Vtune vtune 0 pwl(0 {v0:.6g} {t0:.6g}u {v0:.6g} {t0 + 0.001:.6g}u {v1:.6g})",
              f"Xdut inp inn outp outn vtune vbp vbn vbcas vddc vss {a.subckt}",
              ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              f"tran 1n {tstop_us:g}u 0 {tstop_us / 10000:.6g}u",
              f"linearize",
              f"wrdata {outfile} v(xdut.xp) v(vtune)",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), t0 * 1e-6, v0, v1


def mismatch_only(cell, subckt, pattern, workdir):
    """A copy of the cell in which every MOS instance of the subckt whose name does not match the
    regular expression `pattern` (case-insensitive, from the name's start) is drawn without mismatch
    (mm_ok=0): the Monte Carlo then shows that group's share alone."""
    rx = re.compile(pattern, re.I)
    out, inside = [], False
    for line in open(cell).read().splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            inside = line.split()[1] == subckt
        elif low.startswith(".ends"):
            inside = False
        elif inside and low.startswith("x") and ("sg13_hv_nmos" in low or "sg13_hv_pmos" in low):
            if not rx.match(line.split()[0]):
                line = line + " mm_ok=0"
        out.append(line)
    path = os.path.join(workdir, "cell_mm_only.spice")
    with open(path, "w") as fh:
        fh.write("\n".join(out) + "\n")
    return path


def mc_deck(corner, a, n):
    vt = vtune_of(0.05, corner, a.input)
    lines = header(corner, a.mc_cell, a.param, mismatch=True, seed=a.seed)
    lines += ["Vinp inp 0 dc {vcm} ac 0.5",
              "Vinn inn 0 dc {vcm} ac 0.5 180",
              f"Vtune vtune 0 dc {vt:.6g}"]
    for k in range(n):
        lines += [f"Voutp{k} outp{k} 0 dc {{vcm}}", f"Voutn{k} outn{k} 0 dc {{vcm}}",
                  f"Xu{k} inp inn outp{k} outn{k} vtune vbp vbn vbcas vddc vss {a.subckt}"]
    lines += [".control", "set noaskquit", "op"]
    for k in range(n):
        lines += [f"let trp = (v(xu{k}.xp) - v(vtune)) * 1e3", f"let trn = (v(xu{k}.xn) - v(vtune)) * 1e3",
                  "echo mc_track_mv = $&trp", "echo mc_track_mv = $&trn",
                  f"let idc{k} = i(voutn{k}) - i(voutp{k})"]
    lines += ["ac lin 1 1k 1k"]
    for k in range(n):
        lines += [f"let g = real(i(voutn{k}) - i(voutp{k}))", f"let vos = 1e3 * op1.idc{k} / g",
                  "echo mc_vos_mv = $&vos"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(text, name, workdir):
    folder = tempfile.mkdtemp(prefix=name + ".", dir=workdir)
    env = ngspice_dir(folder)
    with open(os.path.join(folder, "deck.sp"), "w") as fh:
        fh.write(text)
    r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                       text=True, timeout=1800)
    with open(os.path.join(folder, "run.log"), "w") as fh:
        fh.write(r.stdout + r.stderr)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {r.returncode}): {(r.stdout + r.stderr)[-1500:]}")
    figs = []
    text = r.stdout + r.stderr
    failed = sum(text.count(k) for k in ("DC solution failed", "operating point failed", "op failed"))
    figs.append(("op_failed", float(failed)))
    for line in r.stdout.splitlines():
        m = FIG.match(line)
        if m:
            try:
                figs.append((m.group(1), float(m.group(2))))
            except ValueError:
                figs.append((m.group(1), float("nan")))
    return figs, folder


def peak_freq(path):
    """Frequency (MHz) of the largest |X/vtune| in an ac file (frequency, magnitude)."""
    best = (-1.0, float("nan"))
    with open(path) as fh:
        for line in fh:
            f = line.split()
            try:
                fr, h = float(f[0]), float(f[1])
            except (ValueError, IndexError):
                continue
            if h > best[0]:
                best = (h, fr)
    return best[1] / 1e6


def analyse_step(path, t0, v0, v1, inp):
    """Figures of the X step; VDS sense (rising X for nmos, falling for pmos)."""
    ts, xs = [], []
    with open(path) as fh:
        for line in fh:
            f = line.split()
            try:
                ts.append(float(f[0]))
                xs.append(float(f[1]))
            except (ValueError, IndexError):
                continue
    sgn = 1.0 if inp == "nmos" else -1.0
    before = [x for t, x in zip(ts, xs) if t < t0]
    x0 = before[-1]
    after = [(t, x) for t, x in zip(ts, xs) if t >= t0]
    xf = after[-1][1]
    step = sgn * (xf - x0)
    dev = [sgn * (x - x0) for _, x in after]
    over = (max(dev) - step) / step * 100.0 if step else float("nan")
    band = 0.02 * STEP_MV * 1e-3
    settle = 0.0
    for t, x in after:
        if abs(x - xf) > band:
            settle = t - t0
    tail = [x for t, x in after if t > ts[-1] - 0.1 * (ts[-1] - t0)]
    pp = (max(tail) - min(tail)) * 1e6
    # crossings of the final value after the first arrival
    cross, prev = 0, None
    for _, x in after:
        s = 1 if x > xf + 0.1 * band else (-1 if x < xf - 0.1 * band else 0)
        if s and prev and s != prev:
            cross += 1
        if s:
            prev = s
    return [("step_mv", step * 1e3), ("step_over_pct", over), ("step_settle_us", settle * 1e6),
            ("step_tail_pp_uv", pp), ("step_crossings", cross)]


def parse_devices(cell, subckt, params):
    """[(name, kind, w, l, m)] of the subckt's X lines; kind 'mos' or 'cap'."""
    out, inside = [], False
    text = open(cell).read().replace("\n+", " ")
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        low = line.lower()
        if low.startswith(".subckt"):
            inside = line.split()[1] == subckt
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if not inside or not low.startswith("x"):
            continue
        toks = line.split()
        model = next((t for t in toks[1:] if "=" not in t and t.startswith(("sg13_", "cap_"))), None)
        if model is None:
            continue
        kv = dict(t.split("=", 1) for t in toks if "=" in t)

        def val(key, default):
            v = kv.get(key, default)
            v = str(v).strip("{}'")
            env = {k: params[k] for k in params}
            v2 = re.sub(r"(\d+(?:\.\d*)?)([munpf])\b", lambda mm: f"({mm.group(1)}*{ {'m': 1e-3, 'u': 1e-6, 'n': 1e-9, 'p': 1e-12, 'f': 1e-15}[mm.group(2)]})", v)
            return float(eval(v2, {"__builtins__": {}}, env))
        out.append((toks[0], "cap" if model.startswith("cap_") else "mos", val("w", 0), val("l", 0), val("m", 1), model))
    return out


def area_figs(a, params):
    devs = parse_devices(a.cell, a.subckt, params)
    um2 = lambda d: d[2] * d[3] * d[4] * 1e12  # noqa: E731
    figs = [("area_mos_um2", sum(um2(d) for d in devs if d[1] == "mos")),
            ("area_cap_um2", sum(um2(d) for d in devs if d[1] == "cap"))]
    for g in a.group:
        sel = [d for d in devs if d[0].upper().startswith(g.upper())]
        figs.append((f"area_{g}_um2", sum(um2(d) for d in sel)))
    return figs


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", required=True, help="SPICE file with the subckt")
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--param", required=True, help=".param file of the sizes")
    ap.add_argument("--input", choices=("nmos", "pmos"), default="nmos", help="kind of M1 (sets vtune)")
    ap.add_argument("--corner", default="all", help="all, or corner names, comma-separated")
    ap.add_argument("--checks", default="track,step,mc,area", help="of: track, step, mc, area")
    ap.add_argument("--mc-n", type=int, default=20, help="instances in the Monte Carlo netlist")
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--step-us", type=float, default=10.0, help="transient window (us)")
    ap.add_argument("--mc-only", default=None, metavar="REGEX",
                    help="Monte Carlo with mismatch on the instances matching REGEX only (e.g. 'XM(3|4)[pn]$')")
    ap.add_argument("--lp-node", default=None, metavar="NODE",
                    help="a node of the p half: print the -3 dB frequency of v(NODE)/vtune (lp_khz) at each VDS")
    ap.add_argument("--gm", default=None, metavar="INST,...",
                    help="instances of the cell (e.g. XMS3p,XM3p): print their gm (gm_INST_us) at each VDS")
    ap.add_argument("--sat", default=None, metavar="INST,...",
                    help="instances of the cell: print |VDS| - |VDSsat| (sat_INST_mv), the saturation margin")
    ap.add_argument("--group", action="append", default=[], help="instance-name prefix to sum the area of")
    ap.add_argument("--limits", default=os.path.join(ROOT, "signoff", "lpf.limits.toml"))
    ap.add_argument("--workdir", default=None, help="folder of the run folders (default: a temporary one)")
    ap.add_argument("--jobs", type=int, default=5)
    a = ap.parse_args(argv)
    checks = set(a.checks.split(","))
    corners = expand(read_corners(a.limits), a.corner)
    params = read_params(a.param)
    workdir = a.workdir or tempfile.mkdtemp(prefix="check_variant.")
    os.makedirs(workdir, exist_ok=True)
    a.mc_cell = mismatch_only(a.cell, a.subckt, a.mc_only, workdir) if a.mc_only else a.cell
    print(f"cell = {os.path.relpath(a.cell, ROOT)}")
    print(f"subckt = {a.subckt}")
    jobs = {}
    with cf.ThreadPoolExecutor(max_workers=a.jobs) as ex:
        for c in corners:
            if "track" in checks:
                jobs[(c.name, "track")] = ex.submit(run_deck, track_deck(c, a), f"{c.name}_track", workdir)
            if "step" in checks:
                for vds in STEP_VDS_MV:
                    folder_name = f"{c.name}_step{vds}"
                    text, t0, v0, v1 = step_deck(c, a, vds, a.step_us, "step.txt")
                    jobs[(c.name, f"step{vds}")] = (ex.submit(run_deck, text, folder_name, workdir), t0, v0, v1)
            if "mc" in checks and c.name == "tt":
                jobs[(c.name, "mc")] = ex.submit(run_deck, mc_deck(c, a, a.mc_n), "tt_mc", workdir)
        summary = {"track_max_mv": 0.0, "reg_peak_max_db": -1e9}
        for c in corners:
            print(f"corner = {c.name}")
            if "track" in checks:
                figs, folder = jobs[(c.name, "track")].result()
                vds = None
                for n, v in figs:
                    if n in ("regbw", "lpf"):
                        continue
                    print(f"{n} = {v:.6g}")
                    if n == "vds_mv":
                        vds = int(round(v))
                    if n == "reg_peak_db":
                        print(f"reg_peak_mhz = {peak_freq(os.path.join(folder, f'xac_{vds}.txt')):.4g}")
                    if n.startswith("track_"):
                        summary["track_max_mv"] = max(summary["track_max_mv"], abs(v))
                    if n == "reg_peak_db":
                        summary["reg_peak_max_db"] = max(summary["reg_peak_max_db"], v)
            if "step" in checks:
                for vds in STEP_VDS_MV:
                    fut, t0, v0, v1 = jobs[(c.name, f"step{vds}")]
                    sfigs, folder = fut.result()
                    print(f"step_vds_mv = {vds}")
                    print(f"op_failed = {int(dict(sfigs)['op_failed'])}")
                    for n, v in analyse_step(os.path.join(folder, "step.txt"), t0, v0, v1, a.input):
                        print(f"{n} = {v:.6g}")
            if "mc" in checks and c.name == "tt":
                figs, _ = jobs[(c.name, "mc")].result()
                print(f"op_failed = {int(dict(figs)['op_failed'])}")
                tr = [v for n, v in figs if n == "mc_track_mv"]
                vo = [v for n, v in figs if n == "mc_vos_mv"]

                def stats(xs):
                    m = sum(xs) / len(xs)
                    return m, math.sqrt(sum((x - m) ** 2 for x in xs) / (len(xs) - 1))
                mt, st = stats(tr)
                mv, sv = stats(vo)
                print(f"mc_instances = {a.mc_n}")
                print(f"mc_seed = {a.seed}")
                if a.mc_only:
                    print(f"mc_only = {a.mc_only}")
                print(f"mc_track_mean_mv = {mt:.4g}")
                print(f"mc_track_sigma_mv = {st:.4g}")
                print(f"mc_vos_mean_mv = {mv:.4g}")
                print(f"mc_vos_sigma_mv = {sv:.4g}")
    if "area" in checks:
        for n, v in area_figs(a, params):
            print(f"{n} = {v:.6g}")
    if "track" in checks:
        print(f"track_max_abs_mv = {summary['track_max_mv']:.4g}")
        print(f"reg_peak_max_db = {summary['reg_peak_max_db']:.4g}")
    print(f"workdir = {workdir}")


if __name__ == "__main__":
    main()
