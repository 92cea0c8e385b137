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

Run: make mismatch SAMPLES=30 MJOBS=5, 2026-12-25, on the circuits of 256cd22 (the bank of 88-ohm units, lr 134; unchanged since); tt only: the ss_cold half had not finished when this page was written; gs_ota and gs_rztrim extracted, the rest schematic. The earlier run at tt on the bank of 124-ohm units (a87c9dc; loop margin 73.7-79.6 deg, three samples above 78) led to the bank's change: doc/design-notes.md 46


### tt

| Sample | wake code | wake err_pct | wake t_settle_ns | wake offset_mv | loop code | loop pm_deg |
|---|---|---|---|---|---|---|
| 1 | 10 | 0.0146 | 25.602 | -2.6593 | 9 | 75.324 |
| 2 | 6 | 0.01 | 34.507 | 1.128 | 6 | 74.785 |
| 3 | 15 | 0.019 | 27.108 | 8.9855 | 15 | 75.914 |
| 4 | 11 | 0.0118 | 26.324 | 2.5524 | 12 | 76.396 |
| 5 | 1 | 0.017 | 38.716 | -2.2823 | 2 | 73.558 |
| 6 | 15 | 0.014 | 27.1 | 2.1262 | 15 | 76.547 |
| 7 | 0 | 0.0168 | 41.569 | -2.4895 | 0 | 73.395 |
| 8 | 0 | 0.0138 | 36.371 | -1.3735 | 0 | 72.635 |
| 9 | 15 | 0.0124 | 29.78 | -1.8513 | 15 | 76.887 |
| 10 | 11 | 0.0182 | 25.822 | -3.6896 | 12 | 75.727 |
| 11 | 15 | 0.0124 | 29.766 | 0.2639 | 15 | 76.895 |
| 12 | 15 | 0.0192 | 31.741 | -2.5414 | 15 | 75.323 |
| 13 | 8 | 0.0098 | 24.339 | 2.2828 | 9 | 75.984 |
| 14 | 9 | 0.0124 | 24.978 | 4.4653 | 9 | 75.579 |
| 15 | 4 | 0.0138 | 36.073 | -6.1339 | 4 | 74.694 |
| 16 | 15 | 0.012 | 29.073 | 3.5652 | 15 | 77.12 |
| 17 | 15 | 0.017 | 28.539 | -3.6809 | 15 | 76.306 |
| 18 | 14 | 0.0128 | 27.893 | 2.1801 | 15 | 76.679 |
| 19 | 6 | 0.0148 | 36.402 | -0.998 | 7 | 74.203 |
| 20 | 6 | 0.013 | 33.033 | -1.5379 | 7 | 75.269 |
| 21 | 8 | 0.0136 | 25.093 | 3.0987 | 9 | 76.136 |
| 22 | 14 | 0.0106 | 29.187 | 1.5238 | 15 | 77.221 |
| 23 | 15 | 0.0122 | 30.046 | 4.3374 | 15 | 77.127 |
| 24 | 4 | 0.0142 | 39.721 | 5.5842 | 6 | 74.461 |
| 25 | 0 | 0.0144 | 40.325 | 0.9718 | 0 | 72.932 |
| 26 | 4 | 0.0172 | 40.629 | -2.4335 | 4 | 73.93 |
| 27 | 14 | 0.0206 | 38.53 | -1.5062 | 14 | 75.013 |
| 28 | 15 | 0.019 | 26.804 | 0.0742 | 15 | 75.637 |
| 29 | 0 | 0.019 | 42.24 | 0.04245 | 0 | 72.029 |
| 30 | 0 | 0.0134 | 37.475 | 5.9057 | 0 | 73.379 |
| min | 0 | 0.0098 | 24.339 | -6.1339 | 0 | 72.029 |
| max | 15 | 0.0206 | 42.24 | 8.9855 | 15 | 77.221 |
| mean | 8.8333 | 0.014633 | 32.16 | 0.53036 | 9.1667 | 75.236 |
