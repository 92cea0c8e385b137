Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification, each then run in the
shortest simulation that would show it. Only those that held for the plan
are entered here, each with what now handles it.

Case 1: chained stages calibrate without their load
---------------------------------------------------

*The case.* In a filter bank a stage's load is the next stage's sampling
capacitor (1 pF). Chained stages share pd and calibrate at once; with
cal = 1 the next stage opens both its vin switches, so the first stage
calibrates with about 1 pF less on its output than it later runs with, and
its code lands on the light-load optimum. Every single-stage bench keeps
the 1 pF on during calibration, so no row saw it.

*Shown.* ``benches/wake2.sp``: two gs_stage in a chain sharing pd, two gs_cal
in one Icarus run. At tt, with the plan's switches (the dummy's vin switch
removed in a scratch copy of the run's deck), stage 1 chose code 0; alone,
with its 1 pF load, the same stage chose code 7 (wake bench, tt; both with
the first trim bank). The
case held. (With this OTA's trim step of ~0.5 deg a code, code 0 still gave
PM 72.6 deg at tt, inside the row, and settling was not hurt: stage 1's
err1_pct 0.003% at tt. The plan's wider step would have made it worse.)

*Handled.* While cal = 1, a 1 pF dummy (two 0.5 pF MIM) samples vin in
phi1 in place of CsA + CsB and is reset to vref in phi2
(``stage/gs_stage.spice``, XsD1, XsD2, XCd1, XCd2), so a stage always loads
its driver alike. In the first trim bank's design, stage 1 in the chain then
chose code 5 at tt (``signoff sim signoff/stage.toml wake2 --corner tt``).
With the trim bank as committed in a0721a1, the whole sign-off run gives
stage 1 in the chain codes 7 / 0 / 3 at tt / ss_cold / ff_hot, where the
stage alone chooses 9 / 0 / 9 (wake bench), and err1_pct 0.0088 / 0.0044 /
0.0286 %. The remaining shift at ff_hot (6 codes, ~3 deg of phase margin at
that corner's ~0.4 deg a code) is not yet traced: the dummy matches the
load's capacitance, and candidates are the shared reference (both stages
draw from one vref through 50 ohm, and stage 2 switches its plates onto it
at stage 1's strobe) and stage 2's switch charge. The project keeps the row
``chain_settle`` (wake2.err1_pct <= 0.1 at every corner) in
``signoff/stage.toml``. That row judges the consequence (settling after a
chained calibration); the code shift itself is read from the codes that the
bench prints beside it.

*Since.* With the phi1e reset's charge taken back (design note 29) and
gs_ota and gs_rztrim extracted, the whole sign-off run of 82d29eb (CI on a
clean clone) gives stage 1 in the chain code 0 at tt, ss_cold and ff_hot,
where the stage alone chooses 3 / 0 / 0 (wake bench), and err1_pct 0.010 /
0.008 / 0.0124 %. With both on the span's rail at ss_cold and ff_hot, the
run can no longer show a shift there; the first cut's decision reads a
response that the code hardly changes at the strobe (the first cut's review,
F1), and that mend comes first. The case stays open in signoff/pending
(chain-code).

*With the mend of F1.* On the mended circuit (class-AB OTA, the decision
path of design note 43, the bank of 88-ohm units, strobe lr 134), the whole
sign-off run of 256cd22 (CI on a clean clone) gives stage 1 in the chain
codes 9 / 9 / 7 at tt / ss_cold / ff_hot, where the stage alone chooses 11 /
11 / 9 (wake bench) and make sweep's fastest codes are 10 / 11 / 9: stage 1
lands one code below its corner's fastest, where the first peak leaves the
0.1 % band, and settles in 33.8 / 39.1 / 27.8 ns against the stage alone's
26.0 / 29.0 / 21.3 ns; err1_pct 0.019-0.020 % (chain_settle met). The shift
is two codes at every corner, about 0.4 deg of phase margin at ~0.2 deg a
code, inside the decision's own spread (design notes 43, 48). CI of
e6a7fc1 gives the same codes. Traced in part (design note 68, scratch
decks of stage 1's hold and compare pair at tt): under stage 2's
calibrating input (its 1 pF dummy through one switch), stage 1's t - h
reads 0.4-0.5 mV below the stage alone at the same code; a dummy split as
Cs is brings the step at the strobe back to the stage alone's, but the
hold and track switches' charge still lands 0.2-0.5 mV lower. Tried in
wake2 (not kept), that dummy moved stage 1 to codes 10 / 10 / 9 but its
settling stayed at 34.2 / 39.6 / 27.3 ns: in the chain stage 1 settles
slower than alone at the same code, since its running load is stage 2's Cs
into stage 2's reset loop, not the benches' 1 pF. Not mended; the case
stays open in signoff/pending (chain-code).

*The chain's own load.* The next stage's reset was traced as stage 1's
running load (design notes 104-108): at stage 1's phi2 rise, stage 2's
phi1e joins its clipped output (~1.6 V after amplifying the previous
sample) to its summing node, and its OTA in the unity-feedback reset
(48-58 deg) slews and rings while stage 1 settles through stage 2's Cs.
A chain sweep bench (``benches/chainsweep.py``, signoff/chain.toml; `make
sweep`) reads stage 1 at each fixed code with stage 2 running, where stage
2 samples; it did not run to completion at any corner, so the chain's
window of good codes is not measured. Two mends by switches outside the
OTA (x and out held at vref in the gap after phi2, and x held on ~15 ns
into phi1) each slowed the stage alone (31.06 to 46.60 / 57.97 ns at
ss_cold, code 14) and were taken out. The row ``chain_fast`` (wake2's
stage 1 at most 32 ns at every corner, signoff/chain.toml) is on the
pending list with its best figure (34.70 ns at ss_cold, CI of 355783f),
and the case stays open in signoff/pending (chain-code,
chain:spec:chain_fast).

Later findings
--------------

The pd_current figure holds with the phases held low; running phases draw
more than the row. gs_comp's 3.4-6.1 ns decision holds for the comp bench's
5 mV inputs; a decision near the search's landing comes later.
