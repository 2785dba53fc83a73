export DESIGN_NAME = gotsag_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(GOTSAG_ROOT)/rtl/gotsag_ctrl.sv $(GOTSAG_ROOT)/flow/gotsag_clock_gate.v
export SDC_FILE      = $(GOTSAG_ROOT)/flow/gotsag_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS = -noabc

# slow and fast corners
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.50
export HOLD_SLACK_MARGIN = 0.1

# The resizer keeps a port buffer's footprint, so the stock choice of a
# delay cell would stay on the event path.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_4

# repair the worst path and the worst 5 % of endpoints, for run time
export TNS_END_PERCENT = 5
