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

Run: make mst, 50afde3, 2026-12-25; schematic

| Corner | Rz MST (ohm) | Cc MST (pF) | PM design (deg) | Span code 0 .. 15 (ohm) | MST code | Two codes spare each end | Wake's code | f | cl (pF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3528 | 0.304 | 74.1 | 1676 .. 4692 | 9.21 | inside, 2 codes spare | 8 | 0.3189 | 1.939 |
| ss_cold | 3818 | 0.331 | 74.0 | 2104 .. 5204 | 8.29 | inside, 2 codes spare | 0 | 0.3208 | 2.163 |
| ff_hot | 3136 | 0.283 | 74.3 | 1449 .. 4138 | 9.41 | inside, 2 codes spare | 5 | 0.3192 | 1.746 |
| x_ss_hot | 4117 | 0.321 | 74.1 | 2235 .. 5405 | 8.90 | inside, 2 codes spare | 0 | 0.3201 | 2.188 |
| x_ff_lowv | 3208 | 0.282 | 74.3 | 1616 .. 4138 | 9.47 | inside, 2 codes spare | 0 | 0.3191 | 1.751 |
| x_ss_rclo | 2637 | 0.302 | 74.1 | 1880 .. 3956 | 5.49 | inside, 2 codes spare | 0 | 0.3168 | 1.700 |
| x_ff_rchi | 4610 | 0.306 | 74.1 | 1776 .. 5446 | 11.59 | inside, 2 codes spare | 0 | 0.3214 | 2.208 |
