* Wake-up harness shared by the wake, loop and chained-wake benches: supply,
* reference, vin, phases and pd, with real source impedances and 1 ns edges;
* each deck adds the load on out (the next stage's 1 pF and its switches).
* Period k (0, 1, ...) starts at 0.4 k us: phi1 0-200, phi1e 0-195, phi2
* 225-375, phi2e 225-363 ns at 50%; phi2e ends 12 ns before phi2, so that
* gs_comp fires and decides on the held h and t before phi2 falls.
* Schedule, from gs_cal's wait NB = 10 and decision counts ND3..ND0 = 3 5 5 5
* (its defaults, rtl/gs_cal.sv):
*   pd high until 1.01 us (in period 2, before its phi2); gs_cal counts every
*   fall of phi2 from period 2's on:
*     wait:             periods 2 .. 1 + NB               = 2 .. 11
*     compare periods:  NC = ND3 + ND2 + ND1 + ND0 = 18,
*                       periods 2 + NB .. 1 + NB + NC     = 12 .. 29
*                       (bit 3: 12-14, bit 2: 15-19, bit 1: 20-24, bit 0: 25-29)
*     ready:            at the end of phi2 of period 29   = 29 x 0.4 + 0.375 = 11.975 us
*   first sample, P = 2 + NB + NC = 30, starting tS = 0.4 P = 12.0 us:
*   period 30 (12.0 us):   vin = vref + 0.25 V, 150 ns phi2 (12.225-12.375 us):
*                          the 0.5 V step
*   period 31 (12.4 us):   same vin, phi2 of 2 us (12.625-14.625 us): final value
*   period 32 (14.65 us = tS + 0.4 + 2.25): vin = vref - 0.125 V, 150 ns phi2
*                          (14.875-15.025 us)
*   period 33 (15.05 us):  vin = vref + 0.25 V, 150 ns phi2 (15.275-15.425 us)
*   vin is a tone through the wait and the search (design review R4).
* The trains: phi1 and phi1e P + 2 = 32 pulses (periods 0-31), then 2 from
* 14.65 us; phi2 and phi2e P + 1 = 31 pulses (periods 0-30), the long one at
* tS + 0.625 = 12.625 us, then 2 from 14.875 us. Decks that read a figure
* name its instant from these (the wake bench: 12.375, 14.625, 15.025 us).
* The chained-wake bench's stage 2 counts the falls of phi1 (its phi2) from
* period 3's on (period 2's phi1 ended before pd fell), so its ready comes
* one phase later, at 12.2 us, before stage 1's first sample in phi2.
* Wake: NB + NC = 28 periods of calibration; the first sample's phi2 rises
* at 12.225 us, 11.215 us after pd falls, and settles some 60 ns later (the
* wake bench's t_wake_us), within the 20 us row (aim: 12 us).
* The phases carry DC 0 for a later small-signal analysis (ngspice then
* starts a transient from DC values where they are given; all are 0 at
* t = 0 anyway). pd has none, so the transient starts powered down.

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
Rref vref_s vref 50

* vin: a tone until the first sample's phi1 (12.0 us), then the levels
Bvin vin_s 0 V = time < 12.0e-6 ? 0.6 + 0.2*sin(2*pi*97.3e3*time) :
+ (time < 14.65e-6 ? 0.85 : (time < 15.05e-6 ? 0.475 : 0.85))
Rvin vin_s vin 100

* phases: periodic trains, then the long-phase period, then two more
Vp1a p1a 0 DC 0 PULSE(0 {vdd} 0 1n 1n 199n 400n 32)
Vp1b p1b p1a PULSE(0 {vdd} 14.65u 1n 1n 199n 400n 2)
Rp1 p1b phi1 100
Vp1ea p1ea 0 DC 0 PULSE(0 {vdd} 0 1n 1n 194n 400n 32)
Vp1eb p1eb p1ea PULSE(0 {vdd} 14.65u 1n 1n 194n 400n 2)
Rp1e p1eb phi1e 100
Vp2a p2a 0 DC 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n 31)
Vp2l p2l p2a PULSE(0 {vdd} 12.625u 1n 1n 1999n 1 1)
Vp2b p2b p2l PULSE(0 {vdd} 14.875u 1n 1n 149n 400n 2)
Rp2 p2b phi2 100
Vp2ea p2ea 0 DC 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n 31)
Vp2el p2el p2ea PULSE(0 {vdd} 12.625u 1n 1n 1987n 1 1)
Vp2eb p2eb p2el PULSE(0 {vdd} 14.875u 1n 1n 137n 400n 2)
Rp2e p2eb phi2e 100
Vpd pd_s 0 PWL(0 {vdd} 1.01u {vdd} 1.011u 0)
Rpd pd_s pd 100
