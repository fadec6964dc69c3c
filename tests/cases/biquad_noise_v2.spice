* Linear fully differential gm-C low-pass biquad damped on V2, with known noise currents: a test
* deck for tests/test_noise_v2_deck.py only. Not a signed-off cell: G elements and capacitors, no
* devices. It is the second simulation of the output noise of kavsize for the biquad damped on its
* output node (kavsize.noise.vn_rms_from_psd, damping "v2"; architecture, section 2).
* Each transconductor j is two G elements with a differential control, gm_j/2 each:
*   into v1p: gm1/2 (Vinp - Vinn) - gm2/2 (V2p - V2n); v1n the mirror image
*   into v2p: gm3/2 (V1p - V1n) - gm4/2 (V2p - V2n); v2n the mirror image
*   so, differential V = Vp - Vn and C a side:
*   s C1 V1 = gm1 Vin - gm2 V2 + (i1p - i1n);  s C2 V2 = gm3 V1 - gm4 V2 + (i2p - i2n)
* Common mode: each node pair carries a noiseless G element pair that draws gcm (Vp + Vn)/2 from
*   each side; it sets the DC point and leaves the differential equations unchanged.
* Noise sources: a resistor rn on an isolated node, sensed by a G element of sqrt(gn/rn) into the
*   node. The resistor's voltage PSD is 4kT rn; the injected current PSD is 4kT gn (A^2/Hz), the
*   thermal noise of a conductance gn, and the sensing element loads no node.
*   gn1p, gn1n into v1p, v1n; gn2p, gn2n into v2p, v2n. gn = 0 turns a source off.
* Temperature 27 C (300.15 K). G elements and capacitors are noiseless in ngspice.
* Defaults: gm1 8 uS, gm2 12 uS, gm3 9 uS, gm4 7 uS, C1 1.8 pF, C2 1.2 pF:
*   f0 = sqrt(gm2 gm3/(C1 C2))/(2 pi) = 1.1254 MHz, Q = sqrt(gm2 gm3 C1 C2)/(gm4 C1) = 1.212.
* Noise analysis: output V(v2p, v2n), input source Vin, 100 points a decade, 1 Hz to 1 GHz
*   (about 900 f0).
* Printed, one "name = value" line each:
*   vn_rms_v: onoise_total, the output noise integrated over the sweep, rms (V)
*   npts: frequency points of the sweep (901)
.param gm1 = 8u
.param gm2 = 12u
.param gm3 = 9u
.param gm4 = 7u
.param c1 = 1.8p
.param c2 = 1.2p
.param gn1p = 30u
.param gn1n = 20u
.param gn2p = 5u
.param gn2n = 9u
.param gcm = 50u
.param rn = 1k
.options temp=27 tnom=27
Vin inp 0 dc 0 ac 1
Vinn inn 0 dc 0
* current gm*V(control) into the node: G n+ n- nc+ nc- drives from n+ through the source to n-
G1p 0 v1p inp inn {gm1/2}
G1n 0 v1n inn inp {gm1/2}
G2p v1p 0 v2p v2n {gm2/2}
G2n v1n 0 v2n v2p {gm2/2}
G3p 0 v2p v1p v1n {gm3/2}
G3n 0 v2n v1n v1p {gm3/2}
G4p v2p 0 v2p v2n {gm4/2}
G4n v2n 0 v2n v2p {gm4/2}
C1p v1p 0 {c1}
C1n v1n 0 {c1}
C2p v2p 0 {c2}
C2n v2n 0 {c2}
* common mode: gcm (Vp + Vn)/2 out of each side
Gc1pa v1p 0 v1p 0 {gcm/2}
Gc1pb v1p 0 v1n 0 {gcm/2}
Gc1na v1n 0 v1n 0 {gcm/2}
Gc1nb v1n 0 v1p 0 {gcm/2}
Gc2pa v2p 0 v2p 0 {gcm/2}
Gc2pb v2p 0 v2n 0 {gcm/2}
Gc2na v2n 0 v2n 0 {gcm/2}
Gc2nb v2n 0 v2p 0 {gcm/2}
* noise sources: 4kT gn into each node
Rn1p x1p 0 {rn}
Gn1p 0 v1p x1p 0 {sqrt(gn1p/rn)}
Rn1n x1n 0 {rn}
Gn1n 0 v1n x1n 0 {sqrt(gn1n/rn)}
Rn2p x2p 0 {rn}
Gn2p 0 v2p x2p 0 {sqrt(gn2p/rn)}
Rn2n x2n 0 {rn}
Gn2n 0 v2n x2n 0 {sqrt(gn2n/rn)}
.control
noise v(v2p, v2n) Vin dec 100 1 1g
setplot noise1
let npts = length(onoise_spectrum)
echo "npts = $&npts"
setplot noise2
let vn_rms_v = onoise_total
echo "vn_rms_v = $&vn_rms_v"
quit
.endc
.end
