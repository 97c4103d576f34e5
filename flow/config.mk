# ----------------------------------------------------------------------
#  config.mk       ORFS configuration of the control logic
# ----------------------------------------------------------------------
export DESIGN_NAME     = sevnblram_ctrl
export DESIGN_NICKNAME = sevnblram_ctrl
export PLATFORM        = ihp-sg13g2

# Sources, from the project root (flow/run.sh exports SEVNBLRAM_ROOT)
export VERILOG_FILES      = $(SEVNBLRAM_ROOT)/rtl/sevnblram_ctrl.sv
export SDC_FILE           = $(SEVNBLRAM_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners: slow and fast, both repaired
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# Floorplan: the power ring wants a core of 100 um, 20 um inside the die
export DIE_AREA   = 0 0 140 140
export CORE_AREA  = 20 20 120 120
export MAKE_TRACKS       = $(SEVNBLRAM_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL     = $(SEVNBLRAM_ROOT)/flow/fastroute.tcl
export PRE_FLOORPLAN_TCL  = $(SEVNBLRAM_ROOT)/flow/keep_cells.tcl
export POST_FLOORPLAN_TCL = $(SEVNBLRAM_ROOT)/flow/pin_gate.tcl
export PLACE_DENSITY     = 0.50
export GPL_TIMING_DRIVEN = 0

# No port buffers. Each data and address input drives one flop, and the
# inputs change half a cycle ahead of the edge, so a buffer only switches.
# The registers drive the decoder straight, as its word-line timing assumes.
export DONT_BUFFER_PORTS = 1

# Clock tree: written in the RTL, so the tree builder is left out
export PRE_CTS_TCL = $(SEVNBLRAM_ROOT)/flow/clock_tree.tcl

# Fillers only: decap cells are no logic and leak
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routed state is all the project reads
export SKIP_REPORT_METRICS = 1
