* Synthetic wake-bench waveforms of known figures (tests/test_bench_meas.py).
* Written here. The test appends the .control block of benches/wake.sp, so
* the measurement that runs is the bench's own, on these sources.
*   out: 0.6 V until phi2 of period 30 rises (12.2255 us), then settles to
*        1.1 V as 1.1 + ea e^(-dt/tau) cos(2 pi dt / per) (per = 0: no cos);
*        0.797 V from period 32 (14.65 us) on
*   vin: 0.85 V, then 0.70 V from 14.65 us: gain (1.1 - 0.797)/0.15 = 2.02
*   vdd: 300 uA over periods 32-33 (14.65-15.45 us), 900 uA elsewhere
*   code bits lc3..lc0 = 1 0 1 0 (code 10; 5 if read in the wrong order)
*   vref: 0.6 V; out's offset: 0 at period 30 (1.1 = 0.6 + 2 x 0.25) and
*        -3 mV at period 32 (0.797 against 0.6 + 2 x 0.1), so -1.5 mV, plus
*        oo on both levels
.param ea=-0.5 tau=5e-9 per=0 rdyv=1.8 oo=0
.param w = {per > 0 ? 6.283185307/per : 0}
Vdd vdd 0 1.8
Bld vdd 0 I = (time > 14.65e-6 && time < 15.45e-6) ? 300e-6 : 900e-6
Bout out 0 V = time < 12.2255e-6 ? 0.6 : oo + (time < 14.65e-6 ?
+ 1.1 + ea*exp(-(time-12.2255e-6)/tau)*cos(w*(time-12.2255e-6)) : 0.797)
Vref vref 0 0.6
Bvin vin 0 V = time < 14.65e-6 ? 0.85 : 0.70
Vp2 phi2 0 0
Vr lrdy 0 {rdyv}
V3 lc3 0 1.8
V2 lc2 0 0
V1 lc1 0 1.8
V0 lc0 0 0
Vcal lcal 0 0
