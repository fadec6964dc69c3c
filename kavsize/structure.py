"""The structure of the lpf's transconductors: the part of a sizing that is neither a size nor a
current nor a count of one array (the offset study; architecture, section 2). Read from the
`structure:` mapping of the counts file:

    structure:
      damping: v2            # v2: gm4 damps the output node V2, gm2 feeds V2 back into V1
                             # (architecture, section 2); v1: the first round's topology, gm3
                             # damps V1 and gm4 feeds V2 back
      input: nmos            # M1 device: nmos (source at vss, X held VDS above vss) or pmos
                             # (source at vdd, X held VDS below vdd)
      vcm_int: "1.55 V"      # common mode of V1 (its CMFB reference); damped on V1, of V2 too
      regulator:             # by role: folded (one folded-cascode error amplifier holds X) or
        matched: two_path    # two_path (that fast loop trimmed by a slow large-area pair behind
        other: folded        # a low-pass); matched: gm1, gm2; other: gm3, gm4
      sharing:               # by role: unit (one regulator a unit half) or half (one a
        matched: half        # transconductor half, the X nodes of its units tied)
        other: half
      code_bits: 3           # range code: C1 and C2 as binary-weighted cap_cmim banks of this
                             # many bits, codes 0 .. 2^bits - 1, cap factor 1 + code
      code_rule: fastest     # fastest: the fastest code whose tuned VDS lies in the window;
                             # slowest: the slowest such code (the first round's rule)
      vds_window: ["0.2 V", "0.6 V"]   # the VDS span the range code keeps, or none

In place of code_bits, `ranges:` lists the range codes, slowest first, as [active units, cap
factor] (coarse ranges by unit cells switched in and out, or cap banks); the last row is the base
sizing [units, 1]. A regulator or sharing given as one word holds for both roles. A missing,
unknown or garbled field is an error that names the field.
"""
from dataclasses import dataclass

from .spec import SpecError, parse_value

DAMPINGS = ("v1", "v2")
INPUTS = ("nmos", "pmos")
REGULATORS = ("folded", "two_path")
SHARING = ("unit", "half")
RULES = ("fastest", "slowest")
ROLES = ("matched", "other")
FIELDS = ("damping", "input", "vcm_int", "regulator", "sharing", "code_rule", "vds_window")
MAX_BITS = 6


class StructureError(ValueError):
    pass


def by_role(value):
    """{matched, other} of a word (both roles alike) or of a mapping of the two."""
    if isinstance(value, dict):
        return dict(value)
    return {r: value for r in ROLES}


def role_of(j):
    """The regulator role of transconductor j: gm1 and gm2 are matched, gm3 and gm4 the others."""
    return "matched" if j in (1, 2) else "other"


def binary_ranges(units, bits):
    """The range codes of a binary bank of `bits` bits, slowest first: cap factor 1 + code for
    code 2^bits - 1 down to 0, every unit active."""
    return tuple((units, float(1 + c)) for c in reversed(range(2 ** bits)))


@dataclass(frozen=True)
class Structure:
    input: str
    vcm_int: float
    regulator: object          # word or {matched, other}
    sharing: object            # word or {matched, other}
    ranges: tuple              # ((active units, cap factor), ...) slowest first
    vds_window: tuple          # (lo, hi) in V, or None
    damping: str = "v1"        # the defaults are the first round's topology and code rule
    code_rule: str = "slowest"
    bits: int = None           # binary range code bits, or None (ranges listed)

    @property
    def k(self):
        return len(self.ranges)

    def reg(self, role):
        return by_role(self.regulator)[role]

    def share(self, role):
        return by_role(self.sharing)[role]

    def code(self, k):
        """The code word of range index k (slowest first): the banks switched in, 2^bits - 1 -
        k for a binary code; k itself for listed ranges."""
        return self.k - 1 - k if self.bits is not None else k


def _word(data, f, allowed, where):
    v = data[f]
    if isinstance(v, dict):
        if set(v) != set(ROLES):
            raise StructureError(f"{where}: structure field {f} by role needs exactly {', '.join(ROLES)}, "
                                 f"got {', '.join(sorted(map(str, v)))}")
        for r in ROLES:
            if v[r] not in allowed:
                raise StructureError(f"{where}: structure field {f}.{r} = {v[r]!r}; allowed: {', '.join(allowed)}")
        return dict(v)
    if v not in allowed:
        raise StructureError(f"{where}: structure field {f} = {v!r}; allowed: {', '.join(allowed)}")
    return v


def _ranges(rows, units, where):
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
    return tuple(ranges)


def parse_structure(data, units, where):
    """A Structure from the counts file's `structure` mapping; units is the counts' units a
    transconductor. StructureError names the field."""
    if not isinstance(data, dict):
        raise StructureError(f"{where}: structure is not a mapping")
    for f in FIELDS:
        if f not in data:
            raise StructureError(f"{where}: structure field {f} is missing")
    extra = set(data) - set(FIELDS) - {"code_bits", "ranges"}
    if extra:
        raise StructureError(f"{where}: unknown structure field {', '.join(sorted(map(str, extra)))}")
    for f, allowed in (("damping", DAMPINGS), ("input", INPUTS), ("code_rule", RULES)):
        if data[f] not in allowed:
            raise StructureError(f"{where}: structure field {f} = {data[f]!r}; allowed: {', '.join(allowed)}")
    regulator = _word(data, "regulator", REGULATORS, where)
    sharing = _word(data, "sharing", SHARING, where)
    try:
        vcm_int = parse_value(data["vcm_int"], "V", f"{where}: structure field vcm_int")
    except SpecError as e:
        raise StructureError(str(e))
    if ("code_bits" in data) == ("ranges" in data):
        raise StructureError(f"{where}: structure field code_bits or ranges: give exactly one of the two")
    bits = None
    if "code_bits" in data:
        bits = data["code_bits"]
        if isinstance(bits, bool) or not isinstance(bits, int) or not 1 <= bits <= MAX_BITS:
            raise StructureError(f"{where}: structure field code_bits = {bits!r} is not a whole number 1..{MAX_BITS}")
        ranges = binary_ranges(units, bits)
    else:
        ranges = _ranges(data["ranges"], units, where)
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
    return Structure(data["input"], vcm_int, regulator, sharing, ranges, window, data["damping"],
                     data["code_rule"], bits)
