#!/bin/sh
# ----------------------------------------------------------------------
#  run_quick.sh    Quick Icarus run, RTL against gates
# ----------------------------------------------------------------------
# Quick run of the control logic in Icarus, on the RTL and on the routed
# netlist (kit Verilog models, zero delay), printing one table line per edge.
# The two tables must be the same; any X or Z in them fails the run.
# Needs build/ctrl/sevnblram_ctrl.v, the routed netlist from make ctrl, or OUT set to
# another folder that holds one. Run from the project root:  sh tests/rtl/run_quick.sh
set -eu
KIT=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=${OUT:-build/ctrl}
MODELS="$KIT/sg13g2_stdcell.v $KIT/sg13g2_udp.v"
mkdir -p $OUT
[ -f $OUT/sevnblram_ctrl.v ] || { echo "run_quick: $OUT/sevnblram_ctrl.v missing; run the synthesis first" >&2; exit 1; }

# The kit models trip Icarus's 'ifnone with an edge-sensitive path' notice on
# every cell; it is harmless (specify blocks are not used) and filtered out.
build() {  # name, sources...
    name=$1; shift
    iverilog -g2012 -o $OUT/quick_$name.vvp "$@" $MODELS 2>$OUT/quick_$name.log || {
        grep -v "ifnone with an edge-sensitive path" $OUT/quick_$name.log >&2; exit 1; }
    vvp -n $OUT/quick_$name.vvp > $OUT/quick_$name.txt
}
build rtl  -s ctrl_quick_tb tests/rtl/ctrl_quick_tb.sv rtl/sevnblram_ctrl.sv
build gate -s ctrl_quick_tb -DGATE tests/rtl/ctrl_quick_tb.sv $OUT/sevnblram_ctrl.v

echo "== RTL (rtl/sevnblram_ctrl.sv) =="
grep -v '\$finish' $OUT/quick_rtl.txt
status=0
for t in rtl gate; do
    n=$(grep -c -E '^ *[0-9.]+ +[0-9]+ +\|' $OUT/quick_$t.txt || true)
    [ "$n" -ge 50 ] || { echo "run_quick: $t table has $n edge lines, expected 55" >&2; status=1; }
done
# Table lines start with the time; the free-text note after the last '|' is cut.
if cat $OUT/quick_rtl.txt $OUT/quick_gate.txt | grep -E '^ *[0-9]' | grep -v '\$finish' \
        | sed 's/|[^|]*$//' | grep -q -E '[xXzZ?]'; then
    echo "run_quick: unknown value (x/z) or state in a table" >&2; status=1
fi
if grep -q RUNT $OUT/quick_rtl.txt $OUT/quick_gate.txt; then
    echo "run_quick: runt pulse on the pin-gated clock" >&2; status=1
fi
if diff $OUT/quick_rtl.txt $OUT/quick_gate.txt > $OUT/quick_diff.txt; then
    echo "== gate level ($OUT/sevnblram_ctrl.v): same table, line for line =="
else
    echo "== gate level differs from RTL ==" >&2; cat $OUT/quick_diff.txt >&2; status=1
fi
exit $status
