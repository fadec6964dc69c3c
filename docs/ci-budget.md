# CI budget

CI runs `.ci/run` on a clean clone with 2 cores; its limit is 60 minutes, aimed at 30
(architecture, section 7). Each step is given as seconds a run, measured on this machine
(8 cores, 2026-12-23, issue 2), times its count in one CI run.

| step | command | seconds a run | count in CI | seconds in CI |
| --- | --- | --- | --- | --- |
| netlist of gm_unit | `make netlist` (xschem) | 0.07 | 1 | 0.1 |
| layout of gm_unit | `make gds` (Magic generator) | 0.5 | 1 | 0.5 |
| DRC of gm_unit | `signoff run signoff/lpf.toml --only drc` | 6.9 (12 on 2 cores) | 1 | 12 |
| LVS of gm_unit | `signoff run signoff/lpf.toml --only lvs` | 1.2 | 1 | 1.2 |
| PEX of gm_unit | `signoff run signoff/lpf.toml --only pex` | 1.0 | 1 | 1.0 |
| one gm bench run (extracted, tt) | `signoff sim signoff/lpf.toml gm --corner tt --samples 0` | 3.9 | 45 (5 corners, 40 samples), two at a time | about 70 on 2 cores |
| gm second opinion | `make gmcheck` | under 1 | 1 | 1 |
| unit tests | `make unit` (6 ngspice runs among them) | 0.9 | 1 | 1 |

The whole `signoff run signoff/lpf.toml` took 74 s limited to 2 cores (`taskset -c 0,1`), on
2026-12-23 with the gm bench as committed (regulator AC sweep included). The whole `.ci/run` on a
clean clone with an empty HOME took 35 s on 8 cores, installs included.
