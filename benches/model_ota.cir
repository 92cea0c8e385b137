* Model bench, OTA deck body (benches/model.py runs it once per trim code,
* after the sign-off's header and cells): gs_ota with gs_rztrim in the
* stage's phi2 network, clocked as the stage is. Each network, as
* gs_core in normal operation: Cs in the stage's two halves of its 0.125 pF
* units (CsA 2, CsB 6) on x, each half's bottom plates on vinN through its
* own vin switch (gs_tgate 10/20) in phi1 and on vref through its own ref
* switch (4/8) in phi2, with the calibration switches that stay open (CsA's
* and CsB's vref switches of phi1, CsA's vss switch of phi2); Cf 4 units
* from x to out; the reset switch (12/16) from x to
* out in phi1e with the stage's dummy on x (XMrd, three inverter delays
* later); on out the next stage's 1 pF through a 10/20 switch in phi2,
* reset to vref in phi1, and the hold and track dummies (2/4, 0.25 pF);
* wire loads as the stage's (x 10 fF, n1 and cz 3 fF, out 20 fF). Each has
* a gs_bias of its own, so that no two steps share a bias node. A static
* phi2 network stepped from its DC point approached the final value faster
* than the stage at the same code; clocked, its history is the stage's
* (doc/design-notes.md 46).
* Four networks, their vin (out steps by 2 (vin - vref) in each phi2):
*   S  vref + 25 mV:  out rises 50 mV (x moves ~15 mV: the pair stays
*      linear): the two-pole fit of a small step
*   M  vref + 0.15 V: out rises 0.3 V, the calibration step's height (in
*      the stage CsA alone falls 0.6 V: the same charge)
*   L  vref + 0.25 V: out rises 0.5 V, the wake bench's step: its fit, the
*      rising slew rate, the gain and the offset
*   D  vref - 0.125 V: out falls 0.25 V (the wake bench's second level):
*      the falling slew rate
* Phases as benches/sweep.cir (period 400 ns; at 50 %: phi1 0-200, phi1e
* 0-195, phi2 225-375 ns; 1 ns edges through 100 ohm), two periods from the
* DC point inside phi1; model.py reads the second (phi2 at 625.5 ns).
* model.py replaces @B3@ .. @B0@ with the code's bits (0 or 1). Time steps
* of 0.2 ns at most, as the sweep and wake benches (0.1 ns moved the fits
* by under 0.4 %).

Vdd vdd 0 {vdd}
Vref vref0 0 0.6
Rref vref0 vref 50
Vpd pd0 0 0
Rpd pd0 pd 100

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

Vp1 p1s 0 PULSE({vdd} 0 200n 1n 1n 199n 400n)
Rp1 p1s phi1 100
Vp1e p1es 0 PULSE({vdd} 0 195n 1n 1n 204n 400n)
Rp1e p1es phi1e 100
Vp2 p2s 0 PULSE(0 {vdd} 225n 1n 1n 149n 400n)
Rp2 p2s phi2 100
* the reset dummy's drive: phi1e through three inverters, as gs_core
Xrd1 phi1e rd1 vdd 0 gs_inv wn=0.84
Xrd2 rd1 rd2 vdd 0 gs_inv wn=0.84
Xrd3 rd2 rd3 vdd 0 gs_inv wn=0.84

VvS vinS 0 0.625
VvM vinM 0 0.75
VvL vinL 0 0.85
VvD vinD 0 0.475

* ---- network S ----
XbS pd vbpS vbnS vdd 0 gs_bias
XOS vref xS oS n1S czS vbpS vbnS pd vdd 0 gs_ota
XTS n1S czS c0 c1 c2 c3 vdd 0 gs_rztrim
XCa0S xS aS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCa1S xS aS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb0S xS bS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb1S xS bS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb2S xS bS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb3S xS bS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb4S xS bS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb5S xS bS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSvaS vinS aS phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XSvbS vinS bS phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XScaS vref aS vdd 0 vdd 0 gs_tgate wn=4 wp=8
XScbS vref bS vdd 0 vdd 0 gs_tgate wn=4 wp=8
XSraS vref aS phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSrbS vref bS phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSsaS 0 aS phi2 0 vdd 0 gs_tgate wn=4 wp=8
XCf0S xS oS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1S xS oS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2S xS oS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3S xS oS sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSxS xS oS phi1e vdd vdd 0 gs_tgate wn=12 wp=16
XMdS xS rd3 xS 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSlS oS lS phi2 vdd vdd 0 gs_tgate wn=10 wp=20
XSqS vref lS phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XClS lS vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XShS oS hS vdd vdd vdd 0 gs_tgate wn=2 wp=4
XChS hS 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XStS oS tS vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCtS tS 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
CwxS xS 0 10f
CwnS n1S 0 3f
CwzS czS 0 3f
CwoS oS 0 20f

* ---- network M ----
XbM pd vbpM vbnM vdd 0 gs_bias
XOM vref xM oM n1M czM vbpM vbnM pd vdd 0 gs_ota
XTM n1M czM c0 c1 c2 c3 vdd 0 gs_rztrim
XCa0M xM aM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCa1M xM aM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb0M xM bM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb1M xM bM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb2M xM bM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb3M xM bM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb4M xM bM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb5M xM bM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSvaM vinM aM phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XSvbM vinM bM phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XScaM vref aM vdd 0 vdd 0 gs_tgate wn=4 wp=8
XScbM vref bM vdd 0 vdd 0 gs_tgate wn=4 wp=8
XSraM vref aM phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSrbM vref bM phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSsaM 0 aM phi2 0 vdd 0 gs_tgate wn=4 wp=8
XCf0M xM oM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1M xM oM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2M xM oM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3M xM oM sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSxM xM oM phi1e vdd vdd 0 gs_tgate wn=12 wp=16
XMdM xM rd3 xM 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSlM oM lM phi2 vdd vdd 0 gs_tgate wn=10 wp=20
XSqM vref lM phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XClM lM vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XShM oM hM vdd vdd vdd 0 gs_tgate wn=2 wp=4
XChM hM 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XStM oM tM vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCtM tM 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
CwxM xM 0 10f
CwnM n1M 0 3f
CwzM czM 0 3f
CwoM oM 0 20f

* ---- network L ----
XbL pd vbpL vbnL vdd 0 gs_bias
XOL vref xL oL n1L czL vbpL vbnL pd vdd 0 gs_ota
XTL n1L czL c0 c1 c2 c3 vdd 0 gs_rztrim
XCa0L xL aL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCa1L xL aL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb0L xL bL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb1L xL bL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb2L xL bL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb3L xL bL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb4L xL bL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb5L xL bL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSvaL vinL aL phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XSvbL vinL bL phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XScaL vref aL vdd 0 vdd 0 gs_tgate wn=4 wp=8
XScbL vref bL vdd 0 vdd 0 gs_tgate wn=4 wp=8
XSraL vref aL phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSrbL vref bL phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSsaL 0 aL phi2 0 vdd 0 gs_tgate wn=4 wp=8
XCf0L xL oL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1L xL oL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2L xL oL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3L xL oL sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSxL xL oL phi1e vdd vdd 0 gs_tgate wn=12 wp=16
XMdL xL rd3 xL 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSlL oL lL phi2 vdd vdd 0 gs_tgate wn=10 wp=20
XSqL vref lL phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XClL lL vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XShL oL hL vdd vdd vdd 0 gs_tgate wn=2 wp=4
XChL hL 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XStL oL tL vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCtL tL 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
CwxL xL 0 10f
CwnL n1L 0 3f
CwzL czL 0 3f
CwoL oL 0 20f

* ---- network D ----
XbD pd vbpD vbnD vdd 0 gs_bias
XOD vref xD oD n1D czD vbpD vbnD pd vdd 0 gs_ota
XTD n1D czD c0 c1 c2 c3 vdd 0 gs_rztrim
XCa0D xD aD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCa1D xD aD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb0D xD bD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb1D xD bD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb2D xD bD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb3D xD bD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb4D xD bD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb5D xD bD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSvaD vinD aD phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XSvbD vinD bD phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XScaD vref aD vdd 0 vdd 0 gs_tgate wn=4 wp=8
XScbD vref bD vdd 0 vdd 0 gs_tgate wn=4 wp=8
XSraD vref aD phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSrbD vref bD phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XSsaD 0 aD phi2 0 vdd 0 gs_tgate wn=4 wp=8
XCf0D xD oD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1D xD oD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2D xD oD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3D xD oD sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSxD xD oD phi1e vdd vdd 0 gs_tgate wn=12 wp=16
XMdD xD rd3 xD 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSlD oD lD phi2 vdd vdd 0 gs_tgate wn=10 wp=20
XSqD vref lD phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XClD lD vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XShD oD hD vdd vdd vdd 0 gs_tgate wn=2 wp=4
XChD hD 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XStD oD tD vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCtD tD 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
CwxD xD 0 10f
CwnD n1D 0 3f
CwzD czD 0 3f
CwoD oD 0 20f

.options reltol=1e-5 abstol=1e-13 vntol=1e-8
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(oS) v(oM) v(oL) v(oD) v(vref) i(Vdd)
op
let i_ua = -i(Vdd) * 1e6
echo "i_bias_ua = $&i_ua"
tran 0.1n 780n 0 0.2n
wrdata wave.txt v(oS) v(oM) v(oL) v(oD) v(vref)
.endc
.end
