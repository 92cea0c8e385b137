gs_stage wake-up: pd release, bias start, calibration through d_cosim, then samples
* The whole stage on transistors with gs_cal (rtl/gs_cal.sv, built by make into
* build/gs_cal.vvp) in Icarus through d_cosim.
*
* Schedule and sources: benches/wake_harness.inc (pd release at 1.01 us,
* gs_cal's NB = 10 wait periods and 3 + 5 + 5 + 5 compare periods, ready at
* 11.975 us; the 0.5 V step in the first period after ready, period 30
* (phi2 12.225-12.375 us), its 2 us final value in period 31 (phi2 ending at
* 14.625 us), the second gain level in period 32 (phi2 ending at 15.025 us)).
* i_active_ua: mean vdd current over periods 32-33 (14.65-15.45 us, whole
* periods after ready).
* Figures
*   t_wake_us     pd release to the first sample (period 30) settled into and
*                 staying in +-0.1% of 0.5 V about its final value; if it never
*                 settles, the end of that phase (printed, and then err_pct > 0.1)
*   err_pct       |out(end of 150 ns phase) - out(end of 2 us phase)| / 0.5 V
*   t_settle_ns   phi2 rise (50%) to the last exit from that band, period 30
*   gain_err_pct  |(out30 - out32) / (vin30 - vin32) / 2 - 1|, 150 ns phases
*   code          the trim code gs_cal chose (read at 12.3 us, after ready)
*   offset_mv     output offset: the mean of out - (vref + 2 (vin - vref)) at
*                 the two gain levels (periods 30 and 32, out at the end of
*                 its 150 ns phase, vref there, vin as sampled), in mV, signed
*   offset_abs_mv its magnitude
* A wake whose ready is still low at 12.3 us prints no figures (each row then
* fails for want of its figure).

.include $ROOT/stage/gs_stage.spice
Xst vin vref out phi1 phi1e phi2 phi2e pd lcal lhold ltrack lcmpen lc3 lc2 lc1 lc0 dec vdd 0 gs_stage

.include $ROOT/benches/wake_harness.inc

* the next stage's sampling capacitor (1 pF MIM) and its switches: to out in
* phi2, reset to vref in phi1
Xcl1 out cl phi2 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1


* ---- gs_cal through d_cosim (Icarus); bridges with set delays
Aclk [phi2 pd dec] [dclk dpd ddec] adcb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
Acal [dclk dpd ddec] [dcal dhold dtrack dcmpen dc3 dc2 dc1 dc0 drdy] gscal
.model gscal d_cosim(simulation="ivlng" sim_args=["$ROOT/build/gs_cal.vvp"])
Adac [dcal dhold dtrack dcmpen dc3 dc2 dc1 dc0 drdy] [lcal lhold ltrack lcmpen lc3 lc2 lc1 lc0 lrdy] dacb
.model dacb dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)

.control
set num_threads=1
save v(out) v(vin) v(vref) v(vdd) v(phi2) v(lrdy) v(lc3) v(lc2) v(lc1) v(lc0) i(Vdd) v(xst.x) v(xst.xc.n1) v(xst.xc.h) v(xst.xc.t) v(xst.xc.vbn) v(lcal)
* Largest time step 0.5 ns: at tt this deck read code 12, t_settle 26.73 ns
* and err_pct 0.015 % with it, code 12, 26.72 ns and 0.0148 % with 0.2 ns
* (the same i_active_ua), and the decision deck's t - h moved by 2 uV at
* most at any code (a code's signal at tt is ~0.05 mV); 0.2 ns took a fifth
* longer (design note 101).
tran 0.1n 15.5u 0 0.5n
* ---- values at the ends of phases (where phi2 starts to fall)
*      the first sample (period 30), the final value (period 31), the second
*      level (period 32); vin read inside each level's period
meas tran o30 find v(out) at=12.375u
meas tran ofin find v(out) at=14.625u
meas tran o32 find v(out) at=15.025u
meas tran vi30 find v(vin) at=12.1u
meas tran vi32 find v(vin) at=14.75u
let err_pct = 100 * abs(o30 - ofin) / 0.5
let gain = (o30 - o32) / (vi30 - vi32)
let gain_err_pct = 100 * abs(gain / 2 - 1)
* ---- output offset: each level's error against vref + 2 (vin - vref)
meas tran vr30 find v(vref) at=12.375u
meas tran vr32 find v(vref) at=15.025u
let e30 = o30 - (vr30 + 2 * (vi30 - vr30))
let e32 = o32 - (vr32 + 2 * (vi32 - vr32))
let offset_mv = 1000 * (e30 + e32) / 2
let offset_abs_mv = abs(offset_mv)
* ---- settling: last exit from +-0.5 mV about the final value, period 30
*      (phi2 rises through 50% at 12.2255 us)
let bhi = ofin + 0.5e-3
let blo = ofin - 0.5e-3
let thi = 12.2255e-6
let tlo = 12.2255e-6
meas tran thi when v(out)=bhi cross=LAST from=12.2255u to=12.375u
meas tran tlo when v(out)=blo cross=LAST from=12.2255u to=12.375u
let tlast = tlo
if thi > tlo
  let tlast = thi
end
let t_settle_ns = (tlast - 12.2255e-6) * 1e9
if err_pct > 0.1
  let t_settle_ns = 150
  let tlast = 12.375e-6
end
let t_wake_us = (tlast - 1.0105e-6) * 1e6
* ---- the code gs_cal chose, and ready
meas tran b3 find v(lc3) at=12.3u
meas tran b2 find v(lc2) at=12.3u
meas tran b1 find v(lc1) at=12.3u
meas tran b0 find v(lc0) at=12.3u
meas tran rdy find v(lrdy) at=12.3u
let vh = rdy / 2
let code = 8*(b3 gt vh) + 4*(b2 gt vh) + 2*(b1 gt vh) + (b0 gt vh)
* ---- supply current over two whole periods after ready
meas tran iavg avg i(Vdd) from=14.65u to=15.45u
let i_active_ua = -iavg * 1e6
* ---- figures only from a wake whose calibration finished (ready high)
meas tran vdd_v find v(vdd) at=12.3u
if rdy gt vdd_v / 2
  echo "err_pct = $&err_pct"
  echo "t_settle_ns = $&t_settle_ns"
  echo "t_wake_us = $&t_wake_us"
  echo "gain_err_pct = $&gain_err_pct"
  echo "i_active_ua = $&i_active_ua"
  echo "code = $&code"
  echo "ready_v = $&rdy"
  echo "out_final_v = $&ofin"
  echo "offset_mv = $&offset_mv"
  echo "offset_abs_mv = $&offset_abs_mv"
else
  echo "wake: ready is $&rdy V at 12.3 us: calibration did not finish; no figures"
end
.endc
.end
