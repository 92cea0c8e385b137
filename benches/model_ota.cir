* Model bench, OTA deck body (benches/model.py runs it once per trim code,
* after the sign-off's header and cells): gs_ota with gs_rztrim in the phi2
* network of benches/ota.sp (Cs 1 pF on x through the stage's 4/8 um ref
* switches, Cf 0.5 pF, the next stage's 1 pF through a gs_tgate, the hold
* and track dummies 0.25 pF each, 20 fF of wire on x, n1, cz and out),
* biased by gs_bias, with Cs's bottom plates driven by a step instead of
* vref. Three copies of that network share the bias:
*   S  small step: the plates fall 25 mV at 20 ns, so out rises 50 mV
*      (x moves ~15 mV: the input pair stays linear): the two-pole fit
*   M  the calibration step's height: the plates fall 0.15 V at 20 ns, out
*      rises 0.3 V (in the stage CsA alone falls 0.6 V: the same charge)
*   L  large step: the plates fall 0.25 V at 20 ns (out 0.6 -> 1.1 V, the
*      stage's 0.5 V step) and rise again at 520 ns (out 1.1 -> 0.6 V):
*      the slew rates, the post-slew recovery and the gain
* model.py replaces @B3@ .. @B0@ with the code's bits (0 or 1).
* Rdc (1 Tohm, x to out) gives the floating x its DC level, as in ota.sp.

Vdd vdd 0 {vdd}
Vref vref0 0 0.6
Rref vref0 vref 50
Vpd pd0 0 0
Rpd pd0 pd 100
Xbias pd vbp vbn vdd 0 gs_bias

Vb0 q0 0 {@B0@*vdd}
Vb1 q1 0 {@B1@*vdd}
Vb2 q2 0 {@B2@*vdd}
Vb3 q3 0 {@B3@*vdd}
Xi0a q0 r0 vdd 0 gs_inv
Xi0b r0 c0 vdd 0 gs_inv
Xi1a q1 r1 vdd 0 gs_inv
Xi1b r1 c1 vdd 0 gs_inv
Xi2a q2 r2 vdd 0 gs_inv
Xi2b r2 c2 vdd 0 gs_inv
Xi3a q3 r3 vdd 0 gs_inv
Xi3b r3 c3 vdd 0 gs_inv

* ---- the plates' drives (through 50 ohm, as vref's source) ----
VpS pS0 0 PWL(0 0.6 20n 0.6 21n 0.575)
RpS pS0 pS 50
VpM pM0 0 PWL(0 0.6 20n 0.6 21n 0.45)
RpM pM0 pM 50
VpL pL0 0 PWL(0 0.6 20n 0.6 21n 0.35 520n 0.35 521n 0.6)
RpL pL0 pL 50

* ---- network S ----
XS vref xs os n1s czs vbp vbn pd vdd 0 gs_ota
XTS n1s czs c0 c1 c2 c3 vdd 0 gs_rztrim
XCsS1 xs bS1 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XCsS2 xs bS2 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSS1 bS1 pS vdd vdd vdd 0 gs_tgate wn=4 wp=8
XSS2 bS2 pS vdd vdd vdd 0 gs_tgate wn=4 wp=8
XCfS xs os sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSLS os nlS vdd vdd vdd 0 gs_tgate wn=10 wp=20
XCLS nlS vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XSHS os nhS vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCHS nhS 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XSTS os ntS vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCTS ntS 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
CwxS xs 0 20f
Cw1S n1s 0 20f
CwzS czs 0 20f
CwoS os 0 20f
RdcS xs os 1T

* ---- network M ----
XM vref xm om n1m czm vbp vbn pd vdd 0 gs_ota
XTM n1m czm c0 c1 c2 c3 vdd 0 gs_rztrim
XCsM1 xm bM1 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XCsM2 xm bM2 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSM1 bM1 pM vdd vdd vdd 0 gs_tgate wn=4 wp=8
XSM2 bM2 pM vdd vdd vdd 0 gs_tgate wn=4 wp=8
XCfM xm om sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSLM om nlM vdd vdd vdd 0 gs_tgate wn=10 wp=20
XCLM nlM vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XSHM om nhM vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCHM nhM 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XSTM om ntM vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCTM ntM 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
CwxM xm 0 20f
Cw1M n1m 0 20f
CwzM czm 0 20f
CwoM om 0 20f
RdcM xm om 1T

* ---- network L ----
XL vref xl ol n1l czl vbp vbn pd vdd 0 gs_ota
XTL n1l czl c0 c1 c2 c3 vdd 0 gs_rztrim
XCsL1 xl bL1 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XCsL2 xl bL2 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSL1 bL1 pL vdd vdd vdd 0 gs_tgate wn=4 wp=8
XSL2 bL2 pL vdd vdd vdd 0 gs_tgate wn=4 wp=8
XCfL xl ol sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1
XSLL ol nlL vdd vdd vdd 0 gs_tgate wn=10 wp=20
XCLL nlL vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XSHL ol nhL vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCHL nhL 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XSTL ol ntL vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCTL ntL 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
CwxL xl 0 20f
Cw1L n1l 0 20f
CwzL czl 0 20f
CwoL ol 0 20f
RdcL xl ol 1T

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(os) v(om) v(ol) v(vref) i(Vdd)
op
let i_ua = -i(Vdd) * 1e6
echo "i_bias_ua = $&i_ua"
let off_mv = (v(os) - v(vref)) * 1e3
echo "offset_mv = $&off_mv"
tran 0.02n 1020n 0 0.05n
wrdata wave.txt v(os) v(om) v(ol)
.endc
.end
