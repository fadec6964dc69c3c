* gm bench of the matched and the fast unit: gm, tracking, output resistance, regulator loop
*
* Both cells sit side by side on one vtune and one bias, each with its own input and output
* sources. Figures carry the cell's prefix (matched_, fast_) and are printed once a vtune point,
* at vtune = 50, 100, 200, 400 and 600 mV and at tt's tuned VDS of both band edges (vtune_lo,
* vtune_hi of the sizing, the code table's figures):
*   gm_us        differential transconductance (i(outp) - i(outn)) / (v(inp) - v(inn)) at 1 kHz,
*                uS, positive when more current enters outp as inp rises
*   track_mv     X - vtune of each half (xp, then xn) at the operating point
*   rout_mohm    small-signal resistance into outp at 1 kHz, inputs held
*   gm1m_us      the same gm at 1 MHz (real part); M1's gate-drain capacitance lifts it in band
*   cin_ff       input capacitance of one half at 1 MHz, the integrator node loading
*   reg_peak_db  peak of X/vtune (p half) from 1 kHz to 1 GHz, 20 points a decade
*   reg_bw_mhz   where X/vtune falls through -3 dB
* Once a run: gm_span (gm at 400 mV over gm at 50 mV) and settle_ns, the time X (p half) takes
* after a 20 mV step of vtune centred on vtune_lo to stay within 1% of the step.
* Bias: vbp, vbn and vbcas come from diodes fed by ireg (tail, sink and mbc sizes) until the bias
* cell exists; these three devices are in no layout.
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

* inputs, vtune (its pulse serves the step), outputs held at vcm
Vinpm inpm 0 dc {vcm} ac 0.5
Vinnm innm 0 dc {vcm} ac 0.5 180
Vinpf inpf 0 dc {vcm} ac 0.5
Vinnf innf 0 dc {vcm} ac 0.5 180
Vtune vtune 0 dc 0.05 ac 0 pulse({vtune_lo - 0.01} {vtune_lo + 0.01} 200n 1n 1n 10u 20u)
Voutpm outpm 0 dc {vcm} ac 0
Voutnm outnm 0 dc {vcm} ac 0
Voutpf outpf 0 dc {vcm} ac 0
Voutnf outnf 0 dc {vcm} ac 0

Xm inpm innm outpm outnm vtune vbp vbn vbcas vdd vss gm_unit_matched
Xf inpf innf outpf outnf vtune vbp vbn vbcas vdd vss gm_unit_fast

.control
set noaskquit
let gm50 = vector(2)
let gm400 = vector(2)
let vlo = vtune_lo
let vhi = vtune_hi
foreach vt 0.05 0.1 0.2 $&vlo $&vhi 0.4 0.6
  alter vtune dc = $vt
  op
  let vt_mv = v(vtune) * 1e3
  echo vtune_mv = $&vt_mv
  let trp = (v(xm.xp) - v(vtune)) * 1e3
  let trn = (v(xm.xn) - v(vtune)) * 1e3
  echo matched_track_mv = $&trp
  echo matched_track_mv = $&trn
  let trp = (v(xf.xp) - v(vtune)) * 1e3
  let trn = (v(xf.xn) - v(vtune)) * 1e3
  echo fast_track_mv = $&trp
  echo fast_track_mv = $&trn

  * gm and input capacitance
  alter vinpm acmag = 0.5
  alter vinnm acmag = 0.5
  alter vinpf acmag = 0.5
  alter vinnf acmag = 0.5
  ac dec 1 1k 1meg
  let gmm = real(i(voutnm)[0] - i(voutpm)[0]) * 1e6
  let gmf = real(i(voutnf)[0] - i(voutpf)[0]) * 1e6
  let gmmh = real(i(voutnm)[3] - i(voutpm)[3]) * 1e6
  let gmfh = real(i(voutnf)[3] - i(voutpf)[3]) * 1e6
  let cinm = imag(-i(vinpm)[3]) / (2 * pi * 1e6 * 0.5) * 1e15
  let cinf = imag(-i(vinpf)[3]) / (2 * pi * 1e6 * 0.5) * 1e15
  echo matched_gm_us = $&gmm
  echo fast_gm_us = $&gmf
  echo matched_gm1m_us = $&gmmh
  echo fast_gm1m_us = $&gmfh
  echo matched_cin_ff = $&cinm
  echo fast_cin_ff = $&cinf
  if $vt = 0.05
    let gm50[0] = gmm
    let gm50[1] = gmf
  end
  if $vt = 0.4
    let gm400[0] = gmm
    let gm400[1] = gmf
  end

  * output resistance
  alter vinpm acmag = 0
  alter vinnm acmag = 0
  alter vinpf acmag = 0
  alter vinnf acmag = 0
  alter voutpm acmag = 1
  alter voutpf acmag = 1
  ac lin 1 1k 1k
  let rom = 1e-6 / real(-i(voutpm))
  let rof = 1e-6 / real(-i(voutpf))
  echo matched_rout_mohm = $&rom
  echo fast_rout_mohm = $&rof
  alter voutpm acmag = 0
  alter voutpf acmag = 0

  * regulator loop: X over vtune
  alter vtune acmag = 1
  ac dec 20 1k 1g
  let hxm = mag(v(xm.xp))
  let hxf = mag(v(xf.xp))
  let pkm = 20 * log10(vecmax(hxm))
  let pkf = 20 * log10(vecmax(hxf))
  echo matched_reg_peak_db = $&pkm
  echo fast_reg_peak_db = $&pkf
  meas ac bwm when hxm = 0.7071 fall = 1
  meas ac bwf when hxf = 0.7071 fall = 1
  let bwm_mhz = bwm / 1e6
  let bwf_mhz = bwf / 1e6
  echo matched_reg_bw_mhz = $&bwm_mhz
  echo fast_reg_bw_mhz = $&bwf_mhz
  alter vtune acmag = 0
end
let spm = gm400[0] / gm50[0]
let spf = gm400[1] / gm50[1]
echo matched_gm_span = $&spm
echo fast_gm_span = $&spf

* step of vtune: settling of X to 1% of the 20 mV step
tran 0.5n 1.5u
let em = abs(v(xm.xp) - v(xm.xp)[length(time) - 1])
let ef = abs(v(xf.xp) - v(xf.xp)[length(time) - 1])
meas tran tm when em = 0.2m cross = last
meas tran tf when ef = 0.2m cross = last
let stm = (tm - 200n) * 1e9
let stf = (tf - 200n) * 1e9
echo matched_settle_ns = $&stm
echo fast_settle_ns = $&stf
.endc
.end
