# Review findings R1-R8: what shows each handled

One line for each finding of the plan's design review (R1-R8), naming the
bench, run or test that shows it handled and its result, or "open" with the
reason. All figures are schematic simulations (nothing is drawn yet). "The
run" is the whole `signoff run signoff/stage.toml` of the circuits as
committed in a0721a1 (SIGNOFF OPEN; its table is the README's); "signoff sim"
is `signoff sim signoff/stage.toml BENCH --corner C --samples 0` on the same
circuits.

| # | handled by | shown by, and result |
|---|---|---|
| R1 | tools/mst.py takes f a0 and f gm1, with f and the phi2 load from the operating point | tests/test_mst.py: the two-pole case of known answer at f = 0.3 (PM 73.8 deg at the MST point) and at f = 1 differ, swapped stages differ, garbled and missing operating points exit non-zero (pytest, passed). The ota bench's phi2 loop at the mid code (pm_phi2_c8): 73.0 / 75.2 / 71.5 deg at tt / ss_cold / ff_hot (the run). |
| R2 | trim step ~6 % of the mid code (wider than 3 %: the PM moves ~0.5 deg a code); phi1e switch 12/16 um; the phi1 loop measured with the stage's own switches and gs_bias | ota bench, pm_min_deg over 16 codes and both loops: 51.8 / 54.0 / 48.6 deg at tt / ss_cold / ff_hot (the run; row: at least 45). The design target of 50 deg at beta = 1 is met at tt and ss_cold; at ff_hot code 0 gives 48.6. phi1e Ron: 103 / 115 / 94 ohm (tgate bench, signoff sim at the three corners; limit 200). Crossings: open (not run for the OTA). |
| R3 | out sampled onto Ct through a switch identical to the hold switch (both 1/2 um with matched dummies); the comparator compares the two held caps; a reset PMOS on the comparator's tail | comparator bench, error at t = h: within 0.004 mV (the bench's search resolution) at tt, ss_cold and ff_hot (signoff sim comp, with the stage's 1/2 um switches). The wake bench's code equals the loop bench's at tt (9 and 9), ss_cold (0 and 0) and ff_hot (9 and 9) (the run). Against the model's best code: open (the model is not built). |
| R4 | CsB's vin switch gated by phi1 and not cal, a phi1-and-cal switch to vref; while cal = 1 a 1 pF dummy samples vin in place of Cs | the wake bench runs calibration with vin a 0.2 V, 97.3 kHz tone (benches/wake_harness.inc): err_pct 0.0010 / 0.0028 / 0.0012 % at tt / ss_cold / ff_hot after calibration (the run; row: 0.1 %). |
| R5 | stb made on chip from phi2 by gs_strobe, an RC of res_high_po and MIM against a divider of its own drive | strobe bench: delay / RC = 0.8406 / 0.8441 / 0.8414 at tt / ss_cold / ff_hot (signoff sim strobe), within 0.3 %; at the passives-against-transistors crossings +4.8 % / -3.4 % (reported by gs_strobe's first-cut work, doc/design-notes.md 13, not rerun since). Codes and loop PM at the three corners: 9 at 75.1 deg, 0 at 72.5 deg, 9 at 73.4 deg (loop bench, the run). ss_cold sits on code 0, the span's end: the search there would go lower (doc/design-notes.md, 18). |
| R6 | the strobe (gs_strobe, lr = 134 um in the stage, ~27 ns at tt) set at the instant that puts the search on the 0.5 V step's fastest code or one above it, on the damped side (doc/design-notes.md 43, 44, 47); the model's decision carries the decision path's own error, measured on the whole stage (benches/model_decstage.cir; note 66) | CI of 256cd22: phase_margin 74.7-77.1 deg over the three corners at codes 11 / 12 / 10 (loop bench); phase_margin_mismatch 72.6-76.5 deg over 8 fixed-seed samples at tt (rows: 62-78); the wake's codes 11 / 11 / 9 against make sweep's fastest 10 / 11 / 9. cal_vs_best (model bench at 975ac9c): 7.3 / 0 / 35.5 % at tt / ss_cold / ff_hot, missed at ff_hot (stretch row 15 %; the model's codes 13 / 11 / 5 against its fastest 10 / 11 / 9): open, signoff/pending cal-vs-best |
| R7 | per-code damping and natural frequency fitted from first-peak height and time of transients of the OTA and trim bank in gs_core's phi2 network, each network with its own bias and vref (a shared vref had made the small step look far less damped: notes 59, 64), at three step heights (50 mV and 0.5 V in normal operation, the calibration step in the calibration configuration: note 66), with the slow tail after the phase fitted apart and added back (note 65), slew separately (rtl/gs_stage_model.sv, benches/model.py); both first peaks printed beside agree_pct | model bench at 975ac9c, the row model_agreement at every corner: agree_pct 1.1 / 0.14 / 2.6 % at tt / ss_cold / ff_hot (row 10 %), at the model's codes 13 / 11 / 5; first peaks model / transistors 0.041 / 0.038 %, 0.084 / 0.088 %, 0.224 / 0.235 % of 0.5 V. In CI's sign-off from the run that lands this (README) |
| R8 | NB = 13 periods (rtl/gs_cal.sv); pd high during the supply ramp is an interface rule (README); the bias starts after a ramp with pd low too, and a weak pull-up keeps its start-up armed | bias bench, both starts, on the stage's own bias load (F7), integrated with gear (note 67): at ss_cold 2.93 us from pd release and 1.12 us from the end of a supply ramp with pd low (signoff sim bias at 41c61c5, gs_ota and gs_rztrim extracted; row: 5 us); every corner, and the planted start-up fault caught, in CI's sign-off (README). The logic's reset test (RTL and a sky130_fd_sc_hd gate netlist, pd high from time 0 and at random moments): unknown_outputs 0; the logic bench with the bias 6.3 us after pd (beyond the wait) in the model: the trials before the bias clear their bits and gs_cal holds code 7 against a fastest 13, as the bench predicts; with the bias at 5.0 us it lands on 13 (signoff sim logic at 0345cfb, doc/logic.md). |

## The first cut's review: F2, F4, F5, F7, G5

| # | handled by | shown by, and result |
|---|---|---|
| F2 | the mstop bench (benches/mstop.py) and tools/mst.py give the OTA's MST Rz at every corner and crossing (`make mst`); the wake's code lies off both ends of the span | doc/mst.md (make mst at d1dd323, schematic): on the mended (class-AB) OTA the two-pole MST gives 2.6-4.4 kohm at its own Cc of 0.30-0.36 pF, outside the span (0.35-1.52 kohm) at every corner: open, signoff/pending mst-span (the model takes gm2 from XM6 alone and chooses its own Cc; the span is set for the 0.5 V step, doc/design-notes.md 36). The wake's codes 11 / 11 / 9 at tt / ss_cold / ff_hot (extracted, lr 134) are off both ends; at the crossings 6 / 10 / 15 / 0 (make crossings at 1cdc37f; signoff/pending crossing-settle). |
| F4 | mst.py's input comes from the mstop bench, a command bench of the project: gs_ota inside the stage (gs_core) in phi2, biased by gs_bias; f and cl measured from the stage's phi2 network in the same deck; it writes the operating point in tools/mst.py's device form into its run folder and runs tools/mst.py on it | `signoff sim signoff/stage.toml mstop --corner C --schematic` at every corner and crossing (make mst); tests/test_mstop.py (a known answer through tools/mst.py, a missing or garbled probe fails, a stopped bias fails) |
| F5 | the wake bench prints offset_mv and offset_abs_mv; the phi1e reset switch's charge, all of the offset, is taken back by a 5 um NMOS dummy on x | wake bench: +16.25 -> +0.78 mV at tt, +12.45 -> +1.21 at ss_cold, +16.37 -> -4.24 at ff_hot (signoff sim wake, schematic; doc/design-notes.md 29); with the mend and the drawn cells +1.05 / +1.36 / -3.25 mV at tt / ss_cold / ff_hot (signoff sim wake, gs_ota and gs_rztrim extracted, commit 9bba8d0); tests/test_bench_meas.py (known answer, both signs, no vref no figure) |
| F7 | benches/bias.sp loads gs_bias with gs_ota (now with its local vbp copy and g7 node) and gs_rztrim as the stage wires them (phi1 closure with the stage's switch sizes, code bits through gs_inv) and reads the start on the OTA's supply current | t_start_us 2.33 / 3.32 / 1.79 us at tt / ss_cold / ff_hot from pd release, 0.88 / 1.12 / 0.62 us after the supply ramp (signoff sim bias, gs_ota and gs_rztrim extracted, commit 9bba8d0; row 5 us); the planted start-up fault is caught in the whole sign-off (CI) |
| G5 | the mstop bench is run with --schematic by make mst, outside CI | make mst (doc/mst.md) |

## The first cut's review: F1, F3, F6, G1-G4

| # | handled by | shown by, and result |
|---|---|---|
| F1 | the mend in the product: XM7's gate on its own node g7, fed from a local copy of vbp (XM8, XN8) through a 60 kohm res_high_po and coupled to n1 by a 2 pF MIM (class AB: no bias tail, both devices drive the step), Cc 0.45 pF, a 60 uA tail, a trim bank with no fixed resistor whose units are two 1.8 um res_high_po_5p73 in parallel (~88 ohm; doc/design-notes.md 34-40, 46); the decision path made alike for hold and compare periods, Ch on out through phi1 and phi2e and 2/4 um hold and track switches (note 43); the strobe at lr 134 (notes 44, 47) | make sweep (doc/sweep.md, commit 256cd22, gs_ota and gs_rztrim extracted): fastest code 10 / 11 / 9 at tt / ss_cold / ff_hot, 25.3 / 29.0 / 21.5 ns, slowest / fastest 1.57 / 1.57 / 1.55, phi2-loop PM there 74.5 / 75.7 / 73.5 deg; wake (extracted, lr 134, scratch copies of the wake decks of 6080469 with only lr changed; CI's figures in README): calibrated codes 11 / 11 / 9, t_settle 26.0 / 29.0 / 21.3 ns, within 2.8 % of the fastest code (before the mend: 70.1-72.5 ns at every code, CI of 060f26d) |
| F3 | open (three recorded attempts, doc/design-notes.md 39): the input pair at L = 1.2 (+1 dB); a pair cascode, L = 1.5 and 2 for the pair, XM6 and XM7 at longer L each cost the reset loop's margin or the step's settling | ota_dc bench: 67.20 dB at ff_hot on the schematic, 66.88 dB on the drawn gs_ota (signoff run signoff/ota.toml); the row (66 dB) is met, the 3 dB margin is not; signoff/pending: gain-margin |
| F6 | one documentation folder, doc/: the design notes (doc/design-notes.md) and this table moved there from docs/ | the tree (no docs/) |
| G1 | the gate of the mend is the sweep's ratio (slowest code at least 1.3x the fastest, fastest in codes 2-13, within one code of the wake's code, which settles within 10 % of it) and the project's own row settle_fast (wake.t_settle_ns at most 40 ns at every corner) in signoff/stage.toml | met: doc/sweep.md (ratios 1.55-1.57, fastest codes 10 / 11 / 9) against the wake's codes 11 / 11 / 9 (extracted, lr 134); settle_fast 21.3-29.0 ns |
| G2 | the calibration step stays at 0.3 V (linear; design note 4); the 0.5 V step's fastest code and the small step's search meet through the strobe's instant (lr 134) once the decision path's error was brought to one sign and ~0.35 mV across the corners (notes 43, 44, 47) | the wake against make sweep (F1's line); under mismatch the comparator's offset (1.1 mV sigma) moves the search over the whole span (note 46), so every code is kept inside the phase-margin row |
| G3 | the model's own row model_settle (signoff/stage.toml: the model's t_settle at its own calibrated code, at most 40 ns, every corner) and the circuit fault aimed at it (tests/faults/bias_rs_length.patch: gs_bias's Rs at twice its length) | the model bench on a copy with the fault applied (signoff sim, 975ac9c's benches): model_settle 85.0 / 99.9 / 66.4 ns at tt / ss_cold / ff_hot (row 40 ns: caught at every corner) while model_agreement held at 0.17 / 5.6 / 4.2 %, as G3 foresaw; without the fault 27.8 / 28.9 / 29.4 ns. The [[fault]] entry runs in CI's sign-off. Since design note 102 the model's parameters are fitted once (make model-params) and committed with the digest of their sources, so a fault planted after the fit no longer moves the model: the fault is now aimed at model_agreement, against the transistors (CI's sign-off), and a circuit changed without a refit fails pytest (tests/test_model_params.py) |
| G4 | with gs_ota and gs_rztrim drawn, stage/gs_stage.spice keeps the wire loads on x, out, h and t (outside the drawn cells) and takes the n1 and cz estimates from 10 to 3 fF each: they stand only for the two links between the cells (~15 and ~11 um); the cells' own wiring comes with their extracted netlists (inside gs_ota n1 112.1 fF, 84.6 of it to g7 at XCB's edge, cz 21.2 fF; inside gs_rztrim a 7.4 fF, b 10.6 fF) | doc/layout.md (signoff run signoff/ota.toml and signoff/rztrim.toml, extracted); the ota bench keeps its own 20 fF on n1, cz, x and out on top of the extracted cells, which counts the drawn wiring on n1 and cz twice (pessimistic for the phi1 loop's margin, not optimistic) |

## The review of the landed specification: N1-N7, V1-V5

Figures name their run; "CI" is the whole `signoff run` of every
configuration on a clean clone of the commit named in the README's results.

| # | handled by | shown by, and result |
|---|---|---|
| N1 | the decision's budget measured (doc/decision.md); h and t from one phase (Ch held at phi2e's fall of the compare period itself, gs_comp fired after it: the reset's stored noise cancels, ~0.64 mV of OTA noise at tt against ~1.0-1.25 before); gs_comp's offset auto-zeroed in a preamplifier (0.995 -> 0.268 mV sigma at tt; 0.309 with its RC firing delay, design note 98); counted decisions (gs_cal: 3, 5, 5, 5 per bit); noise injected in simulation as seeded sources sized from .noise (benches/wakenoise.py) | open in part: doc/decision.md gives the budget at the three corners and four crossings (make decision, commit 596d850's circuits): 0.81 / 0.61 / 1.08 mV rms of noise per decision at tt / ss_cold / ff_hot (the OTA network's 0.64 / 0.47 / 0.90 of it); but one code moves t - h by only 0.032-0.080 mV at the strobe of lr 162, so the noise is ~13-20 codes a decision: the model's noisy calibration lands in the window in 41.8-76.6 % of wakes at the three corners and four crossings (doc/calstats.md: make calstats's steps on 38a0917, the crossings' model runs of make crossings at a1e5181), the transistor wakes with noise in 11 of 30 seeds at tt and 14 of 27 at ss_cold (make mismatch NOISE=1 at 2e9fd7f, the long-L firing delay; doc/mismatch_noise.md); CI's 8 noiseless mismatch samples at tt land over much of the span (the residual offset is ~5 codes), settle_fast_mismatch met. signoff/pending calstats-window |
| N2 | make sim depends on layout (Makefile: `sim: rtl layout`) | `make sim` on a fresh clone of 2e9fd7f with an empty HOME: it built gs_cal and both drawn cells, then ran the wake at tt and exited 0 (code 12, t_settle 26.72 ns); again on a fresh clone of d273dcc (the wake at 0.5 ns largest step): code 12, t_settle 26.69 ns, t_wake 11.242 us, 12 minutes |
| N3 | open in part: the strobe's instant set again (lr 162) so that every corner's and crossing's noiseless landing lies in its window; the crossing's cause traced (design notes 74-76); gs_comp's firing delay an RC of the preamplifier's own kinds of passive, so that its decision holds gs_cal's setup at every crossing for the comp bench's inputs (design note 96); make crossings judges each wake code against its window (tools/simlog.py) | make crossings at a1e5181 (doc/crossings.md): codes 10 / 15 / 15 / 4 at x_ss_hot / x_ff_lowv / x_ss_rclo / x_ff_rchi, each inside its window (5-10 / 10-15 / 15-15 / 2-6), t_settle 35.76 / 24.87 / 27.15 / 38.29 ns (settle_fast met); but on their windows' top codes at x_ss_hot, x_ff_lowv and x_ss_rclo (signoff/pending crossing-window); gs_comp's decision 3.79-5.64 ns after phi2e's fall at the crossings and 6.13 ns at ss_cold, against the 6.5 ns that gs_cal's setup leaves (comp bench, design note 96) |
| N4 | open in part: a chain sweep bench of the project's own (benches/chainsweep.py with chainsweep.cir, signoff/chain.toml; tests/test_chainsweep.py; make sweep runs it at the three corners and tools/sweep_table.py places wake2's code against the chain's window); the row chain_fast (wake2.t_settle1_ns at most 32 ns) in signoff/chain.toml; two mends by switches outside the OTA tried and withdrawn (x and out held at vref in the gap after phi2, and ~15 ns into phi1: each slowed the stage alone, 31.06 -> 46.60 / 57.97 ns at ss_cold; design notes 105-108) | the chain sweep not run to completion at any corner (one code ran past 59 minutes at ss_cold), so the chain's window is not measured; wake2 at ss_cold: 34.70 ns before (CI of 355783f), 38.14 / 51.78 ns with the two attempts; CI's chain_fast in the README's run; signoff/pending chain:spec:chain_fast, chain-code |
| N5 | tools/mst.py's Miller-resistance model with the class-AB second stage (gm2 = gm6 + gm7 XCB/(XCB + C_g7) above g7's corner, XCB's series load on n1) at gs_ota's probed Cc, Rz from Yang's (24) alone; the mstop bench probes XCB, XRF and Cc and measures the g7/n1 divider (within 0.7 % of XCB/(XCB + C_g7)); make mst judges the predicted code against make sweep's fastest | open: make mst at bf21efb (doc/mst.md, schematic): codes 25.1-34.3 against the fastest 2-15, 10-32 codes above at every corner and crossing; the terms missed are named in design notes 116-118 ((24)'s C1 << Cc, with C1 ~0.9 pF against Cc 0.45 pF; 2.5-3.6 deg of lag outside the small-signal network); tests/test_mst.py: the class-AB known answer, gm7 = 0 reducing to the XM6-only answer at the same Cc, garbled inputs refused (pytest); signoff/pending mst-span |
| N6 | follows from N1: the auto-zeroed comparator and the landing high in each window | open: the noisy record (make mismatch NOISE=1, 2e9fd7f): every loop margin inside 62-78 deg at tt (72.5-77.0, 30 seeds); at ss_cold one of 27 above (78.49 deg, code 13) and 8 settling in 40.1-47.0 ns; samples 22-24 at ss_cold stopped at signoff's time-out; the noiseless mismatch record at ss_cold not rerun on the mended path; signoff/pending mismatch-ss-cold |
| N7 | a bench and a row of the project's own (benches/overload.py with benches/overload.cir, row overload_recovery, at most 0.1 % of 0.5 V): a sample past each rail, then normal ones, against a reference copy of the stage in the same run; the cause (g7 left ~0.1 V off p8 after n1 sat at a rail, recovering through XRF in ~0.3 us while the first stage supplies XCB's current, an offset that the phi1e reset stores and phi2 no longer has) mended by resetting g7 to p8 in every phi1e with p8 stiffened four times (gs_g7rst, stage/gs_stage.spice; design notes 110-115) | the overload bench on dc763fb's circuit: 0.0040 / 0.0122 / 0.0004 % at tt / ss_cold / ff_hot (0.308 / 0.298 % after the high / low overload at tt before the mend); the ota bench: pm_min 54.59 / 57.59 / 52.45 deg, gain unchanged; the loop bench at tt code 12, 76.06 deg; ~30 uA more a stage; CI's row in the README's run |
| V1 | the target is the window [fastest, fastest + k] (tools/calstats.py window; tools/sweep_table.py prints it per corner), the noiseless landing placed high in it by the strobe (lr 162), where the one-sided cost is small | the windows 10-15 / 11-15 / 9-14 at tt / ss_cold / ff_hot, 5-10 / 10-15 / 15-15 / 2-6 at the crossings; noiseless landings 12 / 14 / 12 and 9 / 13 / 15 / 2 (design note 91); the landed share with noise below 90 % (N1) |
| V2 | the span kept (~0.25 deg a code); the signal raised by less noise and offset per decision, not by a coarser span | ota bench's pm_min_deg in CI (the stability row), unchanged trim bank |
| V3 | one period a decision: h at phi2e's fall of the compare period itself, gs_comp after it, gs_cal reading at phi2's fall 12 ns later; the wake's periods tabled (doc/decision.md) | the wake bench: ready after 10 + 18 periods, t_wake 11.24-11.25 us at the three corners (CI), 11.24-11.25 us at the crossings (design note 91); the model's trial deck: a code's t - h moves by at most 5-8 uV with the code before it (fit_tmh_hist_mv, model bench at tt and ff_hot) |
| V4 | the model's decision from the stage's own t - h per code read through the wake's sequence (benches/model_decstage.cir); the row model_landing (the model's noiseless code against the transistor wake's, at most 1 code), at the three corners in CI and at the crossings in make crossings | CI's run on a clean clone of 355783f (the model's committed parameters, design note 102): the model's noiseless codes 12 / 15 / 12 against the wake's 12 / 14 / 13 at tt / ss_cold / ff_hot (0 / 1 / 1 codes, met; the same on 38a0917, when the model bench still fitted at every run); make crossings at a1e5181: 10 / 14 / 15 / 2 against 10 / 15 / 15 / 4 at x_ss_hot / x_ff_lowv / x_ss_rclo / x_ff_rchi (0 / 1 / 0 / 2 codes): missed at x_ff_rchi, signoff/pending model-landing-x-ff-rchi (gs_comp's nominal offset is not in the model's noiseless decision, design note 99) |
| V5 | open: no calibration mode for the next stage's state is built (rtl/gs_cal.sv unchanged): with the chain's window unmeasured nothing shows which load the calibration must see | signoff/pending chain-code, chain:spec:chain_fast |
