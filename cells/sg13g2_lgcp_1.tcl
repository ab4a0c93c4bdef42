# ----------------------------------------------------------------------
# sg13g2_lgcp_1.tcl    Latch-based clock gate, positive edge
# ----------------------------------------------------------------------

cell        sg13g2_lgcp_1
pins        {GCLK output CLK input GATE input}
clock_pins  {CLK}
function    {GCLK {CLK * int_GATE}}
statetable  {inputs {CLK GATE} internal int_GATE table {L L : - : L, L H : - : H, H - : - : N}}
clock_gate  {kind latch_posedge clock CLK enable GATE output GCLK}

arcs {
    {related CLK pin GCLK type combinational sense positive_unate}
}

constraints {
    {pin GATE related CLK kind setup}
    {pin GATE related CLK kind hold}
}

capacitance {CLK GATE}
