# ----------------------------------------------------------------------------
# config.mk   stock-flow settings for the sequencer on ihp-sg13g2
# ----------------------------------------------------------------------------

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

export FLOW_DESIGN_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
export PROJECT_ROOT    := $(abspath $(FLOW_DESIGN_DIR)/..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/constraint.sdc

# ============================================================================
# Synthesis
# ============================================================================

# The RTL is SystemVerilog, read by the slang front end built into Yosys.
# -nofsm keeps the Gray state code, as the project's own synthesis does.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -nofsm

# ============================================================================
# Corners
# ============================================================================

# The PDK's own Liberty, a later revision than the platform's copy, so that
# the flow repairs against the same files that run_flow.sh times with
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.0

# ============================================================================
# Floorplan and placement
# ============================================================================

# The 40-odd cells need far less than this 60 um square core, but the
# platform's power grid needs about 54 um for its TopMetal1 straps. The
# 20 um margin leaves room for its core ring.
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 20 20 80 80
export PLACE_DENSITY = 0.40

# ============================================================================
# Clock tree and routing
# ============================================================================

# The Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS   = $(FLOW_DESIGN_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DESIGN_DIR)/fastroute.tcl

# No decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
