# Settling of the 0.5 V step at every trim code

Written by `make sweep` (tools/sweep_table.py) from the sweep and ota
benches; gs_ota and gs_rztrim as signoff/stage.toml gives them (extracted
once drawn), the other blocks schematic. Run: commit 7980b52, signoff sim signoff/stage.toml sweep ota --corner tt,ss_cold,ff_hot --samples 0.

The sweep bench (benches/sweep.py) holds each code fixed (no calibration)
and gives the wake bench's 0.5 V step, phases and load: t_settle is phi2's
rise to the last exit from +-0.1 % of 0.5 V about the final value (a 2 us
phase), 150 ns where it does not settle inside the phase; the overshoot is
the first peak beyond the final value, in % of 0.5 V (negative: it never
crosses). PM: the ota bench's loop phase margins at that code, the phi2
(amplifying) loop and the phi1 (reset, beta = 1) loop.

## tt

Fastest code 5: 25.5 ns, phi2-loop PM 74.4 deg; slowest code 0: 39.3 ns; slowest / fastest 1.54. Periodic steady state: t_settle moves 0.00 ns at most from the period before. Stage current 305 uA; OTA DC gain 73.5 dB, least PM over codes and loops 51.5 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 39.3 | 0.37 | 72.6 | 51.5 |
| 1 | 37.0 | 0.27 | 72.9 | 52.2 |
| 2 | 37.3 | 0.22 | 73.3 | 53.0 |
| 3 | 34.3 | 0.15 | 73.6 | 53.7 |
| 4 | 35.2 | 0.13 | 74.1 | 54.7 |
| 5 (fastest) | 25.5 | 0.08 | 74.4 | 55.4 |
| 6 | 26.4 | 0.06 | 74.8 | 56.1 |
| 7 | 27.5 | 0.04 | 75.1 | 56.8 |
| 8 | 29.1 | 0.03 | 75.8 | 57.9 |
| 9 | 30.1 | 0.02 | 76.1 | 58.6 |
| 10 | 31.2 | 0.02 | 76.5 | 59.2 |
| 11 | 31.9 | 0.02 | 76.7 | 59.8 |
| 12 | 33.5 | 0.02 | 77.2 | 60.3 |
| 13 | 33.9 | 0.02 | 77.5 | 60.9 |
| 14 | 35.1 | 0.02 | 77.9 | 61.3 |
| 15 | 35.1 | 0.02 | 78.2 | 61.9 |

## ss_cold

Fastest code 5: 29.2 ns, phi2-loop PM 75.7 deg; slowest code 0: 44.5 ns; slowest / fastest 1.52. Periodic steady state: t_settle moves 0.03 ns at most from the period before. Stage current 215 uA; OTA DC gain 76.2 dB, least PM over codes and loops 55.0 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 44.5 | 0.36 | 73.9 | 55.0 |
| 1 | 42.3 | 0.27 | 74.2 | 55.7 |
| 2 | 42.3 | 0.22 | 74.6 | 56.5 |
| 3 | 39.6 | 0.15 | 74.9 | 57.1 |
| 4 | 39.8 | 0.13 | 75.4 | 58.0 |
| 5 (fastest) | 29.2 | 0.08 | 75.7 | 58.7 |
| 6 | 30.2 | 0.06 | 76.1 | 59.4 |
| 7 | 31.3 | 0.04 | 76.4 | 60.0 |
| 8 | 33.3 | 0.03 | 77.0 | 61.1 |
| 9 | 34.3 | 0.02 | 77.3 | 61.7 |
| 10 | 35.6 | 0.02 | 77.5 | 62.3 |
| 11 | 36.4 | 0.02 | 78.0 | 62.9 |
| 12 | 38.2 | 0.02 | 78.5 | 63.3 |
| 13 | 38.6 | 0.02 | 78.8 | 63.9 |
| 14 | 40.0 | 0.02 | 79.1 | 64.3 |
| 15 | 40.1 | 0.02 | 79.4 | 64.8 |

## ff_hot

Fastest code 5: 22.1 ns, phi2-loop PM 73.6 deg; slowest code 0: 32.9 ns; slowest / fastest 1.49. Periodic steady state: t_settle moves 0.00 ns at most from the period before. Stage current 434 uA; OTA DC gain 66.8 dB, least PM over codes and loops 49.3 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 32.9 | 0.34 | 72.0 | 49.3 |
| 1 | 30.7 | 0.24 | 72.3 | 49.8 |
| 2 | 30.9 | 0.20 | 72.6 | 50.6 |
| 3 | 28.1 | 0.13 | 72.9 | 51.2 |
| 4 | 28.5 | 0.11 | 73.3 | 52.1 |
| 5 (fastest) | 22.1 | 0.06 | 73.6 | 52.7 |
| 6 | 22.9 | 0.05 | 73.9 | 53.3 |
| 7 | 23.8 | 0.02 | 74.2 | 53.9 |
| 8 | 25.2 | 0.02 | 74.9 | 55.0 |
| 9 | 26.1 | 0.01 | 75.1 | 55.6 |
| 10 | 27.0 | 0.01 | 75.5 | 56.1 |
| 11 | 27.6 | 0.01 | 75.7 | 56.7 |
| 12 | 29.1 | 0.00 | 76.2 | 57.2 |
| 13 | 29.3 | 0.00 | 76.4 | 57.7 |
| 14 | 30.4 | 0.00 | 76.8 | 58.1 |
| 15 | 30.4 | 0.00 | 77.0 | 58.6 |
