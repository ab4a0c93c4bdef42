# ----------------------------------------------------------------------
# sg13g2_buf_1.tcl    Buffer, support cell for mapping and paths
# ----------------------------------------------------------------------

cell        sg13g2_buf_1
pins        {X output A input}
function    {X A}

arcs {
    {related A pin X type combinational sense positive_unate}
}

constraints {}
capacitance {A}
