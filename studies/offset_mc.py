"""The schematic Monte Carlo of the offset study's attempts (issue 9): the best structure of each
kind of the sweep (studies.offset_study, build/study/sweep.json) as a schematic variant of the
transconductor unit, 200 samples, fixed seed, at its lowest VDS at tt and at the corner where G
is largest, by studies.mc_unit; beside each, the model's figures at the same point (the
regulator's sigma of dVDS, one unit's offset sigma, the load pair's dI/I).

    python -m studies.offset_mc [--sweep build/study/sweep.json] [--out build/study/mc]
        [--samples 200] [--seed 7] [-j N]

Each result is written as OUT/ATTEMPT_CORNER.json: the studies.mc_unit JSON with the keys
'attempt' and 'model' added. A term of the Monte Carlo that misses the model's by more than 20%
is printed as a miss (and listed in the study's report); the run still ends 0 when every
simulation ran.
"""
import argparse
import json
import os
import subprocess
import sys
from types import SimpleNamespace

from kavsize.corners import read_corners
from kavsize.model import Model
from kavsize.params import read_params
from kavsize.spec import read_spec
from kavsize.tables import Tables

from . import offset_study as st

TOLERANCE = 0.20
# ngspice's operating point on many instances: gmin stepping (20 gm_unit instances at ff_cold,
# -40 C: 36 s against 100 s with source stepping alone), 300 devices a netlist and reltol 1e-5:
# with 600 and 1e-6, 13 operating points of two_path-023 (ff_cold) and ranges-139 (tt) fell back
# to ngspice's transient op, which is not a DC solution (make study of 2026-12-23)
MC_OPTIONS = ".option reltol=1e-5 abstol=1e-15 vntol=1e-9"
MC_MAX_DEVICES = 300
KINDS = ("baseline", "two_path", "pmos", "ranges")
# the variant cell of each (input, regulator) pair: file, subckt, its own .param
CELLS = {
    ("nmos", "folded"): ("build/netlist/gm_unit_fast.spice", "gm_unit_fast", "sizing/lpf_bridge.param"),
    ("nmos", "two_path"): ("studies/variants/gm_unit_2p.spice", "gm_unit_2p", "studies/variants/gm_unit_2p.param"),
    ("pmos", "folded"): ("studies/variants/gm_unit_pin.spice", "gm_unit_pin", "studies/variants/gm_unit_pin.param"),
}
# regulator sizings whose variant failed this Monte Carlo for a kind (the run named, written down
# here so that the plan proves the next best candidate of that kind)
EXCLUDE = {
    "ranges": {"two_path_2x": "gm_unit_2p with the two_path_2x sizes (slow pair 48 x 10/3.3 um, tail 6 x M5) "
                              "at VDS 200 mV, vcm 1.35 V, tt: 5 of 200 samples had a gm of the other sign "
                              "(no working regulator loop); studies.mc_unit --samples 200 --seed 7, "
                              "2026-12-23"},
}

# the sizes of a candidate that its variant's .param must carry
SIZES = ("m1_w", "m1_l", "m1_nf", "m3_w", "m3_l", "m6_w", "m6_l", "m10_w", "m10_l",
         "ms3_w", "ms3_l", "ms10_w", "ms10_l", "islow")


def variant_sizes(subckt, p, base):
    """The candidate's sizes in the names of its variant's .param: those that differ from the
    committed sizing, the slow path's always, and for the PMOS-input variant M1's and the
    regulator's always."""
    ch = {k: p[k] for k in SIZES if k in p and p[k] != base.get(k)}
    if subckt == "gm_unit_pin":
        names = {"m1_w": "pm1_w", "m1_l": "pm1_l", "m1_nf": "pm1_nf", "m3_w": "pm3_w", "m3_l": "pm3_l",
                 "m6_w": "pm6_w", "m6_l": "pm6_l", "m10_w": "pm10_w", "m10_l": "pm10_l"}
        # every size of M1 and of the regulator, changed or not: the variant's own defaults are
        # its designer's, the model's are the sizing's
        return {names[k]: p[k] for k in names}
    out = {k: v for k, v in ch.items() if k.startswith("m1_") or k in ("m3_w", "m3_l", "m6_w", "m6_l", "m10_w", "m10_l")}
    if subckt == "gm_unit_2p":
        ms_w = 10e-6
        m = p["ms3_w"] / ms_w
        t = p["islow"] / p["ireg"]
        if abs(m - round(m)) > 1e-6 or abs(t - round(t)) > 1e-6:
            raise McError(f"gm_unit_2p draws the slow pair as 10 um devices and its tail as M5's: "
                          f"ms3_w {p['ms3_w']:g} or islow {p['islow']:g} is not a whole multiple")
        out.update({"ms_m": round(m), "ms_l": p["ms3_l"], "mst_m": round(t), "ml_w": p["ms10_w"],
                    "ml_l": p["ms10_l"] / 2})
    return out


class McError(RuntimeError):
    pass


def write_param(src, sizes, path):
    """A copy of the variant's .param with each size of `sizes` that it holds replaced; a size
    the candidate changed that the variant does not hold is an error."""
    lines, seen = [], set()
    with open(src) as fh:
        for raw in fh:
            s = raw.strip()
            if s.startswith(".param "):
                name = s[7:].split("=")[0].strip()
                if name in sizes:
                    raw = f".param {name} = {sizes[name]:.6g}\n"
                    seen.add(name)
            lines.append(raw)
    missing = set(sizes) - seen
    if missing:
        raise McError(f"{src} holds no .param {', '.join(sorted(missing))}")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(f"* written by studies.offset_mc from {src}: the sizes of one study candidate\n")
        fh.writelines(lines)


def plan(sweep, tables, base, spec, corners):
    """[(attempt name, kind, design, cell, points)] with points [(corner, vds, cm)] for the best
    of each kind: the lowest VDS at tt (tuned to fc_lo, or the window's bottom) and the corner
    with the largest G at its lowest VDS."""
    good = [r for r in sweep if "error" not in r]
    out = []
    for kind in KINDS:
        ks = [r for r in good if r["kind"] == kind]
        if not ks:
            continue
        r = st.pick(ks)
        note = ""
        ex = EXCLUDE.get(kind, {})
        if r["desc"]["reg"] in ex:
            note = (f"the best of the kind, {r['name']} ({st.describe(r['desc'])}), is not proved: "
                    f"{ex[r['desc']['reg']]}; the best of the others is proved")
            print(f"offset_mc: {kind}: {note}")
            ks = [x for x in ks if x["desc"]["reg"] not in ex]
            r = st.pick(ks)
        key = (r["desc"]["input"], st.REGULATORS[r["desc"]["reg"]][0])
        if key not in CELLS:
            # the best of the kind has no schematic variant: the best of those that have one
            built = [x for x in ks if (x["desc"]["input"], st.REGULATORS[x["desc"]["reg"]][0]) in CELLS]
            if not built:
                raise McError(f"{kind}: no candidate has a schematic variant")
            note = (f"the best of the kind, {r['name']} ({st.describe(r['desc'])}), has no schematic variant "
                    f"(a {key[0]} input with a {key[1]} regulator); the best of those that have one is proved")
            print(f"offset_mc: {kind}: {note}")
            r = st.pick(built)
        d = st.build(base, spec, r["desc"])
        d.counts.update(r["counts"])
        d.params.update({"load1_w": r["loads"][0], "load1_l": r["loads"][1],
                         "load2_w": r["loads"][2], "load2_l": r["loads"][3]})
        key = (d.structure.input, d.structure.regulator)
        if key not in CELLS:
            raise McError(f"{r['name']}: no schematic variant for a {key[0]} input with a {key[1]} regulator")
        pts = []
        for name, c in corners.items():
            m = Model(tables, d, c)
            if d.structure.vds_window is not None:
                v = d.structure.vds_window[0]
            else:
                _, v, _ = m.tune(spec.fc_lo_hz)
            if v is None:
                continue
            pts.append((name, v, m.g_factor(v, 2)))
        tt = next(p for p in pts if p[0] == st.TYPICAL)
        gmax = max(pts, key=lambda p: p[2])
        chosen = [tt] if gmax[0] == st.TYPICAL else [tt, gmax]
        out.append((r["name"], kind, d, CELLS[key], [(c, v) for c, v, _ in chosen], note, r))
    return out


def model_figures(tables, d, corner, vds):
    m = Model(tables, d, corner)
    ld = m.load(1, vds, 0)
    return {"sigma_reg": m.regulator()["sigma"], "unit_offset": m.unit_offset_sigma(vds, 2),
            "load_rel": ld["rel_sigma"], "load_i": ld["i"], "g": m.g_factor(vds, 2)}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="offset_mc")
    ap.add_argument("--sweep", default="build/study/sweep.json")
    ap.add_argument("--tables", default="build/char")
    # the first round's base: the hand start point, the committed sizing when that round ran
    ap.add_argument("--param", default="tests/cases/hand_start.param")
    ap.add_argument("--spec", default="spec/lpf_bridge.yaml")
    ap.add_argument("--limits", default="signoff/lpf.limits.toml")
    ap.add_argument("--out", default="build/study/mc")
    ap.add_argument("--samples", type=int, default=200)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--only", default=None, help="kinds to run, comma-separated (default: all)")
    ap.add_argument("--annotate-only", action="store_true",
                    help="simulate nothing: add the plan's note and candidate to results already written")
    a = ap.parse_args(argv)
    only = None if a.only is None else set(a.only.split(","))
    with open(a.sweep) as fh:
        sweep = json.load(fh)
    tables = Tables(a.tables)
    corners = {c.name: c for c in read_corners(a.limits)}
    base = read_params(a.param)
    spec = read_spec(a.spec)
    st.set_limits(spec)
    misses = []
    for name, kind, d, (cell, subckt, vparam), points, note, cand in plan(sweep, tables, base, spec, corners):
        if only is not None and kind not in only:
            continue
        ptxt = os.path.join(a.out, "params", f"{name}.param")
        write_param(vparam, variant_sizes(subckt, d.params, base), ptxt)
        for cname, vds in points:
            c = corners[cname]
            mo = model_figures(tables, d, c, vds)
            out = os.path.join(a.out, f"{name}_{cname}.json")
            if a.annotate_only:
                with open(out) as fh:
                    res = json.load(fh)
                res.update({"attempt": f"{kind}: {name}", "model": mo, "note": note,
                            "candidate": {"name": name, "describe": st.describe(cand["desc"]),
                                          "figures": cand["figures"], "counts": cand["counts"]}})
                with open(out + ".tmp", "w") as fh:
                    json.dump(res, fh, indent=1)
                os.replace(out + ".tmp", out)
                continue
            cmd = [sys.executable, "-m", "studies.mc_unit", "--cell", cell, "--subckt", subckt,
                   "--corner", c.process, "--vds", f"{vds:.4f}", "--input", d.structure.input,
                   "--samples", str(a.samples), "--seed", str(a.seed), "--vdd", f"{c.vdd:g}",
                   "--temp", f"{c.temp:g}", "--cap", c.cap or "typ", "--vcm", f"{d.structure.vcm_int:g}",
                   "--vcm-out", f"{d.structure.vcm_int:g}", "--param", ptxt,
                   "--load", f"{d.params['load1_w']:.4g},{d.params['load1_l']:.4g},{mo['load_i']:.4g}",
                   "--run-dir", os.path.join(a.out, "run", f"{name}_{cname}"), "--out", out, "-j", str(a.jobs),
                   "--options", MC_OPTIONS, "--max-devices", str(MC_MAX_DEVICES)]
            print("offset_mc:", " ".join(cmd[2:]), flush=True)
            r = subprocess.run(cmd)
            if r.returncode != 0:
                raise McError(f"{name} at {cname}: studies.mc_unit failed ({r.returncode})")
            with open(out) as fh:
                res = json.load(fh)
            res["attempt"] = f"{kind}: {name}"
            res["model"] = mo
            res["note"] = note
            res["candidate"] = {"name": name, "describe": st.describe(cand["desc"]), "figures": cand["figures"],
                                "counts": cand["counts"]}
            res["inputs"]["command"] = "python -m studies.mc_unit " + " ".join(cmd[3:])
            with open(out + ".tmp", "w") as fh:
                json.dump(res, fh, indent=1)
            os.replace(out + ".tmp", out)
            s = res["summary"]
            for label, meas, model in (("X - vtune sigma (p)", s["track_p_sigma"], mo["sigma_reg"]),
                                       ("X - vtune sigma (n)", s["track_n_sigma"], mo["sigma_reg"]),
                                       ("unit offset sigma", s["vos_sigma"], mo["unit_offset"]),
                                       ("load pair dI/I sigma", s.get("load_rel_sigma"), mo["load_rel"])):
                if meas is None:
                    raise McError(f"{out}: no {label}")
                ratio = meas / model
                line = f"{name} {cname} VDS {vds * 1e3:.0f} mV: {label} MC {meas:.4g} model {model:.4g} ratio {ratio:.3f}"
                print("offset_mc:", line)
                if abs(ratio - 1) > TOLERANCE:
                    misses.append(line)
    for m in misses:
        print("offset_mc: MISS (over 20%):", m)
    return 0


if __name__ == "__main__":
    sys.exit(main())
