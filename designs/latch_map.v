// ----------------------------------------------------------------------
// latch_map.v    Low-enable latch onto the resettable latch
// ----------------------------------------------------------------------

// dfflibmap finds no cell for a plain low-enable latch and would build one
// from the high-enable latch and an inverter on the enable. The latch is
// rewritten as the reset variant with the reset held inactive, which
// dfflibmap matches directly to sg13g2_dllrq_1 with RESET_B tied high.
module \$_DLATCH_N_ (input E, input D, output Q);
    \$_DLATCH_NN0_ _TECHMAP_REPLACE_ (.E(E), .R(1'b1), .D(D), .Q(Q));
endmodule
