* core_ac bench of the common-mode core: the biquad's response at the code table's points
*
* lpf_core with its output load, at the corner's code and tuned VDS of both band edges (the code
* table's points, code_C_E and vtune_C_E of the sizing; the corner C is the one whose vdd_C and
* temp_C match this run), both common-mode loops closed. From a differential AC input, once a band
* edge (E: lo, then hi):
*   fc_E_hz      the -3 dB corner, from the gain at 1 kHz
*   q_E          the gain where the phase passes -90 deg, over the gain at 1 kHz (the pole Q of a
*                second-order low-pass; excess phase of the integrators reads as a higher Q)
*   gain_E_db    the gain at 1 kHz
*   core_idd_E_ua   DC current into lpf_core's vdd pin alone (the dummy half and the bias diodes
*                   are fed beside it), at the end of a 1 us transient from the operating point
*   core_ivcm_E_ua  DC current into lpf_core's vcm pin (the vcm_int divider)
*   c1_E_ff, c2_E_ff  all capacitance on one V1 node and on one V2 node (outp, so the bench's load
*                   is counted in C2), from the fall of f90 when probe_c is added on both sides of
*                   that node: C = probe_c / ((f90 / f90')^2 - 1), f90 ~ 1 / sqrt(C1 C2). The
*                   transconductors' excess phase moves f90 with Q, so C2 reads high where it is
*                   large (16% at 7 deg each, near the fc_hi points); C1 stays within 2%.
* and code and vtune_mv, the point used. kavsize predict holds these against the sizing model at
* the same points.
* The fixed load part takes an eighth of a dummy unit half's current (gates at vcm, X at vtune), as
* the replica will send it. vbp, vbn and vbcas come from diodes fed by ireg until the bias cell
* exists (these three devices and the dummy half are in no layout of the core); the bias nodes
* carry 2 pF each, as a bias cell's decoupling.
* The bottom plates of switched-off bank units float; rshunt gives the operating point a path.
* Where gmin and source stepping fail, the operating point comes from a 100 us transient (optran),
* long enough for the common-mode loops to settle; ngspice's 10 us default left V1 unsettled.
.include $ROOT/sizing/lpf_bridge.param
.option rshunt = 1e12
.csparam vsupply = {vdd}
.csparam vdd_tt = {vdd_tt}
.csparam temp_tt = {temp_tt}
.csparam code_tt_lo = {code_tt_lo}
.csparam code_tt_hi = {code_tt_hi}
.csparam vtune_tt_lo = {vtune_tt_lo}
.csparam vtune_tt_hi = {vtune_tt_hi}
.csparam vdd_ss_hot = {vdd_ss_hot}
.csparam temp_ss_hot = {temp_ss_hot}
.csparam code_ss_hot_lo = {code_ss_hot_lo}
.csparam code_ss_hot_hi = {code_ss_hot_hi}
.csparam vtune_ss_hot_lo = {vtune_ss_hot_lo}
.csparam vtune_ss_hot_hi = {vtune_ss_hot_hi}
.csparam vdd_ff_cold = {vdd_ff_cold}
.csparam temp_ff_cold = {temp_ff_cold}
.csparam code_ff_cold_lo = {code_ff_cold_lo}
.csparam code_ff_cold_hi = {code_ff_cold_hi}
.csparam vtune_ff_cold_lo = {vtune_ff_cold_lo}
.csparam vtune_ff_cold_hi = {vtune_ff_cold_hi}
.csparam vdd_ss_cold = {vdd_ss_cold}
.csparam temp_ss_cold = {temp_ss_cold}
.csparam code_ss_cold_lo = {code_ss_cold_lo}
.csparam code_ss_cold_hi = {code_ss_cold_hi}
.csparam vtune_ss_cold_lo = {vtune_ss_cold_lo}
.csparam vtune_ss_cold_hi = {vtune_ss_cold_hi}
.csparam vdd_ff_hot = {vdd_ff_hot}
.csparam temp_ff_hot = {temp_ff_hot}
.csparam code_ff_hot_lo = {code_ff_hot_lo}
.csparam code_ff_hot_hi = {code_ff_hot_hi}
.csparam vtune_ff_hot_lo = {vtune_ff_hot_lo}
.csparam vtune_ff_hot_hi = {vtune_ff_hot_hi}
.param load_c = 0.5p
.param probe_c = 1p
.csparam probe_c = {probe_c}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vcm}

* bias references
Ibp vbp 0 {ireg}
XMbp vbp vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m=1
Ibn vdd vbn {ireg}
XMbn vbn vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
Ibc vdd vbcas {ireg}
XMbc vbcas vbcas vss vss sg13_hv_nmos w={mbc_w} l={mbc_l} ng=1 m=1
Cbp vbp vdd 2p
Cbn vbn vss 2p
Cbc vbcas vss 2p

* ictl copy: one load unit's share of a dummy half's current (2 / load_units of it: the V1 load is
* load_units units for the two branch currents of a side, one unit cell a transconductor)
Xdummy vcm vcm dummyp dummyn vtune vbp vbn vbcas vdd vss gm_unit_matched
Vdummyp vcm dummyp 0
Vdummyn vcm dummyn 0
Fifix ifix 0 Vdummyp {2 / load_units}

* control and code
Vtune vtune 0 dc 0.2
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0

* differential input at vcm, output load
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
Cloadp outp 0 {load_c}
Cloadn outn 0 {load_c}

* loop breaks closed
Vclose1 cm1_o cm1_i 0
Vclose2 cm2_o cm2_i 0

* feed the core's vdd and vcm pins through ammeters
Vidd vdd vdd_core 0
Vivcm vcm vcm_core 0

Xcore inp inn outp outn vcm_core vtune ifix code0 code1 code2 code3 cm1_o cm1_i cm2_o cm2_i vbp vbn vbcas vdd_core vss lpf_core

* add the capacitance probes at 0, for alter to switch in one node's pair at a time; a top-level
* element reaches lpf_core's V1 by its flattened name (xcore.v1p)
Cprobe1p xcore.v1p vss 0
Cprobe1n xcore.v1n vss 0
Cprobe2p outp vss 0
Cprobe2n outn vss 0

.nodeset v(xcore.v1p)={vcm} v(xcore.v1n)={vcm} v(outp)={vcm} v(outn)={vcm}

.control
set noaskquit
set noinit
optran 1 1 1 100n 100u 0

* the corner of this run, by its supply and temperature
let found = 0
foreach c tt ss_hot ff_cold ss_cold ff_hot
  let dvdd = abs(vdd_{$c} - vsupply)
  let dtemp = abs(temp_{$c} - $temp)
  let hit = (dvdd lt 1e-6) and (dtemp lt 1e-6)
  if hit
    let found = found + 1
    set corner = $c
  end
end
if found ne 1
  echo "core_ac: not exactly one corner of the sizing has this run's vdd and temp; nothing printed"
  quit 1
end

foreach edge lo hi
  let code = code_{$corner}_{$edge}
  let vt = vtune_{$corner}_{$edge}
  let b0 = code - 2 * floor(code / 2)
  let b1 = floor(code / 2) - 2 * floor(code / 4)
  let b2 = floor(code / 4) - 2 * floor(code / 8)
  let b3 = floor(code / 8) - 2 * floor(code / 16)
  let vb0 = b0 * vsupply
  let vb1 = b1 * vsupply
  let vb2 = b2 * vsupply
  let vb3 = b3 * vsupply
  alter vtune dc = $&vt
  alter vcode0 dc = $&vb0
  alter vcode1 dc = $&vb1
  alter vcode2 dc = $&vb2
  alter vcode3 dc = $&vb3
  let vt_mv = vt * 1e3
  echo code = $&code
  echo vtune_mv = $&vt_mv

  * Read the core's currents at the end of a 1 us transient, not from the operating point: where
  * optran found that point, its source currents are off (the vcm pin's by 30% at ss_cold fc_hi)
  * although its node voltages are settled.
  tran 10n 1u
  let last = length(time) - 1
  let idd = i(vidd)[last] * 1e6
  let ivcm = i(vivcm)[last] * 1e6
  echo core_idd_{$edge}_ua = $&idd
  echo core_ivcm_{$edge}_ua = $&ivcm

  ac dec 40 1k 20meg
  set base = $curplot
  let h = v(outp) - v(outn)
  let hmag = mag(h)
  let hph = cph(h) * 180 / pi
  let h0 = hmag[0]
  let h3 = h0 / sqrt(2)
  meas ac fc when hmag = $&h3 fall = 1
  meas ac f90 when hph = -90 fall = 1
  meas ac h90 find hmag at = f90
  let q = h90 / h0
  let gain = 20 * log10(h0)
  echo fc_{$edge}_hz = $&fc
  echo q_{$edge} = $&q
  echo gain_{$edge}_db = $&gain

  * rerun with probe_c on each node in turn
  foreach node 1 2
    alter cprobe{$node}p = $&probe_c
    alter cprobe{$node}n = $&probe_c
    ac dec 40 1k 20meg
    let hph = cph(v(outp) - v(outn)) * 180 / pi
    meas ac f90_c{$node} when hph = -90 fall = 1
    let cnode = probe_c / (({$base}.f90 / f90_c{$node}) ^ 2 - 1) * 1e15
    echo c{$node}_{$edge}_ff = $&cnode
    alter cprobe{$node}p = 0
    alter cprobe{$node}n = 0
  end
end
.endc
.end
