# ----------------------------------------------------------------------
#  keep_cells.tcl  Kit cells and clock nets kept from the resizer
# ----------------------------------------------------------------------
# The pin gate stays on its fixed place as written. Timing-driven global
# placement would remove every buffer that it finds, the reset delay chain of
# the address and data registers among them, so it is off (config.mk), and
# flow/report.tcl checks that the chain is still there.
set_dont_touch [get_cells u_pin]

# Nothing but the pin gate and the wake gate on CLK: every buffer there would
# switch in SLEEP.
set_dont_touch [get_nets CLK]

# The clock tree is the RTL's: the pin gate, the access clock gates and the
# kit clock gates each drive their loads straight, and a buffer on one of
# these nets would switch every cycle or skew CLKG against the registers.
set gates [get_cells {u_acc_cg* u_cg_*}]
if {[llength $gates] != 10} {
    error "keep_cells.tcl: [llength $gates] clock gates found, 10 expected"
}
set_dont_touch $gates
set_dont_touch [get_nets -of_objects [get_pins {u_pin/X u_acc_cg*/X u_cg_*/GCLK}]]

# The falling-edge flops share one inverter on the pin-gated clock. Kept, the
# flow does not clone it next to each flop, where every clone would switch
# every cycle.
set loads [get_pins -of_objects [get_nets pclk] -filter "direction == input"]
set inverters [get_cells -of_objects $loads -filter "ref_name =~ sg13g2_inv_*"]
if {[llength $inverters] != 1} {
    error "keep_cells.tcl: [llength $inverters] inverters on the pin-gated clock, 1 expected"
}
set_dont_touch $inverters
