current_design gibrel_logic

set clk_period 4.0
set io_delay [expr {0.2 * $clk_period}]
set asynchronous [get_ports {rst_n test refgood flag_latch}]

# clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay $io_delay -clock clk [all_inputs -no_clocks]
set_output_delay $io_delay -clock clk [all_outputs]

# the flow repairs against the same derate as the final timing
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n, test, refgood and flag_latch are asynchronous to clk and enter through synchronisers
# (the select and clears act at once), so they keep only a one-period bound and no hold check
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
