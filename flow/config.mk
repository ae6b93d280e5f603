# ============================================================================
# config.mk -- the stock OpenROAD flow's settings for amidra_seq
# ============================================================================

# Read by the flow's Makefile through DESIGN_CONFIG; scripts/flow.tcl runs it
# in build/flow. Paths count from this file's folder.
AMIDRA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME     = amidra_seq
export DESIGN_NICKNAME = amidra_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(AMIDRA_ROOT)/rtl/amidra_seq.sv
export SDC_FILE           = $(AMIDRA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow would read the SDC's period in ns as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Timing repair at the slow and the fast corner; synthesis keeps the
# platform's typical Liberty
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# The flop outputs CHA, CHB and PHASE reach their pins with no cell between
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_2

# The clock tree moves the registers' clock arrival, so the port delays are
# set again after it and the timing repaired then
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(AMIDRA_ROOT)/flow/post_cts.tcl
export AMIDRA_SDC             = $(SDC_FILE)

# Slacks by corner and unrouted nets for scripts/flow_figures.tcl
export POST_FINAL_REPORT_TCL = $(AMIDRA_ROOT)/flow/final_figures.tcl

# A few dozen cells: a die of about 40 um square, the core on the rows'
# 0.46 um by 2.72 um grid with about 4 um for the pins around it
export DIE_AREA  = 0 0 40.02 40.8
export CORE_AREA = 3.68 5.44 36.34 35.36

export NUM_CORES ?= $(shell nproc)
export OR_SEED    = 1
