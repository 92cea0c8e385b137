rz
* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
* gs_rztrim: 4-bit nulling resistor of gs_ota, from n1 (a) to cz (b).
* Segments: res_high_po_5p73 unit resistors (the bias's resistor family, so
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
* the 0.1 % band) at Rz ~1.0 kohm at tt, ~1.25 kohm at ss_cold and ~0.8 kohm
* at ff_hot with this bank (benches/sweep.py at each code); the bank's own
* corner spread (the switches' Ron: x1.5 at ss_cold, x0.8 at ff_hot; the
* poly: x1.04 / x0.9) follows that spread, so the fastest code is 6 / 7 / 5
* at tt / ss_cold / ff_hot, mid-span. The floor is the switches' 15 Ron_0
* (~0.48 kohm at tt); the step Ru - Ron_0 is ~92 ohm at tt, ~0.3 deg of
* phase margin a code (ota bench).
* Order a - bit3 - bit2 - bit1 - bit0 - b: bit 0's eight switches sit at cz,
* bit 3's single one at n1. In the other order (bit 0 at n1) the switches'
* channel capacitance toggling on n1 made the 0.5 V step's first peak rise
* again at codes 4 and 8, where the most unit switches close (sweep bench,
* scratch runs; docs/design-notes.md); in this order it falls monotonically
* with the code at every corner.
* Gate resistors: a closed switch's channel (~9 fF a unit switch) would
* toggle on the segment nodes at every code step; each bit's gates are driven
* through a res_xhigh_po resistor (1 Mohm / the number of unit switches:
* tau ~9 ns, ~17 MHz), so above ~50 MHz the gates follow their channels and
* the phase margin rises with the code at every step (ota bench). The code
* changes at the end of a compare phase, 250 ns before the next phi2: the
* gates settle in ~50 ns.
*   unit switch: nfet_01v8_lvt W=5 L=0.15, Ron ~250 ohm at tt; Ron_0 ~31 ohm
*   unit resistor Ru: res_high_po_5p73 L = 0.9 um, ~124 ohm at tt (57 ohm/um
*     of body + 73 ohm of heads)
*   tt: ~0.48 kohm at code 0, ~1.86 kohm at code 15 (rztrim bench).
* Bypass switches: NMOS alone: both ends sit at n1's DC level (~0.73-0.75 V,
* no DC current), where a PMOS has no gate drive.
.subckt gs_rztrim a b c0 c1 c2 c3 vdd vss
* bit 3: 8 unit resistors, a - s1; bypass: 1 unit switch (Ron_3 = 8 Ron_0)
XU30 a u31 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU31 u31 u32 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU32 u32 u33 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU33 u33 u34 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU34 u34 u35 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU35 u35 u36 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU36 u36 u37 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU37 u37 s1 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XS30 a gg3 s1 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate resistor: 1 Mohm (res_xhigh_po 0.35 um, ~7.4 kohm/um)
XG3 g3 gg3 vss sky130_fd_pr__res_xhigh_po_0p35 l=136
* bit 2: 4 unit resistors, s1 - s2; bypass: 2 unit switches (Ron_2 = 4 Ron_0)
XU20 s1 u21 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU21 u21 u22 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU22 u22 u23 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU23 u23 s2 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XS20 s1 gg2 s2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS21 s1 gg2 s2 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate resistor: 500 kohm (res_xhigh_po 0.35 um, ~7.4 kohm/um)
XG2 g2 gg2 vss sky130_fd_pr__res_xhigh_po_0p35 l=68
* bit 1: 2 unit resistors, s2 - s3; bypass: 4 unit switches (Ron_1 = 2 Ron_0)
XU10 s2 u11 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XU11 u11 s3 vss sky130_fd_pr__res_high_po_5p73 l=0.9
XS10 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS11 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS12 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XS13 s2 gg1 s3 vss sky130_fd_pr__nfet_01v8_lvt W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gate resistor: 250 kohm (res_xhigh_po 0.35 um, ~7.4 kohm/um)
XG1 g1 gg1 vss sky130_fd_pr__res_xhigh_po_0p35 l=34
* bit 0: 1 unit resistor, s3 - b; bypass: 8 unit switches (Ron_0 = 1 Ron_0)
XU00 s3 b vss sky130_fd_pr__res_high_po_5p73 l=0.9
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

* gs_inv: CMOS inverter. Buffers each logic bridge output onto a real
* transistor gate, and makes the complements (calb, holdb, trackb) the
* switches need. Parameter wn (um). NMOS L = 0.18 and PMOS L = 0.35: at
* L = 0.15 an off PMOS leaks ~48 nA/um and an off NMOS ~30 nA at ff, 1.9 V,
* 85 C, which put the stage's power-down current over its 2 uA row (2.2 uA,
* pd bench); PMOS 4 wn at L = 0.35 for edges near the NMOS's.
.subckt gs_inv a y vdd vss wn=0.84
XN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.18 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={4*wn} L=0.35 ad={4*wn*0.29} as={4*wn*0.29} pd={2*(4*wn+0.29)} ps={2*(4*wn+0.29)}
.ends gs_inv
* Each code has its own gs_rztrim: end a held at 0.75 V (n1's DC level in the
* stage), 1 uA drawn out of end b (a drop of a few mV, so both ends and every
* bypass switch sit at n1's level as in the stage). Rz = (v(a) - v(b)) / 1 uA.
* Figures: rz0_ohm, rz15_ohm (the span's ends), step_min_ohm, step_max_ohm
* (the least and largest of the 15 steps), step_ratio = step_max / step_min
* (1 for a linear bank; the search's code-to-code step in PM follows it).
* The switch gates are driven through res_xhigh_po, whose model can give a
* false operating point of hundreds of volts: the bench prints its figures
* only if every gate node (gg0-gg3 of all 16 banks) lies within 0.1 V of
* vss .. vdd, and prints the worst excursion as gate_excursion_v.
Vdd vdd 0 {vdd}
Va a 0 0.75
XT0 a b0 0 0 0 0 vdd 0 gs_rztrim
I0 b0 0 dc 1u
XT1 a b1 vdd 0 0 0 vdd 0 gs_rztrim
I1 b1 0 dc 1u
XT2 a b2 0 vdd 0 0 vdd 0 gs_rztrim
I2 b2 0 dc 1u
XT3 a b3 vdd vdd 0 0 vdd 0 gs_rztrim
I3 b3 0 dc 1u
XT4 a b4 0 0 vdd 0 vdd 0 gs_rztrim
I4 b4 0 dc 1u
XT5 a b5 vdd 0 vdd 0 vdd 0 gs_rztrim
I5 b5 0 dc 1u
XT6 a b6 0 vdd vdd 0 vdd 0 gs_rztrim
I6 b6 0 dc 1u
XT7 a b7 vdd vdd vdd 0 vdd 0 gs_rztrim
I7 b7 0 dc 1u
XT8 a b8 0 0 0 vdd vdd 0 gs_rztrim
I8 b8 0 dc 1u
XT9 a b9 vdd 0 0 vdd vdd 0 gs_rztrim
I9 b9 0 dc 1u
XT10 a b10 0 vdd 0 vdd vdd 0 gs_rztrim
I10 b10 0 dc 1u
XT11 a b11 vdd vdd 0 vdd vdd 0 gs_rztrim
I11 b11 0 dc 1u
XT12 a b12 0 0 vdd vdd vdd 0 gs_rztrim
I12 b12 0 dc 1u
XT13 a b13 vdd 0 vdd vdd vdd 0 gs_rztrim
I13 b13 0 dc 1u
XT14 a b14 0 vdd vdd vdd vdd 0 gs_rztrim
I14 b14 0 dc 1u
XT15 a b15 vdd vdd vdd vdd vdd 0 gs_rztrim
I15 b15 0 dc 1u
.control
set num_threads=1
op
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let r = (v(a) - v(b$c)) / 1e-6
  echo "rz $c $&r"
end
.endc
.end
