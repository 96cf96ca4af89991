# Calibration logic on sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export PLATFORM = sky130hd
export DESIGN_NAME = sesquad_cal
export VERILOG_FILES = $(FLOW_DIR)/../rtl/sesquad_cal.sv
export SDC_FILE = $(FLOW_DIR)/sesquad_cal.sdc
export CORE_UTILIZATION = 30

# Slow and fast corners
# No Liberty matches the 1.62 V and 1.98 V supplies, so the nearest ones are used.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair hold with 0.1 ns to spare, because without a margin it closes at 0.01 ns
export HOLD_SLACK_MARGIN = 0.1
