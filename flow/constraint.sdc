current_design ldo_ctrl

set clk_period 5.0

create_clock -name clk -period $clk_period [get_ports clk]

# the controller clock comes from the kit's clock gate in the top level
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports clk]

# Decision arrival measured at ss_cold, 0.8 V, 0.5 mV on the transistors with seven delay cells in the
# controller's clock path, scaled to the slow Liberty by 3.21. They change no earlier than the
# comparators' clock edge.
set zone_decisions [get_ports {below above}]
set decisions [get_ports {below low above}]
set_driving_cell -lib_cell sg13g2_buf_1 $decisions
set_input_delay -clock clk -max 4.1 $zone_decisions
set_input_delay -clock clk -max 4.3 [get_ports low]
set_input_delay -clock clk -min 3.0 $decisions

# the sink's flags come from continuous-time comparators and each meets one synchroniser flip-flop
set flags [get_ports {starved over}]
set_driving_cell -lib_cell sg13g2_buf_1 $flags
set_input_delay -clock clk 0.0 $flags
set_max_delay -ignore_clock_latency 1.0 -from $flags
set_false_path -hold -from $flags

# RESUME is asynchronous and meets a two-stage synchroniser
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports resume]
set_input_delay -clock clk 0.0 [get_ports resume]
set_max_delay -ignore_clock_latency 1.0 -from [get_ports resume]
set_false_path -hold -from [get_ports resume]

# SLEW and RESUME_CODE are configuration pins, held while they are read on a wake or a resume
set configuration [get_ports {slew[*] resume_code[*]}]
set_driving_cell -lib_cell sg13g2_buf_1 $configuration
set_input_delay -clock clk 0.0 $configuration
set_false_path -hold -from $configuration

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
