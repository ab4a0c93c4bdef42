# ----------------------------------------------------------------------
# stimulus.test    Ramp layout of delay and constraint runs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set header {vdd 1.2 slew_lower 20 slew_upper 80}

# 50 % point of the edge of PIN that goes to VALUE, counted in order
proc edge_mid {layout pin value {which 0}} {
    lassign [dict get $layout stimulus $pin] initial edges
    set found [lmap edge [lsort -real -index 0 $edges] {
        if {[lindex $edge 2] != $value} continue
        expr {[lindex $edge 0] + [lindex $edge 1] / 2.0}
    }]
    return [lindex $found $which]
}

test ramp-1.1 {20-80 slew gives the full ramp} -body {
    format %.4f [ixora::char::ramp $header 0.0186]
} -result 0.0310

test ramp-1.2 {overlapping ramps on one pin fail} -body {
    ixora::char::pwl 1.2 0 {{1.0 0.5 1} {1.2 0.5 0}}
} -returnCodes error -match glob -result {ramps overlap*}

test ramp-1.3 {a ramp at time zero fails} -body {
    ixora::char::pwl 1.2 0 {{0.0 0.5 1}}
} -returnCodes error -match glob -result {*before the settled state}

test ramp-1.4 {pwl points in seconds} -body {
    ixora::char::pwl 1.2 0 {{1.0 0.5 1}}
} -result {[ 0 0 1e-09 0 1.5e-09 1.2 0.001 1.2 ]}

# ---- latch trials ----------------------------------------------------

test latch-1.1 {high-enable setup: D rises 0.1 ns before GATE falls} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind setup} \
        rise 0.0186 0.5 0.1]
    list [format %.4f [expr {[edge_mid $layout GATE 0] - [edge_mid $layout D 1]}]] \
        [lindex [dict get $layout stimulus GATE] 0] [lindex [dict get $layout stimulus D] 0] \
        [dict get $layout captured] [dict get $layout initial]
} -result {0.1000 1 0 1 0}

test latch-1.2 {low-enable setup: D falls 0.2 ns before GATE_N rises, RESET_B high} -body {
    set recipe [ixora::char::recipe sg13g2_dllrq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE_N kind setup} \
        fall 0.5 0.0186 0.2]
    list [format %.4f [expr {[edge_mid $layout GATE_N 1] - [edge_mid $layout D 0]}]] \
        [lindex [dict get $layout stimulus GATE_N] 0] [lindex [dict get $layout stimulus RESET_B] 0] \
        [dict get $layout captured]
} -result {0.2000 0 1 0}

test latch-1.3 {hold: the late D edge comes 0.05 ns after closing, the early one before} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind hold} \
        rise 0.0186 0.0186 0.05]
    set close [edge_mid $layout GATE 0]
    list [format %.4f [expr {[edge_mid $layout D 1] - $close}]] \
        [expr {[edge_mid $layout D 0] < $close - 1.0}] [dict get $layout captured] \
        [dict get $layout initial]
} -result {0.0500 1 0 1}

test latch-1.4 {hold with a negative offset keeps the early edge ahead of the late one} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind hold} \
        fall 2.5074 2.5074 -1.5]
    expr {[edge_mid $layout D 1] < [edge_mid $layout D 0]}
} -result 1

test latch-1.5 {window reaches past the last data ramp} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind hold} \
        rise 2.5074 0.0186 0.3]
    lassign [dict get $layout stimulus D] initial edges
    set last [lindex [lsort -real -index 0 $edges] end]
    expr {[dict get $layout stop] >= [lindex $last 0] + [lindex $last 1] + 1.0 - 1e-9}
} -result 1

# ---- flip-flop trials ------------------------------------------------

test ff-1.1 {flip-flop setup: clock pulse writes the old state, then D and CLK} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related CLK kind setup} \
        rise 0.0186 0.0186 0.12]
    set clock [edge_mid $layout CLK 1 1]
    list [format %.4f [expr {$clock - [edge_mid $layout D 1]}]] \
        [expr {[edge_mid $layout CLK 1 0] < [dict get $layout t_check]}] \
        [format %.4f [expr {[dict get $layout transfer_mid] - $clock}]] \
        [lindex [dict get $layout stimulus RESET_B] 0]
} -result {0.1200 1 0.0000 1}

test ff-1.2 {flip-flop hold: D leaves the captured value 0.03 ns after CLK} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related CLK kind hold} \
        fall 0.0186 0.0186 0.03]
    list [format %.4f [expr {[edge_mid $layout D 0] - [edge_mid $layout CLK 1 1]}]] \
        [dict get $layout captured] [dict get $layout initial]
} -result {0.0300 1 0}

test side-1.1 {no side state for a pin that the storage cannot see} -body {
    set recipe [dict create cell nokit_latch pins {Q output D input E input R input} \
        function {Q IQ} latch {names {IQ IQN} data_in D enable E clear R preset !R}]
    ixora::char::Constraint_side $recipe D E fall 0
} -returnCodes error -match glob -result {no side state lets D reach the storage through E}

cleanupTests
