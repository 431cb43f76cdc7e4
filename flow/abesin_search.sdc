current_design abesin_search

# CLOCK
create_clock -name clk -period 1000 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The comparator latches cmp on the rising edge of CLK and the macro's controller moves
# start and rst_n with it, within 200 ns. Every output moves on the falling edge and must be
# stable 400 ns before the next rising edge, so that the trim DAC settles for the decision.
set inputs [get_ports {rst_n start cmp}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.01 $outputs

set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max 400 $outputs
set_output_delay -clock clk -min 0 $outputs
