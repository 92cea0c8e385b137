# Noisy wakes over mismatch samples

Written by `make mismatch NOISE=1` (tools/simlog.py): `signoff sim
signoff/stage.toml wakenoise --corner C --samples N` at tt and ss_cold, fixed
seeds (the sign-off tool's mismatch seed; each sample's noise seed follows
from it, benches/wakenoise.py). Each sample is one wake with the circuit's
noise injected as seeded sources sized from .noise at the corner (the OTA
network's noise at the OTA's input, held flat above 50 MHz and cut above 200
MHz; the held caps' kT/C and the comparator's input noise as one step on h
per decision), through calibration; the first sample after it is read
noiselessly at the code the noisy calibration chose (t_settle_ns, err_pct),
and pm_deg is the loop bench's network at that code (benches/loopcode.cir).
noise_check_ratio: the injected source's t - h noise in the phi2 network
over .noise's (the bench fails outside 0.8-1.25). Estimates: ngspice's
devices are silent in transient, and these sources stand in for them.

Run: make mismatch NOISE=1 SAMPLES=30 MCORNERS='tt ss_cold' at 2e9fd7f, 2026-12-26 (tt with -j 5, ss_cold with -j 3 started beside it as its own signoff sim; the machine shared with make calstats and, for ss_cold's last hour, with CI); gs_ota and gs_rztrim extracted, the rest schematic


### ss_cold

| Sample | code | t_settle_ns | err_pct | pm_deg | noise_check_ratio | noise_seed |
|---|---|---|---|---|---|---|
| 1 | 11 | 29.32 | 0.0164 | 76.785 | 0.93069 | 7936 |
| 2 | 11 | 31.17 | 0.0148 | 77.49 | 0.87787 | 15855 |
| 3 | 15 | 39.05 | 0.0196 | 76.485 | 1.0256 | 23774 |
| 4 | 5 | 40.08 | 0.0148 | 75.556 | 1.0118 | 31693 |
| 5 | 15 | 33.89 | 0.017 | 77.91 | 0.9329 | 39612 |
| 6 | 9 | 38.72 | 0.0148 | 76.079 | 1.0188 | 47531 |
| 7 | 10 | 33.07 | 0.0184 | 77.139 | 0.95903 | 55450 |
| 8 | 13 | 27.15 | 0.0126 | 77.501 | 1.0123 | 63369 |
| 9 | 14 | 32.52 | 0.0144 | 77.771 | 0.90984 | 71288 |
| 10 | 11 | 40.94 | 0.0182 | 76.13 | 1.0145 | 79207 |
| 11 | 9 | 36.35 | 0.016 | 76.605 | 0.98766 | 87126 |
| 12 | 15 | 43.58 | 0.0212 | 75.529 | 0.95183 | 95045 |
| 13 | 13 | 31.68 | 0.0126 | 78.491 | 0.97169 | 102964 |
| 14 | 7 | 37.42 | 0.0144 | 76.125 | 0.83215 | 110883 |
| 15 | 8 | 30.63 | 0.0144 | 77.384 | 0.96148 | 118802 |
| 16 | 12 | 30.19 | 0.0138 | 77.742 | 0.93531 | 126721 |
| 17 | 7 | 43.44 | 0.0188 | 74.994 | 0.95446 | 134640 |
| 18 | 10 | 37.83 | 0.0156 | 76.547 | 1.0591 | 142559 |
| 19 | 10 | 39.54 | 0.014 | 76.213 | 0.9366 | 150478 |
| 20 | 9 | 31.04 | 0.0142 | 77.471 | 0.89853 | 158397 |
| 21 | 7 | 27.62 | 0.0124 | 76.845 | 1.0283 | 166316 |
| 22 | FAILED | FAILED | FAILED | FAILED | FAILED | FAILED |
| 23 | FAILED | FAILED | FAILED | FAILED | FAILED | FAILED |
| 24 | FAILED | FAILED | FAILED | FAILED | FAILED | FAILED |
| 25 | 14 | 32.22 | 0.0172 | 77.589 | 0.97102 | 197992 |
| 26 | 9 | 42.59 | 0.019 | 76.219 | 0.99975 | 205911 |
| 27 | 15 | 46.98 | 0.0242 | 75.278 | 1.0427 | 213830 |
| 28 | 13 | 44.65 | 0.0214 | 75.581 | 0.9942 | 221749 |
| 29 | 15 | 41.94 | 0.0206 | 76.152 | 0.93834 | 229668 |
| 30 | 4 | 39.55 | 0.0134 | 75.986 | 0.9769 | 237587 |

Codes: 4: 1, 5: 1, 7: 3, 8: 1, 9: 4, 10: 3, 11: 3, 12: 1, 13: 3, 14: 2, 15: 5
Loop margin 74.99 .. 78.49 deg; outside 62-78 deg: 1 of 27
In the window 11-15: 14 of 27 (52 %, binomial standard error 10 %)

Failed runs:
- sample 22: no figures: empty log
- sample 23: no figures: empty log
- sample 24: no figures: empty log

### tt

| Sample | code | t_settle_ns | err_pct | pm_deg | noise_check_ratio | noise_seed |
|---|---|---|---|---|---|---|
| 1 | 9 | 32.14 | 0.0146 | 75.286 | 0.92359 | 7936 |
| 2 | 7 | 31.59 | 0.0132 | 74.931 | 0.89182 | 15855 |
| 3 | 15 | 27 | 0.0174 | 75.871 | 1.0258 | 23774 |
| 4 | 9 | 24.88 | 0.0134 | 75.523 | 1.0133 | 31693 |
| 5 | 15 | 30.24 | 0.0152 | 76.853 | 0.93008 | 39612 |
| 6 | 0 | 38.16 | 0.0136 | 72.521 | 1.0014 | 47531 |
| 7 | 10 | 28.28 | 0.0162 | 75.967 | 0.9589 | 55450 |
| 8 | 14 | 25.9 | 0.0114 | 76.592 | 1.0103 | 63369 |
| 9 | 14 | 28.98 | 0.0146 | 76.675 | 0.92779 | 71288 |
| 10 | 15 | 28.64 | 0.0164 | 76.287 | 0.99021 | 79207 |
| 11 | 9 | 25.39 | 0.0142 | 75.451 | 0.98123 | 87126 |
| 12 | 15 | 32.82 | 0.0184 | 75.292 | 0.95858 | 95045 |
| 13 | 13 | 27.81 | 0.0112 | 76.999 | 0.88491 | 102964 |
| 14 | 6 | 35.03 | 0.0132 | 74.557 | 0.84838 | 110883 |
| 15 | 8 | 26.11 | 0.0128 | 75.915 | 0.96011 | 118802 |
| 16 | 7 | 32.03 | 0.0124 | 74.784 | 0.93967 | 126721 |
| 17 | 5 | 38.09 | 0.0166 | 73.692 | 0.95666 | 134640 |
| 18 | 8 | 35.26 | 0.0142 | 75.04 | 1.0382 | 142559 |
| 19 | 14 | 26.71 | 0.0144 | 76.238 | 0.93872 | 150478 |
| 20 | 9 | 26.69 | 0.0128 | 76.018 | 0.91254 | 158397 |
| 21 | 7 | 23.88 | 0.0112 | 75.256 | 1.0415 | 166316 |
| 22 | 3 | 35.03 | 0.0128 | 73.871 | 0.94657 | 174235 |
| 23 | 8 | 32.59 | 0.0136 | 75.477 | 1.0732 | 182154 |
| 24 | 7 | 35.5 | 0.0166 | 74.609 | 0.93458 | 190073 |
| 25 | 8 | 36.28 | 0.0154 | 75.143 | 0.98928 | 197992 |
| 26 | 9 | 34.68 | 0.0168 | 75.254 | 0.99062 | 205911 |
| 27 | 14 | 38.76 | 0.0212 | 74.984 | 1.0257 | 213830 |
| 28 | 9 | 38.65 | 0.0186 | 74.247 | 0.98486 | 221749 |
| 29 | 15 | 26.94 | 0.0182 | 75.676 | 0.94512 | 229668 |
| 30 | 6 | 33.4 | 0.012 | 74.86 | 0.97389 | 237587 |

Codes: 0: 1, 3: 1, 5: 1, 6: 2, 7: 4, 8: 4, 9: 6, 10: 1, 13: 1, 14: 4, 15: 5
Loop margin 72.52 .. 77.00 deg; outside 62-78 deg: 0 of 30
In the window 10-15: 11 of 30 (37 %, binomial standard error 9 %)
