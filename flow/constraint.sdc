# ----------------------------------------------------------------------
#  constraint.sdc  Timing of the control logic, 100 MHz
# ----------------------------------------------------------------------
set period 10.0

# CLK at the pin
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# CLKG forwarded to the decoder, which starts its word-line timing from it.
# Its latency is traced through the clock pins of the pin gate, the access
# clock gate and the port's kit gate only; without -combinational the timer
# also follows the enable flops' clock-to-Q into it. No clock is defined on a
# gate's own output, which would hide that gate's enable check.
create_generated_clock -name clkg -combinational -source [get_ports CLK] -divide_by 1 \
    [get_ports CLKG]

# Duty 40 to 60 %: a half-cycle path loses 1 ns of its 5 ns phase either way,
# and so do the inputs, which change at the falling edge
set duty_loss [expr {0.1 * $period}]
set_clock_uncertainty -rise_from [all_clocks] -fall_to [all_clocks] $duty_loss
set_clock_uncertainty -fall_from [all_clocks] -rise_to [all_clocks] $duty_loss

# Derate 5 %, early and late, cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs change at the falling edge of CLK, from a kit buf_2
set inputs [get_ports {RST_N PD EN WE A[*] D[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports CLK]
set_input_delay -clock clk -clock_fall 0.0 $inputs

# Outputs into the decoder: they must change within 0.40 ns after CLKG's edge
# at the port, never before it. The decoder's WLEN chain rises about 0.13 ns
# after ACC has fallen at slow, and a register's clock-to-Q at the slow
# Liberty is about 0.31 ns, so about 0.1 ns of tree skew is left. Both checks
# fall on the same edge (multicycle 0 for setup, -1 for hold).
set decoded [get_ports {A_q[*] D_q[*] RD WR ACC}]
set_output_delay -clock clkg -max -0.40 $decoded
set_output_delay -clock clkg -min  0.00 $decoded
set_multicycle_path -setup 0  -to $decoded
set_multicycle_path -hold  -1 -to $decoded

# Other outputs: sampled by the macro's own blocks and by an outside flop at
# the next rising edge of CLK
set steady [get_ports {HDR1_N HDR2_N CLAMP PCH_FORCE ISO READY}]
set_output_delay -clock clk -max 1.0 $steady
set_output_delay -clock clk -min 0.0 $steady

# Loads: a few gate inputs and the wire
set_load 0.010 [all_outputs]

# RST_N clears RD, WR and the address and data registers asynchronously; the
# order of that clear is shown on transistors by the reset bench
set_false_path -from [get_ports RST_N] -to $decoded

# Clock gates. The kit gates carry their enable checks in the Liberty, and the
# timer infers the check of the access clock gate (an AND). It infers none for
# the pin gate, whose enable comes from a flop clocked by the gate's own
# output, so that check is written out: the enable must settle before CLK
# rises (setup, one cycle after the falling edge that launches it) and move
# only after CLK has fallen (hold, at that same falling edge). The timer warns
# that u_pin/B is no endpoint where it reads the multicycles, and applies them
# to the data check all the same.
set_data_check -rise_from [get_pins u_pin/A] -to [get_pins u_pin/B] -setup 0.0
set_data_check -fall_from [get_pins u_pin/A] -to [get_pins u_pin/B] -hold 0.0
set_multicycle_path -setup 1 -to [get_pins u_pin/B]
set_multicycle_path -hold -1 -to [get_pins u_pin/B]
