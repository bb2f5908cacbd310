# Sequencer on sky130hd

export DESIGN_NAME = vco_seq
export PLATFORM = sky130hd

# Sources, read by the slang front end for SystemVerilog
export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vco_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export ABC_AREA = 1

# Give ABC the period in ps, because the flow reads it from the SDC only when it is typed as a number
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

# Timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export SEQUENCER_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Final figures for each corner
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/final.tcl
