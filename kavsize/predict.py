"""kavsize predict SIZING: the sizing model evaluated on a given sizing at every corner.

    kavsize predict sizing/lpf_bridge.param [--counts sizing/lpf_bridge.counts.yaml]
        [--spec spec/lpf_bridge.yaml] [--limits signoff/lpf.limits.toml] [--tables build/char]
        [--corners all] [--gm-log LABEL=PATH ...] [--offset-runs LABEL=DIR ...] [--out build/size]

Reads the sizes and currents (the .param), the counts (structure, design review R6), the use of
the block (spec file), the corners and binding rows of the specification, and the device tables.
For every corner (process, temperature, vdd, cap factor: design review R5) it predicts the tuning
(fc at the control ends, the controls that tune to the band edges, VDS there and its margins),
the unit gm and unit offset of both unit cells at the gm bench's vtune points, the offset term by
term, the THD, the supply current by branch and the fc shift of one dropped C2 unit. Every
binding row of the specification is given its predicted figure and margin at its worst corner; a
row the model does not cover says so.
Writes OUT/predict.json and OUT/predict.md (each under a temporary name, then renamed).

The rows fc_low, fc_high, offset_lo, offset_hi, thd and supply_current are judged on the band and
figures of the spec file (--spec, SPEC_ROWS), the others on the limits file's [[spec]] rows, and
the report names the source of each limit. The band edges are tuned to the spec file's band, so a
row and its points always come from the same use of the block. kavsize size passes the spec file
it sized, so both commands judge the same limits. make predict passes spec/lpf_bridge.yaml, which
agrees with the limits file, so its rows keep the limits file's figures. A spec file that
disagrees is said so, one line a row with both limits, before the tables are read and at the head
of the report.

Exit status: 0 when the prediction was made (predicted misses are listed, not errors); 1 when an
input is missing, garbled or stale, when a gm bench log given by --gm-log is out of the 20% band
of the unit gm prediction (the second opinion of issue 4), or when the Monte Carlo of the offset
bench given by --offset-runs is out of the 20% band of the unit offset prediction.
"""
import datetime
import json
import math
import os
import re
import statistics
import tomllib

import yaml

from . import char
from . import equations as eq
from .corners import CornerError, expand, read_corners
from .gmcheck import FIGURE, CheckError, cell_blocks, compare, figure_blocks, prefix_of, same_vtune
from .model import Model, ModelError, NMOS
from .noise import NoiseError, lpf_noise
from .params import ParamError, read_params
from .spec import SpecError, read_spec
from .structure import ROLES, StructureError, parse_structure, role_of
from .tables import Tables, TableError

BENCH_VTUNE_MV = (50, 100, 200, 400, 600)   # the gm bench's fixed vtune points
BENCH_EDGES = ("vtune_lo", "vtune_hi")      # its points at tt's tuned VDS of the band edges, params of the sizing
GM_VTUNE_MV = (50, 100, 200, 400)   # the fixed points of the gm comparison, beside both edges
GM_TOLERANCE = 0.20                 # |measured/predicted - 1| for the unit gm (issue 4) and offset
# the transconductor whose regulator role and input common mode each unit cell has in the model
UNIT_CELLS = {"gm_unit_matched": 1, "gm_unit_fast": 4}
# the offset bench's figures and the names of their bench points
OFFSET_FIGURES = (("vos_mv", "50"), ("vos_lo_mv", "vtune_lo"), ("vos_hi_mv", "vtune_hi"))
SAMPLE_DIR = re.compile(r"^tt_sample_(\d+)$")
# the core_ac bench's figures at each band edge E (and the reader's keys), and its point lines
CORE_FIGURES = ("fc_{}_hz", "q_{}", "gain_{}_db", "core_idd_{}_ua", "core_ivcm_{}_ua", "c1_{}_ff", "c2_{}_ff")
CORE_KEYS = ("fc_hz", "q", "gain_db", "core_idd_ua", "core_ivcm_ua", "c1_ff", "c2_ff")
CORE_EDGES = ("lo", "hi")
# the core's supply current and node capacitances follow the drawing, so they are held tighter
CORE_DRAWN_TOLERANCE = 0.10
CORE_PROBE_F = 1e-12               # the core_ac bench's probe_c, added to one node at a time
# where the model's supply parts are drawn: lpf_core from vdd, lpf_core from vcm, outside the core
CORE_PLACES = ("core", "core_vcm", "replica", "bias")
X_POLE_FACTOR = 10                  # the X-node pole at least this times the highest fc
MC_CORNER = "tt"                    # the specification's mismatch rows are at the typical corner
PARAMS_NEEDED = ("vcm", "m1_w", "m1_l", "m1_nf", "m2_w", "m2_l", "m3_w", "m3_l", "m5_w", "m5_l",
                 "m6_w", "m6_l", "m8_w", "m8_l", "m10_w", "m10_l", "cc_w", "cc_l", "ireg",
                 "cap_w", "cap_l", "ictl_min", "ictl_max", "cwire1", "cwire2", "cout_half",
                 "load1_w", "load1_l", "load2_w", "load2_l", "irep", "reg_floor", "sw_w", "sw_l",
                 "load_units", "load1_fixed", "st1_w", "st1_l", "st1_m", "st2_w", "st2_l", "st2_m",
                 "cmi_w", "cmi_l", "cmt_m", "rref_w", "rref_l", "rref_top", "rref_bottom")
COUNTS = ("units", "c1_units", "c2_units")
TRIMS = ("c1_trim", "c2_trim")      # optional: cap units always in (not banked), 0 when absent
TWO_PATH_PARAMS = ("ms3_w", "ms3_l", "ms10_w", "ms10_l", "islow")


class PredictError(ValueError):
    pass


# ---------------------------------------------------------------- inputs

def _load_counts(path):
    if not os.path.isfile(path):
        raise PredictError(f"no counts file {path}")
    try:
        with open(path) as fh:
            data = yaml.safe_load(fh)
    except (yaml.YAMLError, UnicodeDecodeError) as e:
        raise PredictError(f"{path}: not YAML: {e}")
    if not isinstance(data, dict):
        raise PredictError(f"{path}: not a mapping of counts")
    return data


def read_counts(path):
    """{units, c1_units, c2_units, c1_trim, c2_trim} from the counts file (YAML mapping of whole
    numbers >= 1, the trims >= 0 and 0 when absent, and the structure mapping, read by
    read_structure). A missing file, a missing or extra field, or
    a value that is not a whole number >= 1 fails."""
    data = _load_counts(path)
    for k in COUNTS:
        if k not in data:
            raise PredictError(f"{path}: field {k} is missing")
    extra = set(data) - set(COUNTS) - set(TRIMS) - {"structure"}
    if extra:
        raise PredictError(f"{path}: unknown field {', '.join(sorted(map(str, extra)))}")
    out = {}
    for k in COUNTS:
        v = data[k]
        if isinstance(v, bool) or not isinstance(v, int) or v < 1:
            raise PredictError(f"{path}: field {k} = {v!r} is not a whole number >= 1")
        out[k] = v
    for k in TRIMS:
        v = data.get(k, 0)
        if isinstance(v, bool) or not isinstance(v, int) or v < 0:
            raise PredictError(f"{path}: field {k} = {v!r} is not a whole number >= 0")
        out[k] = v
    if "structure" not in data:
        raise PredictError(f"{path}: field structure is missing")
    return out


def read_structure(path):
    """The structure (kavsize.structure.Structure) of the counts file."""
    counts = read_counts(path)
    return parse_structure(_load_counts(path)["structure"], counts["units"], path)


def spec_rows(path):
    """Every [[spec]] row of the specification at path, as dicts (stretch rows too)."""
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except OSError as e:
        raise PredictError(f"cannot read the specification {path}: {e}")
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise PredictError(f"{path}: not TOML: {e}")
    return [r for r in data.get("spec", []) if isinstance(r, dict)]


def read_rows(path):
    """The specification's binding [[spec]] rows (not stretch): {name: row dict}."""
    rows = {}
    for r in spec_rows(path):
        if r.get("stretch"):
            continue
        if "name" not in r or not ("min" in r or "max" in r):
            raise PredictError(f"{path}: a [[spec]] row without a name or a limit: {r}")
        rows[r["name"]] = r
    if not rows:
        raise PredictError(f"{path}: no binding [[spec]] row")
    return rows


# the binding rows whose limits the spec file sets: (its field, the row's unit)
SPEC_ROWS = {"fc_low": ("fc_lo", "Hz"), "fc_high": ("fc_hi", "Hz"), "offset_lo": ("offset", "mV"),
             "offset_hi": ("offset", "mV"), "thd": ("thd", "dB"), "supply_current": ("supply_current", "uA")}


def spec_limits(spec):
    """{row: (min, max)} of the rows of SPEC_ROWS from the spec file, in the rows' units."""
    offset = spec.offset_v * 1e3
    return {"fc_low": (None, spec.fc_lo_hz), "fc_high": (spec.fc_hi_hz, None), "offset_lo": (-offset, offset),
            "offset_hi": (-offset, offset), "thd": (None, spec.thd_db),
            "supply_current": (None, spec.supply_current_a * 1e6)}


def quantity(x, unit):
    """A figure and its unit in words, Hz from 1 kHz up in kHz or MHz."""
    if unit == "Hz":
        for scale, name in ((1e6, "MHz"), (1e3, "kHz")):
            if abs(x) >= scale:
                return f"{x / scale:g} {name}"
    return f"{x:g} {unit or ''}".rstrip()


def limit_words(lo, hi, unit):
    """A row's limits in words: 'min 1.5 MHz', 'max 300 kHz' or '-6 .. 6 mV'."""
    if lo is not None and hi is not None:
        if unit == "Hz":
            return f"{quantity(lo, unit)} .. {quantity(hi, unit)}"
        return f"{lo:g} .. {quantity(hi, unit)}"
    return f"min {quantity(lo, unit)}" if lo is not None else f"max {quantity(hi, unit)}"


def _same_limits(a, b):
    return all((x is None) == (y is None) and (x is None or math.isclose(x, y, rel_tol=1e-9, abs_tol=1e-12))
               for x, y in zip(a, b))


def judged_rows(rows, spec, limits_path):
    """(rows, disagreements): the rows {name: row dict} with the limits judged, each naming where
    its limit comes from ('source'), and a sentence for each row whose limit from the spec file
    differs from the limits file's (none when they agree). The rows of SPEC_ROWS take the spec
    file's figures, the others keep the limits file's. A row of SPEC_ROWS missing from the limits
    file, in another unit, without a limit or with one that is not a finite number fails, because
    the two could not be compared."""
    own = spec_limits(spec)
    for name, (field, unit) in SPEC_ROWS.items():
        r = rows.get(name)
        if r is None:
            raise PredictError(f"{limits_path}: no [[spec]] row {name}")
        if r.get("unit") != unit:
            raise PredictError(f"{limits_path}: row {name}: unit {r.get('unit')!r}, not {unit!r} as the spec "
                               f"file's {field} is compared")
        for x in (r.get("min"), r.get("max")):
            if x is not None and (isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x)):
                raise PredictError(f"{limits_path}: row {name}: limit {x!r} is not a finite number")
        if r.get("min") is None and r.get("max") is None:
            raise PredictError(f"{limits_path}: row {name} has no limit")
    out, notes = {}, []
    for name, r in rows.items():
        if name not in SPEC_ROWS:
            out[name] = {**r, "source": f"{limits_path} [[spec]] {name}"}
            continue
        field, unit = SPEC_ROWS[name]
        lo, hi = own[name]
        theirs = (r.get("min"), r.get("max"))
        out[name] = {**r, "min": lo, "max": hi, "source": f"{spec.path} {field}"}
        if not _same_limits((lo, hi), theirs):
            notes.append(f"the spec file's limit of {name}, {limit_words(lo, hi, unit)} ({spec.path} {field}), "
                         f"is judged, not the limits file's {limit_words(*theirs, unit)} "
                         f"({limits_path} [[spec]] {name})")
    return out, notes


def disagreement_md(notes):
    """The report's head lines on a spec file that disagrees with the limits file; none when
    they agree."""
    if not notes:
        return []
    return (["Note that the spec file disagrees with the limits file. Its own limits are judged throughout "
             "this report:", ""] + [f"- {n[0].upper()}{n[1:]}." for n in notes] + [""])


class Design:
    """A sizing: sizes and currents (.param), counts, and the spec file's use of the block."""

    def __init__(self, param_path, counts_path, spec_path):
        try:
            self.params = read_params(param_path)
        except OSError as e:
            raise PredictError(f"cannot read the sizing {param_path}: {e}")
        missing = [k for k in PARAMS_NEEDED if k not in self.params]
        if missing:
            raise PredictError(f"{param_path}: no .param {', '.join(missing)}")
        self.counts = read_counts(counts_path)
        self.structure = read_structure(counts_path)
        self.spec = read_spec(spec_path)
        if self.structure.regulator == "two_path":
            missing = [k for k in TWO_PATH_PARAMS if k not in self.params]
            if missing:
                raise PredictError(f"{param_path}: a two-path regulator needs .param {', '.join(missing)}")
        if abs(self.params["vcm"] - self.spec.vcm_v) > 1e-9:
            raise PredictError(f"{param_path}: vcm = {self.params['vcm']:g} V, the spec file's vcm is "
                               f"{self.spec.vcm_v:g} V")
        if int(self.params["m1_nf"]) != self.params["m1_nf"] or self.params["m1_nf"] < 1:
            raise PredictError(f"{param_path}: m1_nf = {self.params['m1_nf']:g} is not a count")
        if not 0 < self.params["ictl_min"] < self.params["ictl_max"]:
            raise PredictError(f"{param_path}: the control ends ictl_min {self.params['ictl_min']:g} and "
                               f"ictl_max {self.params['ictl_max']:g} are not 0 < min < max")
        self.paths = {"param": param_path, "counts": counts_path, "spec": spec_path}


# ---------------------------------------------------------------- worst corner

def margin(value, lo=None, hi=None):
    """Distance inside the limits (negative: outside), in the figure's unit; None for no value
    (a point the model cannot reach fails)."""
    if value is None:
        return None
    m = []
    if lo is not None:
        m.append(value - lo)
    if hi is not None:
        m.append(hi - value)
    if not m:
        raise PredictError("a row without a limit")
    return min(m)


def worst(points, lo=None, hi=None):
    """The point (dict with 'value') with the least margin; a point without a value is worst.
    Ties keep the first. An empty list fails."""
    if not points:
        raise PredictError("no point to judge")
    best, best_m = None, None
    for p in points:
        m = margin(p["value"], lo, hi)
        if best is None:
            best, best_m = p, m
            continue
        if best_m is None:
            continue
        if m is None or m < best_m:
            best, best_m = p, m
    return best, best_m


# ---------------------------------------------------------------- the prediction

def bench_points(params):
    """[(name, vtune mV)] of the gm bench in rising vtune: the fixed points, named by their mV,
    and vtune_lo and vtune_hi when the sizing holds them (kavsize size predicts its design before
    it writes them)."""
    pts = [(str(v), float(v)) for v in BENCH_VTUNE_MV]
    pts += [(n, round(params[n] * 1e3, 6)) for n in BENCH_EDGES if n in params]
    return sorted(pts, key=lambda x: x[1])


def unit_cells(model, spec, params):
    """Each unit cell alone at the gm bench's points: one half's gm and the offset's 3 sigma,
    with the regulator of its role and its gates at the common mode of its transconductor."""
    out = {}
    for cell, j in UNIT_CELLS.items():
        points = {}
        for name, v in bench_points(params):
            points[name] = {"vtune_mv": v, "gm_s": model.gm_half(v * 1e-3, j),
                            "offset_3sigma_v": 3 * model.unit_offset_sigma(v * 1e-3, j)}
        out[cell] = {"transconductor": j, "regulator": model.s.reg(role_of(j)), "gate_cm_v": model.cm[j],
                     "at_bench_cm": abs(model.cm[j] - spec.vcm_v) < 1e-9, "points": points}
    return out


def _per_corner(model, spec, params):
    c = model.c
    out = {"corner": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp,
           "cap_factor": c.cap_factor}
    ends = {}
    # the control's ends: the slowest range code at ictl_min, the fastest at ictl_max
    for end, k in (("ictl_min", 0), ("ictl_max", model.s.k - 1)):
        ictl = params[end]
        vds = model.vds_for_ictl(ictl)
        e = {"ictl_a": ictl, "vds_v": vds, "range": k}
        if vds is not None:
            bq = model.biquad(vds, k)
            e.update({"fc_hz": bq["f3db_hz"], "q": bq["q"], "gm_tc_s": model.gm_tc(vds, 1, k),
                      "c1_f": model.c1_total(vds, k), "c2_f": model.c2_total(vds, k),
                      "dc_gain_db": model.dc_gain_db(vds, k)})
        ends[end] = e
    out["ends"] = ends
    tuned = {}
    for label, f in (("lo", spec.fc_lo_hz), ("hi", spec.fc_hi_hz)):
        k, vds, in_window = model.tune(f)
        t = {"f_hz": f, "vds_v": vds, "range": k, "code": model.s.code(k), "in_window": in_window}
        if vds is not None:
            ictl = model.ictl_for_vds(vds)
            bq = model.biquad(vds, k)
            off = model.offset(vds, k)
            # the lowest X pole and regulator bandwidth of the two roles (gm1's and gm3's)
            xp, cx = min((model.x_pole(vds, j) for j in (1, 3)), key=lambda x: x[0])
            t.update({
                "ictl_a": ictl,
                "in_control_range": params["ictl_min"] <= ictl <= params["ictl_max"],
                "q": bq["q"], "gm_tc_s": model.gm_tc(vds, 1, k),
                "c1_f": model.c1_total(vds, k), "c2_f": model.c2_total(vds, k),
                "vov_v": model.vov(vds), "g": off["g"],
                # the least headroom of the four transconductors, each at its input common mode
                "headroom_v": min(model.vov(vds, j) for j in (1, 2, 3, 4)) - vds - spec.swing_vpp_diff / 4.0,
                "offset_sigma_v": off["sigma"],
                "offset_terms": {n: {"sigma_v": s, "area_um2": a * 1e12} for n, (s, a) in off["terms"].items()},
                "offset_sources_v": off["sources"],
                "sigma_reg_v": off["sigma_reg"],
                "dc_gain_sigma_db": model.dc_gain_sigma_db(vds, k),
                "x_pole_hz": xp, "cx_f": cx, "reg_bw_hz": min(model.regulator_bandwidth(vds, j) for j in (1, 3)),
                "supply": model.supply(vds, ictl, k),
            })
            nz = lpf_noise(model, vds, k)
            t["noise"] = {"vn_rms_v": nz["vn_rms_v"], "dr_db": nz["dr_db"], "largest": nz["largest"]}
            if label == "hi":
                t["thd"] = model.thd(vds, k)
        tuned[label] = t
    out["tuned"] = tuned
    vmin = ends["ictl_min"]["vds_v"]
    out["floor_margin_v"] = None if vmin is None else vmin - params["reg_floor"]
    out["unit_cells"] = unit_cells(model, spec, params)
    # the triode span of one unit and the saturated short-channel limit of the same width
    cox = model.m1("cgg_f", 0.05) / (model.w1 * model.l1)
    out["gm_span"] = {"triode_min_s": None if vmin is None else model.gm_half(vmin),
                      "triode_max_s": None if ends["ictl_max"]["vds_v"] is None
                      else model.gm_half(ends["ictl_max"]["vds_v"]),
                      "saturated_limit_s": eq.saturated_gm_limit(cox, model.w1), "cox_f_per_m2": cox}
    out["regulator"] = {}
    for role in ROLES:
        reg = model.regulator(role)
        out["regulator"][role] = {"kind": model.s.reg(role), "sharing": model.s.share(role), "sigma_v": reg["sigma"],
                                  "terms_v": reg["terms"], "gain": reg["gain"], "area_um2": reg["area_m2"] * 1e12}
    area = model.area()
    out["area"] = {n: v * 1e12 for n, v in area["parts"].items()}
    out["area_total_um2"] = area["total"] * 1e12
    # one dropped cap unit of C1 and of C2 (design review R8, T4) at the lowest control, slowest code
    for node in ("c1", "c2"):
        if vmin is None:
            out[f"dropped_{node}_shift"] = None
            continue
        c_unit = eq.mim_cap(params["cap_w"], params["cap_l"], c.cap_factor)
        out[f"dropped_{node}_shift"] = eq.biquad_f3db_dropped_unit(
            model.c1_total(vmin, 0), model.c2_total(vmin, 0), c_unit, node, model.s.damping)
    return out


def core_bench(model, params):
    """The core_ac bench's points of this corner (code_C_E and vtune_C_E of the sizing) and the
    model's biquad there: f0, Q, and Q with the excess phase of gm2 and gm3 at f0, each read as a
    one-pole transconductor at its regulator's bandwidth (equations.q_with_excess_phase), the -3 dB
    corner at that Q, and the DC gain; the supply parts drawn in lpf_core from vdd (core_idd_a) and
    from its vcm pin (core_ivcm_a), those drawn outside it (subtracted), and the V1 and V2 node
    totals. A point the sizing does not hold, a code no range has, or a supply part with no place
    in lpf_core or outside it, fails."""
    name = model.c.name
    out = {}
    for edge in CORE_EDGES:
        keys = (f"code_{name}_{edge}", f"vtune_{name}_{edge}")
        missing = [k for k in keys if k not in params]
        if missing:
            raise PredictError(f"the sizing holds no .param {', '.join(missing)} (the core benches' points)")
        code, vds = params[keys[0]], params[keys[1]]
        ranges = [k for k in range(model.s.k) if model.s.code(k) == code]
        if len(ranges) != 1:
            raise PredictError(f"code {code:g} of {name} fc_{edge}: {len(ranges)} ranges of the structure have it")
        k = ranges[0]
        bq = model.biquad(vds, k)
        phases = [math.atan(bq["f0_hz"] / model.regulator_bandwidth(vds, j)) for j in (2, 3)]
        q = eq.q_with_excess_phase(bq["q"], phases)
        out[edge] = {"code": int(code), "vtune_mv": round(vds * 1e3, 6), "f0_hz": bq["f0_hz"], "q_model": bq["q"],
                     "phase_deg": [math.degrees(x) for x in phases], "q": q,
                     "fc_hz": bq["f0_hz"] * eq.f3db_over_f0(q), "gain_db": model.dc_gain_db(vds, k)}

        # split the supply by where each part is drawn
        supply = model.supply(vds, model.ictl_for_vds(vds), k)
        parts, where = supply["parts"], supply.get("where") or {}
        unplaced = sorted(n for n in parts if where.get(n) not in CORE_PLACES)
        if unplaced:
            raise PredictError(f"{name} fc_{edge}: the model's supply part(s) {', '.join(unplaced)} have no place "
                               f"({', '.join(CORE_PLACES)})")
        drawn = {place: {n: float(x) for n, x in parts.items() if where[n] == place} for place in CORE_PLACES}
        out[edge].update({"core_idd_a": sum(drawn["core"].values()), "core_ivcm_a": sum(drawn["core_vcm"].values()),
                          "subtracted": {n: (where[n], x) for place in ("replica", "bias")
                                         for n, x in drawn[place].items()},
                          "c1_f": float(model.c1_total(vds, k)), "c2_f": float(model.c2_total(vds, k))})

        # the node totals as the bench reads them: its probe moves f90, which the lag of each
        # transconductor (one pole at its regulator's bandwidth) also moves with Q; C2 read 9 to
        # 16% high at fc_hi without it (core_ac on the sizing of 2026-12-23)
        g = [float(model.gm_tc(vds, j, k)) for j in (1, 2, 3, 4)]
        taus = [1 / (2 * math.pi * float(model.regulator_bandwidth(vds, j))) for j in (1, 2, 3, 4)]
        read = eq.node_reading(g, out[edge]["c1_f"], out[edge]["c2_f"], taus, CORE_PROBE_F)
        out[edge].update({"c1_read_f": read[0], "c2_read_f": read[1]})
    return out


def core_ac_figures(path):
    """{edge: {fc_hz, q, gain_db, core_idd_ua, core_ivcm_ua, c1_ff, c2_ff, code, vtune_mv}} of one
    corner's core_ac run.log: each figure of CORE_FIGURES printed once, code and vtune_mv once a
    band edge (lo's first). A missing file, an unparsed or non-finite figure line, a figure missing
    or printed twice, fails."""
    if not os.path.isfile(path):
        raise PredictError(f"no core_ac log {path}")
    wanted = {f.format(e) for f in CORE_FIGURES for e in CORE_EDGES} | {"code", "vtune_mv"}
    seen = {}
    with open(path, encoding="utf-8", errors="replace") as fh:
        for n, line in enumerate(fh, 1):
            head = line.split("=")[0].strip() if "=" in line else ""
            if head not in wanted:
                continue
            m = FIGURE.match(line)
            try:
                x = float(m.group(2)) if m else float("nan")
            except ValueError:
                x = float("nan")
            if not math.isfinite(x):
                raise PredictError(f"{path}:{n}: unparsed figure line: {line.strip()}")
            seen.setdefault(head, []).append(x)
    out = {e: {} for e in CORE_EDGES}
    for e in CORE_EDGES:
        for f, key in zip(CORE_FIGURES, CORE_KEYS):
            name = f.format(e)
            if len(seen.get(name, [])) != 1:
                raise PredictError(f"{path}: {name} printed {len(seen.get(name, []))} times (want 1)")
            out[e][key] = seen[name][0]
    for key in ("code", "vtune_mv"):
        if len(seen.get(key, [])) != len(CORE_EDGES):
            raise PredictError(f"{path}: {key} printed {len(seen.get(key, []))} times (want one a band edge)")
        for e, x in zip(CORE_EDGES, seen[key]):
            out[e][key] = x
    return out


def core_runs(folder, corners):
    """{corner: core_ac_figures} of folder/CORNER/run.log for each corner name; no folder fails."""
    if not os.path.isdir(folder):
        raise PredictError(f"no core_ac run folder {folder}")
    return {c: core_ac_figures(os.path.join(folder, c, "run.log")) for c in corners}


def compare_core(per, runs, tolerance=GM_TOLERANCE, drawn_tolerance=CORE_DRAWN_TOLERANCE):
    """[{corner, edge, figure, measured, predicted, ratio, tolerance, ok}] of the core_ac runs
    against each corner's core_bench: the -3 dB corner, Q, the DC gain (as a ratio) and the vcm
    pin's current within tolerance; the core's vdd current and the V1 and V2 node totals (the
    model's as the bench reads them through each transconductor's lag, equations.node_reading) within
    drawn_tolerance. Currents in uA, capacitances in fF. A run at another code or vtune than the
    sizing's point fails (a stale bench)."""
    model = {p["corner"]: p["core_bench"] for p in per if p.get("core_bench")}
    out = []
    for corner, edges in runs.items():
        if corner not in model:
            raise PredictError(f"core_ac run of {corner}: no prediction of that corner")
        for e, m in edges.items():
            pt = model[corner][e]
            if m["code"] != pt["code"] or not same_vtune(m["vtune_mv"], pt["vtune_mv"]):
                raise PredictError(f"core_ac {corner} fc_{e}: run at code {m['code']:g}, vtune {m['vtune_mv']:g} mV; "
                                   f"the sizing's point is code {pt['code']}, {pt['vtune_mv']:g} mV")
            pairs = (("fc_hz", m["fc_hz"], pt["fc_hz"], tolerance), ("q", m["q"], pt["q"], tolerance),
                     ("gain", 10 ** (m["gain_db"] / 20), 10 ** (pt["gain_db"] / 20), tolerance),
                     ("core_idd_ua", m["core_idd_ua"], pt["core_idd_a"] * 1e6, drawn_tolerance),
                     ("core_ivcm_ua", m["core_ivcm_ua"], pt["core_ivcm_a"] * 1e6, tolerance),
                     ("c1_ff", m["c1_ff"], pt["c1_read_f"] * 1e15, drawn_tolerance),
                     ("c2_ff", m["c2_ff"], pt["c2_read_f"] * 1e15, drawn_tolerance))
            for figure, x, y, band in pairs:
                ok, ratio = compare(x, y, band)
                out.append({"corner": corner, "edge": e, "figure": figure, "measured": x, "predicted": y,
                            "ratio": ratio, "tolerance": band, "ok": ok})
    return out


def core_worst(rows):
    """{figure: row} of compare_core's rows: for each figure the row whose ratio lies farthest
    from 1 (an unreadable ratio is the farthest); the first of equals."""
    out = {}
    for r in rows:
        off = abs(r["ratio"] - 1.0) if math.isfinite(r["ratio"]) else math.inf
        best = out.get(r["figure"])
        if best is None or off > best[0]:
            out[r["figure"]] = (off, r)
    return {figure: r for figure, (_, r) in out.items()}


def _rows(rows, per):
    """Each binding row of the specification with its predicted points, worst corner and
    margin. Rows with samples are judged at MC_CORNER (the specification's typical corner)."""
    by = {p["corner"]: p for p in per}
    res = {}

    def pts(fn):
        return [{"corner": p["corner"], **fn(p)} for p in per]

    def tuned(p, label, key):
        """{'value', 'reachable'} of a figure tuned to a band edge; the value is printed even
        when the control range does not reach that point, and the point then fails."""
        t = p["tuned"][label]
        if t["vds_v"] is None:
            return {"value": None, "reachable": False}
        return {"value": key(t), "reachable": bool(t["in_control_range"])}

    defs = {
        "fc_low": lambda: pts(lambda p: {"point": "lowest control", "value": p["ends"]["ictl_min"].get("fc_hz")}),
        "fc_high": lambda: pts(lambda p: {"point": "highest control", "value": p["ends"]["ictl_max"].get("fc_hz")}),
        "dc_gain": lambda: [x for end, name in (("ictl_min", "lowest control"), ("ictl_max", "highest control"))
                             for x in pts(lambda p: {"point": name, "value": p["ends"][end].get("dc_gain_db")})],
        "thd": lambda: pts(lambda p: {"point": "tuned to fc_hi",
                                       **tuned(p, "hi", lambda t: t["thd"]["biquad_db"])}),
        "supply_current": lambda: [x for lab in ("lo", "hi") for x in pts(
            lambda p: {"point": f"tuned to fc_{lab}", **tuned(p, lab, lambda t: t["supply"]["total"] * 1e6)})],
    }
    mc = {
        "offset_lo": ("lo", lambda t: 3 * t["offset_sigma_v"] * 1e3),
        "offset_hi": ("hi", lambda t: 3 * t["offset_sigma_v"] * 1e3),
        "dc_gain_mc_lo": ("lo", lambda t: 3 * t["dc_gain_sigma_db"]),
        "dc_gain_mc_hi": ("hi", lambda t: 3 * t["dc_gain_sigma_db"]),
    }
    for name, row in rows.items():
        lo, hi = row.get("min"), row.get("max")
        entry = {"figure": row.get("figure"), "unit": row.get("unit"), "min": lo, "max": hi,
                 "source": row.get("source")}
        if name in defs:
            points = defs[name]()
        elif name in mc:
            lab, fn = mc[name]
            if MC_CORNER not in by:
                entry.update({"modelled": False, "why": f"the mismatch rows are at {MC_CORNER}, not among the corners run"})
                res[name] = entry
                continue
            p = by[MC_CORNER]
            # mean 0 by symmetry; the value judged is the 3-sigma spread, on both sides
            points = [{"corner": MC_CORNER, "point": f"tuned to fc_{lab}, mean +- 3 sigma", **tuned(p, lab, fn)}]
            entry["statistic"] = "3sigma about a zero mean (every sample for the gain rows: 3 sigma of 40)"
        else:
            entry.update({"modelled": False,
                          "why": "not in the model: the replica is not designed yet, and the CMFB loops "
                                 "are measured on lpf_core by the cmloop bench"})
            res[name] = entry
            continue
        w, m = worst(points, lo, hi)
        outside = [f"{p['corner']} ({p['point']})" for p in points if not p.get("reachable", True)]
        entry.update({"modelled": True, "points": points, "worst": w, "margin": m, "outside": outside,
                      "met": m is not None and m >= 0 and not outside})
        res[name] = entry
    return res


def check_points(params, fixed):
    """[(name, vtune mV)] of a comparison: the fixed points and both bench edges, which the sizing
    must hold."""
    missing = [n for n in BENCH_EDGES if n not in params]
    if missing:
        raise PredictError(f"the sizing holds no .param {', '.join(missing)} (the gm bench's band edge points)")
    wanted = set(BENCH_EDGES) | {str(v) for v in fixed}
    return [(n, v) for n, v in bench_points(params) if n in wanted]


def gm_bench_figures(path, points):
    """{cell: {point name: gm_us}} from a gm bench log of the typical corner, read by
    kavsize.gmcheck.figure_blocks (an unparsed figure line, a cell figure before any vtune_mv or a
    log not of tt fails). A point without exactly one block and one gm_us of each cell, or a
    missing file, fails."""
    if not os.path.isfile(path):
        raise PredictError(f"no gm bench log {path}")
    try:
        every = figure_blocks(path)
    except CheckError as e:
        raise PredictError(str(e))
    out = {}
    for cell in UNIT_CELLS:
        blocks = cell_blocks(every, cell)
        out[cell] = {}
        for name, v in points:
            hits = [bl for bl in blocks if same_vtune(bl["vtune_mv"], v)]
            count = sum(len(h["gm_us"]) for h in hits)
            if count == 0:
                raise PredictError(f"{path}: no {prefix_of(cell)}_gm_us at vtune {v:g} mV")
            if len(hits) != 1 or count != 1:
                raise PredictError(f"{path}: {len(hits)} blocks and {count} {prefix_of(cell)}_gm_us values "
                                   f"at vtune {v:g} mV (want 1)")
            out[cell][name] = hits[0]["gm_us"][0]
    return out


def _bench_cm(cells, what):
    for cell, u in cells.items():
        if not u["at_bench_cm"]:
            raise PredictError(f"{what} of {cell}: the model's transconductor {u['transconductor']} has its gates "
                               f"at {u['gate_cm_v']:g} V, not at the bench's vcm")


def compare_gm(cells, measured_us, tolerance=GM_TOLERANCE):
    """[{cell, point, vtune_mv, predicted_us, measured_us, ratio, ok}] over the cells and the
    points of measured_us (gm_bench_figures), from the predicted unit cells of tt."""
    _bench_cm(cells, "unit gm")
    out = []
    for cell, figures in measured_us.items():
        for name, m in figures.items():
            pt = cells[cell]["points"][name]
            p = pt["gm_s"] * 1e6
            ok, ratio = compare(m, p, tolerance)
            out.append({"cell": cell, "point": name, "vtune_mv": pt["vtune_mv"], "predicted_us": p,
                        "measured_us": m, "ratio": ratio, "ok": ok})
    return out


def offset_points(params):
    """[(figure, point name, vtune mV)] of the offset bench; both bench edges must be in the
    sizing."""
    pts = dict(check_points(params, GM_VTUNE_MV))
    return [(f, n, pts[n]) for f, n in OFFSET_FIGURES]


def offset_sample(path, points):
    """{cell: {point name: vos mV}} of one Monte Carlo sample's gm_offset run.log, read by
    kavsize.gmcheck.figure_blocks. A figure missing or printed more than once, or printed in a
    block of another vtune than its point's, fails."""
    try:
        blocks = figure_blocks(path)
    except CheckError as e:
        raise PredictError(str(e))
    out = {}
    for cell in UNIT_CELLS:
        out[cell] = {}
        for figure, name, v in points:
            key = f"{prefix_of(cell)}_{figure}"
            hits = [(b["vtune_mv"], x) for b in blocks for x in b["figures"].get(key, [])]
            if len(hits) != 1:
                lines = [n for b in blocks for n in b["lines"].get(key, [])]
                where = f" (lines {', '.join(map(str, lines))})" if lines else ""
                raise PredictError(f"{path}: {key} printed {len(hits)} times{where} (want 1)")
            at, x = hits[0]
            if not same_vtune(at, v):
                raise PredictError(f"{path}: {key} printed at vtune {at:g} mV, the sizing's point is {v:g} mV")
            out[cell][name] = x
    return out


def offset_runs(folder, points):
    """{'samples': N, 'logs': [paths], 'values': {cell: {point name: [vos mV a sample]}}} of the
    Monte Carlo samples of the gm_offset bench in folder (tt_sample_1 .. tt_sample_N, each with
    its run.log). No folder, no sample, a gap in the numbering, a sample without a run.log, one
    sample only, or a log that offset_sample refuses fails."""
    if not os.path.isdir(folder):
        raise PredictError(f"no offset run folder {folder}")
    numbers = {}
    for entry in os.listdir(folder):
        m = SAMPLE_DIR.match(entry)
        if m and os.path.isdir(os.path.join(folder, entry)):
            numbers[int(m.group(1))] = entry
    if not numbers:
        raise PredictError(f"{folder}: no tt_sample_N folder")
    if sorted(numbers) != list(range(1, len(numbers) + 1)):
        raise PredictError(f"{folder}: the samples are numbered {', '.join(map(str, sorted(numbers)))}, "
                           f"not 1 .. {len(numbers)}")
    if len(numbers) < 2:
        raise PredictError(f"{folder}: {len(numbers)} sample: a spread needs 2 or more")
    values = {cell: {name: [] for _, name, _ in points} for cell in UNIT_CELLS}
    logs = []
    for n in sorted(numbers):
        log = os.path.join(folder, numbers[n], "run.log")
        if not os.path.isfile(log):
            raise PredictError(f"no {log}")
        for cell, figures in offset_sample(log, points).items():
            for name, x in figures.items():
                values[cell][name].append(x)
        logs.append(log)
    return {"samples": len(logs), "logs": logs, "values": values}


def three_sigma(values):
    """3 times the sample standard deviation (n - 1 in the denominator, about the sample mean)."""
    if len(values) < 2:
        raise PredictError(f"{len(values)} value: a spread needs 2 or more")
    return 3 * statistics.stdev(values)


def compare_offsets(cells, runs, points, tolerance=GM_TOLERANCE):
    """[{cell, point, vtune_mv, samples, mean_mv, measured_3sigma_mv, predicted_3sigma_mv, ratio,
    ok}] of the Monte Carlo (offset_runs) against the predicted unit cells of tt."""
    _bench_cm(cells, "unit offset")
    out = []
    for cell in UNIT_CELLS:
        for _, name, v in points:
            x = runs["values"][cell][name]
            m = three_sigma(x)
            p = cells[cell]["points"][name]["offset_3sigma_v"] * 1e3
            ok, ratio = compare(m, p, tolerance)
            out.append({"cell": cell, "point": name, "vtune_mv": v, "samples": len(x), "mean_mv": statistics.fmean(x),
                        "measured_3sigma_mv": m, "predicted_3sigma_mv": p, "ratio": ratio, "ok": ok})
    return out


def predict(design, tables, corners):
    """Every corner's figures and the binding rows judged (judged_rows), with the sentences on
    a spec file that disagrees with the limits file ('disagree')."""
    rows, notes = judged_rows(read_rows(design.paths["limits"]), design.spec, design.paths["limits"])
    per = []
    for c in corners:
        per.append(_per_corner(Model(tables, design, c), design.spec, design.params))
    return {"corners": per, "rows": _rows(rows, per), "disagree": notes}


# ---------------------------------------------------------------- report

def _f(x, scale=1.0, fmt="{:.3g}", none="-"):
    return none if x is None else fmt.format(x * scale)


def _design_margins(per, design):
    """(label, points, lower limit, unit, scale) of the model's own margins: the regulator floor
    at the lowest control, the headroom Vov - VDS - swing/4 tuned to fc_hi, the X-node pole
    over X_POLE_FACTOR times fc tuned to each edge, and the regulator's closed-loop bandwidth
    over the same (the gm bench's reg_bw_mhz; the review table, F3)."""
    floor = [{"corner": p["corner"], "value": p["floor_margin_v"]} for p in per]
    head = [{"corner": p["corner"], "value": p["tuned"]["hi"].get("headroom_v")} for p in per]
    xp = [{"corner": f"{p['corner']} fc_{lab}",
           "value": None if p["tuned"][lab]["vds_v"] is None
           else p["tuned"][lab]["x_pole_hz"] / (X_POLE_FACTOR * p["tuned"][lab]["f_hz"]) - 1}
          for p in per for lab in ("lo", "hi")]
    bw = [{"corner": f"{p['corner']} fc_{lab}",
           "value": None if p["tuned"][lab]["vds_v"] is None
           else p["tuned"][lab]["reg_bw_hz"] / (X_POLE_FACTOR * p["tuned"][lab]["f_hz"]) - 1}
          for p in per for lab in ("lo", "hi")]
    return [("VDS at the lowest control over the regulator floor", floor, 0.0, "mV", 1e3),
            ("headroom Vov - VDS - swing/4 tuned to fc_hi", head, 0.0, "mV", 1e3),
            (f"X-node pole (open loop) over {X_POLE_FACTOR} fc, less 1", xp, 0.0, "", 1.0),
            (f"regulator loop bandwidth over {X_POLE_FACTOR} fc, less 1", bw, 0.0, "", 1.0)]


HALF = {"unit": "unit half", "half": "transconductor half"}      # a regulator's sharing in words


def structure_words(s):
    """The structure in a sentence: topology, inputs, common mode, regulators by role, range code,
    window and code rule."""
    topo = ("damped on V2 (gm4 damps the output node, gm2 feeds V2 back into V1)" if s.damping == "v2"
            else "damped on V1 (the first round's topology: gm3 damps V1, gm4 feeds V2 back)")
    if s.bits is not None:
        rng = f"a binary range code of {s.bits} bits (cap factor 1 + code, codes 0 .. {2 ** s.bits - 1})"
    else:
        rng = "ranges (active units, cap factor) " + ", ".join(f"({u}, {c:g})" for u, c in s.ranges)
    win = "none" if s.vds_window is None else " .. ".join(f"{v * 1e3:g} mV" for v in s.vds_window)
    return (f"{topo}; {s.input} triode inputs, V1 common mode {s.vcm_int:g} V; regulators: "
            f"{s.reg('matched')} on gm1 and gm2, one a {HALF[s.share('matched')]}, {s.reg('other')} on gm3 and "
            f"gm4, one a {HALF[s.share('other')]}; {rng}; VDS window {win}; the {s.code_rule} code inside it")


def report_md(result, design, gm_checks, command, head=True, offset_checks=(), core_checks=()):
    """The report; head False leaves out the title and the source lines (kavsize size puts the
    sections in its own report)."""
    sp = design.spec
    per = result["corners"]
    L = []
    if head:
        L += [f"# kavsize predict: {os.path.basename(design.paths['param'])}", "",
              f"Written by `{command}` on {result['date']}. Tables: {result['tables']} (kit {result['kit']}).",
              f"Sizing: {design.paths['param']} and {design.paths['counts']}; use: {design.paths['spec']}; "
              f"corners and rows: {design.paths['limits']}.",
              "A figure of this report is the model's (kavsize.model over the device tables), not a "
              "simulation of the block. Parts not designed yet enter as the sizing's estimates "
              "(loads, CMFB, replica amplifier, wiring, output capacitance).", ""]
        L += disagreement_md(result.get("disagree"))
    L += [f"Structure: {structure_words(design.structure)}. "
         f"Counts: {design.counts['units']} units a transconductor, {design.counts['c1_units']} and "
         f"{design.counts['c2_units']} cap units on V1 and V2 (times the range's cap factor), and "
         f"{design.counts['c1_trim']} and {design.counts['c2_trim']} trim units always in.", "",
         "## Binding rows: predicted figure and margin at the worst corner", "",
         "| row | limit | limit from | worst corner | point | predicted | margin | state |",
         "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for name, r in result["rows"].items():
        lim = f"{limit_words(r['min'], r['max'], r['unit'])} | {r.get('source') or '-'}"
        if not r["modelled"]:
            L.append(f"| {name} | {lim} | - | - | - | - | not modelled: {r['why']} |")
            continue
        w = r["worst"]
        state = "met" if r["met"] else "MISS"
        if r["outside"]:
            state += "; outside the control range: " + ", ".join(r["outside"])
        L.append(f"| {name} | {lim} | {w['corner']} | {w['point']} | {_f(w['value'], fmt='{:.4g}', none='not reached')} "
                 f"| {_f(r['margin'], fmt='{:+.3g}', none='-')} | {state} |")
    L += ["", "Margin: distance inside the limit in the row's unit (negative: outside), of the "
          "worst value. A band edge that needs a control beyond the control ends is printed with "
          "its value and makes the row a miss (outside the control range). The offset and the "
          "mismatch gain rows are at tt, as 3 sigma about a zero mean.", ""]
    L += ["## Design margins of the model (the project's, no row of the specification)", "",
          "| margin | least at | figure | state |", "| --- | --- | --- | --- |"]
    for label, pts_, lo, unit, scale in _design_margins(per, design):
        w, mg = worst(pts_, lo=lo)
        L.append(f"| {label} | {w['corner']} | {_f(w['value'], scale, '{:.3g}', 'not reached')} {unit} "
                 f"| {'met' if mg is not None and mg >= 0 else 'MISS'} |")
    L.append("")

    L += ["## Tuning at the control ends", "",
          "| corner | process, vdd, temp, cap | ictl min -> VDS mV | fc at min kHz | Q | ictl max -> VDS mV | fc at max MHz | Q | C1, C2 pF at max |",
          "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for p in per:
        a, b = p["ends"]["ictl_min"], p["ends"]["ictl_max"]
        L.append(f"| {p['corner']} | {p['process']}, {p['vdd']:g} V, {p['temp']:g} C, x{p['cap_factor']:g} "
                 f"| {_f(a['ictl_a'], 1e6, '{:g}')} uA -> {_f(a['vds_v'], 1e3, '{:.1f}')} | {_f(a.get('fc_hz'), 1e-3, '{:.1f}')} "
                 f"| {_f(a.get('q'), fmt='{:.3f}')} | {_f(b['ictl_a'], 1e6, '{:g}')} uA -> {_f(b['vds_v'], 1e3, '{:.1f}')} "
                 f"| {_f(b.get('fc_hz'), 1e-6, '{:.3f}')} | {_f(b.get('q'), fmt='{:.3f}')} "
                 f"| {_f(b.get('c1_f'), 1e12, '{:.3f}')}, {_f(b.get('c2_f'), 1e12, '{:.3f}')} |")
    L += ["", "## Tuned to the band edges", "",
          "| corner | edge | code | ictl uA | in control range | VDS mV | Vov V | G | headroom Vov-VDS-swing/4 mV | Q | X pole MHz (open loop) | regulator loop bandwidth MHz |",
          "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for p in per:
        for lab in ("lo", "hi"):
            t = p["tuned"][lab]
            if t["vds_v"] is None:
                L.append(f"| {p['corner']} | fc_{lab} | | not reached in VDS 2 mV .. 1 V | | | | | | | | |")
                continue
            L.append(f"| {p['corner']} | fc_{lab} {t['f_hz'] * 1e-3:g} kHz | {t['code']}{'' if t['in_window'] else ' (outside the VDS window)'} | {t['ictl_a'] * 1e6:.3f} | "
                     f"{'yes' if t['in_control_range'] else 'NO'} | {t['vds_v'] * 1e3:.1f} | {t['vov_v']:.3f} | "
                     f"{t['g']:.2f} | {t['headroom_v'] * 1e3:.0f} | {t['q']:.3f} | "
                     f"{t['x_pole_hz'] * 1e-6:.1f} ({t['x_pole_hz'] / t['f_hz']:.0f} fc) | "
                     f"{t['reg_bw_hz'] * 1e-6:.2f} ({t['reg_bw_hz'] / t['f_hz']:.1f} fc) |")
    L += ["", "Regulator floor (its lowest VDS, an estimate of the sizing: "
          f"{design.params['reg_floor'] * 1e3:g} mV) against VDS at the lowest control:", ""]
    fm = [(p["corner"], p["floor_margin_v"]) for p in per]
    wf = worst([{"corner": c, "value": v} for c, v in fm], lo=0.0)
    L.append(", ".join(f"{c} {_f(v, 1e3, '{:+.1f}')} mV" for c, v in fm)
             + f"; least at {wf[0]['corner']}.")
    L += ["", "fc_low margin beside the shift of one dropped cap unit of C1 and of C2 (design review "
          "R8 and T4; the model's exact shift, at the lowest control and the slowest code):", "",
          "| corner | fc at lowest control kHz | margin to fc_lo | one C1 unit dropped: f-3dB shift | one C2 unit dropped |",
          "| --- | --- | --- | --- | --- |"]
    for p in per:
        fc = p["ends"]["ictl_min"].get("fc_hz")
        mg = None if fc is None else (sp.fc_lo_hz - fc) / sp.fc_lo_hz
        L.append(f"| {p['corner']} | {_f(fc, 1e-3, '{:.1f}')} | {_f(mg, 100, '{:+.1f}')} % "
                 f"| {_f(p['dropped_c1_shift'], 100, '{:+.2f}')} % | {_f(p['dropped_c2_shift'], 100, '{:+.2f}')} % |")
    L.append("")

    L += ["## Unit cells alone (the gm and gm_offset benches' figures)", "",
          "Each unit cell is modelled with the regulator of its role and its gates at the common mode of its "
          "transconductor: "
          + ", ".join(f"{c} as gm{u['transconductor']} ({u['regulator']}, gates at {u['gate_cm_v']:g} V)"
                      for c, u in per[0]["unit_cells"].items()) + ". One half's gm is the bench's gm_us.", ""]
    names = list(per[0]["unit_cells"]["gm_unit_matched"]["points"])
    heads = [f"{n} ({pt['vtune_mv']:g} mV)" if n in BENCH_EDGES else f"{n} mV"
             for n, pt in per[0]["unit_cells"]["gm_unit_matched"]["points"].items()]
    missing = [n for n in BENCH_EDGES if n not in names]
    if missing:
        L += [f"The sizing holds no {' and no '.join(missing)}, so the band edge points of the benches are left out.", ""]
    L += ["Unit gm, uS:", "",
          "| corner | cell | " + " | ".join(heads) + " | triode span uS | saturated limit vsat Cox W mS |",
          "| --- | --- | " + " | ".join("---" for _ in heads) + " | --- | --- |"]
    for p in per:
        s = p["gm_span"]
        for cell, u in p["unit_cells"].items():
            L.append(f"| {p['corner']} | {cell} | " + " | ".join(f"{u['points'][n]['gm_s'] * 1e6:.3f}" for n in names)
                     + f" | {_f(s['triode_min_s'], 1e6, '{:.2f}')} .. {_f(s['triode_max_s'], 1e6, '{:.2f}')} "
                     f"| {s['saturated_limit_s'] * 1e3:.2f} |")
    L += ["", "The saturated short-channel limit (thesis eq. 2.1) is the ceiling of a saturated "
          "device of M1's width; it is printed beside the triode span and is not the triode model.", ""]
    L += ["Unit offset, 3 sigma mV (input-referred, the gm_offset bench's vos figures; the Monte Carlo rows are at "
          f"{MC_CORNER}):", "",
          "| corner | cell | " + " | ".join(heads) + " |",
          "| --- | --- | " + " | ".join("---" for _ in heads) + " |"]
    for p in per:
        for cell, u in p["unit_cells"].items():
            L.append(f"| {p['corner']} | {cell} | "
                     + " | ".join(f"{u['points'][n]['offset_3sigma_v'] * 1e3:.2f}" for n in names) + " |")
    L.append("")
    if gm_checks:
        L += [f"Second opinion: the unit gm at tt against the gm bench (within {GM_TOLERANCE:.0%}):", "",
              f"| run | cell | vtune mV | predicted uS | measured uS | measured/predicted | within {GM_TOLERANCE:.0%} |",
              "| --- | --- | --- | --- | --- | --- | --- |"]
        for label, path, rows in gm_checks:
            for r in rows:
                L.append(f"| {label} ({path}) | {r['cell']} | {r['vtune_mv']:g} | {r['predicted_us']:.3f} "
                         f"| {r['measured_us']:.3f} | {r['ratio']:.3f} | {'yes' if r['ok'] else 'NO'} |")
        L.append("")
    else:
        L += ["No gm bench log was given (--gm-log): the unit gm was not compared here.", ""]
    if offset_checks:
        L += [f"Second opinion: the unit offset at tt against the Monte Carlo of the gm_offset bench, 3 sigma "
              f"of the samples about their mean (within {GM_TOLERANCE:.0%}):", "",
              "| run | cell | vtune mV | samples | mean mV | measured 3 sigma mV | predicted 3 sigma mV "
              f"| measured/predicted | within {GM_TOLERANCE:.0%} |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        for label, path, rows in offset_checks:
            for r in rows:
                L.append(f"| {label} ({path}) | {r['cell']} | {r['vtune_mv']:g} | {r['samples']} | {r['mean_mv']:+.3f} "
                         f"| {r['measured_3sigma_mv']:.3f} | {r['predicted_3sigma_mv']:.3f} | {r['ratio']:.3f} "
                         f"| {'yes' if r['ok'] else 'NO'} |")
        L.append("")
    else:
        L += ["No offset Monte Carlo was given (--offset-runs): the unit offset was not compared here.", ""]
    if core_checks:
        L += ["## The common-mode core's response (core_ac bench)", "",
              "At each corner's code and tuned VDS of both band edges (the sizing's core bench points). The model's "
              "Q is raised by the excess phase of gm2 and gm3 at f0, each taken as one pole at its regulator's "
              "bandwidth (1/Q less the two phases); the -3 dB corner follows that Q. The gain is compared as a "
              "ratio. core_idd_ua is the current into lpf_core's vdd pin alone, core_ivcm_ua that into its vcm "
              "pin (the vcm_int divider). c1_ff and c2_ff are the capacitance of one V1 and one V2 node, measured "
              "by the shift of f90 with a known capacitance added, so c2_ff holds the bench's output load, as "
              "the model's c2_total does. Note that the excess phase of the transconductors moves f90 with Q, "
              "so c2_ff reads high where that phase is large (by about 16% at 7 deg a transconductor, the "
              "fc_hi points) while c1_ff stays within 2% of the node's capacitance; the predicted c1_ff and "
              "c2_ff are therefore the model's node totals as the bench reads them, its probe added to the "
              "biquad with each transconductor a pole at its regulator's bandwidth (equations.node_reading). "
              f"fc, Q, the gain and the vcm current are held within {GM_TOLERANCE:.0%}, "
              f"the vdd current and both node totals within {CORE_DRAWN_TOLERANCE:.0%}:", "",
              "| run | corner | edge | code | vtune mV | model Q | phases deg | figure | predicted | measured "
              "| measured/predicted | tolerance | within |",
              "| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
        bench = {p["corner"]: p.get("core_bench") for p in per}
        for label, path, rows in core_checks:
            for r in rows:
                pt = bench[r["corner"]][r["edge"]]
                phases = ", ".join(f"{x:.1f}" for x in pt["phase_deg"])
                L.append(f"| {label} ({path}) | {r['corner']} | fc_{r['edge']} | {pt['code']} | {pt['vtune_mv']:g} "
                         f"| {pt['q_model']:.3f} | {phases} | {r['figure']} | {r['predicted']:.4g} | {r['measured']:.4g} "
                         f"| {r['ratio']:.3f} | {r['tolerance']:.0%} | {'yes' if r['ok'] else 'NO'} |")
        L += ["", "The worst point of each figure:", "",
              "| run | figure | corner | edge | measured/predicted | within |", "| --- | --- | --- | --- | --- | --- |"]
        for label, path, rows in core_checks:
            for figure, r in core_worst(rows).items():
                L.append(f"| {label} | {figure} | {r['corner']} | fc_{r['edge']} | {r['ratio']:.3f} "
                         f"| {'yes' if r['ok'] else 'NO'} |")

        # name the supply parts outside lpf_core
        outside = {}
        for edges in bench.values():
            for pt in (edges or {}).values():
                for n, (place, x) in pt["subtracted"].items():
                    outside.setdefault((n, place), []).append(x)
        L += ["", "The model's supply parts drawn outside lpf_core, subtracted from its total before the comparison "
              "of core_idd_ua (the bench's dummy unit half and bias diodes stand in for them on its own vdd):", "",
              "| part | place | uA over the points |", "| --- | --- | --- |"]
        for (n, place), xs in outside.items():
            L.append(f"| {n} | {place} | {min(xs) * 1e6:.1f} to {max(xs) * 1e6:.1f} |")
        L.append("")

    L += ["## Offset budget (design review R2), tt", ""]
    tt = next((p for p in per if p["corner"] == MC_CORNER), None)
    if tt is None:
        L += ["tt is not among the corners run.", ""]
    else:
        for lab in ("lo", "hi"):
            t = tt["tuned"][lab]
            if t["vds_v"] is None:
                L += [f"Tuned to fc_{lab}: not reached.", ""]
                continue
            tot = t["offset_sigma_v"]
            dom = max(t["offset_terms"].items(), key=lambda kv: kv[1]["sigma_v"])[0]
            L += [f"Tuned to fc_{lab} ({t['f_hz'] * 1e-3:g} kHz): VDS {t['vds_v'] * 1e3:.1f} mV, G {t['g']:.2f}, "
                  f"regulator sigma(dVDS) {t['sigma_reg_v'] * 1e3:.3f} mV a half, X pole {t['x_pole_hz'] * 1e-6:.1f} MHz. "
                  f"Total sigma {tot * 1e3:.2f} mV, 3 sigma {3 * tot * 1e3:.1f} mV against {sp.offset_v * 1e3:g} mV. "
                  f"Dominant term: {dom}.", "",
                  "| term | sigma mV (lpf input) | share of variance | area um2 |", "| --- | --- | --- | --- |"]
            for k, v in t["offset_terms"].items():
                L.append(f"| {k} | {v['sigma_v'] * 1e3:.3f} | {100 * (v['sigma_v'] / tot) ** 2:.1f} % | {v['area_um2']:.0f} |")
            L += ["", "By source (sigma at the lpf input, mV): "
                  + ", ".join(f"{k} {v * 1e3:.3f}" for k, v in t["offset_sources_v"].items()) + ".", ""]
        for role, r in tt["regulator"].items():
            L += [f"Regulator of the {role} transconductors ({r['kind']}, one a {HALF[r['sharing']]}), input-referred "
                  "sigma of dVDS (pair differences): "
                  + ", ".join(f"{k} {v * 1e3:.3f} mV" for k, v in r["terms_v"].items())
                  + f"; total {r['sigma_v'] * 1e3:.3f} mV; DC gain {r['gain']:.0f}; gate area {r['area_um2']:.0f} um2.", ""]
        L += ["Area of a term: M1 gate a half (W x L); the regulator's devices a half; a load pair's "
              "two devices (estimate).", ""]

    L += ["## THD tuned to fc_hi (1 Vpp differential, 100 kHz)", "",
          "| corner | VDS mV | one transconductor, whole swing dB | biquad dB | biquad gain at 100 kHz |",
          "| --- | --- | --- | --- | --- |"]
    for p in per:
        t = p["tuned"]["hi"]
        if t["vds_v"] is None:
            L.append(f"| {p['corner']} | not reached | | | |")
            continue
        L.append(f"| {p['corner']} | {t['vds_v'] * 1e3:.1f} | {t['thd']['tc_db']:.1f} | {t['thd']['biquad_db']:.1f} | {t['thd']['gain_v2']:.4f} |")
    L += ["", "Model: one half's ID(VGS) at fixed VDS from the triode table (a degree-6 fit over "
          "vcm +- 0.6 V), with VDS moved by the signal current through 1/(gm(M2) A_reg); the "
          "biquad's node equations integrated with the four transconductors' curves. Even orders "
          "cancel between the halves. The loads and the CMFB are not in it.", ""]

    L += ["## Output noise and dynamic range (the stretch row dynamic_range, min 55 dB)", "",
          "| corner | edge | output noise uV rms | dynamic range dB | largest source |", "| --- | --- | --- | --- | --- |"]
    for p in per:
        for lab in ("lo", "hi"):
            t = p["tuned"][lab]
            if t["vds_v"] is None:
                L.append(f"| {p['corner']} | fc_{lab} | not reached | | |")
                continue
            nz = t["noise"]
            L.append(f"| {p['corner']} | fc_{lab} | {nz['vn_rms_v'] * 1e6:.1f} | {nz['dr_db']:.1f} | {nz['largest']} |")
    L += ["", "Model (kavsize.noise): thermal noise of M1 (triode) and of the regulator's fast loop through "
          "M1's gds, and of the load devices, integrated over the whole noise bandwidth of the biquad "
          "(not less than in the band); flicker noise and M2 left out.", ""]
    L += ["## Area (um2, tt)", ""]
    tt_area = next((p for p in per if p["corner"] == MC_CORNER), per[0])
    L += ["| " + " | ".join(tt_area["area"]) + " | total |", "|" + " --- |" * (len(tt_area["area"]) + 1),
          "| " + " | ".join(f"{v:.0f}" for v in tt_area["area"].values()) + f" | {tt_area['area_total_um2']:.0f} |", ""]
    L += supply_section(per, design)
    return "\n".join(L) + "\n"


WHERE_WORDS = {"core": "lpf_core, from vdd", "core_vcm": "lpf_core, from vcm", "replica": "replica (not drawn yet)",
               "bias": "bias (not drawn yet)"}


def supply_section(per, design):
    """The report's supply by branch: one row a branch with the cell that draws it, one column a
    corner and band edge, the replica's and the core's sums beneath."""
    pts = [(p["corner"], lab, p["tuned"][lab]) for p in per for lab in ("lo", "hi")
           if p["tuned"][lab]["vds_v"] is not None]
    n = design.params["m1_nf"]
    L = ["## Supply current by branch (uA)", "",
         f"The replica's dummy is one finger of M1 out of n = {n:g} a unit half, so the control ictl is a unit "
         f"half's current over {n:g}. Each corner tuned to each band edge (code table); the core's rows are what "
         "lpf_core draws as drawn, the replica's and the bias's are estimates until their cells are drawn.", ""]
    if not pts:
        return L + ["No corner is tuned inside the table's VDS span: no supply figures.", ""]
    first = pts[0][2]["supply"]
    L += ["| branch | drawn in | " + " | ".join(f"{c} fc_{e}" for c, e, _ in pts) + " |",
          "| --- | --- | " + " | ".join("---" for _ in pts) + " |"]
    for name in first["parts"]:
        L.append(f"| {name} | {WHERE_WORDS[first['where'][name]]} | "
                 + " | ".join(f"{t['supply']['parts'][name] * 1e6:.1f}" for _, _, t in pts) + " |")
    for at, label in (("core", "lpf_core from vdd, sum"), ("replica", "replica, sum")):
        L.append(f"| {label} | | " + " | ".join(
            f"{sum(x for k, x in t['supply']['parts'].items() if t['supply']['where'][k] == at) * 1e6:.1f}"
            for _, _, t in pts) + " |")
    L.append("| total | | " + " | ".join(f"{t['supply']['total'] * 1e6:.1f}" for _, _, t in pts) + " |")
    L += ["", "| corner | edge | ictl uA | replica uA |", "| --- | --- | --- | --- |"]
    for c, e, t in pts:
        rep = sum(x for k, x in t["supply"]["parts"].items() if t["supply"]["where"][k] == "replica")
        L.append(f"| {c} | fc_{e} | {t['ictl_a'] * 1e6:.3f} | {rep * 1e6:.1f} |")
    L.append("")
    return L


def write_atomic(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def _jsonable(x):
    if isinstance(x, dict):
        return {str(k): _jsonable(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_jsonable(v) for v in x]
    if isinstance(x, float):
        return x if math.isfinite(x) else None
    if hasattr(x, "item"):
        return _jsonable(x.item())
    return x


def _labelled(items, option, want):
    out = []
    for item in items or []:
        label, sep, path = item.partition("=")
        if not sep or not label or not path:
            raise PredictError(f"{option} {item!r}: want {want}")
        out.append((label, path))
    return out


def main(a, argv):
    counts = a.counts or re.sub(r"\.param$", "", a.sizing) + ".counts.yaml"
    try:
        design = Design(a.sizing, counts, a.spec)
        design.paths["limits"] = a.limits
        corners = expand(read_corners(a.limits), a.corners)
        for note in judged_rows(read_rows(a.limits), design.spec, a.limits)[1]:
            print(f"predict: {note}", flush=True)

        # read the bench logs before the tables, so that a garbled log stops the run at once
        gm_logs = _labelled(a.gm_log, "--gm-log", "LABEL=PATH")
        offset_dirs = _labelled(a.offset_runs, "--offset-runs", "LABEL=DIR")
        if (gm_logs or offset_dirs) and MC_CORNER not in [c.name for c in corners]:
            raise PredictError(f"--gm-log and --offset-runs need the {MC_CORNER} corner among the corners run")
        gm_read = []
        if gm_logs:
            points = check_points(design.params, GM_VTUNE_MV)
            gm_read = [(label, path, gm_bench_figures(path, points)) for label, path in gm_logs]
        core_dirs = _labelled(a.core_runs, "--core-runs", "LABEL=DIR")
        core_read = [(label, path, core_runs(path, [c.name for c in corners])) for label, path in core_dirs]
        offset_read = []
        if offset_dirs:
            opoints = offset_points(design.params)
            offset_read = [(label, path, offset_runs(path, opoints)) for label, path in offset_dirs]

        kit = char.kit_version()
        tables = Tables(a.tables, kit=kit)
        result = predict(design, tables, corners)
        cells = None
        if gm_read or offset_read:
            cells = next(p for p in result["corners"] if p["corner"] == MC_CORNER)["unit_cells"]
        gm_checks = [(label, path, compare_gm(cells, figures)) for label, path, figures in gm_read]
        offset_checks = [(label, path, compare_offsets(cells, runs, opoints)) for label, path, runs in offset_read]
        if core_read:
            for p, c in zip(result["corners"], corners):
                p["core_bench"] = core_bench(Model(tables, design, c), design.params)
        core_checks = [(label, path, compare_core(result["corners"], runs)) for label, path, runs in core_read]
    except (PredictError, SpecError, CornerError, TableError, ModelError, NoiseError, ParamError, StructureError,
            char.CharError) as e:
        print(f"predict: FAIL: {e}")
        return 1
    command = "kavsize " + " ".join(argv)
    result.update({"date": datetime.date.today().isoformat(), "tables": a.tables, "kit": kit,
                   "command": command, "paths": design.paths, "counts": design.counts,
                   "gm_checks": [{"label": l, "path": p, "rows": r} for l, p, r in gm_checks],
                   "offset_checks": [{"label": l, "path": p, "rows": r} for l, p, r in offset_checks],
                   "core_checks": [{"label": l, "path": p, "rows": r} for l, p, r in core_checks]})
    write_atomic(os.path.join(a.out, "predict.json"), json.dumps(_jsonable(result), indent=1) + "\n")
    md = report_md(result, design, gm_checks, command, offset_checks=offset_checks, core_checks=core_checks)
    write_atomic(os.path.join(a.out, "predict.md"), md)
    for name, r in result["rows"].items():
        if not r["modelled"]:
            print(f"predict: {name:16s} not modelled: {r['why']}")
            continue
        w = r["worst"]
        state = "met " if r["met"] else "MISS"
        print(f"predict: {name:16s} {state} worst {w['corner']:8s} {w['point']:34s} "
              f"{_f(w['value'], fmt='{:.4g}', none='not reached'):>12s} {r['unit']:4s} margin {_f(r['margin'], fmt='{:+.3g}')}"
              + (f"; outside the control range at {len(r['outside'])} point(s)" if r["outside"] else ""))
    for label, _, rows in offset_checks:
        for r in rows:
            print(f"predict: offset {label} {r['cell']} vtune {r['vtune_mv']:g} mV: {r['samples']} samples, "
                  f"measured 3 sigma {r['measured_3sigma_mv']:.3f} mV, predicted {r['predicted_3sigma_mv']:.3f} mV, "
                  f"ratio {r['ratio']:.3f}, {'ok' if r['ok'] else f'outside {GM_TOLERANCE:.0%}'}")
    for label, _, rows in core_checks:
        for r in rows:
            verdict = "ok" if r["ok"] else f"outside {r['tolerance']:.0%}"
            print(f"predict: core {label} {r['corner']:8s} fc_{r['edge']} {r['figure']:12s} measured {r['measured']:.4g}, "
                  f"predicted {r['predicted']:.4g}, ratio {r['ratio']:.3f}, {verdict}")
        for figure, r in core_worst(rows).items():
            print(f"predict: core {label} worst {figure:12s} at {r['corner']} fc_{r['edge']}, ratio {r['ratio']:.3f}")
    bad = 0
    for what, checks in (("unit gm", gm_checks), ("unit offset 3 sigma", offset_checks), ("core", core_checks)):
        for label, _, rows in checks:
            for r in rows:
                if not r["ok"]:
                    bad += 1
                    where = (f"{r['figure']} at {r['corner']} fc_{r['edge']}" if what == "core"
                             else f"of {r['cell']} at vtune {r['vtune_mv']:g} mV")
                    print(f"predict: FAIL: {what} {where}, {label}: "
                          f"measured/predicted {r['ratio']:.3f}, outside {r.get('tolerance', GM_TOLERANCE):.0%}")
    print(f"predict: wrote {os.path.join(a.out, 'predict.json')} and predict.md")
    return 1 if bad else 0
