# ==============================================================================
# rastia_ctrl.sdc  Timing constraints of the burst controller
# ==============================================================================
current_design rastia_ctrl

# ---------------------------------------------------------------- clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

# ---------------------------------------------------------------- ports
# The ADC side and the level shifters each get a fifth of the period.
set io_delay [expr {$clk_period * 0.2}]
set inputs   [all_inputs -no_clocks]

set_input_delay  $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load         0.01 [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
