current_design sram_ctrl

# the flow reads the period for ABC from a variable of this name
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

set data_inputs [all_inputs -no_clocks]
set_input_transition 0.1 [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs

# Inputs may change up to half a cycle after the edge, as the macro's benches drive them,
# and at once from a register on the same clock.
set_input_delay -max [expr {$clk_period / 2}] -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs

# The timing block holds ACC back by a replica of the registers' clock-to-Q (1.09 ns at ss
# on the first-cut schematic, in the architecture's timing budget), and the decoder and the
# write path take the outputs only after ACC, so every output must settle within 1.0 ns of CLK.
set_output_delay -max [expr {$clk_period - 1.0}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]
