# kavsize

kavsize is a Python sizing tool for tunable gm-C filters of trioded transconductors on IHP SG13G2
3.3 V CMOS (sg13_hv_nmos, sg13_hv_pmos, cap_cmim). It is proved on `lpf`: a fully differential
biquad low-pass (Q 0.707) after a resistive-bridge sensor front end, tunable from 300 kHz to
1.5 MHz. The plan is the project's architecture document; its known traps are the design review,
and docs/review.md says which test or run covers each finding.

Built so far: the transconductor unit cell `gm_unit` (xschem schematic, Magic layout generator, gm
bench) and its sign-off; the sizing file reader and the gm second opinion. Not built yet: the
commands char, size, bench and check, and the lpf block itself (signoff/pending lists each part).

## Set-up and use, on a fresh machine

    make          # netlists (xschem), layouts (Magic), then `signoff run signoff/lpf.toml`, whole
    make test     # unit tests, then all of the above and the gm second opinion

`.ci/run` installs what these use (apt: make, python3-venv; pip: this package with pytest, in
build/venv) and calls `make test`; it works with an empty HOME.

Tools the project needs, found on PATH: xschem, magic, ngspice, python3, and **signoff**, the
sign-off command of this workplace; and the IHP SG13G2 kit under $PDK_ROOT.

## Sign-off

`signoff run signoff/lpf.toml` judges the built views: DRC, LVS and extraction of every cell, and
every row of the specification (signoff/lpf.limits.toml, the locked copy, unchanged) after
extraction at five corners and over mismatch. Its last line is the verdict: **only SIGNOFF PASS
is signed off.** SIGNOFF OPEN means that everything that failed stands in signoff/pending, the
list of open items that CI prints; no release is cut while it holds a row.

## Layout of the repository

| path | what |
| --- | --- |
| sizing/lpf_bridge.param | sizes and currents (a hand start point until `kavsize size` exists) |
| xschem/ | schematics and symbols (gm_unit), xschemrc that reads the sizing |
| layout/ | Magic Tcl generators that read the same sizing |
| benches/ | ngspice decks that signoff runs (gm.spice) |
| signoff/ | lpf.toml (configuration), lpf.limits.toml (locked specification), pending |
| kavsize/ | the Python package |
| tests/ | unit tests; tests/cases holds the inputs the project writes |
| docs/ | review table, CI budget |
