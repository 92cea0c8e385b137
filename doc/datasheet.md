# grus-settle: datasheet (first text)

A switched-capacitor gain-of-two stage for SKY130 (sky130A, 1.8 V devices),
for the filter banks of a duty-cycled telecom codec. In its 150 ns
amplification phase at 2.5 MS/s it settles a 0.5 V output step to 0.1 %.
After every wake-up it is back at that figure within 20 us: while it wakes,
it trims the nulling resistor of its two-stage Miller OTA against its own
step response. This is minimum-settling-time compensation, after H. C. Yang,
"Design Considerations for Fast-Settling Operational Amplifiers", 1989. A
binary search in synthesisable SystemVerilog (rtl/gs_cal.sv) sets the
resistor.

What the figures here come from:
- **extracted**: the stage with gs_ota and gs_rztrim simulated from their
  drawn and extracted netlists (capacitance only), and the other blocks from
  their schematics with estimated wire loads. This is what signoff/stage.toml
  simulates. Every figure in this page is of this kind.
- **schematic**: every block from its schematic (`--schematic`). No such run
  was made for this page.
- **model**: the real-number model. It is not built yet (signoff/pending:
  model).

The page's own runs come from `make datasheet` at commit 7980b52 (the
circuit as committed; tools/plots.py names the run under each plot):
- `make sweep`: the sweep and ota benches at tt, ss_cold and ff_hot, one
  ngspice process at a time (SWEEP_JOBS=1);
- the wakewave bench at tt;
- the psrr, noise and slew benches at the three corners.

The sign-off's own corners are:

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

Phases, at 50 % of each edge within a 400 ns period (the benches' clock, with
1 ns edges through 100 ohm):
- phi1: 0-200 ns;
- phi1e: 0-195 ns;
- phi2: 225-375 ns;
- phi2e: 225-370 ns.

The phases do not overlap, with 25 ns between phi1 and phi2.

The benches read out over 0.35-1.1 V: the wake bench's two gain levels, and
the 0.6-1.1 V over which the DC gain row holds. The slew bench's falling step
ends at 0.1 V.

pd rule:
- pd must be high while the supply ramps. The codec's power-on reset holds
  it there.
- pd high at any moment resets gs_cal (code 1000b, cal low). The next wake
  recalibrates from scratch.
- After pd falls, gs_cal waits 13 periods for the bias and the OTA. It then
  runs 4 hold and compare pairs (8 periods) and sets ready. The wake bench's
  schedule has ready at 9.175 us after t = 0, with pd falling at 1.01 us.
- vin may carry signal all through the wake.

## Figures against the specification

Every row of signoff/stage.limits.toml (locked) and signoff/stage.toml (the
project's own rows). Each cell gives least / typical (tt) / greatest over
tt, ss_cold and ff_hot. A row that holds at one corner only gives that corner
alone. "from CI, to be filled" marks what the runs named here did not make:
CI's `signoff run signoff/stage.toml` table fills it.

| row | what | figure | limit | unit | extracted: least / tt / greatest | schematic | model | run |
|---|---|---|---|---|---|---|---|---|
| settle_error | Settling error at the end of the 150 ns phase, 0.5 V step, after calibration | wake.err_pct | at most 0.1 | % | 0.0068 (ff_hot) / 0.0142 / 0.0142 (tt) | from CI, to be filled | - | wakewave tt, ss_cold, ff_hot |
| phase_margin | Loop phase margin at the stage's feedback factor, at the calibrated code | loop.pm_deg | 62 to 78 | deg | 74.94 (ff_hot) / 75.86 / 77.21 (ss_cold) | from CI, to be filled | - | loop, bias, pd at the three corners |
| dc_gain | Open-loop DC gain of the OTA at the stage's operating point | ota.gain_db | at least 66 | dB | 66.80 (ff_hot) / 73.54 / 76.23 (ss_cold) | from CI, to be filled | - | make sweep's ota |
| wake_time | pd release through bias start-up and calibration to the first sample settled to 0.1 % | wake.t_wake_us | at most 20 | us | 8.437 (ff_hot) / 8.441 / 8.445 (ss_cold) | from CI, to be filled | - | wakewave tt, ss_cold, ff_hot |
| active_current | Active supply current of the whole stage, after calibration (tt alone) | wake.i_active_ua | at most 600 | uA | 305.7 (tt) | from CI, to be filled | - | wakewave tt |
| pd_current | Power-down supply current of the whole stage, from a transient (ff_hot alone) | pd.i_pd_ua | at most 2 | uA | 0.0406 (ff_hot) | from CI, to be filled | - | loop, bias, pd at the three corners |
| model_agreement | Settling time to 0.1 %: the model against the transistors, same code and step | model.agree_pct | at most 10 | % | - | - | not built (signoff/pending: model) | - |
| settle_100ns (stretch) | Settling time to 0.1 % of the 0.5 V step after calibration | wake.t_settle_ns | at most 100 | ns | 21.88 (ff_hot) / 26.44 / 30.28 (ss_cold) | from CI, to be filled | - | wakewave tt, ss_cold, ff_hot |
| cal_vs_best (stretch) | How much longer the calibrated code settles than the best of all 16 codes, from the model | model.cal_over_best_pct | at most 15 | % | - | - | not built (signoff/pending: model) | - |
| function_tt | Gain-of-two error, two samples at 2.5 MS/s, after calibration (tt alone) | wake.gain_err_pct | at most 0.5 | % | 0.0343 (tt) | from CI, to be filled | - | wakewave tt |
| function | Gain-of-two error, two samples at 2.5 MS/s, after calibration | wake.gain_err_pct | at most 0.5 | % | 0.0211 (ss_cold) / 0.0343 / 0.1081 (ff_hot) | from CI, to be filled | - | wakewave tt, ss_cold, ff_hot |
| stability | Least loop phase margin over all 16 codes, phi2 and phi1 loops | ota.pm_min_deg | at least 45 | deg | 49.27 (ff_hot) / 51.53 / 54.99 (ss_cold) | from CI, to be filled | - | make sweep's ota |
| startup | Bias start-up: pd release to bias current within 1 % | bias.t_start_us | at most 5 | us | 1.787 (ff_hot) / 2.330 / 3.320 (ss_cold) | from CI, to be filled | - | loop, bias, pd at the three corners |
| settle_mismatch | Settling error after calibration, 8 fixed-seed mismatch samples | wake.err_pct | at most 0.1 | % | from CI, to be filled | from CI, to be filled | - | - |
| phase_margin_mismatch | Loop phase margin at the calibrated code, 8 mismatch samples | loop.pm_deg | 62 to 78 | deg | from CI, to be filled | from CI, to be filled | - | - |
| logic_bench | Failed checks of gs_cal's self-checking bench around the model | logic.failures | 0 |  | from CI, to be filled (not built yet: signoff/pending) | - | - | - |
| logic_reset | gs_cal outputs still unknown after reset (Icarus) | logic.unknown_outputs | 0 |  | from CI, to be filled (not built yet) | - | - | - |
| logic_route | Routing and DRC violations of gs_cal through the kit's OpenROAD flow | flow.violations | 0 |  | from CI, to be filled (not built yet) | - | - | - |
| logic_slack_slow | Worst setup or hold slack of gs_cal, slow corner, 5 % derate | flow.slack_slow_ns | at least 0 | ns | from CI, to be filled (not built yet) | - | - | - |
| logic_slack_fast | Worst setup or hold slack of gs_cal, fast corner, 5 % derate | flow.slack_fast_ns | at least 0 | ns | from CI, to be filled (not built yet) | - | - | - |
| chain_settle (project's) | Stage 1 of two chained stages that woke together: error at the end of its phase | wake2.err1_pct | at most 0.1 | % | from CI, to be filled | from CI, to be filled | - | - |
| settle_fast (project's) | Settling time to 0.1 % of the 0.5 V step after calibration, at every corner | wake.t_settle_ns | at most 40 | ns | 21.88 (ff_hot) / 26.44 / 30.28 (ss_cold) | from CI, to be filled | - | wakewave tt, ss_cold, ff_hot |

The runs named in the last column:
- **wakewave tt**: `signoff sim signoff/stage.toml wakewave --corner tt
  --samples 0`, in make datasheet. This is the wake bench's own deck
  (benches/wake.sp) with lines after its tran that write its waveform; the
  calibration chose code 6.
- **wakewave tt, ss_cold, ff_hot**: that run, with `signoff sim
  signoff/stage.toml wakewave --corner ss_cold,ff_hot --samples 0` on the
  circuit of 7980b52, outside make datasheet. The calibration
  chose codes 6 / 6 / 5 at tt / ss_cold / ff_hot.
- **make sweep's ota**: the ota bench at the three corners, in make sweep.
- **loop, bias, pd at the three corners**: `signoff sim signoff/stage.toml
  loop bias pd --corner tt,ss_cold,ff_hot --samples 0`, on the circuit of
  7980b52 (the commits after it change only docs and a docstring), outside
  make datasheet. The loop bench calibrates in its own run and chose code 6
  at all three corners. The pd bench reads 0.0005 / 0.0002 uA at tt /
  ss_cold (the row holds at ff_hot alone).

Of the least and greatest over the corners, the page's runs give those of
the ota, wake, loop, bias and pd benches. CI's table gives the mismatch rows,
the chained wake (wake2) and the schematic column. A model figure, and the logic's
bench and flow, are not built yet (signoff/pending). "Worst" in CI's table
is the least or the greatest of these, whichever the row's limit names.


## Further figures (no row; the datasheet's own benches)

Each figure is named by its bench, and all are of the **extracted** kind.
The psrr, noise and slew benches hold the trim code at 5, the sweep bench's
fastest code at all three corners; the wake's calibration lands at it or one
code above (code 6 in the wakewave run at tt). The offset is the wake's, at its
calibrated code (wakewave at the three corners, named above the table's
notes). Runs: make datasheet at 7980b52, the psrr, noise and slew benches
(`signoff sim signoff/stage.toml psrr noise slew --corner
tt,ss_cold,ff_hot --samples 0`; their figures in
build/datasheet.benches.log), the wakewave bench at tt, and make sweep. A
scratch run of psrr, noise and slew at ss_cold and ff_hot (build/dscheck),
made while make sweep ran, gave the same figures.

| figure | ss_cold | tt | ff_hot | unit | bench |
|---|---|---|---|---|---|
| output offset, out - (vref + 2 (vin - vref)), mean of the two gain levels | +1.33 | +1.03 | -3.36 | mV | wakewave, offset_mv |
| slew rate, rising 0.5 V step (0.6 -> 1.1 V), mean slope 20-80 % | 33.5 | 40.2 | 47.6 | V/us | slew, sr_rise_vus |
| slew rate, falling 0.5 V step (0.6 -> 0.1 V), mean slope 20-80 % | 35.2 | 41.6 | 49.8 | V/us | slew, sr_fall_vus |
| PSRR, vdd to out at 100 kHz, against the signal gain | 38.5 | 38.7 | 38.6 | dB | psrr, psrr_db |
| supply to out gain at 100 kHz | -32.6 | -32.8 | -32.6 | dB | psrr, g_vdd_db |
| OTA input-referred noise density at 1 MHz (estimate) | 37.2 | 43.2 | 48.5 | nV/rtHz | noise, ota_in_nv_rthz |
| phi2 network's output noise, 1 kHz - 1 GHz (estimate) | 382 | 500 | 680 | uV rms | noise, ota_out_uv |
| the same referred to the OTA's input (/ noise gain 3.0-3.1) | 127 | 165 | 221 | uV rms | noise, ota_in_uv |
| sampled kT/C at out, sqrt(kT (Cs + Cf)) / Cf (computed) | 130 | 158 | 185 | uV rms | noise, ktc_out_uv |
| both, rms sum, referred to the stage's input (/ Cs/Cf = 2) | 202 | 262 | 352 | uV rms | noise, total_in_uv |
| Cs, Cf at the corner (8 and 4 units of one measured Cu/4) | 1.140, 0.570 | 0.999, 0.499 | 0.867, 0.434 | pF | noise, cs_pf, cf_pf |
| fastest trim code of the 0.5 V step, and its t_settle | 5, 29.2 | 5, 25.5 | 5, 22.1 | -, ns | sweep, best_code, t_best_ns |
| OTA: phi2 loop crossover at code 8; current with its trim bank | 20.5; 198 | 22.7; 283 | 26.1; 404 | MHz; uA | ota, ugf_mhz, i_ota_ua |
| stage supply current at code 5, one short period (sweep) | 215 | 305 | 434 | uA | sweep, i_stage_ua |

What each figure is, and what it leaves out:
- **Offset**: the wake bench's offset_mv after calibration, read at the
  end of the 150 ns phases of the two gain levels.
- **Slew**: the whole stage in normal operation at code 5, with the next
  stage's 1 pF load. Out starts every phi2 from the reset level (~0.62 V),
  so the falling 0.5 V step ends at 0.1 V. The slope from 20 % to 80 % of
  the step is mostly the closed loop's linear response: a one-pole response
  at the phi2 loop's 22.7 MHz crossover gives 31 V/us. It is not the OTA's
  slewing limit (doc/design-notes.md 56).
- **PSRR**: the OTA and trim bank in the stage's phi2 network
  (benches/phi2_net.inc: Cs 1 pF to the reference through its closed phi2
  switches, Cf 0.5 pF, the next stage's 1 pF, the hold and track dummies),
  biased by gs_bias. Every supply of the network, the bias's included, moves
  at once. It is 20 log10 of the ratio of two ac transfers at 100 kHz:
  out / vsig, from Cs's bottom plates (the signal's path in phi2, about
  2), over out / vdd. It is a continuous-time figure of the phi2
  configuration. The phi1 reset stores the OTA's offset on Cf, and its
  effect on a supply tone (a sampled, correlated-double-sampling rejection)
  is not in it.
- **Noise**, estimates. ngspice has no periodic noise analysis, and its
  devices are silent in transient.
  - The OTA's part is .noise of the same phi2 network: the output density
    of the OTA, bias, trim bank and closed phi2 switches, integrated from
    1 kHz to 1 GHz, where the closed loop has cut it off. The same figure
    referred to the OTA's input divides by the noise gain (1/beta, 3.0 at
    1 kHz).
  - The sampled part is computed, not simulated: kT (Cs + Cf) of charge left
    on the summing node by the phi1 sampling and reset, read at out through
    Cf. Cs and Cf come from the unit capacitance that the bench measures at
    the corner (ac of one Cu/4), and T is the corner's temperature.
  - Left out: the phi1 reset samples the OTA's noise once more. Its stored
    sample cancels the noise slower than a period (1/f, which dominates
    below ~100 kHz in the integral) and adds its wideband part a second
    time. The next stage's own kT/C on its 1 pF is that stage's.
  - Where the output's variance lies, at tt / ss_cold / ff_hot: 11 / 14 / 8 %
    below 100 kHz, 41 / 48 / 30 % from 100 kHz to 10 MHz, 44 / 35 / 56 % from
    10 to 100 MHz, and 4-6 % above. The 0.1 % settling band is 0.5 mV, so the
    estimated rms noise at out (0.4-0.7 mV) is of the same order.


## Area of the drawn cells

From signoff's CELL.area_um2 (doc/layout.md, `signoff run signoff/ota.toml`
and `signoff run signoff/rztrim.toml`):

| cell | width x height | area |
|---|---|---|
| gs_ota (OTA with Cc and XCB) | 91.4 x 37.0 um | 3381 um^2 |
| gs_rztrim (trim bank, 15 res_high_po units, switches, gate resistors) | 109.3 x 40.7 um | 4445 um^2 |

Both are DRC-clean (the kit's KLayout deck and Magic's full rules) and match
their netlists in LVS. The rest of the stage is not drawn: the bias,
switches, strobe, comparator, the capacitor arrays (Cs 1 pF, Cf 0.5 pF, Ch
and Ct 0.25 pF and their dummies, the 1 pF input dummy) and gs_cal. The
stage's area is therefore not given.

## Plots

Each PNG is made by tools/plots.py (`make datasheet`, its last step). The
plots of this page come from the runs of make datasheet at 7980b52 named
above, drawn by tools/plots.py as committed with this page. Each plot names
its run in its bottom line. All are of the extracted kind.

![t_settle against code](ds_settle_code.png)

t_settle of the 0.5 V step against the fixed trim code, at tt, ss_cold and
ff_hot. This is the sweep bench with no calibration (make sweep; build/sweep
and doc/sweep.md). The fastest code is 5 at all three corners. One code
below it, the first peak leaves the 0.1 % band. The project's settle_fast row
(40 ns) is drawn dashed.

![phase margin against code](ds_pm_code.png)

Loop phase margin against the trim code, from the ota bench in make sweep,
by Tian's probe at the OTA's output. The phi2 (amplifying, beta ~0.33) loop
is drawn solid and the phi1 (reset, beta = 1) loop dotted. The dashed lines
are the rows' limits: 62 and 78 deg for the calibrated code's phi2 margin
(phase_margin), 45 deg for the least over all codes and loops (stability).

![wake-up at tt](ds_wake_tt.png)

A wake-up at tt: the wakewave bench (the wake bench's deck with its
waveform written in its run folder, build/datasheet/wake). out is at the
top. After the pd release at 1.01 us and the bias start, out steps 0.3 V
(0.6 to 0.9 V) in every phi2 until ready: that is the stage in its
calibration configuration, through the waiting periods and the 4 hold and
compare pairs. After ready come the 0.5 V step, its 2 us phase and the two
gain levels. The supply current is at the bottom, as its mean over each
400 ns period. Calibration chose code 6; t_wake 8.44 us, i_active 305.7 uA.

The drawn cells (`make layout-png`, doc/layout.md):

![gs_ota](layout_gs_ota.png)

![gs_rztrim](layout_gs_rztrim.png)
