# ----------------------------------------------------------------------
# proof_points.tcl    Unseen constraint points of the proof
# ----------------------------------------------------------------------

# Constrained pin slew and related pin slew in ns. Each lies off every
# index point of the written tables; the second pair lies in the last
# interval of both axes.
points {
    {0.0913 0.347}
    {1.87   2.11}
}

bound_ns 0.005
