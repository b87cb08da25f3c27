current_design trim_reg

# the stock flow passes the period to synthesis only when it is written as clk_period
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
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

# trim and lp are static levels into the core, timed as if the bus clock captured them
set core_inputs [list [get_ports trim*] [get_ports lp]]
set_output_delay -max 6.0 -clock clk $core_inputs
set_output_delay -min 0.0 -clock clk $core_inputs
set_load 0.02 $core_inputs
