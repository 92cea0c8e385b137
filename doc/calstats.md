# Calibration statistics: where the wakes land

Written by tools/calstats.py (`make calstats`). Run: make calstats (its model bench runs at x_ff_lowv, x_ss_rclo and x_ff_rchi started one by one after it stopped at x_ss_hot; x_ss_hot and x_ss_rclo gave no figures: see doc/design-notes.md 93, 94), commit 2e9fd7f; gs_ota and gs_rztrim extracted, the rest schematic.

From the real-number model (rtl/gs_stage_model.sv, its parameters fitted by the model bench at each corner, gs_ota and gs_rztrim extracted, the rest schematic): the model's decision is dec = (tmh_mv(code) + vos_die_mv + n) > 0, tmh_mv the transistor stage's own t - h per code read through the wake's sequence (benches/model_decstage.cir), around rtl/gs_cal.sv in Icarus (benches/model_cal_tb.sv, WAVE = 0). 30 dies of 1000 wakes per corner; vos_die_mv per die: sigma 0.268 mV (gs_comp with its auto-zeroed preamplifier at tt: the comp bench over 16 fixed-seed mismatch samples, the t and h switches' charge included; design note 88; 0.162 mV at ss_cold, and 0.995 mV for the StrongARM alone before); n per decision: sigma the model bench's stat_sigma_dec_mv at each corner (benches/decbudget.py: .noise of the phi2 network for t and h of one phase, kT/C of Ct and Ch, gs_comp's input noise; an estimate); fixed seeds (tools/calstats.py SEED).

Window: [fastest, fastest + k], k the most codes above the fastest whose t_settle stays within 15 % of the fastest's and whose phase margin stays inside 62-78 deg; its source per corner below. Over best: t_settle at the landed code over the fastest's, minus 1, in %, over all wakes.

| corner | ND3..ND0 | window | in window % | worst die % | over best p50 / p90 / p99 % | noiseless model code | wake code | sigma_dec mV | t_settle source |
|---|---|---|---:|---:|---|---:|---:|---:|---|
| tt | 3,5,5,5 | 10-15 | 56.3 | 10.5 | 14.2 / 45.5 / 52.6 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| tt | 2,4,6,6 | 10-15 | 77.5 | 31.2 | 14.2 / 37.2 / 50.2 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| tt | 4,4,5,5 | 10-15 | 72.8 | 21.3 | 11.9 / 44.3 / 51.8 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ss_cold | 3,5,5,5 | 11-15 | 58.8 | 4.8 | 9.7 / 46.6 / 52.8 | 15 | 14 | 0.608 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ss_cold | 2,4,6,6 | 11-15 | 77.5 | 19.1 | 9.7 / 40.3 / 51.7 | 15 | 14 | 0.608 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ss_cold | 4,4,5,5 | 11-15 | 73.8 | 13.0 | 9.7 / 44.1 / 51.7 | 15 | 14 | 0.608 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 3,5,5,5 | 9-14 | 53.0 | 26.0 | 14.4 / 41.4 / 48.8 | 12 | 12 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 2,4,6,6 | 9-14 | 60.9 | 28.5 | 14.4 / 32.1 / 42.3 | 12 | 12 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 4,4,5,5 | 9-14 | 65.3 | 42.2 | 11.2 / 35.8 / 48.8 | 12 | 12 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_lowv | 3,5,5,5 | 10-15 | 62.2 | 25.0 | 11.6 / 40.6 / 47.8 | 13 | 13 | 1.101 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_lowv | 2,4,6,6 | 10-15 | 82.3 | 52.4 | 9.4 / 33.9 / 41.5 | 13 | 13 | 1.101 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_lowv | 4,4,5,5 | 10-15 | 78.8 | 41.2 | 9.4 / 33.9 / 42.0 | 13 | 13 | 1.101 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_rchi | 3,5,5,5 | 2-6 | 47.6 | 25.4 | 17.0 / 34.0 / 311.0 | 2 | 2 | 0.951 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_rchi | 2,4,6,6 | 2-6 | 32.5 | 7.8 | 18.1 / 31.5 / 311.0 | 2 | 2 | 0.951 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| x_ff_rchi | 4,4,5,5 | 2-6 | 42.6 | 13.6 | 18.1 / 34.0 / 311.0 | 2 | 2 | 0.951 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |

Landed codes (all wakes of all dies), count per code 0-15:

- tt (ND 3,5,5,5): 136 301 477 1031 673 1341 1778 3783 1656 1930 2061 2727 2444 2687 2659 4316
- tt (ND 2,4,6,6): 15 62 111 344 159 492 661 2586 879 1453 1635 3157 2633 3725 3793 8295
- tt (ND 4,4,5,5): 52 122 163 299 497 847 1075 1939 1562 1591 1717 2012 4350 4107 4085 5582
- ss_cold (ND 3,5,5,5): 206 323 459 826 579 995 1343 3365 1193 1491 1568 2694 1964 2731 2732 7531
- ss_cold (ND 2,4,6,6): 27 78 131 296 169 407 516 2125 724 1067 1216 2687 1874 3280 3371 12032
- ss_cold (ND 4,4,5,5): 84 133 175 267 469 656 831 1607 1178 1187 1263 1878 3368 3959 3967 8978
- ff_hot (ND 3,5,5,5): 32 162 248 981 499 1313 1788 4569 1613 2215 2403 3038 2836 2794 2603 2906
- ff_hot (ND 2,4,6,6): 4 24 47 286 75 420 614 2907 722 1604 1801 3599 3000 4128 4129 6640
- ff_hot (ND 4,4,5,5): 12 61 84 264 297 797 1007 2324 1466 1816 1960 2274 4975 4384 4195 4084
- x_ff_lowv (ND 3,5,5,5): 20 114 160 767 317 1013 1447 4496 1082 1911 2023 3291 2628 3171 3144 4416
- x_ff_lowv (ND 2,4,6,6): 3 19 29 209 36 279 463 2691 398 1168 1349 3461 2275 4155 4312 9153
- x_ff_lowv (ND 4,4,5,5): 8 34 56 208 172 576 773 2136 931 1453 1567 2355 4294 4778 4748 5911
- x_ff_rchi (ND 3,5,5,5): 3386 2917 3564 2433 3891 2096 2307 1317 4486 1134 1032 306 817 158 144 12
- x_ff_rchi (ND 2,4,6,6): 923 1218 1595 1654 2572 1838 2089 1561 7296 2257 2056 778 2808 655 578 122
- x_ff_rchi (ND 4,4,5,5): 2107 1678 2059 1244 4865 2207 2391 1123 6026 1316 1208 322 2645 398 366 45

![landed codes per corner](calstats.png)
