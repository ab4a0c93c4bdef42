# ----------------------------------------------------------------------
# sg13g2_nand2_1.tcl    Two-input NAND, support cell for mapping
# ----------------------------------------------------------------------

cell        sg13g2_nand2_1
pins        {Y output A input B input}
function    {Y !(A*B)}

arcs {
    {related A pin Y type combinational sense negative_unate}
    {related B pin Y type combinational sense negative_unate}
}

constraints {}
capacitance {A B}
