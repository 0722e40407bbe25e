# sar_trim constraints

set period 1000.0
set input_budget 200.0
set output_budget 200.0

# Clock from the tester
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Drivers and loads
# Every output drives a sky130_fd_sc_hd__buf_2 input (1.8 fF) through a short wire.
set clocked_inputs [get_ports {rst_n cmp trim_in[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk start por_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $clocked_inputs
set_load 0.005 $outputs

# Tester and comparator inputs
set_input_delay -clock clk -max $input_budget $clocked_inputs
set_input_delay -clock clk -min 0.0 $clocked_inputs

# Asynchronous start
# start has no relation to clk and enters the two-flop synchroniser, so its hold check is
# removed and only its path to the first stage is bounded.
set_input_delay -clock clk 0.0 [get_ports start]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports start]
set_false_path -hold -from [get_ports start]

# Power-on reset
# por_n comes from the analog power-on reset with no relation to clk. It releases only
# while the logic idles, so its paths into the flops' asynchronous clears are not timed.
set_input_delay -clock clk 0.0 [get_ports por_n]
set_false_path -from [get_ports por_n]

# Outputs to the analog blocks and the tester
set_output_delay -clock clk -max $output_budget $outputs
set_output_delay -clock clk -min 0.0 $outputs

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
