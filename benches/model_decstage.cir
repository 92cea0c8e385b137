* Model bench, decision deck of the whole stage (benches/model.py fills the
* code's bits B3 .. B0, each a word between at-signs, and the project's root
* for ROOT, then runs it after the sign-off's header and cells): gs_stage at
* one fixed code in its calibration configuration, as gs_cal drives it:
*   period 0   cal = 1 from t = 0 (the calibration step in every phi2)
*   period 1   hold = 1: Ch on out (phi1 and phi2e) and held at phi2e's end
*   period 2   track = 1, cmpen = 1: Ct on out until the strobe, which fires
*              gs_comp (t against h)
* The logic levels change 1 ns after phi2 falls (gs_cal's clock edge), with
* 1 ns edges through the stage's own gs_inv buffers. vin at vref + 0.25 V
* through 100 ohm, vref 0.6 V through 50 ohm, phases and the next stage's
* load as benches/sweep.cir. From the DC point inside phi1.
* Written: out, h and t (the stage's hold and track caps). model.py reads the
* decision path's own error: (t - h) just before gs_comp fires, less what the
* model's sampling gives on the same out: out at the strobe instant (just
* before the strobe's own kick on out) less out settled at the end of period
* 1's phase, just before phi2e falls (rtl/gs_stage_model.sv holds h and t
* from out, which settles in the model with no edge's kick).
* That error holds Ct's lag behind out, the hold and track switches' charge
* with the OTA driving out, and the hold period's settling against the
* compare period's (doc/design-notes.md 43, 66).
.include $ROOT/stage/gs_stage.spice
Xst vin vref out phi1 phi1e phi2 phi2e pd lcal lhold ltrack lcmpen lc3 lc2 lc1 lc0 dec vdd 0 gs_stage

Vdd vdd 0 {vdd}
Vref vref_s 0 0.6
Rref vref_s vref 50
Vvin vin_s 0 0.85
Rvin vin_s vin 100
Vpd pd_s 0 0
Rpd pd_s pd 100
Vcal lcal 0 {vdd}
Vhold lhold 0 PWL(0 0 376n 0 377n {vdd} 776n {vdd} 777n 0)
Vtrack ltrack 0 PWL(0 0 776n 0 777n {vdd} 1176n {vdd} 1177n 0)
Vcmpen lcmpen 0 PWL(0 0 776n 0 777n {vdd} 1176n {vdd} 1177n 0)
Vc3 lc3 0 {@B3@*vdd}
Vc2 lc2 0 {@B2@*vdd}
Vc1 lc1 0 {@B1@*vdd}
Vc0 lc0 0 {@B0@*vdd}

Vp1 p1s 0 PULSE({vdd} 0 200n 1n 1n 199n 400n)
Rp1 p1s phi1 100
Vp1e p1es 0 PULSE({vdd} 0 195n 1n 1n 204n 400n)
Rp1e p1es phi1e 100
Vp2 p2s 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n)
Rp2 p2s phi2 100
Vp2e p2es 0 PULSE(0 {vdd} 225n 1n 1n 137n 400n)
Rp2e p2es phi2e 100

Xcl1 out cl phi2 vdd vdd 0 gs_tgate wn=10 wp=20
Xcl2 vref cl phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(xst.xc.h) v(xst.xc.t) v(dec)
tran 0.1n 1100n 0 0.2n
wrdata wave.txt v(out) v(xst.xc.h) v(xst.xc.t) v(dec)
.endc
.end
