# grus-settle

A switched-capacitor gain-of-two stage on SKY130 (1.7-1.9 V, -40 to 85 C) for
the filter banks of a duty-cycled telecom codec. It settles a 0.5 V output
step to 0.1% inside a 150 ns amplification phase at 2.5 MS/s, and is back
there within 20 us of every wake-up: at each wake it recalibrates the nulling
resistor of its two-stage Miller OTA against its own step response
(minimum-settling-time compensation, after H. C. Yang, "Design Considerations
for Fast-Settling Operational Amplifiers", 1989), by a binary search in
SystemVerilog that runs in the wake-up simulation through ngspice's d_cosim.

Everything here is transistor-level schematic on the kit's devices
(cap_mim_m3_1 capacitors, res_high_po resistors) with estimated wire loads;
gs_ota and gs_rztrim are drawn
(`make layout`, layout/core.py; doc/layout.md) and the stage simulates their
extracted netlists; the other blocks are schematic.

## Block diagram

```
 clock generator: phi1 phi1e phi2 phi2e (non-overlapping; phi1e ends ~5 ns early, phi2e ~12 ns)
 vin --tg(phi1.!cal)--+-- bA ==CsA (2 Cu/4)== x      vref --(+)
 vref-tg(phi1.cal)----+                       |              gs_ota --+-- out --> next stage (1 pF)
 vref-tg(phi2.!cal)---+                       +---------(-)   n1  cz  |
 vss--tg(phi2.cal)----+                       |     gs_rztrim(n1,cz)  | Cc inside gs_ota
 vin --tg(phi1.!cal)--+-- bB ==CsB (6 Cu/4)== x                       |
 vref-tg(phi1.cal)----+                       +==Cf (4 Cu/4)==========+
 vref-tg(phi2)--------+                       +--tg(phi1e)------------+
 vin --tg(phi1.cal)------ bD ==1 pF dummy (input load while calibrating)
 in a compare period (hold = track = cmpen = 1), one phase:
   out --tg(!stb)-- t ==Ct        out --tg(phi1 | phi2e)-- h ==Ch     (+ matched dummies)
 phi2 --> gs_strobe (res_high_po x MIM delay) --> stb: Ct holds out, gs_comp's auto-zero ends
 phi2 & !phi2e --> gs_comp (auto-zeroed preamplifier, StrongARM, SR latch)(t, h) --> dec
 pd --> gs_bias (beta multiplier, start-up branch) --> vbp vbn
 dec, phi2, pd --> gs_cal (rtl/gs_cal.sv) --> cal hold track cmpen code[3:0] ready
```

Cells (one subcircuit a file, each size with its reason): `cells/gs_ota.spice`,
`gs_rztrim.spice`, `gs_bias.spice`, `gs_tgate.spice`, `gs_strobe.spice`,
`gs_comp.spice`, `gs_inv.spice`; the stage: `stage/gs_stage.spice`; the logic:
`rtl/gs_cal.sv`; the stage's real-number model: `rtl/gs_stage_model.sv`
(its parameters fitted from block decks at each corner by `make
model-params` and committed in `model/params` with a digest of their
sources; the model bench, `benches/model.py`, runs the model's own
calibration, the transistor wake until its code, and steps the transistor
stage at the model's code: rows model_agreement, cal_vs_best, model_settle
and model_landing); benches: `benches/`; the OTA's MST Rz (class-AB second stage, gs_ota's
Cc): `tools/mst.py`.

## Results

Since the CI run that the tables below come from, the stage changed: g7 in
gs_ota is reset to p8 in every phi1e (gs_g7rst in stage/gs_stage.spice;
gs_ota brings g7 and p8 out as ports), so that a sample past a rail no
longer leaves the next one off (row overload_recovery, 0.1 %: the
overload bench at 0.0040 / 0.0122 / 0.0004 % at tt / ss_cold / ff_hot,
against 0.308 % at tt before; signoff sim at each corner on dc763fb,
gs_ota and gs_rztrim extracted; design notes 110-115), at ~30 uA more;
the ota bench's least margin rose to 54.59 / 57.59 / 52.45 deg (same
runs). Every sign-off simulation runs at ngspice's trtol 7 (it lowered it
to 1 for the decks with gs_cal's 'A' devices): the wake at tt takes 30 %
less time with the same figures (design note 122). The model's
parameters were refitted on that circuit and those options (make
model-params, design note 123). The datasheet gains the per-sample output
noise with the phi1 reset's stored sample (an estimate: 906 / 700 / 1158
uV rms at out, SNR 51.8 / 54.1 / 49.7 dB for a 0.5 V-amplitude sine) and
t_settle for rising and falling steps of 0.1-0.5 V (the steps bench,
before g7's reset: the falling 0.5 V step misses 0.1 % at tt and ff_hot,
signoff/pending falling-step); tools/mst.py models the class-AB second
stage at gs_ota's Cc (make mst: 10-32 codes above the fastest,
signoff/pending mst-span); two chained stages have a row chain_fast
(stage 1 at most 32 ns; pending at ss_cold) and a chain sweep bench
(doc/design_review.rst, case 1). These figures are from the schematic
with gs_ota and gs_rztrim extracted, each from the bench and run named.

The tables below are from CI (`.ci/run`) on a clean clone of 355783f (empty
HOME, ../shared beside it), run alone on this machine (8 cores): pytest
261 passed; SIGNOFF PASS for signoff/rztrim.toml and signoff/ota.toml
(DRC zero, LVS match; gs_ota's planted layout fault caught), signoff/chain.toml
and signoff/stage.toml (every row met but the stretch row cal_vs_best; the
three planted faults caught: bias_startup by startup, bias_rs_length by
model_agreement, cal_decision_inverted by logic_bench); 94 minutes in
all: the stage's rows 73 minutes, the chain beside them 77 minutes, the
faults after them 20 minutes (design notes 101-103 give what was cut
to bring CI within its two hours). gs_ota and gs_rztrim are simulated from
their extracted netlists (capacitance only), the other blocks from their
schematics with estimated wire loads; the status column's words are
signoff's. Every simulation runs at reltol 1e-5 (design note 91); the
model's parameters are those committed in model/params (make model-params
at 6482c4a, design note 102).

Each decision of the search takes t and h from one phase, the comparator
(gs_comp) has an auto-zeroed preamplifier, and gs_cal counts 3, 5, 5 and 5
decisions for bits 3 to 0 (doc/decision.md). At tt the wake-up run chose
code 12 and settled the 0.5 V step to 0.0148 % at the end of the phase,
within 0.1 % after 26.69 ns (31.06 ns at ss_cold, code 14; 23.64 ns at
ff_hot, code 13); it was back 11.242 us after pd fell (11.246 us at
ss_cold), drawing 305.9 uA. The loop bench's own calibration now lands on
the wake's code at every corner and mismatch sample (its probe's DC
resistor is out of the calibrating transient, design note 101): margin
76.05 / 77.49 / 75.28 deg. The windows of good codes from `make sweep`
(doc/sweep.md, doc/sweep_crossings.md): 10-15 / 11-15 / 9-14 at tt /
ss_cold / ff_hot; every noiseless landing at the three corners and the four
crossings lies in its window (x_ff_rchi on its bottom code). In CI's 8
fixed-seed mismatch samples at tt (noiseless) the search landed on codes
12, 6, 15, 15, 14, 0, 6, 15, settled in 26.4-38.1 ns (row
settle_fast_mismatch, 40 ns) with loop margins 72.5-77.0 deg. The model,
with its committed parameters: within 3.20 / 1.41 / 4.14 % of the
transistor stage's settling at its code (model_agreement), its own 27.58 /
32.13 / 24.01 ns (model_settle), its noiseless code 12 / 15 / 12 against
the wake's 12 / 14 / 13 (model_landing 0 / 1 / 1 code), and 37.7 / 41.3 /
30.8 % over the best code in the 90th percentile of its 400 noisy wakes
(cal_vs_best, stretch, 15 %: missed; signoff/pending cal-vs-best). Two
stages in a chain (signoff/chain.toml): stage 1's error 0.0188 / 0.0208 /
0.0032 % at the end of its phase (chain_settle, 0.1 %), its code 12 / 13 /
11 against the stage alone's 12 / 14 / 13, its t_settle 31.25 / 34.70 /
18.88 ns against 26.69 / 31.06 / 23.64 ns alone (signoff/pending
chain-code).

With the circuit's noise the search does not yet land in its window in 90
% of wakes (signoff/pending calstats-window): one decision carries ~13-20
codes of noise at the strobe. The model's calibration with the
comparator's residual offset (0.309 mV sigma) and the decision's noise
lands there in 57.8 / 59.0 / 52.7 % of wakes at tt / ss_cold / ff_hot and
41.8 / 66.9 / 76.6 / 45.6 % at x_ss_hot / x_ff_lowv / x_ss_rclo /
x_ff_rchi (make calstats's steps on 38a0917 with make crossings' model
runs at a1e5181, doc/calstats.md); the transistor wakes with noise
injected as seeded sources, on the circuit before gs_comp's RC firing
delay, in 11 of 30 fixed seeds at tt and 14 of 27 at ss_cold (`make
mismatch NOISE=1` at 2e9fd7f, doc/mismatch_noise.md). For the comp bench's
inputs (t - h 5 mV from the threshold), gs_comp decides 3.4-6.1 ns after
phi2e's fall at every corner and crossing (design note 96). A smaller input
decides later. Near the search's landing, where t - h is a fraction of a
code's signal, a decision at ss_cold comes after the 6.5 ns that gs_cal's
timing assumes, though still before phi2 falls. At the crossings
(`make crossings` at a1e5181, doc/crossings.md) the noiseless wake lands
on 10 / 15 / 15 / 4 at x_ss_hot / x_ff_lowv / x_ss_rclo / x_ff_rchi, each
in its window (the first three on its top code), settling in 24.9-38.3
ns; the model's noiseless code is within one code of the wake's at three
of them and 2 below at x_ff_rchi (signoff/pending model-landing-x-ff-rchi).

The drawn cells alone (`signoff run signoff/ota.toml`, `signoff/rztrim.toml`,
same CI run): DRC zero and LVS match for both, and the planted layout fault
caught; gs_ota 3381 um^2, gs_rztrim 8522 um^2; both SIGNOFF PASS.

signoff/stage.toml (its spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling error at the end of the 150 ns amplification phase, 0.5 V output step, after calibration (OTA and trim bank extracted once drawn) | at most 0.1 | 0.0164 | % | ss_cold | 0.0012 | 0.0164 | met on the schematic |
| Loop phase margin at the stage's feedback factor, at the code that calibration chose | at least 62, at most 78 | 77.495 | deg | ss_cold | 75.284 | 77.495 | met on the schematic |
| Open-loop DC gain of the OTA at the stage's operating point (extracted once drawn) | at least 66 | 66.803 | dB | ff_hot | 66.803 | 76.23 | met on the schematic |
| Power-down release through bias start-up and calibration to the first sample settled to 0.1%, whole stage | at most 20 | 11.246 | us | ss_cold | 11.239 | 11.246 | met on the schematic |
| Active supply current of the whole stage, averaged over whole sample periods after calibration | at most 600 | 305.9 | uA | tt | 305.9 | 305.9 | met on the schematic |
| Power-down supply current of the whole stage, taken from a transient | at most 2 | 0.040696 | uA | ff_hot | 0.040696 | 0.040696 | met on the schematic |
| Settling time to 0.1% from the real-number model against the transistors, same code and step | at most 10 | 4.1433 | % | ff_hot | 1.4113 | 4.1433 | met on the schematic |
| Settling time to 0.1% of the 0.5 V step after calibration, at every corner | at most 100 | 31.06 | ns | ss_cold | 23.64 | 31.06 | met on the schematic (stretch) |
| How much longer the calibrated code takes to settle to 0.1% than the best of all 16 codes, from the model | at most 15 | 41.34 | % | ss_cold | 30.826 | 41.34 | missed on the schematic (stretch) |
| Gain-of-two error at the typical corner: two samples at 2.5 MS/s, each read at the end of its 150 ns phase, after calibration | at most 0.5 | 0.03212 | % | tt | 0.03212 | 0.03212 | met on the schematic |
| Gain-of-two error from two samples at 2.5 MS/s, each read at the end of its 150 ns phase, after calibration | at most 0.5 | 0.11361 | % | ff_hot | 0.022253 | 0.11361 | met on the schematic |
| Least loop phase margin over all 16 trim codes, in every feedback configuration that the stage uses | at least 45 | 48.338 | deg | ff_hot | 48.338 | 53.555 | met on the schematic |
| Bias start-up: power-down release to bias current within 1% of its final value | at most 5 | 2.928 | us | ss_cold | 1.7232 | 2.928 | met on the schematic |
| Settling error after calibration, with mismatch, fixed seeds | at most 0.1 | 0.0174 | % | tt sample 3 | 0.0112 | 0.0174 | met on the schematic |
| Loop phase margin at the calibrated code, with mismatch, fixed seeds | at least 62, at most 78 | 76.99 | deg | tt sample 4 | 72.518 | 76.99 | met on the schematic |
| Failed checks of the self-checking bench of the calibration logic around the stage model | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs of the calibration logic still unknown after reset | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the calibration logic through the kit's OpenROAD flow | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack of the calibration logic at the slow corner, 5% derate | at least 0 | 0.7467 | ns | tt | 0.7467 | 0.7467 | met |
| Worst setup or hold slack of the calibration logic at the fast corner, 5% derate | at least 0 | 0.2036 | ns | tt | 0.2036 | 0.2036 | met |
| The model's settling time to 0.1 % of the 0.5 V step at its own calibrated code, parameters fitted at the corner (model) | at most 40 | 32.128 | ns | ss_cold | 24.005 | 32.128 | met on the schematic |
| The model's noiseless calibrated code against the transistor wake's at the same corner, \|difference\| (model and wake) | at most 1 | 1 | codes | ss_cold | 0 | 1 | met on the schematic |
| Settling time to 0.1 % of the 0.5 V step after calibration, at every corner (the project's own: the calibrated damping, not a tail, sets it) | at most 40 | 31.06 | ns | ss_cold | 23.64 | 31.06 | met on the schematic |
| Settling time to 0.1 % of the 0.5 V step after calibration, with mismatch, fixed seeds (the project's own, noiseless) | at most 40 | 38.12 | ns | tt sample 6 | 26.42 | 38.12 | met on the schematic |

signoff/chain.toml (its spec/table.md):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Stage 1 of two chained stages that woke together: error at the end of its 150 ns phase, read where stage 2 samples, after both calibrated | at most 0.1 | 0.0208 | % | ss_cold | 0.0032 | 0.0208 | met on the schematic |

## Commands

On a fresh machine with the kit and tools of this project's environment
(ngspice 45 with d_cosim, Icarus Verilog, the SKY130 kit under $PDK_ROOT, and
`signoff`):

    make sim     # the wake-up run at tt: pd release, bias start, calibration
                 # through d_cosim, the 0.5 V step; prints its figures
    make test    # what CI runs (.ci/run): the pinned Python packages
                 # (pip: pytest, numpy, matplotlib), build, pytest, the whole
                 # sign-off, and the list of what is not met yet
                 # (signoff/pending)

Records made outside CI, each writing a page in doc/ that names its run:

    make model-params  # the model's fit at tt, ss_cold and ff_hot (the
                    # bench modelfit), committed in model/params: run it
                    # after a change to what the fit reads, which pytest
                    # reports (tests/test_model_params.py)

    make mst        # the OTA's MST Rz at gs_ota's Cc (tools/mst.py, class
                    # AB, on the mstop bench's operating point) against the
                    # trim span and make sweep's fastest code, at the three
                    # corners and the four crossings: doc/mst.md
    make crossings  # each block's bench, the wake, the loop and the model
                    # at the crossings (crossings/crossings.toml; the
                    # model's fit there first), each wake code against its
                    # window: doc/crossings.md
    make mismatch   # 30 fixed-seed samples of wake and loop at tt and
                    # ss_cold (SAMPLES=, MCORNERS= to change): doc/mismatch.md
    make mismatch NOISE=1  # the same samples as noisy wakes: the circuit's
                    # noise injected as seeded sources sized from .noise
                    # (benches/wakenoise.py), the loop's margin at the code
                    # each chose: doc/mismatch_noise.md
    make decision   # the decision's noise budget (benches/decbudget.py) at
                    # the three corners and the crossings: doc/decision.md
    make calstats   # the model's calibration with the comparator's offset
                    # per die and the decision's noise per decision: 1000
                    # wakes of 30 dies at the corners and crossings, where
                    # they land against each window: doc/calstats.md (the
                    # crossings' model runs are make crossings': run it first)
    make sweep      # the 0.5 V step at each fixed trim code 0-15 and the
                    # ota bench's phase margin per code, at the three
                    # corners and the crossings, each corner's window of
                    # codes, and the chain sweep (benches/chainsweep.py:
                    # stage 1 at each code with stage 2 running; hours a
                    # corner): doc/sweep.md
    make datasheet  # make sweep, the wake at tt with its waveform, and the
                    # psrr, noise and slew benches at the three corners; the
                    # datasheet's plots (tools/plots.py): doc/ds_*.png
    make layout     # gs_ota and gs_rztrim drawn (Magic): build/gds/
    make layout-png # their pictures, doc/layout_gs_*.png
    make flow       # gs_cal through the kit's OpenROAD flow (flow/run.sh):
                    # build/flow, and its GDS as build/gds/gs_cal.gds
    make flow-png   # its picture, doc/layout_gs_cal.png

`signoff` is the project's sign-off tool, and the project needs it: `signoff
run signoff/stage.toml` runs every bench at the three corners (tt; ss, 1.7 V,
-40 C; ff, 1.9 V, 85 C) and the fixed-seed mismatch samples, and holds each
figure to the locked limits (`signoff/stage.limits.toml`). Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that fails is listed in `signoff/pending`, each with its reason and best
figure; CI prints that list.

## Interface notes

- pd must be high while the supply ramps (the codec's power-on reset holds
  it); pd high at any moment resets gs_cal, and the next wake recalibrates
  from scratch.
- The phases (phi1, phi1e, phi2, phi2e) must be held low while pd is high.
  With them running, the stage's switch drivers keep switching, and the
  stage draws more than the 2 uA of the power-down row.
- The clock generator supplies phi2e beside phi1e: phi2 ending about 12 ns
  early (phi1e: phi1 ending about 5 ns early). The hold capacitor samples on
  phi2e's fall, before the phi2 switches open, and the comparator decides
  in the 12 ns before phi2 falls, where gs_cal reads it.
- Calibration takes 10 + 18 periods after pd falls (a 10-period wait for
  the bias, then 3, 5, 5 and 5 counted decisions for bits 3 to 0, one
  period each); the first sample follows; vin may carry signal
  throughout (the sampling capacitors never see it while cal = 1), and the
  stage loads its driver the same as in operation (a 1 pF dummy samples vin
  in place of Cs).

More: `doc/datasheet.md` (pins, operating conditions, every row's
figures extracted and on the schematic, offset, PSRR, noise, slew, area,
plots; each figure names its run), `doc/layout.md` (the drawn cells, their
DRC, LVS and extracted figures), `doc/design-notes.md` (each design failure met: cause and fix),
`doc/review.md` (the plan's review findings R1-R8 and the first cut's
F1-F7, G1-G5, and what shows each handled), `doc/design_review.rst` (the
second review's cases), `doc/sweep.md`, `doc/mst.md`, `doc/crossings.md`,
`doc/mismatch.md` (the records above), `doc/logic.md` (gs_cal: the
OpenROAD flow's figures, the reset test, the self-checking bench around the
model, the logic fault).
