# sar_trim on sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_trim
export DESIGN_NICKNAME = sar_trim
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sar_trim.sdc

# Library corners
# The slow view (ss, -40 C, 1.60 V) is slower than the ss_1v62_0C corner, because cold cells
# are slower at a low supply. The fast view (ff, -40 C, 1.95 V) has the shortest clock-to-output
# of the kit's ff views, which sets the hold margins.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan
export CORE_UTILIZATION = 30

# Timing repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
