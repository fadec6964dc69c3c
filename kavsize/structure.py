"""The structure of the lpf's transconductors: the part of a sizing that is neither a size nor a
current nor a count of one array (the offset study, issue 9; architecture, section 2, "The offset
budget"). Read from the `structure:` mapping of the counts file:

    structure:
      input: nmos            # M1 device: nmos (source at vss, X held VDS above vss) or pmos
                             # (source at vdd, X held VDS below vdd)
      vcm_int: "1.65 V"      # internal common mode of V1 and V2 (the CMFB references)
      regulator: folded      # folded: one folded-cascode error amplifier holds X; two_path: that
                             # fast loop trimmed by a slow large-area pair behind a low-pass
      sharing: unit          # unit: one regulator a unit half; half: one a transconductor half,
                             # the X nodes of its units joined
      ranges:                # one row a range code, slowest first: [active units, cap factor]
        - [1, 1]             # the last row is the base sizing: all units, cap factor 1
      vds_window: none       # or ["0.2 V", "0.5 V"]: the VDS span the range code keeps

Coarse ranges by unit cells switched in and out (the active units of every transconductor alike)
or by cap_cmim banks (the MIM part of C1 and C2 times the cap factor, switched at the bottom plate
by sg13_hv_nmos switches of sw_w x sw_l). A missing, unknown or garbled field is an error.
"""
from dataclasses import dataclass

from .spec import SpecError, parse_value

INPUTS = ("nmos", "pmos")
REGULATORS = ("folded", "two_path")
SHARING = ("unit", "half")
FIELDS = ("input", "vcm_int", "regulator", "sharing", "ranges", "vds_window")


class StructureError(ValueError):
    pass


@dataclass(frozen=True)
class Structure:
    input: str
    vcm_int: float
    regulator: str
    sharing: str
    ranges: tuple          # ((active units, cap factor), ...) slowest first
    vds_window: tuple      # (lo, hi) in V, or None

    @property
    def k(self):
        return len(self.ranges)


def parse_structure(data, units, where):
    """A Structure from the counts file's `structure` mapping; units is the counts' units a
    transconductor. StructureError names the field."""
    if not isinstance(data, dict):
        raise StructureError(f"{where}: structure is not a mapping")
    for f in FIELDS:
        if f not in data:
            raise StructureError(f"{where}: structure field {f} is missing")
    extra = set(data) - set(FIELDS)
    if extra:
        raise StructureError(f"{where}: unknown structure field {', '.join(sorted(map(str, extra)))}")
    for f, allowed in (("input", INPUTS), ("regulator", REGULATORS), ("sharing", SHARING)):
        if data[f] not in allowed:
            raise StructureError(f"{where}: structure field {f} = {data[f]!r}; allowed: {', '.join(allowed)}")
    try:
        vcm_int = parse_value(data["vcm_int"], "V", f"{where}: structure field vcm_int")
    except SpecError as e:
        raise StructureError(str(e))
    rows = data["ranges"]
    if not isinstance(rows, list) or not rows:
        raise StructureError(f"{where}: structure field ranges is not a list of [active units, cap factor]")
    ranges = []
    for i, r in enumerate(rows):
        ok = (isinstance(r, list) and len(r) == 2 and isinstance(r[0], int) and not isinstance(r[0], bool)
              and isinstance(r[1], (int, float)) and not isinstance(r[1], bool))
        if not ok or not 1 <= r[0] <= units or not r[1] >= 1:
            raise StructureError(f"{where}: structure field ranges, row {i + 1}: {r!r} is not "
                                 f"[active units 1..{units}, cap factor >= 1]")
        ranges.append((r[0], float(r[1])))
    if ranges[-1] != (units, 1.0):
        raise StructureError(f"{where}: structure field ranges: the last row (the base sizing) must be "
                             f"[{units}, 1], not {list(ranges[-1])}")
    win = data["vds_window"]
    if win == "none":
        window = None
    else:
        if not isinstance(win, list) or len(win) != 2:
            raise StructureError(f"{where}: structure field vds_window is not none or [lo, hi]")
        try:
            lo, hi = (parse_value(v, "V", f"{where}: structure field vds_window") for v in win)
        except SpecError as e:
            raise StructureError(str(e))
        if not 0 < lo < hi:
            raise StructureError(f"{where}: structure field vds_window: want 0 < lo < hi, got {lo:g}, {hi:g}")
        window = (lo, hi)
    if len(ranges) > 1 and window is None:
        raise StructureError(f"{where}: structure field vds_window: {len(ranges)} ranges need a window")
    return Structure(data["input"], vcm_int, data["regulator"], data["sharing"], tuple(ranges), window)
