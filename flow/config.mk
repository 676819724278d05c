# DESIGN_CONFIG is given as an absolute path, and make runs in $FLOW_HOME
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = daltwin_logic
export DESIGN_NICKNAME = daltwin_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(PROJECT_ROOT)/flow/daltwin_logic.sdc
export SYNTH_HDL_FRONTEND = slang
# The kit's adder cells chain their carries at about 0.9 ns a bit at slow, and with them the
# band choice's path kept less than a fifth of ref_clk's period. ABC builds the adders instead.
export ADDER_MAP_FILE :=

export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 40
# hold is repaired on estimated wires, so it keeps 0.1 ns for the routed ones
export HOLD_SLACK_MARGIN = 0.1

export NUM_CORES = 2
export OR_SEED = 1
