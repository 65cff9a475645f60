current_design selector

# 6.78 MHz carrier clock
set clk_period 147.49
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set inputs [get_ports {full1 full2 rst_n}]
set outputs [get_ports {en_n en_p fw fast}]

set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 $outputs

# FULL comes from the output comparators and is not timed to CLK. FULL and the
# reset are given 20 ns after either edge, which the selector meets with wide margin.
set_input_delay -clock clk -max 20 $inputs
set_input_delay -clock clk -min 0 $inputs
set_input_delay -clock clk -clock_fall -max 20 -add_delay [get_ports {full1 full2}]
set_input_delay -clock clk -clock_fall -min 0 -add_delay [get_ports {full1 full2}]

# FULL has no hold relation to CLK, and a hold repair on it would put delay cells into
# the stop path (FULL to fw and the enables), so its hold checks are dropped.
set_false_path -hold -from [get_ports {full1 full2}]

# level shifters and drivers
set_output_delay -clock clk -max 10 $outputs
set_output_delay -clock clk -min 0 $outputs

# Nothing downstream samples the outputs, so their hold checks are dropped to keep the
# flow from padding the clock-to-fw path with delay cells.
set_false_path -hold -to $outputs

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
