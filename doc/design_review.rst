Review table
============

The table below follows every finding on the design of ``lpf`` to the test or run that covers
it. It holds the design review of the plan (R1 to R13, its second section S1 to S5, its third
section T1 to T5, and U1, U3 and V4 of its fourth and fifth sections as they are fixed) and the
findings of the project's own runs (F1 on). An open row names the issue or the signoff/pending
row that will cover it, and a figure names the run that made it.
Severity is blocking when a binding row of the specification, DRC or LVS fails without the fix,
major when a figure, a check or a fault's catch is wrong, missing or never runs, and minor for
reporting, tooling and the order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - With M3's gate on X and its source on vss, VDS(M1) = VGS(M3) >= 0.55 V at tt, so the
       span is 1.1:1 against 5:1 or more, and fc_low or fc_high fails at every corner.
     - blocking
     - Each half holds X with an error amplifier referred to vtune (an sg13_hv_pmos input pair)
       or a common-gate sense device. ``kavsize size`` checks the least VDS at the fastest
       corner against the regulator's floor.
     - The gm bench on the extracted unit cells, whose regulators are a folded-cascode error
       amplifier with an sg13_hv_pmos input pair (M3 on X, M4 on vtune), alone in gm_unit_fast
       and with the slow path in gm_unit_matched. It prints X - vtune (rows matched_track and
       fast_track; gm_unit_track before issue 15) at vtune 50 to 600 mV and at tt's tuned VDS at
       all five corners (see "Figures" and "Figures of the unit cells").
   * - R2
     - Per half dI/gm = dVT + G dVDS + (dI_load/I + dbeta/beta)(Vov - VDS/2) with
       G = (Vov - VDS)/VDS. At 300 kHz VDS is about 85 mV and G about 10, so offset_lo needs a
       sigma(dVDS) of 70 uV a transconductor.
     - blocking
     - ``kavsize size`` models all four terms and the loads and prints the budget term by term
       with areas and the X-node pole. A miss is followed by up to three recorded attempts
       (two-path regulator, sg13_hv_pmos triode inputs, cap_cmim range banks).
     - The offset bench, rows matched_offset_lo and matched_offset_hi (the matched unit's
       input-referred offset at tt's tuned VDS over 40 mismatch samples; gm_unit_offset at
       50 mV before issue 15), held against the model by ``kavsize predict``. ``kavsize predict`` prints the lpf offset term by term (M1 dVT,
       G dVDS, M1 dbeta/beta with the edge terms, each load pair, weighted by the DC node
       equations) with areas and the X-node pole, and tests/test_model.py holds each term
       against a hand figure. The offset study (issue 9, ``make study`` of 2026-12-23, the
       offset study document) swept 289 structures and proved four units by schematic Monte
       Carlo (200 samples, seed 7), every Monte Carlo term within 0.89 to 1.11 of the model's.
       The second round (damped on V2, ``make study`` of 2026-12-23) holds the matched unit's
       X - vtune and offset by a 200-sample Monte Carlo at tt's tuned VDS of both band edges
       within 0.92 to 0.99 of the model. Open: the committed sizing predicts 3 sigma 7.654 mV at
       fc_lo and 7.399 mV at fc_hi at 352.9 uA (``make sizing`` of 2026-12-24, issue 22). At
       fc_lo the sigma is 1.782 mV from the regulators' G dVDS, 1.359 mV from M1's dVT, 1.018 mV
       from M1's dbeta and 0.671 mV from the V1 loads. Of the five attempts recorded by ``make
       study`` of 2026-12-23, the least offset is 6.71 and 6.54 mV at 357 uA (a larger slow
       path).
   * - R3
     - Offset and THD measured at the control ends fall outside the band at most corners (fc
       at the lowest control is about 220 kHz at tt), so every corner's spread is stacked
       into G.
     - major
     - Offset and DC gain on mismatch are measured tuned to 300 kHz and 1.5 MHz, THD tuned to
       1.5 MHz and supply tuned to each band edge. The control is found by a count-limited
       bisection.
     - The model predicts offset, THD and supply tuned to 300 kHz and 1.5 MHz (a bisection of a
       fixed 48 steps on VDS, the control there from the replica's current) and flags a band
       edge outside the control ends. Open for the benches: kavsize:bench:offset, thd, supply.
   * - R4
     - The replica loop and both CMFB loops close inside lpf. A deck can read an inner net but
       cannot cut it, so tune_loop_pm and cm_loop_pm could never be judged after extraction.
     - blocking
     - lpf has a loop-break pin pair for each loop (vtune_o/vtune_i, cm1_o/cm1_i, cm2_o/cm2_i),
       open inside the cell. Every bench closes them with 0 V sources, the loop benches put the
       probe there and the parent closes them in metal.
     - Open: lpf and its break pins are not built (kavsize:cell:lpf, kavsize:bench:tuneloop,
       cmloop).
   * - R5
     - A corner list of tt, ss, ff names no corner of the sign-off run, and one "ss" prediction
       cannot match both ss_hot and ss_cold (fc per unit of control differs by about 1.5x).
     - major
     - kavsize reads the [[corner]] table of the specification and keys every prediction by
       corner name. A process name expands to its corners, and the control range is chosen
       against all five.
     - ``kavsize char`` keys every table by model corner and temperature. kavsize/corners.py
       reads the [[corner]] table (process, vdd, temp, cap factor bcs 0.9 and wcs 1.1, read
       against the kit's cornerCAP.lib in a test), expands a process name (ss: ss_hot, ss_cold)
       and stops on an unknown name (nokit) with the names allowed (tests/test_corners.py,
       tests/test_char.py). ``kavsize predict`` keys every figure by corner name (issue 4).
       ``kavsize size`` chooses the control range against all five corners (ictl_min the least
       control that tunes the slowest range to fc_lo/1.05 at any corner, ictl_max the greatest
       that tunes the fastest to 1.05 fc_hi), and the range code keeps VDS inside the control
       range at each corner (issue 5).
   * - R6
     - The optimiser picks N = 6, the schematic draws 4 and the layout 6, so LVS fails and the
       schematic bench simulates 4 cells against a prediction of 6.
     - blocking
     - Counts are structure. kavsize writes the arrays as generated subcircuits, committed under
       [[rebuilt]], the .param holds only sizes and currents, and a test compares the instance
       counts with the sizing json.
     - ``kavsize size`` writes the counts and the structure to sizing/lpf_bridge.counts.yaml and
       the arrays as generated SPICE subcircuits (sizing/lpf_arrays.spice: gm_array of N
       gm_unit instances, cap_c1 and cap_c2 in banks). The sign-off run's [[rebuilt]] entries
       hold the committed files to the ones CI rebuilds, and tests/test_size.py counts the
       instances of the committed and of a rebuilt arrays file against the sizing json
       (issue 5). Open for the schematic and layout that will instance the arrays:
       kavsize:cell:cap_array, kavsize:cell:lpf.
   * - R7
     - ``signoff sim`` and ``signoff run`` empty their report folder first, so ``kavsize bench``
       and a whole run erase each other's results, and in a fault copy ``kavsize check`` fails
       on the clean copy, so the fault is no catch.
     - major
     - ``kavsize bench`` always writes to build/kavsize/bench/VIEW. ``kavsize check`` reads
       measured values only from there and the verdict only from a finished run, and the
       gm_saturation_form command is self-contained.
     - The gm second opinion (``kavsize gmcheck``) runs after the whole sign-off run, reads its
       typical run.log and writes nothing under build/signoff. Open for kavsize bench and check
       (kavsize:command:bench, check).
   * - R8
     - Dropping 1 of 14 C1 units moves f-3dB by -0.14% (f0 up 3.8%, Q down to 0.681), so a
       dropped C1 unit is never caught.
     - major
     - dropped_cap_unit drops a C2 unit, which moves f-3dB by about 1/(4M), and the sizing
       report prints that shift beside the fc_low margin. The margin is never shrunk to catch
       the fault. F5 corrects the shift, and T4 moves the fault back to C1 on the V2-damped
       biquad.
     - ``kavsize predict`` prints the exact f-3dB shift of one dropped C2 unit beside the fc_low
       margin at every corner (hand start point: +5.0 to +5.9% against margins of +13 to +48%).
       See F5 for the size of the shift. Open: kavsize:cell:cap_array,
       kavsize:fault:dropped_cap_unit.
   * - R9
     - A sigma from 40 samples scatters by +-22% (95%), so a right prediction fails the 20% band
       one draw in twenty and flips with the seed.
     - major
     - The offset prediction is compared with a separate 200-sample run at tt (+-10%), and the
       40-sample rows stay the gate. The model includes M1's dbeta term.
     - Open: kavsize:check:prediction.
   * - R10
     - One of N input units 15% narrow shifts the offset by about 143/N mV (36 to 71 mV), so a
       null search sized for +-6 mV fails every sample and the void run is a crash, not a catch.
     - major
     - The offset bench measures across +-0.3 V (or the output at zero input over the DC gain).
       Every fault that touches the design is built by ``make netlist gds`` in its copy, and
       removed_dummy rebuilds the GDS before the layout check reads it.
     - The layout generator reads the sizing, so a fault build can be ``make netlist gds``.
       Open: no fault is planted yet (``kavsize:fault:*``).
   * - R11
     - Offset-sized M1 (about 290 um2 a side) puts 2.4 pF of gate on V1, so the eight branches
       draw 293 uA before IB2, replica, CMFB and bias, about 373 uA in all.
     - blocking
     - The whole sum is the optimiser's objective and a constraint at every corner at the band
       edges, with the gate capacitance that the offset share implies.
     - The model sums the supply current by branch tuned to each band edge at every corner
       (transconductor branches, unit regulators, replica, CMFB and replica amplifier as stated
       estimates, bias, ictl), and tests/test_model.py holds the sum against a hand figure.
       ``kavsize size`` minimises its worst corner under the other constraints, with the
       regulators by role and the supply at the points the code rule picks. Open: its best point
       predicts 352.9 uA at ff_cold tuned to 1.5 MHz, traded against offset (``make sizing`` of
       2026-12-24, issue 22). The sizing before it predicted 403 uA (``make sizing`` of
       2026-12-23), and the first topology's 451 uA. The least supply among the second round's
       attempts is 274 uA at 11.4 mV (a lower V1 common mode, ``make study`` of 2026-12-23). The
       measurement waits for kavsize:bench:supply.
   * - R12
     - No point meets offset_lo, so ``kavsize size`` exits non-zero and no netlist, layout or
       sign-off run is made on any landing.
     - major
     - The sizing always writes its best point and names each predicted miss. It exits non-zero
       unless each miss is accepted by name, and the Makefile accepts only the rows that stand
       in signoff/pending.
     - ``kavsize size`` writes its best point (no design-margin violation, then the least worst
       normalised violation), names each predicted miss with its figure and exits 1 unless each
       miss of a binding row is accepted by name (``--accept-miss ROW``). ``make size`` passes
       only the rows that stand in signoff/pending (lpf:spec:ROW), and a stretch row's miss
       gates nothing. tests/test_size.py runs the infeasible path with and without the
       acceptance. ``make sizing`` of 2026-12-24 (issue 22) predicts offset_lo 7.654 mV,
       offset_hi 7.399 mV and supply 352.9 uA, each accepted because its row stands in
       signoff/pending. The stretch row dynamic_range (51.13 dB at ff_cold) is printed and gates
       nothing.
   * - R13
     - Sign-off with five faults adds up to 32 to 42 min on 2 cores, and the seven planned work
       items hold about 63 hours.
     - minor
     - The bench contract gives counts (THD settles, then takes one coherent period of 100 kHz
       at 1,024 points, and every search has a fixed number of steps). Each item records its
       seconds a run, and the work is split into about twenty issues of about three hours.
     - The CI budget gives seconds per DRC, LVS, PEX and gm bench run, and of ``kavsize char``,
       with counts. Covered for what issues 2 and 3 add.
   * - S1
     - Inputs that start near vdd pull V1 low, and V2 rises to vdd and stays there, because the
       steered part cannot supply what gm4 sinks. Every bench that starts from an operating
       point finds the balanced state.
     - blocking
     - The loads are sized so that only the balanced state is stable, and a transient from each
       rail to vcm is judged at every corner and band edge.
     - The railstart bench on lpf_core (issue 16) starts both inputs at each rail at every corner
       and both band edges; see T3 for its figures. Open for the lpf block (kavsize:cell:cmfb).
   * - S2
     - With M1 near 200 um2, V1 carries two gates and V2 one, so the total C2/C1 falls toward 1.2
       and Q toward 0.9 while the -3 dB corner and the 1 kHz gain still pass. Nothing measures
       Q.
     - major
     - C2/C1 is set on the total node capacitance, and Q is printed at both band edges.
     - The model counts the M1 gates on each node (cgg from the triode table), the output load
       and the estimates in C1 and C2, and prints Q at the control ends and band edges (hand
       start point, c1_units 2, c2_units 12: Q 0.64 to 0.73). The gate loading it rests on is
       measured as cin_ff of one gm_unit half (see "Figures"). ``kavsize size`` (issue 5) sets
       C2 = 2 C1 on the total node capacitance in every range (banked units 2 M on C2, and trim
       units always in that match the gates, output load and wiring) and holds Q within 10% of
       0.707 tuned to both band edges at every corner, 0.702 to 0.742 predicted on the committed
       sizing (``make sizing`` of 2026-12-24, issue 22). Open for the block: the rules stand in
       kavsize:cell:lpf, kavsize:cell:cap_array and kavsize:bench:tune.
   * - S3
     - The triode current rises about 4.4x over the band while a load biased from ibias does
       not, so the outputs rail at one end.
     - blocking
     - The fixed load part is biased from a scaled copy of ictl from the replica, and the CMFB
       trims the remainder.
     - lpf_core's V1 load takes load1_fixed of load_units units from the ictl copy at pin ifix;
       the benches make the copy from a dummy unit half at vtune with its gates at vcm (issue
       16). Open: the replica that sends it (kavsize:cell:replica).
   * - S4
     - At G = 15 the regulators are left 47 uV each, which needs input devices of about
       18,000 um2. Measured on gm_unit it is worse (X - vtune sigma 2.8 to 3.0 mV a half, the
       unit's offset at VDS 50 mV sigma 66 to 85 mV).
     - blocking
     - The offset study moves before every other cell (architecture, section 9).
     - The offset study (issue 9) ran before any other cell. It swept the model over 289
       structures (input device, internal common mode, folded or two-path regulator and its
       sharing, coarse ranges by unit cells or cap_cmim banks with a VDS window, M1 size, loads)
       and ran the schematic Monte Carlo of the best of each kind (studies/variants/: a two-path
       regulator unit and a PMOS-input unit, today's unit as the baseline). Open: offset_lo is
       out of reach inside 300 uA with 10% margin (see R2). The three proved attempts stand as
       the record (two-path regulator 26.5 mV at fc_lo and 202 uA, sg13_hv_pmos inputs 220 mV
       and 185 uA, cap_cmim range banks with the two-path regulator 6.65 mV and 394 uA), and the
       last is the structure carried to issue 5.
   * - S5
     - With the output load undefined, 2 pF a side on outp/outn lowers the corner from 1.5 to
       about 1.14 MHz and Q to 0.62.
     - blocking
     - The spec file's load C is the output load. It is counted in C2 and driven by every
       bench.
     - spec/lpf_bridge.yaml defines load_c (0.5 pF a side), the model counts it in C2, and
       ``kavsize size`` (issue 5) counts it in C2 and its trim units. Open for the bench: the
       rule (the sizing defines the load of every transconductor, the next stage's input
       included, and the tune bench drives it) stands in kavsize:bench:tune.
   * - T1
     - With one range code a chip, 300 kHz and 1.5 MHz need VDS 5:1 apart at tt, so 300 kHz
       lands near 0.13 V with G near 6.3 and offset_lo comes to about 11 mV. A comparator on
       vtune cannot pick a code that does the tuning itself.
     - blocking
     - The code is a control with pins of lpf. Tuned to F, it is the fastest code whose tuned
       vtune stays under the window top, which a comparator can step while the master loop
       holds F. The benches read the sizing's code table and print code and vtune, fc_low is
       taken at the slowest code and lowest ictl and fc_high at the fastest code and highest
       ictl.
     - ``kavsize size`` and ``kavsize predict``: C1 and C2 as binary cap_cmim banks of B bits
       (B enumerated, 4 chosen), tuned to F the fastest code whose VDS lies in the window, the
       window narrowed at each corner to the control range; sizing/lpf_codes.tsv holds the code,
       ictl, VDS and G of each corner and band edge. tests/test_code_pick.py holds the pick with
       unequal candidates in both orders, ties and each window edge. The committed sizing
       (``make sizing`` of 2026-12-24, issue 22) has a window of 86 to 519 mV. It puts tt at
       code 11, VDS 237 mV, G 2.81 tuned to 300 kHz and at code 0, VDS 247.4 mV, G 2.632 tuned to
       1.5 MHz.
   * - T2
     - V2 carries 0.5 pF of load, two gates of about 0.46 pF and 0.13 pF of wiring, so
       sqrt(C1 C2) is near 2.2 pF, not 1.6 pF. A code chosen for the window top at every corner
       draws 380 to 415 uA at ff_cold, since a slower code is a larger C and gm.
     - blocking
     - The fastest code inside the window at every corner, with W/L set so that ss_hot reaches
       1.5 MHz near its window top (tt near 0.4 V, G near 1.3). The supply is computed at the
       points the rule picks, with one regulator a transconductor half from the start. The
       second estimate (architecture, section 2) gives about 250 uA and 5.9 mV, with no margin.
     - ``kavsize size`` computes the supply at the points the code rule picks at every corner and
       band edge; one regulator a transconductor half is a structure option by role (the sizing
       takes it for both roles). Against the second estimate, the committed sizing predicts
       352.9 uA at ff_cold tuned to 1.5 MHz (code 1, since the control range's bottom lies over
       code 0's VDS there) and 3 sigma 7.654 mV at 300 kHz (``make sizing`` of 2026-12-24,
       issue 22). Open: both rows miss (R2, R11).
   * - T3
     - Started at vdd, V1 falls, gm3 turns off and V2 rises until gm4 sinks V2's fixed load,
       while gm2 sinks as much from V1. Back at vcm, V1 stays low unless the steered range
       exceeds the branch current (an ideal half circuit stays at V1 0.54 to 0.58 V with 0.5 to
       0.9 of it, and from vss it needs 2x).
     - blocking
     - Each CMFB steers about two branch currents, or a common-mode start-up clamp is added. The
       rail-start bench judges it.
     - V2's load is all steered by CMFB2, whose bleed gives it three times its balanced current,
       and V1's fixed part is 14 of 16 units. Rows core_v1_cm, core_v2_cm, core_vod and
       core_ripple of the railstart bench (issue 16): from either rail, at every corner and both
       band edges, V1 settles to vcm_int (1.42 V) within +6.7 to +20.4 mV and V2 to vcm within
       -16.4 to -7.9 mV (whole sign-off run of 2026-12-24, issue 22, core in schematic, units
       extracted). Open for the lpf block (kavsize:cell:cmfb).
   * - T4
     - With Q = sqrt(C2/C1), a lost C2 unit raises w0 and lowers Q by the same half, so the
       -3 dB corner holds to first order (ideal deck: -0.10% for 1/16 of C2). A lost C1 unit
       moves it by +3.2%.
     - major
     - dropped_cap_unit drops a C1 unit, and the model's shift formula and the report's margin
       follow the new H(s). The tuning-range check compares fc at the control ends with the
       prediction.
     - kavsize.equations.biquad_f3db_dropped_unit against the ideal deck of the V2-damped
       biquad (tests/test_biquad_v2_deck.py: 16 C1 units and 8 C2 units of 125 fF, a C1 unit
       +6.556% against +6.556% in the deck, a C2 unit -0.441% against -0.441%). ``kavsize
       predict`` prints both shifts beside the fc_low margin: +2.81 to +2.86% for a C1 unit and
       -0.01 to -0.08% for a C2 unit on the committed sizing (``make sizing`` of 2026-12-24,
       issue 22).
       A C2 unit's shift is second order, about -0.28 (unit/C2)^2, so it stays under 0.5% only
       from about 8 units of C2 on. Open: kavsize:fault:dropped_cap_unit.
   * - T5
     - A one-integrator test block has no V1-V2 loop, so its rail start and loop probe pass by
       construction. The latch of T3 and the right-half-plane common-mode root (0.52 w0 at
       C1 = 2 C2) would appear only after its layout is signed off.
     - minor
     - The biquad's common-mode core (all four unit arrays, both node pairs, loads, both CMFBs)
       is drawn first in schematic (architecture, section 9, item 8), and its layout follows
       once the rail start and both probes pass.
     - lpf_core (issue 16) holds all four unit arrays, both loads, both CMFBs and the cap banks,
       in schematic. Rows core_cm1_pm and core_cm2_pm (cmloop bench): 58.6 to 80.3 deg and 56.9
       to 87.7 deg at every corner and both band edges (whole sign-off run of 2026-12-24,
       issue 22, core in schematic, units extracted). Open: the core's layout
       (kavsize:make:layout, kavsize:cell:cmfb, kavsize:cell:cap_array).
   * - U1
     - The model counted the replica as a whole unit half with the two-path regulator, fed krep
       ictl, so the replica and the control drew 79.5 of the 403 uA predicted at ff_cold tuned
       to 1.5 MHz (the fourth review, on the sizing of 2026-12-23).
     - major
     - The replica is modelled as the plan draws it: a dummy of one finger of M1 out of n
       (m1_nf, a sizing variable of 2 to 8, even for the unit cells' ABBA row) with a folded
       regulator, so ictl is a unit half's current over n (kavsize.model.Model.vds_for_ictl,
       supply). krep is gone from the sizing.
     - tests/test_model.py (the control by hand with n, the replica's share halved at twice the
       fingers, the supply by hand and by place). ``make sizing`` of 2026-12-24 (issue 23) picks
       n 6 and gives the replica 14.8 to 17.6 uA at the code table's points (the sizing report,
       "Supply current by branch"). Open: the replica cell itself (kavsize:cell:replica).
   * - U3
     - The table's cdd is PSP's intrinsic drain capacitance, without the drain junction and the
       gate-drain overlap: V2's load of 435 um by 20 um carries cdd 7 fF against a junction of
       105 fF, so C1 and C2 were short by about 0.1 pF each.
     - major
     - kavsize char's gm/ID table gains the junction's bottom, STI-edge and gate-edge parts and
       the overlap a unit (kavsize.tables.Tables.drain_cap, the kit's AD and PD, which Magic's
       generator draws). The model counts every drain on V1 and V2 as lpf_core draws it: M2 of
       each output, the load units and steered devices, CMFB's sense gate, and each switched-off
       bank in series with its open switch.
     - make charcheck (drain_cap of a 435 um sg13_hv_pmos and an 8 um, two-finger sg13_hv_nmos
       within 0.3% of an ngspice operating point) and tests/test_model.py (the node parts by
       hand). The core_ac bench reads C1 and C2 in place from the shift of f90 with a 1 pF probe:
       C1 0.988 to 1.019 and C2 0.928 to 1.053 of the model at every corner's code table points
       (whole sign-off run of 2026-12-24, issue 23, and make predict on it; C2 as the bench reads it through the transconductors' lag,
       F17).
   * - V4
     - The supply left out the loads' junctions (U3) and the ictl copies to the loads' fixed
       parts, and counted each CMFB as 4 uA against two tails of half a branch current as
       drawn: the drawn core drew 308 to 359 uA against the model's 264 to 315 uA for the same
       branches at the fourth review.
     - major
     - The supply counts every drawn branch by its place: in lpf_core from vdd the branches,
       regulators, the ifix diode, the CMFB tail diode and both CMFBs' 2 cmt_m ifix; from vcm the
       vcm_int divider; the replica and the bias apart (kavsize.model.Model.supply, where). The
       tail ratio cmt_m stays 2, the one value at which the rail start settled (F15).
     - The core_ac bench reads lpf_core's vdd and vcm currents at every corner's code table
       points: vdd 0.937 to 0.950 and vcm 0.909 to 1.041 of the model (whole sign-off run of 2026-12-24, issue 23, and make predict on
       it, within 10% and 20%). tests/test_model.py and tests/test_predict_core.py.
   * - F1
     - M1's gate-drain capacitance feeds the input into X, which the regulator holds only up to
       its own bandwidth. The unit's gm at 1 MHz departs from its 1 kHz value most at the lowest
       VDS (gm1m_us against gm_us in the gm bench, see "Figures").
     - major
     - None yet. The model (issue 4) uses the low-frequency gm and does not count it.
     - Open. gm1m_us is printed by the gm bench and not judged.
   * - F2
     - The regulator's mismatch (input pair 8 um x 4 um, sinks 1 um x 10 um, mirror 2 um x 4 um)
       gives several mV of X - vtune a half, which G = (Vov - VDS)/VDS multiplies by about 14 at
       vtune 50 mV.
     - blocking
     - The two-path regulator of the offset study, with S4.
     - The model's regulator term (pair, fold sinks, mirror) against the offset study's
       schematic Monte Carlo of today's unit (200 samples, seed 7). X - vtune sigma is
       3.18/2.71 mV (p, n) against 3.04 mV at tt, VDS 71 mV, and 3.19/2.71 against 2.93 mV at
       ff_cold, VDS 41 mV. The fold sinks carry 65% of the variance. The two-path variant brings
       it to 0.30 to 0.54 mV (Monte Carlo) and 0.31 to 0.60 mV (model). Open with S4.
   * - F3
     - The regulator's closed-loop bandwidth is 4.7 to 4.9 MHz at vtune 50 mV at the hot
       corners, under the plan's X-node bound of 10x the highest fc (15 MHz). At 600 mV it is 9.8
       to 17.6 MHz (gm bench, see "Figures").
     - major
     - ``kavsize size`` holds the bandwidth at least 5 fc for both regulator roles (a design
       margin: without it an exploratory run starved the fast loop to 2.2 fc) and reports it
       against 10 fc, because M3 is held at 8 um for the peaking (F9).
     - The model (issue 4) predicts the loop's closed-loop bandwidth (two poles: gm(M3) over the
       compensation and M2's gate, times the follower gain gm(M2)/(gm(M2) + gds(M1)), and the X
       node's pole) within 0.96 to 1.12 of the gm bench's reg_bw_mhz at the five corners and
       vtune 50 to 600 mV (``make modelcheck``). Open: tuned to 1.5 MHz the committed sizing
       predicts 5.6 (ff_hot) to 8.4 (ss_cold) times fc, over the floor of 5 and under the bound
       of 10 (``make sizing`` of 2026-12-24, issue 22). It was 6.6 (ff_hot) to 10.0 (ss_cold)
       times fc on the hand start point (``make predict`` of 2026-12-23), 6.5 fc at worst
       (ff_hot) on the first round's sizing and 6.2 fc (ff_hot) on the second round's (``make
       sizing`` of 2026-12-23).
   * - F4
     - The kit's mismatch of the current factor has, beside its area term (factuo, A_beta
       0.5 %um nmos, 0.4 %um pmos), edge terms from a 3 nm sigma of W and of L (0.3 %um each).
       On a square device they carry 0.72x (nmos) to 1.1x (pmos) the area term's variance, so
       A_beta/sqrt(WL) alone under-reads dbeta/beta by 24% (nmos) to 31% (pmos).
     - major
     - The offset model (issue 4) takes all three terms of the fit
       (kavsize.tables.Tables.sigma_beta).
     - ``kavsize char`` (build/char/summary.md, ``make char`` of 2026-12-23). A pair's sigma of
       dbeta/beta by geometry is 0.87 to 1.03 of the kit's three terms together, with a fit of
       C_W 0.25 to 0.30 and C_L 0.29 to 0.31 %um against the kit's 0.3.
   * - F5
     - R8 gives the f-3dB shift of one dropped C2 unit as about 1/(4M), which is f0's shift
       alone. Q = sqrt(C1/C2) rises too and moves the -3 dB point about as much again, so the
       exact shift is about 1/(2M) (8 units of 0.25 pF, C1 1 pF: +13.8% against 12.5%).
     - major
     - The model computes the exact shift (kavsize.equations.biquad_f3db_dropped_unit). The
       design review is not edited, so this row carries the correction.
     - tests/test_equations.py records the exact shift.
   * - F6
     - With a current-defined replica and the hand start sizing, no control range covers the
       band at all five corners. At ss_hot the triode current tops out near 11.8 uA at VDS 1 V,
       while ff_hot needs 14.5 uA and tt 13.6 uA to tune to 1.5 MHz.
     - blocking
     - Coarse ranges by cap_cmim range banks (issue 5).
     - ``kavsize predict`` (``make predict`` of 2026-12-23) predicts fc_high 0.97 MHz at ff_hot
       with ictl_max 11.7 uA, and tt, ff_cold and ff_hot outside the control range tuned to
       1.5 MHz. With cap_cmim range banks ``kavsize size`` finds a control range (8.02 to
       12.85 uA) that tunes both band edges at all five corners inside the triode span (``make size``
       of 2026-12-23).
   * - F7
     - The DC gain on mismatch fails at the bottom of the band too, because dVDS/VDS moves each
       half's gm (3.0 mV over 84 mV at tt, 300 kHz).
     - blocking
     - The structure of the offset study, with S4.
     - Predicted 3 sigma 0.94 dB against 0.5 dB on the hand start point (dc_gain_mc_lo, ``make
       predict`` of 2026-12-23). The committed sizing predicts 3 sigma 0.03832 dB tuned to
       300 kHz and 0.03699 dB tuned to 1.5 MHz (``make sizing`` of 2026-12-24, issue 22). Open
       with S4.
   * - F8
     - The V1 load's current is three halves', so its dI/I enters the offset as
       3 (Vov - VDS/2), and the load pairs are a large term at the top of the band.
     - major
     - None yet. The loads are sized by the offset study and the CMFB cell.
     - Predicted 20% of the offset variance tuned to 1.5 MHz on the hand start point with the
       stated load estimate (40 um x 4 um a side, ``make predict`` of 2026-12-23). On the
       committed sizing the V1 load pairs carry 6.9% of it at 300 kHz and 7.1% at 1.5 MHz
       (``make sizing`` of 2026-12-24, issue 22). Open: the loads are issue 9's and the CMFB
       cell's.
   * - F9
     - The regulator's X/vtune peaking grows with the width of its input pair M3, and the
       model's two-pole loop does not predict it. On the schematic at ff_cold, ireg 1.48 uA,
       vtune 50 to 600 mV, it is 0.0 to 2.1 dB with M3 8 um, 1.4 to 7.3 dB with 16 um and 8.0 to
       27.1 dB with 35.36 um (``signoff sim`` of 2026-12-23 on sizings that differ in M3 alone).
       A fold-node pole from the tables (about 340 MHz) does not explain it.
     - major
     - ``kavsize size`` holds M3 at most 8 um and ireg at most 1.5 uA (its setup), where the
       bench measured at most 2.1 dB.
     - Open: the third pole (or the feed-forward through the pair's gate capacitance) is not in
       the model. The first optimiser run, with M3 up to 40 um, chose 35.36 um, and the whole
       sign-off run of that sizing printed 21.3 dB (row gm_unit_reg_peak, stretch) and failed
       DRC rule LU.a on the wide PMOS pair. On the committed sizing (M3 7.44 um, ireg 1.15 uA)
       the matched unit peaks by 1.30 to 2.60 dB, over 2.3 dB at 6 of 35 points and most at
       ff_cold, and the fast unit by at most 1.00 dB (rows matched_reg_peak and fast_reg_peak,
       stretch, whole sign-off run of 2026-12-24, issue 22).
   * - F10
     - The drawn gm_unit kept the folded regulator alone; the sizing's two-path regulator of
       the matched transconductors was not drawn, so the unit's offset row read 3 sigma
       238.7 mV at vtune 50 mV (the folded regulator's dVDS times G).
     - major
     - Two cells from one generator with the same M1, M2 and input row: gm_unit_matched (gm1,
       gm2) with the two-path regulator of the sizing, its slow pair MS3/MS4 interleaved
       common-centroid, and gm_unit_fast (gm3, gm4) with the folded one. The sizing has one
       unit a transconductor, so each unit holds the regulator of its transconductor half.
       ``kavsize drawn`` holds the drawn devices against the sizing.
     - Closed. Both cells passed DRC, LVS and PEX in the whole sign-off run of 2026-12-23
       (issue 15) and pass again on the committed sizing in the whole sign-off run of 2026-12-24
       (issue 22). In the latter the matched unit's offset at tt's tuned VDS is 3 sigma 5.83 mV
       about the mean at fc_lo and 5.61 mV at fc_hi (40 samples, extracted), against 5.22 and
       5.04 mV predicted (ratios 1.117 and 1.113). See "Figures of the sizing of issue 22", and
       "Figures of the unit cells" for the first run.
   * - F11
     - The slow path's cascode MC3 (gate at vss, bulk on its source) sets the slow pair's
       drain at its VSG. Drawn 1 um x 1 um, it left MS3 with no VSD at ss_hot, so X fell to
       vss at vtune 50 and 100 mV (X - vtune -50.0 and -99.96 mV) and was 27.6 mV low at
       200 mV (whole sign-off run of 2026-12-23, extracted, before the fix). The model has no
       term for the slow path's headroom.
     - major
     - MC3 and MC4 are 10 um x 1 um (the sizing's fixed part): X - vtune at ss_hot is then
       -1.54 mV at 50 mV and -0.30 mV at 600 mV.
     - The matched_track row at every corner (see "Figures of the unit cells"). It reads -1.11 to
       -0.18 mV, lowest at ss_hot, in the whole sign-off run of 2026-12-24 (issue 22). Open: the
       slow path's headroom (VSD of MS3 about 0.13 V at ss_hot, 50 mV, plain ngspice on the
       unit's netlist) is not a constraint of ``kavsize size``.
   * - F12
     - Each unit's gm lags by its regulator's bandwidth (about 10 MHz). At fc_hi the phases of
       gm2 and gm3 at f0 (6.7 to 7.6 deg each at tt) lower 1/Q by their sum, so Q is 0.82 to
       0.94 against the sizing's 0.71 to 0.74, and the -3 dB corner lands 10 to 20% above
       1.5 MHz (core_ac: 1.66 to 1.81 MHz, whole sign-off run of 2026-12-24, issue 16, core in
       schematic, units extracted). The sizing's q margin does not count it.
     - major
     - ``kavsize predict`` holds core_ac against the model with Q from 1/Q less the two phases
       (equations.q_with_excess_phase; tests/test_predict_core.py against the pole pair of a
       biquad with one-pole gm2 and gm3): every corner within 20%, Q ratios 0.897 to 1.051
       (``make predict`` on the whole sign-off run of 2026-12-24, issue 22).
     - Open: the optimiser's q margin and the code table do not count the excess phase. The
       stretch row core_q_hi prints the miss, 0.822 to 0.943 against at most 0.778, with the
       -3 dB corner tuned to 1.5 MHz at 1.645 to 1.796 MHz (core_ac, whole sign-off run of
       2026-12-24, issue 22). Named in the reason of kavsize:check:prediction.
   * - F13
     - With half of V2's load fixed and CMFB2 steering the rest to twice its balanced value, the
       core's operating point from the rail at vss held V1 at 3.15 V and V2 at 0.82 V (plain
       ngspice, tt, first schematic of issue 16): gm3, its gate at V1, sank more than V2's load
       could give, and gm2 (gate at V2) sank too little from V1 for V1 to fall.
     - blocking
     - V2's load is all steered, with the bleed, so its range is three times the balanced
       current, and V1's fixed part stays at 14 of 16 units for its matching.
     - The railstart rows (T3). The from-vss runs recover slowly at the hot corners: at ss_hot,
       fc_hi, V1's common mode moved 1.06 mV p-p from 70 to 80 us and 0.096 mV from 140 to
       150 us (signoff sim of 2026-12-24), so the bench runs 150 us.
   * - F14
     - kavsize size optimised on the spec file's figures but judged the report's binding rows,
       the list of misses and its exit status on the limits file's: a spec with a 100 to
       500 kHz band was reported as missing fc_high against 1.5 MHz, and one with 10 mV and
       500 uA against 6 mV and 300 uA (the fourth review).
     - minor
     - The spec file's band, offset, THD and supply current are the limits of those rows
       everywhere (kavsize.predict.judged_rows); each limit names its source, and a spec that
       disagrees with the limits file is said so at the start of the run and of the report.
     - tests/test_size.py and tests/test_predict.py with the specs of tests/cases
       (spec_band_100k_500k.yaml, spec_offset_10_supply_500.yaml): report, misses and exit
       status follow the spec's figures, and missing or garbled fields fail.
   * - F15
     - With V2's steered ratio held at 13 for vcm_int 1.42 V, the sizing of issue 23 (vcm_int
       1.558 V, so gm3 carries nearly gm4's current) left V2 22 to 40 mV under vcm and V1 25 to
       68 mV over vcm_int from both rails (railstart, schematic, 2026-12-24), outside rows
       core_v2_cm and core_v1_cm. The CMFB tail ratio cannot move alone: at cmt_m 1 the core
       latched at the rails at every corner, at 3 and 4 V2 sat 81 to 213 mV above vcm.
     - major
     - kavsize size sets st2_m so that CMFB2's diode and bleed take half its tail with V2 at vcm
       (at tt, the window's middle); cmt_m stays 2.
     - The railstart rows at every corner and both band edges: V1 +2.3 to +8.4 mV, V2 -8.0 to
       -3.2 mV (whole sign-off run of 2026-12-24, issue 23).
   * - F16
     - The core benches name gm_unit_matched alone (their dummy half), so signoff extracts only
       that cell: gm3 and gm4 in lpf_core run as gm_unit_fast's schematic, which the README
       called extracted.
     - minor
     - The README says which view each unit takes in the core benches.
     - Open: the lpf block's benches (issue 28) should run both units extracted.
   * - F17
     - The core_ac bench reads C2 from the fall of f90 when a probe is added, and the
       transconductors' lag moves f90 with Q: C2 read 8.5 to 16% over the model at fc_hi on the
       sizing of 2026-12-23, C1 within 2%.
     - minor
     - ``kavsize predict`` compares the model's node totals as the bench reads them: the probe
       added to the biquad with each transconductor a pole at its regulator's bandwidth
       (equations.node_reading).
     - tests/test_core_decks.py: the bench on the ideal stand-in with a 7 deg lag against the
       hand solution within 1%, and node_reading against it within 1e-4.
   * - F18
     - The model had no lag of M1's own (W2): its gate-drain capacitance, about half the triode
       gate, passes the input's current into the held X and on to the output, a lag of
       w Cgd/gm, 3.8 to 5.0 deg a transconductor at 1.5 MHz on the sizing of issue 23.
     - major
     - Model.m1_lag (half the table's cgg over gm at the unit's operating point); ``kavsize
       lagcheck`` holds it against ngspice AC of M1 alone, its drain held at each corner's tuned
       VDS of fc_hi. Meyer's triode split of the gate (less than half towards saturation) was
       tried first and read 1.009 to 1.137 of the model; the plain half reads closer at the worst
       corner.
     - ``make lagcheck`` of 2026-12-24 on the sizing of issue 23: the runs read 0.913 (ss_hot) to
       0.954 (ff_cold) of the model, within 20% at every corner; tests/test_lagcheck.py and
       tests/test_model.py (the lag by hand on the stand-in tables). Open: neither ``kavsize
       predict`` nor the optimiser counts it yet. A probe, ``kavsize predict`` with M1's lag added
       to each regulator's one-pole lag on the core_ac runs of the clean-clone .ci/run of 36be14f,
       read the core's Q 0.828 (ss_hot, fc_hi) to 0.974 of the model, against 0.937 to 1.131
       with the regulator's lag alone: the regulator's term, one pole at X/vtune's closed-loop
       bandwidth (9 deg at the hot corners' fc_hi), then reads too large, and issue 24 recasts it
       before Q with both lags enters the optimiser.

Figures
-------

Run: ``signoff run signoff/lpf.toml``, whole, on 2026-12-23 (issue 2), gm bench on the extracted
gm_unit (build/signoff/lpf/spec/gm/CORNER/run.log). X - vtune is the same in both halves at
every corner printed, so one column gives it.

=======  ========  =====  =======  ============  =========  ======
corner   vtune mV  gm_us  gm1m_us  X - vtune mV  rout Mohm  cin_ff
=======  ========  =====  =======  ============  =========  ======
tt       50        2.248  2.059    0.478         4767       545
tt       600       26.80  26.81    0.263         48936      491
ss_hot   50        1.265  1.008    0.638         2544       522
ss_hot   600       15.63  15.64    0.258         40380      473
ff_cold  50        3.772  3.608    0.458         3541       570
ff_cold  600       42.18  42.20    0.303         59915      515
ss_cold  50        3.220  3.077    0.275         4572       529
ss_cold  600       34.65  34.67    0.097         102121     463
ff_hot   50        1.447  1.164    1.099         693        562
ff_hot   600       17.84  17.84    0.562         33062      519
=======  ========  =====  =======  ============  =========  ======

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
- Second opinion (``make gmcheck``, same run): hand gm = k*VDS = 2.248 uS from the M1 sweep
  (k = uCox*W/L = 44.53 uA/V2) against 2.248 uS from the bench, ratio 1.000.
- Second simulations of the gm bench's own figures, run once on a copy of the typical deck of
  the same run (2026-12-23), not in CI: with inp raised by 10 mV DC, vos_mv read +10.0 mV
  (sense and scale of the offset figure); a DC sweep of outp from 1.55 to 1.75 V at vtune
  50 mV gave a slope of about 5000 Mohm near 1.65 V (6-digit print, so +-20%), against
  rout_mohm = 4767 from the 1 kHz AC run.

Figures of the sizing model (issue 4)
-------------------------------------

Run: ``make predict`` of 2026-12-23 (``kavsize predict sizing/lpf_bridge.param`` on the hand start
point: N 1, c1_units 2, c2_units 12, ictl 2.5 to 11.7 uA; tables of make char of the same day),
build/size/predict.md. The figures are the model's, over the device tables, not simulations of
the block.

- Unit gm at tt against the gm bench of gm_unit: measured over predicted 0.983, 0.978, 0.976,
  0.975 at vtune 50, 100, 200, 400 mV, on the schematic (``signoff sim signoff/lpf.toml gm
  --schematic --corner tt --samples 0``) and on the extracted view of the whole sign-off run alike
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

Figures of the unit cells (issue 15)
------------------------------------

Run: ``signoff run signoff/lpf.toml``, whole, on 2026-12-23 (issue 15, MC3 and MC4 at 10 um), gm
and gm_offset benches on the extracted gm_unit_matched and gm_unit_fast side by side
(build/signoff/lpf/spec/gm/CORNER/run.log), then ``make gmcheck`` and ``make predict`` on it.
The gm columns are at tt's tuned VDS of the band edges (vtune_lo 231.4 mV, vtune_hi 242.9 mV);
X - vtune, the peaking and the bandwidth are over all seven vtune points; settle is after a
20 mV step about vtune_lo.

=======  =======  ======  ======  ============  =======  =======  =========  ======
corner   cell     gm lo   gm hi   X - vtune mV  peak dB  bw MHz   rout Mohm  settle
                  uS      uS      (range)                (least)  (least)    ns
=======  =======  ======  ======  ============  =======  =======  =========  ======
tt       matched  32.33   33.95   -0.25..-0.21  1.79     5.47     3449       594
tt       fast     32.41   34.04   +0.24..+0.51  0.52     6.04     1632       106
ss_hot   matched  18.26   19.19   -1.54..-0.30  1.71     3.88     2829       789
ss_hot   fast     18.32   19.25   +0.19..+0.73  0.27     4.20     492        138
ff_cold  matched  53.44   56.07   -0.17..-0.15  2.04     6.56     2537       207
ff_cold  fast     53.57   56.19   +0.29..+0.48  0.84     7.48     1361       86
ss_cold  matched  45.62   47.84   -0.22..-0.19  1.83     6.72     3031       516
ss_cold  fast     45.69   47.91   +0.05..+0.29  0.76     7.60     1670       86
ff_hot   matched  20.76   21.82   -0.27..-0.23  1.92     3.83     1460       725
ff_hot   fast     20.85   21.91   +0.53..+1.25  0.32     3.98     160        135
=======  =======  ======  ======  ============  =======  =======  =========  ======

- Offset at tt, 40 samples, 3 sigma about the mean, against ``kavsize predict``: the matched unit
  5.21 mV at vtune_lo and 4.98 mV at vtune_hi (predicted 5.17 and 4.94 mV, ratios 1.008), and
  25.9 mV at 50 mV (predicted 26.4 mV); the fast unit 37.9 and 35.2 mV (predicted 40.0 and
  37.2 mV, ratios 0.948 and 0.947), and 248 mV at 50 mV (predicted 259 mV). The fast unit's
  figure is that of gm4, whose gates sit at vcm as in the bench.
- Unit gm at tt against the model: 0.999 to 1.014 at every bench point, on the schematic and
  extracted alike. ``make gmcheck``: hand gm k*VDS 6.852 and 6.957 uS against 6.855 and
  6.958 uS from the bench at 50 mV (ratios 1.001 and 1.000).
- The gm rows' 60 uS top (stretch) fails at 600 mV at ff_cold (130.7 uS), ss_cold and tt: M1 is
  wider than when the row was written, and 600 mV lies above the VDS window's top (480 mV).
- The matched unit settles 4 to 7 times slower than the fast one: X overshoots by about 1 mV
  (10% of the step) before the slow path's low-pass nodes catch up, and the last 1% follows the
  RX and RV time constant (plain ngspice on the unit's netlist at tt).
- The least regulator bandwidths (3.83 to 4.20 MHz) are at 50 mV at the hot corners; tt's tuned
  points read 9.07 and 9.22 MHz (matched) and 11.05 and 11.23 MHz (fast), above 5 fc (7.5 MHz).
  The corners' own tuned VDS are not bench points, so the 5 fc floor of ``kavsize size`` is not
  measured there.

Figures of the sizing of issue 22
---------------------------------

Issue 22 has ``kavsize size`` evaluate the optimiser's whole population at once (differential
evolution with vectorized=True and updating='deferred'). The optimiser then takes another path
and lands on another point. The first table compares the model figures of ``make sizing`` of
2026-12-24 (issue 22, sizing/lpf_bridge.md) with those of ``make sizing`` of 2026-12-23, the
sizing it replaces. They come from the model, not from simulations of the block. N, M, B and the
unit counts are unchanged, and cm_ref's chain now holds 4 rhigh units above the tap and 25 below,
drawn with wires.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ``make sizing`` of 2026-12-23
     - ``make sizing`` of 2026-12-24, issue 22
   * - N, M, B chosen
     - 1, 1, 4
     - 1, 1, 4
   * - worst normalised violation
     - 0.3430
     - 0.2756
   * - offset_lo, 3 sigma at tt
     - 7.557 mV
     - 7.654 mV
   * - offset_hi, 3 sigma at tt
     - 7.237 mV
     - 7.399 mV
   * - offset terms at tt, fc_lo, sigma (M1 dVT, regulator G dVDS, M1 dbeta, V1 loads)
     - 1.221, 1.899, 0.913, 0.641 mV
     - 1.359, 1.782, 1.018, 0.671 mV
   * - M1 gate area a half
     - 136 um2
     - 110 um2
   * - supply_current, ff_cold tuned to 1.5 MHz (code 1)
     - 402.9 uA
     - 352.9 uA
   * - thd, worst corner tuned to 1.5 MHz
     - -54.35 dB (ss_hot)
     - -55.33 dB (ss_cold)
   * - dynamic_range (stretch), ff_cold tuned to 1.5 MHz
     - 51.43 dB
     - 51.13 dB
   * - dc_gain, ss_hot at the lowest control
     - -0.01478 dB
     - -0.01508 dB
   * - dc_gain_mc_lo and dc_gain_mc_hi, 3 sigma at tt
     - 0.03937 and 0.03776 dB
     - 0.03832 and 0.03699 dB
   * - tt tuned to 300 kHz (code, VDS, G)
     - 11, 231.4 mV, 2.912
     - 11, 237.0 mV, 2.810
   * - tt tuned to 1.5 MHz (code, VDS, G)
     - 0, 242.9 mV, 2.706
     - 0, 247.4 mV, 2.632
   * - vcm_int
     - 1.386 V
     - 1.42 V
   * - VDS window
     - 52 to 480 mV
     - 86 to 519 mV
   * - control range ictl
     - 26.41 to 34.11 uA
     - 22.72 to 29.39 uA
   * - Q tuned to the band edges
     - 0.699 to 0.739
     - 0.702 to 0.742
   * - VDS at the lowest control over the regulator floor (ff_cold)
     - 110 mV
     - 112 mV
   * - headroom tuned to 1.5 MHz (ss_hot)
     - 36.6 mV
     - 59.1 mV
   * - X-node pole over 10 fc, less 1 (ss_hot, 1.5 MHz)
     - 5.41
     - 5.51
   * - regulator loop bandwidth tuned to 1.5 MHz, least (ff_hot)
     - 6.2 fc
     - 5.6 fc
   * - f-3dB shift of one dropped C1 unit, and of one C2 unit
     - +2.80 to +2.86%, -0.01 to -0.08%
     - +2.81 to +2.86%, -0.01 to -0.08%

M1's gate is smaller, so its dVT and dbeta terms rise. G at tt falls at both band edges, and the
regulators' term falls. The supply at ff_cold tuned to 1.5 MHz falls mostly in the
transconductor branches (247.4 to 215.2 uA).

The second table holds the stretch rows of the unit cells and of the common-mode core in the
whole sign-off run of 2026-12-24 (issue 22) on the new sizing. The unit cells gm_unit_matched
and gm_unit_fast are extracted, and lpf_core is simulated in schematic. Both unit cells pass
DRC, LVS, PEX and ``kavsize drawn``, and the run stays open on spec (1 of 12 items). The cmloop
and core_ac benches reached an operating point only by ngspice's transient fallback, as the run
notes. An offset row takes the larger end of mean +- 3 sigma over 40 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 20 36 14

   * - row
     - limit
     - figure
     - state
   * - matched_gm, fast_gm
     - 1 to 60 uS
     - 110.1 and 110.2 uS at ff_cold, 5 of 35 points over
     - missed
   * - matched_track
     - -5 to 5 mV
     - -1.11 to -0.18 mV, lowest at ss_hot
     - met
   * - fast_track
     - -5 to 5 mV
     - +0.07 to +0.96 mV, highest at ff_hot
     - met
   * - matched_rout, fast_rout
     - at least 50 Mohm
     - least 2822 Mohm (ff_cold) and 501 Mohm (ff_hot)
     - met
   * - matched_span, fast_span
     - at least 5
     - 7.82 to 8.46 and 7.74 to 8.19
     - met
   * - matched_reg_peak
     - at most 2.3 dB
     - 1.30 to 2.60 dB, worst at ff_cold, 6 of 35 points over
     - missed
   * - fast_reg_peak
     - at most 2.3 dB
     - -0.07 to 1.00 dB
     - met
   * - matched_settle, fast_settle
     - at most 1000 ns
     - 211 to 769 ns and 93 to 151 ns, slowest at ss_hot
     - met
   * - matched_offset_lo, matched_offset_hi
     - -6 to 6 mV
     - 5.94 and 5.72 mV
     - met
   * - matched_offset at vtune 50 mV
     - -6 to 6 mV
     - 29.53 mV
     - missed
   * - fast_offset_lo, fast_offset_hi
     - -60 to 60 mV
     - 35.94 and 33.65 mV
     - met
   * - fast_offset at vtune 50 mV
     - -6 to 6 mV
     - 239.7 mV
     - missed
   * - core_cm1_pm
     - at least 45 deg
     - 58.6 (ss_hot) to 80.3 deg
     - met
   * - core_cm2_pm
     - at least 45 deg
     - 56.9 (tt) to 87.7 deg
     - met
   * - core_v1_cm
     - -50 to 50 mV
     - +6.7 to +20.4 mV, highest at ff_hot
     - met
   * - core_v2_cm
     - -25 to 25 mV
     - -16.4 (ff_hot) to -7.9 mV
     - met
   * - core_vod
     - -10 to 10 mV
     - under 0.00001 mV
     - met
   * - core_ripple
     - at most 1 mV
     - at most 0.068 mV (ss_hot)
     - met
   * - core_q_lo
     - 0.636 to 0.778
     - 0.719 to 0.742
     - met
   * - core_q_hi
     - 0.636 to 0.778
     - 0.822 to 0.943, worst at ff_cold
     - missed
   * - core_gain_lo, core_gain_hi
     - -0.5 to 0.5 dB
     - -0.047 to -0.017 dB and -0.043 to -0.015 dB
     - met

``make predict`` on the run (2026-12-24, issue 22) holds every compared figure within 20% of the
model. It takes the offset as 3 sigma about the mean, which for the matched unit is 5.83 mV at
vtune 237 mV and 5.61 mV at 247.4 mV against 5.22 and 5.04 mV predicted (ratios 1.117 and
1.113). The fast unit reads 33.33 and 31.22 mV against 37.16 and 34.82 mV (ratios 0.897 and
0.896). The unit gm at tt lies within 0.990 to 1.005 of the model on the schematic and extracted
alike. The core's fc, Q and gain at the code table's points lie within 0.897 to 1.051 of the
model with the integrators' excess phase (core_ac).

Figures of the sizing of issue 23
---------------------------------

Issue 23 counts the supply as lpf_core draws it, models the replica as one finger of M1 out of
m1_nf, and counts the drains on V1 and V2 with their junctions and overlaps. The table compares
``make sizing`` of 2026-12-24 (issue 23, sizing/lpf_bridge.md) with the sizing of issue 22. Both
are model figures. The optimiser took m1_nf 6 (fingers of 1.73 um) and raised vcm_int and the
window, and cm_ref's chain now holds 1 rhigh unit above the tap and 17 below, drawn by
xschem/cm_ref.py.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - ``make sizing``, issue 22
     - ``make sizing``, issue 23
   * - N, M, B chosen
     - 1, 1, 4
     - 1, 1, 4
   * - worst normalised violation
     - 0.2756
     - 0.2874
   * - offset_lo, offset_hi, 3 sigma at tt
     - 7.654, 7.399 mV
     - 7.724, 7.181 mV
   * - supply_current at its worst corner, tuned to 1.5 MHz
     - 352.9 uA (ff_cold, code 1)
     - 377.2 uA (ff_hot, code 0)
   * - of it, the replica and the control
     - 2 ictl, a two-path regulator and 4 uA (krep 1)
     - 17.6 uA (n 6)
   * - of it, the CMFBs
     - 8 uA (estimate)
     - 32.8 uA of tails and 8.2 uA of ifix copy and tail diode, as drawn
   * - thd, worst corner tuned to 1.5 MHz
     - -55.33 dB (ss_cold)
     - -58.38 dB (ss_cold)
   * - vcm_int, VDS window, control range
     - 1.42 V, 86 to 519 mV, 22.72 to 29.39 uA
     - 1.558 V, 117 to 631 mV, 4.07 to 5.66 uA
   * - M1 a half, st2_m
     - 2 x 4.59 um x 12 um, 13
     - 6 x 1.73 um x 11.57 um, 15

The whole sign-off run of 2026-12-24 (issue 23) on that sizing, with ``make predict`` on it,
holds the new second opinions at every corner's code table points: lpf_core's vdd current 0.937
to 0.950 of the model's core parts, its vcm current 0.909 to 1.041 of the divider's, C1 0.988 to
1.019 and C2 0.928 to 1.053 of the node totals as the bench reads them. The core's fc, Q and gain
lie within 0.898 to 1.131 of the model with the excess phase, and Q at fc_hi reads 0.82 to 1.03
(row core_q_hi, missed; issue 24 takes Q with each transconductor's lag into the optimiser). The
matched unit's offset reads 5.47 and 5.07 mV at tt's tuned VDS against 5.28 and 4.90 mV
predicted (40 samples, extracted).
