# biequad_logic on sky130hd, run by flow/run_flow.sh, which sets PROJECT_ROOT
export DESIGN_NAME = biequad_logic
export DESIGN_NICKNAME = biequad_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/biequad_logic.sdc

# Booth multipliers for the profile's slope times coefficient and the band search's weighted errors
export SYNTH_ARGS = -booth

# The flow unsets SDC_FILE before the clock tree, so post_cts.tcl reads it under this name.
export BIEQUAD_SDC := $(SDC_FILE)

# Repair at both corners. Slow is ss at 1.60 V and 100 C (the kit has no 1.71 V, 125 C view) and
# fast is ff at 1.95 V and -40 C.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
# At 30% the detailed router needs about 40% less time than at 40%, for the same slack.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50

# Port budgets follow the built tree, so timing is repaired after it, in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

export NUM_CORES = 2
