# Settling of the 0.5 V step at every trim code

Written by `make sweep` (tools/sweep_table.py) from the sweep and ota
benches; schematic simulations. Run: commit 5c5c22a, signoff sim signoff/stage.toml sweep ota --corner tt,ss_cold,ff_hot --samples 0.

The sweep bench (benches/sweep.py) holds each code fixed (no calibration)
and gives the wake bench's 0.5 V step, phases and load: t_settle is phi2's
rise to the last exit from +-0.1 % of 0.5 V about the final value (a 2 us
phase), 150 ns where it does not settle inside the phase; the overshoot is
the first peak beyond the final value, in % of 0.5 V (negative: it never
crosses). PM: the ota bench's loop phase margins at that code, the phi2
(amplifying) loop and the phi1 (reset, beta = 1) loop.

## tt

Fastest code 6: 24.0 ns, phi2-loop PM 75.0 deg; slowest code 0: 37.4 ns; slowest / fastest 1.56. Periodic steady state: t_settle moves 0.07 ns at most from the period before. Stage current 291 uA; OTA DC gain 73.8 dB, least PM over codes and loops 52.5 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 37.4 | 0.49 | 72.8 | 52.5 |
| 1 | 35.4 | 0.37 | 73.2 | 53.2 |
| 2 | 35.7 | 0.31 | 73.5 | 54.0 |
| 3 | 33.5 | 0.22 | 73.9 | 54.7 |
| 4 | 34.5 | 0.19 | 74.3 | 55.7 |
| 5 | 31.5 | 0.12 | 74.6 | 56.4 |
| 6 (fastest) | 24.0 | 0.09 | 75.0 | 57.1 |
| 7 | 25.0 | 0.05 | 75.3 | 57.8 |
| 8 | 26.2 | 0.03 | 75.9 | 58.8 |
| 9 | 27.3 | 0.01 | 76.2 | 59.5 |
| 10 | 28.5 | 0.01 | 76.6 | 60.1 |
| 11 | 29.4 | 0.00 | 76.9 | 60.8 |
| 12 | 31.1 | 0.00 | 77.3 | 61.3 |
| 13 | 31.6 | 0.00 | 77.6 | 62.0 |
| 14 | 33.0 | 0.00 | 78.0 | 62.4 |
| 15 | 33.2 | 0.00 | 78.3 | 63.0 |

## ss_cold

Fastest code 7: 28.4 ns, phi2-loop PM 76.9 deg; slowest code 0: 43.5 ns; slowest / fastest 1.53. Periodic steady state: t_settle moves 0.13 ns at most from the period before. Stage current 208 uA; OTA DC gain 76.6 dB, least PM over codes and loops 56.5 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 43.5 | 0.49 | 74.5 | 56.5 |
| 1 | 41.7 | 0.39 | 74.8 | 57.2 |
| 2 | 41.9 | 0.34 | 75.2 | 58.0 |
| 3 | 40.0 | 0.25 | 75.5 | 58.7 |
| 4 | 40.7 | 0.22 | 75.9 | 59.6 |
| 5 | 38.4 | 0.16 | 76.2 | 60.3 |
| 6 | 37.1 | 0.12 | 76.6 | 61.0 |
| 7 (fastest) | 28.4 | 0.08 | 76.9 | 61.7 |
| 8 | 29.9 | 0.05 | 77.5 | 62.6 |
| 9 | 30.8 | 0.03 | 77.8 | 63.3 |
| 10 | 32.1 | 0.01 | 78.2 | 63.9 |
| 11 | 33.0 | 0.01 | 78.5 | 64.6 |
| 12 | 34.9 | 0.00 | 78.9 | 65.1 |
| 13 | 35.6 | 0.00 | 79.2 | 65.7 |
| 14 | 37.1 | 0.00 | 79.6 | 66.1 |
| 15 | 37.5 | 0.00 | 79.9 | 66.7 |

## ff_hot

Fastest code 5: 19.7 ns, phi2-loop PM 73.5 deg; slowest code 0: 30.6 ns; slowest / fastest 1.56. Periodic steady state: t_settle moves 0.01 ns at most from the period before. Stage current 410 uA; OTA DC gain 67.2 dB, least PM over codes and loops 49.7 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 30.6 | 0.47 | 71.9 | 49.7 |
| 1 | 28.7 | 0.34 | 72.2 | 50.3 |
| 2 | 28.9 | 0.29 | 72.6 | 51.1 |
| 3 | 26.7 | 0.18 | 72.8 | 51.7 |
| 4 | 27.6 | 0.16 | 73.3 | 52.6 |
| 5 (fastest) | 19.7 | 0.09 | 73.5 | 53.2 |
| 6 | 20.4 | 0.06 | 73.9 | 53.8 |
| 7 | 21.4 | 0.01 | 74.1 | 54.4 |
| 8 | 22.6 | 0.01 | 74.7 | 55.3 |
| 9 | 23.6 | -0.01 | 74.9 | 56.0 |
| 10 | 24.8 | -0.01 | 75.3 | 56.5 |
| 11 | 25.6 | -0.01 | 75.6 | 57.1 |
| 12 | 27.2 | -0.01 | 76.0 | 57.5 |
| 13 | 27.6 | -0.01 | 76.2 | 58.1 |
| 14 | 28.8 | -0.01 | 76.6 | 58.5 |
| 15 | 28.8 | -0.01 | 76.9 | 59.1 |
