current_design ape_sar

set clk_period 500
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]

# PORTS
# A fifth of the period outside the block on each side, as in the flow's example design (gcd)
set inputs [all_inputs -no_clocks]
set_input_delay [expr {$clk_period * $io_fraction}] -clock clk $inputs
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# LIMITS
set_max_fanout 8 [current_design]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
