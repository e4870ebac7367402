# March C- controller constraints

current_design march_bist

# clock
set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_load 0.010 [all_outputs]

# control inputs
set control_inputs [get_ports {reset_n start}]
set_input_delay -clock clk -max 2.0 $control_inputs
set_input_delay -clock clk -min 0.0 $control_inputs

# Take the macro's Q at its fast-mode access limit, and let it change right at the edge for hold,
# well before the shortest clock to Q of the datasheet (1.24 ns, nominal devices, no mismatch).
set read_data [get_ports {sram_q[*]}]
set_input_delay -clock clk -max 4.5 $read_data
set_input_delay -clock clk -min 0.0 $read_data

# Give the macro's inputs 0.5 ns of setup and 0.5 ns of hold, which cover its worst fast-mode figures
# over the slow and the fast end (0.052 ns setup, and 0.417 ns hold of D at ss, 1.62 V, -20 C, in
# the input timing page) with room for the wires to the macro.
set macro_inputs [get_ports {sram_en sram_we sram_a[*] sram_d[*]}]
set_output_delay -clock clk -max 0.5 $macro_inputs
set_output_delay -clock clk -min -0.5 $macro_inputs

# status outputs
set status_outputs [get_ports {done fail}]
set_output_delay -clock clk -max 2.0 $status_outputs
set_output_delay -clock clk -min 0.0 $status_outputs
