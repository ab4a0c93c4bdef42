# ----------------------------------------------------------------------
# pipeline.sdc    Clock and boundary of the latch pipeline
# ----------------------------------------------------------------------

# clock
# The clock falls 0.2 ns after the launching edge, so the low-enable latch
# is open before its data arrives and has to borrow.
create_clock -name clk -period 4 -waveform {0 0.2} [get_ports clk]
set_clock_transition 0.05 [get_clocks clk]

# write_path_spice takes the clock ramp from the port slew, not from the
# clock transition, so the port is given the same value.
set_input_transition 0.05 [get_ports {clk din enable rst_n}]

# held inputs
# Constants also set the side pins in the exported deck. Left unknown,
# RESET_B would be tied low there and hold the flop in reset.
set_case_analysis 1 [get_ports {rst_n enable}]

# boundary
# rst_n has a delay too, so that the recovery and removal of the launch
# flop are timed once its constant is lifted
set_input_delay  0     -clock clk [get_ports {din rst_n}]
set_output_delay 0     -clock clk [get_ports dout]
set_load         0.005            [get_ports dout]
