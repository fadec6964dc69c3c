"""Signoff corners of the lpf block: the [[corner]] table of the lpf specification
(signoff/lpf.limits.toml), read only.

Each corner: name, process (tt ss ff sf fs), vdd in V, temp in C, and optional res and cap
("bcs" or "wcs"). The cap factor scales every MIM capacitor: 1.0 with cap absent (cap_typ),
0.9 at bcs, 1.1 at wcs, as the kit's capacitor corner library sets cap_carea
(cap_bcs 0.9*1.5E-15, cap_wcs 1.1*1.5E-15 F/um2). kit_cap_factors reads them from the kit.
Any fault is a CornerError: a missing file, no [[corner]], a key missing, unknown or of the wrong
type, an unknown process, res or cap word, a name given twice.
"""
import math
import os
import re
import tomllib
from dataclasses import dataclass

DEFAULT_PATH = "signoff/lpf.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
CAP_FACTOR = {"bcs": 0.9, "wcs": 1.1}
RES_WORDS = ("bcs", "wcs")
REQUIRED = ("name", "process", "vdd", "temp")
OPTIONAL = ("res", "cap")
KIT_CAP_LIB = os.path.join("ihp-sg13g2", "libs.tech", "ngspice", "models", "cornerCAP.lib")


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str | None
    cap: str | None
    cap_factor: float


def _number(value, where, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CornerError(f"{where}: {value!r} is not a number in {unit}")
    return float(value)


def _corner(entry, where):
    if not isinstance(entry, dict):
        raise CornerError(f"{where}: not a table")
    missing = [k for k in REQUIRED if k not in entry]
    if missing:
        raise CornerError(f"{where}: missing {', '.join(missing)}")
    extra = [k for k in entry if k not in REQUIRED + OPTIONAL]
    if extra:
        raise CornerError(f"{where}: unknown key(s) {', '.join(extra)}; keys: {', '.join(REQUIRED + OPTIONAL)}")
    name = entry["name"]
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise CornerError(f"{where}: name {name!r} is not a word of letters, digits and _")
    where = f"{where} ({name})"
    process = entry["process"]
    if process not in PROCESSES:
        raise CornerError(f"{where}: unknown process {process!r}; processes: {', '.join(PROCESSES)}")
    vdd = _number(entry["vdd"], f"{where}: vdd", "V")
    if vdd <= 0:
        raise CornerError(f"{where}: vdd {vdd:g} V must be positive")
    temp = _number(entry["temp"], f"{where}: temp", "C")
    res = entry.get("res")
    if res is not None and res not in RES_WORDS:
        raise CornerError(f"{where}: unknown res word {res!r}; words: {', '.join(RES_WORDS)}")
    cap = entry.get("cap")
    if cap is not None and cap not in CAP_FACTOR:
        raise CornerError(f"{where}: unknown cap word {cap!r}; words: {', '.join(CAP_FACTOR)}")
    factor = 1.0 if cap is None else CAP_FACTOR[cap]
    return Corner(name, process, vdd, temp, res, cap, factor)


def read_corners(path=DEFAULT_PATH):
    """Return the [[corner]] entries of the specification at `path` as Corners, in file order."""
    path = str(path)
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except OSError as exc:
        raise CornerError(f"{path}: cannot read the specification: {exc}") from exc
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as exc:
        raise CornerError(f"{path}: not TOML: {exc}") from exc
    entries = data.get("corner")
    if not entries:
        raise CornerError(f"{path}: no [[corner]] entry")
    if not isinstance(entries, list):
        raise CornerError(f"{path}: corner is not an array of tables [[corner]]")
    out, seen = [], set()
    for i, entry in enumerate(entries, 1):
        c = _corner(entry, f"{path}: [[corner]] {i}")
        if c.name in seen:
            raise CornerError(f"{path}: [[corner]] {i}: name {c.name!r} given twice")
        seen.add(c.name)
        out.append(c)
    return out


def allowed_names(corners):
    """Names expand() takes: every corner name, every process present, and "all"."""
    procs = [p for p in PROCESSES if any(c.process == p for c in corners)]
    return [c.name for c in corners] + [p for p in procs if p not in {c.name for c in corners}] + ["all"]


def expand(corners, names):
    """Corners picked by `names` (a comma-separated string or a list), in file order, each once.
    An item is a corner name, a process name (every corner of that process) or "all"; a corner
    name wins over a process of the same spelling. Raises CornerError on an unknown or empty item."""
    items = names.split(",") if isinstance(names, str) else list(names)
    items = [str(i).strip() for i in items]
    if not items or any(not i for i in items):
        raise CornerError(f"empty corner name in {names!r}; allowed: {', '.join(allowed_names(corners))}")
    by_name = {c.name for c in corners}
    picked = set()
    for item in items:
        if item == "all":
            picked.update(by_name)
        elif item in by_name:
            picked.add(item)
        elif any(c.process == item for c in corners):
            picked.update(c.name for c in corners if c.process == item)
        else:
            raise CornerError(f"unknown corner {item!r}; allowed: {', '.join(allowed_names(corners))}")
    return [c for c in corners if c.name in picked]


_LIB = re.compile(r"^\.lib\s+(\S+)\s*$", re.I)
_ENDL = re.compile(r"^\.endl\b", re.I)
_CAREA = re.compile(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", re.I)
_FLOAT = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def _product(text, where):
    """'0.9*1.5E-15' -> 1.35e-15: numbers joined by '*', nothing else."""
    if not re.fullmatch(rf"{_FLOAT}(?:\*{_FLOAT})*", text):
        raise CornerError(f"{where}: cap_carea {text!r} is not a product of numbers")
    return math.prod(float(t) for t in text.split("*"))


def kit_cap_factors(pdk_root=None):
    """{"bcs": x, "wcs": y}: cap_carea of the kit's cap_bcs and cap_wcs sections over cap_typ's,
    from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CornerError("PDK_ROOT is not set")
    path = os.path.join(str(pdk_root), KIT_CAP_LIB)
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise CornerError(f"{path}: cannot read the kit's capacitor corners: {exc}") from exc
    carea, section = {}, None
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        m = _LIB.match(line)
        if m:
            section = m.group(1)
            continue
        if _ENDL.match(line):
            section = None
            continue
        m = _CAREA.match(line)
        if m and section in ("cap_typ", "cap_bcs", "cap_wcs"):
            if section in carea:
                raise CornerError(f"{path}:{n}: cap_carea given twice in {section}")
            carea[section] = _product(m.group(1), f"{path}:{n}")
    missing = [s for s in ("cap_typ", "cap_bcs", "cap_wcs") if s not in carea]
    if missing:
        raise CornerError(f"{path}: no cap_carea in section(s) {', '.join(missing)}")
    if carea["cap_typ"] <= 0:
        raise CornerError(f"{path}: cap_typ cap_carea {carea['cap_typ']:g} is not positive")
    return {w: carea[f"cap_{w}"] / carea["cap_typ"] for w in ("bcs", "wcs")}
