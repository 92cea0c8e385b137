# The OTA's MST Rz against the sweep's fastest code

Written by `make mst` (tools/simlog.py) from the mstop bench
(benches/mstop.py) at the sign-off corners (signoff/stage.toml) and at the
crossings (crossings/crossings.toml), each run as `signoff sim CONFIG mstop
--corner C --schematic` (schematic: the bench probes devices). For each
corner: gs_ota's operating point inside the stage in phi2 (code 8, out at
its DC rest) in tools/mst.py's Miller-resistance model with the class-AB
second stage (Yang, "Design Considerations for Fast-Settling Operational
Amplifiers", Sections 2.3 and 3.2; XM7 driven from n1 through XCB above
g7's corner: gm2 = gm6 + gm7 h7, h7 = XCB/(XCB + C_g7), and XCB in series
with C_g7 on n1), at gs_ota's own Cc (0.45 pF, probed), Rz solved alone
from Yang's (24) for D = 0.001 at the loop's feedback factor f. MST code:
where that Rz falls among the trim bank's 16 codes at the same corner (a
fractional code, linear between codes, beyond an end by the end step),
judged against make sweep's fastest code of the 0.5 V step (doc/sweep.md,
doc/sweep_crossings.md): within two codes, or by how much it misses. Beside
it: the code of the Rz that Yang's (25a) (the zero on the first
non-dominant pole) would need at that Cc; the Rz at which tools/mst.py's
full small-signal network (Yang's Fig. 6(a) with Rz, Cc and the g7 node)
settles fastest, and that network's phase margin at the MST Rz; the
divider h7 from the model and as the deck measures it at 20 MHz; the
network's phase margin at code 8's Rz (the ota bench's pm_phi2_c8 reads the
transistor loop at the same code: doc/sweep.md). f and cl:
the feedback factor and the load of the stage's phi2 network, measured in
the same deck (benches/mstop.cir). The wake's code is the code that
calibration chose in a wake run at that corner, where a log of one was
given (make crossings; make sim), else 'not run'.

Run: make mst, bf21efb, 2026-12-27; schematic

| Corner | Rz MST (24) (ohm) | Cc, gs_ota's (pF) | MST code | Sweep's fastest code | MST against fastest | Rz (25a) code | Network's own fastest Rz (ohm) | Network PM at Rz MST (deg) | gm2 = gm6 + gm7 h7 (mS) | h7: model / ac | Span code 0 .. 15 (ohm) | In the span | Network PM at code 8 (deg) | Wake's code | f | cl (pF) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2116 | 0.450 | 28.46 | 10 | misses by +18.5 codes | 25.98 | 21 (its search's lower end) | 81.4 | 3.835 | 0.754 / 0.758 | 413 .. 1310 | outside the span | 77.3 | not run | 0.3131 | 1.960 |
| ss_cold | 2321 | 0.508 | 30.19 | 11 | misses by +19.2 codes | 25.46 | 23 (its search's lower end) | 82.0 | 3.556 | 0.773 / 0.777 | 602 .. 1455 | outside the span | 77.7 | not run | 0.3165 | 2.181 |
| ff_hot | 1818 | 0.395 | 27.30 | 9 | misses by +18.3 codes | 28.11 | 18 (its search's lower end) | 80.2 | 4.243 | 0.730 / 0.734 | 345 .. 1154 | outside the span | 76.6 | not run | 0.3115 | 1.772 |
| x_ss_hot | 2590 | 0.508 | 33.43 | 5 | misses by +28.4 codes | 25.40 | 26 (its search's lower end) | 83.2 | 3.440 | 0.779 / 0.784 | 644 .. 1516 | outside the span | 78.5 | not run | 0.3152 | 2.211 |
| x_ff_lowv | 1866 | 0.395 | 30.04 | 10 | misses by +20.0 codes | 31.37 | 19 (its search's lower end) | 80.0 | 4.103 | 0.731 / 0.735 | 445 .. 1154 | outside the span | 76.5 | not run | 0.3113 | 1.778 |
| x_ss_rclo | 1448 | 0.395 | 25.07 | 15 | misses by +10.1 codes | 33.40 | 447 | 77.6 | 4.550 | 0.723 / 0.726 | 593 .. 1104 | outside the span | 75.2 | not run | 0.3098 | 1.719 |
| x_ff_rchi | 3026 | 0.508 | 34.28 | 2 | misses by +32.3 codes | 23.94 | 30 (its search's lower end) | 84.8 | 3.287 | 0.781 / 0.786 | 353 .. 1522 | outside the span | 79.1 | not run | 0.3161 | 2.234 |
