# varve_ctrl in the stock sky130hd flow, with VARVE_ROOT set by scripts/logic_flow.py
export DESIGN_NAME     = varve_ctrl
export DESIGN_NICKNAME = varve_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(VARVE_ROOT)/rtl/varve_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(VARVE_ROOT)/scripts/flow/varve_ctrl.sdc

# repair and timing at both ends of the supply range
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The delay chains set the order of the test-path switches, and the flow's buffer
# removal would take them out. The hook runs before the first remove_buffers.
export POST_SYNTH_TCL = $(VARVE_ROOT)/scripts/flow/keep_cells.tcl

# Left to itself, buffer_ports picks a delay cell, whose slow edges would reach
# the switch gates.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.6
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED           = 1
