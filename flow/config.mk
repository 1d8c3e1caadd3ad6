export DESIGN_NAME = nr_ctrl
export PLATFORM    = sky130hd

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES = $(PROJECT_DIR)/rtl/nr_ctrl.sv
export SDC_FILE      = $(PROJECT_DIR)/flow/constraint.sdc

# FLOORPLAN
# The core is far larger than the cells need (14% used) so that the stock grid's met4 and
# met5 straps cross it (pitch about 27 um, the first 13.6 um in from the core edge).
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 10.12 10.88 49.68 48.96

# TIMING CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES    = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# LAYOUT
# Cells are streamed from the PDK, because the platform's copy of some of them breaks
# licon.8a in Magic's full rules. The platform sets GDS_FILES after this file is read.
override export GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
