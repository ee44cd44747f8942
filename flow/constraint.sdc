# ----------------------------------------------------------------------------
# constraint.sdc : timing constraints of the trim register
# ----------------------------------------------------------------------------

current_design riecomp_trim

# clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# drivers and loads
# Each output drives the gates of both trim banks (about 70 fF) and their wiring.
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.1 [all_outputs]

# port budgets, 20 % of the period
set_input_delay  -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  -clock clk -min 0.5                        $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0                        [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
