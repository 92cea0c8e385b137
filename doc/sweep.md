# Settling of the 0.5 V step at every trim code

Written by `make sweep` (tools/sweep_table.py) from the sweep and ota
benches; gs_ota and gs_rztrim as signoff/stage.toml gives them (extracted
once drawn), the other blocks schematic. Run: commit 82d29eb (gs_ota and gs_rztrim extracted), signoff sim signoff/stage.toml sweep ota --corner tt,ss_cold,ff_hot.

The sweep bench (benches/sweep.py) holds each code fixed (no calibration)
and gives the wake bench's 0.5 V step, phases and load: t_settle is phi2's
rise to the last exit from +-0.1 % of 0.5 V about the final value (a 2 us
phase), 150 ns where it does not settle inside the phase; the overshoot is
the first peak beyond the final value, in % of 0.5 V (negative: it never
crosses). PM: the ota bench's loop phase margins at that code, the phi2
(amplifying) loop and the phi1 (reset, beta = 1) loop.

## tt

Fastest code 15: 70.4 ns, phi2-loop PM 77.0 deg; slowest code 0: 72.8 ns; slowest / fastest 1.03. Periodic steady state: t_settle moves 0.03 ns at most from the period before. Stage current 289 uA; OTA DC gain 72.6 dB, least PM over codes and loops 49.3 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 72.8 | 4.28 | 69.1 | 51.2 |
| 1 | 70.9 | 3.99 | 69.7 | 52.2 |
| 2 | 72.3 | 3.69 | 70.3 | 53.0 |
| 3 | 70.4 | 3.39 | 70.8 | 53.8 |
| 4 | 72.6 | 3.17 | 71.4 | 54.4 |
| 5 | 71.4 | 2.87 | 71.9 | 54.9 |
| 6 | 72.1 | 2.61 | 72.5 | 55.2 |
| 7 | 70.8 | 2.31 | 73.1 | 55.4 |
| 8 | 72.3 | 2.33 | 73.2 | 55.5 |
| 9 | 71.7 | 2.03 | 73.8 | 55.4 |
| 10 | 72.4 | 1.81 | 74.4 | 55.1 |
| 11 | 70.5 | 1.50 | 74.9 | 54.4 |
| 12 | 72.2 | 1.43 | 75.3 | 53.8 |
| 13 | 71.0 | 1.12 | 75.9 | 52.5 |
| 14 | 71.7 | 0.99 | 76.4 | 51.2 |
| 15 (fastest) | 70.4 | 0.71 | 77.0 | 49.3 |

## ss_cold

Fastest code 7: 69.2 ns, phi2-loop PM 75.3 deg; slowest code 8: 72.0 ns; slowest / fastest 1.04. Periodic steady state: t_settle moves 0.00 ns at most from the period before. Stage current 208 uA; OTA DC gain 75.3 dB, least PM over codes and loops 49.7 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 71.7 | 4.91 | 71.1 | 55.4 |
| 1 | 70.2 | 4.65 | 71.7 | 56.3 |
| 2 | 71.1 | 4.37 | 72.4 | 57.1 |
| 3 | 69.4 | 4.11 | 73.0 | 57.7 |
| 4 | 71.5 | 3.91 | 73.5 | 58.1 |
| 5 | 70.0 | 3.65 | 74.1 | 58.5 |
| 6 | 70.9 | 3.41 | 74.7 | 58.6 |
| 7 (fastest) | 69.2 | 3.15 | 75.3 | 58.4 |
| 8 | 72.0 | 3.16 | 75.4 | 58.5 |
| 9 | 70.4 | 2.89 | 76.0 | 58.0 |
| 10 | 71.3 | 2.68 | 76.6 | 57.4 |
| 11 | 69.7 | 2.42 | 77.2 | 56.2 |
| 12 | 71.9 | 2.30 | 77.6 | 55.2 |
| 13 | 70.3 | 2.03 | 78.2 | 53.5 |
| 14 | 71.2 | 1.85 | 78.7 | 51.9 |
| 15 | 69.5 | 1.58 | 79.4 | 49.7 |

## ff_hot

Fastest code 7: 69.4 ns, phi2-loop PM 71.7 deg; slowest code 8: 71.2 ns; slowest / fastest 1.02. Periodic steady state: t_settle moves 0.00 ns at most from the period before. Stage current 406 uA; OTA DC gain 65.6 dB, least PM over codes and loops 48.3 deg.

| code | t_settle ns | overshoot % | PM phi2 deg | PM phi1 deg |
|---:|---:|---:|---:|---:|
| 0 | 71.1 | 3.53 | 68.2 | 48.3 |
| 1 | 70.1 | 3.25 | 68.7 | 49.1 |
| 2 | 70.6 | 2.97 | 69.2 | 50.0 |
| 3 | 69.6 | 2.69 | 69.7 | 50.6 |
| 4 | 71.0 | 2.51 | 70.2 | 51.2 |
| 5 | 69.9 | 2.22 | 70.7 | 51.7 |
| 6 | 70.5 | 2.00 | 71.2 | 52.1 |
| 7 (fastest) | 69.4 | 1.71 | 71.7 | 52.4 |
| 8 | 71.2 | 1.76 | 71.8 | 52.6 |
| 9 | 70.2 | 1.47 | 72.3 | 52.6 |
| 10 | 70.7 | 1.31 | 72.8 | 52.5 |
| 11 | 69.7 | 1.03 | 73.3 | 52.1 |
| 12 | 71.0 | 1.03 | 73.7 | 51.8 |
| 13 | 70.0 | 0.78 | 74.2 | 51.0 |
| 14 | 70.6 | 0.73 | 74.7 | 50.1 |
| 15 | 69.5 | 0.55 | 75.2 | 48.7 |
