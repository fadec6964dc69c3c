* offset bench of the matched and the fast unit, for the Monte Carlo rows
*
* With both inputs at vcm, the DC output current difference i(outn) - i(outp) over the unit's gm
* at 1 kHz is its input-referred offset (mV, the sense of the gm bench's gm_us). Printed once a
* run for each cell (prefix matched_, fast_): vos_mv at vtune = 50 mV, vos_lo_mv and vos_hi_mv at
* tt's tuned VDS of the band edges (vtune_lo, vtune_hi of the sizing). The bias is the gm bench's:
* diodes fed by ireg until the bias cell exists.
.include $ROOT/sizing/lpf_bridge.param
.csparam vtune_lo = {vtune_lo}
.csparam vtune_hi = {vtune_hi}

Vdd vdd 0 {vdd}
Vss vss 0 0

* bias references
Ibp vbp 0 {ireg}
XMbp vbp vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m=1
Ibn vdd vbn {ireg}
XMbn vbn vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
Ibc vdd vbcas {ireg}
XMbc vbcas vbcas vss vss sg13_hv_nmos w={mbc_w} l={mbc_l} ng=1 m=1

* inputs at vcm, outputs held at vcm
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
Vtune vtune 0 dc 0.05
Voutpm outpm 0 dc {vcm}
Voutnm outnm 0 dc {vcm}
Voutpf outpf 0 dc {vcm}
Voutnf outnf 0 dc {vcm}

Xm inp inn outpm outnm vtune vbp vbn vbcas vdd vss gm_unit_matched
Xf inp inn outpf outnf vtune vbp vbn vbcas vdd vss gm_unit_fast

.control
set noaskquit
let vlo = vtune_lo
let vhi = vtune_hi
* points: 1 at 50 mV, 2 at vtune_lo, 3 at vtune_hi
foreach point 1 2 3
  if $point = 1
    alter vtune dc = 0.05
    set name = vos_mv
  end
  if $point = 2
    alter vtune dc = $&vlo
    set name = vos_lo_mv
  end
  if $point = 3
    alter vtune dc = $&vhi
    set name = vos_hi_mv
  end
  op
  let idm = i(voutnm) - i(voutpm)
  let idf = i(voutnf) - i(voutpf)
  set idms = $&idm
  set idfs = $&idf
  let vt_mv = v(vtune) * 1e3
  echo vtune_mv = $&vt_mv
  ac lin 1 1k 1k
  let vm = 1e3 * $idms / real(i(voutnm) - i(voutpm))
  let vf = 1e3 * $idfs / real(i(voutnf) - i(voutpf))
  echo matched_$name = $&vm
  echo fast_$name = $&vf
end
.endc
.end
