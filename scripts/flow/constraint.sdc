# Wake-up sequencer constraints
current_design wake_sequencer

create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# enable and rst_n open the clock gate and clear every flop at any time. The
# synchroniser takes the first gated edge, so no path from them is timed.
set_false_path -from [get_ports {enable rst_n}]

# count is held steady while the sequencer runs
set_false_path -from [get_ports {count[*]}]

# bias_en and ready drive the level shifters, which no clock samples
set_false_path -to [get_ports {bias_en ready}]
