# gs_cal's timing. clk is the stage's phi2: 2.5 MHz (400 ns), high 150 ns,
# and every register of gs_cal takes its falling edge. The logic is timed at
# twice that rate, as if the stage ran at 5 MS/s with every phase halved:
# period 200 ns, phi2 high 75 ns, and the outputs due 12.5 ns after phi2
# falls (half the 25 ns gap before phi1, where cal picks the sampling
# switches). The comparator's decision is not halved: it is analog.
current_design gs_cal

set period 200.0
set phi2_high 75.0
create_clock -name phi2 -period $period -waveform [list 0 $phi2_high] [get_ports clk]
# setup: 0.5 ns for the clock generator's edges and jitter; hold: the tree's
# skew is in the propagated clock, so only jitter is left
set_clock_uncertainty -setup 0.5 [get_clocks phi2]
set_clock_uncertainty -hold 0.05 [get_clocks phi2]
set_clock_transition 1.0 [get_clocks phi2]

# dec: gs_comp is fired by phi2 AND NOT phi2e (stage/gs_stage.spice), ~0.4 ns
# after phi2e falls, 12 ns before phi2 falls, and its SR latch holds dec
# through phi2's fall. Its slowest decision over the corners and crossings,
# 6.13 ns after phi2e's fall (comp bench, t_dec_ns at ss_cold; 5.64 ns at
# x_ss_hot; doc/design-notes.md 96), leaves dec steady 5.87 ns before phi2
# falls; taken here as 5.5 ns. That lead is analog, not halved: 75 - 5.5 =
# 69.5 ns after phi2 rises here. It is the comp bench's case (t - h 5 mV
# from the threshold), not a bound: a decision near the search's landing,
# where t - h is a fraction of a code's signal, comes later (at ss_cold
# after 6.5 ns from phi2e's fall, still before phi2 falls).
set_input_delay -max 69.5 -clock phi2 [get_ports dec]
set_input_delay -min 64.0 -clock phi2 [get_ports dec]
set_input_transition 1.0 [get_ports dec]

# pd comes from the codec's power control with no phase relation to phi2,
# so no path from it is timed. Its assertion resets every register at once.
# Its release may fall in a register's recovery window, harmlessly: at the
# first falling edge after it only cnt[0] (0 -> 1) and cal (0 -> 1) leave
# their reset values (every other register's D equals its reset value), and
# either one taking the next edge instead lengthens the 10-period wait by a
# period at most.
set_false_path -from [get_ports pd]
set_input_transition 1.0 [get_ports pd]

# outputs: due 12.5 ns after phi2 falls. The stage's last use of their
# previous values is at phi2e's fall, 5 ns before phi2's: Ch opens there,
# and so do the next stage's sampling capacitors (bottom-plate sampling on
# its phi1e, which is this stage's phi2e); Ct opens earlier, at the strobe.
# A change up to 4 ns before phi2 falls would still be safe: the hold check
# allows 4 ns.
set_output_delay -max [expr {$period - 12.5}] -clock phi2 -clock_fall [all_outputs]
set_output_delay -min 4.0 -clock phi2 -clock_fall [all_outputs]
# each output drives gs_tgate's NAND inputs and a wire: 20 fF
set_load 0.02 [all_outputs]

# 5% derate on every delay: late paths 5% slower, early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
