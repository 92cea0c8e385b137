# The search's decision: its budget, measured

At every wake gs_cal trims the OTA's nulling resistor by a binary search.
Each decision compares t (out held on Ct at the strobe, ~27 ns after phi2
rises at tt) with h (out held on Ch at phi2e's fall, 137 ns after it) in the
same compare period, and keeps the trial bit when t > h (the step overshoots
its final value at the strobe: more damping). This page sets what one
decision reads (the signal of one code) against what it errs by (offset,
noise, the systematic error), per corner and crossing, and gives the wake's
periods. Every figure names the run that made it; all are simulations of
the schematic with gs_ota and gs_rztrim extracted unless a line says
otherwise, and every noise figure is an estimate (ngspice has no periodic
noise analysis and its devices are silent in transient).

## What one decision reads, and what it errs by

One decision is t - h: out held on Ct at the strobe against out held on
Ch at phi2e's fall, both in one compare period (hold = track = cmpen = 1),
~100 ns apart. Referred to t - h, per decision:

| source | tt | ss_cold | ff_hot | x_ss_hot | x_ff_lowv | x_ss_rclo | x_ff_rchi | from |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| signal of one code near the window's bottom, mV | 0.055 | 0.032 | 0.079 | 0.042 | 0.080 | 0.033 (codes 13-15) | 0.073 | the stage's own t - h per code read through the wake's sequence (the model bench's decision deck, fit_tmh_mv_cN, reltol 1e-5; the model bench at tt, ss_cold, ff_hot on 38a0917 and make crossings' at a1e5181), its mean slope over the window's bottom three codes; where it crosses zero: between codes 12 and 13 at tt and ff_hot, 10 and 11 at x_ss_hot, 14 and 15 at x_ff_lowv, 2 and 3 at x_ff_rchi; at ss_cold and x_ss_rclo it stays above zero to code 15 (+0.022 and +0.548 mV) |
| OTA network's noise, t and h of one phase, mV rms | 0.636 | 0.466 | 0.897 | 0.736 | 0.893 | 0.467 | 0.784 | decnoise bench (tmh_ota_uv): .noise of the phi2 network 1 kHz - 1 GHz weighted by 2 (1 - cos 2 pi f Dt), Dt = 137 ns - t_stb (95-112 ns); the phi1 reset's stored sample is common to t and h and cancels |
| kT/C of Ct and Ch, mV rms | 0.182 | 0.150 | 0.213 | 0.186 | 0.213 | 0.172 | 0.186 | computed (ktc_uv), the caps at the corner |
| gs_comp's preamplifier noise, both samples, mV rms | 0.468 | 0.360 | 0.568 | 0.544 | 0.608 | 0.409 | 0.505 | decnoise bench (comp_uv): .noise of its latch inputs (benches/compnoise.cir, 1 MHz - 10 GHz) over its gain, x sqrt 2 (the auto-zero's stored sample and the decision's) |
| all noise, mV rms | 0.811 | 0.608 | 1.083 | 0.934 | 1.101 | 0.644 | 0.951 | their rms sum (sigma_dec_uv) |
| gs_comp's residual offset per die, mV sigma | 0.309 | - | - | - | - | - | - | comp bench, 16 fixed-seed mismatch samples at tt with the RC firing delay (`signoff sim signoff/stage.toml comp --corner tt --samples 16`, a1e5181, schematic, design note 98); with the long-L delay 0.268 / 0.162 at tt / ss_cold (note 88); before the auto-zero (the StrongARM alone) 0.995 at tt |
| systematic error, one sign a corner | ~0.5 mV spread over tt / ss_cold / ff_hot | | | | | | | the t and h switches' own charge, which the edges that open them set (design note 87); set against by the strobe's instant (lr 162) |

Run of the noise rows: `make decision` (the decnoise bench, benches/
decbudget.py, at the three corners and the four crossings), commit 3beea45,
gs_ota and gs_rztrim extracted, the rest schematic; estimates from .noise
(ngspice has no periodic noise analysis; its devices are silent in
transient). The earlier scheme (h held a period before t) carried ~1.0-1.25
mV of OTA noise per decision at tt (../shared/design-review.md, N1), and the
StrongARM's 0.995 mV of offset.

So at tt one decision errs by ~0.81 mV of noise, some 15 codes of its
signal at the strobe of lr 162 (14 at ff_hot),
and by a die's offset of ~0.27 mV (~5 codes). Counted decisions (gs_cal:
3, 5, 5, 5 for bits 3 to 0) spend the wake's periods against the noise; the
offset and the systematic error are per die and per corner, and the
strobe's instant (lr 162) sets the noiseless landing high in each window,
where the cost is small (a code below the window costs ~30 % of settling
time, the top codes 0-15 %).

## The wake's periods

| step | periods | time | note |
|---|---:|---:|---|
| pd's fall to gs_cal's first edge (phi2's fall) | - | <= 0.4 us | 0.165 us in the wake bench |
| wait for the bias and the OTA (NB) | 10 | 4.0 us | gs_bias starts within 2.93 us at ss_cold, 3.31 us at x_ss_hot; g7 after it |
| bit 3: compare periods at the trial code 1000 | 3 | 1.2 us | one decision a period, counted; a tie keeps the bit |
| bit 2 | 5 | 2.0 us | |
| bit 1 | 5 | 2.0 us | |
| bit 0 | 5 | 2.0 us | |
| the first sample: phi1, then phi2 to 0.1 % | 1 | 0.225 us + t_settle | |
| pd's fall to the first sample settled | 29 | ~11.2 us | wake bench at tt: t_wake_us 11.24 (limit 20; aim 12) |

The earlier scheme took 13 + 4 x 2 periods (a hold period and a compare
period per bit): 8.44 us at tt, one decision per bit.

## Where the wakes land (the model, with offset and noise)

doc/calstats.md (make calstats's steps on 38a0917's circuits, the
crossings' model runs from make crossings at a1e5181, reltol 1e-5): 30
dies of 1000 wakes each, the model's decision dec = (t - h(code) + vos_die
+ n) > 0 with t - h(code) the stage's own table at the corner, vos_die of
sigma 0.309 mV (design note 98), n per decision of the sigma above; the
window from make sweep (doc/sweep.md, doc/sweep_crossings.md). gs_comp
fires through its RC delay (design note 96); the records of 2e9fd7f
(the long-L delay) are in git's history of this page.

| corner | window | noiseless code (model / wake) | in window, ND 3,5,5,5 | ND 2,4,6,6 | ND 4,4,5,5 |
|---|---|---|---:|---:|---:|
| tt | 10-15 | 12 / 12 | 57.8 % | 77.7 % | 73.5 % |
| ss_cold | 11-15 | 15 / 14 | 59.0 % | 76.6 % | 73.0 % |
| ff_hot | 9-14 | 12 / 13 | 52.7 % | 57.0 % | 63.5 % |
| x_ss_hot | 5-10 | 10 / 10 | 41.8 % | 32.2 % | 34.1 % |
| x_ff_lowv | 10-15 | 14 / 15 | 66.9 % | 84.8 % | 82.0 % |
| x_ss_rclo | 15-15 | 15 / 15 | 76.6 % | 87.7 % | 80.6 % |
| x_ff_rchi | 2-6 | 2 / 4 | 45.6 % | 30.2 % | 39.8 % |

None reaches 90 %: with ~13-20 codes of noise per decision and 18
decisions, the search's last bits are set by the noise. At x_ff_rchi the
model's noiseless code is 2 codes below the wake's (row model_landing, at
most 1: signoff/pending model-landing-x-ff-rchi): the stage's t - h there
reads +0.144 / -0.035 / -0.003 mV at codes 2 / 3 / 4, and the comparator's
own residual offset at that corner (+0.090 mV in the comp bench, no
mismatch) is not in the model's noiseless decision. The transistor wakes
with noise (`make mismatch NOISE=1` at 2e9fd7f, with the long-L firing
delay; doc/mismatch_noise.md) landed in the window in 11 of 30 fixed seeds
at tt (37 %, binomial standard error 9 %), about two standard errors below
that circuit's model figure (56.3 %), and in 14 of the 27 seeds that ran
at ss_cold (52 %, standard error 10 %) against 58.8 % (design note 95); not
rerun with the RC delay.

How many decisions a window needs (an estimate computed here, not
simulated): n decisions of noise sigma (in codes) locate the zero of t - h
to about 1.25 sigma / sqrt(n) at best (a decision's sign keeps 2/pi of a
sample's information), and a window of six codes with the noiseless
landing in its middle wants that below ~1.5 codes for 90 %. At the strobe
of lr 162 (sigma ~15 codes at tt) that is ~150 decisions, beyond the ~40
that 20 us holds; with the ~0.13 mV a code of an earlier strobe (sigma ~6
codes) it is ~26, inside them, if the noiseless landing is put back in
the window's middle by other means than the strobe's instant. What else
would raise the share: a search that can undo an early error (the
histograms of doc/calstats.png peak at code 7, and less at 3, where bit 3,
then bit 2, was cleared wrongly and every later bit then set: a binary
search cannot climb back; steps with redundancy, or a last walk of single
codes, can), and less of gs_comp's noise (0.47 mV at tt, half the OTA's
share: more preamplifier current while calibrating).
