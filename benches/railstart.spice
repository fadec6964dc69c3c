* railstart bench of the common-mode core: one balanced state from either rail
*
* lpf_core with its output load, at the corner's code and tuned VDS of both band edges (the code
* table's points, code_C_E and vtune_C_E of the sizing; the corner C is the one whose vdd_C and
* temp_C match this run). Both inputs start at a rail (the operating point is taken there), stay
* 2 us, ramp to vcm in 2 us and stay there; at 150 us the run prints, once a band edge and rail
* (fc_lo's edge first, vdd before vss):
*   v1_cm_mv     V1's common mode less vcm_int (the reference cell's output)
*   v2_cm_mv     V2's (the output's) common mode less vcm
*   vod_mv       outp - outn
*   v1_start_v   V1 (p side) at the start, which tells the state the rail put the core in
*   ripple_mv    peak to peak of V1's common mode, V2's common mode and outp - outn (in that order)
*                from 140 to 150 us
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

* control and code, set by alterparam so that they hold through reset
.param vtune_set = 0.2 code0_v = 0 code1_v = 0 code2_v = 0 code3_v = 0
Vtune vtune 0 {vtune_set}
Vcode0 code0 0 {code0_v}
Vcode1 code1 0 {code1_v}
Vcode2 code2 0 {code2_v}
Vcode3 code3 0 {code3_v}

* inputs from a rail (rail 1: vdd, 0: vss) to vcm, output load
.param rail = 1
Vinp inp 0 pwl(0 {rail * vdd} 2u {rail * vdd} 4u {vcm})
Vinn inn 0 pwl(0 {rail * vdd} 2u {rail * vdd} 4u {vcm})
Cloadp outp 0 {load_c}
Cloadn outn 0 {load_c}

* loop breaks closed
Vclose1 cm1_o cm1_i 0
Vclose2 cm2_o cm2_i 0

Xcore inp inn outp outn vcm vtune ifix code0 code1 code2 code3 cm1_o cm1_i cm2_o cm2_i vbp vbn vbcas vdd vss lpf_core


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
  echo "railstart: not exactly one corner of the sizing has this run's vdd and temp; nothing printed"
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
  alterparam vtune_set = $&vt
  alterparam code0_v = $&vb0
  alterparam code1_v = $&vb1
  alterparam code2_v = $&vb2
  alterparam code3_v = $&vb3
  let vt_mv = vt * 1e3
  echo code = $&code
  echo vtune_mv = $&vt_mv

  foreach rail 1 0
    alterparam rail = $rail
    reset
    tran 50n 150u
    let last = length(time) - 1
    * a run that stopped early (time step too small) prints nothing, so its figures are missing
    if time[last] < 149.9u
      echo "railstart: the run stopped early; nothing printed for this rail"
      continue
    end
    let v1cm = ((v(xcore.v1p)[last] + v(xcore.v1n)[last]) / 2 - v(xcore.vcm_int)[last]) * 1e3
    let v2cm = ((v(outp)[last] + v(outn)[last]) / 2 - v(vcm)[last]) * 1e3
    let vod = (v(outp)[last] - v(outn)[last]) * 1e3
    let v1start = v(xcore.v1p)[0]
    echo v1_cm_mv = $&v1cm
    echo v2_cm_mv = $&v2cm
    echo vod_mv = $&vod
    echo v1_start_v = $&v1start

    * peak to peak over the last 10 us: a state that still moves or rings is not settled
    let v1wave = (v(xcore.v1p) + v(xcore.v1n)) / 2 - v(xcore.vcm_int)
    let v2wave = (v(outp) + v(outn)) / 2 - v(vcm)
    let vodwave = v(outp) - v(outn)
    meas tran v1top max v1wave from = 140u to = 150u
    meas tran v1bottom min v1wave from = 140u to = 150u
    meas tran v2top max v2wave from = 140u to = 150u
    meas tran v2bottom min v2wave from = 140u to = 150u
    meas tran vodtop max vodwave from = 140u to = 150u
    meas tran vodbottom min vodwave from = 140u to = 150u
    let r1 = (v1top - v1bottom) * 1e3
    let r2 = (v2top - v2bottom) * 1e3
    let r3 = (vodtop - vodbottom) * 1e3
    echo ripple_mv = $&r1
    echo ripple_mv = $&r2
    echo ripple_mv = $&r3
  end
end
.endc
.end
