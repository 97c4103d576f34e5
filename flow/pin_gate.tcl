# ----------------------------------------------------------------------
#  pin_gate.tcl    CLK pin and its pin gate placed and fixed
# ----------------------------------------------------------------------
# In SLEEP the clock keeps running at the pin, so the CLK net carries the pin
# gate and the wake gate only (keep_cells.tcl keeps the net unbuffered). The
# CLK pin sits on the west edge and the pin gate is fixed on the row beside it.
set block [ord::get_db_block]

# Row closest to the die's middle
set middle [expr {([$block getDieArea] ne "") ? [[$block getDieArea] yMax] / 2 : 0}]
set best ""
foreach row [$block getRows] {
    set y [lindex [$row getOrigin] 1]
    if {$best eq "" || abs($y - $middle) < abs([lindex [$best getOrigin] 1] - $middle)} {
        set best $row
    }
}
set row_x [lindex [$best getOrigin] 0]
set row_y [lindex [$best getOrigin] 1]
set dbu   [$block getDbUnitsPerMicron]

# CLK pin level with the middle of the row
set pin_y [expr {($row_y + [[$best getSite] getHeight] / 2.0) / $dbu}]
place_pin -pin_name CLK -layer Metal3 -location [list 0 $pin_y] -force_to_die_boundary

# Pin gate at the row's west end, fixed
set gate [$block findInst u_pin]
if {$gate eq "NULL"} {
    error "pin_gate.tcl: no instance u_pin in the netlist"
}
$gate setOrient [$best getOrient]
$gate setLocation $row_x $row_y
$gate setPlacementStatus FIRM
