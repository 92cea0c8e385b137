* gs_rztrim: 4-bit nulling resistor of gs_ota, from n1 (a) to cz (b).
* Segments: res_high_po_5p73 unit resistors, each two in parallel (the bias's resistor family, so
* gm2 Rz tracks process), bit i = 2^i units in series so the binary ratios
* hold with the head resistance included. Each bit's segment has a bypass
* switch, closed when the bit is 0.
* Linearity: a closed switch leaves its Ron in series, so
*   Rz(code) = sum over bits of (bit ? 2^i Ru : Ron_i).
* The switches are binary-weighted the other way, Ron_i = 2^i Ron_0 (bit 0
* has 8 unit switches in parallel, bit 3 one), so
*   Rz(code) = 15 Ron_0 + code (Ru - Ron_0):
* linear for as long as the unit switches match (benches/rztrim.sp).
* Span: there is no fixed resistor. The OTA's Miller capacitor is 0.45 pF
* (gs_ota), and the 0.5 V step settles fastest (its first peak just reaches
* the 0.1 % band) at Rz ~0.94 kohm at tt (make sweep with 124-ohm units:
* code 5 at tt, ss_cold and ff_hot; the bank's own corner spread, the
* switches' Ron x1.5 at ss_cold and x0.8 at ff_hot and the poly's x1.04 /
* x0.9, follows the optimum's). The floor is the switches' 15 Ron_0 (~0.48
* kohm at tt). The top is 15 Ru, and every code can be chosen (under
* mismatch the comparator's offset moves the search by several codes), so
* the loop's phase margin at code 15 must stay inside the 62-78 deg row with
* room for mismatch: with 124-ohm units code 15 read 78.8-79.6 deg in the
* loop bench (tt, mismatch samples; doc/design-notes.md 46). Ru ~88 ohm
* (two 1.8 um units in parallel) puts the top at ~1.31 kohm and the step
* Ru - Ron_0 at ~58 ohm, ~0.2 deg a code; make sweep then finds the fastest
* code at 10 / 11 / 9 at tt / ss_cold / ff_hot (doc/sweep.md), and the loop
* bench's margin under mismatch stays at 72.0-77.2 deg at tt (doc/mismatch.md).
* Order a - bit3 - bit2 - bit1 - bit0 - b: bit 0's eight switches sit at cz,
* bit 3's single one at n1. In the other order (bit 0 at n1) the switches'
* channel capacitance toggling on n1 made the 0.5 V step's first peak rise
* again at codes 4 and 8, where the most unit switches close (sweep bench,
* scratch runs; doc/design-notes.md); in this order it falls monotonically
* with the code at every corner.
* Gate resistors: a closed switch's channel (~9 fF a unit switch) would
* toggle on the segment nodes at every code step; each bit's gates are driven
* through a res_xhigh_po resistor (1 Mohm / the number of unit switches:
* tau ~9 ns, ~17 MHz), so above ~50 MHz the gates follow their channels and
* the phase margin rises with the code at every step (ota bench). The code
* changes at the end of a compare phase, 250 ns before the next phi2: the
* gates settle in ~50 ns.
*   unit switch: nfet_01v8_lvt W=5 L=0.15, Ron ~250 ohm at tt; Ron_0 ~31 ohm
*   unit resistor Ru: two res_high_po_5p73 of L = 1.8 um in parallel (the
*     kit's least L is 0.5 um, which alone gives ~101 ohm), ~88 ohm at tt
*     ((73 ohm of heads + 57 ohm/um of body) / 2)
*   tt: ~0.43 kohm at code 0, ~1.31 kohm at code 15 (rztrim bench, schematic).
* Bypass switches: NMOS alone: both ends sit at n1's DC level (~0.73-0.75 V,
* no DC current), where a PMOS has no gate drive.
.subckt gs_rztrim a b c0 c1 c2 c3 vdd vss
* bit 3: 8 unit resistors, a - s1; bypass: 1 unit switch (Ron_3 = 8 Ron_0)
XU30a a u31 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU30b a u31 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU31a u31 u32 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU31b u31 u32 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU32a u32 u33 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU32b u32 u33 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU33a u33 u34 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU33b u33 u34 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU34a u34 u35 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU34b u34 u35 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU35a u35 u36 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU35b u35 u36 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU36a u36 u37 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU36b u36 u37 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU37a u37 s1 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU37b u37 s1 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XS30 a gg3 s1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate resistor: 1 Mohm (res_xhigh_po 0.35 um, ~7.4 kohm/um)
XG3 g3 gg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=136
* bit 2: 4 unit resistors, s1 - s2; bypass: 2 unit switches (Ron_2 = 4 Ron_0)
XU20a s1 u21 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU20b s1 u21 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU21a u21 u22 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU21b u21 u22 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU22a u22 u23 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU22b u22 u23 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU23a u23 s2 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU23b u23 s2 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XS20 s1 gg2 s2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS21 s1 gg2 s2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate resistor: 500 kohm (res_xhigh_po 0.35 um, ~7.4 kohm/um)
XG2 g2 gg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
* bit 1: 2 unit resistors, s2 - s3; bypass: 4 unit switches (Ron_1 = 2 Ron_0)
XU10a s2 u11 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU10b s2 u11 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU11a u11 s3 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU11b u11 s3 vss sky130_fd_pr__res_high_po_5p73 l=1.8
XS10 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS11 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS12 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS13 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate resistor: 250 kohm (res_xhigh_po 0.35 um, ~7.4 kohm/um)
XG1 g1 gg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=34
* bit 0: 1 unit resistor, s3 - b; bypass: 8 unit switches (Ron_0 = 1 Ron_0)
XU00a s3 b vss sky130_fd_pr__res_high_po_5p73 l=1.8
XU00b s3 b vss sky130_fd_pr__res_high_po_5p73 l=1.8
XS00 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS01 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS02 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS03 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS04 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS05 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS06 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS07 s3 gg0 b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate resistor: 125 kohm (res_xhigh_po 0.35 um, ~7.4 kohm/um)
XG0 g0 gg0 vss sky130_fd_pr__res_xhigh_po_0p35 l=17
* complements: gi = not ci; minimum static inverters (the switch gates are
* DC loads), PMOS 2x for equal edges.
XN0 g0 c0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP0 g0 c0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN1 g1 c1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP1 g1 c1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN2 g2 c2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP2 g2 c2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XN3 g3 c3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP3 g3 c3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends gs_rztrim
