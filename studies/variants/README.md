# Transconductor unit variants (study)

Two variants of gm_unit, the trioded transconductor unit, against the offset problem of the present unit.
Status: study. Schematic (ngspice) only: no xschem view, no layout, no extraction.
Figures: ngspice-45, IHP SG13G2 kit (cornerMOShv.lib, cornerCAP.lib), 2026-12-23.

## Files

| file | what |
| --- | --- |
| gm_unit_2p.spice, gm_unit_2p.param | variant 1: gm_unit with a two-path regulator (fast loop of today, slow large-area loop behind a low-pass) |
| gm_unit_pin.spice, gm_unit_pin.param | variant 2: mirror image of gm_unit, sg13_hv_pmos triode inputs, NMOS-input regulator |
| check_variant.py | bench runner: tracking, gm, peaking, vtune step, supply current, Monte Carlo, area, at the five corners |

Each .param file is a copy of sizing/lpf_bridge.param with the variant's sizes added at the end.
Each subckt keeps gm_unit's pins: `inp inn outp outn vtune vbp vbn vbcas vdd vss`, same order.
Internal nets as gm_unit: X = xp / xn, M2's gate = gp / gn.
vtune pin: VDS for gm_unit and gm_unit_2p (NMOS input); vdd - VDS for gm_unit_pin (PMOS input).
gm sign: the same for all three (more current into the cell at outp as inp rises).
Only sg13_hv_nmos, sg13_hv_pmos and cap_cmim inside a cell; no ideal element.

## Bench (check_variant.py)

Bias as the gm bench: vbp from a PMOS diode of M5's size carrying ireg, vbn from an NMOS diode of M6's size, vbcas from an NMOS diode of the mbc size; ireg = 1 uA.
Inputs at vcm = 1.65 V, outputs held at 1.65 V.
Corners from the specification: tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 125 C, cap wcs), ff_cold (ff, 3.6 V, -40 C, cap bcs), ss_cold (ss, 3.0 V, -40 C, cap bcs), ff_hot (ff, 3.6 V, 125 C, cap wcs).
VDS points: 50, 100, 200, 400, 600 mV.
Peak of X/vtune: AC from vtune to X, 1 kHz to 1 GHz, 20 points a decade (as the gm bench).
Step: vtune moved so that VDS rises 10 mV in 1 ns, from VDS 50, 200 and 600 mV; 10 us window, 1 ns time step.
Settling figure: last time X is more than 0.2 mV (2 % of the step) off its final value.
Sustained ringing figure: peak-to-peak of X over the last 1 us of the window.
Monte Carlo: 20 instances in one netlist, tt, VDS 50 mV, `.lib cornerMOShv.lib mos_tt_mismatch`, `.option seed=7`; bench bias devices drawn without mismatch.
Offset figure vos: DC output current difference of an instance over its own gm (the gm bench's vos_mv).
`op_failed` counts operating points that did not converge; every run below printed 0.
One thread an ngspice run (kavsize.gmcheck.ngspice_dir); runs side by side (--jobs).

Commands of the figures below (2026-12-23, run from the repository root):

    python3 studies/variants/check_variant.py --cell build/netlist/gm_unit.spice --subckt gm_unit \
        --param sizing/lpf_bridge.param --input nmos --corner all --sat XM1p,XM6p,XM8p
    python3 studies/variants/check_variant.py --cell studies/variants/gm_unit_2p.spice --subckt gm_unit_2p \
        --param studies/variants/gm_unit_2p.param --input nmos --corner all --lp-node vlp --gm XMS3p,XM3p \
        --sat XM1p,XM6p,XM8p,XML4ap,XMS4p,XMC4p --group XMS --group XML --group XMC --group XMR
    python3 studies/variants/check_variant.py --cell studies/variants/gm_unit_pin.spice --subckt gm_unit_pin \
        --param studies/variants/gm_unit_pin.param --input pmos --corner all --sat XM1p,XM3p,XM6p,XM8p --group XMB

Monte Carlo cross-checks: the same with `--corner tt --checks mc --seed 11` and `--seed 12`.
Shares of the offset: `--corner tt --checks mc --mc-only REGEX` (mismatch on the matching instances alone).
Time: a whole run of one cell takes 1 to 4 minutes on 8 cores; the 20-instance Monte Carlo of gm_unit_2p takes about 3 minutes.

## Variant 1: gm_unit_2p, two-path regulator

Idea: the architecture, section 2 (The offset budget): a fast small loop trimmed by a slow large-area loop behind a low-pass.

Fast path, per half: today's M1..M11 and CC, same devices, same sizes, same nets.
Slow path, per half:
- MS3 (gate XL, a low-passed copy of X) / MS4 (gate VL, a low-passed copy of vtune): sg13_hv_pmos, bulk vdd, 24 fingers of 10 um x 3.3 um (W 240 um, W*L 792 um2 each).
- MST: slow tail, sg13_hv_pmos, gate vbp, 3 devices of M5's size: 3 uA.
- MC3 / MC4: PMOS cascodes, 1 um x 1 um, gate vss, bulk on own source; they keep the pair's drain capacitance off the fold.
- ML3 (diode, MS3's side) / ML4 (output): sg13_hv_nmos mirror, two devices of 7.5 um x 10 um in series a side (L 20 um), 2 fingers each; strong inversion, gm/ID 4.5 /V (lower device).
- Output: MC4's and ML4's drains on the fold node fd (M4's side, M7/M9 source node), same sense as M4.
- RX (X to XL) and RV (vtune to VL): 10 sg13_hv_nmos of 0.3 um x 10 um in series each, triode, gate vdd.
- C of the low-pass: MS3's (MS4's) own gate capacitance, 1.8 pF at tt; no cap_cmim added.

DC balance: gm3 (X - vtune - vos_fast) + gmS (XL - VL - vos_slow) = 0; XL = X and VL = vtune at DC (no current in RX, RV).
The fast path's offset (pair, fold sinks, mirror) is divided by 1 + gmS/gm3.

Departures from the starting point (MS4 on vtune, pair 40 um x 20 um, output into the fold), each with its figure:
- MS4's gate on VL, not on vtune. With MS4 on vtune: peak of X/vtune 16.1 dB at 1.3 MHz, overshoot of a 10 mV step 350 % (tt). Cause: a vtune step reaches M4 and MS4 at once but MS3 only through the low-pass, so X jumps until XL follows. With the same low-pass on both slow gates the slow path sees only X - vtune.
- Slow pair 240 um x 3.3 um, not 40 um x 20 um: same gate area, W/L 73 against 2. At 1.5 uA a device, 40 x 20 um gives gm 11.5 uS (gm/ID 7.7 /V, strong inversion; device alone, tt): gmS/gm3 about 2. 240 x 3.3 um gives 35.7 uS (gm/ID 24 /V): gmS/gm3 = 6.06 at tt.
- Output on fd, not fo. On fo the fast loop's peak at ff_cold, 600 mV rose to 2.58 dB; on fd 2.36 dB (both with an earlier sizing: slow tail 4 uA, ML 10 um wide, 20-device low-pass).
- 10 devices in each low-pass resistor. 30 and 40 devices: operating point not found (gmin and source stepping failed). 20 devices: converges, but the fast loop's peak at ff_cold, 600 mV is 2.31 dB (over 2.3). 10 devices: 2.13 dB.
- MC3/MC4 bulk on own source. Bulk on the slow tail gave MC4 more headroom (+174 mV against +27 mV at ff_hot) but the 20-instance Monte Carlo netlist did not converge.

Figures of gm_unit_2p at the five corners (today's unit beside them in the tables of "Side by side"):
- Tracking X - vtune: -0.16 to +0.03 mV (limit +-5 mV); both halves equal.
- gm: 0.985 to 0.9998 x today's unit (same M1); the 1.5 % at 50 mV is the tracking difference (-0.10 against +0.48 mV of 50 mV).
- gm(400 mV)/gm(50 mV): 7.8 to 8.3 (today 7.7 to 8.2).
- Peak of X/vtune: 2.13 dB worst (ff_cold, 600 mV), today 2.20 dB there.
- Low-frequency bump of X/vtune: 0.5 to 1.1 dB at 0.7 to 1.4 MHz, at VDS 50 and 100 mV (and 200 mV at ss_hot and ff_hot), where today's unit has -0.1 to 0.7 dB. Cause: the pole-zero pair of the slow path (low-pass corner and (1 + gmS/gm3) times it).
- -3 dB point of X/vtune: 0.93 to 0.98 x today's.
- 10 mV step: overshoot 6 to 22 % (today 4 to 21 %); settles within 0.2 mV in 0.29 to 0.78 us (today 0.09 to 0.15 us); the slow tail of the step is the pole-zero pair; last 1 us of the window: under 0.01 uV peak-to-peak: no sustained ringing.
- Low-pass corner (vtune to VL): 63 to 246 kHz over corners and VDS; 152 kHz at tt, 50 mV.
- gmS/gm3: 5.63 to 6.46 over corners and VDS.
- Output resistance at outp: 3.2 Gohm or more (today 0.69 Gohm or more); input capacitance as today (436 to 543 fF).
- Supply current of the cell (vdd pin): 9.96 uA, today 3.95 uA: +6.0 uA a unit (3 uA a half, the slow tail), at every corner.
- Block estimate: 8 halves and the replica's half: +27 uA on 62 to 178 uA (the sizing model's report, section Supply current by branch), under 300 uA.
- Gate area: 4540 um2 MOS + 72 um2 cap_cmim a unit, today 600 + 72.
- Slow path area a unit: 3940 um2 (MS3/MS4 3168, MST 48, ML 600, RX/RV 120, MC 4).

Saturation margins |VDS| - |VDSsat| of the slow path, worst over corners and VDS:
- MS4: +196 mV (ss_hot, 50 mV).
- ML4a (output, drain on fd): +166 mV (ff_cold).
- MC4: +27 mV (ff_hot); +125 mV or more elsewhere.
- Fast path margins as today's unit (M6 +48 mV, M8 -87 mV at ff_hot, 50 mV; see gm_unit_pin below for today's).

## Variant 2: gm_unit_pin, PMOS triode inputs

Mirror image of gm_unit, per half:
- M1: sg13_hv_pmos, gate = input, source and bulk vdd, drain X; 2 fingers of 6.25 um x 10 um (W/L 1.25, W*L 125 um2).
- M1's W/L: gm 2.24 uS at VDS 50 mV, tt, device alone, against 2.23 uS of today's M1 (W/L 0.3); the ratio 4.2 is uCox 152 over 36 uA/V2.
- M2: sg13_hv_pmos cascode X to output, 4 devices of 8 um x 1 um (4 x today's W for the PMOS's uCox).
- Regulator: folded cascode with NMOS input M3 (X) / M4 (vtune), sg13_hv_nmos 8 um x 4 um.
- Tail M5: sg13_hv_nmos, gate vbn, M6's size (1 um x 10 um): ireg.
- Fold sources M6/M7: sg13_hv_pmos, gate vbp, M5's size (2 um x 4 um): ireg each.
- Cascodes M8/M9: sg13_hv_pmos 4 um x 1 um, gate vbcp.
- Mirror M10 (diode) / M11 (output, gp): sg13_hv_nmos 2 um x 8 um.
- CC: cap_cmim 6 um x 6 um from gp to vdd.
- vbcp, once a unit: PMOS diode MB1 (1 um x 4 um) from vdd, fed by MB2 (sg13_hv_nmos, M6's size, gate vbn): ireg.
- vbcas: not used inside (no NMOS cascode).
- Row-end dummies of the M1 pair: sg13_hv_pmos tied to vdd.

Headroom of the NMOS pair with X near vdd: M3's |VDS| - |VDSsat| is +538 mV or more at every corner and VDS (X up to vdd - 50 mV).

Figures of gm_unit_pin at the five corners:
- Tracking X - vtune: -1.69 to -0.31 mV (limit +-5 mV); both halves equal.
- gm at tt: 1.02 to 1.06 x today's unit.
- gm at other corners: ss_hot 1.28 to 1.35 x (1.06 at 600 mV), ff_cold 0.69 to 0.80 x, ss_cold 0.92 to 0.97 x (0.68 at 600 mV), ff_hot 1.08 to 1.10 x.
- gm spread over corners at 50 mV: 1.58 to 3.13 uS (x 1.98); today 1.27 to 3.77 uS (x 2.97).
- gm(400 mV)/gm(50 mV): 7.3 to 8.4.
- Peak of X/vtune: 1.09 dB worst (ff_cold and ss_cold, 600 mV), today 2.20 dB.
- -3 dB point of X/vtune: 0.60 to 0.81 x today's (M2's larger gate on gp).
- 10 mV step: overshoot 3 to 15 %; settles within 0.2 mV in 0.08 to 0.19 us; no sustained ringing.
- Output resistance at outp: 6.2 Gohm or more; input capacitance 410 to 582 fF (today 437 to 544 fF).
- Regulator and bias current (vdd pin less the M1 branch): 4.98 uA a unit, today 3.95 uA: +1.0 uA (the vbcp diode).
- The M1 branch current flows from vdd through the cell; the block's loads become NMOS sinks.
- Gate area: 713 um2 MOS + 72 um2 cap_cmim a unit, today 600 + 72.

Saturation margins, |VDS| - |VDSsat| (mV; negative: triode), today / pin:

| device | worst today | worst pin |
| --- | --- | --- |
| M1 at 400 mV | -295 (ss_cold) | +33 (ss_cold): out of triode |
| M1 at 600 mV | -95 (ss_cold) | +233 (ss_cold), +107 (ss_hot): out of triode |
| M6 (fold sink / source) | +49 (ff_hot, 50 mV) | +62 (ss_cold) |
| M8 (fold cascode) | -85 (ff_hot, 50 mV) | 0 (ff_hot, 50 mV) |

Cause of M1 leaving triode: VSG = vdd - 1.65 V, 1.35 V at 3.0 V (ss corners), VT 0.7 V and more: Vov about 0.6 V or less.
Today's M1: VGS = 1.65 V at every vdd, Vov about 1.1 V.

## Monte Carlo (tt, VDS 50 mV, 20 instances a run)

| figure | today | 2p | pin |
| --- | --- | --- | --- |
| sigma of X - vtune, seed 7 (mV) | 3.60 | 0.51 | 2.66 |
| sigma of X - vtune, seed 11 (mV) | 2.97 | 0.52 | 2.15 |
| sigma of X - vtune, seed 12 (mV) | 3.47 | 0.58 | 2.25 |
| sigma of X - vtune, three seeds pooled (mV) | 3.36 | 0.54 | 2.36 |
| mean of X - vtune, seed 7 (mV) | +1.34 | -0.21 | -1.57 |
| sigma of vos, seed 7 (mV) | 107 | 12.1 | 68.0 |
| sigma of vos, seed 11 (mV) | 70.1 | 13.7 | 54.9 |
| sigma of vos, seed 12 (mV) | 77.6 | 12.0 | 66.8 |
| sigma of vos, three seeds pooled (mV) | 86.5 | 12.6 | 63.5 |

A sigma of X - vtune from 40 halves is known to about +-11 %, a sigma of vos from 20 instances to about +-16 % (one sigma).
2p: sigma of X - vtune 6.2 x lower than today's; pin: 1.4 x lower.

Shares, seed 7, mismatch on one group alone (sigma of X - vtune / sigma of vos, mV):

| group | today | 2p | pin |
| --- | --- | --- | --- |
| M1 | 0.00 / 1.38 | 0.00 / 1.38 | 0.00 / 0.82 |
| M2 | 0.00 / 0.02 | - | 0.00 / 0.02 |
| input pair M3/M4 | 1.37 / 36.2 | fast path M3..M11 together: 0.45 / 12.9 | 2.09 / 58.2 |
| fold sinks (sources) M6/M7 | 2.77 / 70.7 | (in the line above) | 1.54 / 41.6 |
| mirror M10/M11 | 1.62 / 41.9 | (in the line above) | 1.32 / 35.8 |
| tail, cascodes (and vbcp diode) | 0.08 / 2.1 | (in the line above) | 0.02 / 0.63 |
| slow pair MS3/MS4 | - | 0.24 / 6.3 | - |
| slow mirror ML | - | 0.19 / 4.7 | - |
| slow tail and cascodes | - | 0.00 / 0.07 | - |
| low-pass devices RX/RV | - | 0.00 / 0.00 | - |

-: no such device, or not run (M2 of 2p).

2p: the fast path's share, 0.45 mV, is today's 3.6 mV over 1 + gmS/gm3 (7.1) within the sampling error.
pin: the NMOS input pair (A_VT about 7 mV um, against 4.5 mV um of a PMOS) is the largest share; M1's share falls from 1.38 to 0.82 mV.
pin with M3/M4 at 16 um x 8 um: sigma of X - vtune 2.09 mV, vos 53.8 mV, but peak of X/vtune 8.3 dB (ss_cold): not kept.

## Side by side

X - vtune, p half, mV (today / 2p / pin):

| corner | 50 mV | 100 mV | 200 mV | 400 mV | 600 mV |
| --- | --- | --- | --- | --- | --- |
| tt | +0.48 / -0.10 / -1.05 | +0.45 / -0.10 / -0.98 | +0.40 / -0.10 / -0.88 | +0.33 / -0.11 / -0.72 | +0.26 / -0.12 / -0.58 |
| ss_hot | +0.64 / -0.08 / -0.99 | +0.54 / -0.09 / -0.92 | +0.46 / -0.09 / -0.82 | +0.36 / -0.10 / -0.66 | +0.26 / -0.11 / -0.51 |
| ff_cold | +0.46 / -0.10 / -1.23 | +0.44 / -0.10 / -1.14 | +0.40 / -0.10 / -1.01 | +0.35 / -0.11 / -0.84 | +0.30 / -0.11 / -0.70 |
| ss_cold | +0.28 / -0.14 / -0.75 | +0.25 / -0.14 / -0.70 | +0.22 / -0.14 / -0.62 | +0.16 / -0.15 / -0.47 | +0.10 / -0.16 / -0.31 |
| ff_hot | +1.10 / +0.03 / -1.69 | +0.83 / -0.01 / -1.50 | +0.74 / -0.02 / -1.29 | +0.64 / -0.03 / -1.05 | +0.56 / -0.04 / -0.90 |

gm at 1 kHz, uS (today / 2p / pin):

| corner | 50 mV | 100 mV | 200 mV | 400 mV | 600 mV |
| --- | --- | --- | --- | --- | --- |
| tt | 2.25 / 2.22 / 2.28 | 4.50 / 4.47 / 4.55 | 9.04 / 9.02 / 9.17 | 18.13 / 18.11 / 18.66 | 26.80 / 26.79 / 28.34 |
| ss_hot | 1.27 / 1.25 / 1.71 | 2.53 / 2.52 / 3.39 | 5.11 / 5.09 / 6.75 | 10.36 / 10.34 / 13.24 | 15.63 / 15.63 / 16.60 |
| ff_cold | 3.77 / 3.73 / 2.58 | 7.52 / 7.48 / 5.16 | 14.98 / 14.94 / 10.47 | 29.41 / 29.38 / 21.71 | 42.18 / 42.16 / 33.82 |
| ss_cold | 3.22 / 3.19 / 3.13 | 6.42 / 6.40 / 6.24 | 12.77 / 12.75 / 12.43 | 24.85 / 24.84 / 22.74 | 34.65 / 34.64 / 23.39 |
| ff_hot | 1.45 / 1.43 / 1.58 | 2.89 / 2.87 / 3.13 | 5.82 / 5.80 / 6.30 | 11.78 / 11.76 / 12.83 | 17.84 / 17.82 / 19.60 |

Peak of X/vtune, dB (today / 2p / pin); limit 2.3 dB:

| corner | 50 mV | 100 mV | 200 mV | 400 mV | 600 mV |
| --- | --- | --- | --- | --- | --- |
| tt | 0.03 / 0.92 / 0.02 | 0.37 / 0.73 / 0.23 | 0.80 / 0.66 / 0.50 | 1.26 / 1.17 / 0.76 | 1.48 / 1.45 / 0.86 |
| ss_hot | -0.04 / 0.74 / -0.02 | 0.12 / 0.60 / 0.14 | 0.43 / 0.48 / 0.39 | 0.76 / 0.73 / 0.60 | 0.92 / 0.94 / 0.58 |
| ff_cold | 0.16 / 1.14 / 0.08 | 0.67 / 0.92 / 0.34 | 1.26 / 1.04 / 0.62 | 1.89 / 1.74 / 0.92 | 2.20 / 2.13 / 1.09 |
| ss_cold | 0.19 / 0.85 / 0.41 | 0.68 / 0.68 / 0.75 | 1.23 / 1.10 / 1.06 | 1.78 / 1.74 / 1.07 | 1.97 / 2.00 / 1.09 |
| ff_hot | -0.14 / 0.88 / -0.05 | 0.13 / 0.79 / -0.00 | 0.48 / 0.64 / 0.17 | 0.86 / 0.78 / 0.42 | 1.07 / 1.03 / 0.57 |

2p's peak lies at 0.7 to 1.4 MHz at 50 and 100 mV (and at 200 mV at ss_hot and ff_hot): the slow path's pole-zero pair. The other peaks lie at 1.8 to 13 MHz (the fast loop) or are under 0.2 dB.

-3 dB point of X/vtune, MHz (today / 2p / pin):

| corner | 50 mV | 100 mV | 200 mV | 400 mV | 600 mV |
| --- | --- | --- | --- | --- | --- |
| tt | 8.7 / 8.3 / 6.5 | 11.0 / 10.7 / 7.9 | 13.2 / 13.0 / 9.3 | 15.5 / 15.2 / 10.8 | 17.1 / 16.7 / 11.8 |
| ss_hot | 5.9 / 5.6 / 4.8 | 7.8 / 7.6 / 6.1 | 9.5 / 9.3 / 7.3 | 11.1 / 10.9 / 8.5 | 12.1 / 11.9 / 9.0 |
| ff_cold | 11.3 / 10.7 / 7.8 | 14.3 / 13.8 / 9.4 | 17.2 / 16.8 / 10.9 | 20.5 / 20.0 / 12.5 | 22.8 / 22.2 / 13.7 |
| ss_cold | 11.4 / 10.9 / 8.7 | 14.2 / 13.8 / 10.4 | 17.0 / 16.6 / 12.1 | 20.0 / 19.6 / 13.7 | 22.0 / 21.5 / 14.0 |
| ff_hot | 5.8 / 5.4 / 4.4 | 8.0 / 7.7 / 5.6 | 9.8 / 9.5 / 6.8 | 11.5 / 11.1 / 7.9 | 12.6 / 12.2 / 8.7 |

10 mV step of VDS, overshoot, % (today / 2p / pin):

| corner | 50 mV | 200 mV | 600 mV |
| --- | --- | --- | --- |
| tt | 6 / 9 / 6 | 13 / 14 / 10 | 17 / 17 / 13 |
| ss_hot | 4 / 6 / 5 | 10 / 11 / 10 | 13 / 14 / 11 |
| ff_cold | 8 / 11 / 7 | 16 / 17 / 11 | 21 / 22 / 14 |
| ss_cold | 9 / 11 / 11 | 15 / 16 / 15 | 20 / 21 / 15 |
| ff_hot | 4 / 8 / 3 | 10 / 12 / 7 | 14 / 15 / 11 |

10 mV step of VDS, time to stay within 0.2 mV, us (today / 2p / pin):

| corner | 50 mV | 200 mV | 600 mV |
| --- | --- | --- | --- |
| tt | 0.12 / 0.53 / 0.15 | 0.09 / 0.46 / 0.12 | 0.10 / 0.39 / 0.10 |
| ss_hot | 0.15 / 0.78 / 0.19 | 0.12 / 0.63 / 0.15 | 0.10 / 0.47 / 0.12 |
| ff_cold | 0.10 / 0.39 / 0.13 | 0.10 / 0.35 / 0.10 | 0.09 / 0.31 / 0.09 |
| ss_cold | 0.10 / 0.45 / 0.12 | 0.10 / 0.38 / 0.10 | 0.09 / 0.29 / 0.08 |
| ff_hot | 0.15 / 0.68 / 0.19 | 0.12 / 0.58 / 0.16 | 0.10 / 0.51 / 0.13 |

gm_unit_2p, low-pass corner vtune to VL, kHz:

| corner | 50 mV | 100 mV | 200 mV | 400 mV | 600 mV |
| --- | --- | --- | --- | --- | --- |
| tt | 152 | 149 | 142 | 128 | 114 |
| ss_hot | 89 | 87 | 82 | 73 | 63 |
| ff_cold | 246 | 241 | 233 | 215 | 195 |
| ss_cold | 174 | 169 | 159 | 140 | 119 |
| ff_hot | 125 | 123 | 118 | 108 | 99 |

gm_unit_2p, gmS/gm3 = gm(MS3)/gm(M3):

| corner | 50 mV | 100 mV | 200 mV | 400 mV | 600 mV |
| --- | --- | --- | --- | --- | --- |
| tt | 6.06 | 6.05 | 6.04 | 6.01 | 5.98 |
| ss_hot | 5.70 | 5.70 | 5.69 | 5.66 | 5.63 |
| ff_cold | 6.46 | 6.46 | 6.44 | 6.41 | 6.38 |
| ss_cold | 6.42 | 6.41 | 6.40 | 6.36 | 6.33 |
| ff_hot | 5.72 | 5.71 | 5.70 | 5.68 | 5.66 |

Summary a unit:

| figure | today | 2p | pin |
| --- | --- | --- | --- |
| worst tracking over corners (mV) | +1.10 | -0.16 | -1.69 |
| worst peak of X/vtune (dB) | 2.20 | 2.13 | 1.09 |
| slowest settling of a 10 mV step to 0.2 mV (us) | 0.15 | 0.78 | 0.19 |
| cell current less the M1 branch (uA) | 3.95 | 9.96 | 4.98 |
| gate area MOS + cap_cmim (um2) | 600 + 72 | 4540 + 72 | 713 + 72 |
| sigma of X - vtune, 3 seeds pooled (mV) | 3.36 | 0.54 | 2.36 |
| sigma of vos at 50 mV, 3 seeds pooled (mV) | 86.5 | 12.6 | 63.5 |

## Weaknesses

gm_unit_2p:
- vos sigma at 50 mV is still 12.6 mV a unit: G = (Vov - VDS)/VDS about 19 times 0.54 mV, plus M1's 1.4 mV.
- Largest remaining share: the fast path (0.45 mV); a larger gmS/gm3 (more slow tail current or W/L) divides it further.
- Slow settling: a 10 mV vtune step settles to 0.2 mV in up to 0.78 us (ss_hot), 5 x today's.
- Low-frequency bump of X/vtune up to 1.14 dB at 1.4 MHz (ff_cold, 50 mV), inside the filter's band.
- Area: +3940 um2 a unit, 6.6 x today's MOS area.
- Current: +6.0 uA a unit.
- MC4 (slow cascode, gate vss) has 27 mV of saturation margin at ff_hot.
- Worst peak 2.13 dB against 2.3 dB: 0.17 dB of margin at ff_cold, 600 mV.
- The low-pass resistor is a chain of 10 triode devices; more devices stop ngspice's operating point; its corner moves 63 to 246 kHz with corner and VDS.
- Convergence: the 20-instance Monte Carlo netlist needs dynamic gmin stepping; run time grows faster than the instance count (4: 6 s, 8: 29 s, 12: 80 s, 20: about 3 min); a 40-instance run did not finish in 11 minutes of CPU time.
- MS4's gate on a low-passed vtune, not on vtune: needed for the vtune step (see above).

gm_unit_pin:
- M1 leaves triode at the ss corners: VSG = vdd - 1.65 V is 1.35 V at 3.0 V; 33 mV into saturation at 400 mV and 233 mV at 600 mV (ss_cold); gm(600)/gm(400) only 1.03 at ss_cold.
- gm against today's at the same VDS: 0.69 x (ff_cold) to 1.35 x (ss_hot): the tuning control sees a different VDS range.
- At ss_hot, fc_hi needs about 796 mV of VDS today (the sizing model's report, section THD tuned to fc_hi); with 1.28 x today's gm the variant needs about 620 mV (estimate), where M1 is out of triode.
- Offset gains only 1.4 x in sigma of X - vtune: the NMOS input pair (2.09 mV) replaces today's fold sinks as the largest share.
- A larger NMOS pair (16 x 8 um) lowers it to 2.09 mV total but the loop peaks 8.3 dB: a larger pair needs a new compensation.
- Systematic tracking -0.3 to -1.7 mV (today +0.1 to +1.1 mV).
- M8 (fold cascode) has 0 mV of saturation margin at ff_hot, 50 mV (today's M8: -85 mV there).
- vbcas is an unused pin; vbcp is made inside from vbn (+1 uA a unit).
- Regulator bandwidth 0.60 to 0.81 x today's (M2 is 4 x wider on gp).

Both variants:
- M1 of gm_unit_2p keeps L = 20 um, outside the kit's stated model range (L up to 10 um); gm_unit_pin's devices are all within 10 um.
- Schematic only: wiring capacitance at X, fo, fd and gp is not in the figures; the peaking margins above are before extraction.
- The Monte Carlo is 20 instances a run at tt only; sigmas are known to about +-11 % (X - vtune) and +-16 % (vos).
