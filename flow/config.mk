# ----------------------------------------------------------------------------
# config.mk  OpenROAD flow settings of kaptrim_trim
# ----------------------------------------------------------------------------

KAPTRIM_ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)
KAPTRIM_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = kaptrim_trim
export DESIGN_NICKNAME    = kaptrim_trim
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(KAPTRIM_ROOT)/rtl/kaptrim_trim.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(KAPTRIM_ROOT)/flow/constraint.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KAPTRIM_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KAPTRIM_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# The core is drawn larger than the logic needs, so that the power grid
# gets two straps in each direction.
export DIE_AREA      = 0 0 90 90
export CORE_AREA     = 10 10 80 80
export PLACE_DENSITY = 0.40
