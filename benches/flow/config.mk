# Mysplin controller on the stock sky130hd flow

export DESIGN_NAME = mysplin_ctrl
export DESIGN_NICKNAME = mysplin_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(MYSPLIN_ROOT)/rtl/mysplin_ctrl.sv
export SDC_FILE = $(MYSPLIN_ROOT)/benches/flow/mysplin_ctrl.sdc

# Time both ends of the supply and temperature range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5
export SYNTH_ARGS = -noabc
export OR_SEED = 1
