# grus-settle: datasheet

A switched-capacitor gain-of-two stage for SKY130 (sky130A, 1.8 V devices),
for the filter banks of a duty-cycled telecom codec. In its 150 ns
amplification phase at 2.5 MS/s it settles a 0.5 V output step to 0.1 %,
and after every wake-up it is back at that figure within 20 us. While it
wakes it trims the nulling resistor of its two-stage Miller OTA against its
own step response: minimum-settling-time compensation, after H. C. Yang,
"Design Considerations for Fast-Settling Operational Amplifiers", 1989. A
binary search in synthesisable SystemVerilog (rtl/gs_cal.sv) sets the
resistor's 4-bit code (gs_rztrim: 16 codes, 0.43 to 1.31 kohm in steps of
~58 ohm at tt).

Deliverables: the stage's netlist (stage/gs_stage.spice, subcircuit
gs_stage), its leaf cells (cells/), the calibration logic (rtl/gs_cal.sv),
the drawn OTA and trim bank (layout/core.py, `make layout`), and the stage's
real-number model (rtl/gs_stage_model.sv).

## Where each figure comes from

Every figure on this page names its run and its netlist source:

- **extracted**: gs_ota and gs_rztrim simulated from their drawn and
  extracted netlists (capacitance only), the other blocks from their
  schematics with estimated wire loads: what signoff/stage.toml simulates.
  - **CI 692c545**: CI (`bash .ci/run`) on a clean clone of commit 692c545:
    `signoff run` of signoff/rztrim.toml, signoff/ota.toml and
    signoff/stage.toml (SIGNOFF PASS, PASS, OPEN), its tables
    build/signoff/stage/spec/table.md and values.csv, and
    build/signoff/ota and build/signoff/rztrim. The circuits of 692c545
    equal this page's: `git diff 692c545 HEAD -- cells stage layout rtl
    benches` changes only comments in cells/gs_rztrim.spice and the
    datasheet's own benches (benches/datasheet.py), which no row reads.
  - **make datasheet**: `make datasheet SWEEP_JOBS=2` at commit a8a6134
    (begun at 19a4087; see Plots), on the same circuits: make sweep (the sweep and ota benches at tt, ss_cold and
    ff_hot), the wakewave bench at tt, and the psrr, noise and slew benches
    at the three corners.
- **schematic**: every block from its schematic (`signoff sim ...
  --schematic`), on the same circuits (sch and sch-cells at commit 19a4087,
  sch-mm at a8a6134):
  - **sch**: `signoff sim signoff/stage.toml ota wake loop bias pd wake2
    --corner tt,ss_cold,ff_hot --schematic --samples 0 -j 2 --out
    build/datasheet/schematic` (log build/datasheet/schematic.log);
  - **sch-mm**: `signoff sim signoff/stage.toml wake loop --corner tt
    --schematic --samples 8 -j 2 --out build/datasheet/schematic_mm` (log
    build/datasheet/schematic_mm.log): the nominal run and the 8 fixed-seed
    mismatch samples of the rows that have samples;
  - **sch-cells**: `signoff sim signoff/ota.toml ota_dc --corner
    tt,ss_cold,ff_hot --schematic -j 1` and `signoff sim
    signoff/rztrim.toml rztrim --corner tt,ss_cold,ff_hot --schematic -j 1`
    (build/datasheet/schematic_ota_dc, build/datasheet/schematic_rztrim).

  Both stage runs went at two simulations at once (-j 2), beside make
  datasheet, to keep within four cores.
- **model**: the real-number model (rtl/gs_stage_model.sv) through the
  model bench, `MODEL_JOBS=2 signoff sim signoff/stage.toml model --corner
  tt,ss_cold,ff_hot --samples 0 -j 3` at commit 975ac9c: its parameters
  fitted at each corner from block decks with gs_ota and gs_rztrim
  extracted (the OTA and trim bank in the stage's phi2 network at every
  code, in normal operation and in the calibration configuration; the
  slow tail and the falling step at code 8; the strobe, the comparator and
  the whole stage's decision path; the bias), its settling at every code
  and its own calibration with rtl/gs_cal.sv, and the transistor stage's
  0.5 V step at the model's code. The model's column gives its own
  figures; model_agreement compares them with the extracted stage. CI on a
  clean clone of e6a7fc1 (SIGNOFF PASS) ran the same bench at the three
  corners and gave the same figures. Since design note 102 the fit is its
  own bench (modelfit), run by `make model-params`, whose parameters at
  the three corners are committed in model/params with a digest of the
  sources they were fitted from (pytest fails on a stale file); the model
  bench in CI reads them.

The corners (signoff/stage.limits.toml):

| corner | process | vdd | temperature | resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.7 V | -40 C | high |
| ff_hot | ff | 1.9 V | 85 C | low |

## Pins (stage/gs_stage.spice, subcircuit gs_stage)

| pin | dir | what |
|---|---|---|
| vin | in | signal input. It is sampled on Cs (1 pF) in phi1 and stays live through calibration, when a 1 pF dummy loads it in place of Cs |
| vref | in | the 0.6 V reference. It takes Cs's bottom plates in phi2 and the OTA's non-inverting input |
| out | out | out = vref + 2 (vin - vref), valid at the end of phi2. It drives the next stage's 1 pF sampling capacitor through that stage's switch |
| phi1 | in | sampling phase (200 ns) |
| phi1e | in | phi1 ending about 5 ns early. It opens the reset of Cf (x to out) before phi1 opens the sampling switches (bottom-plate sampling) |
| phi2 | in | amplification phase (150 ns) |
| phi2e | in | phi2 ending about 5 ns early. The hold capacitor samples on it |
| pd | in | power-down, active high. It must be high while the supply ramps |
| cal, hold, track, cmpen | in | calibration controls, logic levels from gs_cal |
| c3 c2 c1 c0 | in | the Rz trim code from gs_cal. A higher code means a higher Rz and more damping |
| dec | out | the comparator's decision to gs_cal (1 = overshoot) |
| vdd, vss | supply | 1.7-1.9 V; ground |

Every logic input passes through two gs_inv inside the stage. gs_cal
(rtl/gs_cal.sv) takes clk = phi2, pd and dec. It returns cal, hold, track,
cmpen, code[3:0] and ready, and is simulated in the wake-up run through
ngspice's d_cosim (Icarus).

## Operating conditions

| | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.7 | 1.8 | 1.9 | V |
| temperature | -40 | 27 | 85 | C |
| sample rate (period 400 ns) | | 2.5 | | MS/s |
| reference vref | | 0.6 | | V |
| output step, held to 0.1 % in 150 ns | | 0.5 | | V |
| load on out: the next stage's sampling capacitor through its switch | | 1 | | pF |

Phases, at 50 % of each edge within a 400 ns period (the benches' clock,
1 ns edges through 100 ohm): phi1 0-200 ns, phi1e 0-195 ns, phi2
225-375 ns, phi2e 225-363 ns. They do not overlap: 25 ns lie between phi1
and phi2. phi2e ends 12 ns before phi2: the hold capacitor holds out at its
fall, and the comparator decides in the 12 ns before phi2 falls.

The benches read out over 0.35-1.1 V: the wake bench's two gain levels, and
the 0.6-1.1 V over which the DC gain row holds. The slew bench's falling step
ends at 0.1 V.

pd and the wake:
- pd must be high while the supply ramps; the codec's power-on reset holds
  it there.
- pd high at any moment resets gs_cal (code 1000b, cal low); the next wake
  recalibrates from scratch.
- After pd falls, gs_cal waits 10 periods for the bias and the OTA, then
  runs 3, 5, 5 and 5 compare periods for bits 3 to 0 (one counted decision
  a period, t and h held in the same phase; a tie keeps the bit) and sets
  ready: in the wake bench pd falls at 1.01 us and ready rises at 11.975
  us; the first sample follows in the next period (doc/decision.md).
- vin may carry signal all through the wake.
- The phases (phi1, phi1e, phi2, phi2e) must be held low while pd is high.
  With them running, the stage's switch drivers keep switching, and the
  stage draws more than the 2 uA of the power-down row.

## Figures against the specification

### On the mended decision path (CI on a clean clone of 355783f)

The circuit of this page's deliverables: t and h held in one phase, gs_comp
with its auto-zeroed preamplifier and its RC firing delay, gs_cal counting
3, 5, 5, 5 decisions, the strobe at lr 162, every simulation at reltol 1e-5
(doc/decision.md, doc/design-notes.md 69-103). Extracted (gs_ota and
gs_rztrim), the rest schematic; figures from the benches at tt / ss_cold /
ff_hot of CI's run on a clean clone of 355783f (build/signoff/stage/spec
and build/signoff/chain/spec of that run; SIGNOFF PASS on every
configuration, 94 minutes); the model's figures from its parameters
committed in model/params (make model-params at 6482c4a):

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---:|---:|---:|
| settle_error | wake.err_pct, % | at most 0.1 | 0.0148 | 0.0164 | 0.0012 |
| settle_fast (project's), settle_100ns (stretch) | wake.t_settle_ns, ns | at most 40 / 100 | 26.69 | 31.06 | 23.64 |
| wake_time | wake.t_wake_us, us | at most 20 | 11.242 | 11.246 | 11.239 |
| active_current | wake.i_active_ua, uA (tt) | at most 600 | 305.9 | - | - |
| function, function_tt | wake.gain_err_pct, % | at most 0.5 | 0.0321 | 0.0223 | 0.1136 |
| the calibrated code | wake.code | - | 12 | 14 | 13 |
| output offset | wake.offset_mv, mV | - | +1.00 | +1.37 | -3.53 |
| phase_margin | loop.pm_deg, deg (the loop bench's own calibration: codes 12 / 14 / 13, the wake's) | 62 to 78 | 76.05 | 77.49 | 75.28 |
| dc_gain | ota.gain_db, dB | at least 66 | 73.54 | 76.23 | 66.80 |
| stability | ota.pm_min_deg, deg | at least 45 | 50.46 | 53.55 | 48.34 |
| startup | bias.t_start_us, us | at most 5 | 2.229 | 2.928 | 1.723 |
| pd_current | pd.i_pd_ua, uA (ff_hot; phases held low) | at most 2 | - | - | 0.0407 |
| model_agreement | model.agree_pct, % | at most 10 | 3.20 | 1.41 | 4.14 |
| model_landing (project's) | model.landing_off_codes (model / wake codes) | at most 1 | 0 (12 / 12) | 1 (15 / 14) | 1 (12 / 13) |
| model_settle (project's) | model.model_settle_ns, ns (model) | at most 40 | 27.58 | 32.13 | 24.01 |
| cal_vs_best (stretch) | model.cal_over_best_pct, % (model: the 90th percentile of 400 noisy calibrations) | at most 15 | 37.69 | 41.34 | 30.83 |
| settle_mismatch, settle_fast_mismatch | wake.err_pct, t_settle_ns over 8 fixed-seed samples at tt | 0.1 %, 40 ns | 0.0112-0.0174 %, 26.4-38.1 ns (codes 0-15) | - | - |
| phase_margin_mismatch | loop.pm_deg over the same 8 samples at tt | 62 to 78 | 72.5-77.0 | - | - |
| chain_settle (project's) | wake2.err1_pct, % (stage 1 of two chained stages; its code, its t_settle1): signoff/chain.toml | at most 0.1 | 0.0188 (12, 31.25 ns) | 0.0208 (13, 34.70 ns) | 0.0032 (11, 18.88 ns) |

The tables below are of the circuit before the decision path's mend (one
decision per bit, the StrongARM alone, lr 134, ngspice's default reltol):
kept for the figures this run did not reread (the schematic column, the
further figures, the plots), each with its own run.

### Before the decision path's mend

Every row of signoff/stage.limits.toml (locked) and signoff/stage.toml (the
project's own), and the one row each of signoff/ota.toml and
signoff/rztrim.toml (the drawn cells alone). Each cell gives least / tt /
greatest over tt, ss_cold and ff_hot, with the corner of each extreme; a
row that the specification holds at one corner gives that corner alone.
The mismatch rows give the least and greatest of their 8 fixed-seed samples
at tt.

| row | what | figure | limit | unit | extracted (CI 692c545): least / tt / greatest | schematic (sch, sch-mm; sch-cells for the last two rows): least / tt / greatest | model |
|---|---|---|---|---|---|---|---|
| settle_error | Settling error at the end of the 150 ns amplification phase, 0.5 V output step, after calibration (OTA and trim bank extracted once drawn) | wake.err_pct | at most 0.1 | % | 0.0034 (ff_hot) / 0.0144 / 0.0164 (ss_cold) | 0.0052 (tt) / 0.0052 / 0.0076 (ss_cold) | - |
| phase_margin | Loop phase margin at the stage's feedback factor, at the code that calibration chose | loop.pm_deg | 62 to 78 | deg | 74.67 (ff_hot) / 75.71 / 77.11 (ss_cold) | 75.13 (ff_hot) / 76.23 / 77.51 (ss_cold) | - |
| dc_gain | Open-loop DC gain of the OTA at the stage's operating point (extracted once drawn) | ota.gain_db | at least 66 | dB | 66.80 (ff_hot) / 73.54 / 76.23 (ss_cold) | 67.19 (ff_hot) / 73.97 / 76.57 (ss_cold) | - |
| wake_time | Power-down release through bias start-up and calibration to the first sample settled to 0.1%, whole stage | wake.t_wake_us | at most 20 | us | 8.436 (ff_hot) / 8.441 / 8.444 (ss_cold) | 8.436 (ff_hot) / 8.441 / 8.444 (ss_cold) | - |
| active_current | Active supply current of the whole stage, averaged over whole sample periods after calibration | wake.i_active_ua | at most 600 | uA | 305.7 (tt alone) | 295.7 (tt alone) | - |
| pd_current | Power-down supply current of the whole stage, taken from a transient | pd.i_pd_ua | at most 2 | uA | 0.0406 (ff_hot alone; phases held low) | 0.0406 (ff_hot alone; phases held low) | - |
| model_agreement | Settling time to 0.1% from the real-number model against the transistors, same code and step | model.agree_pct | at most 10 | % | 0.141 (ss_cold) / 1.125 / 2.616 (ff_hot): against the transistors with gs_ota and gs_rztrim extracted (model bench at 975ac9c) | not run (the model bench compares with the extracted stage) | the model's t_settle 27.84 / 28.93 / 29.45 ns at tt / ss_cold / ff_hot (codes 13 / 11 / 5) |
| settle_100ns (stretch) | Settling time to 0.1% of the 0.5 V step after calibration, at every corner | wake.t_settle_ns | at most 100 | ns | 21.34 (ff_hot) / 26.03 / 29.01 (ss_cold) | 20.88 (ff_hot) / 25.58 / 28.95 (ss_cold) | 27.84 (tt) / 27.84 / 29.45 (ff_hot): the model's t_settle at its own calibrated code (model bench at 975ac9c; 28.93 at ss_cold) |
| cal_vs_best (stretch) | How much longer the calibrated code takes to settle to 0.1% than the best of all 16 codes, from the model | model.cal_over_best_pct | at most 15 | % | - (a figure of the model alone; its parameters come from the extracted cells) | - | 0 (ss_cold) / 7.34 / 35.47 (ff_hot); missed: 35.47 (model bench at 975ac9c: the model's codes 13 / 11 / 5 against its fastest 10 / 11 / 9) |
| function_tt | Gain-of-two error at the typical corner: two samples at 2.5 MS/s, each read at the end of its 150 ns phase, after calibration | wake.gain_err_pct | at most 0.5 | % | 0.0337 (tt alone) | 0.0432 (tt alone) | - |
| function | Gain-of-two error from two samples at 2.5 MS/s, each read at the end of its 150 ns phase, after calibration | wake.gain_err_pct | at most 0.5 | % | 0.0213 (ss_cold) / 0.0337 / 0.1126 (ff_hot) | 0.0107 (ss_cold) / 0.0432 / 0.1186 (ff_hot) | - |
| stability | Least loop phase margin over all 16 trim codes, in every feedback configuration that the stage uses | ota.pm_min_deg | at least 45 | deg | 48.34 (ff_hot) / 50.46 / 53.55 (ss_cold) | 49.06 (ff_hot) / 51.48 / 54.58 (ss_cold) | - |
| startup | Bias start-up: power-down release to bias current within 1% of its final value | bias.t_start_us | at most 5 | us | 1.787 (ff_hot) / 2.325 / 3.336 (ss_cold) with the bench's earlier trapezoidal integration; 1.722 (ff_hot) / 2.230 / 2.928 (ss_cold) with gear (CI e6a7fc1) | 1.647 (ff_hot) / 2.073 / 5.809 (ss_cold) with the bench's earlier trapezoidal integration; 2.783 at ss_cold with gear (the bench as mended, 41c61c5; see the note) | - |
| settle_mismatch | Settling error after calibration, with mismatch, fixed seeds | wake.err_pct | at most 0.1 | % | 0.0100 (s2) .. 0.0190 (s3), 8 samples | 0.0016 (s8) .. 0.0086 (s3), 8 samples | - |
| phase_margin_mismatch | Loop phase margin at the calibrated code, with mismatch, fixed seeds | loop.pm_deg | 62 to 78 | deg | 72.64 (s8) .. 76.55 (s6), 8 samples | 72.34 (s3) .. 77.33 (s8), 8 samples | - |
| chain_settle (project's) | Stage 1 of two chained stages that woke together: error at the end of its 150 ns phase, read where stage 2 samples, after both calibrated | wake2.err1_pct | at most 0.1 | % | 0.0194 (tt) / 0.0194 / 0.0200 (ff_hot) | 0.0094 (tt) / 0.0094 / 0.0196 (ff_hot) | - |
| settle_fast (project's) | Settling time to 0.1 % of the 0.5 V step after calibration, at every corner (the project's own: the calibrated damping, not a tail, sets it) | wake.t_settle_ns | at most 40 | ns | 21.34 (ff_hot) / 26.03 / 29.01 (ss_cold) | 20.88 (ff_hot) / 25.58 / 28.95 (ss_cold) | 27.84 (tt) / 27.84 / 29.45 (ff_hot): the model's t_settle at its own calibrated code (model bench at 975ac9c; 28.93 at ss_cold) |
| model_settle (project's) | The model's settling time to 0.1 % of the 0.5 V step at its own calibrated code, parameters fitted at the corner | model.model_settle_ns | at most 40 | ns | - | - | 27.84 (tt) / 27.84 / 29.45 (ff_hot); 28.93 at ss_cold (model bench at 975ac9c) |
| dc_gain (signoff/ota.toml) | Open-loop DC gain of gs_ota alone, least over out 0.6 .. 1.1 V | ota_dc.gain_db | at least 66 | dB | 66.88 (ff_hot) / 73.54 / 76.23 (ss_cold) | 67.20 (ff_hot) / 73.97 / 76.58 (ss_cold) | - |
| rz_step_ratio (signoff/rztrim.toml) | Largest over least of the 15 code-to-code steps of Rz, gs_rztrim alone | rztrim.rz_step_ratio | at most 1.1 | | 1.003 (ff_hot) / 1.006 / 1.019 (ss_cold) | 1.003 (ff_hot) / 1.006 / 1.019 (ss_cold) | - |

The calibration logic's rows are of no analog netlist: gs_cal in Icarus
(its self-checking bench around the real-number model, and the reset test)
and through the kit's OpenROAD flow; figures from CI 692c545:

| row | what | figure | limit | value |
|---|---|---|---|---|
| logic_bench | Failed checks of the self-checking bench of gs_cal around the stage model | logic.failures | 0 | 0 |
| logic_reset | gs_cal outputs still unknown after reset (Icarus) | logic.unknown_outputs | 0 | 0 |
| logic_route | Routing and DRC violations of gs_cal through the kit's OpenROAD flow | flow.violations | 0 | 0 |
| logic_slack_slow | Worst setup or hold slack of gs_cal, slow corner, 5 % derate | flow.slack_slow_ns | at least 0 | 0.600 ns |
| logic_slack_fast | Worst setup or hold slack of gs_cal, fast corner, 5 % derate | flow.slack_fast_ns | at least 0 | 0.154 ns |

What the table's words mean:
- least / tt / greatest: over the three corners, with the corner of each
  extreme in brackets; "(tt alone)" and "(ff_hot alone)" mark a row that
  the specification holds at that corner only. The sch run also simulated
  those rows' other corners; their figures are in the notes below.
- sN: fixed-seed mismatch sample N at tt (signoff's seeds, the same in
  both runs).
- "missed": a figure outside the row's limit. It is marked where it
  occurs, and one note below says what it is.

Notes on the rows:
- **startup, schematic, ss_cold: 5.809 us, over the row's 5 us, in the
  sch run; 2.783 us once the bench integrates with gear** (`signoff sim
  signoff/stage.toml bias --corner ss_cold --schematic` at 41c61c5, which
  also gives 2.928 us extracted; doc/design-notes.md 67). The 5.809 us was
  the only figure on this page outside its limit; the extracted netlist
  reads 3.336 us at the same corner (CI 692c545). The bias bench
  (benches/bias.sp) takes the start as the last instant after pd's release
  at which the OTA's supply current lies outside 1 % of its final value.
  Its deck, as the sch run wrote it, was rerun in plain ngspice at
  ss_cold on the schematic cells (build/scratch, outside signoff), with
  more nodes saved. From ~5 us on, every saved node of the released copy
  was constant to five digits: vbn 0.7994 V, vbp 0.4032 V, gs_bias's
  start-up node 0.0146 V, n1 0.7447 V, x and out 0.5999 V.
  Its supply currents still drifted: the OTA's sat 0.9-1.1 % below its
  final value, and gs_bias's own 11 % below. Both jumped to their final
  values at the instant the bench's other copy ended its supply ramp. That
  happened at 10 us, and at 15 us when the ramp was moved to end at 15 us.
  The two copies share only ground, so the drift comes from the
  simulation, not the circuit. The same deck reads 3.21 us with a 0.5 ns
  largest step in place of 2 ns, and 2.78 us with gear integration in
  place of the trapezoidal default. With gear the schematic decks at tt and
  ff_hot read 2.03 and 1.62 us (2.07 and 1.65 us in sch), and CI's
  extracted deck at ss_cold reads 2.93 us (3.336 us in CI). Those are
  scratch runs, not figures of the row. CI's extracted deck, rerun the same way, reads its 3.336 us on
  the same kind of drift, there inside the band (-0.62 % at 10 us). So the row's figure at ss_cold
  measures the integration of the supply current, not the bias's start.
  The bench now integrates with gear (benches/bias.sp, 41c61c5); CI's
  extracted figures for the row come from that bench from then on.
- **Calibrated codes.** The wake's calibration chose codes 11 / 11 / 9 at
  tt / ss_cold / ff_hot on the extracted netlists (CI 692c545) and
  12 / 12 / 11 on the schematic (sch). The loop bench calibrates in its own
  run, and chose 11 / 12 / 10 (extracted) and 12 / 13 / 12 (schematic). Two
  runs of one netlist land up to one code apart: the comparator's decision
  limits the search to about one code. make sweep's fastest codes are
  10 / 11 / 9 (extracted; doc/sweep.md).
- **Mismatch.** Over the 8 samples at tt the wake's calibration chose codes
  10, 6, 15, 11, 1, 15, 0, 0 (s1-s8, extracted, CI 692c545) and 8, 15, 0,
  15, 0, 8, 8, 12 (schematic, sch-mm). Four of the eight samples in each
  run end at an end of the trim span (code 0 or 15), and both mismatch
  rows still hold. The settling time t_settle at tt with mismatch reached
  41.6 ns (s7, code 0, extracted) and 40.1 ns (s3, code 0, schematic),
  against 26.0 / 25.6 ns nominal. The project's settle_fast row (40 ns) is
  judged at the three corners without mismatch, so no row reads these
  samples' t_settle. doc/mismatch.md has 30 samples at tt and ss_cold
  (make mismatch, extracted), in which the code spreads the same way.
- **active_current** at the other corners: 215.6 / 434.9 uA at ss_cold /
  ff_hot extracted (CI 692c545, wake bench), 207.3 / 422.1 uA on the
  schematic (sch). The specification sets the row at tt.
- **pd_current** at tt / ss_cold on the schematic (sch), phases held low:
  0.0005 / 0.0002 uA. CI runs the pd bench at ff_hot alone.
- **function_tt and function** are the same figure: function_tt holds it
  at tt alone.
- **The drawn cells' own rows** (signoff/ota.toml, signoff/rztrim.toml):
  each cell on its own bench, with no other cell in it. benches/ota_dc.sp
  biases gs_ota through a transistor copy of gs_bias's core and closes
  n1-cz with 1 kohm. benches/rztrim.sp gives each of the 16 codes its own
  gs_rztrim, with 1 uA drawn through it at n1's level. The schematic column
  of these rows is sch-cells.
- Every figure in the "extracted" column is CI 692c545's, from its
  values.csv. That file's "netlist" column reads "schematic" for the
  stage's rows, because the stage holds schematic blocks beside the two
  drawn ones. The stage's benches ran on the extracted gs_ota and gs_rztrim
  (signoff's notes name only gs_tgate, gs_inv, gs_bias, gs_strobe and
  gs_comp as simulated without a layout).

### Recovery from an overload (the overload bench, row overload_recovery)

The first normal sample (vin = vref + 0.25 V, out at the end of its 150 ns
phase) after a sample with vin = vdd (out into the high rail) and after one
with vin = 0 (the low rail), against a reference copy of the stage that
samples the normal level throughout, in % of 0.5 V (benches/overload.py;
the corner's wake code 12 / 14 / 13 held; gs_ota and gs_rztrim extracted,
the rest schematic). Run: `signoff sim signoff/stage.toml overload` at each
corner on dc763fb, with g7's reset in phi1e (gs_g7rst, doc/design-notes.md
110-114); the row before it from the same bench at tt on 3f67b7c's circuit.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---:|---:|---:|
| overload_recovery: overload.overload_err_pct, % | at most 0.1 | 0.0040 | 0.0122 | 0.0004 |
| after the high overload, signed, % | | -0.0040 | -0.0122 | -0.0004 |
| after the low overload, signed, % | | +0.0026 | +0.0086 | +0.0004 |
| the second normal sample after each, % | | 0 / 0 | 0 / 0 | 0 / 0 |
| the stage's supply current in these runs (overload.i_stage_ua), uA | | 334.6 | 236.6 | 475.2 |
| before the reset (3f67b7c's circuit): after the high / low overload, % | | -0.308 / +0.298 | - | - |

## Further figures (no row)

Each figure names its bench, run and netlist. The psrr, noise, slew and
steps benches hold the trim code that the wake's calibration chose at each
corner on the extracted netlists (benches/datasheet.py, CODES): 12 / 14 /
13 at tt / ss_cold / ff_hot since CI's run on a clean clone of 355783f
(the noise and steps figures, run **ds-bf21efb**: `signoff sim
signoff/stage.toml noise --corner C --samples 0` and `signoff sim
signoff/stage.toml steps --corner C --samples 0` at each corner alone, on
commit bf21efb, gs_ota and gs_rztrim extracted, the rest schematic); the
psrr and slew figures are make datasheet's, at the earlier codes 11 / 11 /
9.

| figure | ss_cold | tt | ff_hot | unit | bench.figure; run; netlist |
|---|---|---|---|---|---|
| trim code that the wake's calibration chose | 11 | 11 | 9 | - | wake.code; CI 692c545; extracted |
| the same | 12 | 12 | 11 | - | wake.code; sch; schematic |
| output offset, out - (vref + 2 (vin - vref)), mean of the two gain levels | +1.37 | +1.05 | -3.41 | mV | wake.offset_mv; CI 692c545; extracted |
| the same | +1.42 | +1.10 | -3.34 | mV | wake.offset_mv; sch; schematic |
| output offset with mismatch, 8 samples at tt: least .. greatest | | -2.66 .. +8.99 | | mV | wake.offset_mv; CI 692c545; extracted |
| the same | | -7.15 .. +3.86 | | mV | wake.offset_mv; sch-mm; schematic |
| slew rate, rising 0.5 V step (0.6 -> 1.1 V), mean slope 20-80 % | 33.5 | 40.1 | 47.5 | V/us | slew.sr_rise_vus; make datasheet; extracted |
| slew rate, falling 0.5 V step (0.6 -> 0.1 V), mean slope 20-80 % | 35.2 | 41.4 | 49.6 | V/us | slew.sr_fall_vus; make datasheet; extracted |
| PSRR, vdd to out at 100 kHz, against the signal gain | 38.5 | 38.7 | 38.5 | dB | psrr.psrr_db; make datasheet; extracted |
| supply to out gain at 100 kHz | -32.6 | -32.8 | -32.5 | dB | psrr.g_vdd_db; make datasheet; extracted |
| OTA input-referred noise density at 1 MHz (estimate, .noise) | 37.3 | 43.2 | 48.5 | nV/rtHz | noise.ota_in_nv_rthz; ds-bf21efb; extracted |
| phi2 network's output noise, 1 kHz - 1 GHz (estimate, .noise) | 380 | 499 | 680 | uV rms | noise.ota_out_uv; ds-bf21efb; extracted |
| the same referred to the OTA's input (/ noise gain 3.01 / 3.03 / 3.08) | 126 | 165 | 221 | uV rms | noise.ota_in_uv; ds-bf21efb; extracted |
| the sample that each phi1 reset stores, read at out (estimate, .noise of the reset network, 1 kHz - 10 GHz) | 573 | 740 | 919 | uV rms | noise.ota1_out_uv; ds-bf21efb; extracted |
| sampled kT/C at out, sqrt(kT (Cs + Cf)) / Cf (computed, not simulated) | 130 | 158 | 185 | uV rms | noise.ktc_out_uv; ds-bf21efb |
| per-sample output noise: the three above in rms sum (estimate) | 700 | 906 | 1158 | uV rms | noise.sample_out_uv; ds-bf21efb; extracted |
| the same referred to the stage's input (/ Cs/Cf = 2) | 350 | 453 | 579 | uV rms | noise.sample_in_uv; ds-bf21efb; extracted |
| SNR of a full-scale sample: a sine of 0.5 V amplitude at out (0.354 V rms) over the per-sample noise | 54.1 | 51.8 | 49.7 | dB | noise.snr_db; ds-bf21efb; extracted |
| the phi2 network's noise and kT/C alone, rms sum, referred to the stage's input (the earlier figure, without the stored sample) | 201 | 262 | 353 | uV rms | noise.total_in_uv; ds-bf21efb; extracted |
| reset and sampling switches' on-resistance at 0.6 V (gs_tgate 12/16 and 10/20) | 114, 138 | 103, 122 | 94, 110 | ohm | noise.ron_rst_ohm, ron_sig_ohm; ds-bf21efb |
| Cs, Cf at the corner (8 and 4 units of the measured Cu/4) | 1.140, 0.570 | 0.999, 0.499 | 0.867, 0.434 | pF | noise.cs_pf, cf_pf; ds-bf21efb |
| fastest fixed code of the 0.5 V step, and its t_settle | 11, 29.0 | 10, 25.3 | 9, 21.5 | -, ns | sweep.best_code, t_best_ns; make datasheet (make sweep); extracted |
| slowest code (0) over fastest, t_settle | 1.57 | 1.57 | 1.55 | - | sweep.slow_over_fast; make datasheet (make sweep); extracted |
| stage supply current at the fastest code, one short period | 215 | 305 | 434 | uA | sweep.i_stage_ua; make datasheet (make sweep); extracted |
| OTA: phi2 loop crossover at code 8; the OTA's current with its trim bank | 20.3; 198 | 22.4; 283 | 25.8; 404 | MHz; uA | ota.ugf_mhz, i_ota_ua; make datasheet (make sweep); extracted |
| the same | 20.9; 190 | 23.4; 274 | 27.3; 392 | MHz; uA | ota.ugf_mhz, i_ota_ua; sch; schematic |
| stage loop crossover at the loop bench's calibrated code | 20.8 | 23.0 | 26.4 | MHz | loop.fc_mhz; CI 692c545; extracted |
| bias reference current Iref (each branch of gs_bias) | 7.43 | 10.09 | 13.99 | uA | bias.iref_ua; CI 692c545 and sch (equal) |
| gs_rztrim: Rz at code 0 / code 15 | 615 / 1455 | 433 / 1310 | 356 / 1154 | ohm | rztrim.rz0_ohm, rz15_ohm; CI 692c545 (signoff/rztrim.toml); extracted |

What each figure is, and what it leaves out:
- **Offset**: the wake bench's offset_mv after calibration, read at the
  end of the 150 ns phases of the two gain levels.
- **Slew**: the whole stage in normal operation at the corner's code, with
  the next stage's 1 pF load. Out starts every phi2 from the reset level
  (~0.6 V), so the falling 0.5 V step ends at 0.1 V. The slope from 20 % to
  80 % of the step is mostly the closed loop's linear response, not the
  OTA's slewing limit: a one-pole response at the phi2 loop's 22.4 MHz
  crossover (tt) would rise from 20 % to 80 % of 0.5 V at 0.3 V /
  (1.39 tau) = 30.5 V/us (doc/design-notes.md 56 gives the argument on
  the earlier bank).
- **PSRR**: the OTA and trim bank in the stage's phi2 network
  (benches/phi2_net.inc), biased by gs_bias. Every supply of the network
  moves at once, the bias's included. The figure is 20 log10 of the ratio
  of two ac transfers at 100 kHz: out / vsig, from Cs's bottom plates (the
  signal's path in phi2, about 2), over out / vdd. It is a continuous-time
  figure of the phi2 configuration. The phi1 reset stores the OTA's offset
  on Cf, and the effect of that on a supply tone (a sampled,
  correlated-double-sampling rejection) is not in it.
- **Noise**: estimates. ngspice has no periodic noise analysis, and its
  devices are silent in transient. The per-sample output noise is what the
  next stage (the next integrator of a filter bank) reads in each sample:
  three terms, each computed apart and taken as independent, in rms sum.
  - The phi2 network's part is .noise of the OTA and trim bank in the
    stage's phi2 network (benches/phi2_net.inc): the output density of the
    OTA, bias, trim bank and closed phi2 switches, integrated from 1 kHz to
    1 GHz. The closed loop has cut it off by 1 GHz. Referred to the OTA's
    input, it is divided by the noise gain (1/beta, out / inp at 1 kHz).
  - The phi1 reset's stored sample is .noise of the reset network
    (benches/phi1_net.inc, benches/noise1.cir): the OTA and trim bank in
    unity gain through the reset switch, Cs's bottom plates on vin, Cf
    shorted, the phi1 load on out. When phi1e opens, the island of x with
    Cs's and Cf's top plates and the OTA's input floats and keeps its
    charge, and in phi2 the loop reads that charge at out through Cf. The
    bench takes the density of the current onto the island through the
    reset switch, divides it by 2 pi f (the island's charge density) and
    by Cf, and integrates it from 1 kHz to 10 GHz (the phi1 loop crosses
    near 90 MHz; 95 % of the figure's variance lies between 1 MHz and 1 GHz
    at tt).
    The closed switches there are noiseless resistors of the on-resistance
    that the same deck measures on the real switches at the corner: their
    own noise is the next term.
  - The sampled kT/C is computed, not simulated: the kT (Cs + Cf) of
    charge that the phi1 sampling and reset leave on the summing node,
    read at out through Cf. Cs and Cf come from the unit capacitance that
    the bench measures at the corner (ac of one Cu/4), and T is the
    corner's temperature.
  - The sum errs high by the OTA's slow noise: its 1/f part is common to
    the stored sample and the phi2 sample of the same period and cancels
    between them (correlated double sampling), and the sum counts it in
    both (the band 1 kHz - 100 kHz gives 116 uV of the stored sample's 740
    uV at tt). The next stage's own kT/C on its 1 pF belongs to that stage.
  - SNR: a full-scale sample is taken as a sine of 0.5 V amplitude at out
    about the reset level (out 0.1-1.1 V; 0.354 V rms), over the
    per-sample output noise.
  - The 0.1 % settling band is 0.5 mV, so the estimated per-sample noise at
    out (0.70-1.16 mV rms) is larger than the band: one sample's settling
    error is read through noise of that size.
- **Crossover and OTA current**: the ota bench's ugf_mhz is the phi2 loop's
  crossover at code 8, found by Tian's probe at the OTA's output. i_ota_ua
  is the OTA's supply current with its trim bank.

### Settling at the calibrated code: steps of both signs and three heights

The steps bench (benches/steps.py; run ds-bf21efb, gs_ota and gs_rztrim
extracted, the rest schematic) holds the code that the wake calibrates to
at each corner (12 / 14 / 13 at tt / ss_cold / ff_hot) and gives the sweep
bench's deck (the wake bench's phases, sources and 1 pF next-stage load,
normal operation, no calibration) one step a run: out steps from its reset
level (~0.6 V) by 2 (vin - vref) in each phi2. t_settle: phi2's rise to the
last exit from +-0.1 % of the step's own height about the final value (the
end of a 2 us phase); in brackets, the same to +-0.5 mV (0.1 % of 0.5 V)
for every step; "> 150" where out is outside the band at the phase's end,
with its error there in % of the step. The step's height is read from the
reset level (out 5 ns before phi1e opens): phi2's edges kick out ~30 mV up
before it moves.

| step at out | tt (code 12) | ss_cold (code 14) | ff_hot (code 13) |
|---|---|---|---|
| +0.5 V (0.6 -> 1.1 V; the calibration's step) | 26.72 ns (26.72) | 31.02 ns (31.02) | 23.68 ns (23.66) |
| -0.5 V (0.6 -> 0.1 V) | > 150 ns: 0.131 % at the phase's end | 69.50 ns (69.41) | > 150 ns: 0.150 % at the phase's end |
| +0.25 V | 27.60 ns (25.97) | 33.56 ns (31.42) | 23.83 ns (22.23) |
| -0.25 V | 32.84 ns (30.36) | 39.21 ns (35.97) | 28.43 ns (26.28) |
| +0.1 V | 27.18 ns (22.54) | 34.23 ns (27.58) | 23.40 ns (18.61) |
| -0.1 V | 31.84 ns (26.66) | 38.70 ns (31.41) | 26.26 ns (22.49) |

- The +0.5 V step at the calibrated code agrees with the wake bench's
  t_settle in CI's run on a clean clone of 355783f (26.69 / 31.06 / 23.64
  ns): the wake's step at the code it calibrated to, here held without
  calibration.
- Falling steps settle later than rising ones of the same height at every
  corner: by 4.6-5.7 ns at 0.25 V and 2.9-4.7 ns at 0.1 V. The falling
  0.5 V step, which ends at 0.1 V, does not settle to 0.1 % inside the
  150 ns phase at tt and ff_hot: its error at the phase's end is 0.65 and
  0.74 mV (0.131 and 0.150 % of the step), in a slow tail: at out = 0.1 V
  XM6 leaves saturation, n1 has to rise ~27 mV (against ~4 mV down for the
  rising step), XCB carries that onto g7, and g7 relaxes through XRF over
  ~0.16 us (doc/design-notes.md 121). The 0.5 V step that the
  specification's figure and the calibration take is the rising one.
- Smaller steps do not settle faster to their own 0.1 % at the code that
  the 0.5 V step calibrates: the band shrinks with the step, and the
  code's damping is set for the large step (doc/design-notes.md 36).

![steps at tt](ds_steps_tt.png)

The six steps at tt (tools/plot_steps.py from the same run's waveforms):
|out - final value| in % of each step's height, rising steps solid and
falling ones dashed, the 0.1 % band dotted. The falling 0.5 V step's tail
stays above the band through the phase; the blip near 137 ns comes at
phi2e's fall.

## Area of the drawn cells

From signoff's CELL.area_um2 (CI 692c545, `signoff run signoff/ota.toml`
and `signoff run signoff/rztrim.toml`); the outlines from layout/png.py on
build/gds as `make layout` draws them (doc/layout.md):

| cell | width x height | area |
|---|---|---|
| gs_ota (OTA with Cc and XCB) | 91.4 x 37.0 um | 3381 um^2 |
| gs_rztrim (trim bank: 15 units of two res_high_po_5p73 strips, bypass switches, gate resistors, dummies) | 205.0 x 41.6 um | 8522 um^2 |

Both are DRC-clean (the kit's KLayout deck and Magic's full rules) and match
their netlists in LVS, in the same CI run. The rest of the stage is not
drawn: the bias, switches, strobe, comparator, the capacitor arrays (Cs
1 pF, Cf 0.5 pF, Ch and Ct 0.25 pF and their dummies, the 1 pF input dummy)
and gs_cal. The stage's area is therefore not given.

## Plots

tools/plots.py draws the three curves as the last step of make datasheet.
Each plot names its run on its bottom line: make datasheet at commit
a8a6134, with gs_ota and gs_rztrim extracted and the rest schematic. The
run began at 19a4087; a8a6134 changes only doc/layout.md and a layout
picture. All three are of the extracted kind.

![t_settle against code](ds_settle_code.png)

t_settle of the 0.5 V step against the fixed trim code, at tt, ss_cold and
ff_hot: the sweep bench with no calibration (make sweep; build/sweep and
doc/sweep.md). The fastest codes are 10 / 11 / 9. One code below the
fastest, the first peak leaves the 0.1 % band and t_settle jumps by
7-10 ns; above it t_settle grows by ~0.7 ns a code. The project's
settle_fast row (40 ns) is drawn dashed.

![phase margin against code](ds_pm_code.png)

Loop phase margin against the trim code, from the ota bench in make sweep,
by Tian's probe at the OTA's output. The phi2 (amplifying, beta ~0.33) loop
is drawn solid and the phi1 (reset, beta = 1) loop dotted. The dashed lines
are the rows' limits: 62 and 78 deg for the calibrated code's phi2 margin
(phase_margin), and 45 deg for the least over all codes and loops
(stability).

![wake-up at tt](ds_wake_tt.png)

A wake-up at tt: the wakewave bench, which is the wake bench's deck with
its waveform written in its run folder (build/datasheet/wake). out is at
the top. After pd falls at 1.01 us and the bias starts, out steps 0.3 V
(0.6 to 0.9 V) in every phi2 until ready: that is the stage in its
calibration configuration, through the waiting periods and the 4 hold and
compare pairs. After ready come the 0.5 V step, its 2 us phase and the two
gain levels. The supply current is at the bottom, as its mean over each
400 ns period. The calibration chose code 11: t_wake 8.44 us, i_active
305.7 uA, err 0.0144 %, t_settle 26.0 ns. These equal CI 692c545's wake
bench at tt.

The drawn cells (`make layout-png`, from build/gds as `make layout` draws
it; doc/layout.md):

![gs_ota](layout_gs_ota.png)

![gs_rztrim](layout_gs_rztrim.png)
