* Nonlinear gm-C low-pass biquad damped on V2, differential half-circuit: a test deck for tests/test_thd_v2_deck.py only.
* Not a signed-off cell: four B-source currents and two grounded capacitors, no devices.
* It is the second simulation of the biquad THD of kavsize damped on V2 (architecture, section 2;
* kavsize.model.Model.thd, biquad_db, damping v2).
* Each transconductor is one static odd curve of the differential input v (V) to current (A):
*   f(v) = a1*v + a3*v^3 + a5*v^5
*   node v1: C1 dV1/dt = f(Vin) - f(V2)   (gm1 from vin into v1, gm2 from v2 back out of v1)
*   node v2: C2 dV2/dt = f(V1) - f(V2)    (gm3 from v1 into v2, gm4 damps v2)
*   Vin = 0.5 sin(2*pi*100k*t): 1 Vpp differential, the THD tone of the lpf specification.
* Defaults: the fit at VDS = 0.3 V on the stand-in tables of tests/test_model.py with cubic -200e-6,
*   the hand start point damped on V2 (a1 = 13.50 uS; C1 1.293 pF, C2 3.615 pF: f0 about 994 kHz,
*   Q about 1.67).
* Transient 0 to 40 us, fixed step 10 ns (maxstep 10 ns), reltol 1e-6; the last whole period,
*   30 us to 39.99 us (1000 points of the linearized v(v2)), is analysed.
* Printed, one "name = value" line each:
*   nwin: points in the analysed period (1000)
*   thd_db: harmonics 2 to 9 of v(v2) over its fundamental (dB), by a DFT of the 1000 points
*   gain_v2: the fundamental of v(v2) over 0.5 V
* The fourier table of ngspice (9 harmonics, last period) is printed beside them for the log.
.param a1 = 1.34964707e-05
.param a3 = -4.49882311e-06
.param a5 = -3.83634452e-13
.param c1 = 1.2932e-12
.param c2 = 3.6152e-12
.options reltol=1e-6 abstol=1e-15 vntol=1e-9
Vin vin 0 dc 0 sin(0 0.5 100k)
* current f(V(control)) into the node: B n+ n- I = ... drives from n+ through the source to n-
B1 0 v1 I = v(vin)*({a1} + v(vin)*v(vin)*({a3} + {a5}*v(vin)*v(vin)))
B2 v1 0 I = v(v2)*({a1} + v(v2)*v(v2)*({a3} + {a5}*v(v2)*v(v2)))
B3 0 v2 I = v(v1)*({a1} + v(v1)*v(v1)*({a3} + {a5}*v(v1)*v(v1)))
B4 v2 0 I = v(v2)*({a1} + v(v2)*v(v2)*({a3} + {a5}*v(v2)*v(v2)))
C1 v1 0 {c1}
C2 v2 0 {c2}
.control
tran 10n 40u 0 10n
fourier 100k v(v2)
linearize v(v2)
let w = 2*pi*100k
let win = (time gt 29.995u) * (time lt 39.995u)
let nwin = mean(win)*length(win)
let x = v(v2)*win
let norm = 2*length(x)/nwin
let s = norm*mean(x*sin(w*time))
let c = norm*mean(x*cos(w*time))
let h1 = sqrt(s*s + c*c)
let hsum = 0
let k = 2
while k < 10
  let s = norm*mean(x*sin(k*w*time))
  let c = norm*mean(x*cos(k*w*time))
  let hsum = hsum + s*s + c*c
  let k = k + 1
end
let thd_db = db(sqrt(hsum)/h1)
let gain_v2 = h1/0.5
echo "nwin = $&nwin"
echo "thd_db = $&thd_db"
echo "gain_v2 = $&gain_v2"
quit
.endc
.end
