# Review table of kavsize

Each finding of the design review of the plan (R1 to R13), each case of the second review of the
plan (S1 to S5), and each finding of the project's own runs (F1 on), with the test or run that
covers it, or "open" with the issue or pending row it waits for. A figure names the run that
made it.

## Design review

| id | finding | covered by | state |
| --- | --- | --- | --- |
| R1 | a bare Fig. 20 regulator floors VDS at VGS(M3) | gm_unit's regulator is a folded-cascode error amplifier with an sg13_hv_pmos input pair (M3 on X, M4 on vtune); the gm bench prints X - vtune (row gm_unit_track) at vtune 50 to 600 mV at all five corners after extraction | covered by the gm bench: see "Figures" below |
| R2 | offset at the bottom of the band: dVDS times (Vov - VDS)/VDS | gm bench, row gm_unit_offset: the unit's input-referred offset at vtune 50 mV over 40 mismatch samples. The model (kavsize/model.py, `kavsize predict`) prints the lpf offset term by term (M1 dVT, G dVDS, M1 dbeta/beta with the edge terms, each load pair, with the weights of the DC node equations) with areas and the X-node pole; tests/test_model.py holds each term against a hand figure. The offset study (issue 9, `make study`, the offset study document) swept 289 structures and proved four units by schematic Monte Carlo (200 samples, seed 7): every Monte Carlo term within 0.89 to 1.11 of the model's | open: no structure holds offset_lo with 10% margin inside 300 uA; the model's least-violating gives 3 sigma 4.8 mV at fc_lo and 6.1 mV at fc_hi at 307 uA (ranges-167, not proved: its slow-path sizing lost the loop in 5 of 200 samples); the best proved, 6.65 and 5.21 mV at 394 uA (ranges-142) |
| R3 | measuring points of offset, THD and supply | the model predicts offset, THD and supply where the block is tuned to 300 kHz and 1.5 MHz (bisection of a fixed 48 steps on VDS; the control there from the replica's current), and flags a band edge outside the control ends | open for the benches: kavsize:bench:offset, thd, supply |
| R4 | loop probes cannot cut a loop inside the extracted block | - | open: lpf and its break pins are not built (kavsize:cell:lpf, kavsize:bench:tuneloop, cmloop) |
| R5 | kavsize corners are not signoff's corners | kavsize char keys every table by model corner and temperature; kavsize/corners.py reads the [[corner]] table of the specification (process, vdd, temp, cap factor bcs 0.9, wcs 1.1, read against the kit's cornerCAP.lib in a test); a process name expands to its corners (ss: ss_hot, ss_cold); an unknown name (nokit) stops with the names allowed (tests/test_corners.py, tests/test_char.py). `kavsize predict` keys every figure by corner name | covered for the model (issue 4) and the sizing: kavsize size chooses the control range against all five corners (ictl_min the least control that tunes the slowest range to fc_lo/1.05 at any corner, ictl_max the greatest that tunes the fastest to 1.05 fc_hi) and the range code keeps VDS inside the control range at each corner (issue 5) |
| R6 | unit counts cannot pass through a .param | kavsize size writes the counts and the structure to sizing/lpf_bridge.counts.yaml and the arrays as generated SPICE subcircuits (sizing/lpf_arrays.spice: gm_array of N gm_unit instances, cap_c1 and cap_c2 in banks, one X line a unit); the .param holds sizes and currents only. The sign-off run's [[rebuilt]] entries hold the committed files to the ones CI rebuilds; tests/test_size.py counts the instances of the committed and of a rebuilt arrays file against the sizing json | covered for the sizing (issue 5); open for the schematic and layout that will instance the arrays: kavsize:cell:cap_array, kavsize:cell:lpf |
| R7 | report folders emptied under the prediction check and its fault | the gm second opinion (kavsize gmcheck) runs after the whole signoff run and reads its typical run.log; it writes nothing under build/signoff | open for kavsize bench and check (kavsize:command:bench, check) |
| R8 | a dropped C1 unit does not move the -3 dB corner | `kavsize predict` prints the exact f-3dB shift of one dropped C2 unit beside the fc_low margin at every corner (hand start point: +5.0 to +5.9% against margins of +13 to +48%); see F5 for the size of the shift | open: kavsize:cell:cap_array, kavsize:fault:dropped_cap_unit |
| R9 | the offset prediction against 40 samples | - | open: kavsize:check:prediction |
| R10 | large planted offsets and rebuilds in fault copies | the layout generator reads the sizing, so a fault build can be `make netlist gds` | open: no fault is planted yet (kavsize:fault:*) |
| R11 | supply current adds to 373 uA on a first estimate | the model sums the supply current by branch tuned to each band edge at every corner (transconductor branches, unit regulators, replica, CMFB and replica amplifier as stated estimates, bias, ictl); tests/test_model.py holds the sum against a hand figure. kavsize size minimises its worst corner under the other constraints | open: kavsize size's best point predicts 451 uA at ff_hot tuned to 1.5 MHz, traded against offset (make size of 2026-12-23); kavsize:bench:supply |
| R12 | an infeasible sizing stops CI | kavsize size always writes its best point (no design-margin violation, then the least worst normalised violation), names each predicted miss with its figure and exits 1 unless each miss of a binding row is accepted by name (--accept-miss ROW); make size passes only the rows that stand in signoff/pending (lpf:spec:ROW); a stretch row's miss is printed and gates nothing. tests/test_size.py runs the infeasible path with and without the acceptance | covered (issue 5): make size of 2026-12-23 predicts offset_lo 9.58 mV, offset_hi 9.78 mV and supply 451 uA, each accepted because it stands in signoff/pending with its figure |
| R13 | CI time and the size of the work items | docs/ci-budget.md: seconds per DRC, LVS, PEX and gm bench run, and of kavsize char, with counts | covered for what issues 2 and 3 add |

## Second review (issue 7)

| id | case | state |
| --- | --- | --- |
| S1 | the common-mode loop has a second stable state that no bench starting from an operating point finds | not built yet: the rule (a judged transient with the input common mode starting at each rail, then vcm, at every corner and both band edges) stands in the reason of kavsize:cell:cmfb |
| S2 | Q is set by MIM counts that leave out unequal gate loading, and nothing measures Q | the model counts the M1 gates on each node (cgg from the triode table), the output load and the estimates in C1 and C2 and prints Q at the control ends and band edges (hand start point, c1_units 2, c2_units 12: Q 0.64 to 0.73). Not built yet: the rules (C2/C1 on total node capacitance; Q printed at both band edges) stand in kavsize:cell:lpf, kavsize:cell:cap_array and kavsize:bench:tune. The gate loading it rests on is measured: cin_ff of one gm_unit half (see "Figures"). kavsize size (issue 5) sets C2 = 2 C1 on the total node capacitance in every range (banked units 2 M on C2, and trim units always in that match the gates, output load and wiring) and holds Q within 10% of 0.707 tuned to both band edges at every corner: 0.71 to 0.76 predicted (make size of 2026-12-23) |
| S3 | loads biased from ibias cannot follow the triode current over the band | not built yet: the rule (the fixed load part biased from a scaled copy of ictl from the replica) stands in kavsize:cell:replica |
| S4 | the base regulator cannot meet offset_lo, and its replacement is studied after the layouts | the offset study (issue 9) ran before any other cell: the model over 289 structures (input device, internal common mode, folded or two-path regulator and its sharing, coarse ranges by unit cells or cap_cmim banks with a VDS window, M1 size, loads) and the schematic Monte Carlo of the best of each kind (studies/variants/: a two-path regulator unit and a PMOS-input unit, today's unit as the baseline) | open: offset_lo out of reach inside 300 uA with 10% margin (see R2); the three proved attempts (two-path regulator: 26.5 mV at fc_lo, 202 uA; sg13_hv_pmos inputs: 220 mV, 185 uA; cap_cmim range banks with the two-path regulator: 6.65 mV, 394 uA) stand as the record; the structure carried to issue 5 is the last |
| S5 | the output load is not defined, and it forms part of C2 | spec/lpf_bridge.yaml defines load_c (0.5 pF a side); the model counts it in C2. Not built yet: the rule (the sizing defines the load of every transconductor, the next stage's input included; the tune bench drives it) stands in kavsize:bench:tune. kavsize size (issue 5) counts load_c in C2 and its trim units |

## Findings of the project's runs

| id | finding | state |
| --- | --- | --- |
| F1 | M1's gate-drain capacitance feeds the input into X, which the regulator holds only up to its own bandwidth; the unit's gm at 1 MHz departs from its 1 kHz value most at the lowest VDS (gm1m_us against gm_us in the gm bench) | open: printed, not judged; the model (issue 4) uses the low-frequency gm and does not count it |
| F3 | the regulator's closed-loop bandwidth is 4.7 to 4.9 MHz at vtune 50 mV at the hot corners, under the plan's X-node bound of 10x the highest fc (15 MHz); at 600 mV it is 9.8 to 17.6 MHz | the model (issue 4) predicts the loop's closed-loop bandwidth (two poles: gm(M3) over the compensation and M2's gate, times the follower gain gm(M2)/(gm(M2) + gds(M1)), and the X node's pole): within 0.96 to 1.12 of the gm bench's reg_bw_mhz at the five corners and vtune 50 to 600 mV (make modelcheck). Open: tuned to 1.5 MHz it is 6.6 (ff_hot) to 10.0 (ss_cold) times fc on the hand start point, under the bound of 10 (make predict of 2026-12-23). kavsize size reports it beside its constraints and does not constrain it: with M3 held at 8 um for the peaking (F9) it is 6.5 fc at worst (ff_hot) tuned to 1.5 MHz (make size of 2026-12-23) |
| F2 | the regulator's mismatch (input pair 8 um x 4 um, sinks 1 um x 10 um, mirror 2 um x 4 um) gives several mV of X - vtune a half, which G = (Vov - VDS)/VDS multiplies by about 14 at vtune 50 mV | the model's regulator term (pair, fold sinks, mirror) against the schematic Monte Carlo of today's unit (200 samples, seed 7): X - vtune sigma 3.18/2.71 mV (p, n) against 3.04 mV at tt, VDS 71 mV; 3.19/2.71 against 2.93 mV at ff_cold, VDS 41 mV; the fold sinks carry 65% of the variance. The two-path variant brings it to 0.30 to 0.54 mV (Monte Carlo), 0.31 to 0.60 mV (model) | open with S4 |
| F4 | the kit's mismatch of the current factor has, beside its area term (factuo, A_beta 0.5 %um nmos, 0.4 %um pmos), edge terms from a 3 nm sigma of W and of L (0.3 %um each, over W and over L); for a square device they carry 0.72x (nmos) to 1.1x (pmos) the area term's variance, so an offset model with A_beta/sqrt(WL) alone under-reads dbeta/beta by 24% (nmos) to 31% (pmos) on squares | measured by kavsize char (build/char/summary.md, make char of 2026-12-23): a pair's sigma of dbeta/beta by geometry is 0.87 to 1.03 of the kit's three terms together; fit C_W 0.25-0.30, C_L 0.29-0.31 %um against the kit's 0.3. The offset model (issue 4) takes all three terms of the fit (kavsize.tables.Tables.sigma_beta) |
| F5 | design review R8 gives the f-3dB shift of one dropped C2 unit as about 1/(4M); that is f0's shift alone. Q = sqrt(C1/C2) rises too and moves the -3 dB point about as much again: the exact shift is about 1/(2M) (8 units of 0.25 pF, C1 1 pF: +13.8% against 1/(2M) = 12.5%) | the model computes the exact shift (kavsize.equations.biquad_f3db_dropped_c2_unit; tests/test_equations.py records it). The design review cannot be edited here; this row carries it |
| F6 | with a current-defined replica and the hand start sizing, no control range covers the band at all five corners: at ss_hot the triode current tops out near 11.8 uA at VDS 1 V, while ff_hot needs 14.5 uA and tt 13.6 uA to tune to 1.5 MHz | `kavsize predict` (make predict of 2026-12-23): fc_high predicted 0.97 MHz at ff_hot with ictl_max 11.7 uA, and tt, ff_cold, ff_hot outside the control range tuned to 1.5 MHz. Covered by the coarse ranges (issue 5): with cap_cmim range banks, kavsize size finds a control range (8.02 to 12.85 uA) that tunes both band edges at all five corners inside the triode span (make size of 2026-12-23) |
| F7 | the DC gain on mismatch fails at the bottom of the band too: dVDS/VDS moves each half's gm (3.0 mV over 84 mV at tt, 300 kHz) | predicted 3 sigma 0.94 dB against 0.5 dB (dc_gain_mc_lo, make predict of 2026-12-23). Open with S4 |
| F8 | the load pairs are a large offset term at the top of the band: the V1 load's current is three halves', so its dI/I enters as 3 (Vov - VDS/2) | predicted 20% of the offset variance tuned to 1.5 MHz with the stated load estimate (40 um x 4 um a side). Open: the loads are issue 9's and the CMFB cell's |
| F9 | the regulator's X/vtune peaking grows with the width of its input pair M3, and the model's loop (two poles: the compensation node and the X node) does not predict it: on the schematic at ff_cold, ireg 1.48 uA, vtune 50 to 600 mV, 0.0 to 2.1 dB with M3 8 um, 1.4 to 7.3 dB with 16 um, 8.0 to 27.1 dB with 35.36 um (signoff sim of 2026-12-23 on sizings that differ in M3 alone); the model gives no peaking for any of them, and a fold-node pole from the tables (about 340 MHz) does not explain it | kavsize size holds M3 at most 8 um and ireg at most 1.5 uA (its setup), where the bench measured at most 2.1 dB. Open: the third pole (or the feed-forward through the pair's gate capacitance) is not in the model; the first optimiser run, with M3 up to 40 um, chose 35.36 um and the whole signoff run of that sizing printed 21.3 dB (row gm_unit_reg_peak, stretch) and failed DRC rule LU.a on the wide PMOS pair |

## Figures

Run: `signoff run signoff/lpf.toml`, whole, on 2026-12-23 (issue 2), gm bench on the extracted
gm_unit (build/signoff/lpf/spec/gm/CORNER/run.log). X - vtune is the same in both halves at
every corner printed, so one column gives it.

| corner | vtune mV | gm_us | gm1m_us | X - vtune mV | rout Mohm | cin_ff |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 50 | 2.248 | 2.059 | 0.478 | 4767 | 545 |
| tt | 600 | 26.80 | 26.81 | 0.263 | 48936 | 491 |
| ss_hot | 50 | 1.265 | 1.008 | 0.638 | 2544 | 522 |
| ss_hot | 600 | 15.63 | 15.64 | 0.258 | 40380 | 473 |
| ff_cold | 50 | 3.772 | 3.608 | 0.458 | 3541 | 570 |
| ff_cold | 600 | 42.18 | 42.20 | 0.303 | 59915 | 515 |
| ss_cold | 50 | 3.220 | 3.077 | 0.275 | 4572 | 529 |
| ss_cold | 600 | 34.65 | 34.67 | 0.097 | 102121 | 463 |
| ff_hot | 50 | 1.447 | 1.164 | 1.099 | 693 | 562 |
| ff_hot | 600 | 17.84 | 17.84 | 0.562 | 33062 | 519 |

- R1: X tracks vtune within 1.1 mV from 50 to 600 mV at all five corners; at ss_cold, 50 mV:
  +0.28 mV; at ff_hot, 600 mV: +0.56 mV (row gm_unit_track, 5 values a half a corner).
- Regulator loop (rows gm_unit_reg_peak, reg_bw_mhz printed): X/vtune peaks by at most 1.43 dB
  (ff_cold, 600 mV; the limit 2.3 dB stands for 45 deg of phase margin in a two-pole loop); its
  -3 dB bandwidth runs from 4.73 MHz (ff_hot, 50 mV) and 4.88 MHz (ss_hot, 50 mV) to 17.6 MHz
  (ff_cold, 600 mV). Same run, after the regulator figures were added (second whole run of
  2026-12-23; the other figures of this list did not change between the two runs).
- gm(400 mV)/gm(50 mV): 7.72 (ss_cold) to 8.18 (ss_hot) (row gm_unit_span).
- F1: at 50 mV the real part of gm at 1 MHz is 8% (tt) to 20% (ss_hot, ff_hot) below its 1 kHz
  value; from 200 mV up it is within 1%.
- S2: one half's input capacitance is 463 to 570 fF (M1 is 2 x 3 um x 20 um = 120 um2): the
  gate loading an integrator node sees from each transconductor input on it.
- S4, R2: input-referred offset of one gm_unit at vtune 50 mV, 40 mismatch samples at tt:
  mean +1.1 mV, sigma 84.7 mV, mean +- 3 sigma from -252.9 to +255.0 mV (row gm_unit_offset);
  X - vtune over the same samples has a sigma of 3.0 mV a half. The lpf's offset_lo allows
  +-6 mV for the whole block.
- Second opinion (`make gmcheck`, same run): hand gm = k*VDS = 2.248 uS from the M1 sweep
  (k = uCox*W/L = 44.53 uA/V2) against 2.248 uS from the bench, ratio 1.000.
- Second simulations of the gm bench's own figures, run once on a copy of the typical deck of
  the same run (2026-12-23), not in CI: with inp raised by 10 mV DC, vos_mv read +10.0 mV
  (sense and scale of the offset figure); a DC sweep of outp from 1.55 to 1.75 V at vtune
  50 mV gave a slope of about 5000 Mohm near 1.65 V (6-digit print, so +-20%), against
  rout_mohm = 4767 from the 1 kHz AC run.

## Figures of the sizing model (issue 4)

Run: `make predict` of 2026-12-23 (`kavsize predict sizing/lpf_bridge.param` on the hand start
point: N 1, c1_units 2, c2_units 12, ictl 2.5 to 11.7 uA; tables of make char of the same day),
build/size/predict.md. The figures are the model's, over the device tables, not simulations of
the block.

- Unit gm at tt against the gm bench of gm_unit: measured over predicted 0.983, 0.978, 0.976,
  0.975 at vtune 50, 100, 200, 400 mV, on the schematic (`signoff sim signoff/lpf.toml gm
  --schematic --corner tt --samples 0`) and on the extracted view of the whole sign-off run alike
  (within 20%: met). The model reads the 5 um wide table at W 6 um; M1 is two 3 um fingers.
- The regulator's input-referred sigma of dVDS at tt: 3.035 mV a half (input pair 1.16, fold
  sinks 2.45, mirror 1.36 mV), against X - vtune sigma 2.8 to 3.0 mV measured (make modelcheck).
- One gm_unit's offset sigma at vtune 50 mV, tt: predicted 81.2 mV; measured 84.7 mV (40
  samples, whole sign-off run) and 66 mV (60 samples, seed 2027). Within 20% of the first; 1.23x
  the second, a listed miss in tests/tables.
- THD of the triode pair alone (W 5 um, L 18 um) against the design review's measured table:
  within 2.1 dB at every corner and VDS 0.1 to 0.6 V (worst ff_hot, 0.1 V: -64.9 against
  -62.8 dB); the pair's gm within 2%.
- lpf offset tuned to 300 kHz at tt: sigma 92.0 mV (3 sigma 276 mV), G 10.6 at VDS 84 mV, the
  regulators' G dVDS 98.3% of the variance. Tuned to 1.5 MHz: sigma 10.5 mV, G 1.0; regulators
  70%, V1 load pair 20%.
- THD tuned to 1.5 MHz: one transconductor with the whole swing -44.7 (ss_hot) to -51.9 dB over
  the corners; the biquad -55.6 (ss_hot) to -62.7 dB: gm4 in the loop undoes gm1's curve at 100 kHz.
- Supply current tuned to 1.5 MHz: 149 (ss_cold) to 178 uA (ff_hot), with the estimates of the
  parts not designed.
- The regulator's closed-loop bandwidth against the gm bench's reg_bw_mhz (extracted, whole
  sign-off run of 2026-12-23): 0.96 (ff_cold, 600 mV) to 1.12 (ff_hot, 50 mV) at the five corners
  and vtune 50, 100, 200, 400, 600 mV (make modelcheck). Tuned to 1.5 MHz: 9.95 to 15.0 MHz,
  6.6 to 10.0 times fc.
