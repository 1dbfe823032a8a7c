export DESIGN_NAME = sulharmix_seq
export PLATFORM = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sulharmix_seq.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc

# the makefile would take -period 20 from the SDC as picoseconds
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# final extraction moves hold by tens of picoseconds from the estimate that repair uses
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
