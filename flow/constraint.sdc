current_design ldo_ctrl

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]

# the controller clock comes from the kit's clock gate in the top level
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports clk]

# The decisions reach this block between 0.6 ns ahead of the controller's clock edge and 0.3 ns
# after it at ss_cold, so they are given the whole period. They change no earlier than the
# comparators' clock edge, which leads the controller's by the top level's delay cells.
set decisions [get_ports {below low above}]
set_driving_cell -lib_cell sg13g2_buf_1 $decisions
set_input_delay -clock clk -max $clk_period $decisions
set_input_delay -clock clk -min 4.0 $decisions

# rst_n is asynchronous and released through the two-stage synchroniser
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports rst_n]
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs drive the array's gate inverters and the clock gate enable
set_load 0.01 [all_outputs]
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
