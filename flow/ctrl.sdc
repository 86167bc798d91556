current_design ctrl

# 20 MHz from the rail's pd-gated clock; every flop takes the falling edge
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_transition 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# the comparator's latch and the supply comparison's settle within 10 ns of the rising edge
# and hold until the next
set_input_delay -clock clk -max 10.0 [get_ports {cmp sup}]
set_input_delay -clock clk -min 0.0 [get_ports {cmp sup}]

# pd asserts asynchronously and its release passes the synchroniser: only a bound on its
# way to the reset pins is kept
set_input_delay -clock clk 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# The analog side opens delivery 4 ns after the falling edge, so every output must settle
# within 3 ns of that edge at the clock pin. Timed against the next falling edge.
set_output_delay -clock clk -clock_fall -max [expr {$period - 3.0}] [all_outputs]
set_output_delay -clock clk -clock_fall -min 0.0 [all_outputs]
