current_design trim_reg

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the register bus launches from flip-flops on the same clock
set bus_inputs [list [get_ports rst_n] [get_ports wr_en] [get_ports wr_data*]]
set_input_delay -max 6.0 -clock clk $bus_inputs
set_input_delay -min 0.5 -clock clk $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs

# trim drives the core's steering switches, and is timed as if the bus clock captured it
set_output_delay -max 6.0 -clock clk [get_ports trim*]
set_output_delay -min 0.0 -clock clk [get_ports trim*]
set_load 0.02 [get_ports trim*]
