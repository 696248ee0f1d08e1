export DESIGN_NAME = nbq_cal
export PLATFORM = sky130hd

# SOURCES
export RTL_DIR ?= $(DESIGN_DIR)/../rtl
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SDC_FILE = $(DESIGN_DIR)/nbq_cal.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Repair hold to 0.2 ns, so that the 5% derate of the final timing leaves the fast corner's hold slack positive.
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT = 100

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# RUN
export OR_SEED = 1
export NUM_CORES = 2
