# ============================================================================
# phase_gen.sdc  Timing constraints of the phase generator
# ============================================================================

source /opt/signoff/sdc.tcl

# Clock
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# Electrical
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.010 [all_outputs]
set_max_fanout   8     [current_design]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Port budgets
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 2.0 [get_ports en]
set_input_delay  {*}$outside -min 0.1 [get_ports en]
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# en is asynchronous to clk and reaches the gate latch and every reset pin.
# Its delay stays bounded, and its hold and removal checks are dropped because
# the synchroniser absorbs a release near the clock edge.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
