* Model bench, OTA deck body (benches/model.py fills it and runs it after
* the sign-off's header and cells): gs_ota with gs_rztrim in the stage's
* phi2 network, clocked as the stage is. gs_model_net below is one such
* network, with gs_core's switches on Cs: Cs in the stage's two halves of
* its 0.125 pF units (CsA 2, CsB 6) on x; in normal operation (en_n high,
* en_c low) each half's bottom plates on vin through its own vin switch
* (gs_tgate 10/20) in phi1 and on vref through its own ref switch (4/8) in
* phi2; in the calibration configuration (en_n low, en_c high, as cal = 1)
* both halves on vref in phi1, and in phi2 CsA on vss and CsB on vref (4/8
* switches): CsA's 0.6 V fall is the calibration step; Cf 4 units from x
* to o; the reset switch (12/16) from x to o in phi1e
* with the stage's dummy on x (XMd, three inverter delays later); on o the
* next stage's 1 pF through a 10/20 switch in phi2, reset to vref in phi1,
* and the hold and track dummies (2/4, 0.25 pF); wire loads as the stage's
* (x 10 fF, n1 and cz 3 fF, o 20 fF). Each network has its own gs_bias and
* its own vref (0.6 V through 50 ohm, as the benches feed the stage), so
* that no two steps share a bias or a reference node: with one vref for
* all, the large steps' kick on it reached the 50 mV step (its first peak
* moved from 6.9 % to 10.9 % of its height when the falling network was
* taken out; doc/design-notes.md 64). A static phi2 network stepped from
* its DC point approached the final value faster than the stage at the
* same code; clocked, its history is the stage's (doc/design-notes.md 58).
*
* model.py fills the keys below (each a word between at-signs): NETS with
* the networks of the run, VECS with their outputs, B3 .. B0 with the
* code's bits (0 or 1), LONG with 1 where the second phi2 lasts 2 us more
* (else 0) and TSTOP with the run's end:
*   OTA deck at each code: S, C, L, the second phi2 150 ns;
*   tail deck at code 8: L and D, the second phi2 held 2 us longer (as
*   benches/sweep.cir's last phi2): out's slow tail after the phase, the
*   final value, and the falling step.
* Their vin (out steps by 2 (vin - vref) in each phi2):
*   S  vref + 25 mV:  out rises 50 mV (x moves ~15 mV: the pair stays
*      linear): the two-pole fit of a small step
*   C  the calibration configuration: out rises ~0.29 V, the step that the
*      stage's search reads (a network stepped from vin = vref + 0.15 V in
*      normal operation, the same charge, crossed its final value 2-3 ns
*      later than the stage's own calibration step: doc/design-notes.md 66)
*   L  vref + 0.25 V: out rises 0.5 V, the wake bench's step: its fit, the
*      rising slew rate, the gain and the offset (its vref is written too)
*   D  vref - 0.125 V: out falls 0.25 V (the wake bench's second level):
*      the falling slew rate
* Phases as benches/sweep.cir (period 400 ns, 1 ns edges through 100 ohm),
* the first phi1 cut to 50 ns: from the DC point inside phi1, phi1 0-50,
* phi1e 0-45, phi2 75-225 ns, then a whole period (phi1 250-450, phi1e
* 250-445, phi2 475-625 ns); model.py reads the second phi2 (at 475.5 ns).
* The first phi1 only holds the DC point, which its full 200 ns did not
* change. Time steps of 0.2 ns at most, as the sweep and wake benches
* (0.1 ns moved the fits by under 0.4 %).

* gs_g7rst (g7's phi1e reset and p8's copies) from the stage's file
.include $ROOT/stage/gs_stage.spice
.subckt gs_model_net vin vref0 vref o phi1 phi1e phi2 c0 c1 c2 c3 pd vdd en_n en_c
Rref vref0 vref 50
Xb pd vbp vbn vdd 0 gs_bias
XO vref x o n1 cz vbp vbn pd vdd 0 g7 p8 gs_ota
* the stage's g7 reset (phi1e) and p8 copies (stage/gs_stage.spice)
Xg7 g7 p8 phi1e vbn vdd 0 gs_g7rst
XT n1 cz c0 c1 c2 c3 vdd 0 gs_rztrim
XCa0 x a sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCa1 x a sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb0 x b sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb1 x b sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb2 x b sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb3 x b sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb4 x b sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCb5 x b sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
* as gs_core's XsA1-XsA4 (a: CsA) and XsB1-XsB3 (b: CsB)
XSva vin a phi1 en_n vdd 0 gs_tgate wn=10 wp=20
XSca vref a phi1 en_c vdd 0 gs_tgate wn=4 wp=8
XSra vref a phi2 en_n vdd 0 gs_tgate wn=4 wp=8
XSsa 0 a phi2 en_c vdd 0 gs_tgate wn=4 wp=8
XSvb vin b phi1 en_n vdd 0 gs_tgate wn=10 wp=20
XScb vref b phi1 en_c vdd 0 gs_tgate wn=4 wp=8
XSrb vref b phi2 vdd vdd 0 gs_tgate wn=4 wp=8
XCf0 x o sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1 x o sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2 x o sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3 x o sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XSx x o phi1e vdd vdd 0 gs_tgate wn=12 wp=16
* the reset dummy's drive: phi1e through three inverters, as gs_core
Xrd1 phi1e rd1 vdd 0 gs_inv wn=0.84
Xrd2 rd1 rd2 vdd 0 gs_inv wn=0.84
Xrd3 rd2 rd3 vdd 0 gs_inv wn=0.84
XMd x rd3 x 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSl o l phi2 vdd vdd 0 gs_tgate wn=10 wp=20
XSq vref l phi1 vdd vdd 0 gs_tgate wn=10 wp=20
XCl l vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
XSh o h vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCh h 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
XSt o t vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCt t 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Cwx x 0 10f
Cwn n1 0 3f
Cwz cz 0 3f
Cwo o 0 20f
.ends gs_model_net

Vdd vdd 0 {vdd}
Vref vref0 0 0.6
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

* the second phi2 held 2 us longer where LONG = 1: a second source in series
* with each phase (phi1 and phi1e kept low, phi2 kept high), as sweep.cir;
* the phases themselves pulse twice (their last argument)
Vp1 p1a 0 PULSE({vdd} 0 50n 1n 1n 199n 400n 2)
Vp1x p1s p1a PULSE(0 {-@LONG@*vdd} 650n 1n 1n 2u 10u 1)
Rp1 p1s phi1 100
Vp1e p1ea 0 PULSE({vdd} 0 45n 1n 1n 204n 400n 2)
Vp1ex p1es p1ea PULSE(0 {-@LONG@*vdd} 650n 1n 1n 2u 10u 1)
Rp1e p1es phi1e 100
Vp2 p2a 0 PULSE(0 {vdd} 75n 1n 1n 149n 400n 2)
Vp2x p2s p2a PULSE(0 {@LONG@*vdd} 625n 1n 1n 1999n 10u 1)
Rp2 p2s phi2 100

VvS vinS 0 0.625
VvC vinC 0 0.6
VvL vinL 0 0.85
VvD vinD 0 0.475
* the two configurations' enables (logic levels, as gs_core's calb, cali)
Ven env 0 {vdd}
Vdis dis 0 0

@NETS@

* rshunt: 1e-15 S from every node to ground, so that the operating point
* converges at every code and corner (at x_ss_rclo, code 9, gmin and source
* stepping both failed without it, at the body node of a load switch's
* gate driver; with it that deck runs, and code 8's waves there move by
* 2.5 uV at most: doc/design-notes.md 97)
.options reltol=1e-5 abstol=1e-13 vntol=1e-8 rshunt=1e15
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @VECS@ i(Vdd)
tran 0.1n @TSTOP@ 0 0.2n
let i_ua = -i(Vdd)[0] * 1e6
echo "i_bias_ua = $&i_ua"
wrdata wave.txt @VECS@
.endc
.end
