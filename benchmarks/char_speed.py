"""Speed of the tables run of kavsize char (a benchmark, not a timed test; not run in CI).

    python3 benchmarks/char_speed.py [--corner tt] [--run-dir build/run/char_speed]

Runs the gm/ID and triode grid of one model corner, both devices, twice, one run after the other
on one core:
  batch:  as kavsize char does it: one ngspice process, the corner library loaded once, the
          temperature and L swept inside with option temp and alterparam/reset;
  single: one ngspice process for each (temperature, L, table) sweep, each loading the library
          (kavsize.char.single_sweep_deck), 2 x len(TEMPS_C) x len(L_UM) processes.
Prints the seconds of each, their ratio, and the largest difference between the two data sets
(the same numbers are expected).
"""
import argparse
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from kavsize import char  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=char.CORNERS)
    ap.add_argument("--run-dir", default="build/run/char_speed")
    a = ap.parse_args()
    devices = char.DEVICES
    batch = os.path.join(a.run_dir, "batch")
    env = char.run_folder(batch)
    t0 = time.monotonic()
    char.run_ngspice(batch, char.tables_deck(a.corner, devices), env)
    t_batch = time.monotonic() - t0

    n_runs = 0
    t_single = 0.0
    cols = ["v(g)", "v(d)"] + char._dev_vectors(devices)
    worst = 0.0
    for kind in ("gmid", "triode"):
        n = (len(char.grid(char.GMID_VGS)) * len(char.grid(char.GMID_VDS)) if kind == "gmid"
             else len(char.grid(char.TRIODE_VDS)) * len(char.grid(char.TRIODE_VGS)))
        for ti in range(len(char.TEMPS_C)):
            for li in range(len(char.L_UM)):
                one = os.path.join(a.run_dir, f"single_{kind}_t{ti}_l{li}")
                env = char.run_folder(one)
                t0 = time.monotonic()
                char.run_ngspice(one, char.single_sweep_deck(a.corner, devices, kind, ti, li), env)
                t_single += time.monotonic() - t0
                n_runs += 1
                name = f"{kind}_t{ti}_l{li}.txt"
                x = char.read_wrdata(os.path.join(batch, name), n, cols)
                y = char.read_wrdata(os.path.join(one, name), n, cols)
                for c in cols:
                    scale = max(float(np.max(np.abs(y[c]))), 1e-30)
                    worst = max(worst, float(np.max(np.abs(x[c] - y[c]))) / scale)
    print(f"char_speed: corner {a.corner}, {len(devices)} devices, {len(char.TEMPS_C)} temperatures, "
          f"{len(char.L_UM)} lengths, gm/ID and triode grids")
    print(f"char_speed: batch (1 ngspice process): {t_batch:.2f} s")
    print(f"char_speed: single ({n_runs} ngspice processes, one a sweep): {t_single:.2f} s")
    print(f"char_speed: ratio single/batch = {t_single / t_batch:.2f}")
    print(f"char_speed: largest difference of the data, relative to each column's largest value: {worst:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
