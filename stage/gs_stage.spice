* gs_core and gs_stage: the grus-settle switched-capacitor gain-of-two stage, whole.
*
*   out = vref + 2 (vin - vref), sampled in phi1, amplified in phi2.
*
* Ports
*   vin vref out          signal in, 0.6 V reference, signal out
*   phi1 phi1e phi2 phi2e non-overlapping phases from the clock generator;
*                         phi1e is phi1 ending about 5 ns early, phi2e phi2
*                         ending about 12 ns early. phi1e opens the reset (bottom-plate sampling);
*                         phi2e opens the hold switch, so that Ch holds out
*                         before the phi2 switches open and kick it
*   pd                    power-down, active high (must be high while the
*                         supply ramps: the codec's power-on reset)
*   cal hold track cmpen  calibration controls from gs_cal (logic levels)
*   c3 c2 c1 c0           Rz trim code from gs_cal
*   dec                   comparator decision to gs_cal (1 = overshoot)
*   vdd vss
*
* Every logic input is buffered by two gs_inv inside the stage, so it lands on
* real transistor gates and gives both polarities (calb, holdb, trackb).
*
* Capacitors are the kit's cap_mim_m3_1: C = 2.0 fF/um2 (W + 0.153)(L + 0.153)
* (its model; an ac run agrees), each instance with its own mismatch draw
* (the model's MF does not multiply C, so multiples are separate instances).
* The gain rests on a ratio of equal units: Cu/4 = 7.75 x 7.75 um = 0.125 pF.
* Cf = 4 units (0.5 pF); Cs = 8 units = 2 Cf: CsA 2 units, CsB 6 units.
* In calibration only CsA steps (vref to vss, 0.6 V), so out steps by
* CsA/Cf * 0.6 V = 0.3 V (0.6 to 0.9 V): a step that keeps the input pair
* linear (x moves ~0.1 V at first), so the decision reads the loop's
* damping, not its slewing (design notes). Hold and track caps 0.25 pF =
* 11.03 x 11.03 um; the input-load dummy 2 x 0.5 pF (15.66 um).
* Plain C elements are estimated wire loads only (x, n1, cz, out, h, t): the
* wiring between blocks, which is not drawn yet (gs_ota and gs_rztrim are
* drawn; their inner wiring comes from their extracted netlists).
*
* Switch sizes (gs_tgate wn/wp, Ron from benches/tgate.sp at ss_cold):
*   sig 10/20  vin sampling: <= 814 ohm over 0.35-1.2 V (limit 1 kohm)
*   ht 2/4     hold and track, and their dummies: sized between charge
*              injection and tracking. They act only in calibration, at out
*              0.6-1.2 V. At 1/2 um Ct lagged out by ~1.8 mV at the strobe
*              at ss_cold (tau ~5 ns); at 2/4 um the lag and the two
*              switches' charge leave a decision error of +0.3 to +0.8 mV at
*              the three corners, one sign (10/20 injected 27 mV, unequal
*              between the two caps by ~16 mV; doc/design-notes.md 43)
*   ref  4/8   bottom plates to vref or vss: <= 372 ohm
*   rst 12/16  phi1e, x to out: 115 ohm (limit 200 ohm, design review R2)
*   rd  5 (NMOS alone, D and S on x)  the reset's dummy: takes back its charge
.subckt gs_core vin vref out phi1 phi1e phi2 phi2e pd cal hold track cmpen c3 c2 c1 c0 dec x xo vdd vss

* ---- logic buffers: first inverter gives the complement, second the true level
Xbpd1  pd    pdb   vdd vss gs_inv wn=0.84
Xbpd2  pdb   pdi   vdd vss gs_inv wn=0.84
Xbcal1 cal   calb  vdd vss gs_inv wn=0.84
Xbcal2 calb  cali  vdd vss gs_inv wn=0.84
Xbhd1  hold  holdb vdd vss gs_inv wn=0.84
Xbhd2  holdb holdi vdd vss gs_inv wn=0.84
Xbtr1  track trackb vdd vss gs_inv wn=0.84
Xbtr2  trackb tracki vdd vss gs_inv wn=0.84
Xbce1  cmpen cmpenb vdd vss gs_inv wn=0.84
Xbce2  cmpenb cmpeni vdd vss gs_inv wn=0.84
Xbc31  c3 c3b vdd vss gs_inv wn=0.84
Xbc32  c3b c3i vdd vss gs_inv wn=0.84
Xbc21  c2 c2b vdd vss gs_inv wn=0.84
Xbc22  c2b c2i vdd vss gs_inv wn=0.84
Xbc11  c1 c1b vdd vss gs_inv wn=0.84
Xbc12  c1b c1i vdd vss gs_inv wn=0.84
Xbc01  c0 c0b vdd vss gs_inv wn=0.84
Xbc02  c0b c0i vdd vss gs_inv wn=0.84

* ---- bias and OTA (inp = vref, inn = xo: x as gs_stage wires it), Rz trim
* from n1 to cz; g7 reset to p8 in every phi1e (gs_g7rst, below)
Xbias pdi vbp vbn vdd vss gs_bias
Xota  vref xo out n1 cz vbp vbn pdi vdd vss g7 p8 gs_ota
Xrz   n1 cz c0i c1i c2i c3i vdd vss gs_rztrim
Xg7   g7 p8 phi1e vbn vdd vss gs_g7rst

* ---- sampling capacitor A (2 units): vin in phi1 (not cal); in cal, vref in
* phi1 and vss in phi2, so out steps by CsA/Cf * 0.6 V = 0.3 V
XsA1 vin  bA phi1 calb vdd vss gs_tgate wn=10 wp=20
XsA2 vref bA phi1 cali vdd vss gs_tgate wn=4 wp=8
XsA3 vref bA phi2 calb vdd vss gs_tgate wn=4 wp=8
XsA4 vss  bA phi2 cali vdd vss gs_tgate wn=4 wp=8
XCsA0 x bA sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsA1 x bA sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* ---- sampling capacitor B (6 units): vin in phi1 (not cal); vref in phi1 during cal, so
* it never sees vin while cal = 1 (design review R4); vref in every phi2
XsB1 vin  bB phi1 calb vdd vss gs_tgate wn=10 wp=20
XsB2 vref bB phi1 cali vdd vss gs_tgate wn=4 wp=8
XsB3 vref bB phi2 vdd  vdd vss gs_tgate wn=4 wp=8
XCsB0 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB1 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB2 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB3 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB4 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCsB5 x bB sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75

* ---- input-load dummy: while cal = 1, 1 pF (as CsA + CsB) samples
* vin in phi1 and is reset to vref in phi2, so the stage loads its driver (a
* previous stage calibrating at the same time) as in normal operation
XsD1 vin  bD phi1 cali vdd vss gs_tgate wn=10 wp=20
XsD2 vref bD phi2 cali vdd vss gs_tgate wn=4 wp=8
XCd1 bD vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1
XCd2 bD vss sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=1

* ---- feedback capacitor and its phi1e reset (also stores the OTA offset)
XCf0 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf1 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf2 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
XCf3 x out sky130_fd_pr__cap_mim_m3_1 W=7.75 L=7.75
Xrst x out phi1e vdd vdd vss gs_tgate wn=12 wp=16
* dummy on x for the reset switch's charge: when phi1e opens, Xrst's NMOS
* (still on after its PMOS is off) leaves its channel charge mostly on x,
* which put +16.3 mV on out at tt (wake bench offset_mv; -0.04 mV with an
* ideal switch in a scratch run). XMrd (D and S on x, nfet_01v8_lvt like
* Xrst's NMOS) turns on three inverter delays after phi1e falls, after
* Xrst's NMOS (two delays), and takes that charge back: W = 5, not 6 (half
* of 12), because x takes more than half of it (W 4 / 5 / 6: +3.8 / +0.8 /
* -2.6 mV at tt, wake bench).
Xrd1 phi1e rd1 vdd vss gs_inv wn=0.84
Xrd2 rd1 rd2 vdd vss gs_inv wn=0.84
Xrd3 rd2 rd3 vdd vss gs_inv wn=0.84
XMrd x rd3 x vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ---- hold and track caps (matched pair side by side, identical switches, R3).
* One phase a decision: in every compare period (hold = track = cmpen = 1)
* Ct tracks out through phi1 and phi2 until the strobe (stbb), Ch through
* phi1 and phi2e (hph = phi1 OR phi2e) and holds at phi2e's fall; gs_comp
* fires after phi2e (fire, below). Both are on out when phi1e opens the
* reset switch, whose charge divides between x and out by their loads (with
* Ch off out in phi1 the output settled 0.3-1.0 mV away, doc/design-notes.md
* 43). The OTA's load is the same in compare and normal periods: in normal
* periods (hold = track = 0) the dummies Chd and Ctd stand on out in both
* phases; in compare periods Ctd2 joins out after the strobe, where Ct
* leaves it, and Chd2 after phi2e's fall, where Ch leaves it, both until
* phi2 ends. Each of those two is switched by its edge delayed by two
* inverters, so it joins out only after Ct or Ch has opened (a dummy holds
* out's final value from the period before, and out at the strobe is the
* step still settling: joining first would pull t toward that old value).
* Switches wn=2 wp=4: at ss_cold (1.7 V, -40 C) with out at 0.9 V, the 1/2 um
* switch gave Ct a time constant of ~5 ns, so t lagged out by ~1.8 mV at the
* strobe; at 2/4 um the lag and the two switches' charge left a decision
* error of +0.3 to +0.8 mV at the three corners (scratch scans, note 43).
* The NOR is sized as gs_inv (NMOS L=0.18, PMOS L=0.35 for leakage in pd),
* PMOS 2 x 4 wn in series; the inverter after it gives hph an edge like
* gs_strobe's stbb, so that Ch and Ct open on alike edges.
XHN1 hphb phi1  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHN2 hphb phi2e vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XHP1 hphm phi1  vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XHP2 hphb phi2e hphm vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xhph hphb hph vdd vss gs_inv wn=1
Xhs  out h  hph holdi  vdd vss gs_tgate wn=2 wp=4
XCh  h vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xhd  out hd vdd  holdb  vdd vss gs_tgate wn=2 wp=4
XChd hd vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xts  out t  stbb tracki vdd vss gs_tgate wn=2 wp=4
XCt  t vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xtd  out td vdd  trackb vdd vss gs_tgate wn=2 wp=4
XCtd td vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
* compare periods' dummies after the strobe (Ctd2) and after phi2e (Chd2):
* stb and fire each through two minimum inverters (~0.2 ns each) first
Xsd1 stb  stbd1  vdd vss gs_inv wn=0.42
Xsd2 stbd1 stbd2 vdd vss gs_inv wn=0.42
Xtd2  out td2 stbd2 tracki vdd vss gs_tgate wn=2 wp=4
XCtd2 td2 vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1
Xfd1 fire fired1 vdd vss gs_inv wn=0.42
Xfd2 fired1 fired2 vdd vss gs_inv wn=0.42
Xhd2  out hd2 fired2 holdi vdd vss gs_tgate wn=2 wp=4
XChd2 hd2 vss sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=1

* ---- strobe (an RC of res_high_po and MIM, R5) and comparator (t against h)
* lr = 162 um (~33 ns at tt): the instant that puts the noiseless search high
* in each window [fastest, fastest + k] (k: the codes above the fastest
* within 15 % of its settling, doc/sweep.md): a landing below the window
* costs ~30 % of settling, the top codes little, and each decision errs by
* several codes of noise, spent by gs_cal's counted decisions. Noiseless
* wake runs with the auto-zeroed gs_comp at reltol 1e-5 (gs_ota and
* gs_rztrim extracted, the counting gs_cal; doc/design-notes.md 90, 91):
* lr 162 -> codes 12 / 14 / 12 at tt / ss_cold / ff_hot (windows 10-15,
* 11-15, 9-14), x_ss_hot 9 (5-10), x_ff_lowv 13 (10-15), x_ss_rclo 15
* (15), x_ff_rchi 2 (2-6, its fastest code: the crossings' windows move
* against the sign-off corners', and there the crossing time climbs ~3 ns a
* code, so lr hardly moves the landing; doc/design-notes.md 74-76).
Xstb phi2 cmpeni stb stbb vdd vss gs_strobe lr=162
* gs_comp fires on fire = phi2 AND NOT phi2e: from phi2e's fall (Ch has
* just held out, settled, in the same phase as Ct's strobe sample) until
* phi2 falls 12 ns later; gs_comp's own firing delay (an RC, ~2.5 ns at
* tt) lets its preamplifier pass h's hold-switch charge first, its decision
* comes 3.4-6.1 ns after phi2e's fall over the corners and crossings for
* the comp bench's inputs (t - h 5 mV from the threshold; doc/design-notes.md
* 96; a smaller input near the search's landing decides later, at ss_cold
* after 6.5 ns, still before phi2 falls), and its SR latch holds it
* through phi2's fall, where gs_cal reads it. t and h come from one phase:
* the phi1 reset's stored noise and offset are common to both, and a
* decision costs one period. gs_comp's preamplifier auto-zeroes while stb
* is low (t and h both on out) and stops at stb's rise, just before stbb
* opens Ct: its offset and the latch's are then out of the decision (cells/
* gs_comp.spice). A NOR of phi2's complement and phi2e, sized as the hph
* gate above (NMOS 0.84 L=0.18, PMOS 2 x 4 wn in series at L=0.35). At
* phi2's rise phi2e rises with it and phi2b falls an inverter delay later,
* so fire stays low there.
Xp2i phi2 phi2b vdd vss gs_inv wn=0.84
XFN1 fire phi2b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFN2 fire phi2e vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP1 firem phi2b vdd vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
XFP2 fire phi2e firem vdd sky130_fd_pr__pfet_01v8 W=6.72 L=0.35 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
Xcmp t h stb fire cmpeni dec vdd vss gs_comp

* ---- estimated wire loads outside the drawn cells. gs_ota and gs_rztrim
* are drawn and extracted (their own wiring is in their netlists); what is
* left here are the wires between blocks, which are not drawn yet:
*   n1, cz  the two links from gs_ota to gs_rztrim. gs_ota has n1 on XCB's
*           top plate (metal4, from 18 um to 49 um along its lower edge)
*           and cz on Cc's (metal4, its right end, 76-90 um), both 1.9 um
*           above that edge; gs_rztrim has a (the top of its first unit,
*           6-12 um) and b (the foot of its last, 96-101 um) in its
*           resistor row along its lower edge; with gs_rztrim under gs_ota,
*           flipped so those edges face, the links are ~15 and ~11 um of
*           metal with their vias: ~2 fF, rounded up to 3 fF each (each was
*           10 fF while both cells were schematic, for their inner wiring too)
*   x       gs_ota's inn pin to the Cs and Cf arrays and the reset switch
*   out     gs_ota's out to Cf, the hold, track and load switches
*   h, t    the hold and track caps to the comparator
Cwx  x   vss 10f
Cwn1 n1  vss 3f
Cwcz cz  vss 3f
*   g7, p8  gs_ota's XM7 gate and its local bias level to gs_g7rst beside
*           it: ~3 fF each, as n1 and cz
Cwg7 g7  vss 3f
Cwp8 p8  vss 3f
Cwo  out vss 20f
Cwh  h   vss 5f
Cwt  t   vss 5f
.ends gs_core

* gs_g7rst: the reset of gs_ota's g7 (XM7's gate) to its bias level p8 in
* every phi1e, and p8 made stiff enough to take it (doc/design-notes.md
* 110-113). Why: g7 is coupled to n1 by XCB (2 pF) and fed from p8 through
* XRF (~60 kohm), ~0.3 us with XCB and the loop's Miller effect on it. A
* sample that drives out into a rail holds n1 at a rail for the phase; g7
* follows n1 and XRF moves XCB's charge meanwhile; once n1 is back, g7 sits
* ~0.1 V off p8 and recovers over several periods. While it recovers, XCB's
* current into n1 is an input offset of the first stage (its current over
* gm1), one at the phi1e reset, which stores it on x, and a smaller one at
* the end of phi2: the next sample read 1.5 mV low after the high overload
* and 1.5 mV high after the low one (overload bench, tt). Reset in phi1e,
* g7 starts every phase from p8 whatever came before; in phi2 the switch is
* open and g7 follows n1 through XCB as before (class AB).
*   Xsw   gs_tgate wn=1 wp=2 on phi1e: ~1 kohm at g7's level (0.57 V at
*         tt), a third of p8's stiffened resistance; its channel charge
*         (~1 fC) moves g7 by well under 1 mV on its ~4 pF, the same every
*         period. Opens with the reset switch (Xrst), so the offset stored
*         on x is that of g7 at p8.
*   XM8b-d, XN8b-d  three more copies of gs_ota's XM8 (p8 diode, pfet W=5
*         L=1) and XN8 (vbn mirror, nfet W=2 L=1), the same sizes so that
*         p8 keeps its level (a single XM8 of W=20 and XN8 of W=8 drew 378 uA
*         for the stage against 296 uA in a scratch run at tt: the wider
*         devices' thresholds differ, p8 sat lower and XM7 carried more),
*         each its own mismatch draw: p8's resistance ~13 kohm ->
*         ~3.3 kohm, so the reset's time constant with g7's ~4 pF is ~20 ns
*         and the 195 ns of phi1e leave nothing of the overload (with XM8 and
*         XN8 alone, the switch pushed g7's charge into p8, which was still
*         10 mV off at phi1e's end: 6.3 mV low after the high overload,
*         scratch run at tt). 30 uA more (the overload bench at tt: 334.6
*         uA a stage against 304.7 uA before). In pd vbn is at vss
*         (XN8b-d off) and gs_ota's XPU lifts p8 to vdd (XM8b-d off).
.subckt gs_g7rst g7 p8 phi vbn vdd vss
Xsw  g7 p8 phi vdd vdd vss gs_tgate wn=1 wp=2
XM8b p8 p8 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8c p8 p8 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8d p8 p8 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN8b p8 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8c p8 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN8d p8 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends gs_g7rst

* gs_stage: the stage as a block. gs_core with the summing node x wired to the
* OTA's inverting input; gs_core keeps the two apart only so that the loop
* bench can open the loop there (Tian's probe) with everything else the same.
.subckt gs_stage vin vref out phi1 phi1e phi2 phi2e pd cal hold track cmpen c3 c2 c1 c0 dec vdd vss
Xc vin vref out phi1 phi1e phi2 phi2e pd cal hold track cmpen c3 c2 c1 c0 dec x x vdd vss gs_core
.ends gs_stage
