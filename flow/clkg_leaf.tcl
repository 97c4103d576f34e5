# ----------------------------------------------------------------------
#  clkg_leaf.tcl   Tree built from the pin gate, CLKG on a leaf
# ----------------------------------------------------------------------
# The tree builder takes no port as a sink and leaves CLKG on the root net,
# a buffer level or two ahead of the registers whose outputs the decoder
# times from it. The port is moved onto the leaf net that clocks A_q[0], so
# that CLKG and the registers switch together, as the decoder expects.
set block [ord::get_db_block]
set port  [$block findBTerm CLKG]
set flop  [get_cells -filter "ref_name =~ sg13g2_df*" {A_q[0]*}]
if {$port eq "NULL" || [llength $flop] != 1} {
    error "clkg_leaf.tcl: CLKG port or the A_q\[0\] register not found"
}
set leaf [[[sta::sta_to_db_inst $flop] findITerm CLK] getNet]
set root [$port getNet]

# The port's name goes with it: a net named CLKG without the port would be
# written as the port in the Verilog netlist.
$port disconnect
$root rename clkg_root
$leaf rename CLKG
$port connect $leaf
puts "clkg_leaf.tcl: CLKG moved from the root net onto the leaf net of A_q\[0\]"
