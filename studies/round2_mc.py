"""Offset study, second round: Monte Carlo of gm_unit_2p at tt's band edges."""
import argparse
import datetime
import json
import math
import os
import shutil
import sys

from kavsize.codes import read_codes
from kavsize.corners import read_corners
from kavsize.model import Model
from kavsize.params import read_params
from kavsize.predict import Design
from kavsize.tables import Tables

from . import mc_unit, offset_mc

CELL = "studies/variants/gm_unit_2p.spice"
SUBCKT = "gm_unit_2p"
VARIANT_PARAM = "studies/variants/gm_unit_2p.param"
CORNER = "tt"
EDGES = ("fc_lo", "fc_hi")
MS_FINGER = 10e-6        # widest slow pair device of the variant (its ms_w as drawn)
TOLERANCE = offset_mc.TOLERANCE
# three instances a netlist and reltol 1e-5 (offset_mc's): with seven (600 devices) 9 of 58 op
# runs at tt, 176 mV fell back to ngspice's transient op, whose end point is not the DC solution
# (X - vtune off by up to 168 mV, gm of the other sign); studies.mc_unit now stops on it
MAX_DEVICES = offset_mc.MC_MAX_DEVICES
MC_OPTIONS = offset_mc.MC_OPTIONS
SIZING_FILES = ("lpf_bridge.param", "lpf_bridge.counts.yaml", "lpf_codes.tsv")


class Round2Error(RuntimeError):
    pass


# ---------------------------------------------------------------- sizes

def slow_path(ms3_w, islow, ireg):
    """The sizing's slow pair and tail as gm_unit_2p draws them: ms_m devices of ms_w (no wider
    than MS_FINGER, same total W), and mst_m devices of M5's size, each carrying ireg."""
    if not (ms3_w > 0 and islow > 0 and ireg > 0):
        raise Round2Error(f"ms3_w {ms3_w:g}, islow {islow:g} and ireg {ireg:g} must be positive")

    # count the pair's devices; the small allowance keeps an exact multiple from rounding up
    ms_m = math.ceil(ms3_w / MS_FINGER - 1e-9)

    # round the tail to whole devices of M5's size
    mst_m = math.floor(islow / ireg + 0.5)
    if mst_m < 1:
        raise Round2Error(f"islow {islow:g} A is less than half of ireg {ireg:g} A: no slow tail device")
    return {"ms_m": ms_m, "ms_w": ms3_w / ms_m, "mst_m": mst_m, "islow": mst_m * ireg,
            "islow_sizing": islow, "ms3_w": ms3_w}


def variant_sizes(p, variant):
    """The .param values of gm_unit_2p for the sizing p: every size the variant's .param holds
    taken from p, and the slow path mapped by slow_path. Returns (sizes, slow_path figures)."""
    slow = slow_path(p["ms3_w"], p["islow"], p["ireg"])
    sizes = {k: v for k, v in p.items() if k in variant}

    # hand offset_mc a pair of whole 10 um devices and the rounded tail (it refuses others),
    # then set the device width that keeps the sizing's total W
    grid = dict(p, ms3_w=slow["ms_m"] * MS_FINGER, islow=slow["islow"])
    sizes.update(offset_mc.variant_sizes(SUBCKT, grid, grid))
    sizes["ms_w"] = slow["ms_w"]
    return sizes, slow


def mapping_text(slow, ms_l):
    return (f"slow pair ms3_w {slow['ms3_w'] * 1e6:.2f} um drawn as {slow['ms_m']} devices of "
            f"{slow['ms_w'] * 1e6:.4f} um x {ms_l * 1e6:.2f} um; slow tail islow "
            f"{slow['islow_sizing'] * 1e6:.3f} uA drawn as {slow['mst_m']} devices of M5's size, "
            f"{slow['islow'] * 1e6:.3f} uA; the model is evaluated at islow {slow['islow'] * 1e6:.3f} uA")


# ---------------------------------------------------------------- sizing and model

def load_sizing(folder, spec):
    """(Design, code rows) of the sizing folder; a missing file or a structure that gm_unit_2p
    does not draw fails."""
    if not os.path.isdir(folder):
        raise Round2Error(f"no sizing folder {folder}")
    for name in SIZING_FILES:
        if not os.path.isfile(os.path.join(folder, name)):
            raise Round2Error(f"{folder}: no {name}")
    d = Design(os.path.join(folder, SIZING_FILES[0]), os.path.join(folder, SIZING_FILES[1]), spec)
    s = d.structure
    if s.input != "nmos" or s.reg("matched") != "two_path":
        raise Round2Error(f"{folder}: the matched transconductors have a {s.input} input and a "
                          f"{s.reg('matched')} regulator; gm_unit_2p is an nmos input with a two_path one")
    return d, read_codes(os.path.join(folder, SIZING_FILES[2]))


def model_figures(tables, d, corner, vds):
    m = Model(tables, d, corner)
    return {"sigma_reg": m.regulator("matched")["sigma"], "unit_offset": m.unit_offset_sigma(vds, j=1),
            "g": m.g_factor(vds, 1), "vds": vds, "islow": d.params["islow"]}


# ---------------------------------------------------------------- the table

def _read(path, edge):
    if not os.path.isfile(path):
        raise Round2Error(f"no result {path}")
    try:
        with open(path) as fh:
            res = json.load(fh)
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise Round2Error(f"{path}: not JSON: {e}")
    if not isinstance(res, dict) or not isinstance(res.get("summary"), dict):
        raise Round2Error(f"{path}: no summary")
    want = {"summary": ("track_p_sigma", "track_n_sigma", "vos_sigma", "count"),
            "model": ("sigma_reg", "unit_offset", "g", "vds"),
            "inputs": ("seed", "vds")}
    for part, keys in want.items():
        block = res.get(part)
        if not isinstance(block, dict):
            raise Round2Error(f"{path}: no {part}")
        for k in keys:
            v = block.get(k)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise Round2Error(f"{path}: {part}.{k} = {v!r} is not a number")
    for k in ("sigma_reg", "unit_offset"):
        if res["model"][k] <= 0:
            raise Round2Error(f"{path}: model.{k} = {res['model'][k]!r} is not positive")
    if not isinstance(res.get("edge"), dict) or res["edge"].get("edge") != edge:
        raise Round2Error(f"{path}: not the {edge} row")
    return res


def rows(folder):
    """(markdown table lines, misses) of the two band edges' results in folder."""
    if not os.path.isdir(folder):
        raise Round2Error(f"no result folder {folder}")
    head = ("| edge | VDS mV | G | samples | seed | X - vtune sigma a half mV (p, n) | model sigma(dVDS) mV "
            "| unit offset sigma mV | model unit offset mV | ratio MC/model (p, n, offset) | within 20% | command |")
    lines = [head, "|" + " --- |" * 12]
    misses = []
    for edge in EDGES:
        path = os.path.join(folder, f"{CORNER}_{edge}.json")
        res = _read(path, edge)
        s, mo = res["summary"], res["model"]
        vds_mv = res["inputs"]["vds"] * 1e3
        checks = (("p", "X - vtune sigma (p)", s["track_p_sigma"], mo["sigma_reg"]),
                  ("n", "X - vtune sigma (n)", s["track_n_sigma"], mo["sigma_reg"]),
                  ("offset", "unit offset sigma", s["vos_sigma"], mo["unit_offset"]))
        ratios, out = [], []
        for short, label, mc, model in checks:
            ratio = mc / model
            ratios.append(f"{ratio:.2f}")
            if abs(ratio - 1) > TOLERANCE:
                out.append(short)
                misses.append(f"{CORNER} {edge}, VDS {vds_mv:.1f} mV: {label} {mc * 1e3:.3f} mV against the "
                              f"model's {model * 1e3:.3f} mV, ratio {ratio:.3f}")
        command = res.get("command", res["inputs"].get("command", ""))
        date = res.get("date", "")
        lines.append(f"| {edge} | {vds_mv:.1f} | {mo['g']:.2f} | {s['count']} "
                     f"| {res['inputs']['seed']} | {s['track_p_sigma'] * 1e3:.3f}, {s['track_n_sigma'] * 1e3:.3f} "
                     f"| {mo['sigma_reg'] * 1e3:.3f} | {s['vos_sigma'] * 1e3:.2f} | {mo['unit_offset'] * 1e3:.2f} "
                     f"| {' / '.join(ratios)} | {'yes' if not out else 'no: ' + ', '.join(out)} "
                     f"| `{command}`{' (' + date + ')' if date else ''} |")
    return lines, misses


# ---------------------------------------------------------------- run

def run(a, argv, echo=print):
    tables = Tables(a.tables)
    corner = {c.name: c for c in read_corners(a.limits)}[CORNER]
    d, codes = load_sizing(a.sizing, a.spec)
    variant = read_params(VARIANT_PARAM)

    # write the variant's .param and evaluate the model at the islow it draws
    sizes, slow = variant_sizes(d.params, variant)
    note = mapping_text(slow, sizes["ms_l"])
    echo(f"round2_mc: {note}")
    d.params["islow"] = slow["islow"]
    param = os.path.join(a.out, "params", f"{SUBCKT}.param")
    offset_mc.write_param(VARIANT_PARAM, sizes, param)

    command = "python -m studies.round2_mc " + " ".join(argv)
    date = datetime.date.today().isoformat()
    vcm = d.spec.vcm_v
    for edge in EDGES:
        row = [r for r in codes if r["corner"] == CORNER and r["edge"] == edge]
        if len(row) != 1:
            raise Round2Error(f"{a.sizing}: {len(row)} code table rows for {CORNER} {edge}")
        row = row[0]
        vds = row["vds_v"]
        model = model_figures(tables, d, corner, vds)

        # run the Monte Carlo at the tuned VDS
        out = os.path.join(a.out, f"{CORNER}_{edge}.json")
        run_dir = os.path.join(a.out, "run", f"{CORNER}_{edge}")
        # drop an earlier result and its runs, so that a failed run leaves none behind
        if os.path.exists(out):
            os.remove(out)
        shutil.rmtree(run_dir, ignore_errors=True)
        mc_argv = ["--cell", CELL, "--subckt", SUBCKT, "--corner", corner.process, "--vds", f"{vds:.6g}",
                   "--input", "nmos", "--samples", str(a.samples), "--seed", str(a.seed),
                   "--vdd", f"{corner.vdd:g}", "--temp", f"{corner.temp:g}", "--cap", corner.cap or "typ",
                   "--vcm", f"{vcm:g}", "--vcm-out", f"{vcm:g}", "--param", param,
                   "--run-dir", run_dir, "--out", out,
                   "-j", str(a.jobs), "--options", MC_OPTIONS,
                   "--max-devices", str(MAX_DEVICES)]
        echo(f"round2_mc: {CORNER} {edge}: VDS {vds * 1e3:.1f} mV (code {row['code']}), G {model['g']:.3f} "
             f"(code table {row['g']:.3f}); python -m studies.mc_unit {' '.join(mc_argv)}")
        if mc_unit.main(mc_argv, echo) != 0:
            raise Round2Error(f"{CORNER} {edge}: studies.mc_unit failed")

        # add the model's figures and the run's record
        with open(out) as fh:
            res = json.load(fh)
        res.update({"model": model, "edge": row, "mapping": dict(slow, note=note), "command": command,
                    "date": date})
        with open(out + ".tmp", "w") as fh:
            json.dump(res, fh, indent=1)
        os.replace(out + ".tmp", out)
        echo(f"round2_mc: {CORNER} {edge}: {res['summary']['count']} samples in {res['seconds']:.1f} s; wrote {out}")

    lines, misses = rows(a.out)
    for line in lines:
        echo(line)
    for m in misses:
        echo(f"round2_mc: MISS (over {TOLERANCE:.0%}): {m}")
    return lines, misses


def parser():
    ap = argparse.ArgumentParser(prog="python -m studies.round2_mc", description=__doc__.split("\n")[0])
    ap.add_argument("--sizing", default="sizing")
    ap.add_argument("--out", default="build/study/mc2")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--tables", default="build/char")
    ap.add_argument("--spec", default="spec/lpf_bridge.yaml")
    ap.add_argument("--limits", default="signoff/lpf.limits.toml")
    return ap


def main(argv=None, echo=print):
    argv = list(sys.argv[1:] if argv is None else argv)
    a = parser().parse_args(argv)
    try:
        run(a, argv, echo)
    except (Round2Error, offset_mc.McError, ValueError) as e:
        print(f"round2_mc: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
