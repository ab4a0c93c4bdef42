# ----------------------------------------------------------------------
# sg13g2_dllrq_1.tcl    Low-enable D latch with active-low reset
# ----------------------------------------------------------------------

cell        sg13g2_dllrq_1
pins        {Q output D input GATE_N input RESET_B input}
clock_pins  {GATE_N}
function    {Q IQ}
latch       {names {IQ IQN} data_in D enable !GATE_N clear !RESET_B}

arcs {
    {related D       pin Q type combinational sense positive_unate}
    {related GATE_N  pin Q type falling_edge  sense non_unate}
    {related RESET_B pin Q type clear         sense positive_unate}
    {related RESET_B pin Q type preset        sense positive_unate}
}

# The release of RESET_B is its rise, so recovery and removal have a
# rise table alone, as the kit writes them
constraints {
    {pin D       related GATE_N kind setup}
    {pin D       related GATE_N kind hold}
    {pin RESET_B related GATE_N kind recovery edges rise}
    {pin RESET_B related GATE_N kind removal  edges rise}
}

capacitance {D GATE_N RESET_B}
