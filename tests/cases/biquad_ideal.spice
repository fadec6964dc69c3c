* Ideal gm-C low-pass biquad, single-ended: a test deck for tests/test_biquad_deck.py only.
* Not a signed-off cell: four VCCS (G elements) and two grounded capacitors, no devices.
* It is the second opinion on the biquad model of kavsize (kavsize.equations.biquad_lowpass).
*   node v1: C1 dV1/dt = gm1*Vin - gm3*V1 - gm4*V2
*   node v2: C2 dV2/dt = gm2*V1
*   H(s) = V2/Vin = gm1*gm2 / (s^2*C1*C2 + s*gm3*C2 + gm2*gm4)
*   H(0) = gm1/gm4; w0 = sqrt(gm2*gm4/(C1*C2)); Q = sqrt(gm2*gm4*C1*C2)/(gm3*C2)
*   (thesis "Tuning High Frequency gm-C Filters Based on Short Channel MOSFETs", eqs. 2.10, 2.11)
* Hand figures at the default values (all gm 10 uS, C1 1 pF, C2 2 pF):
*   H(0) = 1 (0 dB); Q = sqrt(C1/C2) = 0.7071: no peak (peak_db = 0)
*   f0 = gm/(2*pi*sqrt(C1*C2)) = 1.1254 MHz; f-3dB = f0 at Q = 0.7071: 1.1254 MHz
* Printed, one "name = value" line each:
*   h0_db: gain at 1 kHz, the sweep's first point (dB)
*   f3db_hz: where the gain first falls to h0_db - 3.0103 dB, the half-power point |H|^2 = |H(0)|^2/2
*     (linear interpolation between points); a flat 3 dB would read 0.12 % low at Q = 0.7071
*   peak_db: greatest gain of the sweep less h0_db (dB)
* AC sweep: 200 points a decade, 1 kHz to 100 MHz.
.param gm1 = 10u
.param gm2 = 10u
.param gm3 = 10u
.param gm4 = 10u
.param c1 = 1p
.param c2 = 2p
Vin in 0 dc 0 ac 1
* current gm*V(control) into the node: G n+ n- nc+ nc- drives from n+ through the source to n-
G1 0 v1 in 0 {gm1}
G3 v1 0 v1 0 {gm3}
G4 v1 0 v2 0 {gm4}
G2 0 v2 v1 0 {gm2}
C1 v1 0 {c1}
C2 v2 0 {c2}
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
quit
.endc
.end
