# CI budget

CI runs `.ci/run` on a clean clone with 2 cores; its limit is 60 minutes, aimed at 30
(architecture, section 7). Each step is given as seconds a run, measured on this machine
(8 cores, 2026-12-23, issue 2), times its count in one CI run.

## The supply as drawn (issue 23)

- The whole `.ci/run` on a clean clone of 36be14f (empty HOME, `taskset -c 0,1`, 2026-12-24) took
  22 min 0 s (1,320 s real, 2,254 s user). `make size` took about 176 s of it (the char tables
  written at 10:58:09, the sizing at 11:01:09, charcheck and modelcheck between): its eight runs
  34 to 47 s each, two at a time, so it sits just under the 3 minutes of issue 22. The sign-off
  run's spec group took 794 s (620 s in issue 16's record), DRC 82 s, LVS and PEX 4 s each; the
  unit tests 945 in 111 s.
- `make size` limited to 2 cores (`taskset -c 0,1`) in a working tree: 2 min 11 s (131 s real,
  241 s user), its eight runs 24 to 39 s each against 16 to 22 s in issue 22. The model now
  counts the drawn parts of each node (drain tables, the CMFB's sense gate, the banks switched
  off) and searches one more variable (m1_nf), so each run takes about 1.5 times as long; it stays
  under the 3 minutes of issue 22.
- `make sizespeed` on 2 cores (`taskset -c 6,7`, other runs on the machine): 82 s; 0.86 s a point
  alone, 0.086 s together, ratio 10.0, every figure equal within 1e-9.
- The core_ac bench reads the core's currents after a 1 us transient and reruns the AC analysis
  with a probe on each node pair, four operating points a band edge instead of one: ngspice
  alone takes 29 to 96 s a corner against 7.5 to 22 s (the hot corners and ss_cold need optran).
  The whole `signoff run signoff/lpf.toml` took 3 min 5 s on 8 cores (`-j 8`).
- `make char` with the drain columns: 22 s on 8 cores against 19 s.

## M1's own lag (issue 24, first part)

- `make lagcheck` (five ngspice AC runs of M1 alone, one a corner, one after the other): 0.9 s
  on 8 cores in a working tree (2026-12-24).

## kavsize size by population (issue 22)

- The whole `.ci/run` on a clean clone of 3f375cb (empty HOME, `taskset -c 0,1`, 2026-12-24) took
  14 min 26 s (866 s), against 26 min 33 s for issue 16's. `make size` took about 80 s of it (the
  char tables written at 06:45:42, the sizing at 06:47:04, with charcheck and modelcheck between,
  about 5 s); its eight runs took 16 to 22 s each, two at a time, against 186 to 400 s in issue 14's
  record and 124 to 247 s in issue 15's. `make sizespeed` about 47 s, the sign-off run's spec group
  585 s, the unit tests 831 in 54 s.
- `make size` alone in a working tree, `taskset -c 0,1`: 64 s (1 min 4 s real, 2 min 2 s user).
- One generation of 60 members at once (five corners, the optimiser's 30 search steps, the
  dynamic range), 0.35 s on one core of this machine (5.8 ms a member, the mean of three
  population_score calls on 60 seeded points); the same point one at a time before issue 22,
  0.081 s (the mean of five point_score calls at the sizing of 2026-12-23 on the tree before the
  change).
- `python3 benchmarks/size_speed.py` (21 points under each of two run keys, one process, 8-core
  machine, 2026-12-24): 0.458 s a point alone, 0.086 s together, ratio 5.3, every figure equal
  within 1e-9. A point alone is a population of one on the same code: it tunes every code of the
  range at once, where the point-at-a-time evaluation before issue 22 stopped at the first code
  inside the window, so alone it is about three times slower than that evaluation was.

| step | command | seconds a run | count in CI | seconds in CI |
| --- | --- | --- | --- | --- |
| netlists of both unit cells | `make netlist` (xschem, one after the other) | 0.28 | 1 | 0.3 |
| layouts of both unit cells | `make gds` (one Magic generator, two wrappers) | 0.84 (matched) and 0.55 (fast) | 1 | 1.4 |
| the drawn cells against the sizing | `make drawn` (kavsize drawn, Magic extraction of each GDS) | 2.8 (matched, 106 devices) and 0.5 (fast, 28) in the clean-clone .ci/run | 1 | 3.3 |
| DRC of both unit cells | `signoff run signoff/lpf.toml --only drc` | 8.7 (41 on 2 cores in the clean-clone .ci/run) | 1 | 41 |
| LVS of both unit cells | `signoff run signoff/lpf.toml --only lvs` | 4.0 (3.9 on 2 cores) | 1 | 4 |
| PEX of both unit cells | `signoff run signoff/lpf.toml --only pex` | 3.6 (3.7 on 2 cores) | 1 | 4 |
| the gm bench of both cells (schematic, tt) | `signoff sim signoff/lpf.toml gm --schematic --corner tt --samples 0` | 15.9 | 5 corners in the whole run, extracted | see the spec group below |
| the offset bench of both cells (extracted) | `signoff run` rows with samples | one run a sample | 40 samples | see the spec group below |
| the spec group of the whole run (gm bench at 5 corners, offset bench at 40 samples, both on the extracted cells) | `signoff run signoff/lpf.toml` | 61 on 8 cores | 1 | 230 on 2 cores |
| gm second opinion | `make gmcheck` (both cells) | under 1 | 1 | 1 |
| unit tests | `make unit` (834 tests, ngspice test decks among them, issue 22; the three kavsize size runs on the stand-in tables take about 10 s) | 54 for 831 of them in the clean-clone .ci/run of 3f375cb on 2 cores | 1 | 54 |
| device tables | `make char` (kavsize char: 3 tables runs, 6 Pelgrom runs, side by side) | 64.9 on 2 cores (taskset) | 1 | 65 |
| their second opinions | `make charcheck` | 1.4 | 1 | 1.4 |
| the model on the tables | `make modelcheck` (pytest tests/tables, issue 4) | 2.3 | 1 | 2.3 |
| the sizing | `make size` (kavsize size: 8 (N, M, B) runs of differential evolution, each generation of 60 members evaluated at once, 1,862 to 2,039 members each, then the written point predicted; issue 22) | about 80 in the clean-clone .ci/run on 2 cores (runs of 16 to 22 s, two at a time); 64 s limited to 2 cores (`taskset -c 0,1`) in a working tree; 1,090 before issue 22 | 1 | about 80 |
| the population check | `make sizespeed` (benchmarks/size_speed.py: 42 points each alone and together, two search-step settings, issue 22) | about 47 (0.48 s a point alone, 0.077 s together, clean-clone .ci/run) | 1 | about 47 |
| kavsize predict with the gm bench on the schematic and the offset samples | `make predict` (one `signoff sim` gm run of both cells at tt, about 16 s; `kavsize predict` with its gm and offset comparisons, about 6 s) | 21.3 on 8 cores | 1 | about 25 |

The whole `signoff run signoff/lpf.toml` took 74 s limited to 2 cores (`taskset -c 0,1`), on
2026-12-23 with the gm bench as committed (regulator AC sweep included). The whole `.ci/run` on a
clean clone with an empty HOME took 35 s on 8 cores, installs included (issue 2); with kavsize
char and charcheck (issue 3) it took 136 s limited to 2 cores (`taskset -c 0,1`), on 2026-12-23;
with modelcheck and predict (issue 4, at 8b832ea) 170 s limited to 2 cores, on 2026-12-23.
With kavsize size (issue 5, at cca2efd) the whole .ci/run on a clean clone took 10 min 54 s
limited to 2 cores (`taskset -c 0,1`, empty HOME), on 2026-12-23; kavsize size is its largest
step: see "kavsize size (issue 5)" below.

## The common-mode core (issue 16)

- The whole `signoff run signoff/lpf.toml` with the three core benches took 3 min 0 s real on 8
  cores (2026-12-24): the spec group 179 s against 61 s before them. Their counts, each once a
  corner (5 runs a bench, no samples): cmloop, two band edges of four AC runs (20 points a
  decade, 100 Hz to 1 GHz), each with its operating point; railstart, two band edges of two
  150 us transients (50 ns print step); core_ac, two AC runs (40 points a decade, 1 kHz to
  20 MHz). An operating point that gmin and source stepping miss takes a 100 us transient
  (optran), which is most of cmloop's time at the hot corners: 70 s at ss_hot (plain ngspice on
  the sign-off deck, one core).
- The whole `.ci/run` on a clean clone of fac153a (empty HOME, `taskset -c 0,1`, 2026-12-24) took
  26 min 33 s (1,593 s), under the 30-minute aim. Its sign-off run's spec group took 620 s on the
  two cores (about 280 s before the core benches); DRC 46 s, LVS and PEX 3 s each.
- `make predict` with the core comparison: 16.9 s on 8 cores.
- Unit tests: 808 passed and 1 expected miss in 80 s on 8 cores (tests/test_core_decks.py runs the
  three benches on ideal stand-ins in about 3 s).

## The unit cells (issue 15)

- The whole `.ci/run` on a clean clone of db3a728 (empty HOME, no PYTHON_EXE, `taskset -c 0,1`,
  2026-12-23) took 21 min 7 s (1,267 s). kavsize size's eight runs took 124 to 247 s each,
  1,457 s in all, two at a time; the whole sign-off run about 280 s (DRC 41 s, LVS 4 s, PEX 4 s,
  the spec group 230 s); the unit tests 739 in 63 s.
- The spec group is the longest step of the sign-off run. Its counts: the gm bench once a corner
  (seven vtune points of AC runs, then a transient of 1.5 us at 0.5 ns), and the offset bench
  once a sample (three operating points, each with a 1 kHz AC point), 40 samples at tt.

## kavsize size on the V2-damped biquad (issue 14)

- The whole `.ci/run` on a clean clone of 57a04ab (empty HOME, `taskset -c 0,1`, 2026-12-23) took
  23 min 13 s (1,393 s), under the 30-minute aim; kavsize size is its largest step.
- `make size` there: eight (N, M, B) runs (N 1, 2; M 1, 2; B 3, 4), two at a time, of 186 to 400
  s each, 2,178 s in all, so about 18 minutes on the two cores. Most B = 4 runs are the longer
  ones, since sixteen codes can be tuned at each corner and band edge. One model evaluation takes about
  60 to 80 ms on one core (the fastest-code rule stops at the first code inside the window).
- `make sizing` with SIZE_JOBS=8 on 8 cores: 4 min 8 s real (2026-12-23, the committed sizing).
- The count that sets the time: SETUP.popsize x variables x (SETUP.maxiter + 1) members a run
  (1,860), times 8 runs; each run printed 1,891 to 2,776 evaluations, and a run whose points stay
  infeasible on the design margins takes more (3,661 in the pmos_inputs attempt of the study).
- Unit tests: 597 in 39 s in that run (602 since, with the Monte Carlo abort cases).

## The offset study's second round (issue 14): not in CI

On 8 cores beside other jobs, 2026-12-23: `python -m studies.round2 run -j 4` (eight runs an
attempt) 1,889 s for the first four attempts; `--only combined -j 8` 200 s; `python -m
studies.round2_mc -j 4` 136 s (200 samples at each band edge, 67 netlists of 300 devices an edge); the first round's `python -m studies.offset_mc -j 6` 488 s with
300 devices a netlist; the report `python -m studies.offset_study --from-json` 3.5 s.

## kavsize size (issue 5)

- `kavsize size spec/lpf_bridge.yaml -j 6` of 2026-12-23: 3 min 16 s real, user 14 min 35 s, on
  8 cores with another 3-core job beside it. One model evaluation (five corners, both band edges
  tuned in each of four ranges, bisections of 30 steps) takes 35 to 55 ms; a (N, M) run of 30
  generations of 60 members, 1,862 to 3,661 evaluations (the evolution stops early when its
  members agree), 93 to 194 s.
- The count that sets the time: SETUP.popsize x variables x (SETUP.maxiter + 1) evaluations at
  most an (N, M), times 6 (N, M).

## kavsize char (issue 3)

- `make char` (`kavsize char --dev sg13_hv_nmos,sg13_hv_pmos --corners tt,ss,ff`; -j is the 2 cores it is given) took
  64.9 s limited to 2 cores (`taskset -c 0,1`), on 2026-12-23: within the 3-minute goal. One
  Pelgrom run (one device, 6 geometries x 400 pairs, two operating points) takes 19.2 s alone on
  one core; one tables run (both devices, 3 temperatures x 6 lengths, gm/ID and triode grids)
  1.8 s.
- With both devices' pairs in one Pelgrom run a corner (9,600 devices, about 35 s a run), the
  same `make char` took 101.6 s on 2 cores: three long runs do not share two cores evenly. One
  device a run (about 19 s each on one core, measured alone on 2026-12-23) gives six, and 64.9 s.
- `python3 benchmarks/char_speed.py` (tt, both devices, on one core, 2026-12-23): batch (one
  ngspice process) 2.64 s; one process a sweep (36 processes) 5.14 s; ratio 1.95. The two gave
  the same numbers (largest difference 0).

## The offset study (issue 9): not in CI

- `python -m studies.offset_study -j 7` (289 structures, the model over the tables, each sized
  to the band at five corners, THD at tt): 85 s on 8 cores (user 9 min 39 s), 2026-12-23, with
  the tables read once a candidate; 55 s (user 6 min 16 s) with them read once a worker process,
  the same sweep.json.
  `--from-json` (the report alone): under 10 s.
- `python -m studies.offset_mc` (200 samples a point, netlists of at most 600 devices, gmin
  stepping), 2026-12-23: today's unit 33 s at tt (-j 4, 20 netlists of 10 instances), about 3 min
  at ff_cold (-j 3 to 4); the PMOS-input unit 11 s and 12 s (-j 6); the two-path unit 192 s at
  ff_cold (-j 6, 34 netlists of 6 instances) and about 3 min at tt; the range-bank attempt 125 s
  for both corners (-j 7). Source stepping alone took 100 s for 20 of today's units at ff_cold
  against 36 s with gmin stepping.
- `make study` runs both with STUDY_JOBS (default 2); at 2 cores the whole run is estimated at
  25 to 30 minutes from the figures above (not run at 2 cores).
