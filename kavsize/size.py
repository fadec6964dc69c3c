"""kavsize size SPEC: the sizing of the lpf block, by optimiser, over the sizing model.

    kavsize size spec/lpf_bridge.yaml [--limits signoff/lpf.limits.toml] [--tables build/char]
        [--out build/size] [-j N] [--accept-miss ROW ...]          (make size; make sizing)

The structure is the one the offset study chose (its document, "The choice"): sg13_hv_nmos
triode inputs, the two-path regulator, one regulator a unit half, cap_cmim range banks of factors
8, 4, 2, 1 and a VDS window that the range code keeps (SETUP below). Over that structure:

- N (gm_unit cells a transconductor) and M (C1 cap_cmim units a side) are enumerated; C2's units
  follow from Q: C2_RATIO M banked units, and trim units (always in) on one node that match the
  parts the banks do not scale, so that C2 = C2_RATIO C1 in every range (at tt, window top).
- scipy.optimize.differential_evolution (a fixed seed for each (N, M), SETUP.popsize members a
  variable, SETUP.maxiter generations, the start point one member, each generation evaluated at
  once as a population: population_score, kavsize.model) moves the continuous sizes
  (each on a log scale inside its bounds): W and L of M1, W of the regulator pair M3, ireg, the
  slow pair's W, islow, the cap unit's side, the VDS window and the internal common mode. The
  loads' W follows from LOAD_VOV. The control range follows from the band: ictl_min is the least
  control that tunes the slowest range to fc_lo / (1 + TUNE_MARGIN) at any corner, ictl_max the
  greatest that tunes the fastest to fc_hi (1 + TUNE_MARGIN); the range code keeps VDS inside the
  window and inside the control range (kavsize.model.Model.tune_window).
- Constraints at every corner of the specification (the Monte Carlo rows at its typical corner,
  where its samples are): the tuning range with the margin TUNE_MARGIN (fc at the lowest control
  under fc_lo / (1 + margin), at the highest over fc_hi (1 + margin)), each band edge tuned
  inside the window, adjacent ranges overlapping, Q within Q_TOL, offset at both band edges (3
  sigma), THD tuned to fc_hi, supply current, DC gain at both control ends and its mismatch 3
  sigma, dynamic range (kavsize.noise; a stretch row), the X-node pole at least X_POLE_FACTOR
  times fc, the headroom, the regulator's floor, the regulator's loop bandwidth at least
  REG_BW_FLOOR times fc. That bandwidth over X_POLE_FACTOR fc is reported beside them
  (REPORTED). Each excess is
  normalised to its limit. The tuning constraints and the project's design margins form the
  evolution's constraint (their sum: a point that meets them beats any that does not); its
  objective is the supply current at its worst corner plus the squared violations of the rows.
  Among the (N, M) runs, the one without a design-margin violation and with the least worst
  normalised violation is written (design review R12).
- Results are snapped to the layout grid (W, L and the cap side to 0.01 um, currents to 0.01 uA,
  voltages to 1 mV), written, read back and predicted by kavsize predict's model on the written
  files; the same tables give the same files, byte for byte (no date, rounded figures).

Writes OUT/lpf_bridge.param (sizes and currents), lpf_bridge.counts.yaml (counts and structure,
read by kavsize predict), lpf_bridge.json (every size, count and predicted figure by corner),
lpf_arrays.spice (the transconductor and cap arrays as generated subcircuits with N and M
instances, design review R6) and lpf_bridge.md (the report).

The spec file given is the use that is sized and judged. The rows fc_low, fc_high, offset_lo,
offset_hi, thd and supply_current take their limits from it (kavsize.predict.SPEC_ROWS), the
other rows from the limits file's [[spec]] rows, and the optimiser, the report, the list of misses
and the exit status use the same limit of each row. The report names the source of every limit.
A spec file that disagrees with the limits file on one of those rows is said so at the start of
the run and at the head of the report, with both limits.

Exit status: 0 when every constraint is met or each miss is accepted by name (--accept-miss ROW);
1 when a miss is not accepted (the files are still written: the best point), or an input is
missing, garbled or stale (nothing is written).
"""
import functools
import dataclasses
import itertools
import json
import math
import os
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from types import SimpleNamespace

import numpy as np
from scipy.optimize import NonlinearConstraint, differential_evolution

from . import char
from . import equations as eq
from . import predict as pr
from .arrays import arrays_text
from .codes import COLUMNS as CODE_COLUMNS
from .corners import CornerError, expand, read_corners
from .model import Model, ModelError, NMOS, PMOS, SEARCH_STEPS, VDS_REG, VDS_SEARCH, population_size
from .noise import NoiseError, lpf_noise
from .params import ParamError
from .spec import SpecError, read_spec
from .structure import Structure, StructureError, binary_ranges
from .tables import Tables, TableError

TUNE_MARGIN = 0.05        # the tuning range's stated margin on both band edges
Q_TOL = 0.10              # Q tuned to each band edge within this of the spec file's q
X_POLE_FACTOR = pr.X_POLE_FACTOR
HARD_PENALTY = 1000.0     # the tuning and design-margin violations (exact penalty, their sum)
STRETCH_WEIGHT = 0.2      # the stretch rows (printed, gating nothing) against the rows
PENALTY_WEIGHT = 100.0    # the squared violations against the supply over its limit
BIG_OVER_SMALL = 2.0      # the larger node's capacitance over the smaller one's, on the totals:
                          # C1/C2 damped on V2 (Q = sqrt(C2/C1)), C2/C1 damped on V1 (Q 0.707)
LOAD_VOV = 0.6            # overdrive of the load devices at their top current (V)
LOAD_L = 20e-6            # length of the load devices unless a variable (m): the longest in the tables
FAIL = 10.0               # normalised violation of a point the model cannot evaluate
LOOP_STEPS = 30           # bisection steps inside the search (1 V / 2^30); the written point: the model's
SIG = 4                   # significant digits of a figure in the json and the report
MC_CORNER = pr.MC_CORNER
# The regulator's loop bandwidth at least this times fc. Without it the optimiser starved the fast
# loop (ireg at its 0.5 uA bound, 2.2 fc at ff_hot in an exploratory run of 2026-12-23), which
# leaves VDS moving with the signal in the band (the review table, F1); the first round's sizing
# held 6.5 fc.
REG_BW_FLOOR = 5.0


class SizeError(ValueError):
    pass


def _say(line):
    print(line, flush=True)      # a progress line shows at once in a CI log


@dataclass(frozen=True)
class Var:
    """A continuous size: a .param name (or cap_side, vcm_int, vds_lo, vds_hi), its bounds, the
    grid it is snapped to and its start value (SI units)."""
    name: str
    lo: float
    hi: float
    step: float
    start: float


@dataclass(frozen=True)
class Setup:
    units: tuple                   # N enumerated
    small_units: tuple             # M enumerated: the smaller node's base units a side (C2 damped on V2)
    bits: tuple                    # B enumerated: bits of the binary range code
    fixed: dict                    # .param values that the optimiser does not move
    variables: tuple               # Var, ...
    seed: int = 7
    popsize: int = 6               # differential evolution: members a variable
    maxiter: int = 30              # generations (a count, never seconds)
    input: str = "nmos"
    regulator: dict = field(default_factory=lambda: {"matched": "two_path", "other": "folded"})
    sharing: dict = field(default_factory=lambda: {"matched": "half", "other": "half"})
    damping: str = "v2"
    code_rule: str = "fastest"
    rows: tuple = field(default=None)   # None: every constraint; else only these names (tests)
    held: dict = field(default_factory=dict)   # cap_side, vds_lo, vds_hi, vcm_int when not variables
    progress_every: int = 5        # a progress line every this many generations of a run


UM, UA = 1e-6, 1e-6

# The chosen structure's fixed part: the fast loop's other devices as the unit cells draw them,
# the slow path's mirror and pair length as the study's two-path variant, its drawing (fingers,
# cascodes, low-pass devices), the stated estimates of
# parts not designed yet (as in the hand start point), the bank switches of the study.
LPF_FIXED = {
    "m1_nf": 2, "m2_w": 8 * UM, "m2_l": 1 * UM, "m3_l": 4 * UM, "m5_w": 2 * UM, "m5_l": 4 * UM,
    "m6_w": 1 * UM, "m6_l": 10 * UM, "m8_w": 2 * UM, "m8_l": 1 * UM, "m10_w": 2 * UM, "m10_l": 4 * UM,
    "cc_w": 6 * UM, "cc_l": 6 * UM, "mbc_w": 0.5 * UM, "mbc_l": 8 * UM,
    "ms3_l": 3.3 * UM, "ms10_w": 7.5 * UM, "ms10_l": 20 * UM,
    # MC3's VSG sets the slow pair's drain: at 1 um x 1 um it left MS3 in triode at ss_hot up to
    # vtune 200 mV (X - vtune -27.6 mV, whole sign-off run of 2026-12-23); 10 um gives -1.5 mV
    "ms3_nf": 16, "mc_w": 10 * UM, "mc_l": 1 * UM, "mr_w": 0.3 * UM, "mr_l": 100 * UM,
    "cwire1": 50e-15, "cwire2": 50e-15, "cout_half": 20e-15, "irep": 4 * UA, "reg_floor": 30e-3, "sw_w": 20 * UM, "sw_l": 0.5 * UM,
    # the common-mode core as drawn: the V1 load in units of load1_w / load_units (one unit takes
    # the replica's ictl copy, an eighth of a branch current), the CMFB-steered parts, the CMFB
    # pairs and tails, the tail bias decoupling, the vcm_int divider's rhigh unit
    "load_units": 16, "load1_fixed": 14, "st1_w": 19 * UM, "st1_l": 10 * UM, "st1_m": 1,
    "st2_w": 0.5 * UM, "st2_l": 1 * UM, "st2_m": 13, "bleed_units": 1,
    # The CMFB tails' ratio cmt_m is held at 2 by the rail start: each CMFB's reference side
    # carries the steered load current (2 ifix on V1 with load1_fixed 14 of 16, about 2.2 ifix on
    # V2 through st2_m 13), so at 1 the core latched at the rails at every corner and at 3 and 4
    # V2 settled 81 to 213 mV above vcm (railstart at 1 to 4, 2026-12-24, issue 23)
    "cmi_w": 4 * UM, "cmi_l": 4 * UM, "cmt_w": 2 * UM, "cmt_l": 10 * UM, "cmt_m": 2,
    "cdec_w": 10 * UM, "cdec_l": 10 * UM, "rref_w": 0.5 * UM, "rref_l": 24.3 * UM,
}

# The start point (one member of the first generation): the best point of an exploratory run of
# 2026-12-23 (N 1, M 1, B 4, without the regulator bandwidth floor), with M3 and ireg set back
# to the first round's 7.01 um and 1.35 uA, and M1's 10.36 um drawn as eight fingers of 1.3 um
# (the least replica current) with one CMFB tail device a pair
LPF_VARIABLES = (
    Var("m1_w", 1 * UM, 12 * UM, 0.01 * UM, 1.3 * UM),
    Var("m1_l", 2 * UM, 20 * UM, 0.01 * UM, 11.81 * UM),
    # M3 at most 8 um and ireg at most 1.5 uA: the gm bench measured the regulator's peaking
    # (the units' reg_peak rows, at most 2.3 dB) growing with M3's W, which the model's two-pole loop
    # does not predict (the review table, F9): at ff_cold, vtune 600 mV, ireg 1.48 uA, 2.1 dB at
    # 8 um, 7.3 dB at 16 um, 17 dB at 35 um (signoff sim on the schematic, 2026-12-23)
    Var("m3_w", 2 * UM, 8 * UM, 0.01 * UM, 7.01 * UM),
    Var("ireg", 0.5 * UA, 1.5 * UA, 0.01 * UA, 1.35 * UA),
    Var("ms3_w", 20 * UM, 600 * UM, 0.01 * UM, 420.53 * UM),
    Var("islow", 1 * UA, 10 * UA, 0.01 * UA, 7.37 * UA),
    Var("cap_side", 4 * UM, 30 * UM, 0.01 * UM, 23.74 * UM),
    Var("vds_lo", 0.05, 0.35, 1e-3, 0.064),
    Var("vds_hi", 0.3, 0.8, 1e-3, 0.485),
    Var("vcm_int", 1.1, 1.65, 1e-3, 1.384),
    # M1's fingers a unit half (n, the replica's dummy being one of them; even for the ABBA row
    # of the unit cells)
    Var("m1_nf", 2, 8, 2, 8),
)

SETUP = Setup(units=(1, 2), small_units=(1, 2), bits=(3, 4), fixed=LPF_FIXED, variables=LPF_VARIABLES)

# constraint names: a specification row's name, or the project's own (design margins)
HARD = ("fc_low", "fc_high", "window", "overlap", "floor", "headroom", "x_pole", "q", "reg_bw_floor")
# figures evaluated and reported beside the constraints, constraining nothing: the regulator's
# loop bandwidth against 10 fc (the review table, F3, open: with M3 held at 8 um for the loop's
# peaking, F9, it stays under 10 fc at the top of the band)
REPORTED = ("reg_bw",)
ROWS = ("offset_lo", "offset_hi", "thd", "supply_current", "dc_gain", "dc_gain_mc_lo",
        "dc_gain_mc_hi", "dynamic_range")
STRETCH = ("dynamic_range",)
OWN = {"q": f"Q of the biquad within {Q_TOL:.0%} of the spec file's q tuned to each band edge",
       "window": "each band edge tuned inside the VDS window at every corner",
       "overlap": "adjacent codes overlap inside the window (fc of the slower code at the window's top over the faster one's at its bottom, with the margin)",
       "floor": "VDS at the lowest control over the regulator floor",
       "headroom": "Vov - VDS - swing/4 of each transconductor at the window's top, narrowed to the control range, at each corner",
       "x_pole": f"X-node pole (open loop) of gm1 and of gm3 at least {X_POLE_FACTOR} fc tuned to each band edge",
       "reg_bw_floor": f"regulator loop bandwidth (matched and other role) at least {REG_BW_FLOOR:g} fc tuned to each band edge",
       "reg_bw": f"regulator loop bandwidth over {X_POLE_FACTOR} fc tuned to each band edge (reported, not a constraint: F3)"}


# ---------------------------------------------------------------- the design of a point

def snap(value, step):
    """value on the grid of step (round half away from zero, through the decimal string, so that
    the written file does not depend on binary rounding noise)."""
    n = value / step
    return round(math.floor(n + 0.5) * step, 12)


def members(setup, u):
    """Sizes of a population of unit-cube points u (S members, one row each; log scale between
    each variable's bounds): {name: array (S,)}. An empty population, a row of another length,
    and a member with NaN or outside the unit cube fail, naming the member's index."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 2 or u.shape[0] == 0:
        raise SizeError(f"a population of {u.shape[0] if u.ndim == 2 else 0} members: none to evaluate")
    if u.shape[1] != len(setup.variables):
        raise SizeError(f"members of {u.shape[1]} values, want one a variable ({len(setup.variables)})")
    bad = ~np.all(np.isfinite(u) & (u >= 0.0) & (u <= 1.0), axis=1)
    if bad.any():
        i = int(np.flatnonzero(bad)[0])
        raise SizeError(f"member {i} of the population is NaN or outside the unit cube: {u[i].tolist()}")
    out = {}
    for n, v in enumerate(setup.variables):
        x = v.lo * (v.hi / v.lo) ** u[:, n]
        # counts on their grid during the search too, so that the written point is the one judged
        out[v.name] = np.floor(x / v.step + 0.5) * v.step if v.step >= 1 else x
    return out


def unpack(setup, u):
    """Sizes of the unit-cube point u: a population of one (members)."""
    return {k: float(x[0]) for k, x in members(setup, [u]).items()}


def snap_each(values, step, size):
    """snap of each member (an array of size, a plain number broadcast to it)."""
    return np.array([snap(float(x), step) for x in np.broadcast_to(np.asarray(values, dtype=float), (size,))])


def pack(setup, sizes):
    return np.array([math.log(sizes[v.name] / v.lo) / math.log(v.hi / v.lo) for v in setup.variables])


def start_sizes(setup):
    return {v.name: v.start for v in setup.variables}


def snapped(setup, sizes):
    grid = {v.name: v.step for v in setup.variables}
    return {k: snap(x, grid[k]) for k, x in sizes.items()}


def structure_of(setup, n, bits, sizes):
    ranges = binary_ranges(n, bits)
    window = (sizes["vds_lo"], sizes["vds_hi"])
    return Structure(setup.input, sizes["vcm_int"], dict(setup.regulator), dict(setup.sharing), ranges, window,
                     setup.damping, setup.code_rule, bits)


def node_names(damping):
    """(larger node, smaller node) by capacitance: C1 = 2 C2 damped on V2, C2 = 2 C1 on V1."""
    return ("c1", "c2") if damping == "v2" else ("c2", "c1")


def size_load(tables, corner, device, cm, i, l, vov):
    """W of a saturated load device of length l carrying i with gm/ID = 2/vov (square-law reading
    of the overdrive) at the corner, its |VDS| vdd - cm (PMOS) or cm (NMOS), cm the common mode of
    its node: the |VGS| where the gm/ID slice falls to 2/vov, from weak inversion up (first grid
    point of at least 1 nA/um), then W from ID/W there. cm, i or l an array over a population's
    members gives an array."""
    vds = corner.vdd - cm if device == PMOS else cm
    ax, gmid = tables.slices("gmid", device, corner.process, "gm_id_per_v", corner.temp, l, 0.0, vds, "vgs_v")
    _, idw = tables.slices("gmid", device, corner.process, "id_w_a_per_um", corner.temp, l, 0.0, vds, "vgs_v")
    target = 2.0 / vov
    ok = (idw >= 1e-9) & (gmid > 0) & (gmid <= target)
    found = ok.any(axis=1)
    if not found.all():
        members = ~found if len(found) > 1 else None
        lu = float(np.broadcast_to(l, found.shape)[np.flatnonzero(~found)[0]])
        raise ModelError(f"no VGS gives gm/ID {target:.2f} /V for {device} L {lu * 1e6:g} um", members)
    w = i / (idw[np.arange(len(ok)), np.argmax(ok, axis=1)] * 1e6)
    if not any(isinstance(x, np.ndarray) for x in (cm, i, l)):
        return float(w[0])
    return w


def _model(tables, design, corner, steps):
    m = Model(tables, design, corner)
    m.steps = steps
    return m


def build_design(setup, spec, tables, corners, n, m, bits, sizes, steps=SEARCH_STEPS):
    """A design (params, counts, structure, spec) of the point: the variables, the fixed part,
    the derived parts (cap side, the larger node's units, trim units, load widths, control
    range). sizes of arrays (one value a member) give a population (kavsize.model); plain
    numbers a design of plain numbers, built as a population of one."""
    if not any(isinstance(x, np.ndarray) for x in sizes.values()):
        d = build_design(setup, spec, tables, corners, n, m, bits, {k: np.array([float(x)]) for k, x in sizes.items()},
                         steps)
        return member_design(d, 0)
    size = len(next(x for x in sizes.values() if isinstance(x, np.ndarray)))
    sizes = {k: np.broadcast_to(np.asarray(x, dtype=float), (size,)).copy() for k, x in {**setup.held, **sizes}.items()}
    p = dict(setup.fixed)
    for k, x in sizes.items():
        if k not in ("cap_side", "vds_lo", "vds_hi", "vcm_int", "load_l"):
            p[k] = x
    p["vcm"] = spec.vcm_v
    p["cap_w"] = p["cap_l"] = sizes["cap_side"]
    ratios = (sizes["vcm_int"] / spec.vcm_v).tolist()
    dividers = {r: divider_counts(r) for r in set(ratios)}
    p["rref_top"], p["rref_bottom"] = (np.array([dividers[r][i] for r in ratios]) for i in (0, 1))
    # the slow tail is biased from vbp as M5 is, so its W scales M5's by islow/ireg
    if "islow" in p and "ireg" in p:
        p["mst_w"] = snap_each(p["m5_w"] * p["islow"] / p["ireg"], 0.005 * UM, size)
    load_l = sizes.get("load_l", LOAD_L)
    p["load1_l"] = p["load2_l"] = load_l
    p["load1_w"] = p["load2_w"] = 1 * UM          # placeholders until sized below
    p["ictl_min"], p["ictl_max"] = 1 * UA, 2 * UA
    s = structure_of(setup, n, bits, sizes)
    big, small = node_names(setup.damping)
    counts = {"units": n, f"{small}_units": m, f"{big}_units": int(round(BIG_OVER_SMALL * m)),
              "c1_trim": 0, "c2_trim": 0}
    d = SimpleNamespace(params=p, counts=counts, structure=s, spec=spec)
    top = sizes["vds_hi"]
    tt = corners[MC_CORNER] if MC_CORNER in corners else next(iter(corners.values()))

    # loads: their top current (the largest over the corners at the window top), W for LOAD_VOV
    # at tt; they come first, since their drains load the nodes
    dev = PMOS if setup.input == "nmos" else NMOS
    cur = {1: 0.0, 2: 0.0}
    for c in corners.values():
        mc = _model(tables, d, c, steps)
        for node in (1, 2):
            js, _ = mc.load_nodes(node)
            cur[node] = np.maximum(cur[node], n * sum(mc.i_half(top, j) for j in js))
    mt = _model(tables, d, tt, steps)
    for node in (1, 2):
        cm = mt.load_nodes(node)[1]
        p[f"load{node}_w"] = snap_each(size_load(tables, tt, dev, cm, cur[node], load_l, LOAD_VOV), 0.01 * UM, size)

    # V2's steered mirror: st2_m devices a side for one on the CMFB2 diode, so that the diode and
    # the bleed take half of CMFB2's 2 cmt_m ifix of tail with V2 at vcm (at tt, the window's
    # middle). A ratio held at 13 for vcm_int 1.42 V left V2 22 to 40 mV under vcm and V1 25 to
    # 68 mV over vcm_int at vcm_int 1.558 V (railstart, 2026-12-24, issue 23).
    if setup.damping == "v2":
        mid = (sizes["vds_lo"] + top) / 2
        ratio = ((mt.i_half(mid, 3) + mt.i_half(mid, 4)) * p["load_units"]
                 / (2 * mt.i_half(mid, 1) * (p["cmt_m"] - p["bleed_units"])))
        p["st2_m"] = np.maximum(1.0, np.floor(ratio + 0.5))

    # the larger node BIG_OVER_SMALL times the smaller on the total node capacitance in every
    # code: the banked units in that ratio, and the parts that the banks do not scale (gates,
    # output load, load drains, wiring) matched in the same ratio by trim units on one node (at
    # tt, fastest code, window top), so that Q holds over the codes
    mt = _model(tables, d, tt, steps)
    unit = eq.mim_cap(p["cap_w"], p["cap_l"], tt.cap_factor)
    tot = {"c1": mt.c1_total(top), "c2": mt.c2_total(top)}
    fb = tot[big] - counts[f"{big}_units"] * unit
    fs = tot[small] - counts[f"{small}_units"] * unit
    more = BIG_OVER_SMALL * fs > fb
    counts[f"{big}_trim"] = np.array([int(math.floor(x + 0.5)) if up else 0
                                      for x, up in zip(((BIG_OVER_SMALL * fs - fb) / unit).tolist(), more)])
    counts[f"{small}_trim"] = np.array([0 if up else int(math.floor(x + 0.5))
                                        for x, up in zip(((fb - BIG_OVER_SMALL * fs) / (BIG_OVER_SMALL * unit)).tolist(),
                                                         more)])

    # control range: the least control that tunes the slowest code to fc_lo / (1 + margin) at any
    # corner, the greatest that tunes the fastest to fc_hi (1 + margin) at any corner (a corner
    # that cannot reach its edge inside the table's VDS span gives the window's end instead; the
    # constraints then fail)
    lo_i, hi_i = [], []
    for c in corners.values():
        mc = _model(tables, d, c, steps)
        v = mc.vds_for_fc(spec.fc_lo_hz / (1 + TUNE_MARGIN), 0)
        lo_i.append(mc.ictl_for_vds(np.where(np.isnan(v), sizes["vds_lo"], v)))
        v = mc.vds_for_fc(spec.fc_hi_hz * (1 + TUNE_MARGIN), s.k - 1)
        hi_i.append(mc.ictl_for_vds(np.where(np.isnan(v), top, v)))
    step = 0.01 * UA
    p["ictl_min"] = np.array([round(max(step, math.floor(x / step) * step), 12) for x in np.min(lo_i, axis=0).tolist()])
    p["ictl_max"] = np.array([round(max(a + step, math.ceil(x / step) * step), 12)
                              for a, x in zip(p["ictl_min"].tolist(), np.max(hi_i, axis=0).tolist())])
    return d


def _each_value(design, f):
    """The design with f applied to every size, count, vcm_int and window end."""
    s = design.structure
    window = None if s.vds_window is None else tuple(f(x) for x in s.vds_window)
    return SimpleNamespace(params={k: f(x) for k, x in design.params.items()},
                           counts={k: f(x) for k, x in design.counts.items()},
                           structure=dataclasses.replace(s, vcm_int=f(s.vcm_int), vds_window=window),
                           spec=design.spec)


def member_design(design, i):
    """Member i of a population design, as a design of plain numbers."""
    return _each_value(design, lambda x: x[i].item() if isinstance(x, np.ndarray) else x)


def take(design, index):
    """The members index (a list of indices) of a population design, as a population."""
    index = np.asarray(index, dtype=int)
    return _each_value(design, lambda x: x[index] if isinstance(x, np.ndarray) else x)


def as_population(design):
    """A design of plain numbers as a population of one (its sizes arrays of one value)."""
    return _each_value(design, lambda x: np.array([x]) if isinstance(x, (int, float)) and not isinstance(x, bool)
                       else x)


# ---------------------------------------------------------------- limits

LIMIT_ROWS = ("dc_gain", "dc_gain_mc_lo", "dc_gain_mc_hi", "dynamic_range")


def row_limits(spec, limits_path):
    """{row: (min, max)} that kavsize size judges, in the rows' units: fc_low, fc_high, offset_lo,
    offset_hi, thd and supply_current from the spec file (the use of the block, as
    kavsize.predict.judged_rows gives them); dc_gain, its Monte Carlo rows and dynamic_range (a
    stretch row) from the specification's [[spec]] rows. A row missing there, or one without a
    limit, fails naming it."""
    try:
        rows = {r.get("name"): r for r in pr.spec_rows(limits_path)}
    except pr.PredictError as e:
        raise SizeError(str(e))
    out = {}
    for name in LIMIT_ROWS:
        r = rows.get(name)
        if r is None:
            raise SizeError(f"{limits_path}: no [[spec]] row {name}")
        lo, hi = r.get("min"), r.get("max")
        for x in (lo, hi):
            if x is not None and (isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x)):
                raise SizeError(f"{limits_path}: row {name}: limit {x!r} is not a finite number")
        if lo is None and hi is None:
            raise SizeError(f"{limits_path}: row {name} has no limit")
        if lo is not None and hi is not None and lo > hi:
            raise SizeError(f"{limits_path}: row {name}: min {lo:g} is above max {hi:g}")
        out[name] = (None if lo is None else float(lo), None if hi is None else float(hi))
    try:
        judged, _ = pr.judged_rows({n: r for n, r in rows.items() if n in pr.SPEC_ROWS}, spec, limits_path)
    except pr.PredictError as e:
        raise SizeError(str(e))
    out.update({n: (r["min"], r["max"]) for n, r in judged.items()})
    return out


def limit_texts(spec, limits_path):
    """{row: its limit in words and where it comes from} of every row of row_limits; fc_low and
    fc_high as the optimiser judges them, with TUNE_MARGIN on the spec file's band edge."""
    lim = row_limits(spec, limits_path)
    units = {r.get("name"): r.get("unit") for r in pr.spec_rows(limits_path)}
    out = {}
    for name, (lo, hi) in lim.items():
        if name in pr.SPEC_ROWS:
            field, unit = pr.SPEC_ROWS[name]
            where = f"{spec.path} {field}"
        else:
            unit, where = units[name], f"{limits_path} [[spec]] {name}"
        if name == "fc_low":
            out[name] = f"max {pr.quantity(hi / (1 + TUNE_MARGIN), unit)} ({where} over 1 + {TUNE_MARGIN:g})"
        elif name == "fc_high":
            out[name] = f"min {pr.quantity(lo * (1 + TUNE_MARGIN), unit)} ({where} times 1 + {TUNE_MARGIN:g})"
        else:
            out[name] = f"{pr.limit_words(lo, hi, unit)} ({where})"
    return out


# ---------------------------------------------------------------- constraints

def _over(value, limit):
    """Signed normalised excess of value over an upper limit (positive: a violation)."""
    return (value - limit) / abs(limit)


def _under(value, limit):
    """Signed normalised shortfall of value under a lower limit (positive: a violation)."""
    return (limit - value) / abs(limit)


def _past(value, lim):
    """Signed normalised excess of value past the nearer of its (min, max) limits."""
    lo, hi = lim
    x = [_under(value, lo)] if lo is not None else []
    if hi is not None:
        x.append(_over(value, hi))
    return functools.reduce(np.maximum, x)


class Judge:
    """The worst point of each constraint, member by member of a population: the greatest signed
    excess put for it, and of equal ones the corner first in name order (the same in any order
    of the corners)."""

    def __init__(self, size):
        self.size = size
        self.rows = {}

    def put(self, name, x, corner, point, value, where):
        """Judge x (signed excess) of the members where `where` holds; point a word or one a
        member, value a figure, one a member or None."""
        where = np.broadcast_to(np.asarray(where, dtype=bool), (self.size,))
        if not where.any():
            return
        x = np.broadcast_to(np.asarray(x, dtype=float), (self.size,))
        r = self.rows.get(name)
        if r is None:
            r = self.rows[name] = {"x": np.full(self.size, -np.inf), "corner": np.full(self.size, "", dtype=object),
                                   "point": np.full(self.size, "", dtype=object), "value": np.full(self.size, np.nan),
                                   "seen": np.zeros(self.size, dtype=bool)}
        new = where & (~r["seen"] | (x > r["x"]) | ((x == r["x"]) & (r["corner"] > corner)))
        r["x"][new] = x[new]
        r["corner"][new] = corner
        r["point"][new] = point[new] if isinstance(point, np.ndarray) else point
        r["value"][new] = np.nan if value is None else np.broadcast_to(np.asarray(value, dtype=float), (self.size,))[new]
        r["seen"] |= new

    def member(self, i):
        """{name: (violation, corner, point, value)} of member i; value None where none was put."""
        out = {}
        for name, r in self.rows.items():
            if r["seen"][i]:
                v = float(r["value"][i])
                out[name] = (max(0.0, float(r["x"][i])), r["corner"][i], str(r["point"][i]),
                             None if math.isnan(v) else v)
        return out


def evaluate(tables, design, corners, lim, full=False, noise=None, steps=SEARCH_STEPS):
    """Figures and normalised violations of a design at every corner, judged against lim
    (row_limits). full: the biquad's THD (RK4); else one transconductor's static THD over the
    whole swing, which lies over the biquad's (kavsize.model.Model.thd). noise: a function
    (model, vds, k) -> {'dr_db'} or None. Returns (violations {name: (violation, corner, point,
    value)}, the worst supply current A); for a population design, a list of those violations,
    one a member, and an array of the supplies."""
    if population_size(design) is None:
        (viol, supply), = evaluate_members(tables, as_population(design), corners, lim, full, noise, steps)
        return viol, supply
    out = evaluate_members(tables, design, corners, lim, full, noise, steps)
    return [v for v, _ in out], np.array([x for _, x in out])


def evaluate_members(tables, design, corners, lim, full=False, noise=None, steps=SEARCH_STEPS):
    """[(violations, worst supply A)] of each member of a population design. The members are
    evaluated at once; when some of them fail in the model (ModelError or NoiseError naming
    them), the others are evaluated again at once and each failing member alone, as a population
    of one, where the failure marks only its corner (model)."""
    size = population_size(design)
    try:
        judge, supply = _evaluate(tables, design, corners, lim, full, noise, steps)
        return [(judge.member(i), float(supply[i])) for i in range(size)]
    except (ModelError, NoiseError) as e:
        if size == 1:
            raise
        bad = np.ones(size, dtype=bool) if getattr(e, "members", None) is None else np.asarray(e.members)
    out = [None] * size
    good = np.flatnonzero(~bad)
    if len(good):
        for i, r in zip(good, evaluate_members(tables, take(design, good), corners, lim, full, noise, steps)):
            out[i] = r
    for i in np.flatnonzero(bad):
        out[i] = evaluate_members(tables, take(design, [i]), corners, lim, full, noise, steps)[0]
    return out


def _evaluate(tables, design, corners, lim, full, noise, steps):
    """(Judge, worst supply A of each member) of a population design, its members at once. A
    member's figures at a corner end where the model cannot go on for it (the control outside
    the table's span, a band edge not reached); its later figures are computed at a stand-in VDS
    and not judged. A population of one takes a failure of the model as its corner's (model);
    a larger one raises it, naming the failing members."""
    sp = design.spec
    p = design.params
    size = population_size(design)
    judge = Judge(size)
    put = judge.put
    worst_supply = np.zeros(size)
    everyone = np.ones(size, dtype=bool)
    for name, c in corners.items():
        m = _model(tables, design, c, steps)
        k_top = m.s.k - 1
        try:
            v_min, v_max = m.control_vds()
            alive = ~(np.isnan(v_min) | np.isnan(v_max))
            if not alive.all():
                # the replica cannot set the control end inside the table's VDS span: graded by
                # how far its current lies outside the span's currents
                a, b = (m.ictl_for_vds(x) for x in VDS_SEARCH)
                for v, ictl, key in ((v_min, p["ictl_min"], "floor"), (v_max, p["ictl_max"], "fc_high")):
                    below = ictl < a
                    put(key, np.where(below, 1.0 + _under(ictl, a), 1.0 + _over(ictl, b)), name,
                        np.where(below, "control below the VDS span", "control above the VDS span"), None, np.isnan(v))
                if not alive.any():
                    continue
                v_min, v_max = (np.where(alive, v, VDS_REG) for v in (v_min, v_max))
            f_low = m.fc(v_min, 0)
            f_high = m.fc(v_max, k_top)
            put("fc_low", _over(f_low, lim["fc_low"][1] / (1 + TUNE_MARGIN)), name, "lowest control", f_low, alive)
            put("fc_high", _under(f_high, lim["fc_high"][0] * (1 + TUNE_MARGIN)), name, "highest control", f_high,
                alive)
            put("floor", _under(v_min, p["reg_floor"]), name, "lowest control", v_min, alive)
            for v, kk, pt in ((v_min, 0, "lowest control"), (v_max, k_top, "highest control")):
                g = m.dc_gain_db(v, kk)
                put("dc_gain", _past(g, lim["dc_gain"]), name, pt, g, alive)
            if m.s.k > 1:
                lo, hi = m.s.vds_window
                ks = np.arange(m.s.k - 1).reshape(-1, 1)
                ratio = np.broadcast_to(m.fc(hi, ks) / (m.fc(lo, ks + 1) * (1 + TUNE_MARGIN)), (m.s.k - 1, size))
                for kk in range(m.s.k - 1):
                    put("overlap", _under(ratio[kk], 1.0), name, f"codes {m.s.code(kk)}/{m.s.code(kk + 1)}",
                        ratio[kk], alive)
            # the window's top at this corner (narrowed to the control range) keeps the swing
            wl, wh = m.tune_window()
            h = functools.reduce(np.minimum, [m.vov(wh, j) for j in (1, 2, 3, 4)]) - wh - sp.swing_vpp_diff / 4
            put("headroom", -h / (sp.swing_vpp_diff / 4), name, "window top", h, alive)
            for lab, f in (("lo", sp.fc_lo_hz), ("hi", sp.fc_hi_hz)):
                k, v, inside = m.tune(f)
                pt = f"tuned to fc_{lab}"
                put("window", FAIL, name, pt, None, alive & np.isnan(v))
                on = alive & ~np.isnan(v)
                if not on.any():
                    continue
                v = np.where(on, v, wl)
                k = np.broadcast_to(k, (size,))
                put("window", np.maximum(_under(v, wl), _over(v, wh)), name, pt, v, on)
                q = m.biquad(v, k)["q"]
                put("q", np.abs(q / sp.q - 1.0) / Q_TOL - 1.0, name, pt, q, on)
                ictl = m.ictl_for_vds(v)
                s = m.supply(v, ictl, k)["total"]
                worst_supply = np.where(on, np.maximum(worst_supply, s), worst_supply)
                put("supply_current", _past(s * 1e6, lim["supply_current"]), name, pt, s * 1e6, on)
                if name == MC_CORNER or MC_CORNER not in corners:
                    # the specification's Monte Carlo rows are judged at its typical corner, as
                    # 3 sigma about a zero mean
                    o = 3 * m.offset(v, k)["sigma"] * 1e3
                    put(f"offset_{lab}", _past(o, lim[f"offset_{lab}"]), name, pt, o, on)
                    gs = 3 * m.dc_gain_sigma_db(v, k)
                    put(f"dc_gain_mc_{lab}", _past(gs, lim[f"dc_gain_mc_{lab}"]), name, pt, gs, on)
                for j in (1, 3):
                    xp = m.x_pole(v, j)[0] / (X_POLE_FACTOR * f)
                    put("x_pole", _under(xp, 1.0), name, f"{pt}, gm{j}", xp, on)
                bw = {j: m.regulator_bandwidth(v, j) / f for j in (1, 3)}
                put("reg_bw", _under(bw[1] / X_POLE_FACTOR, 1.0), name, pt, bw[1] / X_POLE_FACTOR, on)
                for j in (1, 3):
                    put("reg_bw_floor", _under(bw[j], REG_BW_FLOOR), name, f"{pt}, gm{j}", bw[j], on)
                if noise is not None:
                    dr = noise(m, v, k)["dr_db"]
                    put("dynamic_range", _past(dr, lim["dynamic_range"]), name, pt, dr, on)
                if lab == "hi":
                    t = m.thd(v, k)["biquad_db"] if full else m.tc_thd(v, k)
                    put("thd", _past(t, lim["thd"]), name, pt, t, on)
        except (ModelError, NoiseError) as e:
            if size > 1:
                raise
            put("model", FAIL, name, str(e), None, everyone)
    return judge, worst_supply


def code_table(prediction):
    """The range code table of a design, from kavsize predict's figures of it: for each corner and
    band edge, the code the rule picks, the control, VDS and G there and whether the VDS lies in
    the window (a list of dicts, in the order of the corners)."""
    out = []
    for p in prediction["corners"]:
        for lab in ("lo", "hi"):
            t = p["tuned"][lab]
            out.append({"corner": p["corner"], "edge": f"fc_{lab}", "f_hz": t["f_hz"], "code": t["code"],
                        "ictl_a": t.get("ictl_a"), "vds_v": t["vds_v"], "g": t.get("g"),
                        "in_window": bool(t["in_window"])})
    return out


def parts(viol, supply, supply_limit, rows=None):
    """(hard, soft, worst, hard_worst): hard, the sum of the tuning and design-margin violations;
    soft, the worst supply over its limit (A) plus PENALTY_WEIGHT times the sum of the squared
    row violations (STRETCH_WEIGHT on the stretch rows), so that the rows trade against each other
    and the supply; worst, the greatest violation of a binding constraint (stretch rows left
    out); hard_worst, the greatest of the tuning and design margins. The names are summed in
    name order, so that the sums do not depend on the order the constraints were met in."""
    l1, l2, worst, hard = 0.0, 0.0, 0.0, 0.0
    for name in sorted(viol):
        v = viol[name][0]
        if name in REPORTED or (rows is not None and name not in rows and name != "model"):
            continue
        if name in HARD or name == "model":
            l1 += v
            hard = max(hard, v)
        else:
            l2 += ((STRETCH_WEIGHT if name in STRETCH else 1.0) * v) ** 2
        if name not in STRETCH:
            worst = max(worst, v)
    return l1, PENALTY_WEIGHT * l2 + supply / supply_limit, worst, hard


def score(viol, supply, supply_limit, rows=None):
    """(objective, worst, hard_worst): the objective is HARD_PENALTY hard + soft (parts). Runs
    are picked by (hard_worst > 0, worst, objective) (design review R12)."""
    l1, soft, worst, hard = parts(viol, supply, supply_limit, rows)
    return HARD_PENALTY * l1 + soft, worst, hard


_W = {}


def _init(tables_dir, kit, limits, spec_path, corner_names):
    """A worker process's tables, corners, spec and row limits (read once a process)."""
    _W["tables"] = Tables(tables_dir, kit=kit)
    _W["corners"] = {c.name: c for c in expand(read_corners(limits), corner_names)}
    _W["spec"] = read_spec(spec_path)
    _W["lim"] = row_limits(_W["spec"], limits)


def population_score(setup, spec, tables, corners, lim, key, sizes, noise=None, full=False, steps=SEARCH_STEPS,
                     designs=False):
    """[((objective, worst, hard_worst), violations, worst supply A)] of each member of the
    population sizes ({name: array}) of run key (N, M, B), evaluated at once; designs: each
    entry also holds the member's design of plain numbers. A member whose design the model
    cannot build scores (1e6, FAIL, FAIL) with the violation model, supply and design None."""
    limit_a = lim["supply_current"][1] * 1e-6
    size = len(next(iter(sizes.values())))
    out = [None] * size
    for index, d in build_members(setup, spec, tables, corners, key, sizes, steps):
        if isinstance(d, str):
            out[index[0]] = ((1e6, FAIL, FAIL), {"model": (FAIL, "-", d, None)}, None) + ((None,) if designs else ())
            continue
        for n, (i, (viol, sup)) in enumerate(zip(index, evaluate_members(tables, d, corners, lim, full, noise, steps))):
            out[i] = (score(viol, sup, limit_a, setup.rows), viol, sup) + ((member_design(d, n),) if designs else ())
    return out


def build_members(setup, spec, tables, corners, key, sizes, steps=SEARCH_STEPS):
    """[(member indices, population design or the message of a member that cannot be built)]:
    the members are built at once; when some fail (ModelError naming them, or a TableError,
    which names none, so every member), the others are built again at once and each failing
    one alone."""
    size = len(next(iter(sizes.values())))
    try:
        return [(list(range(size)), build_design(setup, spec, tables, corners, *key, sizes, steps))]
    except (ModelError, TableError) as e:
        if size == 1:
            return [([0], str(e))]
        bad = getattr(e, "members", None)
        bad = np.ones(size, dtype=bool) if bad is None else np.asarray(bad)
    out = []
    good = np.flatnonzero(~bad)
    if len(good) and not bad.all():
        for index, d in build_members(setup, spec, tables, corners, key, {k: x[good] for k, x in sizes.items()}, steps):
            out.append(([int(good[i]) for i in index], d))
    for i in np.flatnonzero(bad):
        (_, d), = build_members(setup, spec, tables, corners, key, {k: x[[i]] for k, x in sizes.items()}, steps)
        out.append(([int(i)], d))
    return out


def point_score(setup, spec, tables, corners, lim, key, sizes, noise=None, full=False, steps=SEARCH_STEPS):
    """((objective, worst, hard_worst), design, violations, worst supply A) of a point of run key
    (N, M, B), a population of one; a point the model cannot build gives the design and supply
    None."""
    (sc, viol, sup, d), = population_score(setup, spec, tables, corners, lim, key,
                                           {k: np.array([float(x)]) for k, x in sizes.items()}, noise, full, steps,
                                           designs=True)
    return sc, d, viol, sup


def optimise_run(setup, spec, tables, corners, lim, key, noise=None, progress=None):
    """Differential evolution over one run key (N, M, B), seeded by (seed, N, M, B), the start
    point among its first members, a fixed count of generations, each generation evaluated at
    once (population_score), a progress line every setup.progress_every generations; the best
    point snapped to the grid. Returns a dict."""
    rng = np.random.default_rng([setup.seed, *key])
    evals = [0]
    gens = [0]
    cache = {}
    keep = 4 * setup.popsize * len(setup.variables)
    limit_a = lim["supply_current"][1] * 1e-6

    def ev(u):
        # the members as rows: scipy gives one point (N,) or the population (N, S)
        u = np.asarray(u, dtype=float)
        x = u.T if u.ndim == 2 else u.reshape(1, -1)
        rows = [r.tobytes() for r in x]
        todo = [i for i, r in enumerate(rows) if r not in cache]
        if todo:
            # the constraint and the objective ask for one generation in turn, and scipy asks
            # again for a population without a feasible member: the last generations are kept
            for old in [r for r in cache if r not in rows][:max(0, len(cache) + len(todo) - keep)]:
                del cache[old]
            done = population_score(setup, spec, tables, corners, lim, key, members(setup, x[todo]), noise,
                                    steps=LOOP_STEPS)
            for i, (sc, viol, _) in zip(todo, done):
                l1 = parts(viol, 0.0, limit_a, setup.rows)[0]
                cache[rows[i]] = (l1, sc[0] - HARD_PENALTY * l1)
            evals[0] += len(todo)
        return np.array([cache[r][0] for r in rows]), np.array([cache[r][1] for r in rows])

    def each_generation(*_):
        gens[0] += 1
        if progress is not None and gens[0] % setup.progress_every == 0:
            progress(f"size: N {key[0]} M {key[1]} B {key[2]}: generation {gens[0]} of {setup.maxiter}, "
                     f"{evals[0]} evaluations")

    # Differential evolution: the tuning and design margins as the constraint (a feasible point
    # beats any infeasible one; among infeasible points, the least sum of violations), the supply
    # and the rows' squared violations as the objective; the start point is one member
    r = differential_evolution(lambda u: ev(u)[1], [(0.0, 1.0)] * len(setup.variables),
                               constraints=NonlinearConstraint(lambda u: ev(u)[0][None, :], -np.inf, 0.0),
                               popsize=setup.popsize, maxiter=setup.maxiter, seed=rng, init="latinhypercube",
                               x0=pack(setup, start_sizes(setup)), polish=False, tol=0.0, vectorized=True,
                               updating="deferred", callback=each_generation)
    sizes = snapped(setup, unpack(setup, r.x))
    (obj, worst, hard), _, _, sup = point_score(setup, spec, tables, corners, lim, key, sizes, noise)
    return {"n": key[0], "m": key[1], "bits": key[2], "sizes": sizes, "objective": obj, "worst": worst,
            "hard": hard, "evaluations": evals[0], "supply_a": sup}


def _work(args):
    setup, key = args
    t0 = time.monotonic()
    r = optimise_run(setup, _W["spec"], _W["tables"], _W["corners"], _W["lim"], key, lpf_noise, _say)
    r["seconds"] = time.monotonic() - t0
    return r


def run_keys(setup):
    return list(itertools.product(setup.units, setup.small_units, setup.bits))


def optimise(setup, spec, tables, corners, lim, jobs=1, init=None, progress=_say):
    """Every (N, M, B) of the setup, progress lines each: in this process on the given tables,
    or side by side up to jobs in worker processes that read the tables themselves (init: the
    arguments of _init). Returns the runs in enumeration order and the best (pick)."""
    keys = run_keys(setup)
    runs = []
    if jobs > 1:
        if init is None:
            raise SizeError("side-by-side runs need the tables' folder (init)")
        with ProcessPoolExecutor(max_workers=jobs, initializer=_init, initargs=init) as ex:
            for r in ex.map(_work, [(setup, key) for key in keys]):
                runs.append(r)
                _progress(progress, r)
    else:
        for key in keys:
            t0 = time.monotonic()
            r = optimise_run(setup, spec, tables, corners, lim, key, lpf_noise, progress)
            r["seconds"] = time.monotonic() - t0
            runs.append(r)
            _progress(progress, r)
    return runs, pick(runs)


def pick(runs):
    """The run with no design-margin violation, then the least worst normalised violation, then
    the least objective (design review R12); ties keep the first in enumeration order."""
    if not runs:
        raise SizeError("no (N, M, B) was run")

    def key(r):
        return (r["hard"] > 0, r["worst"], r["objective"])
    best = runs[0]
    for r in runs[1:]:
        if key(r) < key(best):
            best = r
    return best


def _progress(progress, r):
    sup = "-" if r["supply_a"] is None else f"{r['supply_a'] * 1e6:.1f} uA"
    progress(f"size: N {r['n']} M {r['m']} B {r['bits']}: worst normalised violation {r['worst']:.4f} "
             f"(design margins {r['hard']:.4f}), worst supply {sup}, "
             f"{r['evaluations']} evaluations, {r.get('seconds', 0):.0f} s")


# ---------------------------------------------------------------- files

HEADER = ("Generated by kavsize size from {spec} (kavsize/size.py); do not edit. make size writes "
          "build/size/, make sizing copies it to sizing/.")

PARAM_GROUPS = [
    ("front end output common mode, the input and output common mode of lpf (V)", ["vcm"]),
    ("unit cells gm_unit_matched and gm_unit_fast, per half: triode input M1 (sg13_hv_nmos) drawn as m1_nf "
     "fingers of m1_w x m1_l",
     ["m1_w", "m1_l", "m1_nf"]),
    ("cascode M2 (sg13_hv_nmos): passes the signal current from X to the output", ["m2_w", "m2_l"]),
    ("regulator fast loop (folded-cascode error amplifier, PMOS input): M3 on X, M4 on vtune (sg13_hv_pmos)",
     ["m3_w", "m3_l"]),
    ("regulator tail M5 (sg13_hv_pmos, gate vbp)", ["m5_w", "m5_l"]),
    ("regulator fold sinks M6, M7 (sg13_hv_nmos, gate vbn)", ["m6_w", "m6_l"]),
    ("regulator cascodes M8, M9 (sg13_hv_nmos, gate vbcas)", ["m8_w", "m8_l"]),
    ("regulator mirror M10 (diode), M11 (output) (sg13_hv_pmos)", ["m10_w", "m10_l"]),
    ("regulator compensation: cap_cmim from M2's gate to vss", ["cc_w", "cc_l"]),
    ("regulator tail current, and each fold sink's current (A)", ["ireg"]),
    ("bias reference devices of the benches (diodes that make vbp, vbn, vbcas from ireg)", ["mbc_w", "mbc_l"]),
    ("regulator slow path (two-path regulator): pair MS3/MS4 (sg13_hv_pmos, total W, drawn as ms3_nf fingers), "
     "mirror MS10/MS11 (sg13_hv_nmos), its tail current (A)",
     ["ms3_w", "ms3_l", "ms3_nf", "ms10_w", "ms10_l", "islow"]),
    ("slow tail MST (sg13_hv_pmos, gate vbp, L of M5): W of M5 times islow/ireg", ["mst_w"]),
    ("slow path cascodes MC3/MC4 (sg13_hv_pmos, gate vss, bulk on its source)", ["mc_w", "mc_l"]),
    ("slow path low-pass: RX from X and RV from vtune into the slow pair's gates (sg13_hv_nmos in triode, "
     "gate vdd)", ["mr_w", "mr_l"]),
    ("cap_cmim unit of the C1 and C2 arrays (counts in lpf_bridge.counts.yaml, arrays in lpf_arrays.spice)",
     ["cap_w", "cap_l"]),
    ("cap bank bottom-plate switch, one a bank (sg13_hv_nmos, gate at vdd when on)", ["sw_w", "sw_l"]),
    ("tuning control: the replica's dummy, one finger of M1 out of m1_nf, carries ictl; the control's two ends (A)",
     ["ictl_min", "ictl_max"]),
    ("estimate, not yet designed: wiring capacitance of each V1 and V2 node a side (F)", ["cwire1", "cwire2"]),
    ("estimate, the V1-damped topology only: capacitance of one transconductor half's output on its node (F)",
     ["cout_half"]),
    ("the load pair of each integrator node (sg13_hv_pmos current sources, one device a side), "
     f"W for an overdrive of {LOAD_VOV:g} V at its top current", ["load1_w", "load1_l", "load2_w", "load2_l"]),
    ("estimate, not yet designed: supply current of the replica's amplifier (A)", ["irep"]),
    ("estimate: the lowest VDS at which the regulator holds X (V)", ["reg_floor"]),
    ("the V1 load (sg13_hv_pmos, L load1_l): load_units units of load1_w / load_units a side, load1_fixed of them "
     "from the replica's ictl copy (one unit, its diode), the rest steered by CMFB1", ["load_units", "load1_fixed"]),
    ("CMFB-steered load parts (sg13_hv_pmos), st1_m and st2_m a side of one diode each: V1's, and V2's whole load; "
     "the V2 diode's bleed from the ictl copy, in load units", ["st1_w", "st1_l", "st1_m", "st2_w", "st2_l", "st2_m",
                                                               "bleed_units"]),
    ("CMFB of each node pair (sg13_hv_nmos): the four sense devices, the tails (cmt_m of them a pair, one more as "
     "their diode), the tail bias decoupling (gate area)", ["cmi_w", "cmi_l", "cmt_w", "cmt_l", "cmt_m", "cdec_w",
                                                           "cdec_l"]),
    ("vcm_int divider from vcm: rhigh units of rref_w x rref_l, rref_top above vcm_int and rref_bottom below",
     ["rref_w", "rref_l", "rref_top", "rref_bottom"]),
    ("gm bench points: the tuned VDS at tt at fc_lo and fc_hi, as in lpf_codes.tsv (V)", ["vtune_lo", "vtune_hi"]),
]

# the core benches' points: each corner's supply and temperature (which the decks match to pick their
# row) and its code and tuned VDS at both band edges, as in lpf_codes.tsv
CORNER_POINT_TEXT = ("core bench points of each corner: vdd_C, temp_C (the deck's match), code_C_lo, vtune_C_lo, "
                     "code_C_hi, vtune_C_hi, as in lpf_codes.tsv")

SUFFIXES = (("u", 1e-6), ("f", 1e-15), ("m", 1e-3))
COUNT_PARAMS = ("m1_nf", "ms3_nf", "load_units", "load1_fixed", "st1_m", "st2_m", "bleed_units", "cmt_m",
                "rref_top", "rref_bottom")


def spice_value(name, x):
    """A .param value with a SPICE suffix, rounded to its grid (deterministic text)."""
    if name in COUNT_PARAMS or name.startswith(("code_", "temp_", "vdd_")):
        return f"{x:g}"
    if name.startswith("vtune_"):
        return f"{round(x / 1e-3, 1):g}m"
    if name in ("cwire1", "cwire2", "cout_half"):
        return f"{round(x / 1e-15, 3):g}f"
    if name in ("vcm",):
        return f"{round(x, 6):g}"
    if name == "reg_floor":
        return f"{round(x / 1e-3, 3):g}m"
    if name in ("vtune_lo", "vtune_hi"):
        return f"{round(x / 1e-3, 1):g}m"
    return f"{round(x / 1e-6, 4):g}u"


def bench_points(codes):
    """{vtune_lo, vtune_hi}: the tuned VDS at the typical corner at each band edge (V), as the code
    table prints it (0.1 mV), for the gm benches."""
    out = {}
    for row in codes:
        if row["corner"] == MC_CORNER and row["vds_v"] is not None:
            out["vtune_" + row["edge"][3:]] = round(row["vds_v"] * 1e3, 1) * 1e-3
    if set(out) != {"vtune_lo", "vtune_hi"}:
        raise SizeError(f"bench_points: the code table has no tuned VDS at {MC_CORNER} for both band edges")
    return out


def corner_points(codes, corners):
    """The core benches' points, in the order of the corners: vdd_C and temp_C of each corner C, then
    code_C_E and vtune_C_E (0.1 mV, as the code table prints it) at both band edges E (lo, hi)."""
    out = {}
    rows = {(r["corner"], r["edge"][3:]): r for r in codes}
    for name, c in corners.items():
        if not name.isidentifier():
            raise SizeError(f"corner_points: corner name {name!r} cannot be a .param name")
        out[f"vdd_{name}"], out[f"temp_{name}"] = c.vdd, c.temp
        for edge in ("lo", "hi"):
            r = rows.get((name, edge))
            if r is None or r["vds_v"] is None or r["code"] is None:
                raise SizeError(f"corner_points: the code table has no code and VDS at {name} fc_{edge}")
            out[f"code_{name}_{edge}"] = r["code"]
            out[f"vtune_{name}_{edge}"] = round(r["vds_v"] * 1e3, 1) * 1e-3
    return out


def divider_counts(ratio, most=200, tolerance=0.002):
    """(top, bottom): the fewest equal resistor units whose divider bottom / (top + bottom) lies within
    tolerance (relative) of ratio (vcm_int / vcm); else the closest of at most most units."""
    if not 0 < ratio <= 1:
        raise SizeError(f"divider_counts: ratio {ratio:g} is not in (0, 1]")
    if ratio > 1 - 1e-9:
        return 0, 1                 # vcm_int at vcm: no unit above it
    best = None
    for total in range(2, most + 1):
        bottom = min(max(round(ratio * total), 1), total - 1)
        error = abs(bottom / total - ratio)
        if error <= tolerance * ratio:
            return total - bottom, bottom
        if best is None or error < best[0]:
            best = (error, total - bottom, bottom)
    return best[1], best[2]


def param_text(design, spec_path, points=None):
    """The .param text of a design; points (bench_points) adds the gm bench points, which the code
    table gives once the written design has been predicted (the model reads no bench point)."""
    p = {**design.params, **(points or {})}
    L = ["* lpf_bridge.param: sizes and currents of the lpf block.",
         "* " + HEADER.format(spec=spec_path),
         "* The counts (units a transconductor, cap units) and the structure are in lpf_bridge.counts.yaml",
         "* and lpf_arrays.spice (design review R6). SPICE .param syntax, one parameter a line.",
         "* Read by xschem/xschemrc (schematics: tcleval([kv NAME])), layout/lib.tcl (Magic generators)",
         "* and kavsize predict."]
    done = set()
    for text, names in PARAM_GROUPS:
        if points is None and names == ["vtune_lo", "vtune_hi"]:
            continue
        L += ["", f"* {text}"]
        for k in names:
            L.append(f".param {k} = {spice_value(k, p[k])}")
            done.add(k)
    extra = [k for k in (points or {}) if k not in done]
    if extra:
        L += ["", f"* {CORNER_POINT_TEXT}"]
        for k in extra:
            L.append(f".param {k} = {spice_value(k, p[k])}")
            done.add(k)
    left = sorted(set(p) - done)
    if left:
        raise SizeError(f"param_text: no group for {', '.join(left)}")
    return "\n".join(L) + "\n"


def counts_text(design, spec_path):
    s = design.structure
    c = design.counts
    big, small = node_names(s.damping)
    L = ["# lpf_bridge.counts.yaml: counts and structure of the lpf block (design review R6).",
         "# " + HEADER.format(spec=spec_path),
         "# Read by kavsize predict (kavsize.predict.read_counts and read_structure).", "",
         "# unit cells in parallel in each transconductor (gm_unit_matched in gm1, gm2; gm_unit_fast in gm3, gm4)",
         f"units: {c['units']}",
         "# cap_cmim units on each V1 node (a side): the base, always in; bank i of the range code holds 2^i times it",
         f"c1_units: {c['c1_units']}",
         "# cap_cmim units on each V2 node (a side), the same way",
         f"c2_units: {c['c2_units']}",
         "# cap_cmim units always in beside the base, on each V1 and V2 node: the fixed parts matched",
         f"c1_trim: {c['c1_trim']}",
         f"c2_trim: {c['c2_trim']}", "",
         "structure:",
         "  # v2: gm4 damps the output node V2, gm2 feeds V2 back into V1 (crossed)",
         f"  damping: {s.damping}",
         f"  input: {s.input}",
         "  # common mode of V1, the input of gm3 alone; V2 sits at vcm",
         f"  vcm_int: \"{round(s.vcm_int, 6):g} V\"",
         "  # by role: matched (gm1, gm2), other (gm3, gm4)",
         "  regulator:",
         f"    matched: {s.reg('matched')}",
         f"    other: {s.reg('other')}",
         "  # unit: one regulator a unit half; half: one a transconductor half, its units' X nodes tied",
         "  sharing:",
         f"    matched: {s.share('matched')}",
         f"    other: {s.share('other')}",
         "  # the range code: binary-weighted cap_cmim banks of C1 and C2, cap factor 1 + code",
         f"  code_bits: {s.bits}",
         "  # tuned to F, the fastest code whose VDS lies in the window (the table: lpf_codes.tsv)",
         f"  code_rule: {s.code_rule}",
         f"  vds_window: [\"{round(s.vds_window[0], 6):g} V\", \"{round(s.vds_window[1], 6):g} V\"]"]
    return "\n".join(L) + "\n"


def codes_text(table, spec_path):
    """lpf_codes.tsv: the range code table for the benches (kavsize.codes reads it back)."""
    L = ["# lpf_codes.tsv: the range code of the lpf block tuned to each band edge at each corner.",
         "# " + HEADER.format(spec=spec_path),
         "# code: the C1 and C2 bank word (cap factor 1 + code); ictl_ua: the control there; vds_mv: the",
         "# tuned VDS; g: (Vov - VDS)/VDS of gm1; in_window: the VDS lies in the structure's window.",
         "\t".join(CODE_COLUMNS)]
    for r in table:
        if r["vds_v"] is None:
            raise SizeError(f"code table: {r['corner']} {r['edge']} is not reached; no code to write")
        L.append("\t".join([r["corner"], r["edge"], f"{r['f_hz']:.0f}", str(r["code"]), f"{r['ictl_a'] * 1e6:.3f}",
                            f"{r['vds_v'] * 1e3:.1f}", f"{r['g']:.3f}", "yes" if r["in_window"] else "no"]))
    return "\n".join(L) + "\n"


def rounded(x, sig=SIG):
    """Floats to sig significant digits, recursively (stable text in the json and report)."""
    if isinstance(x, dict):
        return {str(k): rounded(v, sig) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [rounded(v, sig) for v in x]
    if isinstance(x, bool) or x is None or isinstance(x, (int, str)):
        return x
    if hasattr(x, "item"):
        return rounded(x.item(), sig)
    if isinstance(x, float):
        if not math.isfinite(x):
            return None
        return float(f"{x:.{sig}g}")
    return x


# ---------------------------------------------------------------- misses and the report

def misses_of(viol, prediction, limits=None):
    """Each predicted miss: the optimiser's violated constraints and the kavsize predict rows
    and design margins not met, by name, with the value at the worst corner and the limit it
    misses in words (limits: limit_texts, for the optimiser's constraints)."""
    limits = limits or {}
    out = {}
    for name, (v, corner, point, value) in viol.items():
        if v > 0 and name not in REPORTED:
            out[name] = {"violation": v, "corner": corner, "point": point, "value": value,
                         "limit": limits.get(name) or _own_limit(name)}
    for name, r in prediction["rows"].items():
        if r.get("modelled") and not r["met"] and name not in out:
            w = r["worst"]
            out[name] = {"violation": None, "corner": w["corner"], "point": w["point"], "value": w["value"],
                         "limit": f"{pr.limit_words(r['min'], r['max'], r['unit'])} ({r.get('source') or '-'})"}
    return dict(sorted(out.items()))


def _own_limit(name):
    if name in REPORTED:
        return "none (reported)"
    if name in OWN:
        return "the project's design margin"
    return "none (the model could not evaluate the point)" if name == "model" else "-"


def offset_need(prediction, limit_v):
    """For each offset term at the worst band edge of tt: its sigma, area, and the area it would
    need for its share of the limit (the 3-sigma limit over sqrt(number of terms), the term
    scaling as 1/sqrt(area))."""
    tt = next((p for p in prediction["corners"] if p["corner"] == MC_CORNER), None)
    if tt is None:
        return None
    out = {}
    for lab in ("lo", "hi"):
        t = tt["tuned"][lab]
        if t.get("vds_v") is None:
            continue
        terms = t["offset_terms"]
        share = limit_v / 3 / math.sqrt(len(terms))
        out[lab] = {n: {"sigma_v": x["sigma_v"], "area_um2": x["area_um2"],
                        "area_needed_um2": (x["area_um2"] * (x["sigma_v"] / share) ** 2 if x["area_um2"] > 0 else None)}
                    for n, x in terms.items()}
    return out


def report_md(setup, design, runs, best, viol, misses, accepted, prediction, codes, spec_path, command, limits=None,
              notes=()):
    """The report; limits (limit_texts) fills the constraints' limit column, notes are the
    sentences on a spec file that disagrees with the limits file (kavsize.predict.judged_rows)."""
    p = design.params
    limits = limits or {}
    body = pr.report_md(prediction, design, [], command, head=False)
    big, small = node_names(setup.damping)
    L = ["# kavsize size: lpf_bridge", "",
         HEADER.format(spec=spec_path) + f" Command: `{command}`.",
         "Every figure is the sizing model's (kavsize.model over the device tables of make char), not a "
         "simulation of the block.", ""] + pr.disagreement_md(notes) + [
         "## The optimiser", "",
         f"Topology and structure: {pr.structure_words(design.structure)}. "
         f"N (gm_unit cells a transconductor) enumerated over {', '.join(map(str, setup.units))}; "
         f"M ({small.upper()} base units a side; {big.upper()} has {BIG_OVER_SMALL:g} M) over "
         f"{', '.join(map(str, setup.small_units))}; B (range code bits) over {', '.join(map(str, setup.bits))}. "
         f"Differential evolution (scipy), {setup.popsize} members a variable, {setup.maxiter} generations a run, "
         f"seed {setup.seed} with (N, M, B), the start point a member; "
         f"tuning margin {TUNE_MARGIN:.0%}; {big.upper()}/{small.upper()} {BIG_OVER_SMALL:g} on the node totals; "
         f"load overdrive {LOAD_VOV:g} V.", "",
         "| N | M | B | worst normalised violation | of the design margins | worst supply uA | evaluations |",
         "| --- | --- | --- | --- | --- | --- | --- |"]
    for r in runs:
        mark = " (chosen)" if r is best else ""
        sup = "-" if r["supply_a"] is None else f"{r['supply_a'] * 1e6:.1f}"
        L.append(f"| {r['n']}{mark} | {r['m']} | {r['bits']} | {r['worst']:.4f} | {r['hard']:.4f} | {sup} | {r['evaluations']} |")
    L += ["", "Chosen sizes (snapped to the grid):", "",
          "| size | value | bounds |", "| --- | --- | --- |"]
    for v in setup.variables:
        val = best["sizes"][v.name]
        unit, sc = ("V", 1.0) if v.name.startswith(("vds", "vcm")) else (("uA", 1e6) if v.name in ("ireg", "islow") else ("um", 1e6))
        if v.name in COUNT_PARAMS:
            unit, sc = "", 1.0
        L.append(f"| {v.name} | {val * sc:.4g} {unit} | {v.lo * sc:g} .. {v.hi * sc:g} |")
    L += ["", f"The replica's dummy is one finger of M1 out of n = m1_nf = {p['m1_nf']:g} a unit half; "
          f"each CMFB's two tails are cmt_m = {p['cmt_m']:g} devices of the ifix copy's mirror, the one ratio at "
          "which the rail start settled (1 latched at the rails, 3 and 4 left V2 81 to 213 mV above vcm).", ""]
    L += [f"Derived: {big}_units {design.counts[f'{big}_units']}, c1_trim {design.counts['c1_trim']}, "
          f"c2_trim {design.counts['c2_trim']}, load1_w {p['load1_w'] * 1e6:.4g} um, "
          f"load2_w {p['load2_w'] * 1e6:.4g} um, control ictl {p['ictl_min'] * 1e6:.4g} .. {p['ictl_max'] * 1e6:.4g} uA.", ""]
    L += ["## The range code table (lpf_codes.tsv)", "",
          "Tuned to each band edge, the fastest code whose VDS lies in the window "
          f"({design.structure.vds_window[0] * 1e3:g} to {design.structure.vds_window[1] * 1e3:g} mV, narrowed at each "
          "corner to the control range). Code: the bank word, cap factor 1 + code.", "",
          "| corner | edge | code | ictl uA | VDS mV | G | in the window |", "| --- | --- | --- | --- | --- | --- | --- |"]
    for r in codes:
        L.append(f"| {r['corner']} | {r['edge']} | {r['code']} | {_v(None if r['ictl_a'] is None else r['ictl_a'] * 1e6)} "
                 f"| {_v(None if r['vds_v'] is None else r['vds_v'] * 1e3)} | {_v(r['g'])} | {'yes' if r['in_window'] else 'NO'} |")
    L += [""]
    L += ["## Constraints at their worst corner", "",
          "| constraint | kind | limit | worst corner | point | value | normalised violation | state |",
          "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, (v, corner, point, value) in sorted(viol.items()):
        kind = ("stretch row" if name in STRETCH else "row" if name in ROWS or name in ("fc_low", "fc_high")
                else "reported" if name in REPORTED else "design margin")
        state = ("met" if v == 0 else "under (reported, not a constraint)" if name in REPORTED
                 else "MISS (stretch row: printed, gating nothing)" if name in STRETCH
                 else "MISS, accepted (signoff/pending)" if name in accepted else "MISS")
        L.append(f"| {name} | {kind} | {limits.get(name) or _own_limit(name)} | {corner} | {point} | {_v(value)} "
                 f"| {v:.4f} | {state} |")
    L += ["", "Values: fc in Hz, offset 3 sigma in mV, THD in dB, supply in uA, DC gain and its 3 sigma in dB, "
          "dynamic range in dB, VDS and headroom in V, Q, the pole and bandwidth as ratios to "
          f"{X_POLE_FACTOR} fc, overlap as a ratio. Tuning limits carry the {TUNE_MARGIN:.0%} margin. "
          f"The Monte Carlo rows (offset, DC gain mismatch) are judged at {MC_CORNER}, where the "
          "specification's samples are; every other constraint at every corner.", "",
          "The project's design margins:", ""]
    L += [f"- {k}: {v}." for k, v in OWN.items()]
    L += [""]
    if misses:
        L += ["## Predicted misses", ""]
        for name, x in misses.items():
            acc = ("a stretch row: printed, gating nothing" if name in STRETCH
                   else "accepted by --accept-miss" if name in accepted else "NOT accepted")
            L.append(f"- {name}: {_v(x['value'])} at {x['corner']} ({x['point']}) against {x['limit']}; {acc}.")
        L.append("")
    need = offset_need(prediction, design.spec.offset_v)
    if need and any(k.startswith("offset") for k in misses):
        L += ["## Offset: the budget by term and the area each term would need (tt)", "",
              "Share of a term: the 3-sigma limit over sqrt(number of terms); a term's sigma taken as 1/sqrt(area).", "",
              "| edge | term | sigma mV | area um2 | area needed um2 |", "| --- | --- | --- | --- | --- |"]
        for lab, terms in need.items():
            for n, x in terms.items():
                L.append(f"| fc_{lab} | {n} | {x['sigma_v'] * 1e3:.3f} | {x['area_um2']:.0f} | {_v(x['area_needed_um2'])} |")
        L.append("")
    L += ["## kavsize predict on the written files", ""]
    return "\n".join(L) + "\n" + body


def _v(x):
    if x is None:
        return "-"
    if isinstance(x, float):
        return f"{x:.4g}"
    return str(x)


def result_json(setup, design, runs, best, viol, misses, accepted, prediction, codes, spec_path, command):
    return {
        "generated_by": HEADER.format(spec=spec_path), "command": command,
        "setup": {"units": list(setup.units), "small_units": list(setup.small_units), "bits": list(setup.bits),
                  "damping": setup.damping, "code_rule": setup.code_rule, "regulator": setup.regulator,
                  "sharing": setup.sharing, "seed": setup.seed, "popsize": setup.popsize,
                  "maxiter": setup.maxiter, "tune_margin": TUNE_MARGIN, "big_over_small": BIG_OVER_SMALL,
                  "load_vov_v": LOAD_VOV,
                  "variables": [{"name": v.name, "lo": v.lo, "hi": v.hi, "step": v.step, "start": v.start}
                                for v in setup.variables]},
        # figures to SIG digits; the sizes exact (on the grid)
        "runs": [{**{k: rounded(r[k]) for k in ("n", "m", "bits", "worst", "hard", "objective", "supply_a", "evaluations")},
                  "sizes": r["sizes"]} for r in runs],
        "chosen": {"n": best["n"], "m": best["m"], "bits": best["bits"]},
        "params": design.params, "counts": design.counts,
        "structure": {"damping": design.structure.damping, "input": design.structure.input,
                      "vcm_int_v": design.structure.vcm_int,
                      "regulator": {r: design.structure.reg(r) for r in ("matched", "other")},
                      "sharing": {r: design.structure.share(r) for r in ("matched", "other")},
                      "code_bits": design.structure.bits, "code_rule": design.structure.code_rule,
                      "vds_window_v": list(design.structure.vds_window)},
        "codes": rounded(codes),
        "arrays": {"gm_unit_a_transconductor": design.counts["units"],
                   "cap_banks_units": cap_banks(design)},
        "constraints": {n: {"violation": v, "corner": c, "point": pt, "value": val}
                        for n, (v, c, pt, val) in sorted(viol.items())},
        "misses": misses, "accepted": sorted(accepted),
        "prediction": {"corners": prediction["corners"], "rows": prediction["rows"]},
    }


def cap_banks(design):
    """Units of each bank of C1 and C2 a side: bank 0 (always in: the node's base units and its
    trim units) and bank i (i = 1 .. bits) of 2^(i-1) base units, so that code c switches in the
    banks of its set bits and the banked part is (1 + c) times the base."""
    bits = design.structure.bits
    if bits is None:
        raise SizeError("cap_banks: the structure has no binary range code (code_bits)")
    out = {}
    for node in ("c1", "c2"):
        m = design.counts[f"{node}_units"]
        out[node] = [m + design.counts.get(f"{node}_trim", 0)] + [m * 2 ** i for i in range(bits)]
    return out


def write_outputs(out, texts):
    os.makedirs(out, exist_ok=True)
    for name, text in texts.items():
        pr.write_atomic(os.path.join(out, name), text)


def run(setup, spec_path, limits, tables, corners, accept=(), jobs=1, init=None, progress=_say):
    """The optimiser, the files and the verdict, without writing: (texts {file name: text},
    misses, accepted, not accepted). The param and counts texts are read back (through a
    temporary folder) and predicted, so that every figure is of the written files."""
    spec = read_spec(spec_path)
    lim = row_limits(spec, limits)
    limit_text = limit_texts(spec, limits)
    notes = pr.judged_rows(pr.read_rows(limits), spec, limits)[1]
    for note in notes:
        progress(f"size: {note}")
    runs, best = optimise(setup, spec, tables, corners, lim, jobs=jobs, init=init, progress=progress)
    d = build_design(setup, spec, tables, corners, best["n"], best["m"], best["bits"], best["sizes"])
    header = HEADER.format(spec=spec_path)
    texts = {"lpf_bridge.param": param_text(d, spec_path), "lpf_bridge.counts.yaml": counts_text(d, spec_path),
             "lpf_arrays.spice": arrays_text(d, cap_banks(d), header)}
    with tempfile.TemporaryDirectory() as tmp:
        for name in ("lpf_bridge.param", "lpf_bridge.counts.yaml"):
            with open(os.path.join(tmp, name), "w") as fh:
                fh.write(texts[name])
        design = pr.Design(os.path.join(tmp, "lpf_bridge.param"), os.path.join(tmp, "lpf_bridge.counts.yaml"), spec_path)
    # the report names the files where make size writes them, not the temporary folder
    design.paths.update({"param": "build/size/lpf_bridge.param", "counts": "build/size/lpf_bridge.counts.yaml",
                         "limits": limits})
    viol, _ = evaluate(tables, design, corners, lim, full=True, noise=lpf_noise)
    prediction = pr.predict(design, tables, list(corners.values()))
    codes = code_table(prediction)
    texts["lpf_codes.tsv"] = codes_text(codes, spec_path)
    texts["lpf_bridge.param"] = param_text(d, spec_path, {**bench_points(codes), **corner_points(codes, corners)})
    misses = misses_of(viol, prediction, limit_text)
    accepted = {x for x in accept if x in misses}
    bad = [n for n in misses if n not in accepted and n not in STRETCH]
    command = f"kavsize size {spec_path}" + "".join(f" --accept-miss {x}" for x in sorted(accept))
    js = result_json(setup, design, runs, best, viol, misses, accepted, prediction, codes, spec_path, command)
    for key in ("constraints", "misses", "prediction"):
        js[key] = rounded(js[key])       # figures to SIG digits; sizes and counts exact (on the grid)
    js["limits"], js["disagreements"] = limit_text, notes
    texts["lpf_bridge.json"] = json.dumps(js, indent=1) + "\n"
    texts["lpf_bridge.md"] = report_md(setup, design, runs, best, viol, misses, accepted, rounded(prediction),
                                       codes, spec_path, command, limit_text, notes)
    return texts, misses, accepted, bad


def main(a, argv):
    setup = SETUP
    try:
        read_spec(a.spec)
        corners = {c.name: c for c in expand(read_corners(a.limits), a.corners)}
        pr.read_rows(a.limits)
        row_limits(read_spec(a.spec), a.limits)
        kit = char.kit_version()
        tables = Tables(a.tables, kit=kit)
        for c in corners.values():        # a missing or stale table stops here, before any run
            for dev in (NMOS, PMOS):
                tables.grid("triode", dev, c.process)
                tables.grid("gmid", dev, c.process)
                tables.pelgrom(dev, c.process)
        init = (a.tables, kit, a.limits, a.spec, a.corners)
        texts, misses, accepted, bad = run(setup, a.spec, a.limits, tables, corners, a.accept_miss or [],
                                           jobs=a.jobs, init=init)
    except (SizeError, SpecError, CornerError, TableError, ModelError, NoiseError, ParamError, StructureError,
            pr.PredictError, char.CharError) as e:
        print(f"size: FAIL: {e}")
        return 1
    write_outputs(a.out, texts)
    for n, x in misses.items():
        state = ("stretch row: printed, gating nothing" if n in STRETCH
                 else "accepted" if n in accepted else "NOT accepted")
        print(f"size: miss {n:16s} {_v(x['value']):>10s} at {x['corner']} ({x['point']}) against {x['limit']}; "
              f"{state}")
    print(f"size: wrote {a.out}/: {', '.join(texts)}")
    if bad:
        print(f"size: FAIL: predicted miss not accepted: {', '.join(bad)} (--accept-miss ROW)")
        return 1
    return 0
