# ----------------------------------------------------------------------
#  keep_cells.tcl  Kit cells and clock nets kept from the resizer
# ----------------------------------------------------------------------
# The pin gate stays on its fixed place as written. Timing-driven global
# placement would remove every buffer that it finds, the reset delay chain of
# the address and data registers among them, so it is off (config.mk), and
# flow/report.tcl checks that the chain is still there.
set_dont_touch [get_cells u_pin]

# Nothing but the pin gate and the wake gate on CLK: every buffer there would
# switch in SLEEP. The wake gate stays free, so that the ports on its other
# inputs keep their buffers.
set_dont_touch [get_nets CLK]

# A resizer buffer on the CLKG net makes the tree builder skip that net
# (CTS-0105), so the net is kept from buffering until the tree is built.
set_dont_touch [get_nets CLKG]
