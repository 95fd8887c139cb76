# pll_ctrl through the stock ORFS flow on sky130hd (benches/flow.py runs it)
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_CONFIG_DIR)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_CONFIG_DIR)/pll_ctrl.sdc

# The flow repairs at both ends of the range, not at tt alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
# buffer_ports would pick a delay cell (clkdlybuf4s15_1, 0.33 ns at slow) for every port,
# and on up and dn that delay lowers the phase test's threshold, so it gets buf_2.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
