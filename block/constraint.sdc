# ----------------------------------------------------------------------
# constraint.sdc  clock and port timing of the oxadderdeck block
# ----------------------------------------------------------------------

set clk_period 6.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay  [expr {0.2 * $clk_period}] -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [delete_from_list [all_inputs] [get_ports clk]]
