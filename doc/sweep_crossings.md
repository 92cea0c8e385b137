# Settling of the 0.5 V step at every trim code, at the crossings

Written by tools/sweep_table.py from the sweep and ota benches' runs at the
crossings named below, which were run one by one (make sweep now runs the
crossings with the three corners into doc/sweep.md; this page stands until
it is next run); gs_ota and gs_rztrim as signoff/stage.toml gives them (extracted
once drawn), the other blocks schematic. Run: commits e00e36a-833a3c8 (the decision path's changes since do not act in normal operation at a fixed code), signoff sim crossings/crossings.toml sweep --corner x_ff_rchi,x_ss_rclo and x_ss_hot,x_ff_lowv (SWEEP_JOBS=2), and ota --corner x_ss_hot,x_ff_lowv,x_ss_rclo,x_ff_rchi; the four crossings.

The sweep bench (benches/sweep.py) holds each code fixed (no calibration)
and gives the wake bench's 0.5 V step, phases and load: t_settle is phi2's
rise to the last exit from +-0.1 % of 0.5 V about the final value (a 2 us
phase), 150 ns where it does not settle inside the phase; the overshoot is
the first peak beyond the final value, in % of 0.5 V (negative: it never
crosses). PM: the ota bench's loop phase margins at that code, the phi2
(amplifying) loop and the phi1 (reset, beta = 1) loop.

## x_ss_hot

Fastest code 5: 31.7 ns, phi2-loop PM 75.1 deg; slowest code 0: 46.4 ns; slowest / fastest 1.46. Periodic steady state: t_settle moves 0.08 ns at most from the period before. Stage current 296 uA; OTA DC gain 72.7 dB, least PM over codes and loops 53.7 deg.

Window of the calibration (the fastest code and the codes above it within 15 % of its t_settle, phi2-loop PM 62-78 deg): codes 5-10.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 46.4 | 0.24 | 74.0 | 53.7 |
| 1 | 43.6 | 0.18 | 74.1 | 54.1 |
| 2 | 44.1 | 0.17 | 74.4 | 54.5 |
| 3 | 40.1 | 0.11 | 74.6 | 54.9 |
| 4 | 42.3 | 0.12 | 74.9 | 55.6 |
| 5 (fastest) | 31.7 | 0.08 | 75.1 | 55.9 |
| 6 | 32.3 | 0.07 | 75.3 | 56.4 |
| 7 | 33.2 | 0.04 | 75.4 | 56.8 |
| 8 | 34.3 | 0.04 | 76.0 | 57.9 |
| 9 | 35.2 | 0.03 | 76.2 | 58.2 |
| 10 | 35.9 | 0.02 | 76.4 | 58.6 |
| 11 | 36.8 | 0.01 | 76.6 | 59.0 |
| 12 | 37.6 | 0.01 | 76.9 | 59.5 |
| 13 | 38.5 | 0.01 | 77.1 | 59.9 |
| 14 | 39.3 | 0.01 | 77.3 | 60.3 |
| 15 | 40.0 | 0.01 | 77.4 | 60.7 |

## x_ff_lowv

Fastest code 10: 22.4 ns, phi2-loop PM 73.8 deg; slowest code 0: 34.4 ns; slowest / fastest 1.53. Periodic steady state: t_settle moves 0.00 ns at most from the period before. Stage current 411 uA; OTA DC gain 67.0 dB, least PM over codes and loops 48.7 deg.

Window of the calibration (the fastest code and the codes above it within 15 % of its t_settle, phi2-loop PM 62-78 deg): codes 10-15.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 34.4 | 0.47 | 72.0 | 48.7 |
| 1 | 32.9 | 0.40 | 71.9 | 49.0 |
| 2 | 33.3 | 0.37 | 72.3 | 49.5 |
| 3 | 31.8 | 0.30 | 72.2 | 49.7 |
| 4 | 33.1 | 0.29 | 72.5 | 50.3 |
| 5 | 31.5 | 0.23 | 72.7 | 50.6 |
| 6 | 31.7 | 0.21 | 72.9 | 51.0 |
| 7 | 30.0 | 0.16 | 73.0 | 51.3 |
| 8 | 31.0 | 0.14 | 73.5 | 52.3 |
| 9 | 28.1 | 0.10 | 73.6 | 52.6 |
| 10 (fastest) | 22.4 | 0.09 | 73.8 | 52.9 |
| 11 | 22.9 | 0.06 | 73.9 | 53.2 |
| 12 | 23.5 | 0.06 | 74.2 | 53.7 |
| 13 | 24.0 | 0.04 | 74.4 | 54.0 |
| 14 | 24.5 | 0.03 | 74.7 | 54.3 |
| 15 | 25.0 | 0.02 | 74.9 | 54.6 |

## x_ss_rclo

Fastest code 15: 27.1 ns, phi2-loop PM 73.2 deg; slowest code 0: 28.9 ns; slowest / fastest 1.07. Periodic steady state: t_settle moves 0.04 ns at most from the period before. Stage current 328 uA; OTA DC gain 75.3 dB, least PM over codes and loops 47.6 deg.

Window of the calibration (the fastest code and the codes above it within 15 % of its t_settle, phi2-loop PM 62-78 deg): codes 15-15.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 28.9 | 1.42 | 70.7 | 47.6 |
| 1 | 28.2 | 1.36 | 70.8 | 47.8 |
| 2 | 28.5 | 1.30 | 70.9 | 48.2 |
| 3 | 27.9 | 1.24 | 71.0 | 48.4 |
| 4 | 28.6 | 1.16 | 71.3 | 48.8 |
| 5 | 28.1 | 1.11 | 71.4 | 49.1 |
| 6 | 28.3 | 1.05 | 71.6 | 49.4 |
| 7 | 27.6 | 0.99 | 71.7 | 49.6 |
| 8 | 28.4 | 0.86 | 72.2 | 50.4 |
| 9 | 28.0 | 0.82 | 72.3 | 50.6 |
| 10 | 28.0 | 0.76 | 72.5 | 50.9 |
| 11 | 27.5 | 0.72 | 72.6 | 51.1 |
| 12 | 27.8 | 0.64 | 72.8 | 51.4 |
| 13 | 27.4 | 0.61 | 72.9 | 51.7 |
| 14 | 27.5 | 0.56 | 73.1 | 51.9 |
| 15 (fastest) | 27.1 | 0.53 | 73.2 | 52.1 |

## x_ff_rchi

Fastest code 2: 36.5 ns, phi2-loop PM 74.2 deg; slowest code 1: 150.0 ns; slowest / fastest 4.11. Periodic steady state: t_settle moves 1.50 ns at most from the period before. Stage current 273 uA; OTA DC gain 69.9 dB, least PM over codes and loops 54.3 deg.

Window of the calibration (the fastest code and the codes above it within 15 % of its t_settle, phi2-loop PM 62-78 deg): codes 2-6.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 48.9 | 0.12 | 73.7 | 54.3 |
| 1 | 150.0 | -0.15 | 73.9 | 54.8 |
| 2 (fastest) | 36.5 | 0.07 | 74.2 | 55.4 |
| 3 | 39.2 | 0.00 | 74.4 | 55.9 |
| 4 | 38.5 | 0.05 | 74.8 | 56.7 |
| 5 | 40.3 | 0.02 | 75.0 | 57.2 |
| 6 | 40.8 | 0.02 | 75.2 | 57.8 |
| 7 | 42.7 | 0.01 | 75.5 | 58.3 |
| 8 | 43.1 | 0.02 | 76.1 | 59.6 |
| 9 | 44.6 | 0.01 | 76.3 | 60.1 |
| 10 | 45.2 | 0.01 | 76.5 | 60.7 |
| 11 | 46.5 | 0.01 | 76.7 | 61.1 |
| 12 | 47.0 | 0.01 | 77.1 | 61.8 |
| 13 | 48.0 | 0.01 | 77.3 | 62.3 |
| 14 | 48.7 | 0.01 | 77.6 | 62.8 |
| 15 | 49.5 | 0.01 | 77.8 | 63.3 |
