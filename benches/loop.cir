* Loop bench body (run by benches/loop.py after the sign-off's header and
* cells): calibrate the stage on transistors as the wake run does, then open
* the phi2 loop at the summing node x with Tian's probe at the chosen code.
* The stage is gs_core, the same netlist as gs_stage with x and the OTA's
* inverting input as two ports; Vtian (in series, network side x to OTA
* side xo) and Itian (into x) are the probe. Bdc (1 Gohm, x to out, in the
* small-signal analysis alone: sel = 1) only gives x a DC level there (it
* must beat gmin, 1e-12 S; at 1 MHz Cf is 0.3 Mohm, and its corner is
* 0.3 kHz). In the calibrating transient it carries nothing: a resistor
* there fed ~0.3 nA into x through each calibration step, ~0.1 mV at the
* strobe, one or two codes of the decision's signal, and the loop bench
* landed one code above the wake at every corner (design note 101).
* The operating point of the loop gain is the phi2 configuration of normal
* operation (cal = 0, phi2 on, phi1 and phi1e off, pd low) at out near vref.
.include $ROOT/stage/gs_stage.spice
Xc vin vref out phi1 phi1e phi2 phi2e pd scal shold strack scmpen sc3 sc2 sc1 sc0 dec x xo vdd 0 gs_core
Vtian x xo DC 0 AC 0
Itian 0 x DC 0 AC 0
Bdc x out I = v(sel) * (v(x) - v(out)) / 1e9

.include $ROOT/benches/wake_harness.inc

* the next stage's sampling capacitor (1 pF MIM) and its switches: to out in
* phi2, reset to vref in phi1
Xcl1 out cl phi2 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1


* gs_cal through d_cosim, as in the wake deck. ngspice lowercases this
* .model line, so the vvp file is named relative to the run folder, where
* loop.py links it under a lowercase name.
Aclk [phi2 pd dec] [dclk dpd ddec] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Acal [dclk dpd ddec] [dcal dhold dtrack dcmpen dc3 dc2 dc1 dc0 drdy] gscal
.model gscal d_cosim(simulation="ivlng" sim_args=["./gs_cal.vvp"])
Adac [dcal dhold dtrack dcmpen dc3 dc2 dc1 dc0 drdy] [lcal lhold ltrack lcmpen lc3 lc2 lc1 lc0 lrdy] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

* logic into the stage: the bridges' levels in the transient (sel = 0); in the
* small-signal analysis (sel = 1) the held levels of normal operation at the
* calibrated code (set in .control)
Vsel sel 0 DC 0
Vo3 o3 0 DC 0
Vo2 o2 0 DC 0
Vo1 o1 0 DC 0
Vo0 o0 0 DC 0
Bcal   scal   0 V = v(lcal)   * (1 - v(sel))
Bhold  shold  0 V = v(lhold)  * (1 - v(sel))
Btrack strack 0 V = v(ltrack) * (1 - v(sel))
Bcmpen scmpen 0 V = v(lcmpen) * (1 - v(sel))
Bc3 sc3 0 V = v(lc3) * (1 - v(sel)) + v(o3) * v(sel)
Bc2 sc2 0 V = v(lc2) * (1 - v(sel)) + v(o2) * v(sel)
Bc1 sc1 0 V = v(lc1) * (1 - v(sel)) + v(o1) * v(sel)
Bc0 sc0 0 V = v(lc0) * (1 - v(sel)) + v(o0) * v(sel)

.control
set num_threads=1
save v(out) v(lrdy) v(lc3) v(lc2) v(lc1) v(lc0) v(x) i(vtian)
* the calibration (benches/wake_harness.inc: gs_cal's NB = 10 wait periods
* and 3 + 5 + 5 + 5 compare periods from pd's fall at 1.01 us, ready at the
* end of period 29's phi2, 11.975 us); the code read in period 30's phi1.
* The wake bench's time step and largest step (benches/wake.sp), so that
* the calibration is the wake's own and lands on its code.
tran 0.1n 12.2u 0 0.5n
meas tran b3 find v(lc3) at=12.1u
meas tran b2 find v(lc2) at=12.1u
meas tran b1 find v(lc1) at=12.1u
meas tran b0 find v(lc0) at=12.1u
meas tran rdy find v(lrdy) at=12.1u
let vh = rdy / 2
let code = 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
let v3 = b3
let v2 = b2
let v1 = b1
let v0 = b0
* kept as variables: the tran plot's vectors are out of sight after the ac
set code_s = $&code
set rdy_s = $&rdy
alter Vsel dc = 1
alter Vo3 dc = $&v3
alter Vo2 dc = $&v2
alter Vo1 dc = $&v1
alter Vo0 dc = $&v0
alter Vp2a dc = $&rdy
alter Vp2ea dc = $&rdy
alter Vpd dc = 0
alter Vtian ac = 1
ac dec 40 1e4 1e10
alter Vtian ac = 0
alter Itian ac = 1
ac dec 40 1e4 1e10
.include $ROOT/benches/tian.inc
let fc_mhz = tn_fc / 1e6
echo "pm_deg = $&pm_deg"
echo "code = $code_s"
echo "fc_mhz = $&fc_mhz"
echo "ready_v = $rdy_s"
.endc
.end
