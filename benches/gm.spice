* gm bench of gm_unit: differential gm, tracking error X - vtune and output resistance over vtune
*
* Figures (each printed once a vtune point, vtune = 50, 100, 200, 400 and 600 mV):
*   gm_us      differential transconductance (i(outp) - i(outn)) / (v(inp) - v(inn)) at 1 kHz, uS,
*              signed: a positive value means more current into the cell at outp as inp rises.
*              In the triode region this is one half's uCox*(W/L)*VDS.
*   track_mv   X - vtune of each half (xp, then xn), mV, at the operating point
*   rout_mohm  small-signal resistance seen into outp at 1 kHz (inputs held), Mohm
*   gm1m_us    the same gm at 1 MHz (real part): M1's gate-drain capacitance feeds the input
*              into X, so it rises above gm_us in the band (the review table, F1)
*   cin_ff     input capacitance of one half at 1 MHz (gate of M1): the integrator node loading that
*              the cap split must count (second review case 2)
*   reg_peak_db  peak of X/vtune (p half) from 1 kHz to 1 GHz: the regulator loop's closed-loop
*              peaking, a stability figure after extraction; 20 points a decade read a Q = 2 peak
*              0.12 dB low (tests/test_gm_deck.py runs these lines on a known RLC)
*   reg_bw_mhz   where X/vtune falls through -3 dB: the regulator's closed-loop bandwidth
*   gm_span    gm at 400 mV over gm at 50 mV (the tuning ratio a cell gives), once a run
*   vos_mv     input-referred offset at vtune = 50 mV, once a run: the DC output current difference
*              (same sense as gm_us) with both inputs at vcm, over gm; mismatch samples spread it
* Bias: the bench makes vbp, vbn and vbcas from the reference current ireg through diode-connected
* devices of the tail's, the sinks' and the mbc size; inputs and outputs sit at the common mode vcm.
.include $ROOT/sizing/lpf_bridge.param
* vdd is the corner's, from signoff

Vdd vdd 0 {vdd}
Vss vss 0 0
* bias references
Ibp vbp 0 {ireg}
XMbp vbp vbp vdd vdd sg13_hv_pmos w={m5_w} l={m5_l} ng=1 m=1
Ibn vdd vbn {ireg}
XMbn vbn vbn vss vss sg13_hv_nmos w={m6_w} l={m6_l} ng=1 m=1
Ibc vdd vbcas {ireg}
XMbc vbcas vbcas vss vss sg13_hv_nmos w={mbc_w} l={mbc_l} ng=1 m=1
* signal: differential AC of 1 V in all, inputs and outputs at vcm
Vinp inp 0 dc {vcm} ac 0.5
Vinn inn 0 dc {vcm} ac 0.5 180
Voutp outp 0 dc {vcm} ac 0
Voutn outn 0 dc {vcm} ac 0
Vtune vtune 0 dc 0.05 ac 0

Xdut inp inn outp outn vtune vbp vbn vbcas vdd vss gm_unit

.control
set noaskquit
set gm50 = 0
set gm400 = 0
foreach vt 0.05 0.1 0.2 0.4 0.6
  alter vtune dc = $vt
  op
  let vt_mv = v(vtune) * 1e3
  let trp = (v(xdut.xp) - v(vtune)) * 1e3
  let trn = (v(xdut.xn) - v(vtune)) * 1e3
  let idc = i(voutn) - i(voutp)
  set idcs = $&idc
  echo vtune_mv = $&vt_mv
  echo track_mv = $&trp
  echo track_mv = $&trn
  alter vinp acmag = 0.5
  alter vinn acmag = 0.5
  alter voutp acmag = 0
  ac dec 1 1k 1meg
  let dio = i(voutn) - i(voutp)
  let iin = -i(vinp)
  let gmv = real(dio[0]) * 1e6
  let gmh = real(dio[3]) * 1e6
  let cin = imag(iin[3]) / (2 * pi * 1e6 * 0.5) * 1e15
  echo gm_us = $&gmv
  echo gm1m_us = $&gmh
  echo cin_ff = $&cin
  if $vt = 0.05
    set gm50 = $&gmv
    let vos = 1e3 * $idcs / (gmv * 1e-6)
    echo vos_mv = $&vos
  end
  if $vt = 0.4
    set gm400 = $&gmv
  end
  alter vinp acmag = 0
  alter vinn acmag = 0
  alter voutp acmag = 1
  ac lin 1 1k 1k
  let rov = 1e-6 / real(-i(voutp))
  echo rout_mohm = $&rov
  alter voutp acmag = 0
  alter vtune acmag = 1
  ac dec 20 1k 1g
  let hx = mag(v(xdut.xp))
  let pk = 20 * log10(vecmax(hx))
  echo reg_peak_db = $&pk
  meas ac regbw when hx = 0.7071 fall = 1
  let bwm = regbw / 1e6
  echo reg_bw_mhz = $&bwm
  alter vtune acmag = 0
end
let span = $gm400 / $gm50
echo gm_span = $&span
.endc
.end
