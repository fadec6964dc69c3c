# kavsize

kavsize is a Python sizing tool for tunable gm-C filters of trioded transconductors on IHP SG13G2
3.3 V CMOS (sg13_hv_nmos, sg13_hv_pmos, cap_cmim). It is proved on `lpf`: a fully differential
biquad low-pass (Q 0.707) after a resistive-bridge sensor front end, tunable from 300 kHz to
1.5 MHz. The plan is the project's architecture document; its known traps are the design review,
and the review table says which test or run covers each finding.

Built so far: the two transconductor unit cells, `gm_unit_matched` (gm1 and gm2, with the two-path
regulator) and `gm_unit_fast` (gm3 and gm4, with the folded regulator alone), each an xschem
schematic and a layout from one Magic generator, with their gm and offset benches and their
sign-off; the biquad's common-mode core `lpf_core` in schematic (the four unit arrays, both load
pairs, both CMFBs, the vcm_int reference and the cap banks) with its loop probe, rail-start and AC
benches; `kavsize char`, the device tables that every sizing stands on; the spec file, the corners
of the specification and the sizing model with `kavsize predict`; `kavsize size`, the optimiser
that writes the committed sizing, its arrays and its range code table; the offset study in two
rounds; the sizing file reader, the gm second opinion, the second opinion on M1's own lag
(`kavsize lagcheck`) and the check that the drawn cells equal the sizing (`kavsize drawn`). Not built yet: the commands bench and check, the bias cell, the tuning
replica, the core's layout (loads, CMFBs and the cap array) and the lpf block itself
(signoff/pending lists each part).

## Set-up and use, on a fresh machine

    make          # device tables (kavsize char) and their second opinions (kavsize charcheck),
                  # the model's checks on the tables (make modelcheck), kavsize size and its
                  # population check (make sizespeed), netlists (xschem),
                  # layouts (Magic) and the drawn check (kavsize drawn), `signoff run
                  # signoff/lpf.toml` whole, the gm second
                  # opinion, the M1-lag second opinion (make lagcheck), then
                  # kavsize predict on the committed sizing (make predict)
    make char     # the device tables alone
    make test     # unit tests, then all of the above

`.ci/run` installs what these use (apt: make, python3-venv; pip: this package with numpy,
matplotlib, pyyaml and pytest, in build/venv) and calls `make test`; it works with an empty HOME.

## M1's own lag: kavsize lagcheck

    kavsize lagcheck [--param sizing/lpf_bridge.param] [--corners all] [--out build/kavsize/lagcheck.md]

The model gives each transconductor a lag of w Cgd/gm (Model.m1_lag: M1's gate-drain capacitance,
half the triode gate, passes the input's current into the held X and on to the output; design
review W2). The check runs ngspice AC on M1 alone as the unit draws it, its drain held at each
corner's tuned VDS of fc_hi, and holds the phase of its drain current at fc_hi against the model's
lag within 20%; a failed run or a missing figure fails. On the sizing of 2026-12-24 (issue 23) the
model's lag is 3.77 to 5.02 deg at 1.5 MHz and the runs read 0.913 to 0.954 of it (`make lagcheck`
of 2026-12-24). The regulator's own lag is not in this deck.

## Device tables: kavsize char

    kavsize char --dev sg13_hv_nmos,sg13_hv_pmos --corners tt,ss,ff [-j N] [--seed 7]

One batch ngspice process a model corner for the tables (the corner library loaded once; -40, 27
and 125 C and six channel lengths swept inside with option temp and alterparam/reset) and one for
the Pelgrom pairs (the corner's mismatch library, a fixed seed), each in a run folder of its own
under build/run/char/, one thread each, side by side up to -j (default: the cores). Process names
only (tt, ss, ff, sf, fs). Written to build/char/ only when every run has passed, each file under a
temporary name first; each file's header holds the command, kit version, ngspice version, seed,
date and grid:

| file | what |
| --- | --- |
| gmid_DEVICE_CORNER.tsv | ID, gm, gds, gm/ID, ID/W, cgg against VGS 0 to 3.3 V, at VDS 0.1 to 3.3 V, six L, three temperatures (W 5 um) |
| triode_DEVICE_CORNER.tsv | ID, gm, gds, cgg, cdd against VDS 0 to 1 V, at VGS 0.6 to 3.3 V, six L, three temperatures |
| pelgrom_DEVICE_CORNER.tsv | sigma of dVT and dbeta/beta of 400 pairs of each of six geometries |
| summary.md | the Pelgrom fits (A_VT, A_beta, the dW and dL edge terms) against the kit's parameters |
| plots/*.png | gm/ID curves, triode gm against VDS, the Pelgrom fit beside the kit's line |

kavsize/tables.py looks a figure up at (device, corner, temperature, L, VGS, VDS), linear in each
axis (in 1/L for the length); a point outside the grid is an error. `kavsize charcheck` holds the
tables against the kit's mismatch parameters and against hand figures (`make charcheck`).
benchmarks/char_speed.py compares the batch run with one ngspice process a sweep.

Tools the project needs, found on PATH: xschem, magic, ngspice, python3, and **signoff**, the
sign-off command of this workplace; the IHP SG13G2 kit under $PDK_ROOT; and a Python with the
klayout module for the layout generators' GDS check (PYTHON_EXE as the machine sets it, else the
first python3 on PATH that imports klayout.db; `make gds` and `.ci/run` stop when there is none).

## The sizing model: kavsize predict

    kavsize predict sizing/lpf_bridge.param [--counts sizing/lpf_bridge.counts.yaml]
        [--spec spec/lpf_bridge.yaml] [--limits signoff/lpf.limits.toml] [--tables build/char]
        [--corners all] [--gm-log LABEL=PATH ...] [--offset-runs LABEL=DIR ...]
        [--core-runs LABEL=DIR ...] [--out build/size]
    make predict  # the committed sizing, with the gm bench at tt on the schematic and extracted,
                  # the offset bench's 40 Monte Carlo samples and the core_ac runs of the
                  # sign-off run

| input | what |
| --- | --- |
| spec/lpf_bridge.yaml | use of the block: band, Q, output load, swing, vcm, offset, THD, supply current, vdd; units explicit (kavsize/spec.py stops on a missing field, a wrong unit, fc_lo >= fc_hi or a swing past the supply) |
| signoff/lpf.limits.toml | the [[corner]] table (kavsize/corners.py: process, vdd, temp, cap factor bcs 0.9, wcs 1.1; a process name expands to its corners) and the binding [[spec]] rows |
| sizing/lpf_bridge.param | sizes and currents (written by kavsize size): the unit cells' devices, the gm bench points vtune_lo and vtune_hi, the cap_cmim unit, the control ends ictl_min and ictl_max, M1's finger count m1_nf (the replica's dummy is one of those fingers), the common-mode core's counts and ratios, and the stated estimates of the parts not designed yet (replica amplifier, wiring, regulator floor) |
| sizing/lpf_bridge.counts.yaml | counts: unit cells a transconductor, cap units on V1 and on V2 (design review R6), and the structure: the damping, the input device, V1's common mode, the regulators and their sharing by role, the range code's bits and rule, the VDS window (kavsize/structure.py) |
| build/char | the device tables (make char); missing or made with another kit: stops with the command that makes them |

kavsize/equations.py holds the equations as code, each with its thesis equation (triode gm 3.1,
the saturated short-channel limit 2.1, first-order corner 3.6, the biquad 2.10 and 2.11).
kavsize/model.py evaluates them at each corner over the tables, for the topology the structure
names: damped on V2 (architecture, section 2: gm1 drives V1, gm2 feeds V2 back into V1, gm3 drives
V2, gm4 damps V2, so H(0) = gm1/gm2 and Q = sqrt(C2/C1)), or damped on V1 as the offset study's
first round sized it. It gives fc at the control ends and the code and control that tune to
300 kHz and 1.5 MHz (C1: gm3's gates, the drains of V1's load devices and of gm1's and gm2's M2 as
lpf_core draws them, CMFB1's sense gate, the banks switched off behind their open switches, wiring;
C2: the gates of gm2 and gm4, the output load, V2's load and M2 drains, CMFB2's sense gate, the
banks switched off, wiring; each drain is the table's intrinsic cdd, the junction of its drawn
diffusion and the gate-drain overlap, Tables.drain_cap), VDS and its margins there, the
gm and offset of each unit cell alone at the gm bench's points, the offset term by term and by source with each term's area and
the X-node pole (gm1, gm2 and V1's loads with weight 1, gm3, gm4 and V2's loads through 1/(gm r)
of V1), the regulators' closed-loop bandwidth by role, the THD of one transconductor and of the
biquad, the noise, the supply current by branch as drawn (the core's branches, regulators, ifix
diode, CMFB tail diode and both CMFBs' tails, the vcm_int divider from vcm; the replica as one
finger of M1 out of m1_nf with its folded regulator, amplifier and control reference; the bias),
and the fc shift of one dropped C1 and C2 unit. `kavsize predict` writes build/size/predict.json
and predict.md, and prints each binding row's predicted figure and margin at its worst corner. It
exits 1 on a missing, garbled or stale input, when a gm bench log given by --gm-log is out of 20%
of either unit cell's gm prediction at 50, 100, 200 and 400 mV and at vtune_lo and vtune_hi, and
when the offset 3 sigma of the samples in DIR (tt_sample_N/run.log of the offset bench) is out of
20% of a cell's prediction at 50 mV, vtune_lo or vtune_hi, and when a core_ac run in DIR
(CORNER/run.log) is out of 20% of the model's fc, Q, gain or vcm current, or out of 10% of its
core supply (the parts drawn in lpf_core, the replica and bias subtracted by name) or of its V1
and V2 node totals as the bench reads them, at that corner's code table points; a predicted miss
of a row is printed, not an error.
`make modelcheck` holds the model on the real tables against measured figures (tests/tables).

## The sizing: kavsize size

    kavsize size spec/lpf_bridge.yaml [--limits signoff/lpf.limits.toml] [--tables build/char]
        [--corners all] [--out build/size] [-j N] [--accept-miss ROW ...]
    make size     # into build/size/, accepting only the rows that stand in signoff/pending
    make sizing   # make size, then the files copied to sizing/ (commit them)

kavsize/size.py sizes the second round's structure (kavsize.size.SETUP): damped on V2,
sg13_hv_nmos triode inputs, the two-path regulator on gm1 and gm2 and the folded one on gm3 and
gm4, one regulator a transconductor half, and C1 and C2 as binary-weighted cap_cmim banks of B
bits (cap factor 1 + code, every code usable). N (gm_unit cells a transconductor), M (C2 base
units a side; C1 has 2 M) and B are enumerated; for each (N, M, B) scipy's differential evolution
(seed 7 with N, M and B, 6 members a variable, 30 generations, the setup's start point a member,
a progress line every 5 generations) moves the continuous sizes (M1 W and L, the regulator pair
M3, ireg, the slow pair and islow, the cap unit, the VDS window, V1's common mode). C1 = 2 C2 on
the node totals (trim units always in match the capacitance the banks do not scale), the loads'
widths and the control range follow from the point.

Each generation is evaluated at once (scipy's vectorized mode, so the trials of a generation are
accepted together). The model takes a design whose sizes are arrays, one value a member, and
computes every figure over the members as numpy arrays: the table slices, the fixed-step
bisections (the replica's VDS, each code's tuned VDS, the loads' and the regulators' operating
points), the code rule and the constraints. A design of plain numbers is a population of one on
the same code, so kavsize predict, the offset study and kavsize size cannot drift apart. A member
that the model cannot build or evaluate is taken out and evaluated alone, so its failure marks
only its own figures, as before. benchmarks/size_speed.py holds the two ways equal (below).
Against the model as it stood before issue 22 (one run of 2026-12-24, not in CI), kavsize
predict's figures on the sizing of 2026-12-23 agreed within 3.2e-14 relative, and kavsize size's
objective, constraints and values at that sizing's point and at five seeded points within
1.2e-14 (with the search steps of the written point, the biquad's THD integrated or not). That
run found the one slip of the population code, a worst point without a value keeping the value
of the point it replaced (fixed, tests/test_size.py holds it).

Tuned to a frequency, the code is the fastest one whose tuned VDS lies in the window (its bottom
and top are sizing variables, narrowed at each corner to the VDS of the control range): the
tuned VDS rises with a code's capacitance, so this is the least C and current that keeps VDS
above the window's bottom (design review T1, T2). fc_low is judged at the slowest code and the
lowest control, fc_high at the fastest code and the highest control, and adjacent codes overlap
inside the window. Supply, offset and THD are computed at the points the rule picks.

The tuning and design margins are the evolution's constraint; its objective is the supply
current at its worst corner plus the squared violations of the rows. The constraints, at every
corner of the specification (the Monte Carlo rows at tt, where the specification's samples
are): the tuning range with 5% margin, each band edge tuned inside the window, the codes'
overlap, Q within 10%, offset at both band edges (3 sigma), THD, supply current, DC gain and its
mismatch, dynamic range (kavsize/noise.py; a stretch row), the X-node pole at 10 fc, the headroom
at the window's top, the regulator's floor, and the regulators' loop bandwidth at least 5 fc; that
bandwidth over 10 fc is reported (the review table, F3), and M3 is held at most 8 um for the
loop's peaking (F9). The limits of the rows come from the inputs: offset, THD and supply current
from the spec file, DC gain, its mismatch and dynamic range from the specification's rows. The
point with no design-margin violation and the least worst normalised violation is written
(design review R12), snapped to the layout grid (W, L 0.01 um, currents 0.01 uA, voltages 1 mV):

| file | what |
| --- | --- |
| lpf_bridge.param | sizes and currents, read by the schematics (xschem/xschemrc), the layouts (layout/lib.tcl) and kavsize predict |
| lpf_bridge.counts.yaml | counts and structure, read by kavsize predict |
| lpf_arrays.spice | one transconductor of each role as N unit instances (gm_unit_matched, gm_unit_fast), the C1 and C2 cap_cmim arrays of a node in binary banks (bank 0 always in), one X line a unit (design review R6) |
| lpf_codes.tsv | the range code table: at each corner and band edge, the code, the control, the tuned VDS and G, for the benches to read (kavsize/codes.py reads it back) |
| lpf_bridge.json | every size, count and predicted figure by corner, the code table, the runs of each (N, M, B), the misses |
| lpf_bridge.md | the report: the topology, the code table, each constraint at its worst corner, the misses, the offset budget and the area each term would need, and kavsize predict's tables on the written files (offset by term and by source, supply by branch at every corner and band edge) |

Each predicted miss is printed with its figure. kavsize size exits 1 unless each miss of a
binding row is accepted by name (--accept-miss ROW); a stretch row's miss is printed and gates
nothing, as in the specification. The files are written either way, without a date, so that the
same tables give the same bytes: the sign-off run's [[rebuilt]] entries hold sizing/ to the
build/size/ that CI has just made. After a change of the model, the setup or the tables, run
`make sizing` and commit sizing/.

    make sizespeed   # python3 benchmarks/size_speed.py [--points 20] [--seed 11]

benchmarks/size_speed.py evaluates the committed sizing's point and 20 seeded points of the unit
cube under two run keys, each point alone (a population of one) and all of them together, with
the optimiser's search steps and then with the written point's (the biquad's THD integrated).
Every objective, constraint, worst corner, point and value and the worst supply must agree within
1e-9 relative; it prints the seconds a point of both ways and exits 1 on any difference. CI runs
it after make size.

## The offset study (not in CI)

    make study    # both rounds, then docs/offset-study.md (STUDY_JOBS, default 2)

The first round (the first topology, damped on V1, from the hand start point): studies/offset_study.py
sweeps transconductor structures with the model (input device, internal common mode, regulator
folded or two-path and its sharing, coarse ranges by unit cells or cap_cmim banks with a VDS
window; M1 size, loads), each sized to the band, and picks the least-current structure that holds
offset_lo and offset_hi with 10% margin inside the spec file's supply current, or the
least-violating one. studies/offset_mc.py proves the best of each kind by schematic Monte Carlo
(studies/mc_unit.py: 200 instances of a transconductor variant of studies/variants/ in one
netlist, fixed seed).

The second round (damped on V2): studies/round2.py sets the committed sizing beside the first
round's (studies/first_round/, the sizing kavsize size wrote for the first topology) term by
term, prints the supply by branch, what sets tt's VDS at each band edge and the architecture's
second estimate against the model, and runs kavsize size once for each lever still to try
(sg13_hv_pmos inputs, a larger slow path, a lower V1 common mode, a scaled-down replica current)
into build/study/round2/. studies/round2_mc.py runs the matched unit (studies/variants/gm_unit_2p)
by Monte Carlo at tt's tuned VDS of both band edges, from the code table. docs/offset-study.md is
generated by the run.

docs/offset-study.md is the record of `make study` of 2026-12-23. Its "committed sizing" is the
sizing of that day (3 sigma 7.56 and 7.24 mV at 403 uA), not the one that issue 22's optimiser
wrote. `make study` does not run through on the current tree: the second round's sg13_hv_pmos
attempt puts vcm_int between 1.65 and 2.2 V, and the vcm_int divider that the common-mode core
added (issue 16) taps vcm from below, so kavsize size stops on it (divider_counts, a ratio over
1). Until the attempt or the divider is changed, the study's second round stays as recorded.

## The unit cells

Every transconductor of lpf is built from one of two unit cells with the same pins, the same
triode input pair M1 (common-centroid with row-end dummies and a guard ring) and the same cascode
M2. They differ in the regulator that holds each half's X node at vtune:

| cell | used in | regulator | drawn size (um) |
| --- | --- | --- | --- |
| gm_unit_matched | gm1, gm2 | two-path: the folded-cascode loop plus a slow pair MS3/MS4 (interleaved ABBA) on low-passed copies of X and vtune, its cascodes MC3/MC4 and mirror | 1016 x 39 |
| gm_unit_fast | gm3, gm4 | the folded-cascode loop alone | 127 x 23 |

| pin | what |
| --- | --- |
| inp, inn | inputs (M1 gates) |
| outp, outn | outputs (M2 drains) |
| vtune | the VDS that X is held at |
| vbp, vbn, vbcas | bias of the regulator's tail, fold sinks and cascodes |
| vdd, vss | supply |

The sizing has one unit a transconductor, so each unit holds the regulator of its transconductor
half. xschem/gm_unit_matched.sch and xschem/gm_unit_fast.sch take every size from
sizing/lpf_bridge.param; layout/gm_unit.tcl draws both cells (run layout/gm_unit_matched.tcl or
layout/gm_unit_fast.tcl) into build/gds/, or into $KAVSIZE_GDS_DIR with the sizes of
$KAVSIZE_PARAM.

    make netlist gds   # both cells
    make drawn         # kavsize drawn CELL: each device role's fingers and total W read back
                       # from the layout (layout/extract.tcl) within 0.5% of the sizing

The gm bench (benches/gm.spice) holds both cells side by side and prints each figure with the
cell's prefix at vtune 50, 100, 200, 400 and 600 mV and at tt's tuned VDS of both band edges
(vtune_lo, vtune_hi of the sizing): gm, X - vtune, output resistance, input capacitance, the
regulator's peaking and bandwidth, and once a run the gm span and the settling of X after a
20 mV step of vtune. The offset bench (benches/gm_offset.spice) prints each cell's input-referred
offset at 50 mV, vtune_lo and vtune_hi for the Monte Carlo rows. Both benches still make vbp,
vbn and vbcas from diodes fed by ireg, since the bias cell is not built. The rows are the
project's own stretch rows in signoff/lpf.toml; the review table's "Figures of the unit cells"
gives the whole sign-off run's figures.

## The common-mode core

`lpf_core` is the biquad without its replica and bias: gm1 and gm2 (matched units) and gm3 and gm4
(fast units) on the node pairs V1 and V2, each pair with its load and its CMFB, and the C1 and C2
banks of the range code. It is drawn in schematic only (xschem/lpf_core.sch and its children), and
signoff simulates it with gm_unit_matched's extracted view. gm_unit_fast (gm3, gm4) enters the core
benches as its schematic, since signoff extracts only the cells that a deck names and the decks name
gm_unit_matched alone (its dummy half).

| cell | what |
| --- | --- |
| load_v1 | V1's load a side: load1_fixed of load_units units of load1_w / load_units (L load1_l) mirrored from the ifix diode, and a part steered by CMFB1 (st1_m devices from the diode on cm1_i); one more unit feeds the diode of the CMFB tails (vtail, decoupled by an nmos gate) |
| load_v2 | V2's load, all of it steered by CMFB2 (st2_m devices a side from the diode on cm2_i); a bleed of bleed_units load units into that diode sets the steered current's range to three times its balanced value |
| cmfb | two sg13_hv_nmos pairs, each node of the pair against the reference, their reference-side drains summed into the output, tails from vtail |
| cm_ref | vcm_int from vcm: rref_top and rref_bottom rhigh units in series, drawn one by one with wires by xschem/cm_ref.py from the sizing's counts (1 and 17, 1.558 V at vcm 1.65 V) |
| cap_bank_c1, cap_bank_c2 | one node's C1 (C2) units of sizing/lpf_arrays.spice, bank 0 always in, banks 1 to 4 behind sg13_hv_nmos bottom-plate switches on code0 to code3 |

| pin | what |
| --- | --- |
| inp, inn | inputs (gm1) |
| outp, outn | outputs, V2 |
| vcm | the front end's common mode: CMFB2's reference and cm_ref's input |
| vtune | the VDS of every unit (the replica's output, a pin until it exists) |
| ifix | the replica's ictl copy: current drawn from the V1 load's diode, 2 / load_units of a unit half's branch current |
| code0 .. code3 | the range code (vdd: bank in) |
| cm1_o, cm1_i, cm2_o, cm2_i | the break of each common-mode loop (CMFB output, steered diode), closed by the parent |
| vbp, vbn, vbcas | the units' bias |
| vdd, vss | supply |

The fixed part of V1's load follows ictl, so CMFB1 trims only an eighth of V1's current. V2's load
is all steered so that CMFB2 can source more than gm3 sinks with V1 at a rail: with a fixed V2
part of half its current, the core held V1 at 3.15 V and V2 at 0.82 V from the rail at vss (the
third review's latch). The three benches put the core at each corner's code and tuned VDS of both
band edges (the code table's points, written into the sizing as code_C_E and vtune_C_E), and make
ifix from a dummy unit half with its gates at vcm, as the replica will:

- benches/cmloop.spice: the phase margin of each common-mode loop by a loop probe at its break
  pins (two AC runs, the return ratio combined from both), the specification's cmloop contract.
- benches/railstart.spice: both inputs start at a rail, ramp to vcm and stay; at 150 us the
  common mode of V1 and V2, outp - outn and their ripple over the last 10 us.
- benches/core_ac.spice: fc, Q (gain where the phase passes -90 deg over the gain at 1 kHz) and
  the gain at 1 kHz; the core's own vdd and vcm currents (ammeters in series with its pins, read
  after a 1 us transient); C1 and C2 from the fall of f90 when a 1 pF probe is added to one node
  pair at a time. `make predict` holds fc, Q, the gain and the vcm current against the model
  within 20%, with the Q raised by the excess phase of gm2 and gm3 at f0 (each a pole at its
  regulator's bandwidth), and the vdd current and node totals within 10%.

Figures of the whole sign-off run of 2026-12-24 on the sizing of issue 23 (core in schematic,
gm_unit_matched extracted): loop 1's margin 62.2 to 82.0 deg and loop 2's 50.5 to 84.8 deg; from
either rail V1 settles to vcm_int within +2.3 to +8.4 mV and V2 to vcm within -8.0 to -3.2 mV; fc
287.7 to 292.6 kHz and 1.638 to 1.793 MHz, Q 0.73 to 0.74 at fc_lo and 0.82 to 1.03 at fc_hi, the
gain -0.031 to -0.014 dB; the core draws 0.937 to 0.950 of the model's core supply from vdd, and
its node totals read 0.988 to 1.019 (C1) and 0.928 to 1.053 (C2) of the model's. Q at fc_hi is
above the sizing's 0.78 at every corner (row core_q_hi, stretch): the review table's F12.

## Sign-off

`signoff run signoff/lpf.toml` judges the built views: DRC, LVS and extraction of every cell, and
every row of the specification (signoff/lpf.limits.toml, the locked copy, unchanged) after
extraction at five corners and over mismatch. Its last line is the verdict: **only SIGNOFF PASS
is signed off.** SIGNOFF OPEN means that everything that failed stands in signoff/pending, the
list of open items that CI prints; no release is cut while it holds a row.

## Layout of the repository

| path | what |
| --- | --- |
| sizing/ | the sizing written by `kavsize size` (make sizing): lpf_bridge.param, lpf_bridge.counts.yaml, lpf_arrays.spice, lpf_codes.tsv, lpf_bridge.json, lpf_bridge.md (generated, committed) |
| xschem/ | schematics and symbols (gm_unit_matched, gm_unit_fast, lpf_core and its children), xschemrc that reads the sizing |
| layout/ | Magic Tcl: the unit cells' generator (gm_unit.tcl, one wrapper a cell), its helpers (lib.tcl), the extraction of `kavsize drawn` |
| benches/ | ngspice decks that signoff runs (gm.spice, gm_offset.spice, cmloop.spice, railstart.spice, core_ac.spice) |
| signoff/ | lpf.toml (configuration), lpf.limits.toml (locked specification), pending |
| kavsize/ | the Python package: char, tables, charcheck, plots, gmcheck, lagcheck, params, spec, corners, structure, equations, model, noise, predict, size, arrays, codes, cli |
| spec/ | lpf_bridge.yaml: the use of the block (kavsize/spec.py) |
| studies/ | the offset study (not in CI): offset_study, offset_mc, mc_unit (first round), round2, round2_mc (second round), variants/ (schematic variants of the unit), first_round/ (the first round's sizing, kept as its record) |
| benchmarks/ | char_speed.py (not in CI), size_speed.py (make sizespeed, in CI) |
| tests/ | unit tests; tests/cases holds the inputs the project writes |
| doc/ | the review table (doc/design_review.rst) |
| docs/ | CI budget, offset study (generated) |
