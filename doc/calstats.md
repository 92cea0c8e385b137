# Calibration statistics: where the wakes land

Written by tools/calstats.py (`make calstats`). Run: the model bench of commit 28b97e3 (signoff sim signoff/stage.toml model --corner C --samples 0, MODEL_JOBS=2) at tt, ss_cold and ff_hot, then python3 tools/calstats.py on those runs at commit cbc823a, 2026-12-26; the four crossings of make calstats not run.

From the real-number model (rtl/gs_stage_model.sv, its parameters fitted by the model bench at each corner, gs_ota and gs_rztrim extracted, the rest schematic): the model's decision is dec = (tmh_mv(code) + vos_die_mv + n) > 0, tmh_mv the transistor stage's own t - h per code read through the wake's sequence (benches/model_decstage.cir), around rtl/gs_cal.sv in Icarus (benches/model_cal_tb.sv, WAVE = 0). 30 dies of 1000 wakes per corner; vos_die_mv per die: sigma 1.0 mV (the committed StrongARM's 0.995 mV, comp bench, fixed-seed mismatch samples); n per decision: sigma placeholder 0.65 mV (design analysis at tt; tools/decnoise.py not yet on this branch); fixed seeds (tools/calstats.py SEED).

gs_cal on this branch takes one decision per bit (no ND3 .. ND0 parameters): only that scheme was run; the splits of counted decisions were not.

Window: [fastest, fastest + k], k the most codes above the fastest whose t_settle stays within 15 % of the fastest's and whose phase margin stays inside 62-78 deg; its source per corner below. Over best: t_settle at the landed code over the fastest's, minus 1, in %, over all wakes.

| corner | ND3..ND0 | window | in window % | worst die % | over best p50 / p90 / p99 % | noiseless model code | wake code | t_settle source |
|---|---|---|---:|---:|---|---:|---:|---|
| tt | 1,1,1,1 | 10-15 | 64.6 | 0.0 | 14.2 / 45.5 / 57.3 | 13 | 12 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ss_cold | 1,1,1,1 | 11-15 | 52.6 | 0.0 | 9.7 / 50.7 / 56.6 | 13 | 12 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 1,1,1,1 | 9-14 | 32.2 | 0.0 | 32.1 / 48.8 / 55.3 | 10 | 10 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |

Landed codes (all wakes of all dies), count per code 0-15:

- tt (ND 1,1,1,1): 408 440 631 776 822 856 1051 2571 1544 1527 1688 2460 2140 2253 2402 8431
- ss_cold (ND 1,1,1,1): 1130 661 768 867 889 975 1128 2443 1825 1307 2225 2274 1398 1795 1861 8454
- ff_hot (ND 1,1,1,1): 881 390 1476 769 2866 1597 1463 3768 1971 1323 1603 1940 1769 1521 1500 5163

![landed codes per corner](calstats.png)
