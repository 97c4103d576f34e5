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
# wake gate alone on CLK
set block [ord::get_db_block]
foreach name {{g_rst_dly\[0\].u_dly} {g_rst_dly\[1\].u_dly} {g_rst_dly\[2\].u_dly} u_pin u_wake u_acc_cg} {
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
close $out

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_clock_skew
