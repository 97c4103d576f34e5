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

# Input buffers only: the registers drive the decoder straight, as its
# word-line timing assumes
export BUFFER_PORTS_ARGS = -inputs

# Clock tree: Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# The tree starts at the pin gate's output: the CLK net itself gets none
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE) \
    -clk_nets {pclk CLKG}
export PRE_CTS_TCL          = $(SEVNBLRAM_ROOT)/flow/clkg_free.tcl
export POST_CTS_TCL         = $(SEVNBLRAM_ROOT)/flow/clkg_leaf.tcl

# Fillers only: decap cells are no logic and leak
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Routed state is all the project reads
export SKIP_REPORT_METRICS = 1
