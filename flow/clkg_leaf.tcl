# ----------------------------------------------------------------------
#  clkg_leaf.tcl   Tree built from the pin gate, CLKG on a leaf
# ----------------------------------------------------------------------
set block [ord::get_db_block]

# Merge a buffer's output net into its input net and delete the buffer
proc bypass {block inst} {
    set in  [[$inst findITerm A] getNet]
    set out [[$inst findITerm X] getNet]
    set name [$inst getName]
    foreach iterm [$out getITerms] {
        if {[[$iterm getInst] getName] ne $name} {
            $iterm disconnect
            $iterm connect $in
        }
    }
    foreach bterm [$out getBTerms] {
        $bterm disconnect
        $bterm connect $in
    }
    odb::dbInst_destroy $inst
    odb::dbNet_destroy $out
    puts "clkg_leaf.tcl: $name bypassed"
}

# The tree builder gives the access clock gate, its one non-register sink on
# pclk, a root and a leaf buffer of its own. Both only add delay to CLKG,
# which the decoder and the read access wait for, so they are taken out and
# the pin gate drives the clock gate.
set gate [$block findInst u_acc_cg]
while {1} {
    set driver ""
    foreach iterm [[[$gate findITerm A] getNet] getITerms] {
        if {[$iterm isOutputSignal]} {
            set driver [$iterm getInst]
        }
    }
    if {$driver eq "" || ![string match "clkbuf_*" [$driver getName]]
        || [llength [[[$driver findITerm X] getNet] getITerms]] != 2} {
        break
    }
    bypass $block $driver
}

# The tree builder takes no port as a sink and leaves CLKG on the root net,
# a buffer level ahead of the registers whose outputs the decoder times from
# it. The port is moved onto the leaf net that clocks A_q[0], so that CLKG
# and the registers switch together, as the decoder expects.
set port [$block findBTerm CLKG]
set flop [get_cells -filter "ref_name =~ sg13g2_df*" {A_q[0]*}]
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
