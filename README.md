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
(its parameters fitted from block decks at each corner by the model bench,
`benches/model.py`, which also runs the model's own calibration and steps
the transistor stage at the model's code: rows model_agreement, cal_vs_best
and model_settle); benches: `benches/`; the OTA's Rz and Cc: `tools/mst.py`.

## Results

From CI (`.ci/run`) on a clean clone of 596d850 (later commits change
docs, signoff/pending and one shared check in tools/noisesrc.py): pytest
245 passed; SIGNOFF PASS for signoff/rztrim.toml and signoff/ota.toml; of
`signoff run signoff/stage.toml`, the figures below are its benches' own
(the wake, loop, ota, bias, pd and model benches at the three corners and
the 8 mismatch samples at tt, all met but the stretch row cal_vs_best),
read from its run folders while its chained-wake bench and its fault runs
were still going: that run's verdict line and wall time were not seen
before this page was written (it had run 65 minutes, on a machine shared
for its first quarter hour with other simulations), and the table of rows
below is still the earlier run's (e6a7fc1). Every simulation runs at reltol 1e-5: at ngspice's default the
decision's t - h wandered by ~0.4 mV, several codes of its signal
(doc/design-notes.md 91). The calibration logic's rows come from its own
benches: the self-checking bench around the stage model, with a noisy
comparator among its cases, and the reset test (doc/logic.md), and gs_cal
through the kit's OpenROAD flow. gs_ota and gs_rztrim are simulated from
their extracted netlists (capacitance only), the other blocks from their
schematics with estimated wire loads; the status column's words are
signoff's. Each decision of the search now takes t and h from one phase,
the comparator (gs_comp) has an auto-zeroed preamplifier, and gs_cal counts
3, 5, 5 and 5 decisions for bits 3 to 0 (doc/decision.md). At tt the
wake-up run chose code 12 and settled the 0.5 V step to 0.0148 % at the end
of the phase, within 0.1 % after 26.7 ns (31.1 ns at ss_cold, code 14; 23.1
ns at ff_hot, code 12); it was back 11.24 us after pd fell (11.25 us at
ss_cold), drawing 306 uA; the output offset was +1.00 mV (+1.37 / -3.54 mV
at ss_cold / ff_hot). The windows of good codes from `make sweep` (doc/
sweep.md, doc/sweep_crossings.md): 10-15 / 11-15 / 9-14 at tt / ss_cold /
ff_hot; every noiseless landing at the three corners and the four
crossings lies in its window (design note 91; x_ff_rchi on its bottom
code). In the 8 fixed-seed mismatch samples at tt (noiseless) the search
landed on codes 8, 6, 15, 15, 13, 0, 5, 15 (the comparator's residual offset is
~5 codes of the signal) and settled in 26.5-38.2 ns (row
settle_fast_mismatch, 40 ns). With the circuit's noise the search does not
yet land in its window in 90 % of wakes: the model's calibration with the
comparator's residual offset (0.268 mV sigma) and the decision's noise
(0.81 mV rms at tt, ~15 codes of its signal) lands there in 56 % of wakes at
tt and 53 % at ff_hot (doc/calstats.md; signoff/pending calstats-window).

The real-number model (model bench, same CI run; its figures are the
model's, its parameters fitted at each corner from block decks with gs_ota
and gs_rztrim extracted, its decision from the stage's own t - h per code
read through the wake's sequence): its noiseless search lands on 12 / 15 /
12 at tt / ss_cold / ff_hot where the transistor wake lands on 12 / 14 / 12
(row model_landing: 0 / 1 / 0 codes, at most 1); its settling time agrees
with the transistor stage's within 3.3 / 1.4 / 3.9 % at its code; the
90th percentile of its noisy calibrations (400 wakes) settles 37.7 / 41.3 /
35.5 % slower than the best code (cal_vs_best, stretch, missed).

The drawn cells alone (`signoff run signoff/ota.toml`, `signoff/rztrim.toml`,
same CI run): DRC zero and LVS match for both, and the planted layout fault
caught; gs_ota 3381 um^2, its DC gain least 66.88 dB (ff_hot), 73.54 dB at
tt, 76.23 dB at ss_cold (ota_dc bench, extracted); gs_rztrim 8522 um^2, its
Rz step ratio at most 1.019 over the three corners; both SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Settling error at the end of the 150 ns amplification phase, 0.5 V output step, after calibration (OTA and trim bank extracted once drawn) | at most 0.1 | 0.0164 | % | ss_cold | 0.0034 | 0.0164 | met on the schematic |
| Loop phase margin at the stage's feedback factor, at the code that calibration chose | at least 62, at most 78 | 77.108 | deg | ss_cold | 74.667 | 77.108 | met on the schematic |
| Open-loop DC gain of the OTA at the stage's operating point (extracted once drawn) | at least 66 | 66.803 | dB | ff_hot | 66.803 | 76.233 | met on the schematic |
| Power-down release through bias start-up and calibration to the first sample settled to 0.1%, whole stage | at most 20 | 8.444 | us | ss_cold | 8.4363 | 8.444 | met on the schematic |
| Active supply current of the whole stage, averaged over whole sample periods after calibration | at most 600 | 305.66 | uA | tt | 305.66 | 305.66 | met on the schematic |
| Power-down supply current of the whole stage, taken from a transient | at most 2 | 0.040574 | uA | ff_hot | 0.040574 | 0.040574 | met on the schematic |
| Settling time to 0.1% from the real-number model against the transistors, same code and step | at most 10 | 2.6161 | % | ff_hot | 0.14067 | 2.6161 | met on the schematic |
| Settling time to 0.1% of the 0.5 V step after calibration, at every corner | at most 100 | 29.006 | ns | ss_cold | 21.341 | 29.006 | met on the schematic (stretch) |
| How much longer the calibrated code takes to settle to 0.1% than the best of all 16 codes, from the model | at most 15 | 35.469 | % | ff_hot | 0 | 35.469 | missed on the schematic (stretch) |
| Gain-of-two error at the typical corner: two samples at 2.5 MS/s, each read at the end of its 150 ns phase, after calibration | at most 0.5 | 0.03368 | % | tt | 0.03368 | 0.03368 | met on the schematic |
| Gain-of-two error from two samples at 2.5 MS/s, each read at the end of its 150 ns phase, after calibration | at most 0.5 | 0.1126 | % | ff_hot | 0.021347 | 0.1126 | met on the schematic |
| Least loop phase margin over all 16 trim codes, in every feedback configuration that the stage uses | at least 45 | 48.338 | deg | ff_hot | 48.338 | 53.555 | met on the schematic |
| Bias start-up: power-down release to bias current within 1% of its final value | at most 5 | 2.9281 | us | ss_cold | 1.7215 | 2.9281 | met on the schematic |
| Settling error after calibration, with mismatch, fixed seeds | at most 0.1 | 0.019 | % | tt sample 3 | 0.01 | 0.019 | met on the schematic |
| Loop phase margin at the calibrated code, with mismatch, fixed seeds | at least 62, at most 78 | 76.547 | deg | tt sample 6 | 72.635 | 76.547 | met on the schematic |
| Failed checks of the self-checking bench of the calibration logic around the stage model | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs of the calibration logic still unknown after reset | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the calibration logic through the kit's OpenROAD flow | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack of the calibration logic at the slow corner, 5% derate | at least 0 | 0.6004 | ns | tt | 0.6004 | 0.6004 | met |
| Worst setup or hold slack of the calibration logic at the fast corner, 5% derate | at least 0 | 0.154 | ns | tt | 0.154 | 0.154 | met |
| The model's settling time to 0.1 % of the 0.5 V step at its own calibrated code, parameters fitted at the corner (model) | at most 40 | 29.445 | ns | ff_hot | 27.836 | 29.445 | met on the schematic |
| Stage 1 of two chained stages that woke together: error at the end of its 150 ns phase, read where stage 2 samples, after both calibrated | at most 0.1 | 0.02 | % | ff_hot | 0.0194 | 0.02 | met on the schematic |
| Settling time to 0.1 % of the 0.5 V step after calibration, at every corner (the project's own: the calibrated damping, not a tail, sets it) | at most 40 | 29.006 | ns | ss_cold | 21.341 | 29.006 | met on the schematic |

## Commands

On a fresh machine with the kit and tools of this project's environment
(ngspice 45 with d_cosim, Icarus Verilog, the SKY130 kit under $PDK_ROOT, and
`signoff`):

    make sim     # the wake-up run at tt: pd release, bias start, calibration
                 # through d_cosim, the 0.5 V step; prints its figures
    make test    # what CI runs (.ci/run): build, pytest, the whole sign-off,
                 # and the list of what is not met yet (signoff/pending)

Records made outside CI, each writing a page in doc/ that names its run:

    make mst        # the OTA's MST Rz and Cc (tools/mst.py on the mstop
                    # bench's operating point) against the trim span, at the
                    # three corners and the four crossings: doc/mst.md
    make crossings  # each block's bench, the wake and the loop at the
                    # crossings (crossings/crossings.toml): doc/crossings.md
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
                    # they land against each window: doc/calstats.md
    make sweep      # the 0.5 V step at each fixed trim code 0-15 and the
                    # ota bench's phase margin per code, at the three
                    # corners and the crossings, each corner's window of
                    # codes: doc/sweep.md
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
