# Calibration statistics: where the wakes land

Written by tools/calstats.py (`make calstats`). Run: make calstats's steps, run one by one: the model bench at tt, ss_cold and ff_hot (signoff sim signoff/stage.toml model, MODEL_JOBS=2, commit 38a0917) and make crossings' model runs at the four crossings (commit a1e5181; the same circuits and benches), then tools/calstats.py; gs_ota and gs_rztrim extracted, the rest schematic.

From the real-number model (rtl/gs_stage_model.sv, its parameters fitted by the model bench at each corner, gs_ota and gs_rztrim extracted, the rest schematic): the model's decision is dec = (tmh_mv(code) + vos_die_mv + n) > 0, tmh_mv the transistor stage's own t - h per code read through the wake's sequence (benches/model_decstage.cir), around rtl/gs_cal.sv in Icarus (benches/model_cal_tb.sv, WAVE = 0). 30 dies of 1000 wakes per corner; vos_die_mv per die: sigma 0.309 mV (gs_comp with its auto-zeroed preamplifier and its RC firing delay at tt: the comp bench over 16 fixed-seed mismatch samples, the t and h switches' charge included; design note 98; 0.268 mV with the firing delay before, 0.995 mV for the StrongARM alone); n per decision: sigma the model bench's stat_sigma_dec_mv at each corner (benches/decbudget.py: .noise of the phi2 network for t and h of one phase, kT/C of Ct and Ch, gs_comp's input noise; an estimate); fixed seeds (tools/calstats.py SEED).

Window: [fastest, fastest + k], k the most codes above the fastest whose t_settle stays within 15 % of the fastest's and whose phase margin stays inside 62-78 deg; its source per corner below. Over best: t_settle at the landed code over the fastest's, minus 1, in %, over all wakes.

| corner | ND3..ND0 | window | in window % | worst die % | over best p50 / p90 / p99 % | noiseless model code | wake code | sigma_dec mV | t_settle source |
|---|---|---|---:|---:|---|---:|---:|---:|---|
| tt | 3,5,5,5 | 10-15 | 57.8 | 7.7 | 14.2 / 45.5 / 52.6 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| tt | 2,4,6,6 | 10-15 | 77.7 | 26.7 | 14.2 / 37.2 / 51.8 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| tt | 4,4,5,5 | 10-15 | 73.5 | 17.1 | 11.9 / 44.3 / 51.8 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ss_cold | 3,5,5,5 | 11-15 | 59.0 | 2.8 | 9.7 / 46.6 / 56.6 | 15 | 14 | 0.608 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ss_cold | 2,4,6,6 | 11-15 | 76.6 | 12.1 | 9.7 / 40.3 / 51.7 | 15 | 14 | 0.608 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ss_cold | 4,4,5,5 | 11-15 | 73.0 | 8.9 | 9.7 / 44.1 / 52.8 | 15 | 14 | 0.608 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 3,5,5,5 | 9-14 | 52.7 | 25.4 | 14.4 / 41.4 / 48.8 | 12 | 13 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 2,4,6,6 | 9-14 | 57.0 | 17.2 | 14.4 / 32.1 / 42.3 | 12 | 13 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 4,4,5,5 | 9-14 | 63.5 | 34.9 | 14.4 / 35.8 / 48.8 | 12 | 13 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ss_hot | 3,5,5,5 | 5-10 | 41.8 | 13.9 | 18.6 / 37.5 / 46.4 | 10 | 10 | 0.934 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ss_hot | 2,4,6,6 | 5-10 | 32.2 | 3.7 | 21.5 / 26.2 / 39.1 | 10 | 10 | 0.934 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ss_hot | 4,4,5,5 | 5-10 | 34.1 | 4.3 | 18.6 / 26.5 / 46.4 | 10 | 10 | 0.934 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_lowv | 3,5,5,5 | 10-15 | 66.9 | 25.2 | 11.6 / 40.6 / 47.8 | 14 | 15 | 1.101 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_lowv | 2,4,6,6 | 10-15 | 84.8 | 52.6 | 11.6 / 33.9 / 41.5 | 14 | 15 | 1.101 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_lowv | 4,4,5,5 | 10-15 | 82.0 | 41.3 | 9.4 / 33.9 / 42.0 | 14 | 15 | 1.101 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ss_rclo | 3,5,5,5 | 15-15 | 76.6 | 11.0 | 0.0 / 1.5 / 3.3 | 15 | 15 | 0.644 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ss_rclo | 2,4,6,6 | 15-15 | 87.7 | 27.3 | 0.0 / 1.1 / 2.6 | 15 | 15 | 0.644 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ss_rclo | 4,4,5,5 | 15-15 | 80.6 | 16.7 | 0.0 / 1.5 / 3.3 | 15 | 15 | 0.644 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_rchi | 3,5,5,5 | 2-6 | 45.6 | 14.5 | 17.0 / 34.0 / 311.0 | 2 | 4 | 0.951 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_rchi | 2,4,6,6 | 2-6 | 30.2 | 3.7 | 18.1 / 33.4 / 311.0 | 2 | 4 | 0.951 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_rchi | 4,4,5,5 | 2-6 | 39.8 | 6.9 | 18.1 / 34.0 / 311.0 | 2 | 4 | 0.951 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |

Landed codes (all wakes of all dies), count per code 0-15:

- tt (ND 3,5,5,5): 188 336 511 993 686 1244 1683 3605 1596 1811 1929 2692 2317 2638 2582 5189
- tt (ND 2,4,6,6): 20 76 135 352 186 497 657 2418 930 1407 1540 2975 2492 3529 3636 9150
- tt (ND 4,4,5,5): 73 144 191 308 547 812 1045 1808 1533 1495 1605 1938 4108 3992 3937 6464
- ss_cold (ND 3,5,5,5): 355 405 531 809 638 974 1315 3134 1252 1420 1469 2510 1842 2584 2577 8185
- ss_cold (ND 2,4,6,6): 59 122 176 299 234 424 527 2022 903 1056 1209 2519 1801 3105 3139 12405
- ss_cold (ND 4,4,5,5): 176 171 229 257 587 674 836 1515 1283 1146 1216 1735 3180 3727 3727 9541
- ff_hot (ND 3,5,5,5): 26 141 212 832 411 1081 1557 4454 1318 2002 2117 3183 2650 2959 2898 4159
- ff_hot (ND 2,4,6,6): 4 23 43 238 59 343 524 2712 583 1374 1527 3458 2560 4062 4107 8383
- ff_hot (ND 4,4,5,5): 11 49 74 233 235 652 880 2152 1184 1607 1710 2301 4527 4520 4389 5476
- x_ss_hot (ND 3,5,5,5): 1031 1108 1344 1646 1477 1732 1951 2837 2300 1842 1866 1943 2004 1951 1884 3084
- x_ss_hot (ND 2,4,6,6): 218 334 386 740 589 918 1069 2424 1664 1811 1785 2643 2653 3100 3089 6577
- x_ss_hot (ND 4,4,5,5): 504 493 573 604 1372 1334 1520 1774 2335 1624 1656 1520 3949 3283 3153 4306
- x_ff_lowv (ND 3,5,5,5): 16 94 122 631 252 818 1193 4269 876 1655 1763 3374 2353 3332 3350 5902
- x_ff_lowv (ND 2,4,6,6): 3 16 22 168 28 224 357 2430 321 980 1122 3268 1846 3969 4142 11104
- x_ff_lowv (ND 4,4,5,5): 6 31 46 163 138 454 618 1954 753 1247 1312 2307 3745 4816 4864 7546
- x_ss_rclo (ND 3,5,5,5): 0 6 6 57 14 70 143 1318 39 181 206 1186 354 1611 1835 22974
- x_ss_rclo (ND 2,4,6,6): 0 0 1 16 0 15 31 565 13 63 84 808 139 919 1041 26305
- x_ss_rclo (ND 4,4,5,5): 0 1 1 13 6 27 60 341 33 125 134 657 461 1860 2113 24168
- x_ff_rchi (ND 3,5,5,5): 3010 2565 3199 2391 3515 2159 2401 1650 4403 1326 1212 521 1017 295 261 75
- x_ff_rchi (ND 2,4,6,6): 850 1040 1373 1561 2271 1789 2052 1743 6733 2304 2086 1094 2973 920 873 338
- x_ff_rchi (ND 4,4,5,5): 1895 1460 1808 1192 4336 2222 2380 1273 5726 1460 1321 474 3004 664 625 160

![landed codes per corner](calstats.png)
