"""Reader of the block's use (spec/lpf_bridge.yaml): one 'field: "NUMBER UNIT"' a line, q a plain number.

Every value comes back as an SI float. Any fault is a SpecError naming the file and the field:
a missing file, a file that is not YAML or not a mapping, a field missing, given twice or
unknown, a value that is not "number unit", a unit of another dimension, a value out of range.
Ranges: all but thd > 0; thd < 0 dB; 0 < q < 10; fc_lo < fc_hi; each side within the supply,
vcm - swing/4 >= 0 and vcm + swing/4 <= vdd (swing is differential peak-to-peak: swing/4 peak a side).
Nothing is written.
"""
import math
import re
from dataclasses import dataclass

import yaml

# Units by dimension, case as written: "mV" is millivolt, "MV" is unknown.
UNITS = {
    "Hz": {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6},
    "F": {"fF": 1e-15, "pF": 1e-12, "nF": 1e-9},
    "V": {"uV": 1e-6, "mV": 1e-3, "V": 1.0},
    "A": {"nA": 1e-9, "uA": 1e-6, "mA": 1e-3},
    "dB": {"dB": 1.0},
}

# field: (attribute, dimension; None for a plain number)
FIELDS = {
    "fc_lo": ("fc_lo_hz", "Hz"),
    "fc_hi": ("fc_hi_hz", "Hz"),
    "q": ("q", None),
    "load_c": ("load_c_f", "F"),
    "swing": ("swing_vpp_diff", "V"),
    "vcm": ("vcm_v", "V"),
    "offset": ("offset_v", "V"),
    "thd": ("thd_db", "dB"),
    "supply_current": ("supply_current_a", "A"),
    "vdd": ("vdd_v", "V"),
}
Q_MAX = 10.0
VALUE = re.compile(r"\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s+([A-Za-z]+)\s*")


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Spec:
    fc_lo_hz: float
    fc_hi_hz: float
    q: float
    load_c_f: float
    swing_vpp_diff: float
    vcm_v: float
    offset_v: float
    thd_db: float
    supply_current_a: float
    vdd_v: float
    path: str

    @property
    def swing_vpk_side(self):
        """Peak swing of one side: swing/4."""
        return self.swing_vpp_diff / 4.0


class _UniqueKeyLoader(yaml.SafeLoader):
    """SafeLoader that refuses a key given twice (plain PyYAML keeps the last one)."""


class _KeyTwice(yaml.YAMLError):
    def __init__(self, key, line):
        super().__init__(f"{key} given twice (line {line})")
        self.key, self.line = key, line


def _mapping(loader, node, deep=False):
    seen = set()
    for key_node, _ in node.value:
        key = loader.construct_object(key_node, deep=deep)
        if key in seen:
            raise _KeyTwice(key, key_node.start_mark.line + 1)
        seen.add(key)
    return loader.construct_mapping(node, deep=deep)


_UniqueKeyLoader.add_constructor(yaml.resolver.BaseResolver.DEFAULT_MAPPING_TAG, _mapping)


def _dimension_of(unit):
    for dim, table in UNITS.items():
        if unit in table:
            return dim
    return None


def parse_value(text, dim, where):
    """'300 kHz' with dim 'Hz' -> 300e3. `where` ("file: field") leads every error message."""
    if not isinstance(text, str):
        raise SpecError(f"{where}: {text!r} is not a string \"NUMBER UNIT\" ({dim})")
    m = VALUE.fullmatch(text)
    if not m:
        raise SpecError(f"{where}: {text!r} is not \"NUMBER UNIT\" ({dim})")
    num, unit = m.groups()
    if unit not in UNITS[dim]:
        other = _dimension_of(unit)
        kind = f"a unit of {other}" if other else "an unknown unit"
        raise SpecError(f"{where}: {unit!r} is {kind}, not of {dim} ({', '.join(UNITS[dim])})")
    value = float(num) * UNITS[dim][unit]
    if not math.isfinite(value):
        raise SpecError(f"{where}: {text!r} is not finite")
    return value


def _plain_number(raw, where):
    if isinstance(raw, bool) or not isinstance(raw, (int, float)):
        raise SpecError(f"{where}: {raw!r} is not a plain number")
    if not math.isfinite(raw):
        raise SpecError(f"{where}: {raw!r} is not finite")
    return float(raw)


def read_spec(path):
    """Return a Spec of SI floats from the use file at `path`. Raises SpecError on any fault."""
    path = str(path)
    try:
        with open(path, encoding="utf-8") as fh:
            text = fh.read()
    except (OSError, UnicodeDecodeError) as exc:
        raise SpecError(f"{path}: cannot read the spec file: {exc}") from exc
    try:
        data = yaml.load(text, Loader=_UniqueKeyLoader)
    except _KeyTwice as exc:
        raise SpecError(f"{path}:{exc.line}: {exc.key}: given twice") from exc
    except yaml.YAMLError as exc:
        raise SpecError(f"{path}: not YAML: {exc}") from exc
    if not isinstance(data, dict):
        raise SpecError(f"{path}: not a mapping of fields ({type(data).__name__})")
    extra = [str(k) for k in data if k not in FIELDS]
    if extra:
        raise SpecError(f"{path}: unknown field(s) {', '.join(extra)}; fields: {', '.join(FIELDS)}")
    missing = [k for k in FIELDS if k not in data]
    if missing:
        raise SpecError(f"{path}: missing field(s) {', '.join(missing)}")

    out = {}
    for field, (attr, dim) in FIELDS.items():
        where = f"{path}: {field}"
        value = _plain_number(data[field], where) if dim is None else parse_value(data[field], dim, where)
        if field == "thd":
            if value >= 0:
                raise SpecError(f"{where}: {value:g} dB must be negative")
        elif field == "q":
            if not 0 < value < Q_MAX:
                raise SpecError(f"{where}: {value:g} is outside (0, {Q_MAX:g})")
        elif value <= 0:
            raise SpecError(f"{where}: {data[field]!r} must be positive")
        out[attr] = value

    if out["fc_lo_hz"] >= out["fc_hi_hz"]:
        raise SpecError(f"{path}: fc_lo: {out['fc_lo_hz']:g} Hz is not below fc_hi {out['fc_hi_hz']:g} Hz")
    side = out["swing_vpp_diff"] / 4.0
    low, high = out["vcm_v"] - side, out["vcm_v"] + side
    if low < 0 or high > out["vdd_v"]:
        raise SpecError(f"{path}: swing: a side spans {low:g} V to {high:g} V (vcm {out['vcm_v']:g} V "
                        f"+- swing/4 {side:g} V), beyond the supply 0 to {out['vdd_v']:g} V")
    return Spec(path=path, **out)
