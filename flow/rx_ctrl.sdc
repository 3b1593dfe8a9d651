# clocks
# clk125 is declared on the output of the kept buffer after the divider, because the tree builder
# stops on a generated clock at a register's own output
create_clock -name clk250 -period 4.0 [get_ports clk250_i]
create_generated_clock -name clk125 -source [get_ports clk250_i] -divide_by 2 \
  [get_pins u_clk125_buffer.u_cell/X]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# demultiplexer loads, held to arrive 1 ns after each rising clk250 edge, taken on the falling one
set_input_delay 1.0 -clock clk250 [get_ports {data_e_i[*] data_o_i[*] err_e_i err_o_i}]

# register port, synchronous to clk125
set_input_delay 2.0 -clock clk125 [get_ports {reg_addr_i[*] reg_write_i reg_wdata_i[*]}]
set_output_delay 2.0 -clock clk125 [get_ports {reg_rdata_o[*] word_o[*]}]

# codes to the analog channels, given half a clk250 period
set_output_delay 2.0 -clock clk250 [get_ports {ctle_code_o[*] short_en_o seg_*_o[*] bin_*_o[*]}]

# the reset is synchronised inside on clk250
set_input_delay 0.0 -clock clk250 [get_ports rst_ni]
set_false_path -from [get_ports rst_ni]

set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
