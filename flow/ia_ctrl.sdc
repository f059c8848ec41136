# ia_ctrl constraints

current_design ia_ctrl

# Chopping clock, 4 kHz
set clk_period 250000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Port budgets
set io_delay [expr {0.1 * $clk_period}]
set data_inputs [get_ports {en tm[*]}]
set_input_delay -max $io_delay -clock clk $data_inputs
set_input_delay -min 0 -clock clk $data_inputs
set_input_transition 0.5 $data_inputs
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# EN clears the reset synchroniser at any time and its release is retimed
# there, so no recovery or removal check applies to the port.
set_false_path -from [get_ports en]

# Derate every delay by 5 % against the check
set_timing_derate -early 0.95
set_timing_derate -late 1.05
