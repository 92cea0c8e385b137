* The OTA and its trim bank in the stage's phi1 (reset) network, for the
* noise bench's stored sample (benches/datasheet.py reads this after the
* sign-off's header and cells). One gs_ota with gs_rztrim, biased by
* gs_bias (pd low), with the stage's own parts in their phi1 state of normal
* operation (stage/gs_stage.spice), as benches/phi2_net.inc has them in phi2:
*   x      summing node, reset to out through the phi1e switch: the OTA in
*          unity gain. Cs = 8 units (CsA 2 + CsB 6) of Cu/4, Cf = 4 units to
*          out, 10 fF of wire (the stage's estimate), the reset switch's
*          dummy (off in phi1)
*   bA bB  Cs's bottom plates, on vin (an ideal 0.6 V source: the driver's
*          noise is not the stage's) through the phi1 sampling switches; the
*          phi2 switches to the reference open
*   out    the next stage's switch open (its capacitor off out), the hold
*          and track caps' dummies on out, the caps themselves off, the
*          stage's 20 fF
*   inp    the reference through Vn (0 V; the noise bench's input source)
* The closed switches are noiseless resistors (R ... noisy=0) of the on
* resistance that the deck measures at the corner on the real switches
* (XonR: the reset's gs_tgate wn=12 wp=16; XonS: a sampling gs_tgate wn=10
* wp=20, each at 0.6 V with 1 uA through it): their own noise is the
* sampling switches' kT/C, computed apart by the bench, and would be
* counted twice here. The island that phi1e leaves floating (x with Cs's and
* Cf's top plates and the OTA's input) gains charge only through the reset
* switch: Vqi in series with it carries that current, and Hq gives it as a
* voltage (1 V per A) for .noise. The code's bits as in phi2_net.inc
* (parameters b0-b3).

Vdd vdd 0 {vdd}
Vref vref0 0 0.6
Rref vref0 vref 50
Vpd pd0 0 0
Rpd pd0 pd 100
Xbias pd vbp vbn vdd 0 gs_bias

Vb0 q0 0 {b0*vdd}
Vb1 q1 0 {b1*vdd}
Vb2 q2 0 {b2*vdd}
Vb3 q3 0 {b3*vdd}
Xi0a q0 r0 vdd 0 gs_inv wn=0.84
Xi0b r0 c0 vdd 0 gs_inv wn=0.84
Xi1a q1 r1 vdd 0 gs_inv wn=0.84
Xi1b r1 c1 vdd 0 gs_inv wn=0.84
Xi2a q2 r2 vdd 0 gs_inv wn=0.84
Xi2b r2 c2 vdd 0 gs_inv wn=0.84
Xi3a q3 r3 vdd 0 gs_inv wn=0.84
Xi3b r3 c3 vdd 0 gs_inv wn=0.84

Vn inp vref dc 0 ac 0
Xota inp x out n1 cz vbp vbn pd vdd 0 gs_ota
Xrz n1 cz c0 c1 c2 c3 vdd 0 gs_rztrim
Cwn1 n1 0 3f
Cwcz cz 0 3f

* Cs: bottom plates on vin through the closed sampling switches (noiseless
* resistors, values set by the deck), the phi2 switches to vref open
Vvin vin 0 0.6
RsA bA vin 400 noisy=0
RsB bB vin 400 noisy=0
XsA2 bA vref 0 vdd vdd 0 gs_tgate wn=4 wp=8
XsB2 bB vref 0 vdd vdd 0 gs_tgate wn=4 wp=8
XCsA0 x bA sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsA1 x bA sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB0 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB1 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB2 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB3 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB4 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB5 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
* Cf, and the reset closed (a noiseless resistor) with Vqi in series
XCf0 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
Rrst x xq 100 noisy=0
Vqi xq out dc 0
Hq q 0 Vqi 1
XMrd x 0 x 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cwx x 0 10f

* the next stage's sampling capacitor, its switch open in phi1
Xcl out cl 0 vdd vdd 0 gs_tgate wn=10 wp=20
XCL cl vref sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1
* hold and track caps in normal operation: each dummy on out, the cap itself off
Xhs out h 0 vdd vdd 0 gs_tgate wn=2 wp=4
XCh h 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xhd out hd vdd vdd vdd 0 gs_tgate wn=2 wp=4
XChd hd 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xts out t 0 vdd vdd 0 gs_tgate wn=2 wp=4
XCt t 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xtd out td vdd vdd vdd 0 gs_tgate wn=2 wp=4
XCtd td 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Cwo out 0 20f

* the closed switches' on-resistance at this corner, on the real switches
Vtr tra 0 0.6
XonR tra trb vdd vdd vdd 0 gs_tgate wn=12 wp=16
Itr trb 0 dc 1u
Vts tsa 0 0.6
XonS tsa tsb vdd vdd vdd 0 gs_tgate wn=10 wp=20
Its tsb 0 dc 1u
