# tuplatch_ctrl at 200 MHz

current_design tuplatch_ctrl

set clk_period 5.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port timing
# The bench's requests, reset release included, change 1 ns after the rising edge. dout is decided in the
# access phase: for a read (80 mV) at ss_cold SE rises 0.53 ns after the CLK fall and the latch decides within
# 0.56 ns, so dout settles 3.6 ns after the rising edge; it is given 4.0 ns. A calibration decision within a
# fraction of a millivolt of the trip point can settle later, and then either value leaves the search within
# a step. Our outputs set up the next access and must settle 1.2 ns after the rising edge, because in
# calibration a new trim code must switch the amplifier's trim lines, and its D nodes must recover, before SE
# (calibration_late). They hold until the rising edge, because the word line and the write pulse end before it.
set inputs [delete_from_list [all_inputs] [get_ports {clk dout}]]
set_input_delay 1.0 -clock clk $inputs
set_input_delay 4.0 -clock clk [get_ports dout]
set_output_delay -max 3.8 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.01 [all_outputs]

# On-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
