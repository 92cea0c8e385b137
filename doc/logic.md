# gs_cal: the flow, the reset test and the self-checking bench

rtl/gs_cal.sv, the calibration sequencer (README, "Interface notes"), judged
by four locked rows at tt: logic_route, logic_slack_slow, logic_slack_fast
(bench flow) and logic_reset, logic_bench (bench logic). Both benches are
command benches with no corners (signoff/stage.toml says why).

## Through the kit's OpenROAD flow (flow/, benches/flow.py)

`flow/run.sh WORK` runs OpenROAD-flow-scripts ($FLOW_HOME, platform
sky130hd, flow/config.mk) from synthesis (yosys's read_slang) through
floorplan, placement, clock tree, routing and the final GDS, then the
platform's KLayout DRC deck on that GDS, then flow/sta.tcl: the routed
database with its OpenRCX parasitics, timed at each corner alone. The flow's
`make lvs` is not run (it fails as installed; the logic has no LVS row).

- Corners: CORNERS = slow fast; slow sky130_fd_sc_hd__ss_100C_1v60, fast
  sky130_fd_sc_hd__ff_n40C_1v95, each just outside the stage's 1.7-1.9 V,
  -40 to 85 C. The flow repairs both (hold with 0.1 ns to spare).
- Derate: 5 %, set_timing_derate -late 1.05 and -early 0.95 in
  flow/constraint.sdc, which flow/sta.tcl reads too.
- Clock: phi2 runs at 2.5 MHz (400 ns, high 150 ns) and every register
  takes its falling edge. The logic is timed at twice that rate: period
  200 ns, phi2 high 75 ns, the outputs due 12.5 ns after phi2 falls (half
  the 25 ns gap before phi1, where cal picks the sampling switches). The
  comparator's decision is not scaled: gs_comp is fired by phi2 AND NOT
  phi2e, ~2 ns after phi2e falls (12 ns before phi2 does). For the comp
  bench's inputs (t - h 5 mV from the threshold) it decides within 6.45 ns
  of its trigger at the slowest crossing (comp bench, t_dec_cm_ns at
  x_ss_hot), so dec is steady 5.5 ns before phi2 falls for inputs of that
  size (input delay 69.5 ns of the 75 ns phase). A decision near the
  search's landing, where t - h is a fraction of a code's signal, comes
  later (at ss_cold after 6.5 ns, still before phi2 falls), so the 69.5 ns
  input delay is the comp bench's case and not a bound. gs_cal forms
  both outcomes of each decision (count and keep) from its registers, and
  dec only selects between them. Setup uncertainty 0.5 ns, hold 0.05 ns (jitter; the
  tree's skew is in the propagated clock). The outputs' hold allows 4 ns:
  the stage last uses their old values at phi2e's fall, 5 ns before phi2's.
- pd is not timed (a false path): it has no phase relation to phi2. Its
  release needs none: at the first falling edge after it, only cnt[0] and
  cal leave their reset values, and either one taking the next edge instead
  lengthens the 10-period wait by one period at most.
- Floorplan: a 60 x 60 um die (two of the platform's met4 straps cross the
  core).

`signoff sim signoff/stage.toml flow` at ffa1077 (gs_cal with counted
decisions; one core; the flow in the bench's own folder):

| figure | value |
|---|---|
| violations (detailed routing 0, KLayout DRC 0, antenna 0) | 0 |
| slack_slow_ns: worst of setup 1.532 ns and hold 0.747 ns | 0.747 |
| slack_fast_ns: worst of setup 4.131 ns and hold 0.204 ns | 0.204 |
| the flow's wall time (flow_s) | 114.9 s |
| design area after routing (6_report.log) | 1510 um^2, 63 % of the core |
| cells (6_report.log), fill and tap cells left out | 146: 24 registers, 84 multi-input, 16 inverters, 14 repair buffers, 3 clock buffers, 5 clock inverters |

The worst setup path at both corners is dec to a code register (dec steady
5.5 ns before phi2 falls, the comp bench's case); the worst hold path at both is ready to itself. The gs_cal of one decision a bit (13-period wait), at
6ac20c4 with dec steady at 65 ns: slack_slow_ns 0.600, slack_fast_ns 0.154,
995 um^2.

![gs_cal routed](layout_gs_cal.png)

doc/layout_gs_cal.png: `make flow` then `make flow-png` at 6ac20c4 (the
gs_cal of one decision a bit; the flow's 6_final.gds, 60 x 60 um; wells,
diffusion, poly, li, metals and vias). Not redrawn for the counting gs_cal.

benches/flow.py reads the route log's last "Number of violations", the
items of the KLayout report database, the route log's last antenna check
and flow/sta.tcl's "worst slack max/min" lines; a report missing, cut or
unconstrained (INF) fails the bench (tests/test_flow.py).

## The reset test (benches/logic_reset_tb.sv)

gs_cal alone in Icarus, phi2 at 2.5 MHz, pd high from time 0 (the power-on
rule), then 60 pd pulses at random moments of a fixed seed (the wait,
mid-search and after ready; widths 3-700 ns), the last followed by a whole
calibration. dec is a random bit in each compare period and x outside them
(the RTL must not read it there). Every output is checked for x or z at both
edges of phi2, 1 ns after each, and 1 ns after pd rises; while pd is high
every output must hold its reset value. benches/logic.py runs it twice: on
the RTL, and on a gate netlist of gs_cal that yosys maps in the bench's own
run to sky130_fd_sc_hd (typical Liberty, no lpflow cells), simulated with the
kit's cell models and unit delays (checks 5 ns after each edge; dec a random
bit outside the compare periods, since gates pass an x on a deselected input).

The reset values are checked from 1 ns (RTL) or 5 ns (netlist) after pd
rises on, while it stays high (design note 70).

`signoff sim signoff/stage.toml logic` at ffa1077 (gs_cal with counted
decisions, NB = 10, 3 5 5 5): unknown_outputs = 0 and no reset error, 4229 checks in each run,
10 calibrations reaching ready in each.

## The self-checking bench (benches/logic_tb.sv)

gs_cal around the stage's real-number model, rtl/gs_stage_model.sv (its
fixed interface; the runs below used the model as committed at 7cd848d,
copied into the tree, where this branch does not commit it; the model as
committed at 5851374 gave the same figures). One compile for each
parameter file tests/cases/logic_params_*.txt, each with its own seed.

- 16 models at fixed codes 0-15 give the fastest code of the 0.5 V step
  (settling to 0.1 % within the 150 ns phase, against a 2 us phase's final
  value), then each code's decision in one compare period (t at the strobe,
  h at phi2e's fall, the same phase).
- gs_cal and one more model, vin a live tone: a whole calibration, eight pd
  pulses (every other one inside the search, the rest anywhere from the wait
  to after ready), a last whole calibration.
- Checks: gs_cal's outputs against a reference of the search written in the
  bench, every period (NB wait periods; ND_i compare periods for bit i at
  its trial code; the bit kept when 2 x ones >= ND_i over the decisions
  gs_cal was given, a tie kept; then ready, no later than NB + ND3 + ND2 +
  ND1 + ND0 periods after pd fell); every output at reset while pd is high;
  each whole calibration's code equal to the search over the models'
  decisions, counted as gs_cal counts, within one code of the fastest, and
  the same both times; the bias starting when the parameter file says; at
  least four pulses mid-search. gs_cal runs with its own defaults, so the
  reference checks them too.
- A noisy comparator, built in the bench around the model (the model stays
  noiseless): the model's decision reaches gs_cal inverted in 20 % of the
  periods, drawn at each rise of phi2 from a fixed seed, so decisions
  alternate within a bit. Two runs on spread_mid: gs_cal's counts (3 5 5 5),
  and even counts (4 4 4 4, given to gs_cal and the reference), where ties
  occur. Each must show at least one bit whose count decided against its
  last decision, the even counts at least one tie, or it tested nothing; the
  period-by-period reference then shows that the count decides. The code
  there is shown, not judged against the fastest.

The parameter files (tools/logic_params.py writes them and checks each on
the two-pole responses: one-sided decisions at the strobe, the search's code
within one of the fastest): damping linear in the code, the same at the
model's three step heights; slew 160 / 140 V/us; gain 1.9966; offset 0.7 mV.

| file | damping, code 0-15 | fn, MHz | t_stb_ns | t_bias_us | fastest | calibrated |
|---|---|---|---|---|---|---|
| spread_mid | 0.72-1.17 | 20 | 65.21 | 1.5 | 7 | 7, 7 |
| spread_narrow | 0.80-1.10 | 22-19 | 55.92 | 1.5 | 6 | 6, 6 |
| spread_top | 0.675-0.96 | 18-21 | 56.87 | 1.5 | 13 | 13, 13 |
| spread_bottom | 0.89-1.40 | 20-17 | 63.52 | 1.5 | 1 | 1, 1 |
| top_code | 0.80-0.915 | 20 | 75.33 | 1.5 | 15 | 15, 15 |
| damped_all | 1.00-2.00 | 20 | 75.0 | 1.5 | 0 | 0, 0 |
| decision_error (vos -0.05 mV) | 0.72-1.17 | 20 | 65.21 | 1.5 | 7 | 7, 7 |
| bias_edge | 0.675-0.96 | 18-21 | 56.87 | 3.5 | 13 | 13, 13 |
| bias_late | 0.675-0.96 | 18-21 | 56.87 | 6.3 | 13 | 3, 3 (predicted) |

| noisy run (spread_mid) | counts | decisions flipped | bits decided against their last decision | ties | fastest | calibrated |
|---|---|---|---|---|---|---|
| noisy (seed 101) | 3 5 5 5 | 18 | 2 | 0 | 7 | 7, 7 |
| ties (seed 102) | 4 4 4 4 | 14 | 4 | 2 | 7 | 7, 7 |

`signoff sim signoff/stage.toml logic` at ffa1077: failures = 0, unknown_outputs
= 0 (rows logic_bench and logic_reset met); the figures of both tables are
that run's. Its nine parameter files and two noisy runs take ~6 min of one
core (Icarus, the 17 models evaluated every 0.05 ns).

**A late bias (design review R8).** With the bias starting 6.3 us after pd
falls, beyond the 10-period wait (3.6-4.0 us to the first compare period),
gs_cal does not notice: every compare period whose decision comes before
bias_ok reads t = h (the model holds out at vref) and so undershoot; bit 3's
three decisions all do and clear it, bit 2's five straddle the bias and its
count decides on the decisions before and after; bits 1 and 0 are decided
normally. gs_cal still sets ready after 10 + 18 periods and holds code 3
(0011) until the next pd, ten codes below the fastest (13): underdamped. The
bench checks exactly that (each compare period's decision from the bias's
timing and the models' decisions, counted; each period decided before the
bias read undershoot; the code held) rather than the fastest code. gs_bias
starts within 2.93 us at ss_cold and 3.31 us at the slow hot crossing,
inside the wait; gs_cal has no bias-ready input.

## The logic fault (tests/faults/cal_decision_inverted.patch)

gs_cal reads the comparator's count with the wrong sense (`if (keep)` for
`if (!keep)`): a bit whose decisions count overshoot is cleared.
signoff/stage.toml names it with fails = "spec:logic_bench". Run of
benches/logic.py on a scratch copy of ffa1077 with the patch applied (the same model): failures = 2947, every run failing
(186-332 failures each: the calibrated code 15 where the fastest is 7, 6, 1
or 0, 0 where it is 13 or 15, 15 with the late bias, where 3 was predicted,
and 15 in both noisy runs; every period's outputs off the reference from the
first decided bit on), unknown_outputs = 0 (the reset test does not read
decisions, so it does not catch this slip). The signoff fault run itself
was not made here.
