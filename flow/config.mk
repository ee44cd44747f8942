# ----------------------------------------------------------------------------
# config.mk : OpenROAD flow settings of the trim register
# ----------------------------------------------------------------------------
# RIECOMP_ROOT is the project's root, set by flow/run.sh.

export DESIGN_NAME        = riecomp_trim
export DESIGN_NICKNAME    = riecomp_trim
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(RIECOMP_ROOT)/rtl/riecomp_trim.sv
export SDC_FILE           = $(RIECOMP_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The die is wider than the cells need, so that the platform's met4 and met5
# power stripes (27 um pitch) cross the core.
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 10.12 10.88 49.68 49.68

# slow and fast Liberty corners, both repaired by the flow
SC_LIB                    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
