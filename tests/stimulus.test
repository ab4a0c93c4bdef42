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

# ---- clock gate trials ------------------------------------------------

test gate-1.1 {clock gate setup: GATE rises before CLK, GCLK starts low and ends high} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind setup} \
        rise 0.0186 0.5 0.1]
    list [format %.4f [expr {[edge_mid $layout CLK 1] - [edge_mid $layout GATE 1]}]] \
        [lindex [dict get $layout stimulus CLK] 0] [dict get $layout initial] \
        [dict get $layout captured] [dict get $layout timed_from] \
        [format %.4f [expr {[dict get $layout transfer_mid] - [edge_mid $layout CLK 1]}]]
} -result {0.1000 0 0 1 related 0.0000}

test gate-1.2 {clock gate setup with GATE falling has no output edge} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind setup} \
        fall 0.0186 0.0186 0.05]
    list [dict get $layout initial] [dict get $layout captured]
} -result {0 0}

test gate-1.3 {clock gate hold: GATE falls after CLK rises, the old enable is kept} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind hold} \
        fall 0.0186 0.0186 0.03]
    list [format %.4f [expr {[edge_mid $layout GATE 0] - [edge_mid $layout CLK 1]}]] \
        [dict get $layout initial] [dict get $layout captured]
} -result {0.0300 0 1}

test gate-1.4 {a latch transfer is timed from the data edge} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind setup} \
        rise 0.0186 0.0186 0.1]
    list [dict get $layout timed_from] \
        [format %.4f [expr {[dict get $layout transfer_mid] - [edge_mid $layout D 1]}]]
} -result {data 0.0000}

test gate-1.5 {the first edge starts 0.5 ns after the check of the start state} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind setup} \
        rise 0.0186 0.0186 0.1]
    set first 1e9
    dict for {pin entry} [dict get $layout stimulus] {
        foreach edge [lindex $entry 1] {
            set first [expr {min($first, [lindex $edge 0])}]
        }
    }
    format %.4f [expr {$first - [dict get $layout t_check]}]
} -result 0.5000

test gate-2.1 {a low output that stays in its band passes, one just past fails} -body {
    list [ixora::char::stays_in_band 1.2 0 0.119 0.0] [ixora::char::stays_in_band 1.2 0 0.121 0.0]
} -result {1 0}

test gate-2.2 {a high output that stays in its band passes, one just past fails} -body {
    list [ixora::char::stays_in_band 1.2 1 1.2 1.081] [ixora::char::stays_in_band 1.2 1 1.2 1.079]
} -result {1 0}

test gate-2.3 {a missing excursion is an error} -body {
    ixora::char::stays_in_band 1.2 0 {} 0.0
} -returnCodes error -match glob -result {*voltage '' is not a number}

test side-1.1 {no side state for a pin that the storage cannot see} -body {
    set recipe [dict create cell nokit_latch pins {Q output D input E input R input} \
        function {Q IQ} latch {names {IQ IQN} data_in D enable E clear R preset !R}]
    ixora::char::Constraint_side $recipe D E fall 0
} -returnCodes error -match glob -result {no side state lets D reach the storage through E}

cleanupTests
