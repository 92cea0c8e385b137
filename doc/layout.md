# Layout of gs_ota and gs_rztrim

Both cells are drawn by `layout/core.py` (`make layout`): a Python script
that writes a Tcl script for Magic and runs it in batch with the kit's
magicrc. Transistor rows, taps and wiring are painted in Magic's abstract
layers; the resistors and the MIM capacitor come from the kit's device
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

- Bottom: the resistor row, res_high_po_2p85 in chain order, a dummy at each
  end (the left one as long as R0, the right one a unit), both dummies with
  their two ends on vss. R0 (l = 8.92 um) is on the left, its top end is
  port a; the 15 unit resistors (l = 0.81 um) follow at a 3.5 um pitch,
  joined at alternate ends; the top of the last one is port b. A substrate
  tap runs under the row and another between the row and the switches.
- Middle: the bypass switches, nfet_01v8_lvt W 5 L 0.15, one diffusion
  island a bit (8, 4, 2 and 1 fingers), each placed over the resistor joints
  it bypasses; metal2 tracks s4, s3, s2, s1 and b run over the islands at
  one height a net, and metal3 straps drop from them to the joints.
- Top: the gate resistors, res_xhigh_po_0p35, as straight 17 um segments in
  series above each island (1, 2, 4 and 8 segments: 17, 34, 68 and 136 um;
  LVS merges them), gg_i at the first segment's foot beside the island's
  gate bus; between bit 2's and bit 3's segments the four complement
  inverters (N 0.42/0.15, P 0.84/0.15) with their substrate tap (vss) and
  n-well tap (vdd), ordered 2 1 0 3 so that no two output wires cross.
- Ports on metal in the top cell: a, b, c0-c3, vdd, vss; inner labels s1-s4,
  gg0-gg3 and g0-g3 keep the schematic's names in the extracted netlist.

## gs_ota

![gs_ota](layout_gs_ota.png)

(`make layout-png`, from build/gds/gs_ota.gds as `make layout` drew it.)

- Column A (left), first stage, bottom to top: the mirror XM3/XM4 (nfet
  W 4 x 2 fingers each) as A B B A, XM3's drain nm at both ends, XM4's n1
  in the middle, sources shared, one dummy finger in its own island at each
  end on vss; the input pair XM1/XM2 (pfet_01v8_lvt, 10 um x 2 fingers each)
  A B B A in the same way (XM1 on inn and nm, XM2 on inp and n1), dummy
  islands on tail, in its own n-well tied to tail by a tap at each end; the
  tail XM5 (pfet 4 x 6.875 um) above the pair, its dummies on vdd; the
  power-down switch XMPD right of the mirror, on the mirror's n1 track.
- Column B: the second stage XM6 (nfet 8 x 8.75 um) at the bottom, its load
  XM7 (pfet 10 x 12 um) at the top, both with a dummy finger at each end on
  their supply; four metal3 straps join their out tracks. XM5 and XM7 have
  their feet aligned, so one metal1 line joins their vbp buses.
- Right: Cc, cap_mim_m3_1 12.1 x 12.1 um, beside the second stage: bottom
  plate (metal3) on out, top plate (metal4) is port cz.
- Substrate tap along the bottom (vss), n-well tap along the top (vdd).
- Ports on metal: inp, inn (the pair's gate buses), out, n1, cz, vbp, vbn
  (a lone labelled pad: the OTA does not use it), pd, vdd, vss.
- Finger widths: the kit's models give a narrow finger less gain than one
  wide device (doc/design-notes.md, 26), so the fingers are wide; the
  mirror's 4 um and XM7's 12 um fingers still cost ~0.55 dB at ff_hot.

## Figures of the drawn cells

From `signoff run signoff/rztrim.toml` and `signoff run signoff/ota.toml`
(build/signoff/NAME/report.json) on the cells as committed:

| | gs_rztrim | gs_ota |
|---|---|---|
| DRC (KLayout deck; Magic full rules) | 0; 0 | 0; 0 |
| LVS | match | match |
| area (CELL.area_um2) | 2345 um2 | 1887 um2 |
| extracted capacitance (CELL.wiring_fF) | 88.2 fF | 200.6 fF |
| its row | Rz step ratio 1.026 at ss_cold (max 1.10) | open-loop gain 65.48 dB at ff_hot (min 66: pending) |

The stage's schematic carried estimated wire loads of 10 fF on n1 and 10 fF
on cz for both cells' wiring. Extracted, per net (sum of every capacitance
that touches it in build/extracted/CELL.spice):

| net | schematic estimate | gs_ota extracted | gs_rztrim extracted |
|---|---|---|---|
| n1 (gs_rztrim a) | 10 fF | 21.5 fF | 1.2 fF |
| cz (gs_rztrim b) | 10 fF | 14.9 fF (13.6 fF of it to out, at Cc's edge) | 3.6 fF |
| out | 20 fF (with the stage's wiring) | 68.3 fF | - |
| inn (x) | 10 fF (with the stage's wiring) | 3.6 fF | - |
| segment nodes s1-s4 | - | - | 9.2-14.3 fF each |

The 13.6 fF from cz to out is Magic's capacitance between the edges of Cc's
plates, which the MIM model's perimeter term may already hold in part.
stage/gs_stage.spice now keeps only the wiring between blocks: 3 fF each on
n1 and cz (the two links from gs_ota to gs_rztrim, ~20 um of metal3 with
gs_rztrim under gs_ota), and its earlier estimates on x, out, h and t.

## The stage on the drawn cells

`signoff sim signoff/stage.toml ota --corner tt` (gs_ota and gs_rztrim
extracted, the rest schematic) against the same with `--schematic`:

| figure | extracted | schematic |
|---|---|---|
| gain_db | 72.57 | 73.12 |
| pm_min_deg | 49.29 (phi1 loop, code 15) | 51.83 (phi1 loop, code 0) |
| phi2 loop PM at codes 0 / 8 / 15 | 69.1 / 73.2 / 77.0 deg | 69.0 / 73.0 / 76.6 deg |
| phi1 loop PM at codes 0 / 15 | 51.2 / 49.3 deg | 51.8 / 52.7 deg |
| i_ota_ua | 267.5 | 257.6 |

The phi1 (beta = 1) loop loses ~3.4 deg at code 15: the capacitance of the
drawn trim bank's segment nodes and of n1 weighs most where Rz is highest
(cells/gs_rztrim.spice names this loop's sensitivity). It stays above the
stability row's 45 deg at tt. benches/ota.sp still adds its own 20 fF on
n1, cz, x and out of each OTA copy, which on the extracted cells counts the
drawn wiring twice on n1 and cz.

## The layout fault

`tests/faults/ota_mirror_via.patch` leaves out the via stack that joins the
mirror's gate bus to the nm strap: the cell is still DRC-clean, and the
mirror's gates are on a net of their own. `signoff run signoff/ota.toml`
plants it in a copy, runs `make layout` there and requires lvs to fail; it
does (faults: 1 of 1 passed).
