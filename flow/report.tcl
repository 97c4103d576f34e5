# ----------------------------------------------------------------------
#  report.tcl      Routed control logic timed at one corner
# ----------------------------------------------------------------------
# Run by flow/run.sh with CORNER, LIB_FILE, ROUTED_ODB, RCX_RULES, SDC_FILE,
# REPORT and SPEF set, and VERILOG for the routed netlist without fillers.
# One corner a session, so that a forwarded clock's latency never mixes two
# corners.
foreach name {CORNER LIB_FILE ROUTED_ODB RCX_RULES REPORT SDC_FILE SPEF} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "report.tcl: $name is not set"
    }
}

read_liberty $::env(LIB_FILE)
read_db $::env(ROUTED_ODB)
read_sdc $::env(SDC_FILE)

# Structure the flow must keep: the reset delay chain, the pin gate and the
# wake gate alone on CLK, and the clock gates
set kit_gates {u_cg_seq u_cg_sync u_cg_port u_cg_addr u_cg_d0 u_cg_d1 u_cg_d2 u_cg_d3}
set block [ord::get_db_block]
foreach name [concat {{g_rst_dly\[0\].u_dly} {g_rst_dly\[1\].u_dly} {g_rst_dly\[2\].u_dly}} \
                  u_pin u_wake u_acc_cg u_acc_cg2 $kit_gates] {
    if {[$block findInst $name] eq "NULL"} {
        error "report.tcl: instance $name is missing from the routed netlist"
    }
}
set on_clk {}
foreach iterm [[$block findNet CLK] getITerms] {
    lappend on_clk [[$iterm getInst] getName]
}
if {[lsort $on_clk] ne {u_pin u_wake}} {
    error "report.tcl: the CLK net carries $on_clk, not the pin and wake gates alone"
}

# Each kit gate drives register clock pins straight (and CLKG the port), and
# the access clock gates drive kit gates alone: a buffer there would switch
# with every pulse and skew CLKG against the registers that the decoder times
# from it
foreach name $kit_gates {
    set net [[[$block findInst $name] findITerm GCLK] getNet]
    foreach iterm [$net getITerms] {
        set load [$iterm getInst]
        if {[$load getName] eq $name} {
            continue
        }
        if {![string match sg13g2_dfrbp* [[$load getMaster] getName]]
            || [[$iterm getMTerm] getName] ne "CLK"} {
            error "report.tcl: $name drives [$load getName], not register clocks alone"
        }
    }
}
foreach name {u_acc_cg u_acc_cg2} {
    foreach iterm [[[[$block findInst $name] findITerm X] getNet] getITerms] {
        set load [$iterm getInst]
        if {[$load getName] ne $name && [lsearch -exact $kit_gates [$load getName]] < 0} {
            error "report.tcl: $name drives [$load getName], not kit clock gates alone"
        }
    }
}
if {[[[$block findBTerm CLKG] getNet] getName] ne [[[[$block findInst u_cg_port] findITerm GCLK] getNet] getName]} {
    error "report.tcl: the CLKG port is not on the output of u_cg_port"
}
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Wire loads from the routed layout
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES) -lef_res
write_spef $::env(SPEF)
read_spef $::env(SPEF)
if {[info exists ::env(VERILOG)] && $::env(VERILOG) ne ""} {
    set physical {}
    foreach lib [[ord::get_db] getLibs] {
        foreach master [$lib getMasters] {
            if {[string match "sg13g2_fill_*" [$master getName]] || [string match "sg13g2_decap_*" [$master getName]]} {
                lappend physical [$master getName]
            }
        }
    }
    write_verilog -remove_cells $physical $::env(VERILOG)
}

# Worst slack of one kind over a set of path ends, or of every path
proc worst {kind args} {
    set paths [find_timing_paths -path_delay $kind -group_path_count 1 -sort_by_slack {*}$args]
    if {[llength $paths] == 0} {
        return ""
    }
    return [format "%.4f" [get_property [lindex $paths 0] slack]]
}

set dbu   [$block getDbUnitsPerMicron]
set core  [$block getCoreArea]
set area  [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]

set out [open $::env(REPORT) w]
puts $out "corner = $::env(CORNER)"
puts $out "setup_slack_ns = [worst max]"
puts $out "hold_slack_ns = [worst min]"
puts $out "core_area_um2 = [format %.1f $area]"

# Pin timing for the datasheet: data inputs change at CLK's falling edge, so
# a slack s gives setup and hold of 4 - s before and after the next rising
# edge at the pin (5 ns half period less the 1 ns duty allowance).
set data [get_ports {EN WE A[*] D[*]}]
puts $out "pin_setup_ns_data = [format %.3f [expr {4.0 - [worst max -from $data]}]]"
puts $out "pin_hold_ns_data = [format %.3f [expr {4.0 - [worst min -from $data]}]]"

# Clock gates: setup and hold slack of each enable against its gate's clock.
# The kit gates' checks come from their Liberty, the access clock gates' are
# inferred and the pin gate's is written in the SDC; an enable without a
# check stops the run.
set enables {u_pin B u_acc_cg B u_acc_cg2 B}
foreach name $kit_gates {
    lappend enables $name GATE
}
puts $out "gating_gates = [expr {[llength $enables] / 2}]"
foreach {name pin} $enables {
    foreach {kind check} {max setup min hold} {
        set slack [worst $kind -to [get_pins $name/$pin]]
        if {$slack eq ""} {
            close $out
            error "report.tcl: the enable of clock gate $name has no $check check"
        }
        puts $out "gating_${check}_ns_$name = $slack"
    }
}
close $out

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
foreach {name pin} $enables {
    report_checks -path_delay min_max -to [get_pins $name/$pin] -digits 3
}
report_clock_skew
