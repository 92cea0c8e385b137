* gs_ota: two-stage Miller OTA, PMOS input, class-AB second stage.
* Ports: inp (non-inverting; the stage ties it to vref), inn (inverting; the
* summing node x), out, n1 (first-stage output = second-stage gate), cz (the
* top of Cc), vbp, vbn (bias: the tail mirrors vbp; XN8 mirrors vbn for the
* local copy of vbp at XM7's gate), pd (active high), vdd, vss; g7 and p8
* (XM7's gate and its local bias level, brought out so that the stage resets
* g7 to p8 in every phi1e and stiffens p8: stage/gs_stage.spice, gs_g7rst).
* The nulling resistor is outside: the stage connects gs_rztrim from n1 (a) to
* cz (b). Cc (MIM) is here, cz to out.
* Sized from gmid/*.csv (tt, 27 C, |VDS| 0.6 V) at these currents (tt, Iref
* 10 uA): tail 59 uA, second stage 210 uA, 269 uA in all (budget 300 uA).
* Operating point (tt, out 0.68 V, open loop): gm1 = 243 uS (gm/ID 8.2),
* gm2 = 2.56 mS (XM6, gm/ID 12.2) plus 1.77 mS of XM7 above ~1 MHz (class AB,
* below); first stage 43 V/V, second stage 120 V/V (74 dB).
*
* What sets the sizes (doc/design-notes.md, the sweep bench's notes):
* - the 0.5 V step's settling is to be set by the damping that the trim
*   code chooses. Two things hid it in the first cut: the output's rise
*   kicked the bias line vbp through XM7's gate-drain capacitance, and vbp
*   recovered in ~25 ns through the bias's diode (a tail of ~1 mV at 40 ns);
*   and the step's slewing left a post-slew overshoot of 1-5 % at every code.
* - XM7's gate is therefore a local node g7, fed from a local copy of vbp
*   (p8) through XRF and coupled to n1 through XCB: out's kick lands on g7
*   (held by 2.5 pF and the loop through n1), not on the bias line, and XM7
*   follows n1 above ~1 MHz, so the second stage pushes and pulls (class AB: Yang, "Design
*   Considerations for Fast-Settling Operational Amplifiers", Chapter V, for
*   steps near 0.5 V), which makes the large step settle more like the small one.
* - Cc = 0.45 pF (not 0.30) with a 60 uA tail: the loop crosses at ~24 MHz at
*   the stage's feedback factor (tt), the minimum-settling Rz falls to ~1 kohm
*   (the Rz zero further out), and the reset loop (beta = 1) keeps >= 52 deg
*   at every code (ota bench).
*
* Compensation: tools/mst.py (Yang, Sections 2.3 and 3.2) gave the first
* cut's Rz = 3.46 kohm, Cc = 0.30 pF from tests/cases/mst_ota_tt.txt; with the
* large step's slewing the fastest code sits at lower damping-per-phase-margin
* than that two-pole model (the sweep bench), and Cc and the trim span here
* are set from the sweep bench: the fastest code of the 0.5 V step is 6 / 7 / 5
* at tt / ss_cold / ff_hot, where the phi2 loop reads ~75 deg (ota bench).
.subckt gs_ota inp inn out n1 cz vbp vbn pd vdd vss g7 p8
* tail: pfet_01v8 L=1 as the vbp diode (W=5, 10 uA); W ratio 6.9 -> 59 uA
* (the diode sits at |VDS| = VSG, the tail at 0.5 V). Slew on Cc:
* 59 uA / 0.45 pF = 130 V/us.
XM5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 W=34.5 L=1 ad=10.0 as=10.0 pd=69.58 ps=69.58
* input pair: pfet_01v8_lvt (VSG ~0.70 V at 30 uA leaves the tail 0.2 V at
* ss_cold, 1.7 V, with inp = 0.6 V); L=1.2 for gm/gds ~70 (L=1: ~57, and the
* first stage's gain at ff_hot is what the 66 dB row is closest to); L=1.5
* and longer put the pair's own pole near the reset loop's ~90 MHz
* crossover (scratch runs: 44-49 deg there). W=24 at 1.24 uA/um, gm/ID ~8.2:
* gm1 = 243 uS; Cgg ~0.13 pF each. Bulk on the common source (own n-well): no
* body effect. XM1 (inn) feeds the mirror diode, XM2 (inp) the output n1:
* inn -> n1 non-inverting, out inverting.
XM1 nm inn tail tail sky130_fd_pr__pfet_01v8_lvt W=24 L=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 n1 inp tail tail sky130_fd_pr__pfet_01v8_lvt W=24 L=1.2 ad=6.96 as=6.96 pd=48.58 ps=48.58
* mirror load: nfet_01v8 L=1, W=10: 3 uA/um, the current density of XM6, so
* n1 rests at XM6's VGS and the systematic offset is ~0; gm/gds ~170.
* Mirror pole gm3/(2 Cgg) ~2.5 Grad/s, far above the beta = 1 crossover.
XM3 nm nm vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 n1 nm vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* second stage: nfet_01v8 W=70 L=1 (7 x XM4 at 7 x the current):
* gm2 = 2.56 mS at gm/ID ~12, gm/gds ~160; L=1 for gain while its 0.3 pF
* gate keeps n1 light.
XM6 out n1 vss vss sky130_fd_pr__nfet_01v8 W=70 L=1 ad=20.3 as=20.3 pd=140.58 ps=140.58
* second-stage load: pfet_01v8 L=1, W ratio 24 to the vbp diode's copy XM8
* -> 205 uA (its gate rests at p8: XRF carries no DC current).
XM7 out g7 vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
* g7's DC level: a local copy of vbp, so that g7's charge never loads the bias.
* XN8 mirrors vbn (the vbn diode's W=2 L=1: 10 uA) into XM8, a copy of the
* vbp diode (W=5 L=1), so p8 sits at vbp's level and XM7 carries 24 x 10 uA
* (~205 uA at tt). Fed from vbp itself, XRF and XCB (~2.5 pF) loaded the
* bias: after pd fell, vbp took ~4 us at ss_cold to settle, and XM7's
* current reached 1 % of its final value in 4.6 / 6.3 / 3.5 us at tt /
* ss_cold / ff_hot (scratch start-up runs); with p8, 1.9 / 2.4 / 1.5 us
* (row: 5 us, on the second stage's current). In pd vbn is at vss, XN8 is
* off and XM8 lifts p8 and g7 to vdd: XM7 off. 10 uA more in all.
XM8 p8 p8 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XN8 p8 vbn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* XPU: p8 to vdd in pd (gate pdb, from XIN/XIP), so that p8 is not left to
* XM8's leakage balance, a node the operating point of a powered-down stage
* then finds only by gmin stepping. Minimum width, L=0.35 (an off pfet_01v8
* at L=0.15 leaks ~50 nA/um at ff, 1.9 V, 85 C); the inverter L=0.5 as
* gs_bias's pd inverter, for the same reason.
XPU p8 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* XRF: res_high_po 0.35 um, 60 um: ~60 kohm from p8 to g7. With XCB and
* XM7's gate (~2.5 pF) it sets g7's corner at ~1 MHz (tau ~0.15 us): far
* below the loop's crossover, so XM7 follows n1 through XCB in every step;
* g7 reaches p8 within 1 mV ~1 us after p8 itself. A larger resistor keeps
* the kick from out on g7 longer and slows the start-up; a smaller one lets
* g7 drift toward p8 within the 150 ns phase. After an overload (n1 at a
* rail for a phase) g7's charge recovers through XRF over several periods,
* and while it does, XCB's current into n1 is an offset of the first stage
* that differs between the phi1e reset and the end of phi2: the stage
* therefore resets g7 to p8 in every phi1e through a switch and stiffens p8
* (gs_g7rst in stage/gs_stage.spice; doc/design-notes.md 110-113). XRF at
* 20 um (~20 kohm) left the first sample after an overload 10 mV off at tt.
XRF p8 g7 vss sky130_fd_pr__res_high_po_0p35 l=60
* XCB: MIM 31.47 x 31.47 um = 2.0 pF from g7 to n1 (the bottom plate on g7,
* the node that carries no signal of its own): XM7's gate (~0.5 pF) follows
* n1 by ~0.8. 1 pF left the 0.5 V step's fastest code ~1.3 deg higher in
* phase margin (scratch sweep runs, tt). The kit's MIM takes its top plate
* (metal4) first: n1, then g7 on the bottom plate (the model is one
* capacitor between its two terminals, so the order is only the drawing's).
XCB n1 g7 sky130_fd_pr__cap_mim_m3_1 W=31.47 L=31.47 MF=1
* power-down: n1 to vss (XM6 off); the bias lifts vbp to vdd (XM5 off), and
* XM8 lifts p8 and g7 (XM7 off). Minimum size: it only has to win
* against leakage.
XMPD n1 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Cc: cap_mim_m3_1 14.847 x 14.847 um = 0.45 pF (2.0 fF/um2 (W + 0.153)(L + 0.153))
XCC cz out sky130_fd_pr__cap_mim_m3_1 W=14.847 L=14.847 MF=1
.ends gs_ota
