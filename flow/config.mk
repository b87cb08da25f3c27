export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = sky130hd

export FLOW_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export VERILOG_FILES = $(FLOW_ROOT)/rtl/trim_reg.sv
export SDC_FILE = $(FLOW_ROOT)/flow/trim_reg.sdc
export SYNTH_HDL_FRONTEND = slang

# slow is ss at 1.60 V, just under the 1.62 V minimum, where the cold library is slower than the hot one
# fast is ff at 1.95 V, the kit's highest library voltage (the supply reaches 1.98 V), cold
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the stock grid's met4 straps are 27 um apart, so the core must span at least two of them
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35
