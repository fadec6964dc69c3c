* Ideal gm-C low-pass biquad damped on V2, single-ended: a test deck for tests/test_biquad_v2_deck.py only.
* Not a signed-off cell: four VCCS (G elements), two grounded capacitors and two resistors, no devices.
* It is the second opinion on the biquad damped on its output node (architecture, section 2) of
* kavsize (kavsize.equations.biquad_lowpass_v2, dc_gain_v2_with_output_conductance, dc_weights_v2).
*   node v1: C1 dV1/dt = gm1*Vin - gm2*V2 - V1/r1 + ie1
*   node v2: C2 dV2/dt = gm3*V1 - gm4*V2 - V2/r2 + ie2
*   with r1, r2 open: H(s) = V2/Vin = gm1*gm3 / (s^2*C1*C2 + s*gm4*C1 + gm2*gm3)
*   H(0) = gm1/gm2; w0 = sqrt(gm2*gm3/(C1*C2)); Q = sqrt(gm2*gm3*C1*C2)/(gm4*C1)
*   with go = 1/r: H(0) = gm1*gm3 / (gm2*gm3 + go1*(gm4 + go2));
*   DC error currents: V2 = H(0) * (ie1 + (go1/gm3)*ie2)/gm1 with Vin = 0
* Hand figures at the default values (all gm 10 uS, C1 2 pF, C2 1 pF, r1 = r2 = 1e15 ohm, no
* error current):
*   H(0) = 1 (0 dB, gm*r = 1e10 leaves 1e-9 dB); Q = sqrt(C2/C1) = 0.7071: no peak (peak_db = 0)
*   f0 = gm/(2*pi*sqrt(C1*C2)) = 1.1254 MHz; f-3dB = f0 at Q = 0.7071: 1.1254 MHz; v2_dc_v = 0
* Printed, one "name = value" line each:
*   h0_db: gain at 1 kHz, the sweep's first point (dB)
*   f3db_hz: where the gain first falls to h0_db - 3.0103 dB, the half-power point |H|^2 = |H(0)|^2/2
*     (linear interpolation between points)
*   peak_db: greatest gain of the sweep less h0_db (dB)
*   v2_dc_v: V2 at the operating point, Vin = 0 (V): the output offset of ie1 and ie2
* AC sweep: 200 points a decade, 1 kHz to 100 MHz. The error currents are DC only.
.param gm1 = 10u
.param gm2 = 10u
.param gm3 = 10u
.param gm4 = 10u
.param c1 = 2p
.param c2 = 1p
.param r1 = 1e15
.param r2 = 1e15
.param ie1 = 0
.param ie2 = 0
Vin in 0 dc 0 ac 1
* current gm*V(control) into the node: G n+ n- nc+ nc- drives from n+ through the source to n-
G1 0 v1 in 0 {gm1}
G2 v1 0 v2 0 {gm2}
G3 0 v2 v1 0 {gm3}
G4 v2 0 v2 0 {gm4}
C1 v1 0 {c1}
C2 v2 0 {c2}
R1 v1 0 {r1}
R2 v2 0 {r2}
* error currents into the nodes: I n+ n- drives from n+ through the source to n-
Ie1 0 v1 dc {ie1}
Ie2 0 v2 dc {ie2}
.control
ac dec 200 1k 100meg
let gdb = db(v(v2))
let h0_db = gdb[0]
let target = h0_db - 10 * log10(2)
meas ac f3 when gdb=$&target fall=1
let f3db_hz = f3
let peak_db = vecmax(gdb) - h0_db
echo "h0_db = $&h0_db"
echo "f3db_hz = $&f3db_hz"
echo "peak_db = $&peak_db"
op
let v2_dc_v = v(v2)
echo "v2_dc_v = $&v2_dc_v"
quit
.endc
.end
