# Layout of gs_ota and gs_rztrim

Both cells are drawn by `layout/core.py` (`make layout`): a Python script
that writes a Tcl script for Magic and runs it in batch with the kit's
magicrc. Transistor rows, taps, wiring and the two MIM capacitors are painted
in Magic's abstract layers; the poly resistors come from the kit's device
generators. Each size is one number near the top of the script, taken from
`cells/gs_ota.spice` and `cells/gs_rztrim.spice`. The GDS goes to
`build/gds/` and is not committed. `make layout-png` draws the two pictures
below from that GDS (`layout/png.py`, KLayout; wells, diffusion, poly,
resistor markers, local interconnect, metals 1-4, MIM and vias shown).

Each cell is signed off alone: `signoff run signoff/rztrim.toml` and
`signoff run signoff/ota.toml` (DRC in the kit's KLayout deck and in Magic's
full rules, LVS by Magic and netgen, capacitance extraction, one row each at
tt, ss_cold and ff_hot on the extracted netlist). The stage
(`signoff/stage.toml`) simulates both cells from their extracted netlists.

## gs_rztrim

![gs_rztrim](layout_gs_rztrim.png)

(`make layout-png`, from build/gds/gs_rztrim.gds as `make layout` drew it.)

- Bottom: the resistor row, 15 units, each two strips of res_high_po_5p73
  (l = 1.8 um) side by side in parallel, 30 strips at a 6.38 um pitch in
  chain order a - bit 3 (U30-U37) - s1 - bit 2 (U20-U23) -
  s2 - bit 1 (U10, U11) - s3 - bit 0 (U00) - b, joined at alternate ends
  by metal1 bars that span both strips of both units at a joint,
  with a dummy unit at each end (both terminals on vss). Port a is the top
  of U30 (left end), port b the bottom of U00 (right end); s1, s2 and s3
  are joints at the top of the row. A substrate tap runs under the row and
  another between the row and the switches; the two are joined at both ends.
- Middle: the bypass switches, nfet_01v8_lvt W 5 L 0.15, one diffusion
  island a bit: bit 3's single switch just left of s1's joint (a is on n1,
  which takes the long wire: ~40 um of metal2 from U30), bit 2's two and
  bit 1's four midway between their joints, bit 0's eight over U00, with b
  on the island's outer strips (five of nine) so that s3 carries the
  fewer. Metal2 tracks a, s1, s2, s3 and b run over the islands at one
  height a net; metal3 straps drop from them to the joints.
- Top: the gate resistors, res_xhigh_po_0p35, as straight 17 um segments in
  series above each island (1, 2, 4 and 8 segments: 17, 34, 68 and 136 um;
  LVS merges them), gg_i at the first segment's foot beside the island's
  gate bus. Left of bit 3's segments the four complement inverters (N
  0.42/0.15, P 0.84/0.15) with their substrate tap (vss, joined to the
  switch-row tap on metal1) and n-well tap (vdd), ordered 0 1 2 3 from the
  left. Their outputs run on a channel of four metal3 lines between the
  switches and the gate resistors to each resistor's far end: bit 3's
  (the nearest end) on top, bit 0's at the bottom, so that no line crosses
  another's riser.
- Ports on metal in the top cell: a, b, c0-c3, vdd, vss; inner labels s1-s3,
  gg0-gg3 and g0-g3 keep the schematic's names in the extracted netlist.
- 205.0 x 41.6 um (layout/png.py on build/gds/gs_rztrim.gds); most of the
  height is the gate resistors' band, most of
  the width the 5.73 um units.

## gs_ota

![gs_ota](layout_gs_ota.png)

(`make layout-png`, from build/gds/gs_ota.gds as `make layout` drew it.)

- Column A (left), first stage, bottom to top: the mirror XM3/XM4 (nfet
  W 5 x 2 fingers each) as A B B A, XM3's drain nm at both ends, XM4's n1
  in the middle, sources shared, one dummy finger in its own island at each
  end on vss; the input pair XM1/XM2 (pfet_01v8_lvt L 1.2, 12 um x 2
  fingers each) A B B A in the same way (XM1 on inn and nm, XM2 on inp and
  n1), dummy islands on tail, in its own n-well tied to tail by a tap at
  each end; the tail XM5 (pfet 4 x 8.625 um) above the pair, its dummies on
  vdd, in an n-well of its own.
- Middle: XCB, cap_mim_m3_1 31.47 x 31.47 um. Its top plate (metal4) is n1:
  a metal4 strap from the first stage's n1 strap lands on it, and another
  leaves it for XM6's gate bus; its bottom plate (metal3) is g7, so the
  plate's ~18 fF to the substrate is on g7, not on n1. Right of it XRF,
  res_high_po_0p35 as two 30 um segments in series, joined at the top:
  the left end (g7) goes on metal3 to XCB's bottom plate, the right end
  (p8) on metal2 to column B.
- Column B: the second stage XM6 (nfet 8 x 8.75 um) at the bottom, dummy
  fingers on vss; above it the small NMOS (XN8 W 2 L 1 on vbn, the pd
  inverter's XIN 0.42/0.5 and XMPD 0.42/0.15), their sources on a metal2
  vss line taken down to the substrate rail left of XM6; XMPD's drain drops
  onto XM6's n1 bus. Above them, in the n-well of XM7, the small PMOS (XM8
  W 5 L 1, the p8 diode, XPU 0.42/0.35 and XIP 0.84/0.5) with an n-well tap
  beside them, their sources on a metal2 vdd line that rises to the top
  rail right of XM7. XM7 (pfet 10 x 12 um, dummies on vdd) at the top, its
  gate bus (g7) run on past the row's left end and up to metal3, along to
  XCB's bottom plate. Three metal3 straps join XM6's and XM7's out tracks.
- Right: Cc, cap_mim_m3_1 14.847 x 14.847 um (drawn 14.845 on the 5 nm
  grid), beside XM6: bottom plate (metal3) on out, top plate (metal4) is
  port cz.
- Substrate tap along the bottom (vss); n-well taps along the top of the
  tail's and XM7's n-wells (vdd), one metal1 rail across.
- Ports on metal: inp, inn (the pair's gate buses), out, n1 (XCB's top
  plate), cz (Cc's top plate), vbp (XM5's gate bus), vbn (XN8's gate pad),
  pd (XIN's and XMPD's gate pads), vdd, vss, g7 (metal3, left of XM7's
  gate bus) and p8 (metal2, beside XRF's right end), which the stage's
  gs_g7rst (g7's reset in phi1e, p8's copies; stage/gs_stage.spice)
  joins; inner labels nm, tail and pdb.
- 91.4 x 37.0 um.
- The two MIMs are painted in core.py (`mim`) in the kit generator's
  geometry rather than taken from the generator: the generator limits w
  and l to 30 um, and it draws a metal4 strip along the bottom plate's edge,
  across which n1's metal4 could not leave XCB (doc/design-notes.md, 41).
  A scratch extraction of one 31.47 um capacitor each way gave the same
  device and ~85 fF between the plates' edges in both.
- The netlist lists XCB as `XCB n1 g7`: the kit's MIM takes its top plate
  first (doc/design-notes.md, 41); the model is one capacitor between the
  two terminals.
- XRF's second segment adds one pair of heads: 61.6 kohm against 60.7 kohm
  for one 60 um resistor (+1.6%, ngspice op at tt, scratch deck), which
  moves g7's ~1 MHz corner by as much.

### Finger widths and the gain row

The kit's models give a narrow finger less gain than one wide device
(doc/design-notes.md, 26), so the fingers are wide. The ota_dc bench at
ff_hot on scratch copies of the schematic with one device at a time split
into its drawn fingers (outside the project; 67.195 dB whole):

| device as drawn | gain_db at ff_hot | change |
|---|---|---|
| XM1, XM2 2 x 12 um | 67.201 | +0.01 dB |
| XM3, XM4 2 x 5 um | 66.982 | -0.21 dB |
| XM5 4 x 8.625 um | 67.238 | +0.04 dB |
| XM6 8 x 8.75 um | 67.200 | 0.00 dB |
| XM7 10 x 12 um | 67.013 | -0.18 dB (the OTA's current +2.4%) |
| all of them | 66.886 | -0.31 dB |

The extracted cell reads 66.883 dB (below), so the wiring costs nothing
that shows: the 0.31 dB are the mirror's and XM7's fingers. XM7 in 8 x 15
um would give back ~0.07 dB.

## Figures of the drawn cells

From `signoff run signoff/rztrim.toml` and `signoff run signoff/ota.toml`
(build/signoff/NAME/report.json) on the cells as committed; both SIGNOFF
PASS, 5.7 s and 6.3 s of wall time with -j 2. gs_rztrim's column is from
its redraw with paired units (commit 6080469 onward; signoff run
signoff/rztrim.toml, 1.7 s):

| | gs_rztrim | gs_ota |
|---|---|---|
| DRC (KLayout deck; Magic full rules) | 0; 0 | 0; 0 |
| LVS | match | match |
| area (CELL.area_um2) | 8522 um2 | 3381 um2 |
| extracted capacitance (CELL.wiring_fF) | 173.7 fF | 344.8 fF |
| its row at tt / ss_cold / ff_hot (extracted) | Rz step ratio 1.006 / 1.019 / 1.003 (max 1.10) | open-loop gain 73.54 / 76.23 / 66.88 dB (min 66) |
| the same on the schematic (signoff sim --schematic) | 1.006 / 1.019 / 1.003 | 73.97 / 76.58 / 67.20 dB |
| its fault | - | ota_mirror_via caught by lvs |

Of gs_ota's 344.8 fF, 84.6 fF lie between XCB's plates' edges (g7 - n1)
and 19.1 fF between Cc's (out - cz): Magic's capacitance at a MIM's edge,
which the model's area term may already hold in part; 69.9 fF are vdd -
vss. Per net (the sum of every capacitance that touches it in
build/signoff/CELL/netlists/CELL.spice):

| net | stage's estimate | gs_ota extracted | gs_rztrim extracted |
|---|---|---|---|
| n1 (gs_rztrim a) | - | 112.1 fF (84.6 of it to g7 at XCB's edge; 27.4 without) | 12.2 fF |
| cz (gs_rztrim b) | - | 21.2 fF (19.1 of it to out, at Cc's edge) | 12.3 fF |
| g7 | - | 123.7 fF (84.6 to n1, 19.6 to vss) | - |
| out | 20 fF (with the stage's wiring) | 75.5 fF | - |
| inn (x) | 10 fF (with the stage's wiring) | 4.6 fF | - |
| p8 | - | 4.4 fF | - |
| segment nodes s1 / s2 / s3 | - | - | 12.3 / 16.5 / 18.3 fF |

stage/gs_stage.spice keeps only the wiring between blocks: 3 fF each on n1
and cz (the two links from gs_ota to gs_rztrim, ~15 um and ~11 um of metal
with gs_rztrim flipped under gs_ota), and its earlier estimates on x, out,
h and t.

## The stage on the drawn cells

`signoff sim signoff/stage.toml ota --corner ff_hot --samples 0` (gs_ota and
gs_rztrim extracted, the rest schematic) against the same with
`--schematic`:

| figure | extracted | schematic |
|---|---|---|
| gain_db | 66.80 | 67.19 |
| pm_min_deg | 49.27 (phi1 loop, code 0) | 49.66 (phi1 loop, code 0) |
| phi2 loop PM at codes 0 / 8 / 15 | 72.0 / 74.9 / 77.0 deg | 71.8 / 74.5 / 76.7 deg |
| phi1 loop PM at codes 0 / 15 | 49.3 / 58.6 deg | 49.7 / 59.0 deg |
| ugf_mhz | 26.08 | 27.48 |
| i_ota_ua | 404.4 | 391.9 |

The phi1 (beta = 1) loop's margin rises with the code on the drawn cells as
on the schematic, ~0.4 deg lower at every code; the least is code 0, and it
stays above the stability row's 45 deg at ff_hot. The OTA draws 3.2% more:
XM7's 12 um fingers carry more than its 5 um copy XM8 sets. benches/ota.sp
still adds its own 20 fF on n1, cz, x and out of each OTA copy, which on
the extracted cells counts the drawn wiring twice on n1 and cz. Not run on
the drawn cells: the stage at tt and ss_cold, and every other stage bench.

## The layout fault

`tests/faults/ota_mirror_via.patch` leaves out the via stack that joins the
mirror's gate bus to the nm strap: the cell is still DRC-clean, and the
mirror's gates are on a net of their own. `signoff run signoff/ota.toml`
plants it in a copy, runs `make layout` there and requires lvs to fail; it
does (faults: 1 of 1 passed; netgen: 16 nets in the layout, 15 in the
schematic, the two mirror gates on a net apart from nm).
