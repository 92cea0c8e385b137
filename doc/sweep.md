# Settling of the 0.5 V step at every trim code

Written by `make sweep` (tools/sweep_table.py) from the sweep and ota
benches; schematic simulations. Run: commit 088d357, signoff sim signoff/stage.toml sweep ota --corner tt,ss_cold,ff_hot --samples 0.

The sweep bench (benches/sweep.py) holds each code fixed (no calibration)
and gives the wake bench's 0.5 V step, phases and load: t_settle is phi2's
rise to the last exit from +-0.1 % of 0.5 V about the final value (a 2 us
phase), 150 ns where it does not settle inside the phase; the overshoot is
the first peak beyond the final value, in % of 0.5 V (negative: it never
crosses). PM: the ota bench's loop phase margins at that code, the phi2
(amplifying) loop and the phi1 (reset, beta = 1) loop.

## tt

Fastest code 7: 25.0 ns, phi2-loop PM 75.1 deg; slowest code 0: 38.2 ns; slowest / fastest 1.53. Periodic steady state: t_settle moves 0.08 ns at most from the period before. Stage current 295 uA; OTA DC gain 74.0 dB, least PM over codes and loops 52.2 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 38.2 | 0.51 | 72.6 | 52.2 |
| 1 | 36.3 | 0.39 | 72.9 | 52.9 |
| 2 | 36.7 | 0.34 | 73.3 | 53.7 |
| 3 | 34.5 | 0.24 | 73.6 | 54.4 |
| 4 | 35.8 | 0.21 | 74.1 | 55.4 |
| 5 | 33.1 | 0.14 | 74.4 | 56.0 |
| 6 | 32.0 | 0.11 | 74.8 | 56.8 |
| 7 (fastest) | 25.0 | 0.06 | 75.1 | 57.5 |
| 8 | 26.1 | 0.05 | 75.7 | 58.5 |
| 9 | 27.2 | 0.03 | 75.9 | 59.2 |
| 10 | 28.2 | 0.02 | 76.4 | 59.8 |
| 11 | 29.1 | 0.01 | 76.6 | 60.4 |
| 12 | 30.7 | 0.01 | 77.1 | 61.0 |
| 13 | 31.3 | 0.01 | 77.4 | 61.6 |
| 14 | 32.6 | 0.01 | 77.8 | 62.0 |
| 15 | 32.9 | 0.01 | 78.1 | 62.7 |

## ss_cold

Fastest code 8: 29.5 ns, phi2-loop PM 77.0 deg; slowest code 0: 44.5 ns; slowest / fastest 1.51. Periodic steady state: t_settle moves 0.24 ns at most from the period before. Stage current 206 uA; OTA DC gain 76.6 dB, least PM over codes and loops 55.7 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 44.5 | 0.54 | 74.0 | 55.7 |
| 1 | 42.8 | 0.44 | 74.3 | 56.4 |
| 2 | 43.2 | 0.38 | 74.7 | 57.2 |
| 3 | 41.3 | 0.30 | 75.0 | 57.9 |
| 4 | 42.2 | 0.26 | 75.4 | 58.8 |
| 5 | 40.1 | 0.19 | 75.7 | 59.5 |
| 6 | 39.5 | 0.15 | 76.1 | 60.2 |
| 7 | 35.7 | 0.10 | 76.4 | 60.8 |
| 8 (fastest) | 29.5 | 0.07 | 77.0 | 61.8 |
| 9 | 30.4 | 0.04 | 77.3 | 62.5 |
| 10 | 31.6 | 0.03 | 77.7 | 63.0 |
| 11 | 32.5 | 0.02 | 78.0 | 63.7 |
| 12 | 34.3 | 0.01 | 78.2 | 64.2 |
| 13 | 35.0 | 0.01 | 78.7 | 64.8 |
| 14 | 36.5 | 0.01 | 78.9 | 65.2 |
| 15 | 36.9 | 0.01 | 79.4 | 65.8 |

## ff_hot

Fastest code 7: 20.9 ns, phi2-loop PM 74.0 deg; slowest code 0: 31.8 ns; slowest / fastest 1.52. Periodic steady state: t_settle moves 0.08 ns at most from the period before. Stage current 421 uA; OTA DC gain 67.2 dB, least PM over codes and loops 49.7 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 31.8 | 0.51 | 71.8 | 49.7 |
| 1 | 30.0 | 0.39 | 72.0 | 50.2 |
| 2 | 30.4 | 0.34 | 72.4 | 51.0 |
| 3 | 28.4 | 0.23 | 72.7 | 51.6 |
| 4 | 29.5 | 0.21 | 73.1 | 52.5 |
| 5 | 27.0 | 0.13 | 73.4 | 53.1 |
| 6 | 25.3 | 0.10 | 73.7 | 53.8 |
| 7 (fastest) | 20.9 | 0.05 | 74.0 | 54.4 |
| 8 | 22.0 | 0.04 | 74.5 | 55.2 |
| 9 | 22.9 | 0.02 | 74.8 | 55.9 |
| 10 | 23.9 | 0.01 | 75.1 | 56.4 |
| 11 | 24.6 | 0.00 | 75.4 | 57.0 |
| 12 | 26.0 | -0.00 | 75.8 | 57.4 |
| 13 | 26.5 | -0.00 | 76.1 | 58.0 |
| 14 | 27.7 | -0.00 | 76.4 | 58.4 |
| 15 | 27.8 | -0.00 | 76.7 | 59.0 |
