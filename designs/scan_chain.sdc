# ----------------------------------------------------------------------
# scan_chain.sdc    Clock and boundary of the scan chain
# ----------------------------------------------------------------------

# clock
create_clock -name clk -period 4 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.05 [get_ports {clk rst_n set_n scan_enable scan_in d[*]}]

# boundary
set_input_delay  0.5   -clock clk [get_ports {rst_n set_n scan_enable scan_in d[*]}]
set_output_delay 0.5   -clock clk [get_ports {q[*]}]
set_load         0.005            [get_ports {q[*]}]
