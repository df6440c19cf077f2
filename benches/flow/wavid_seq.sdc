current_design wavid_seq

create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set macro_inputs [get_ports {sleep re we raddr[*] wdata[*]}]
set soc_outputs [get_ports {key[*] key_valid test_done test_pass busy}]
set soc_inputs [get_ports {rst_n start mode}]

set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n start mode dout[*]}]
set_load 0.03 $macro_inputs
set_load 0.02 $soc_outputs

# interface, all on the falling edge
# dout settles within the slowest decision (12.6 ns at ss) after the rising edge, 50 ns after the launching fall.
# sleep can also pull it low through the macro's isolation gate just after a fall.
set_input_delay -clock clk -clock_fall -max 65 [get_ports {dout[*]}]
set_input_delay -clock clk -clock_fall -min 0.3 [get_ports {dout[*]}]

# soc side
set_input_delay -clock clk -clock_fall -max 40 $soc_inputs
set_input_delay -clock clk -clock_fall -min 0.5 $soc_inputs

# the macro takes its inputs at the rising edge, 50 ns after the launching fall, and needs 5 ns of setup.
# each value must also hold 0.5 ns past the fall that replaces it, until the macro's write phase has closed.
set_output_delay -clock clk -clock_fall -max 55 $macro_inputs
set_output_delay -clock clk -clock_fall -min -0.5 $macro_inputs

set_output_delay -clock clk -clock_fall -max 40 $soc_outputs
set_output_delay -clock clk -clock_fall -min 0 $soc_outputs
