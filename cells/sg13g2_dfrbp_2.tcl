# ----------------------------------------------------------------------
# sg13g2_dfrbp_2.tcl    Rising-edge D flip-flop with active-low reset
# ----------------------------------------------------------------------

cell        sg13g2_dfrbp_2
pins        {Q output Q_N output D input CLK input RESET_B input}
clock_pins  {CLK}
function    {Q IQ Q_N IQN}
ff          {names {IQ IQN} next_state D clocked_on CLK clear !RESET_B}

arcs {
    {related CLK     pin Q   type rising_edge sense non_unate}
    {related CLK     pin Q_N type rising_edge sense non_unate}
    {related RESET_B pin Q   type clear       sense positive_unate}
    {related RESET_B pin Q_N type preset      sense negative_unate}
}

# The release of RESET_B is its rise, so recovery and removal have a
# rise table alone, as the kit writes them. The D hold runs one group an
# edge, so its two tables can run side by side.
constraints {
    {pin D       related CLK kind setup}
    {pin D       related CLK kind hold     edges rise}
    {pin D       related CLK kind hold     edges fall}
    {pin RESET_B related CLK kind recovery edges rise}
    {pin RESET_B related CLK kind removal  edges rise}
}

capacitance {D CLK RESET_B}
