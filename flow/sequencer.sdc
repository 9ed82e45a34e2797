# CLOCK
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# Each output drives a kit buffer on its way to a level shifter: 10 fF covers
# the buffer's input and the wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# OUTPUTS
# The buffer and the level shifter take well under 2 ns, and any arrival within
# the tick is on time.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# ASYNCHRONOUS INPUTS
# up and dn come from the comparator, vdd_ok from the supply monitor and bal_en,
# rst_n and por_n from the controller, with no relation to clk. Each of the
# first five loads only the
# first stage of a synchroniser, and por_n only the clear pins of the two reset
# synchronisers, so the rest of the block leaves reset on a timed path. The
# zero input delay only gives each port a clock: a bound on the path replaces
# the clocked setup and recovery checks.
set asynchronous [get_ports {up dn bal_en rst_n vdd_ok por_n}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay 2.0 -ignore_clock_latency -from $asynchronous
# No hold or removal check, because these ports hold nothing against clk.
set_false_path -hold -from $asynchronous

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
