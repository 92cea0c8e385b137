# Timing of the routed gs_cal at one corner alone: the flow's final database,
# its extracted parasitics (OpenRCX, 6_final.spef), one Liberty, the SDC with
# its 5% derate, clocks propagated through the built tree.
# Environment: GS_RESULTS (the flow's results folder), GS_LIB (the Liberty),
# GS_SDC, GS_CORNER (a name for the report).
read_liberty $::env(GS_LIB)
read_db $::env(GS_RESULTS)/6_final.odb
read_sdc $::env(GS_SDC)
read_spef $::env(GS_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "gs_cal timing: corner $::env(GS_CORNER), $::env(GS_LIB)"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
# the two figures read by benches/flow.py: "worst slack max N" (setup) and
# "worst slack min N" (hold), in ns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
