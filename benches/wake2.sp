gs_stage chained wake-up: two stages in a chain sharing pd, calibrating at once
* Stage 2 samples stage 1's out in stage 1's phi2 (its phi1) and amplifies in
* stage 1's phi1 (its phi2); pd is shared, so both calibrate together. While
* they do, stage 2's vin switches are open and its 2 Cu input-load dummy
* stands in (stage/gs_stage.spice), so stage 1 calibrates with the same load
* it runs with. Stage 1's only load is stage 2; stage 2's is a next stage's
* 1 pF through its switch.
* Sources and schedule: benches/wake_harness.inc; stage 2's early phases are
* stage 1's (its phi1e is phi2e, its phi2e is phi1e). Two gs_cal run in one
* Icarus instance (benches/gs_cal_pair.sv), each with its defaults (NB = 10,
* 3 + 5 + 5 + 5 compare periods): stage 1 is ready at the end of period 29's
* phi2 (11.975 us), stage 2, clocked by phi1 from period 3's on, at the end
* of period 30's phi1 (12.2 us), before stage 1's first sample (period 30,
* phi2 12.225-12.375 us) is taken by stage 2.
* Figures
*   err1_pct      stage 1: |out1(end of the 150 ns phase, period 30) -
*                 out1(end of the 2 us phase, period 31)| / 0.5 V, as in the
*                 wake bench, each read where stage 2 samples it: the fall of
*                 its phi1e (stage 1's phi2e, 12 ns before phi2 ends: at 50 %
*                 12.3635 us and 14.6135 us), after which stage 2's own
*                 reset kicks out1. (Stage 2 clips on the sample it takes
*                 then; it is only the load here.)
*   t_settle1_ns  stage 1: phi2 rise to the last exit from +-0.1% of 0.5 V
*   code1, code2  the codes each stage's gs_cal chose
* Only when both gs_cal set ready by 12.3 us are figures printed.

.include $ROOT/stage/gs_stage.spice
Xs1 vin  vref out1 phi1 phi1e  phi2 phi2e pd l1cal l1hold l1track l1cmpen l1c3 l1c2 l1c1 l1c0 dec1 vdd 0 gs_stage
Xs2 out1 vref out2 phi2 phi2e  phi1 phi1e pd l2cal l2hold l2track l2cmpen l2c3 l2c2 l2c1 l2c0 dec2 vdd 0 gs_stage

.include $ROOT/benches/wake_harness.inc

* stage 2's next stage: 1 pF MIM to out2 in stage 2's phi2, reset in its phi1
Xcl1 out2 cl2 phi1 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl2 phi2 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl2 vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

* ---- the two gs_cal through d_cosim (Icarus); bridges with set delays
Ain [phi2 phi1 pd dec1 dec2] [dclk1 dclk2 dpd ddec1 ddec2] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Acal [dclk1 dclk2 dpd ddec1 ddec2] [d1cal d1hold d1track d1cmpen d1c3 d1c2 d1c1 d1c0 d1rdy
+ d2cal d2hold d2track d2cmpen d2c3 d2c2 d2c1 d2c0 d2rdy] gscal
.model gscal d_cosim(simulation="ivlng" sim_args=["$ROOT/build/gs_cal_pair.vvp"])
Adac [d1cal d1hold d1track d1cmpen d1c3 d1c2 d1c1 d1c0 d1rdy d2cal d2hold d2track d2cmpen d2c3 d2c2 d2c1 d2c0 d2rdy]
+ [l1cal l1hold l1track l1cmpen l1c3 l1c2 l1c1 l1c0 l1rdy l2cal l2hold l2track l2cmpen l2c3 l2c2 l2c1 l2c0 l2rdy] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

.control
set num_threads=1
save v(out1) v(out2) v(vdd) v(phi2) v(l1rdy) v(l2rdy) v(l1c3) v(l1c2) v(l1c1) v(l1c0) v(l2c3) v(l2c2) v(l2c1) v(l2c0) v(l1cal) v(l2cal)
* Largest time step 0.5 ns, as the wake bench (benches/wake.sp; design
* note 101)
tran 0.1n 14.7u 0 0.5n
* ---- out1 where stage 2 samples it: phi2e's fall, periods 30 and 31
meas tran o30 find v(out1) at=12.3635u
meas tran ofin find v(out1) at=14.6135u
let err1_pct = 100 * abs(o30 - ofin) / 0.5
let bhi = ofin + 0.5e-3
let blo = ofin - 0.5e-3
let thi = 12.2255e-6
let tlo = 12.2255e-6
meas tran thi when v(out1)=bhi cross=LAST from=12.2255u to=12.3635u
meas tran tlo when v(out1)=blo cross=LAST from=12.2255u to=12.3635u
let tlast = tlo
if thi > tlo
  let tlast = thi
end
let t_settle1_ns = (tlast - 12.2255e-6) * 1e9
if err1_pct > 0.1
  let t_settle1_ns = 150
end
meas tran r1 find v(l1rdy) at=12.3u
meas tran r2 find v(l2rdy) at=12.3u
meas tran a3 find v(l1c3) at=12.3u
meas tran a2 find v(l1c2) at=12.3u
meas tran a1 find v(l1c1) at=12.3u
meas tran a0 find v(l1c0) at=12.3u
meas tran e3 find v(l2c3) at=12.3u
meas tran e2 find v(l2c2) at=12.3u
meas tran e1 find v(l2c1) at=12.3u
meas tran e0 find v(l2c0) at=12.3u
let vh = r1 / 2
let code1 = 8*(a3 gt vh) + 4*(a2 gt vh) + 2*(a1 gt vh) + (a0 gt vh)
let vh = r2 / 2
let code2 = 8*(e3 gt vh) + 4*(e2 gt vh) + 2*(e1 gt vh) + (e0 gt vh)
* ---- figures only when both calibrations finished (both ready high)
meas tran vdd_v find v(vdd) at=12.3u
let vh = vdd_v / 2
if (r1 gt vh) & (r2 gt vh)
  echo "err1_pct = $&err1_pct"
  echo "t_settle1_ns = $&t_settle1_ns"
  echo "code1 = $&code1"
  echo "code2 = $&code2"
  echo "ready1_v = $&r1"
  echo "ready2_v = $&r2"
else
  echo "wake2: ready is $&r1 V and $&r2 V at 12.3 us: calibration did not finish; no figures"
end
.endc
.end
