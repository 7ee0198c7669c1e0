export DESIGN_NAME = plucol_seq
export DESIGN_NICKNAME = plucol_seq
export PLATFORM = sky130hd

export PLUCOL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(PLUCOL_ROOT)/rtl/plucol_seq.sv
export SDC_FILE = $(PLUCOL_ROOT)/flow/plucol_seq.sdc

# slow and fast views, both repaired
export LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

export CORE_UTILIZATION = 40

# the flow takes the SDC's period, in ns, for abc's target in ps
export ABC_CLOCK_PERIOD_IN_PS = 100000
export NUM_CORES ?= 2

# port budgets follow the built tree, so the constraints are read again after it
export SKIP_CTS_REPAIR_TIMING = 1
export PLUCOL_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(PLUCOL_ROOT)/flow/post_cts.tcl
