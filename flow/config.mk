export DESIGN_NAME = flaro_logic
export DESIGN_NICKNAME = flaro_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLARO_ROOT)/rtl/flaro_div.sv $(FLARO_ROOT)/rtl/flaro_trim.sv $(FLARO_ROOT)/rtl/flaro_logic.sv
export SDC_FILE = $(FLARO_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# slow and fast corners, each repaired by the flow
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
