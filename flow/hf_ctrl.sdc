# hf_ctrl timing constraints

current_design hf_ctrl

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Bench and processor inputs
set bench_inputs [get_ports {rst_n rd addr[*] margin pgm pcol[*] recal}]
set_input_delay -clock clk -max 30.0 $bench_inputs
set_input_delay -clock clk -min 1.0 $bench_inputs

# Sense latch outputs
# The latch is transparent from T2 until the rising edge, so a column's byte may still
# move late in the cycle. Allow it until 10 ns before the edge.
set latch_inputs [get_ports {q[*] q_rep}]
set_input_delay -clock clk -max 90.0 $latch_inputs
set_input_delay -clock clk -min 1.0 $latch_inputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $bench_inputs $latch_inputs]

# Outputs into the read-phase logic
# The code bus and the selects are taken at T1, at least 12 ns after the edge, so every
# output must settle within 10 ns of it.
set_output_delay -clock clk -max [expr {$clk_period - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# extend leaves a falling-edge flip-flop and is read as a level across the next rising
# edge, so it must settle within 10 ns of the falling edge
set_output_delay -clock clk -max [expr {$clk_period / 2.0 - 10.0}] [get_ports extend]
set_output_delay -clock clk -min 0.0 [get_ports extend]
