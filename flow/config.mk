# Self-test through the stock OpenROAD flow on sky130hd
SELF_TEST_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SELF_TEST_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = self_test
export DESIGN_NICKNAME = self_test
export PLATFORM = sky130hd

export VERILOG_FILES = $(SELF_TEST_FLOW)/../rtl/self_test.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SELF_TEST_FLOW)/self_test.sdc

# The self-test runs on the macro's VCC, 1.35 V to 1.8 V.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SELF_TEST_LIBS)/sky130_fd_sc_hd__ss_n40C_1v35.lib
export FAST_LIB_FILES = $(SELF_TEST_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# Timing is repaired after the tree with the SDC read again, so the port delays see
# the propagated clock. The flow unsets SDC_FILE by then.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SELF_TEST_FLOW)/post_cts.tcl
export SELF_TEST_SDC = $(SDC_FILE)
