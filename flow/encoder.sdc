# delays count from the clk rising edge at the stage's clk pin, which is the clk port

# 10 MS/s: one code every 100 ns
create_clock -name clk -period 100 [get_ports clk]

# on-chip variation: 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the comparators decide after lat rises, at most 55 ns after the clk rising edge that starts the cycle
set_input_delay -max 55 -clock clk [get_ports {q[*]}]
# they hold their decision until lat falls, 1.17 ns after clk rises at ff and 1.83 ns at ss (clockgen bench,
# schematic, signoff run of signoff/mdac.toml); the row lat_hold of signoff/mdac.toml holds it at 1.15 ns or more at every corner, the figure
# typed here; q is registered on that edge, so its hold check is against lat falling
set_input_delay -min 1.15 -clock clk [get_ports {q[*]}]

# rst_n is asynchronous and released by the system long before the first clk edge: no clock relation, only a
# bound of one period on the reset net, and no removal check
set_max_delay 100 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the back end registers code on the next clk rising edge and keeps half the period for its own path
set_output_delay -max 50 -clock clk [get_ports {code[*]}]
set_output_delay -min 0 -clock clk [get_ports {code[*]}]

# inputs come from the stage's small logic drivers; code drives the back end's input gates and their wiring,
# 5 fF (the Liberty's unit is the pF)
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]
