# ----------------------------------------------------------------------
# sg13g2_inv_1.tcl    Inverter, support cell for mapping and paths
# ----------------------------------------------------------------------

cell        sg13g2_inv_1
pins        {Y output A input}
function    {Y !A}

arcs {
    {related A pin Y type combinational sense negative_unate}
}

constraints {}
capacitance {A}
