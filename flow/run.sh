#!/bin/sh
# ----------------------------------------------------------------------
#  run.sh          Control logic through the ORFS flow
# ----------------------------------------------------------------------
# Usage, from the project root:  sh flow/run.sh WORK_DIR
# ORFS routes the design with its results, logs and reports under WORK_DIR;
# flow/report.tcl then times the routed design at the slow and the fast
# corner (WORK_DIR/timing_slow.txt, timing_fast.txt) and writes the routed
# netlist without fillers (routed.v) and its extracted wire loads (routed.spef).
set -eu
work=${1:?usage: flow/run.sh WORK_DIR}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
SEVNBLRAM_ROOT=$(pwd)
export SEVNBLRAM_ROOT
export TMPDIR=/tmp

# Route
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$SEVNBLRAM_ROOT/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="${NUM_CORES:-1}" route

# Timing at each corner, one session each
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sevnblram_ctrl/base
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    netlist=""
    spef=$work/timing_$corner.spef
    if [ $corner = slow ]; then
        netlist=$work/routed.v
        spef=$work/routed.spef
    fi
    CORNER=$corner LIB_FILE=$platform/lib/$lib ROUTED_ODB=$results/5_route.odb \
    RCX_RULES=$platform/rcx_patterns.rules SDC_FILE=$SEVNBLRAM_ROOT/flow/constraint.sdc \
    REPORT=$work/timing_$corner.txt SPEF=$spef VERILOG=$netlist \
        openroad -exit -no_init -threads 1 "$SEVNBLRAM_ROOT/flow/report.tcl" \
        > "$work/timing_$corner.log" 2>&1 \
        || { echo "flow/run.sh: timing at $corner failed, see $work/timing_$corner.log" >&2; exit 1; }
done
