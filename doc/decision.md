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

@@SECTIONS@@
