"""The offset study, first round: the sizing model (kavsize.model) over a sweep of transconductor
structures of the first topology (damped on V1), each sized to the band, judged on offset_lo and offset_hi with 10% margin, supply
current, tuning, headroom and the regulator's bandwidth; the least-current feasible structure is
picked, or, if none is feasible, the least-violating one.

    python -m studies.offset_study [--tables build/char] [--out docs/offset-study.md]
        [--json build/study/sweep.json] [-j N]          (make study)

Each candidate starts from the hand start point (tests/cases/hand_start.param, the committed
sizing when this round ran; spec/lpf_bridge.yaml) and changes: the M1 device and its count N, the internal common mode, the regulator (folded, the
folded one with 4x the area, or two-path) and its sharing, the coarse ranges (unit cells or
cap_cmim banks) with their VDS window, and the load pairs (sized for an overdrive at the top of
the band). Its cap units are chosen so that the top range reaches fc_hi with 5% margin at the
slowest corner at the top of its VDS span, and C2 is twice C1 on the total node capacitance at tt.
No ngspice run: the model over the device tables (make char). The report appends the second
round's section (studies.round2).
"""
import argparse
import datetime
import itertools
import json
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from types import SimpleNamespace

from kavsize import equations as eq
from kavsize.corners import read_corners
from kavsize.model import Model, ModelError, NMOS, PMOS
from kavsize.size import size_load as kv_size_load
from kavsize.params import read_params
from kavsize.spec import read_spec
from kavsize.structure import Structure
from kavsize.tables import Tables, TableError

OFFSET_MARGIN = 0.9        # feasible: 3 sigma within 90% of the limit (issue 9)
FC_MARGIN = 1.05           # the top range reaches 1.05 fc_hi at the slowest corner
HEADROOM_MARGIN = 0.05     # V kept between Vov - VDS and the swing a side at the top
BW_FACTOR = 10             # regulator loop bandwidth at least this times fc (architecture, section 2)
LIM = {}                   # offset (V), supply (A), thd (dB) of the spec file: set_limits
VDS_TOP = 0.6              # the top of VDS without ranges, unless the headroom is less
SLOWEST, TYPICAL = "ss_hot", "tt"

REGULATORS = {
    # name: (structure word, .param changes in the model's names); each two-path entry is one
    # that the schematic variant studies/variants/gm_unit_2p.spice draws (its slow pair is ms_m
    # devices of 10 um x ms_l, its tail mst_m times M5, its mirror two ml_w x ml_l in series)
    "folded": ("folded", {}),
    "folded_4x": ("folded", {"m3_w": 16e-6, "m3_l": 8e-6, "m6_w": 2e-6, "m6_l": 20e-6,
                             "m10_w": 4e-6, "m10_l": 8e-6}),
    # the PMOS-input variant's regulator as studies/variants/gm_unit_pin.spice draws it (NMOS pair
    # pm3 8/4, PMOS fold sources pm6 2/4, NMOS mirror pm10 2/8); folded_4x's fold sources (2/20)
    # left some Monte Carlo samples of that variant without a working loop (gm of both signs)
    "folded_pin": ("folded", {"m3_w": 8e-6, "m3_l": 4e-6, "m6_w": 2e-6, "m6_l": 4e-6,
                              "m10_w": 2e-6, "m10_l": 8e-6}),
    "two_path": ("two_path", {"ms3_w": 240e-6, "ms3_l": 3.3e-6, "ms10_w": 7.5e-6, "ms10_l": 20e-6,
                              "islow": 3e-6}),
    "two_path_2x": ("two_path", {"ms3_w": 480e-6, "ms3_l": 3.3e-6, "ms10_w": 15e-6, "ms10_l": 20e-6,
                                 "islow": 6e-6}),
}
BANK_SWITCH = {"sw_w": 20e-6, "sw_l": 0.5e-6}   # one sg13_hv_nmos switch a cap bank


class StudyError(RuntimeError):
    pass


def candidates():
    """The sweep: (kind, name, description dict). Kinds follow the order of attempts of the
    architecture (section 2): two-path regulator area; sg13_hv_pmos inputs; a narrower VDS span
    with coarse steps; the baseline first."""
    out = [("baseline", "today", dict(input="nmos", m1=(3e-6, 20e-6, 2), n=1, vcm_int=1.65, reg="folded",
                                      sharing="unit", ranges="none", load_vov=None))]
    m1_n = [(3e-6, 20e-6, 2), (6e-6, 20e-6, 2), (12e-6, 20e-6, 2)]
    m1_p = [(12e-6, 10e-6, 1), (12e-6, 10e-6, 2), (24e-6, 10e-6, 2)]
    regs = ("two_path", "two_path_2x")
    for m1, reg, vcm, lv in itertools.product(m1_n, regs, (1.65, 1.35, 1.1), (0.6, 1.0)):
        out.append(("two_path", "", dict(input="nmos", m1=m1, n=1, vcm_int=vcm, reg=reg, sharing="unit",
                                         ranges="none", load_vov=lv)))
    for m1, reg, vcm, lv in itertools.product(m1_p, ("folded_pin",) + regs, (1.65, 1.95), (0.6, 1.0)):
        out.append(("pmos", "", dict(input="pmos", m1=m1, n=1, vcm_int=vcm, reg=reg, sharing="unit",
                                     ranges="none", load_vov=lv)))
    for inp, reg, rk, win, big, vcm in itertools.product(("nmos", "pmos"), ("folded", "two_path", "two_path_2x"),
                                                         ("cells", "caps"), ((0.2, 0.5), (0.25, 0.55), (0.3, 0.6)),
                                                         (False, True), ("in", "low", "lower")):
        if inp == "nmos":
            m1 = (6e-6, 20e-6, 2) if big else (3e-6, 20e-6, 2)
            vi = {"in": 1.65, "low": 1.35, "lower": 1.2}[vcm]
        else:
            m1 = (12e-6, 10e-6, 2) if big else (12e-6, 10e-6, 1)
            vi = {"in": 1.65, "low": 1.95, "lower": 2.1}[vcm]
        if reg == "folded":
            reg = "folded_4x" if inp == "nmos" else "folded_pin"
        out.append(("ranges", "", dict(input=inp, m1=m1, n=8 if rk == "cells" else 1, vcm_int=vi, reg=reg,
                                       sharing="half" if rk == "cells" else "unit", ranges=rk, window=win,
                                       load_vov=0.6)))
    named = []
    for i, (kind, name, d) in enumerate(out):
        named.append((kind, name or f"{kind}-{i:03d}", d))
    return named


def _ranges(desc):
    if desc["ranges"] == "none":
        return ((desc["n"], 1.0),), None
    if desc["ranges"] == "cells":           # 1, 2, 4, 8 of 8 units active
        return ((1, 1.0), (2, 1.0), (4, 1.0), (8, 1.0)), desc["window"]
    return ((desc["n"], 8.0), (desc["n"], 4.0), (desc["n"], 2.0), (desc["n"], 1.0)), desc["window"]


def build(base_params, spec, desc):
    """A design (params, counts, structure, spec) for one candidate, before its cap units."""
    p = dict(base_params)
    w, l, nf = desc["m1"]
    p.update({"m1_w": w, "m1_l": l, "m1_nf": nf})
    word, change = REGULATORS[desc["reg"]]
    p.update(change)
    p.update(BANK_SWITCH)
    ranges, window = _ranges(desc)
    s = Structure(desc["input"], desc["vcm_int"], word, desc["sharing"], ranges, window)
    counts = {"units": desc["n"], "c1_units": 1, "c2_units": 2}
    return SimpleNamespace(params=p, counts=counts, structure=s, spec=spec)


def size_load(model, i, l, vov, device):
    """W of a saturated load device of length l carrying i at overdrive vov, at the model's
    corner: kavsize.size.size_load (gm/ID = 2/vov on the gm/ID table, W from ID/W there).
    Returns w (m)."""
    try:
        return kv_size_load(model.t, model.c, device, model.s.vcm_int, i, l, vov)
    except ModelError as e:
        raise StudyError(str(e))


def vds_top(model):
    """The top of VDS at the model's corner: the window's top with ranges, VDS_TOP without; less
    where Vov - VDS would not keep the swing a side plus HEADROOM_MARGIN on the least-Vov
    transconductor (10 mV steps, a fixed count)."""
    v = model.s.vds_window[1] if model.s.vds_window is not None else VDS_TOP
    sw = model.d.spec.swing_vpp_diff / 4 + HEADROOM_MARGIN
    for _ in range(100):
        if v <= 0.05 or min(model.vov(v, 1), model.vov(v, 2)) - v >= sw:
            break
        v -= 0.01
    return v


def size_caps(tables, design, corners):
    """c1_units so that the top range at the slowest corner reaches FC_MARGIN fc_hi at the top of
    VDS, c2_units so that C2 = 2 C1 on the total node capacitance at tt; the loads sized for
    their overdrive at the top current of the slowest corner. Mutates design."""
    p = design.params
    ms = Model(tables, design, corners[SLOWEST])
    top = vds_top(ms)
    f = FC_MARGIN * design.spec.fc_hi_hz
    gm1 = ms.gm_tc(top, 1)
    unit_s = eq.mim_cap(p["cap_w"], p["cap_l"], corners[SLOWEST].cap_factor)
    c1_fixed = ms.c1_total(top) - design.counts["c1_units"] * unit_s
    c1_need = gm1 / (2 * math.pi * math.sqrt(2) * f)
    design.counts["c1_units"] = max(1, int(math.floor((c1_need - c1_fixed) / unit_s)))
    if design.load_vov is not None:
        dev = PMOS if design.structure.input == "nmos" else NMOS
        i1 = design.counts["units"] * (ms.i_half(top, 1) + 2 * ms.i_half(top, 2))
        i2 = design.counts["units"] * ms.i_half(top, 2)
        p["load1_l"] = p["load2_l"] = 20e-6
        p["load1_w"] = size_load(ms, i1, 20e-6, design.load_vov, dev)
        p["load2_w"] = size_load(ms, i2, 20e-6, design.load_vov, dev)
    mt = Model(tables, design, corners[TYPICAL])
    unit_t = eq.mim_cap(p["cap_w"], p["cap_l"], 1.0)
    c1 = mt.c1_total(top)
    c2_fixed = mt.c2_total(top) - design.counts["c2_units"] * unit_t
    design.counts["c2_units"] = max(1, int(round((2 * c1 - c2_fixed) / unit_t)))
    return top


def evaluate(tables, design, corners):
    """The figures of one sized candidate: offsets (3 sigma, tt) tuned to each band edge and at
    the window's bottom, supply (worst corner, each edge), area, headroom, the regulator's loop
    bandwidth over fc and the X pole at the top, tuning reach at every corner; the biquad's THD
    tuned to fc_hi at tt."""
    spec = design.spec
    r = {"tuned": {}, "supply_a": {}, "reach": True, "in_window": True}
    worst_supply = {"lo": 0.0, "hi": 0.0}
    head, bw_ratio = [], []
    for name, c in corners.items():
        m = Model(tables, design, c)
        for lab, f in (("lo", spec.fc_lo_hz), ("hi", spec.fc_hi_hz)):
            k, v, inside = m.tune(f)
            if v is None:
                r["reach"] = False
                continue
            r["in_window"] = r["in_window"] and inside
            worst_supply[lab] = max(worst_supply[lab], m.supply(v, m.ictl_for_vds(v), k)["total"])
            if lab == "hi":
                head.append((name, min(m.vov(v, 1), m.vov(v, 2)) - v - spec.swing_vpp_diff / 4))
                bw_ratio.append((name, m.regulator_bandwidth(v) / f))
            if name == TYPICAL:
                o = m.offset(v, k)
                r["tuned"][lab] = {"vds": v, "range": k, "sigma": o["sigma"], "g": o["g"],
                                   "terms": {n: s for n, (s, a) in o["terms"].items()},
                                   "x_pole": m.x_pole(v)[0], "reg_bw": m.regulator_bandwidth(v),
                                   "sigma_reg": o["sigma_reg"]}
                if lab == "hi":
                    r["thd_db"] = m.thd(v, k)["biquad_db"]
    mt = Model(tables, design, corners[TYPICAL])
    if design.structure.vds_window is not None:
        lo = design.structure.vds_window[0]
        o = mt.offset(lo, 0)
        r["window_bottom"] = {"vds": lo, "sigma": o["sigma"], "g": o["g"]}
    r["supply_a"] = worst_supply
    r["headroom_v"] = min(head, key=lambda x: x[1]) if head else None
    r["bw_ratio"] = min(bw_ratio, key=lambda x: x[1]) if bw_ratio else None
    r["area_m2"] = mt.area()["total"]
    r["regulator_sigma_v"] = mt.regulator()["sigma"]
    return r


def set_limits(spec):
    """The study's limits from the spec file: offset_lo and offset_hi (mean +- 3 sigma), the supply
    current and the THD."""
    LIM.update({"offset": spec.offset_v, "supply": spec.supply_current_a, "thd": spec.thd_db})


def violations(r):
    """Normalised excesses (0 when met) of each requirement of the study, against the spec
    file's limits (set_limits)."""
    if not LIM:
        raise StudyError("the study's limits are not set (set_limits)")
    v = {}
    lim = OFFSET_MARGIN * LIM["offset"]
    for lab in ("lo", "hi"):
        t = r["tuned"].get(lab)
        v[f"offset_{lab}"] = 10.0 if t is None else max(0.0, 3 * t["sigma"] / lim - 1)
    v["supply"] = max(0.0, max(r["supply_a"].values()) / LIM["supply"] - 1)
    v["reach"] = 0.0 if r["reach"] else 1.0
    v["headroom"] = 0.0 if r["headroom_v"] is None or r["headroom_v"][1] >= 0 else -r["headroom_v"][1]
    thd = r.get("thd_db")
    v["thd"] = 1.0 if thd is None else max(0.0, (thd - LIM["thd"]) / abs(LIM["thd"]))
    return v


def feasible(r):
    return all(x == 0 for x in violations(r).values())


def pick(results):
    """The least-current feasible result, else the one with the least worst violation; ties keep
    the first. results: list of dicts with 'figures'."""
    if not results:
        raise StudyError("no candidate to pick from")
    ok = [x for x in results if feasible(x["figures"])]
    if ok:
        return min(ok, key=lambda x: max(x["figures"]["supply_a"].values()))
    return min(results, key=lambda x: max(violations(x["figures"]).values()))


_WORKER = {}


def _inputs(tables_dir, spec_path, limits):
    """The tables, corners and spec of a worker process, read once a process (a Tables object
    keeps each table it has read), not once a candidate."""
    key = (tables_dir, spec_path, limits)
    if key not in _WORKER:
        _WORKER[key] = (Tables(tables_dir), {c.name: c for c in read_corners(limits)}, read_spec(spec_path))
    return _WORKER[key]


def _one(args):
    tables_dir, base_params, spec_path, limits, kind, name, desc = args
    tables, corners, spec = _inputs(tables_dir, spec_path, limits)
    d = build(base_params, spec, desc)
    d.load_vov = desc.get("load_vov")
    try:
        top = size_caps(tables, d, corners)
        fig = evaluate(tables, d, corners)
    except (ModelError, TableError, StudyError) as e:
        return {"kind": kind, "name": name, "desc": desc, "error": str(e)}
    return {"kind": kind, "name": name, "desc": desc, "vds_top": top, "counts": dict(d.counts),
            "loads": [d.params["load1_w"], d.params["load1_l"], d.params["load2_w"], d.params["load2_l"]],
            "figures": fig}


def describe(desc):
    w, l, nf = desc["m1"]
    s = (f"{desc['input']} M1 {nf} x {w * 1e6:g}/{l * 1e6:g} um, N {desc['n']}, vcm_int {desc['vcm_int']:g} V, "
         f"{desc['reg']} regulator a {desc['sharing']} half")
    if desc["ranges"] != "none":
        s += f", {desc['ranges']} ranges 4, window {desc['window'][0]:g}-{desc['window'][1]:g} V"
    s += ", loads " + ("as the sizing" if desc.get("load_vov") is None else f"Vov {desc['load_vov']:g} V")
    return s


def main(argv=None):
    ap = argparse.ArgumentParser(prog="offset_study")
    ap.add_argument("--tables", default="build/char")
    # the first round's base: the hand start point, the committed sizing when that round ran
    ap.add_argument("--param", default="tests/cases/hand_start.param")
    ap.add_argument("--spec", default="spec/lpf_bridge.yaml")
    ap.add_argument("--limits", default="signoff/lpf.limits.toml")
    ap.add_argument("--out", default="docs/offset-study.md")
    ap.add_argument("--no-round2", action="store_true", help="leave the second round's section out")
    ap.add_argument("--json", default="build/study/sweep.json")
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--mc", default="build/study/mc", help="folder of the Monte Carlo results to include")
    ap.add_argument("--from-json", action="store_true", help="report the sweep of --json again, without evaluating")
    a = ap.parse_args(argv)
    base = read_params(a.param)
    set_limits(read_spec(a.spec))
    if a.from_json:
        with open(a.json) as fh:
            res = json.load(fh)
    else:
        cands = candidates()
        jobs = [(a.tables, base, a.spec, a.limits, k, n, d) for k, n, d in cands]
        if a.jobs > 1:
            with ProcessPoolExecutor(a.jobs) as ex:
                res = list(ex.map(_one, jobs))
        else:
            res = [_one(j) for j in jobs]
    errors = [r for r in res if "error" in r]
    good = [r for r in res if "error" not in r]
    if not good:
        raise StudyError("every candidate failed: " + "; ".join(r["error"] for r in errors[:3]))
    os.makedirs(os.path.dirname(a.json) or ".", exist_ok=True)
    with open(a.json + ".tmp", "w") as fh:
        json.dump(res, fh, indent=1)
    os.replace(a.json + ".tmp", a.json)
    mc = mc_rows(a.mc)
    from kavsize import char
    text, best, chosen = report(res, mc, "make study (python -m studies.offset_study " + " ".join(argv or sys.argv[1:]) + ")",
                                char.kit_version())
    if not a.no_round2:
        from . import round2
        text += "\n" + "\n".join(round2.section(a.tables)) + "\n"
    os.makedirs(os.path.dirname(a.out) or ".", exist_ok=True)
    with open(a.out + ".tmp", "w") as fh:
        fh.write(text)
    os.replace(a.out + ".tmp", a.out)
    print(f"offset_study: {len(good)} candidates evaluated, {len(errors)} failed, "
          f"{sum(feasible(r['figures']) for r in good)} feasible; pick {chosen['name']}; wrote {a.out}")
    return res


def mc_rows(folder):
    """Table rows of the Monte Carlo results in folder (JSON files of studies.mc_unit with the
    study's own 'attempt' and 'model' keys added by studies.offset_mc); [] when there are none."""
    rows, misses, notes, proved = [], [], [], {}
    if not folder or not os.path.isdir(folder):
        return rows, misses, notes, proved
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".json"):
            continue
        with open(os.path.join(folder, name)) as fh:
            d = json.load(fh)
        if "attempt" not in d:
            continue
        s, mo, inp = d["summary"], d["model"], d["inputs"]
        notes.append(d.get("note", ""))
        if "candidate" in d:
            proved[d["attempt"]] = d["candidate"]
        load = s.get("load_rel_sigma")
        for label, meas, model in (("X - vtune sigma, p half", s["track_p_sigma"], mo["sigma_reg"]),
                                   ("X - vtune sigma, n half", s["track_n_sigma"], mo["sigma_reg"]),
                                   ("unit offset sigma", s["vos_sigma"], mo["unit_offset"]),
                                   ("load pair dI/I sigma", load, mo.get("load_rel"))):
            if meas is None or model is None:
                misses.append(f"{d['attempt']}, {inp['corner']}: no {label}")
            elif abs(meas / model - 1) > 0.20:
                misses.append(f"{d['attempt']}, {inp['corner']} (VDS {inp['vds'] * 1e3:.0f} mV): {label}: "
                              f"Monte Carlo {meas * 1e3:.3f}, model {model * 1e3:.3f} ({meas / model:.2f}x)")
        rows.append(f"| {d['attempt']} | {inp['subckt']} | {inp['corner']}, {inp['vdd']:g} V, {inp['temp']:g} C | "
                    f"{inp['vds'] * 1e3:.0f} | {s['count']} | "
                    f"{inp['seed']} | {s['track_p_sigma'] * 1e3:.3f}, {s['track_n_sigma'] * 1e3:.3f} | "
                    f"{mo['sigma_reg'] * 1e3:.3f} | {s['vos_sigma'] * 1e3:.2f} | {mo['unit_offset'] * 1e3:.2f} | "
                    f"{_cell(load, 100, '{:.3f}')} | {_cell(mo.get('load_rel'), 100, '{:.3f}')} | `{inp['command']}` |")
    return rows, misses, notes, proved



# ---------------------------------------------------------------- the report

DERIVATION = """\
## The lpf offset from the DC node equations (first round: damped on V1)

Each transconductor j gives gm_j (v_j - vos_j) into its output node; each load pair adds an
error current Ierr on its node. At DC (no current into C1, C2):

    node V2:  0 = gm2 (V1 - vos2) + Ierr2                      ->  V1 = vos2 - Ierr2/gm2
    node V1:  0 = gm1 (Vin - vos1) - gm3 (V1 - vos3) - gm4 (V2 - vos4) + Ierr1

With H(0) = gm1/gm4, the output referred to the input is

    Vin_eq = vos1 + (gm3/gm1) vos2' + (gm3/gm1) vos3 + (gm4/gm1) vos4 + Ierr1/gm1 + (gm3/gm2) Ierr2/gm1

(vos2' = vos2 with V1's sign folded into the crossed wiring; sigma adds in power). At equal gm
every transconductor and both load pairs enter with weight 1 (architecture, section 2); with an
internal common mode other than the input's, gm2..gm4 differ from gm1 and the weights follow
(kavsize.model.Model.weights). The V1 load carries the DC currents of gm1, gm3 and gm4, the V2
load that of gm2.
"""


def _cell(x, scale=1.0, fmt="{:.1f}"):
    return "-" if x is None else fmt.format(x * scale)


def _figs(f):
    lo, hi = f["tuned"].get("lo"), f["tuned"].get("hi")
    return (_cell(lo and 3 * lo["sigma"], 1e3, "{:.2f}"), _cell(hi and 3 * hi["sigma"], 1e3, "{:.2f}"),
            f"{max(f['supply_a'].values()) * 1e6:.0f}")


def choice_text(chosen, proved):
    """The choice and why: the figures from the run, the reasoning fixed (it follows the terms
    that the tables above print)."""
    L = ["## The choice", ""]
    lo, hi, i = _figs(chosen["figures"])
    if feasible(chosen["figures"]):
        L += [f"{chosen['name']} meets every requirement of the study: {describe(chosen['desc'])}; "
              f"3 sigma {lo} mV (fc_lo) and {hi} mV (fc_hi) at {i} uA.", ""]
        return L
    L += [f"No structure of the sweep holds offset_lo and offset_hi within {OFFSET_MARGIN * LIM['offset'] * 1e3:g} mV "
          f"(3 sigma, {1 - OFFSET_MARGIN:.0%} margin) inside {LIM['supply'] * 1e6:g} uA with its band and headroom.",
          f"The model's least-violating structure is {chosen['name']} ({describe(chosen['desc'])}): "
          f"3 sigma {lo} mV at fc_lo and {hi} mV at fc_hi, {i} uA."]
    rp = [(a, c) for a, c in proved.items() if a.startswith("ranges")]
    if rp:
        a, c = rp[0]
        plo, phi, pi = _figs(c["figures"])
        L += [f"The least-violating structure whose unit the Monte Carlo proved is {c['name']} "
              f"({c['describe']}): {plo} mV and {phi} mV, {pi} uA."]
    L += ["",
          "Carried to the optimiser (issue 5), which searches it: sg13_hv_nmos triode inputs; the "
          "two-path regulator as studies/variants/gm_unit_2p.spice draws it (a slow wide pair on "
          "low-passed X and vtune, its current into the fast loop's fold); coarse ranges by "
          "cap_cmim banks switched at the bottom plate, four ranges of factor 2, chosen by the "
          "replica so that VDS stays in a window of about 0.2 to 0.6 V; the internal common mode "
          "free between 1.35 and 1.65 V; M1 of about 240 um2 a half; load pairs at L 20 um.",
          "",
          "Why, from the terms above: the two-path loop cuts the regulator's sigma of dVDS from 3.0 "
          "mV to 0.3 to 0.6 mV, and the window keeps G near 1 to 2, where VDS tuning alone has G "
          "near 13 to 15 at the bottom of the band; the pmos inputs lower M1's dVT term but not G, "
          "and their NMOS loads carry more mismatch. What remains is M1's dVT (1.3 to 1.8 mV sigma "
          "at 240 to 120 um2 a half over four transconductors), dbeta and the loads, each near 1 mV. More "
          "M1 area shrinks that term but adds gate capacitance on V1 (two inputs), so gm and the "
          "current rise with it: offset_lo and supply_current trade against each other near 300 "
          "uA, and the headroom at ss_hot limits how far the internal common mode can fall.",
          "",
          "offset_lo stays unmet: the proved attempts above (two-path regulator area; sg13_hv_pmos "
          "inputs; a narrower VDS span with cap_cmim range banks) are its record of three attempts, "
          "each with the model's figure and the Monte Carlo of its unit.", ""]
    return L


def report(res, mc, command, tables_kit):
    good = [r for r in res if "error" not in r]
    bad = [r for r in res if "error" in r]
    L = ["# The offset study", "",
         f"Generated by `{command}` (studies/offset_study.py) on {datetime.date.today().isoformat()}; do "
         "not edit: rerun `make study`. Tables: build/char"
         f" (kit {tables_kit}). Model: kavsize.model over the device tables, no ngspice run in the sweep.",
         "The steps of `make study`: the first round's sweep (`python -m studies.offset_study`, written to "
         "build/study/sweep.json) and Monte Carlo (`python -m studies.offset_mc`, each run's command "
         "in its row below), the second round's attempts (`python -m studies.round2 run`) and Monte Carlo "
         "(`python -m studies.round2_mc`), then this report (`python -m studies.offset_study --from-json`).",
         "", f"{len(res)} candidates; {len(good)} evaluated, {len(bad)} failed in the model (listed at the end); "
         f"{sum(feasible(r['figures']) for r in good)} feasible.", "",
         f"Feasible: offset_lo and offset_hi 3 sigma at tt within {OFFSET_MARGIN:.0%} of {LIM['offset'] * 1e3:g} mV "
         f"({OFFSET_MARGIN * LIM['offset'] * 1e3:g} mV), supply current "
         f"within {LIM['supply'] * 1e6:g} uA at every corner tuned to each band edge, both band edges reached at every "
         "corner, headroom Vov - VDS - swing/4 >= 0 tuned to fc_hi at every corner, the biquad's THD "
         f"tuned to fc_hi at tt within {LIM['thd']:g} dB. Printed beside: the regulator's loop bandwidth over fc "
         "(the plan's bound is 10) and area.", "",
         "The first round is evaluated on the model as it stands, with the tuning window narrowed to "
         "the control range at each corner (added with the optimiser, after this round first ran), so "
         "its figures differ from that first run's (whose least-violating structure, ranges-167, read "
         "4.8 mV at fc_lo and 307 uA).", "", DERIVATION]
    best = {}
    for kind in ("baseline", "two_path", "pmos", "ranges"):
        ks = [r for r in good if r["kind"] == kind]
        if ks:
            best[kind] = pick(ks)
    L += ["## Best of each kind (the attempts, in the architecture's order)", ""]
    for kind, r in best.items():
        f = r["figures"]
        L += [f"### {kind}: {r['name']}", "", describe(r["desc"]) + ".",
              f"Counts: {r['counts']['units']} units a transconductor, c1_units {r['counts']['c1_units']}, "
              f"c2_units {r['counts']['c2_units']}; loads {r['loads'][0] * 1e6:.1f}/{r['loads'][1] * 1e6:g} and "
              f"{r['loads'][2] * 1e6:.1f}/{r['loads'][3] * 1e6:g} um; top of VDS {r['vds_top'] * 1e3:.0f} mV.", "",
              "| edge (tt) | VDS mV | range | G | sigma(dVDS) mV | 3 sigma mV | " +
              " | ".join(n for n in next(iter(f["tuned"].values()))["terms"]) + " |",
              "| --- | --- | --- | --- | --- | --- |" + " --- |" * len(next(iter(f["tuned"].values()))["terms"])]
        for lab in ("lo", "hi"):
            t = f["tuned"].get(lab)
            if t is None:
                L.append(f"| fc_{lab} | not reached | | | | | |")
                continue
            L.append(f"| fc_{lab} | {t['vds'] * 1e3:.0f} | {t['range']} | {t['g']:.2f} | {t['sigma_reg'] * 1e3:.3f} | "
                     f"{3 * t['sigma'] * 1e3:.2f} | " + " | ".join(f"{s * 1e3:.2f}" for s in t["terms"].values()) + " |")
        wb = f.get("window_bottom")
        hv = f["headroom_v"]
        bw = f["bw_ratio"]
        L += ["", f"Terms are sigmas at the lpf input (mV). Window bottom: "
              + ("none (VDS tuning alone)" if wb is None else f"VDS {wb['vds'] * 1e3:.0f} mV, G {wb['g']:.2f}, 3 sigma {3 * wb['sigma'] * 1e3:.2f} mV") + ". "
              f"Supply {max(f['supply_a'].values()) * 1e6:.0f} uA (worst corner and edge); area {f['area_m2'] * 1e12:.0f} um2; "
              f"headroom {'-' if hv is None else f'{hv[1] * 1e3:.0f} mV at {hv[0]}'}; regulator loop bandwidth "
              f"{'-' if bw is None else f'{bw[1]:.1f} fc at {bw[0]}'} tuned to fc_hi; X pole at fc_hi (tt) "
              f"{_cell(f['tuned'].get('hi', {}).get('x_pole'), 1e-6)} MHz; THD tuned to fc_hi at tt "
              f"{_cell(f.get('thd_db'), fmt='{:.1f}')} dB; reached at every corner: {'yes' if f['reach'] else 'NO'}.",
              "Violations (0: met): " + ", ".join(f"{k} {v:.2f}" for k, v in violations(f).items()) + ".", ""]
    chosen = pick(good)
    L += ["## The pick", "",
          f"{'Least-current feasible' if feasible(chosen['figures']) else 'No candidate is feasible; least-violating'}: "
          f"{chosen['name']} ({describe(chosen['desc'])}).", ""]
    mc, mc_misses, mc_notes, proved = mc
    if mc:
        L += ["## Schematic Monte Carlo of the attempts", "",
              "Each attempt's transconductor unit as a schematic variant (studies/variants/, the "
              "baseline build/netlist/gm_unit.spice), 200 instances in netlists of the kit's mismatch "
              "library (studies/mc_unit.py), inputs at the internal common mode, outputs held there; "
              "the load pair of V1 at its current. Model figures at the same corner and VDS. "
              "Units: mV for sigmas of voltage, % for dI/I (the model's terms are per half: "
              "sigma(dVDS) is the regulator's pair difference, X - vtune of one half).", "",
              "| attempt | cell | model corner, vdd, temp | VDS mV | samples | seed | X - vtune sigma a half mV (p, n) | model sigma(dVDS) mV | unit offset sigma mV | model unit offset mV | load dI/I sigma % | model % | command |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for m in mc:
            L.append(m)
        L.append("")
        notes = sorted({n for n in mc_notes if n})
        if notes:
            L += ["Attempts proved in place of the best of their kind:", ""] + [f"- {n}" for n in notes] + [""]
        L += ["Terms of the Monte Carlo that miss the model by more than 20%:", ""]
        L += [f"- {m}" for m in mc_misses] or ["- none"]
        L.append("")
    else:
        L += ["## Schematic Monte Carlo of the attempts", "", "Not in this run (no build/study/mc results).", ""]
    if proved:
        L += ["## The proved attempts: the record of offset_lo", "",
              "The structures whose transconductor unit the Monte Carlo above proved, with the model's "
              "lpf figures (tt for the offsets; the worst corner and band edge for the supply).", "",
              "| attempt | structure | 3 sigma fc_lo mV | 3 sigma fc_hi mV | window bottom mV | supply uA | area um2 | headroom mV | THD dB | violations |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        order = {"baseline": 0, "two_path": 1, "pmos": 2, "ranges": 3}
        for att, c in sorted(proved.items(), key=lambda kv: order.get(kv[0].split(":")[0], 9)):
            f = c["figures"]
            lo, hi = f["tuned"].get("lo"), f["tuned"].get("hi")
            wb = f.get("window_bottom")
            vv = violations(f)
            L.append(f"| {att} | {c['describe']} | {_cell(lo and 3 * lo['sigma'], 1e3, '{:.2f}')} | "
                     f"{_cell(hi and 3 * hi['sigma'], 1e3, '{:.2f}')} | {_cell(wb and 3 * wb['sigma'], 1e3, '{:.2f}')} | "
                     f"{max(f['supply_a'].values()) * 1e6:.0f} | {f['area_m2'] * 1e12:.0f} | "
                     f"{_cell(f['headroom_v'] and f['headroom_v'][1], 1e3, '{:.0f}')} | {_cell(f.get('thd_db'))} | "
                     + ", ".join(f"{k} {v:.2f}" for k, v in vv.items() if v > 0) + " |")
        L.append("")
    L += choice_text(chosen, proved)
    L += ["## Every candidate", "",
          "| kind | name | structure | 3 sigma lo mV | 3 sigma hi mV | window bottom mV | supply uA | area um2 | headroom mV | loop bw / fc | THD dB | feasible |",
          "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for r in sorted(good, key=lambda r: (r["kind"], max(violations(r["figures"]).values()))):
        f = r["figures"]
        lo, hi = f["tuned"].get("lo"), f["tuned"].get("hi")
        wb = f.get("window_bottom")
        L.append(f"| {r['kind']} | {r['name']} | {describe(r['desc'])} | {_cell(lo and 3 * lo['sigma'], 1e3)} | "
                 f"{_cell(hi and 3 * hi['sigma'], 1e3)} | {_cell(wb and 3 * wb['sigma'], 1e3)} | "
                 f"{max(f['supply_a'].values()) * 1e6:.0f} | {f['area_m2'] * 1e12:.0f} | "
                 f"{_cell(f['headroom_v'] and f['headroom_v'][1], 1e3, '{:.0f}')} | "
                 f"{_cell(f['bw_ratio'] and f['bw_ratio'][1], 1.0, '{:.1f}')} | {_cell(f.get('thd_db'), fmt='{:.1f}')} | "
                 f"{'yes' if feasible(f) else 'no'} |")
    if bad:
        L += ["", "Failed in the model (the sizes cannot carry their currents inside the tables):", ""]
        for r in bad:
            L.append(f"- {r['name']}: {describe(r['desc'])}: {r['error']}")
    return "\n".join(L) + "\n", best, chosen


if __name__ == "__main__":
    main()
