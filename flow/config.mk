# ------------------------------------------------------------------
# config.mk  ORFS design configuration of the sequencer
# ------------------------------------------------------------------

# ---------------------------------------------------------------- design
SEQ_ROOT                 ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME        = seq
export DESIGN_NICKNAME    = seq
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_ROOT)/flow/seq.sdc

# ORFS unsets SDC_FILE before POST_CTS_TCL, so the path goes under a name of our own.
export SEQ_SDC            = $(SEQ_ROOT)/flow/seq.sdc

# ---------------------------------------------------------------- corners
SEQ_LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- floorplan
export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.74 54.40
export PLACE_DENSITY      = 0.50

# ---------------------------------------------------------------- timing repair
export HOLD_SLACK_MARGIN      = 0.2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQ_ROOT)/flow/post_cts.tcl
