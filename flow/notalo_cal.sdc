current_design notalo_cal

# CLOCK
set period 31.25
create_clock -name cal_clk -period $period [get_ports CAL_CLK]
set_clock_uncertainty -setup 0.2 [get_clocks cal_clk]
set_clock_uncertainty -hold 0.05 [get_clocks cal_clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# ANALOG SIDE'S PART OF THE PERIOD
# The comparator's latch output settles up to 10 ns after the edge that clocks it, and the bank and
# the detector take the first 10 ns after an edge that moves the code, so the logic keeps about a third
# of the period each way
set inputs [all_inputs -no_clocks]
set_input_delay -clock cal_clk -max 10.0 $inputs
set_input_delay -clock cal_clk -min 0.0 $inputs
set_output_delay -clock cal_clk -max 10.0 [all_outputs]
set_output_delay -clock cal_clk -min 0.0 [all_outputs]
