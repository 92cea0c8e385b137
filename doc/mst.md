# The OTA's MST operating point against the trim span

Written by `make mst` (tools/simlog.py) from the mstop bench
(benches/mstop.py) at the sign-off corners (signoff/stage.toml) and at the
crossings (crossings/crossings.toml), each run as `signoff sim CONFIG mstop
--corner C --schematic` (schematic: the bench probes devices). For each
corner: the MST Rz and Cc that tools/mst.py gives for gs_ota's operating point
inside the stage in phi2 (code 8, out at its DC rest), the trim bank's Rz at
codes 0 and 15 at the same corner (on transistors, end a at n1's level), and
where the MST Rz falls among the 16 codes (a fractional code, by linear
interpolation between codes; beyond an end by the end step). The span holds
the MST point with two codes spare at each end when that code lies in
2 .. 13. f and cl: the feedback factor and the load of the stage's phi2
network, measured in the same deck (benches/mstop.cir). The wake's code is
the code that calibration chose in a wake run at that corner, where a log of
one was given (make crossings; make sim), else 'not run'. The OTA's own Cc is
fixed in gs_ota; Cc MST is what the equations would choose with Rz.

Run: make mst, d1dd323-dirty, 2026-12-25; schematic

| Corner | Rz MST (ohm) | Cc MST (pF) | PM design (deg) | Span code 0 .. 15 (ohm) | MST code | Two codes spare each end | Wake's code | f | cl (pF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3407 | 0.323 | 74.1 | 413 .. 1310 | 50.04 | outside the span | not run | 0.3131 | 1.954 |
| ss_cold | 3707 | 0.357 | 74.0 | 602 .. 1455 | 54.51 | outside the span | not run | 0.3165 | 2.175 |
| ff_hot | 3027 | 0.297 | 74.2 | 345 .. 1154 | 49.72 | outside the span | not run | 0.3115 | 1.766 |
| x_ss_hot | 3970 | 0.342 | 74.1 | 644 .. 1516 | 57.13 | outside the span | 6 | 0.3152 | 2.204 |
| x_ff_lowv | 3123 | 0.299 | 74.2 | 445 .. 1154 | 56.60 | outside the span | 10 | 0.3113 | 1.772 |
| x_ss_rclo | 2591 | 0.324 | 74.1 | 593 .. 1104 | 58.54 | outside the span | 15 | 0.3098 | 1.712 |
| x_ff_rchi | 4403 | 0.322 | 74.1 | 353 .. 1522 | 51.96 | outside the span | 0 | 0.3161 | 2.229 |
