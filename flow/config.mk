# gs_cal through the kit's stock OpenROAD-flow-scripts, platform sky130hd.
# flow/run.sh sets GS_ROOT (the project's root) and WORK_HOME (the run's folder).
export DESIGN_NAME     = gs_cal
export DESIGN_NICKNAME = gs_cal
export PLATFORM        = sky130hd

# SystemVerilog through yosys's built-in read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(GS_ROOT)/rtl/gs_cal.sv
export SDC_FILE           = $(GS_ROOT)/flow/constraint.sdc

# Repaired and timed at both ends of the stage's range (1.7-1.9 V, -40 to
# 85 C), each Liberty just outside it: slow ss 1.60 V 100 C, fast ff 1.95 V
# -40 C (the kit's sky130_fd_sc_hd views).
SC_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SC_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 40 cells: a fixed 60 x 60 um die, so that the core holds two of the
# platform's met4 power straps (27.14 um pitch)
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.40

# hold repaired with 0.1 ns to spare at the fast corner
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
