* Synthetic chained-wake waveforms of known figures (tests/test_bench_meas.py).
* Written here. The test appends the .control block of benches/wake2.sp.
*   out1: 0.6 V until 12.2255 us, then 1.1 + ea e^(-dt/tau)
*   out2: 0.9 V throughout
*   stage 1 code bits 1 0 1 0 (code 10), stage 2 bits 0 1 0 1 (code 5)
.param ea=-0.5 tau=5e-9 rdy1=1.8
Vdd vdd 0 1.8
Rld vdd 0 6k
Bout1 out1 0 V = time < 12.2255e-6 ? 0.6 : 1.1 + ea*exp(-(time-12.2255e-6)/tau)
Vout2 out2 0 0.9
Vp2 phi2 0 0
Vr1 l1rdy 0 {rdy1}
Vr2 l2rdy 0 1.8
V13 l1c3 0 1.8
V12 l1c2 0 0
V11 l1c1 0 1.8
V10 l1c0 0 0
V23 l2c3 0 0
V22 l2c2 0 1.8
V21 l2c1 0 0
V20 l2c0 0 1.8
Vc1 l1cal 0 0
Vc2 l2cal 0 0
