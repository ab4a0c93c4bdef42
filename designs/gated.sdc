# ----------------------------------------------------------------------
# gated.sdc    Clock and boundary of the gated register bank
# ----------------------------------------------------------------------

# clock
create_clock -name clk -period 4 [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]
set_input_transition 0.05 [get_ports {clk rst_n load din[*]}]

# boundary
# The outputs are constrained too, so that check_setup has nothing to
# report and any warning it prints fails the proof.
set_input_delay  0.5   -clock clk [get_ports {rst_n load din[*]}]
set_output_delay 0.5   -clock clk [get_ports {dout[*]}]
set_load         0.005            [get_ports {dout[*]}]
