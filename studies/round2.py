"""Offset study, second round: damping on V2, regulators by role, the range code.

    python -m studies.round2 run [-j N] [--only NAME,...]    (kavsize size on each attempt's setup)
    python -m studies.round2 report                          (prints the section; the study's
                                                              report includes it)

The new best point is the committed sizing (sizing/, make sizing); the first round's is the
sizing kept in studies/first_round/. Both are evaluated by the sizing model over build/char. Each
attempt is kavsize size's setup with one lever changed, optimised as make size does, into
build/study/round2/NAME/.
"""
import argparse
import dataclasses
import json
import math
import os
import sys

from kavsize import char
from kavsize import predict as pr
from kavsize import size as sz
from kavsize.corners import expand, read_corners
from kavsize.model import Model
from kavsize.spec import read_spec
from kavsize.tables import Tables

from . import round2_mc

SPEC = "spec/lpf_bridge.yaml"
LIMITS = "signoff/lpf.limits.toml"
SIZING = "sizing"
FIRST = "studies/first_round"
OUT = "build/study/round2"
MC2 = "build/study/mc2"

# The architecture's second estimate (architecture, section 2, "The second estimate") for the
# V2-damped structure with regulators by role, one a transconductor half: figures in uA, mV, pF
ESTIMATE = {
    "supply_ua": 250.0,
    "branches_ua": 134.0,
    "regulators_ua": 59.0,
    "sqrt_c1c2_pf": 2.2,
    "offset_3sigma_mv": 5.9,
    "terms_mv": {"M1 dVT": 1.4, "regulator": 1.0, "M1 dbeta": 0.7, "loads": 0.6},
    "g_tt": (1.3, 1.9),
}


def _vars(setup, **bounds):
    out = []
    for v in setup.variables:
        if v.name in bounds:
            lo, hi = bounds[v.name]
            start = min(max(v.start, lo), hi)
            v = dataclasses.replace(v, lo=lo, hi=hi, start=start)
        out.append(v)
    return tuple(out)


def _pmos(s):
    # V1's common mode moves up with the inputs: a PMOS M1's overdrive counts from vdd
    return dataclasses.replace(s, input="pmos", variables=_vars(s, vcm_int=(1.65, 2.2)))


def _slow_path(s):
    return dataclasses.replace(s, variables=_vars(s, ms3_w=(20e-6, 2000e-6), islow=(1e-6, 30e-6)))


def _low_cm(s):
    return dataclasses.replace(s, variables=_vars(s, vcm_int=(0.9, 1.3)))


def _replica(s):
    return dataclasses.replace(s, fixed=dict(s.fixed, krep=0.25))


def _combined(s):
    # the two levers that moved a row the right way alone: the larger slow path (offset) and the
    # V1 common mode free down to 0.9 V (supply)
    return dataclasses.replace(s, variables=_vars(s, ms3_w=(20e-6, 2000e-6), islow=(1e-6, 30e-6),
                                                  vcm_int=(0.9, 1.65)))


# name: (what changes, setup change), in the order of the attempts
ATTEMPTS = {
    "pmos_inputs": ("M1 of sg13_hv_pmos in every transconductor (the model takes one input device for all "
                    "four: gm2 against gm3 across device types would move Q over the corners)", _pmos),
    "slow_path_larger": ("the slow path larger and slower: the slow pair up to 2,000 um, islow up to 30 uA", _slow_path),
    "v1_cm_lower": ("a lower V1 common mode: vcm_int 0.9 to 1.3 V (was 1.1 to 1.65 V)", _low_cm),
    "replica_scaled": ("a scaled-down replica current: krep 0.25 (the dummy half carries ictl/4)", _replica),
    "combined": ("the larger slow path and the V1 common mode free from 0.9 to 1.65 V together", _combined),
}


class Round2Error(RuntimeError):
    pass


def _inputs(tables_dir="build/char"):
    spec = read_spec(SPEC)
    corners = {c.name: c for c in expand(read_corners(LIMITS), "all")}
    return spec, corners, Tables(tables_dir, kit=char.kit_version())


def run(names, jobs):
    """kavsize size on each attempt's setup, its files into OUT/NAME/ (every miss accepted: an
    attempt is a record, not a gate)."""
    spec, corners, tables = _inputs()
    init = ("build/char", char.kit_version(), LIMITS, SPEC, "all")
    for name in names:
        what, change = ATTEMPTS[name]
        setup = change(sz.SETUP)
        print(f"round2: attempt {name}: {what}", flush=True)
        accept = list(sz.ROWS) + list(sz.HARD)
        texts, misses, _, _ = sz.run(setup, SPEC, LIMITS, tables, corners, accept=accept, jobs=jobs, init=init)
        out = os.path.join(OUT, name)
        sz.write_outputs(out, texts)
        print(f"round2: attempt {name}: misses {', '.join(misses) or 'none'}; wrote {out}/", flush=True)


# ---------------------------------------------------------------- figures

def predicted(folder, tables, corners):
    d = pr.Design(os.path.join(folder, "lpf_bridge.param"), os.path.join(folder, "lpf_bridge.counts.yaml"), SPEC)
    d.paths["limits"] = LIMITS
    return d, pr.predict(d, tables, list(corners.values()))


def worst_supply(prediction):
    """(uA, corner, edge, parts uA) of the greatest supply current tuned to a band edge."""
    best = None
    for p in prediction["corners"]:
        for lab in ("lo", "hi"):
            t = p["tuned"][lab]
            if t["vds_v"] is None:
                continue
            s = t["supply"]["total"]
            if best is None or s > best[0]:
                best = (s, p["corner"], f"fc_{lab}", t["supply"]["parts"])
    if best is None:
        raise Round2Error("no band edge was tuned at any corner")
    return best[0] * 1e6, best[1], best[2], {k: v * 1e6 for k, v in best[3].items()}


def tt_tuned(prediction, lab):
    tt = next((p for p in prediction["corners"] if p["corner"] == pr.MC_CORNER), None)
    if tt is None or tt["tuned"][lab]["vds_v"] is None:
        raise Round2Error(f"tt is not tuned to fc_{lab}")
    return tt["tuned"][lab]


def binding(design, tables, corners, f):
    """What sets tt's tuned VDS at frequency f: (name, figure text). The fastest code: its
    capacitance, the window's bottom under it. Another code: the window's bottom at tt, which
    the next faster code would tune under; that bottom is either the window's vds_lo or the VDS
    of the control range's bottom ictl_min, which the corner whose slowest code needs the least
    control to reach fc_lo/(1 + margin) sets."""
    m = Model(tables, design, corners[pr.MC_CORNER])
    k, v, inside = m.tune(f)
    lo, hi = m.tune_window()
    code = m.s.code(k)
    if v is None:
        return "not reached", "-"
    if not inside:
        return "outside the window", f"VDS {v * 1e3:.0f} mV against {lo * 1e3:.0f} to {hi * 1e3:.0f} mV"
    if k == m.s.k - 1:
        return ("the fastest code (its capacitance: base units, trims, gates, load and wiring)",
                f"code 0 at VDS {v * 1e3:.0f} mV, G {m.g_factor(v, 1):.2f}; window {lo * 1e3:.0f} to {hi * 1e3:.0f} mV")
    vf = m.vds_for_fc(f, k + 1)
    ctl = m.control_vds()[0]
    if ctl is not None and ctl >= design.structure.vds_window[0]:
        need = {}
        for name, c in corners.items():
            mc = Model(tables, design, c)
            x = mc.vds_for_fc(design.spec.fc_lo_hz / (1 + sz.TUNE_MARGIN), 0)
            if x is not None:
                need[name] = mc.ictl_for_vds(x)
        setter = min(need, key=need.get) if need else "-"
        what = (f"the control range's bottom ictl_min {design.params['ictl_min'] * 1e6:.2f} uA (VDS {ctl * 1e3:.0f} mV "
                f"at tt), set by {setter}'s slowest code reaching fc_lo/{1 + sz.TUNE_MARGIN:g}")
    else:
        what = f"the window's bottom vds_lo {design.structure.vds_window[0] * 1e3:.0f} mV"
    return (what, f"code {code} at VDS {v * 1e3:.0f} mV, G {m.g_factor(v, 1):.2f}; the next faster code "
                  f"{code - 1} would tune to {'-' if vf is None else f'{vf * 1e3:.0f}'} mV, under the bottom "
                  f"{lo * 1e3:.0f} mV")


def sqrt_c1c2(prediction, corner="ff_hot"):
    p = next(x for x in prediction["corners"] if x["corner"] == corner)
    t = p["tuned"]["hi"]
    return math.sqrt(t["c1_f"] * t["c2_f"]) * 1e12


def _f(x, fmt="{:.2f}"):
    return "-" if x is None else fmt.format(x)


def _group(terms, words):
    """Sum in power of the terms whose name starts with one of words (mV)."""
    return math.sqrt(sum((t["sigma_v"] * 1e3) ** 2 for n, t in terms.items() if n.startswith(words)))


# ---------------------------------------------------------------- the section

def section(tables_dir="build/char", sizing=SIZING, first=FIRST, attempts_dir=OUT, mc_dir=MC2):
    """The second round's text (markdown lines) for the offset study document."""
    spec, corners, tables = _inputs(tables_dir)
    d2, p2 = predicted(sizing, tables, corners)
    d1, p1 = predicted(first, tables, corners)
    L = ["## Second round: damping on V2, regulators by role, the range code", "",
         "The topology of the architecture's section 2: V1 integrates gm1 against gm2's crossed feedback "
         "from V2, V2 integrates gm3 and is damped by gm4, so V1 is a lossless integrator and only gm1, gm2 "
         "and V1's load pairs enter the offset with weight 1 (gm3, gm4 and V2's loads through 1/(gm r) of "
         "V1). The matched transconductors (gm1, gm2) carry the two-path regulator, the others the folded "
         "one alone; C1 and C2 are binary-weighted cap_cmim banks, and tuned to a band edge the fastest code "
         "whose VDS lies in the window is used. The new best point is the committed sizing (make sizing, "
         f"{sizing}/); the first round's is its sizing kept in {first}/, damped on V1 with the slowest-code "
         "rule. Both are evaluated here by the sizing model over the device tables.", "",
         f"Second round: {pr.structure_words(d2.structure)}; N {d2.counts['units']}, C1 {d2.counts['c1_units']} "
         f"and C2 {d2.counts['c2_units']} base units a side.",
         f"First round: {pr.structure_words(d1.structure)}; N {d1.counts['units']}.", "",
         "### The offset term by term (tt, sigma at the lpf input, mV)", "",
         "| term | first round fc_lo | first round fc_hi | second round fc_lo | second round fc_hi |",
         "| --- | --- | --- | --- | --- |"]
    rows = {}
    for tag, pred in (("1", p1), ("2", p2)):
        for lab in ("lo", "hi"):
            t = tt_tuned(pred, lab)
            for n, x in t["offset_terms"].items():
                rows.setdefault(n, {})[tag + lab] = x["sigma_v"] * 1e3
            rows.setdefault("total (3 sigma)", {})[tag + lab] = 3 * t["offset_sigma_v"] * 1e3
            rows.setdefault("VDS mV, G", {})[tag + lab] = f"{t['vds_v'] * 1e3:.0f}, {t['g']:.2f}"
            rows.setdefault("code", {})[tag + lab] = t.get("code", t["range"])
    for n, r in rows.items():
        cells = []
        for key in ("1lo", "1hi", "2lo", "2hi"):
            x = r.get(key)
            cells.append("-" if x is None else (f"{x:.3f}" if isinstance(x, float) else str(x)))
        L.append(f"| {n} | " + " | ".join(cells) + " |")
    t2lo, t2hi = tt_tuned(p2, "lo"), tt_tuned(p2, "hi")
    L += ["", "By source in the second round (mV): fc_lo "
          + ", ".join(f"{k} {v * 1e3:.3f}" for k, v in t2lo["offset_sources_v"].items())
          + "; fc_hi " + ", ".join(f"{k} {v * 1e3:.3f}" for k, v in t2hi["offset_sources_v"].items()) + ".", ""]

    L += ["### The supply current by branch (the worst corner and band edge, uA)", ""]
    s1, s2 = worst_supply(p1), worst_supply(p2)
    L += [f"First round {s1[0]:.0f} uA at {s1[1]}, {s1[2]}; second round {s2[0]:.0f} uA at {s2[1]}, {s2[2]}.", "",
          "| round | " + " | ".join(s2[3]) + " |", "| --- |" + " --- |" * len(s2[3]),
          "| second | " + " | ".join(f"{v:.1f}" for v in s2[3].values()) + " |", "",
          "| round | " + " | ".join(s1[3]) + " |", "| --- |" + " --- |" * len(s1[3]),
          "| first | " + " | ".join(f"{v:.1f}" for v in s1[3].values()) + " |", "",
          "The sizing report (sizing/lpf_bridge.md) prints the supply by branch at every corner and band edge.", ""]

    L += ["### What sets tt's VDS at each band edge (second round)", "",
          "| edge | binding | figure |", "| --- | --- | --- |"]
    for lab, f in (("fc_lo", spec.fc_lo_hz), ("fc_hi", spec.fc_hi_hz)):
        name, fig = binding(d2, tables, corners, f)
        L.append(f"| {lab} | {name} | {fig} |")
    L.append("")

    e = ESTIMATE
    branch = next(v for k, v in s2[3].items() if k.startswith("transconductor branches"))
    regs = sum(v for k, v in s2[3].items() if k.startswith("regulators of"))
    g_lo, g_hi = t2lo["g"], t2hi["g"]
    tl = t2lo["offset_terms"]
    L += ["### The architecture's second estimate against the model (second round)", "",
          "| figure | second estimate | model |", "| --- | --- | --- |",
          f"| supply, worst corner and edge, uA | about {e['supply_ua']:.0f} | {s2[0]:.0f} ({s2[1]}, {s2[2]}) |",
          f"| transconductor branches, uA | about {e['branches_ua']:.0f} (ff_hot) | {branch:.0f} |",
          f"| regulators, uA | about {e['regulators_ua']:.0f} | {regs:.1f} |",
          f"| sqrt(C1 C2) at the fastest code, pF | about {e['sqrt_c1c2_pf']:g} | {sqrt_c1c2(p2):.2f} (ff_hot, fc_hi) |",
          f"| G at tt | {e['g_tt'][0]:g} to {e['g_tt'][1]:g} | {g_lo:.2f} (fc_lo), {g_hi:.2f} (fc_hi) |",
          f"| M1 dVT sigma, mV | {e['terms_mv']['M1 dVT']:g} | {_group(tl, ('M1 dVT',)):.2f} (fc_lo) |",
          f"| regulator sigma, mV | {e['terms_mv']['regulator']:g} | {_group(tl, ('regulator',)):.2f} (fc_lo) |",
          f"| M1 dbeta sigma, mV | {e['terms_mv']['M1 dbeta']:g} | {_group(tl, ('M1 dbeta',)):.2f} (fc_lo) |",
          f"| loads sigma, mV | {e['terms_mv']['loads']:g} | {_group(tl, ('V1 load', 'gm3, gm4')):.2f} (fc_lo) |",
          f"| offset 3 sigma, mV | {e['offset_3sigma_mv']:g} | {3 * t2lo['offset_sigma_v'] * 1e3:.2f} (fc_lo), "
          f"{3 * t2hi['offset_sigma_v'] * 1e3:.2f} (fc_hi) |", ""]

    L += ["### Attempts", "",
          "Each attempt is kavsize size's setup with one lever changed, optimised as make size does (`python -m "
          "studies.round2 run`), its files in build/study/round2/NAME/. Figures: the model's, offsets 3 sigma at tt, "
          "the supply at its worst corner and band edge.", "",
          "| attempt | change | N, M, B | offset_lo mV | offset_hi mV | supply uA | worst normalised violation |",
          "| --- | --- | --- | --- | --- | --- | --- |"]
    js2 = _json(os.path.join(sizing, "lpf_bridge.json"))
    L.append(_attempt_row("second round (make size)", "the committed sizing", js2))
    figs = {"the committed sizing": _figures(js2)}
    for name, (what, _) in ATTEMPTS.items():
        path = os.path.join(attempts_dir, name, "lpf_bridge.json")
        if not os.path.isfile(path):
            L.append(f"| {name} | {what} | not run (no {path}) | | | | |")
            continue
        js = _json(path)
        L.append(_attempt_row(name, what, js))
        figs[name] = _figures(js)
    L.append("")
    L += where_it_stands(figs, spec, t2lo, s2, sqrt_c1c2(p2), binding(d2, tables, corners, spec.fc_lo_hz)[0])

    L += ["### Monte Carlo of the matched unit at tt's tuned VDS", ""]
    try:
        mc_rows, mc_misses = round2_mc.rows(mc_dir)
    except round2_mc.Round2Error as err:
        L += [f"Not in this run: {err}.", ""]
    else:
        L += mc_rows + [""]
        L += ["Terms of the Monte Carlo that miss the model by more than 20%:", ""]
        L += [f"- {m}" for m in mc_misses] or ["- none"]
        L.append("")
    return L


def _figures(js):
    """(offset_lo mV, offset_hi mV, supply uA) of a sizing json's constraints."""
    c = js["constraints"]
    return tuple(c[k]["value"] for k in ("offset_lo", "offset_hi", "supply_current"))


def where_it_stands(figs, spec, t2lo, s2, c12, bind_lo):
    """The second round's verdict against 90% of the spec file's offset and supply limits."""
    off, sup = 0.9 * spec.offset_v * 1e3, 0.9 * spec.supply_current_a * 1e6
    met = [n for n, (a, b, i) in figs.items() if max(a, b) <= off and i <= sup]
    by_off = min(figs, key=lambda n: max(figs[n][:2]))
    by_sup = min(figs, key=lambda n: figs[n][2])
    L = ["### Where it stands", ""]
    if met:
        L += [f"Within {off:g} mV and {sup:g} uA (10% under the limits): {', '.join(met)}.", ""]
        return L
    a, b, i = figs[by_off]
    x, y, j = figs[by_sup]
    tl = t2lo["offset_terms"]
    m1 = _group(tl, ("M1 dVT", "M1 dbeta"))
    L += [f"No sizing of this round holds the offset within {off:g} mV at both band edges and the supply "
          f"within {sup:g} uA (10% under the limits). The least offset is {by_off}'s: {a:.2f} and {b:.2f} mV at "
          f"{i:.0f} uA; the least supply is {by_sup}'s: {j:.0f} uA at {x:.2f} and {y:.2f} mV. The offset_lo, "
          "offset_hi and supply_current rows stay open with these figures.", "",
          f"What the model shows against the second estimate: M1's own terms (dVT and dbeta of gm1 and gm2) "
          f"come to {m1:.2f} mV sigma, {3 * m1:.1f} mV at 3 sigma, before any regulator or load term, and "
          "more M1 area puts more gate on V2 (gm2 and gm4) and V1 (gm3). G at tt stays near "
          f"{t2lo['g']:.1f} at 300 kHz, held by the bottom of tt's window: {bind_lo}. With a current-defined "
          "replica one control range serves all five corners, so the corner whose slowest code needs the "
          "least control fixes that bottom for the others. sqrt(C1 C2) at the fastest code is "
          f"{c12:.2f} pF, not 2.2 pF: the optimiser buys VDS, and so a lower G, with a larger cap unit and the "
          f"current that follows ({s2[0]:.0f} uA at {s2[1]}, {s2[2]}).", ""]
    return L


def _json(path):
    with open(path) as fh:
        return json.load(fh)


def _attempt_row(name, what, js):
    c = js["constraints"]

    def val(key):
        x = c.get(key)
        return None if x is None else x["value"]
    worst = max((x["violation"] for k, x in c.items() if k not in sz.STRETCH and k not in sz.REPORTED), default=0.0)
    ch = js["chosen"]
    return (f"| {name} | {what} | {ch['n']}, {ch['m']}, {ch['bits']} | {_f(val('offset_lo'))} | "
            f"{_f(val('offset_hi'))} | {_f(val('supply_current'), '{:.0f}')} | {worst:.3f} |")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="round2")
    ap.add_argument("what", choices=("run", "report"))
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--only", default=None, help="attempts to run, comma-separated (default: all)")
    a = ap.parse_args(argv)
    if a.what == "run":
        names = list(ATTEMPTS) if a.only is None else a.only.split(",")
        bad = [n for n in names if n not in ATTEMPTS]
        if bad:
            print(f"round2: unknown attempt {', '.join(bad)}; known: {', '.join(ATTEMPTS)}")
            return 1
        run(names, a.jobs)
        return 0
    print("\n".join(section()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
