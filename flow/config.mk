export DESIGN_NAME = adc8_seq
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/adc8_seq.sv)
export SDC_FILE = $(FLOW_DIR)/adc8_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# LIBRARY CORNERS
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# TIMING REPAIR
# The port budgets count from the built tree, so the CTS step's repair is
# skipped and run again from the post-CTS hook once the SDC is reread.
# SDC_FILE is unset by then, so the hook reads the path as ADC8_SDC.
export ADC8_SDC = $(SDC_FILE)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
