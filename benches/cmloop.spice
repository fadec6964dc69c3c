* cmloop bench of the common-mode core: phase margin of both common-mode loops
*
* lpf_core with its output load, at the corner's code and tuned VDS of both band edges (the code
* table's points, code_C_E and vtune_C_E of the sizing; the corner C is the one whose vdd_C and
* temp_C match this run). Each loop is broken at its pin pair (cm1_o to cm1_i, cm2_o to cm2_i) by a
* loop probe (a series voltage injection and a shunt current injection, two AC runs a loop), and
* the return ratio T is combined from both runs. Printed once a loop and band edge, fc_lo's edge
* first and loop 1 before loop 2:
*   pm_deg       phase margin at the last fall of |T| through 1: 180 plus T's phase there, the phase
*                followed from 1 kHz (100 Hz) with its start taken in [-180, 180): a loop with T(0) > 0
*                starts near 0, and an open loop with a right-half-plane pole (T(0) < 0) near -180
*   cm1_pm_deg, cm2_pm_deg   the same value under the loop's own name
*   cm1_fu_hz, cm2_fu_hz     that crossing
* Once a band edge: code and vtune_mv, the point used.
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

* inputs at vcm, output load
Vinp inp 0 {vcm}
Vinn inn 0 {vcm}
Cloadp outp 0 {load_c}
Cloadn outn 0 {load_c}

* loop probes: a series source Vprobe and a shunt current Iprobe at each break
Vprobe1 probe1 cm1_o dc 0 ac 0
Iprobe1 0 probe1 dc 0 ac 0
Vclose1 probe1 cm1_i 0
Vprobe2 probe2 cm2_o dc 0 ac 0
Iprobe2 0 probe2 dc 0 ac 0
Vclose2 probe2 cm2_i 0

Xcore inp inn outp outn vcm vtune ifix code0 code1 code2 code3 cm1_o cm1_i cm2_o cm2_i vbp vbn vbcas vdd vss lpf_core

.nodeset v(xcore.v1p)={vcm} v(xcore.v1n)={vcm} v(outp)={vcm} v(outn)={vcm}

.control
set noaskquit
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
  echo "cmloop: not exactly one corner of the sizing has this run's vdd and temp; nothing printed"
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

  foreach loop 1 2
    * voltage injection
    alter vprobe$loop acmag = 1
    ac dec 20 100 1g
    let vx1 = v(probe$loop)
    let ix1 = i(vprobe$loop)
    set first = $curplot
    alter vprobe$loop acmag = 0

    * current injection
    alter iprobe$loop acmag = 1
    ac dec 20 100 1g
    let vx2 = v(probe$loop)
    let ix2 = i(vprobe$loop)
    alter iprobe$loop acmag = 0

    * return ratio and its margin
    let t = -1 / (1 - 1 / (2 * ({$first}.ix1 * vx2 - {$first}.vx1 * ix2) + {$first}.vx1 + ix2))
    let tmag = mag(t)
    let tph = cph(t) * 180 / pi
    meas ac fu when tmag = 1 fall = last
    meas ac phase find tph at = fu
    let start = tph[0] - 360 * floor((tph[0] + 180) / 360)
    let pm = 180 + phase - (tph[0] - start)
    echo pm_deg = $&pm
    echo cm{$loop}_pm_deg = $&pm
    echo cm{$loop}_fu_hz = $&fu
  end
end
.endc
.end
