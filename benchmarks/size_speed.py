"""Speed of kavsize size's evaluation: one member at a time against the population at once.

    python3 benchmarks/size_speed.py [--tables build/char] [--points 20] [--seed 11]

For each run key, the committed sizing's point and --points seeded points inside the unit cube
are evaluated twice by kavsize.size.population_score: each alone (a population of one) and all
together (one population), with the optimiser's search steps and then with the written point's
(the biquad's THD by integration). Every objective, design margin, row violation, worst corner,
point and reported value, and the worst supply, must agree within 1e-9 relative (the words
exactly). Prints the seconds a point of both and their ratio; exits 1 on any difference, 2 on a
missing or garbled input.
"""
import argparse
import json
import math
import os
import sys
import time

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from kavsize import char  # noqa: E402
from kavsize import size as sz  # noqa: E402
from kavsize.corners import expand, read_corners  # noqa: E402
from kavsize.noise import lpf_noise  # noqa: E402
from kavsize.spec import read_spec  # noqa: E402
from kavsize.tables import Tables, TableError  # noqa: E402

RELATIVE = 1e-9
KEYS = ((1, 1, 4), (2, 2, 3))


def say(line):
    print(line, flush=True)


def close(a, b):
    """a and b equal within RELATIVE (None and words exactly)."""
    if a is None or b is None or isinstance(a, str) or isinstance(b, str):
        return a == b
    if math.isnan(a) or math.isnan(b):
        return math.isnan(a) and math.isnan(b)
    return abs(a - b) <= RELATIVE * max(abs(a), abs(b), 1e-300)


def differences(alone, together):
    """Lines naming each figure of one member that differs between the two evaluations."""
    out = []
    (sa, va, pa), (sb, vb, pb) = alone, together
    for name, x, y in zip(("objective", "worst", "hard_worst"), sa, sb):
        if not close(x, y):
            out.append(f"{name} {x!r} against {y!r}")
    if not close(pa, pb):
        out.append(f"worst supply {pa!r} against {pb!r}")
    if set(va) != set(vb):
        out.append(f"constraints {sorted(va)} against {sorted(vb)}")
    for name in sorted(set(va) & set(vb)):
        for what, x, y in zip(("violation", "corner", "point", "value"), va[name], vb[name]):
            if not close(x, y):
                out.append(f"{name} {what} {x!r} against {y!r}")
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--tables", default=os.path.join(ROOT, "build", "char"))
    ap.add_argument("--points", type=int, default=20)
    ap.add_argument("--seed", type=int, default=11)
    a = ap.parse_args()
    if a.points < 1:
        say("size_speed: FAIL: --points must be at least 1")
        return 2
    limits = os.path.join(ROOT, "signoff", "lpf.limits.toml")
    spec_path = os.path.join(ROOT, "spec", "lpf_bridge.yaml")
    try:
        spec = read_spec(spec_path)
        lim = sz.row_limits(spec, limits)
        corners = {c.name: c for c in expand(read_corners(limits), "all")}
        tables = Tables(a.tables, kit=char.kit_version())
        for c in corners.values():
            for dev in (sz.NMOS, sz.PMOS):
                tables.grid("triode", dev, c.process)
                tables.grid("gmid", dev, c.process)
                tables.pelgrom(dev, c.process)
        with open(os.path.join(ROOT, "sizing", "lpf_bridge.json")) as fh:
            committed = json.load(fh)
        chosen = next(r for r in committed["runs"] if (r["n"], r["m"], r["bits"]) == tuple(committed["chosen"].values()))
        start = sz.pack(sz.SETUP, chosen["sizes"])
    except (OSError, ValueError, KeyError, StopIteration, TableError, char.CharError) as e:
        say(f"size_speed: FAIL: {type(e).__name__}: {e}")
        return 2
    rng = np.random.default_rng(a.seed)
    cube = np.vstack([np.clip(start, 0.0, 1.0), rng.random((a.points, len(sz.SETUP.variables)))])
    say(f"size_speed: {len(cube)} points (the committed sizing's and {a.points} seeded, seed {a.seed}) "
        f"a run key, keys {', '.join(map(str, KEYS))}")

    bad = 0
    seconds = {"alone": 0.0, "together": 0.0}
    count = 0
    for steps, full, label in ((sz.LOOP_STEPS, False, "the optimiser's"), (sz.SEARCH_STEPS, True, "the written point's")):
        for key in KEYS:
            sizes = sz.members(sz.SETUP, cube)
            t0 = time.monotonic()
            alone = []
            for i in range(len(cube)):
                one = {k: x[[i]] for k, x in sizes.items()}
                alone += sz.population_score(sz.SETUP, spec, tables, corners, lim, key, one, lpf_noise, full, steps)
            t1 = time.monotonic()
            together = sz.population_score(sz.SETUP, spec, tables, corners, lim, key, sizes, lpf_noise, full, steps)
            t2 = time.monotonic()
            seconds["alone"] += t1 - t0
            seconds["together"] += t2 - t1
            count += len(cube)
            for i, (x, y) in enumerate(zip(alone, together)):
                for line in differences(x, y):
                    bad += 1
                    say(f"size_speed: DIFF key {key} point {i} ({label} evaluation): {line}")
            say(f"size_speed: key {key}, {label} evaluation: {(t1 - t0) / len(cube):.4f} s a point alone, "
                f"{(t2 - t1) / len(cube):.4f} s a point together, {len(cube)} points compared")
    ratio = seconds["alone"] / seconds["together"]
    say(f"size_speed: {seconds['alone'] / count:.4f} s a point alone, {seconds['together'] / count:.4f} s a point "
        f"together, ratio {ratio:.1f}")
    if bad:
        say(f"size_speed: FAIL: {bad} figures differ")
        return 1
    say("size_speed: every figure agrees within 1e-9 relative")
    return 0


if __name__ == "__main__":
    sys.exit(main())
