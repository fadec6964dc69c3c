"""The lpf block's arrays as generated SPICE subcircuits (design review R6: counts are structure,
not .param values): one transconductor of each role of N unit cells in parallel (gm_array_matched
of gm_unit_matched for gm1 and gm2, gm_array_fast of gm_unit_fast for gm3 and gm4), and the C1 and C2 cap_cmim
arrays of a node (a side) in banks, one X line a unit (m=1), so that a netlist shows each count.

    arrays_text(design, banks, header) -> text of lpf_arrays.spice
    count_instances(text) -> {subckt: {cell: instances}}

Banks: bank 0 (the base units, always in) and one bank a range step (kavsize.size.cap_banks);
each bank has its own bottom-plate pin, so that the parent switches it (the switches are the
parent's, not here).
"""
import re

GM_PORTS = ("inp", "inn", "outp", "outn", "vtune", "vbp", "vbn", "vbcas", "vdd", "vss")
# the unit cell of each transconductor role: gm1 and gm2 matched, gm3 and gm4 fast
UNIT_CELLS = (("matched", "gm_unit_matched", "gm1, gm2"), ("fast", "gm_unit_fast", "gm3, gm4"))


class ArrayError(ValueError):
    pass


def _um(x):
    return f"{round(x / 1e-6, 4):g}u"


def arrays_text(design, banks, header):
    """Text of lpf_arrays.spice for the design's counts and cap unit; banks: {'c1': [units of
    bank 0, 1, ...], 'c2': [...]}."""
    n = design.counts["units"]
    if n < 1:
        raise ArrayError(f"units = {n}: want at least 1")
    p = design.params
    w, l = _um(p["cap_w"]), _um(p["cap_l"])
    L = ["* lpf_arrays.spice: the transconductor and cap arrays of the lpf block (design review R6).",
         f"* {header}",
         "* Counts as instances, one X line a unit: the schematic and the layout take them from here.",
         ]
    for role, cell, which in UNIT_CELLS:
        L += ["", f"* gm_array_{role}: one transconductor ({which}), {n} {cell} cell(s) in parallel",
              f".subckt gm_array_{role} {' '.join(GM_PORTS)}"]
        for i in range(1, n + 1):
            L.append(f"XU{i} {' '.join(GM_PORTS)} {cell}")
        L += [f".ends gm_array_{role}"]
    for node in ("c1", "c2"):
        b = banks[node]
        if not b or any(x < 1 for x in b):
            raise ArrayError(f"{node} banks {b}: every bank needs at least one unit")
        pins = " ".join(f"b{k}" for k in range(len(b)))
        L += ["", f"* cap_{node}: the {node.upper()} cap_cmim units of one node (a side), {w} x {l}; "
              f"banks of {', '.join(map(str, b))} units (bank 0 always in), top plate on the node, "
              "bottom plate on the bank's pin",
              f".subckt cap_{node} top {pins}"]
        for k, units in enumerate(b):
            for i in range(1, units + 1):
                L.append(f"XC{k}_{i} top b{k} cap_cmim w={w} l={l} m=1")
        L.append(f".ends cap_{node}")
    return "\n".join(L) + "\n"


SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
ENDS = re.compile(r"^\.ends\b", re.I)


def count_instances(text):
    """{subckt: {cell: instances}} of a SPICE netlist: each X line counts its last non-parameter
    word as the cell, times its m= value. An X line outside a subckt, a subckt left open, a
    nested subckt or an m= that is not a whole number fails."""
    out, cur = {}, None
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        m = SUBCKT.match(line)
        if m:
            if cur is not None:
                raise ArrayError(f"line {n}: .subckt {m.group(1)} inside {cur}")
            cur = m.group(1)
            out.setdefault(cur, {})
            continue
        if ENDS.match(line):
            if cur is None:
                raise ArrayError(f"line {n}: .ends without .subckt")
            cur = None
            continue
        if line[0] in "xX":
            if cur is None:
                raise ArrayError(f"line {n}: instance outside a subckt: {line}")
            words = line.split()
            plain = [x for x in words[1:] if "=" not in x]
            if not plain:
                raise ArrayError(f"line {n}: no cell: {line}")
            mult = 1
            for x in words:
                if x.lower().startswith("m="):
                    try:
                        mult = int(x[2:])
                    except ValueError:
                        raise ArrayError(f"line {n}: m= is not a whole number: {line}")
            cell = plain[-1]
            out[cur][cell] = out[cur].get(cell, 0) + mult
    if cur is not None:
        raise ArrayError(f".subckt {cur} is not closed")
    return out
