# ----------------------------------------------------------------------
#  clock_tree.tcl  Clock tree kept as the RTL wrote it
# ----------------------------------------------------------------------
# The pin gate, the access clock gates and the kit clock gates drive their
# loads straight, none more than the Liberty's fanout limit of 8, and CLKG
# must leave through a gate like those of the registers that the decoder times
# from it. The tree builder would put a root buffer on each clock net, so the
# flow's call to it only marks the clocks propagated for the timing repair.
rename clock_tree_synthesis {}
proc clock_tree_synthesis {args} {
    set_propagated_clock [all_clocks]
    puts "clock_tree.tcl: the clock gates drive their registers straight, no tree built"
}
