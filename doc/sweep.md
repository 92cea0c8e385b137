# Settling of the 0.5 V step at every trim code

Written by `make sweep` (tools/sweep_table.py) from the sweep and ota
benches; gs_ota and gs_rztrim as signoff/stage.toml gives them (extracted
once drawn), the other blocks schematic. Run: commit a8a6134, signoff sim signoff/stage.toml sweep ota --corner tt,ss_cold,ff_hot --samples 0.

The sweep bench (benches/sweep.py) holds each code fixed (no calibration)
and gives the wake bench's 0.5 V step, phases and load: t_settle is phi2's
rise to the last exit from +-0.1 % of 0.5 V about the final value (a 2 us
phase), 150 ns where it does not settle inside the phase; the overshoot is
the first peak beyond the final value, in % of 0.5 V (negative: it never
crosses). PM: the ota bench's loop phase margins at that code, the phi2
(amplifying) loop and the phi1 (reset, beta = 1) loop.

## tt

Fastest code 10: 25.3 ns, phi2-loop PM 74.5 deg; slowest code 0: 39.8 ns; slowest / fastest 1.57. Periodic steady state: t_settle moves 0.00 ns at most from the period before. Stage current 305 uA; OTA DC gain 73.5 dB, least PM over codes and loops 50.5 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 39.8 | 0.58 | 71.9 | 50.5 |
| 1 | 38.0 | 0.49 | 72.0 | 50.9 |
| 2 | 38.6 | 0.45 | 72.3 | 51.4 |
| 3 | 36.7 | 0.36 | 72.5 | 51.8 |
| 4 | 38.4 | 0.34 | 72.8 | 52.6 |
| 5 | 36.5 | 0.27 | 73.0 | 53.0 |
| 6 | 36.8 | 0.24 | 73.3 | 53.5 |
| 7 | 34.7 | 0.18 | 73.5 | 53.9 |
| 8 | 35.9 | 0.15 | 74.1 | 55.1 |
| 9 | 32.6 | 0.11 | 74.2 | 55.6 |
| 10 (fastest) | 25.3 | 0.09 | 74.5 | 56.0 |
| 11 | 26.0 | 0.06 | 74.7 | 56.4 |
| 12 | 26.8 | 0.06 | 75.0 | 57.0 |
| 13 | 27.5 | 0.04 | 75.2 | 57.4 |
| 14 | 28.3 | 0.03 | 75.5 | 57.7 |
| 15 | 28.9 | 0.02 | 75.6 | 58.2 |

## ss_cold

Fastest code 11: 29.0 ns, phi2-loop PM 75.7 deg; slowest code 0: 45.4 ns; slowest / fastest 1.57. Periodic steady state: t_settle moves 0.04 ns at most from the period before. Stage current 215 uA; OTA DC gain 76.2 dB, least PM over codes and loops 53.6 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 45.4 | 0.60 | 73.0 | 53.6 |
| 1 | 43.7 | 0.51 | 73.2 | 53.9 |
| 2 | 44.3 | 0.48 | 73.4 | 54.5 |
| 3 | 42.6 | 0.40 | 73.6 | 54.9 |
| 4 | 44.0 | 0.37 | 73.9 | 55.5 |
| 5 | 42.3 | 0.31 | 74.1 | 55.9 |
| 6 | 42.5 | 0.28 | 74.3 | 56.4 |
| 7 | 40.7 | 0.22 | 74.5 | 56.8 |
| 8 | 41.8 | 0.18 | 75.1 | 57.9 |
| 9 | 39.5 | 0.14 | 75.2 | 58.3 |
| 10 | 38.8 | 0.12 | 75.5 | 58.7 |
| 11 (fastest) | 29.0 | 0.09 | 75.7 | 59.1 |
| 12 | 29.8 | 0.07 | 75.8 | 59.7 |
| 13 | 30.4 | 0.05 | 76.2 | 60.0 |
| 14 | 31.2 | 0.04 | 76.2 | 60.4 |
| 15 | 31.8 | 0.03 | 76.6 | 60.8 |

## ff_hot

Fastest code 9: 21.5 ns, phi2-loop PM 73.5 deg; slowest code 0: 33.4 ns; slowest / fastest 1.55. Periodic steady state: t_settle moves 0.00 ns at most from the period before. Stage current 434 uA; OTA DC gain 66.8 dB, least PM over codes and loops 48.3 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 33.4 | 0.54 | 71.3 | 48.3 |
| 1 | 31.7 | 0.44 | 71.5 | 48.7 |
| 2 | 32.2 | 0.41 | 71.7 | 49.2 |
| 3 | 30.6 | 0.33 | 71.9 | 49.5 |
| 4 | 32.0 | 0.31 | 72.2 | 50.2 |
| 5 | 30.2 | 0.24 | 72.4 | 50.6 |
| 6 | 30.4 | 0.21 | 72.6 | 51.0 |
| 7 | 28.4 | 0.15 | 72.7 | 51.4 |
| 8 | 29.2 | 0.13 | 73.3 | 52.5 |
| 9 (fastest) | 21.5 | 0.08 | 73.5 | 52.9 |
| 10 | 22.0 | 0.07 | 73.7 | 53.3 |
| 11 | 22.6 | 0.04 | 73.9 | 53.6 |
| 12 | 23.3 | 0.04 | 74.2 | 54.2 |
| 13 | 23.9 | 0.02 | 74.3 | 54.5 |
| 14 | 24.6 | 0.02 | 74.6 | 54.9 |
| 15 | 25.2 | 0.01 | 74.7 | 55.2 |
