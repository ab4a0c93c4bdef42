# ----------------------------------------------------------------------
# kit_points.tcl    Points where a written table and the kit's differ
# ----------------------------------------------------------------------

# A corner, then its points. Each names a table by cell, pin, related
# pin, timing type and table name, a point (constrained pin slew x,
# related pin slew y, in ns) and why the written value differs from the
# kit's there. The characterisation report gives both values at each.

typ_1p20V_25C {
    {cell sg13g2_sdfbbp_1 pin SCE related CLK type hold_rising table rise_constraint x 1.263 y 0.0186
     why {signoff's arcs check of the kit's own library (signoff 1.6c, arcs only) finds the cell still failing at -367.4 ps there, with D high, SCD low and Q low before the trial, that is, 19.4 ps after the kit's value. The written value is the least separation at which Q reaches and keeps the value that SCE selected before its rise, under both pairs of D and SCD after a 0.5 ns gap, the most cautious history of the screen. The kit's library does not say under which side state or definition its table was taken.}}
}
