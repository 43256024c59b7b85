# Decimator constraints
current_design decim

set clk_period 976.5625
create_clock -name clk -period $clk_period [get_ports clk]

# d[8:1] changes within 30 ns after the fall of clk and holds until the next fall
set_input_delay -clock clk -clock_fall -max 30 [get_ports {d[*]}]
set_input_delay -clock clk -clock_fall -min 0 [get_ports {d[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {d[*]}]

# rst_n is asynchronous and reaches only the release retiming flip-flops, whose second stage
# gives the rest of the logic a timed release
set_false_path -from [get_ports rst_n]

# the word and its strobe are taken on the next rising edge downstream
set_output_delay -clock clk [expr {0.2 * $clk_period}] [all_outputs]
set_load 0.01 [all_outputs]
