# Mismatch samples of the wake and loop benches

Written by `make mismatch` (tools/simlog.py): `signoff sim signoff/stage.toml
wake loop --corner C --samples N` at tt and ss_cold, fixed seeds (the sign-off
tool's), schematic. Per sample: the code that calibration chose and the
figures of the wake (err_pct, t_settle_ns, offset_mv) and of the loop bench
(its own calibration's code and pm_deg), read from each sample's own log in
build/mismatch/CORNER/spec/BENCH/CORNER_sample_N/ (the sign-off tool prints
one summary line for all samples). The wake and the loop bench each
calibrate in their own run, with the same sample's mismatch. The sign-off
tool takes 0 or at least 2 samples.

Run: make mismatch SAMPLES=2 MCORNERS='tt', d2974d6, 2026-12-25; schematic


### tt

| Sample | wake code | wake err_pct | wake t_settle_ns | wake offset_mv | loop code | loop pm_deg |
|---|---|---|---|---|---|---|
| 1 | 8 | 0.003 | 56.163 | 3.9853 | 8 | 74.648 |
| 2 | 5 | 0.0032 | 53.155 | -0.65115 | 5 | 73.215 |
| min | 5 | 0.003 | 53.155 | -0.65115 | 5 | 73.215 |
| max | 8 | 0.0032 | 56.163 | 3.9853 | 8 | 74.648 |
| mean | 6.5 | 0.0031 | 54.659 | 1.6671 | 6.5 | 73.931 |
