# ------------------------------------------------------------------------------
# constraint.sdc: golif_ctrl timing at its fastest clock
# ------------------------------------------------------------------------------
current_design golif_ctrl

# 40 kHz, the top of the 16 to 40 kHz range
set clk_period 25000
set io_share   0.2

create_clock -name clk -period $clk_period [get_ports clk]

# mode_i and test_i come from registers on the same clock, and each passes a
# synchroniser anyway. rst_n is released on the clock too.
set_input_delay  [expr {$clk_period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]
