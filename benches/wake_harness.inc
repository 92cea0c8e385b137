* Wake-up harness shared by the wake, loop and chained-wake benches: supply,
* reference, vin, phases and pd, with real source impedances and 1 ns edges;
* each deck adds the load on out (the next stage's 1 pF and its switches).
* Schedule (period 400 ns; phi1 0-200, phi1e 0-195, phi2 225-375, phi2e
* 225-363 ns at 50%; phi2e ends 12 ns before phi2, so that gs_comp
* fires and decides on the held h and t before phi2 falls):
*   pd high until 1.01 us; gs_cal waits 13 periods, runs 4 hold + compare
*   pairs and sets ready at the end of phi2 of period 22 (9.175 us); vin is a
*   tone through all of it (design review R4).
*   period 23 (9.2 us):   vin = vref + 0.25 V, 150 ns phi2: the 0.5 V step
*   period 24 (9.6 us):   same vin, phi2 of 2 us (9.825-11.825 us): final value
*   period 25 (11.85 us): vin = vref - 0.125 V, 150 ns phi2
*   period 26 (12.25 us): vin = vref + 0.25 V, 150 ns phi2
* The phases carry DC 0 for a later small-signal analysis (ngspice then
* starts a transient from DC values where they are given; all are 0 at
* t = 0 anyway). pd has none, so the transient starts powered down.

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
Rref vref_s vref 50

* vin: a tone until the first sample's phi1, then the levels
Bvin vin_s 0 V = time < 9.2e-6 ? 0.6 + 0.2*sin(2*pi*97.3e3*time) :
+ (time < 11.85e-6 ? 0.85 : (time < 12.25e-6 ? 0.475 : 0.85))
Rvin vin_s vin 100

* phases: periodic trains (NP pulses), then the long-phase period, then two more
Vp1a p1a 0 DC 0 PULSE(0 {vdd} 0 1n 1n 199n 400n 25)
Vp1b p1b p1a PULSE(0 {vdd} 11.85u 1n 1n 199n 400n 2)
Rp1 p1b phi1 100
Vp1ea p1ea 0 DC 0 PULSE(0 {vdd} 0 1n 1n 194n 400n 25)
Vp1eb p1eb p1ea PULSE(0 {vdd} 11.85u 1n 1n 194n 400n 2)
Rp1e p1eb phi1e 100
Vp2a p2a 0 DC 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n 24)
Vp2l p2l p2a PULSE(0 {vdd} 9.825u 1n 1n 1999n 1 1)
Vp2b p2b p2l PULSE(0 {vdd} 12.075u 1n 1n 149n 400n 2)
Rp2 p2b phi2 100
Vp2ea p2ea 0 DC 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n 24)
Vp2el p2el p2ea PULSE(0 {vdd} 9.825u 1n 1n 1987n 1 1)
Vp2eb p2eb p2el PULSE(0 {vdd} 12.075u 1n 1n 137n 400n 2)
Rp2e p2eb phi2e 100
Vpd pd_s 0 PWL(0 {vdd} 1.01u {vdd} 1.011u 0)
Rpd pd_s pd 100
