# ---------------------------------------------------------------------------
# constraint.sdc   timing constraints of the sequencer
# ---------------------------------------------------------------------------

current_design sequencer

set clock_period 1000

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# start and rst_n come from the tester with no timing to clk, and each
# enters through its own synchroniser
set_false_path -from [get_ports {start rst_n}]

# outputs go to the channel's level shifters and the tester
set_output_delay -clock clk -max [expr {0.2 * $clock_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
