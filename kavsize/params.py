"""Reader of the sizing file (sizing/lpf_bridge.param): one '.param name = value' a line.

'*' starts a comment line; blank lines are skipped. Any other line is an error, as is a value
that is not a number with an optional SPICE scale suffix, or a name given twice.
"""
import re

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "mil": 25.4e-6}
LINE = re.compile(r"^\.param\s+([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)\s*$")


class ParamError(ValueError):
    pass


def spice_number(text):
    """'3u' -> 3e-6. Raises ParamError on anything else than number + known suffix."""
    m = re.fullmatch(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)\s*", text)
    if not m:
        raise ParamError(f"not a number: {text!r}")
    return float(m.group(1)) * _scale(m.group(2), text)


def _scale(suffix, where):
    s = suffix.lower()
    for key in ("meg", "mil"):
        if s.startswith(key):
            return SUFFIX[key]
    if s == "":
        return 1.0
    if s[0] in SUFFIX:
        return SUFFIX[s[0]]
    raise ParamError(f"unknown scale suffix {suffix!r} in {where!r}")


def read_params(path):
    """Return {name: float} from a sizing file. Raises ParamError (with line number) on any
    line that is not a comment, blank or '.param name = value', and OSError if it is missing."""
    out = {}
    with open(path) as fh:
        for n, raw in enumerate(fh, 1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            m = LINE.match(line)
            if not m:
                raise ParamError(f"{path}:{n}: not '.param name = value': {line}")
            name, num, suf = m.groups()
            if name in out:
                raise ParamError(f"{path}:{n}: {name} given twice")
            out[name] = float(num) * _scale(suf, line)
    return out
