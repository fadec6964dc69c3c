"""The range code table of a sizing (sizing/lpf_codes.tsv, written by kavsize size): for each
corner and band edge, the code of the C1 and C2 banks, the control, the tuned VDS and G.

    rows = read_codes(path, corners=None, bits=None)

A missing file, a missing or extra column, a garbled value, a row twice or a code outside the
banks fails naming the line.
"""
import os

COLUMNS = ("corner", "edge", "f_hz", "code", "ictl_ua", "vds_mv", "g", "in_window")
EDGES = ("fc_lo", "fc_hi")


class CodeError(ValueError):
    pass


def _number(text, where, name):
    try:
        x = float(text)
    except ValueError:
        raise CodeError(f"{where}: {name} = {text!r} is not a number")
    if x != x or x in (float("inf"), float("-inf")):
        raise CodeError(f"{where}: {name} = {text!r} is not a finite number")
    return x


def read_codes(path, corners=None, bits=None):
    """[{corner, edge, f_hz, code, ictl_a, vds_v, g, in_window}] of the table at path. corners
    (names) and bits, when given, are checked: every corner has both edges, and every code lies
    in 0 .. 2^bits - 1."""
    if not os.path.isfile(path):
        raise CodeError(f"no code table {path}")
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except UnicodeDecodeError as e:
        raise CodeError(f"{path}: not text: {e}")
    body = [(n, x) for n, x in enumerate(lines, 1) if x.strip() and not x.startswith("#")]
    if not body:
        raise CodeError(f"{path}: no header line")
    n0, head = body[0]
    if tuple(head.split("\t")) != COLUMNS:
        raise CodeError(f"{path}:{n0}: header {head!r}, want the columns {', '.join(COLUMNS)}")
    rows, seen = [], set()
    for n, line in body[1:]:
        where = f"{path}:{n}"
        cells = line.split("\t")
        if len(cells) != len(COLUMNS):
            raise CodeError(f"{where}: {len(cells)} columns, want {len(COLUMNS)}")
        r = dict(zip(COLUMNS, cells))
        if r["edge"] not in EDGES:
            raise CodeError(f"{where}: edge {r['edge']!r} is not fc_lo or fc_hi")
        if (r["corner"], r["edge"]) in seen:
            raise CodeError(f"{where}: {r['corner']} {r['edge']} twice")
        seen.add((r["corner"], r["edge"]))
        if not r["code"].isdigit():
            raise CodeError(f"{where}: code {r['code']!r} is not a whole number >= 0")
        code = int(r["code"])
        if bits is not None and code >= 2 ** bits:
            raise CodeError(f"{where}: code {code} is outside the banks of {bits} bits (0 .. {2 ** bits - 1})")
        if r["in_window"] not in ("yes", "no"):
            raise CodeError(f"{where}: in_window {r['in_window']!r} is not yes or no")
        out = {"corner": r["corner"], "edge": r["edge"], "f_hz": _number(r["f_hz"], where, "f_hz"), "code": code,
               "ictl_a": _number(r["ictl_ua"], where, "ictl_ua") * 1e-6,
               "vds_v": _number(r["vds_mv"], where, "vds_mv") * 1e-3, "g": _number(r["g"], where, "g"),
               "in_window": r["in_window"] == "yes"}
        if not (out["f_hz"] > 0 and out["ictl_a"] > 0 and out["vds_v"] > 0):
            raise CodeError(f"{where}: f_hz, ictl_ua and vds_mv must be positive")
        rows.append(out)
    if not rows:
        raise CodeError(f"{path}: no rows")
    if corners is not None:
        for c in corners:
            for e in EDGES:
                if (c, e) not in seen:
                    raise CodeError(f"{path}: no row for {c} {e}")
        extra = {c for c, _ in seen} - set(corners)
        if extra:
            raise CodeError(f"{path}: corners not of the specification: {', '.join(sorted(extra))}")
    return rows
