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

Run: make mst, 14dc57e, 2026-12-25; schematic; the wake's codes from make crossings at 14dc57e (gs_ota and gs_rztrim extracted)

| Corner | Rz MST (ohm) | Cc MST (pF) | PM design (deg) | Span code 0 .. 15 (ohm) | MST code | Two codes spare each end | Wake's code | f | cl (pF) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3407 | 0.323 | 74.1 | 456 .. 1856 | 31.60 | outside the span | not run | 0.3131 | 1.954 |
| ss_cold | 3707 | 0.357 | 74.0 | 686 .. 2066 | 32.78 | outside the span | not run | 0.3166 | 2.175 |
| ff_hot | 3027 | 0.297 | 74.2 | 378 .. 1633 | 31.65 | outside the span | not run | 0.3116 | 1.766 |
| x_ss_hot | 3970 | 0.342 | 74.1 | 735 .. 2134 | 34.62 | outside the span | 2 | 0.3153 | 2.204 |
| x_ff_lowv | 3122 | 0.299 | 74.2 | 502 .. 1633 | 34.72 | outside the span | 6 | 0.3114 | 1.772 |
| x_ss_rclo | 2591 | 0.324 | 74.1 | 706 .. 1575 | 32.46 | outside the span | 13 | 0.3099 | 1.712 |
| x_ff_rchi | 4403 | 0.322 | 74.1 | 379 .. 2143 | 34.21 | outside the span | 0 | 0.3162 | 2.229 |
