* The OTA and its trim bank in the stage's phi2 (amplifying) network, for the
* psrr and noise benches (benches/datasheet.py reads this after the sign-off's
* header and cells). One gs_ota with gs_rztrim, biased by gs_bias (pd low),
* with the stage's own parts in their phi2 state (stage/gs_stage.spice):
*   x      summing node: Cs = 8 units (CsA 2 + CsB 6) of Cu/4 = 7.75 x 7.75 um
*          MIM, Cf = 4 units to out; 10 fF of wire (the stage's estimate)
*   bA bB  Cs's bottom plates, to the reference through the phi2 switches
*          (gs_tgate wn=4 wp=8, closed), the reference through Vsig (the
*          signal's AC source, in the place of vin's step in phi2)
*   out    the next stage's 1 pF MIM through its gs_tgate (wn=10 wp=20), Ch
*          and Ct (0.25 pF, 11.03 um) through the hold and track switches
*          (wn=2 wp=4) and their dummies' switches open, the stage's 20 fF
*   inp    the reference through Vn (0 V; the noise bench's input source,
*          in series with the OTA's non-inverting input)
* n1 and cz carry the stage's 3 fF links. Rdc (1 Tohm, x to out) gives the
* floating x a DC level; at 1 kHz Cf is 300 Mohm, so the loop is the stage's.
* Every supply (OTA, bias, trim bank's inverters, switches' drivers) is vdd,
* through Vdd, the psrr bench's AC source. The code's bits come as logic levels
* through two gs_inv each, as from gs_cal; parameters b0-b3 set them.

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
Xota inp x out n1 cz vbp vbn pd vdd 0 g7 p8 gs_ota
* the stage's g7 reset (open in phi2) and p8 copies: gs_g7rst, from
* stage/gs_stage.spice, which the deck that includes this file includes
Xg7 g7 p8 0 vbn vdd 0 gs_g7rst
Xrz n1 cz c0 c1 c2 c3 vdd 0 gs_rztrim
Cwn1 n1 0 3f
Cwcz cz 0 3f

* Cs: CsA (2 units) and CsB (6), bottom plates to the reference in phi2
Vsig vrs vref dc 0 ac 0
XsA bA vrs vdd vdd vdd 0 gs_tgate wn=4 wp=8
XsB bB vrs vdd vdd vdd 0 gs_tgate wn=4 wp=8
XCsA0 x bA sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsA1 x bA sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB0 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB1 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB2 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB3 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB4 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB5 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
* Cf, and the reset switch open (phi1e low)
XCf0 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
Xrst x out 0 vdd vdd 0 gs_tgate wn=12 wp=16
Cwx x 0 10f
Rdc x out 1T

* the next stage's sampling capacitor through its switch (closed in phi2)
Xcl out cl vdd vdd vdd 0 gs_tgate wn=10 wp=20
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
