#------------------------------------------------------------------------------
# config.mk  OpenROAD flow settings for tune_ctrl on sky130hd
#------------------------------------------------------------------------------
PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
KIT_LIB      := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

#---------------------------------------------------------------- design
export DESIGN_NAME        = tune_ctrl
export DESIGN_NICKNAME    = tune_ctrl
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(PROJECT_FLOW)/../rtl/tune_ctrl.sv
export SDC_FILE           = $(PROJECT_FLOW)/tune_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

#---------------------------------------------------------------- corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The flow repairs hold without the 5 % derate that the timing check applies, so
# it aims 0.15 ns above zero.
export HOLD_SLACK_MARGIN  = 0.15

#---------------------------------------------------------------- floorplan
# The core is fixed rather than sized by utilisation, because the met4 and met5
# straps of the power grid need about 30 um in each direction.
export DIE_AREA           = 0 0 70 70
export CORE_AREA          = 10 10 60 60
export PLACE_DENSITY      = 0.50

#---------------------------------------------------------------- run
export NUM_CORES          = 2
export OR_SEED            = 17
