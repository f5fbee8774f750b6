# ------------------------------------------------------------------------------
# constraint.sdc: golif_ctrl timing at its fastest clock
# ------------------------------------------------------------------------------
current_design golif_ctrl

# 40 kHz, the top of the 16 to 40 kHz range
set clk_period 25000
set io_share   0.2

create_clock -name clk -period $clk_period [get_ports clk]

# mode_i and test_i each pass a synchroniser, and rst_n is released by its
# own, so the port budgets only bound the wires to the first stages.
set_input_delay  [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
