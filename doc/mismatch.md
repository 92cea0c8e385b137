# Mismatch samples of the wake and loop benches

Written by `make mismatch` (tools/simlog.py): `signoff sim signoff/stage.toml
wake loop --corner C --samples N` at tt and ss_cold, fixed seeds (the sign-off
tool's), gs_ota and gs_rztrim as signoff/stage.toml gives them (extracted once
drawn), the rest schematic (the run line below says which). Per sample: the code that calibration chose and the
figures of the wake (err_pct, t_settle_ns, offset_mv) and of the loop bench
(its own calibration's code and pm_deg), read from each sample's own log in
build/mismatch/CORNER/spec/BENCH/CORNER_sample_N/ (the sign-off tool prints
one summary line for all samples). The wake and the loop bench each
calibrate in their own run, with the same sample's mismatch. The sign-off
tool takes 0 or at least 2 samples.

Run: make mismatch SAMPLES=30 MJOBS=6 at a87c9dc, 2026-12-25, stopped after tt (ss_cold not run); gs_ota and gs_rztrim extracted, the rest schematic; the trim bank of 124-ohm units, before its change (doc/design-notes.md 46): not the committed circuit


### tt

| Sample | wake code | wake err_pct | wake t_settle_ns | wake offset_mv | loop code | loop pm_deg |
|---|---|---|---|---|---|---|
| 1 | 2 | 0.0148 | 37.124 | -2.6475 | 2 | 74.433 |
| 2 | 5 | 0.013 | 26.785 | 0.9654 | 5 | 75.958 |
| 3 | 7 | 0.0172 | 25.991 | 9.1592 | 8 | 76.103 |
| 4 | 2 | 0.0122 | 35.659 | 2.8781 | 4 | 75.453 |
| 5 | 4 | 0.0156 | 34.554 | -2.3154 | 5 | 75.657 |
| 6 | 6 | 0.0124 | 24.686 | 1.9919 | 6 | 75.688 |
| 7 | 10 | 0.0178 | 33.953 | -2.411 | 10 | 77.942 |
| 8 | 15 | 0.011 | 32.662 | -1.6448 | 15 | 79.589 |
| 9 | 4 | 0.013 | 33.545 | -2.1751 | 4 | 75.342 |
| 10 | 14 | 0.0176 | 35.081 | -3.5793 | 15 | 78.835 |
| 11 | 9 | 0.0142 | 30.869 | 0.28185 | 9 | 77.388 |
| 12 | 12 | 0.0186 | 30.423 | -2.7514 | 13 | 77.244 |
| 13 | 2 | 0.0096 | 32.778 | 2.3227 | 2 | 74.978 |
| 14 | 8 | 0.012 | 29.335 | 4.1132 | 9 | 77.461 |
| 15 | 0 | 0.0126 | 37.234 | -5.8213 | 0 | 74.498 |
| 16 | 8 | 0.0076 | 29.344 | 3.7306 | 9 | 77.582 |
| 17 | 2 | 0.0166 | 38.962 | -3.7851 | 2 | 74.085 |
| 18 | 5 | 0.0126 | 25.108 | 2.5355 | 6 | 75.846 |
| 19 | 1 | 0.0142 | 36.514 | -0.6879 | 1 | 73.706 |
| 20 | 4 | 0.0144 | 26.368 | -1.4491 | 5 | 76.249 |
| 21 | 0 | 0.0138 | 36.031 | 3.2624 | 0 | 74.388 |
| 22 | 8 | 0.013 | 29.848 | 1.4333 | 9 | 77.659 |
| 23 | 6 | 0.0138 | 27.457 | 4.4241 | 6 | 76.26 |
| 24 | 4 | 0.017 | 35.865 | 5.6448 | 4 | 75.303 |
| 25 | 10 | 0.0156 | 31.751 | 0.76365 | 11 | 77.868 |
| 26 | 12 | 0.0178 | 34.968 | -2.4858 | 13 | 78.534 |
| 27 | 5 | 0.0208 | 40.301 | -1.4708 | 6 | 74.492 |
| 28 | 4 | 0.02 | 40.149 | -0.05255 | 5 | 74.511 |
| 29 | 10 | 0.0154 | 29.539 | -0.0407 | 11 | 76.812 |
| 30 | 6 | 0.0106 | 26.835 | 5.6476 | 7 | 76.741 |
| min | 0 | 0.0076 | 24.686 | -5.8213 | 0 | 73.706 |
| max | 15 | 0.0208 | 40.301 | 9.1592 | 15 | 79.589 |
| mean | 6.1667 | 0.014493 | 32.324 | 0.52788 | 6.7333 | 76.22 |
