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
}

constraints {}

capacitance {D CLK RESET_B}
