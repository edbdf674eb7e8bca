#------------------------------------------------------------------------------
# tune_ctrl.sdc  constraints of tune_ctrl in the stock flow
#------------------------------------------------------------------------------
current_design tune_ctrl

#---------------------------------------------------------------- clock
# run is clocked on the falling edge, so its paths get half a period
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

#---------------------------------------------------------------- ports
# en and clk_ok clear the registers asynchronously. Their release is timed as
# recovery and removal against clk, as if launched by logic on the same clock.
set inputs  [all_inputs -no_clocks]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

set_input_delay  -max [expr {0.2 * $period}] -clock clk $inputs
set_input_delay  -min 0.5                    -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0                    -clock clk $outputs

#---------------------------------------------------------------- electrical
set_max_transition 1.0 [current_design]
