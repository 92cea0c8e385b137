* Chain sweep bench body (run by benches/chainsweep.py once per stage 1
* code, after the sign-off's header and cells): two stages in a chain as
* the chained wake (benches/wake2.sp) runs them after calibration, at fixed
* codes and with no calibration. Stage 1 takes the sweep bench's 0.5 V step
* (benches/sweep.cir: its vin, phases and schedule); stage 2 samples stage
* 1's out in stage 1's phi2 (its phi1) and amplifies in stage 1's phi1 (its
* phi2), its phi1e being stage 1's phi2e and its phi2e stage 1's phi1e, as
* in wake2.sp; its load is a next stage's 1 pF MIM through its switch.
* chainsweep.py replaces @B3@ .. @B0@ (stage 1's code bits), @C3@ .. @C0@
* (stage 2's) and @NP@ (the 150 ns periods before the 2 us one).
*
* Schedule (period 400 ns; at 50%: phi1 0-200, phi1e 0-195, phi2 225-375,
* phi2e 225-363 ns of each period):
*   periods 0 .. NP-1   vin = vref + 0.25 V: out1 steps 0.6 -> 1.1 V in
*                       every phi2 (150 ns); stage 2 samples it until
*                       phi2e falls (363.5 ns), then amplifies it (out2
*                       clips, as in wake2: it is only the load here)
*   period NP           the same, with a phi2 (and phi2e) of 2 us: out1's
*                       final value where that phi2e falls
* The transient starts from the DC operating point inside stage 1's phi1
* (stage 2's phi2): both biases run from t = 0.
* Logic inputs are levels (cal, hold, track, cmpen low; the codes' bits at 0
* or vdd), through the stages' own gs_inv buffers.
.include $ROOT/stage/gs_stage.spice
Xs1 vin  vref out1 phi1 phi1e phi2 phi2e pd lcal lhold ltrack lcmpen l1c3 l1c2 l1c1 l1c0 dec1 vdd 0 gs_stage
Xs2 out1 vref out2 phi2 phi2e phi1 phi1e pd lcal lhold ltrack lcmpen l2c3 l2c2 l2c1 l2c0 dec2 vdd 0 gs_stage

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
Vc13 l1c3 0 {@B3@*vdd}
Vc12 l1c2 0 {@B2@*vdd}
Vc11 l1c1 0 {@B1@*vdd}
Vc10 l1c0 0 {@B0@*vdd}
Vc23 l2c3 0 {@C3@*vdd}
Vc22 l2c2 0 {@C2@*vdd}
Vc21 l2c1 0 {@C1@*vdd}
Vc20 l2c0 0 {@C0@*vdd}

* phases: as benches/sweep.cir (NP short periods from inside phi1, then one
* period whose phi2 lasts 2 us). Edges 1 ns, through 100 ohm.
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

* stage 2's next stage: 1 pF MIM to out2 in stage 2's phi2 (phi1 here),
* reset to vref in its phi1 (as wake2.sp)
Xcl1 out2 cl2 phi1 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl2 phi2 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl2 vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out1) i(Vdd)
* the waveform is kept from phi1 of period NP-2 on; 0.5 ns steps at most,
* as the chained wake (benches/wake2.sp, whose t_settle1 this sweep
* stands beside; design note 104: at 0.2 ns, as the sweep bench, one code
* of two whole stages took over 20 minutes on the shared machine)
let np = @NP@
let tstart = (np - 2) * 400e-9
let tstop = np * 400e-9 + 2.3e-6
tran 0.1n $&tstop $&tstart 0.5n
wrdata out.txt v(out1)
* the two stages' mean supply current over the last short period
let t1 = (np - 1) * 400e-9
let t2 = np * 400e-9
meas tran iavg avg i(Vdd) from=$&t1 to=$&t2
let i_stage_ua = -iavg * 1e6
echo "i_stage_ua = $&i_stage_ua"
.endc
.end
