* Sweep bench body (run by benches/sweep.py once per trim code, after the
* sign-off's header and cells): the stage in normal operation at a fixed
* code, with the wake bench's 0.5 V step, phases, sources and load, and no
* calibration. sweep.py replaces @B3@ @B2@ @B1@ @B0@ (the code's bits, 0 or
* 1) and @NP@ (the number of 150 ns periods before the 2 us one).
*
* Schedule (period 400 ns, as benches/wake_harness.inc; at 50%: phi1 0-200,
* phi1e 0-195, phi2 225-375, phi2e 225-363 ns of each period):
*   periods 0 .. NP-1   vin = vref + 0.25 V: out steps 0.6 -> 1.1 V in
*                       every phi2 (150 ns)
*   period NP           the same, with a phi2 of 2 us: the final value
*                       (read where that phi2 starts to fall)
* The transient starts from the DC operating point inside phi1 (phi1 and
* phi1e high, x reset to out, Cs on vin): gs_bias has one DC solution (its
* weak start-up pull-up), so the bias runs from t = 0 and the stage needs
* no start-up or wake. sweep.py measures the last two 150 ns periods: the
* last is the figure, the one before shows that the stage has reached its
* periodic steady state.
* Logic inputs are levels (cal, hold, track, cmpen low; the code's bits at
* 0 or vdd), through the stage's own gs_inv buffers.
.include $ROOT/stage/gs_stage.spice
Xst vin vref out phi1 phi1e phi2 phi2e pd lcal lhold ltrack lcmpen lc3 lc2 lc1 lc0 dec vdd 0 gs_stage

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
Rref vref_s vref 50
Vvin vin_s 0 0.85
Rvin vin_s vin 100
Vpd pd_s 0 0
Rpd pd_s pd 100
Vcal lcal 0 0
Vhold lhold 0 0
Vtrack ltrack 0 0
Vcmpen lcmpen 0 0
Vc3 lc3 0 {@B3@*vdd}
Vc2 lc2 0 {@B2@*vdd}
Vc1 lc1 0 {@B1@*vdd}
Vc0 lc0 0 {@B0@*vdd}

* phases: NP short periods from inside phi1, then one period whose phi2
* lasts 2 us (a second source in series stretches it; phi1 and phi1e stay
* low through it). Edges 1 ns, through 100 ohm, as the wake harness.
.param np=@NP@
.param tl={np*400n}
Vp1a p1a 0 PULSE({vdd} 0 200n 1n 1n 199n 400n {np})
Vp1b p1b p1a PULSE(0 {-vdd} {tl+200n} 1n 1n 3u 10u 1)
Rp1 p1b phi1 100
Vp1ea p1ea 0 PULSE({vdd} 0 195n 1n 1n 204n 400n {np})
Vp1eb p1eb p1ea PULSE(0 {-vdd} {tl+195n} 1n 1n 3u 10u 1)
Rp1e p1eb phi1e 100
Vp2a p2a 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n {np})
Vp2b p2b p2a PULSE(0 {vdd} {tl+225n} 1n 1n 1999n 10u 1)
Rp2 p2b phi2 100
Vp2ea p2ea 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n {np})
Vp2eb p2eb p2ea PULSE(0 {vdd} {tl+225n} 1n 1n 1987n 10u 1)
Rp2e p2eb phi2e 100

* the next stage's sampling capacitor (1 pF MIM) and its switches: to out in
* phi2, reset to vref in phi1 (as the wake bench)
Xcl1 out cl phi2 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) i(Vdd)
* the waveform is kept from phi1 of period NP-2 on; 0.2 ns steps at most,
* as the wake bench
let np = @NP@
let tstart = (np - 2) * 400e-9
let tstop = np * 400e-9 + 2.3e-6
tran 0.1n $&tstop $&tstart 0.2n
wrdata out.txt v(out)
* the stage's mean supply current over the last short period
let t1 = (np - 1) * 400e-9
let t2 = np * 400e-9
meas tran iavg avg i(Vdd) from=$&t1 to=$&t2
let i_stage_ua = -iavg * 1e6
echo "i_stage_ua = $&i_stage_ua"
.endc
.end
