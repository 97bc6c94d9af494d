# CLOCK
create_clock -name clk -period 100 [get_ports clk]

# DRIVERS AND LOADS
# Each output drives a kit buffer on vddl and the wire to its level shifter.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator decides within 40 ns of cmpclk's rise, and cmpclk leaves the block a few ns after
# the edge. Its latch holds the last decision until the next strobe.
set_input_delay {*}$outside -max 45.0 [get_ports cmp]
set_input_delay {*}$outside -min 1.0 [get_ports cmp]

# The sensor's column timing moves rd_clamp and rd_sample just after each edge.
set_input_delay {*}$outside -max 5.0 [get_ports {rd_clamp rd_sample}]
set_input_delay {*}$outside -min 0.0 [get_ports {rd_clamp rd_sample}]

# Kit buffer and up-shifter
set_output_delay {*}$outside -max 5.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
set_input_delay {*}$outside 0.0 [get_ports rst_n]

# rst_n only clears the two-flop synchroniser, whose second stage takes up a release that lands in
# the recovery window. The path keeps a bound and loses only its hold and removal checks.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
