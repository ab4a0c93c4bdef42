# ----------------------------------------------------------------------
# sg13g2_dlhq_1.tcl    High-enable D latch
# ----------------------------------------------------------------------

cell        sg13g2_dlhq_1
pins        {Q output D input GATE input}
clock_pins  {GATE}
function    {Q IQ}
latch       {names {IQ IQN} data_in D enable GATE}

arcs {
    {related D    pin Q type combinational sense positive_unate}
    {related GATE pin Q type rising_edge   sense non_unate}
}

constraints {
    {pin D related GATE kind setup}
    {pin D related GATE kind hold}
}

capacitance {D GATE}
