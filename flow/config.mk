export DESIGN_NAME = nouba_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(NOUBA_ROOT)/rtl/nouba_ctrl.sv
export SDC_FILE           = $(NOUBA_ROOT)/flow/nouba_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# At 1.60 V the cells are slower cold than hot, so both corners are taken at -40 C.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The core is fixed at 60 um so that it spans two straps of the 27 um met4 and met5 grid.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 5 5 65 65
export PLACE_DENSITY = 0.35

# TIMING REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
