export DESIGN_NAME = taurx_cal
export DESIGN_NICKNAME = taurx_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(TAURX_ROOT)/rtl/taurx_cal.sv
export SDC_FILE = $(TAURX_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6
export OR_SEED = 1
