* Model bench, decision deck of the whole stage (benches/model.py fills the
* words between at-signs and the project's root for ROOT, then runs it after
* the sign-off's header and cells): gs_stage driven through the wake's own
* sequence, with piecewise-linear sources in the place of gs_cal, so that
* every code's decision is read under the history it has in a wake:
*   pd high until 1.01 us (as benches/wake_harness.inc), then released;
*   cal = 1 from phi2's fall of period 2 (gs_cal's first clock edge after pd)
*   and NB periods of wait at code 8 (gs_cal's reset code);
*   then one compare period after another (hold = track = cmpen = 1), each
*   at its trial code, set at phi2's fall before the period (gs_cal's clock
*   edge): codes 0 to 15 in turn, then a few periods more on the codes where
*   the searches end, after a different trial code, to see how much the code
*   before moves the reading.
* The logic levels change at phi2's fall (375.5 ns of the period) with 0.2 ns
* edges, as the wake's bridge from gs_cal drives them, through the stage's
* own gs_inv buffers. vin, vref, pd, phases and the next stage's load as the
* wake bench (benches/wake_harness.inc, benches/wake.sp): vin is the tone
* that the wake's calibration sees.
* Figures, per compare period P (model.py reads them): t_pP and h_pP, the
* stage's track and hold caps 1 ns after phi2e's fall (364.5 ns of the
* period: Ch open, gs_comp fires ~2 ns after phi2e's fall), and d_pP, the
* stage's own decision (dec at 374 ns, held by gs_comp's latch), in V.
.include $ROOT/stage/gs_stage.spice
Xst vin vref out phi1 phi1e phi2 phi2e pd lcal lhold ltrack lcmpen lc3 lc2 lc1 lc0 dec vdd 0 gs_stage

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
Rref vref_s vref 50
Bvin vin_s 0 V = 0.6 + 0.2*sin(2*pi*97.3e3*time)
Rvin vin_s vin 100
Vpd pd_s 0 PWL(0 {vdd} 1.01u {vdd} 1.011u 0)
Rpd pd_s pd 100

* phases (period 400 ns; at 50 %: phi1 0-200, phi1e 0-195, phi2 225-375,
* phi2e 225-363 ns), as the wake harness
Vp1 p1s 0 PULSE(0 {vdd} 0 1n 1n 199n 400n)
Rp1 p1s phi1 100
Vp1e p1es 0 PULSE(0 {vdd} 0 1n 1n 194n 400n)
Rp1e p1es phi1e 100
Vp2 p2s 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n)
Rp2 p2s phi2 100
Vp2e p2es 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n)
Rp2e p2es phi2e 100

* gs_cal's outputs, as levels
@LOGIC@

* the next stage's sampling capacitor (1 pF MIM) and its switches: to out in
* phi2, reset to vref in phi1
Xcl1 out cl phi2 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.control
set num_threads=1
save v(xst.xc.h) v(xst.xc.t) v(dec) v(vdd)
* Largest time step 0.5 ns, as the wake bench: at tt the table moved by
* 2 uV at most from 0.2 ns (design note 101)
tran 0.1n @TSTOP@ 0 0.5n
@MEAS@
.endc
.end
