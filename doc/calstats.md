# Calibration statistics: where the wakes land

Written by tools/calstats.py (`make calstats`). Run: tools/calstats.py on the model bench's runs at tt and ff_hot (MODEL_JOBS=3 signoff sim signoff/stage.toml model --corner tt,ff_hot --samples 0), circuits and benches of commit 596d850 at reltol 1e-5, 2026-12-26; ss_cold and the four crossings not run in this record (stopped to give the CI run the machine).

From the real-number model (rtl/gs_stage_model.sv, its parameters fitted by the model bench at each corner, gs_ota and gs_rztrim extracted, the rest schematic): the model's decision is dec = (tmh_mv(code) + vos_die_mv + n) > 0, tmh_mv the transistor stage's own t - h per code read through the wake's sequence (benches/model_decstage.cir), around rtl/gs_cal.sv in Icarus (benches/model_cal_tb.sv, WAVE = 0). 30 dies of 1000 wakes per corner; vos_die_mv per die: sigma 0.268 mV (gs_comp with its auto-zeroed preamplifier at tt: the comp bench over 16 fixed-seed mismatch samples, the t and h switches' charge included; design note 88; 0.162 mV at ss_cold, and 0.995 mV for the StrongARM alone before); n per decision: sigma the model bench's stat_sigma_dec_mv at each corner (benches/decbudget.py: .noise of the phi2 network for t and h of one phase, kT/C of Ct and Ch, gs_comp's input noise; an estimate); fixed seeds (tools/calstats.py SEED).

Window: [fastest, fastest + k], k the most codes above the fastest whose t_settle stays within 15 % of the fastest's and whose phase margin stays inside 62-78 deg; its source per corner below. Over best: t_settle at the landed code over the fastest's, minus 1, in %, over all wakes.

| corner | ND3..ND0 | window | in window % | worst die % | over best p50 / p90 / p99 % | noiseless model code | wake code | sigma_dec mV | t_settle source |
|---|---|---|---:|---:|---|---:|---:|---:|---|
| tt | 3,5,5,5 | 10-15 | 56.3 | 10.5 | 14.2 / 45.5 / 52.6 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| tt | 2,4,6,6 | 10-15 | 77.5 | 31.2 | 14.2 / 37.2 / 50.2 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| tt | 4,4,5,5 | 10-15 | 72.8 | 21.3 | 11.9 / 44.3 / 51.8 | 12 | 12 | 0.811 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 3,5,5,5 | 9-14 | 53.0 | 26.0 | 14.4 / 41.4 / 48.8 | 12 | 12 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 2,4,6,6 | 9-14 | 60.9 | 28.5 | 14.4 / 32.1 / 42.3 | 12 | 12 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |
| ff_hot | 4,4,5,5 | 9-14 | 65.3 | 42.2 | 11.2 / 35.8 / 48.8 | 12 | 12 | 1.083 | make sweep (doc/sweep.md: the transistor stage, t_settle and the ota bench's phi2-loop margin; its run named there) |

Landed codes (all wakes of all dies), count per code 0-15:

- tt (ND 3,5,5,5): 136 301 477 1031 673 1341 1778 3783 1656 1930 2061 2727 2444 2687 2659 4316
- tt (ND 2,4,6,6): 15 62 111 344 159 492 661 2586 879 1453 1635 3157 2633 3725 3793 8295
- tt (ND 4,4,5,5): 52 122 163 299 497 847 1075 1939 1562 1591 1717 2012 4350 4107 4085 5582
- ff_hot (ND 3,5,5,5): 32 162 248 981 499 1313 1788 4569 1613 2215 2403 3038 2836 2794 2603 2906
- ff_hot (ND 2,4,6,6): 4 24 47 286 75 420 614 2907 722 1604 1801 3599 3000 4128 4129 6640
- ff_hot (ND 4,4,5,5): 12 61 84 264 297 797 1007 2324 1466 1816 1960 2274 4975 4384 4195 4084

![landed codes per corner](calstats.png)
