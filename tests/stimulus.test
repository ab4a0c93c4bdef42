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
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind setup history held} \
        rise 0.0186 0.5 0.1]
    list [format %.4f [expr {[edge_mid $layout GATE 0] - [edge_mid $layout D 1]}]] \
        [lindex [dict get $layout stimulus GATE] 0] [lindex [dict get $layout stimulus D] 0] \
        [dict get $layout captured] [dict get $layout initial]
} -result {0.1000 1 0 1 0}

test latch-1.2 {low-enable setup: D falls 0.2 ns before GATE_N rises, RESET_B high} -body {
    set recipe [ixora::char::recipe sg13g2_dllrq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE_N kind setup history held} \
        fall 0.5 0.0186 0.2]
    list [format %.4f [expr {[edge_mid $layout GATE_N 1] - [edge_mid $layout D 0]}]] \
        [lindex [dict get $layout stimulus GATE_N] 0] [lindex [dict get $layout stimulus RESET_B] 0] \
        [dict get $layout captured]
} -result {0.2000 0 1 0}

test latch-1.3 {hold: the late D edge comes 0.05 ns after closing, with no output edge} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind hold history 2.0} \
        rise 0.0186 0.0186 0.05]
    set close [edge_mid $layout GATE 0]
    list [format %.4f [expr {[edge_mid $layout D 1] - $close}]] \
        [expr {[edge_mid $layout D 0] < $close - 1.0}] [dict get $layout captured] \
        [dict get $layout initial]
} -result {0.0500 1 0 0}

test latch-1.4 {hold with a negative offset keeps the early edge ahead of the late one} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind hold history 2.0} \
        fall 2.5074 2.5074 -1.5]
    expr {[edge_mid $layout D 1] < [edge_mid $layout D 0]}
} -result 1

test latch-1.5 {window reaches past the last data ramp} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind hold history 2.0} \
        rise 2.5074 0.0186 0.3]
    lassign [dict get $layout stimulus D] initial edges
    set last [lindex [lsort -real -index 0 $edges] end]
    expr {[dict get $layout stop] >= [lindex $last 0] + [lindex $last 1] + 1.0 - 1e-9}
} -result 1

# ---- flip-flop trials ------------------------------------------------

test ff-1.1 {flip-flop setup: clock pulse writes the old state, then D and CLK} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related CLK kind setup history held} \
        rise 0.0186 0.0186 0.12]
    set clock [edge_mid $layout CLK 1 1]
    list [format %.4f [expr {$clock - [edge_mid $layout D 1]}]] \
        [expr {[edge_mid $layout CLK 1 0] < [dict get $layout t_check]}] \
        [format %.4f [expr {[dict get $layout transfer_mid] - $clock}]] \
        [lindex [dict get $layout stimulus RESET_B] 0]
} -result {0.1200 1 0.0000 1}

test ff-1.2 {flip-flop hold: D leaves the captured value 0.03 ns after CLK} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related CLK kind hold history 2.0} \
        fall 0.0186 0.0186 0.03]
    list [format %.4f [expr {[edge_mid $layout D 0] - [edge_mid $layout CLK 1 1]}]] \
        [dict get $layout captured] [dict get $layout initial]
} -result {0.0300 1 0}

# ---- clock gate trials ------------------------------------------------

test gate-1.1 {clock gate setup: GATE rises before CLK, GCLK starts low and ends high} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind setup history held} \
        rise 0.0186 0.5 0.1]
    list [format %.4f [expr {[edge_mid $layout CLK 1] - [edge_mid $layout GATE 1]}]] \
        [lindex [dict get $layout stimulus CLK] 0] [dict get $layout initial] \
        [dict get $layout captured] [dict get $layout timed_from] \
        [format %.4f [expr {[dict get $layout transfer_mid] - [edge_mid $layout CLK 1]}]]
} -result {0.1000 0 0 1 related 0.0000}

test gate-1.2 {clock gate setup with GATE falling has no output edge} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind setup history held} \
        fall 0.0186 0.0186 0.05]
    list [dict get $layout initial] [dict get $layout captured]
} -result {0 0}

test gate-1.3 {clock gate hold: GATE falls after CLK rises, the old enable is kept} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind hold history 2.0} \
        fall 0.0186 0.0186 0.03]
    list [format %.4f [expr {[edge_mid $layout GATE 0] - [edge_mid $layout CLK 1]}]] \
        [dict get $layout initial] [dict get $layout captured]
} -result {0.0300 0 1}

test gate-1.4 {a latch transfer is timed from the data edge} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin D related GATE kind setup history held} \
        rise 0.0186 0.0186 0.1]
    list [dict get $layout timed_from] \
        [format %.4f [expr {[dict get $layout transfer_mid] - [edge_mid $layout D 1]}]]
} -result {data 0.0000}

test gate-1.5 {the first edge starts 0.5 ns after the settled start} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe {pin GATE related CLK kind setup history 2.0} \
        rise 0.0186 0.0186 0.1]
    set first 1e9
    dict for {pin entry} [dict get $layout stimulus] {
        foreach edge [lindex $entry 1] {
            set first [expr {min($first, [lindex $edge 0])}]
        }
    }
    format %.4f $first
} -result 1.0000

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
    ixora::char::constraint_sides $recipe D E fall 0
} -returnCodes error -match glob -result {no side state lets D reach the storage through E}

# ---- trial history ---------------------------------------------------

# Edges of PIN as {start duration value}, sorted
proc pin_edges {layout pin} {
    lsort -real -index 0 [lindex [dict get $layout stimulus $pin] 1]
}

# Start of the earlier of the related edge and the new-value edge, the
# end of the old-value edge, and whether any ramps of one pin overlap.
proc history_layout {cell constraint edge slew offset} {
    set layout [ixora::char::constraint_stimulus $::header [ixora::char::recipe $cell] $constraint \
        $edge $slew $slew $offset]
    set pin [dict get $constraint pin]
    set edges [pin_edges $layout $pin]
    set related [lindex [pin_edges $layout [dict get $constraint related]] end]
    set measured [expr {min([lindex $related 0], [lindex $edges end 0])}]
    set old [lindex $edges end-1]
    set overlap [catch {
        dict for {name entry} [dict get $layout stimulus] {
            ixora::char::pwl 1.2 {*}$entry
        }
    }]
    list $measured [expr {[lindex $old 0] + [lindex $old 1]}] [lindex $old 2] $overlap \
        [dict get $layout t_check] [lindex $related 0] $layout
}

# Design review H1: at the largest slew, the shortest gap and a zero
# separation the old-value edge ends 0.5 ns before the earlier of the
# related edge and the new-value edge, and no ramps of a pin overlap.
test history-1.1 {the gap runs to the earlier of the related and the new-value edge} -body {
    set failures {}
    foreach {cell pin related} {sg13g2_dlhq_1 D GATE sg13g2_dllrq_1 D GATE_N sg13g2_lgcp_1 GATE CLK} {
        foreach kind {setup hold} {
            foreach edge {rise fall} {
                set constraint [dict create pin $pin related $related kind $kind history 0.5]
                lassign [history_layout $cell $constraint $edge 2.5074 0.0] \
                    measured old_end old_value overlap t_check related_start
                set gap [expr {$measured - $old_end}]
                if {abs($gap - 0.5) > 1e-9 || $old_value != ($edge ne "rise") || $overlap
                        || abs($t_check - $measured) > 1e-9 || $old_end > $related_start} {
                    lappend failures "$cell $kind $edge: gap $gap, old value $old_value, overlap $overlap"
                }
            }
        }
    }
    set failures
} -result {}

test history-1.2 {a late hold edge leaves the gap measured to the related edge} -body {
    lassign [history_layout sg13g2_lgcp_1 {pin GATE related CLK kind hold history 2.0} rise 0.0186 0.3] \
        measured old_end - - - related_start
    list [format %.4f [expr {$measured - $related_start}]] [format %.4f [expr {$measured - $old_end}]]
} -result {0.0000 2.0000}

test history-1.3 {a held pin has no old-value edge} -body {
    set result {}
    foreach kind {setup hold} {
        set layout [ixora::char::constraint_stimulus $header [ixora::char::recipe sg13g2_dlhq_1] \
            [dict create pin D related GATE kind $kind history held] rise 2.5074 2.5074 0.0]
        lappend result [llength [pin_edges $layout D]] [lindex [dict get $layout stimulus D] 0]
    }
    set result
} -result {1 0 1 0}

test history-1.4 {a latch hold starts at the captured level under every history} -body {
    lmap history {0.5 5.0 held} {
        set layout [ixora::char::constraint_stimulus $header [ixora::char::recipe sg13g2_dllrq_1] \
            [dict create pin D related GATE_N kind hold history $history] fall 0.0186 0.0186 0.02]
        ixora::char::quiet_transfer $layout
    }
} -result {1 1 1}

# A flip-flop's write needs the old value, so a setup gap first leaves
# it after the write pulse; a hold gap writes the other level and
# toggles the output, a held pin keeps it.
test history-1.5 {flip-flop histories} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    set result {}
    foreach {kind history} {setup 0.5 hold 0.5 hold held} {
        set layout [ixora::char::constraint_stimulus $header $recipe \
            [dict create pin D related CLK kind $kind history $history] rise 0.0186 0.0186 0.05]
        set write_end [expr {[lindex [pin_edges $layout CLK] 1 0] + [lindex [pin_edges $layout CLK] 1 1]}]
        set edges [pin_edges $layout D]
        lappend result [llength $edges] [lindex [dict get $layout stimulus D] 0] \
            [expr {[lindex $edges 0 0] > $write_end}] [ixora::char::quiet_transfer $layout]
    }
    set result
} -result {3 0 1 0 2 1 1 0 1 0 1 1}

test history-1.6 {a trial needs exactly one valid history} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    lmap history {none {0.5 held} -1 abc 0} {
        set constraint [dict create pin D related GATE kind setup]
        if {$history ne "none"} {
            dict set constraint history $history
        }
        catch {ixora::char::constraint_stimulus $header $recipe $constraint rise 0.0186 0.0186 0.1} message
        set message
    }
} -result {{setup of D has no history} {one trial takes one history, not 0.5 and held} {history '-1' is neither a positive gap in ns nor held} {history 'abc' is neither a positive gap in ns nor held} {history '0' is neither a positive gap in ns nor held}}

# ---- scan flip-flop ----------------------------------------------------

# Side states of every constraint table of sg13g2_sdfbbp_1: D and SCD
# differ, SCE selects the constrained data pin, set and reset are off.
test scan-1.1 {side states of the scan trials} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    set result {}
    foreach {pin capture} {D 1 D 0 SCD 1 SCD 0 SCE 1} {
        lappend result $pin $capture [ixora::char::constraint_sides $recipe $pin CLK rise $capture]
    }
    set result
} -result {D 1 {{SCD 0 SCE 0 RESET_B 1 SET_B 1}} D 0 {{SCD 1 SCE 0 RESET_B 1 SET_B 1}} SCD 1 {{D 0 SCE 1 RESET_B 1 SET_B 1}} SCD 0 {{D 1 SCE 1 RESET_B 1 SET_B 1}} SCE 1 {{D 0 SCD 1 RESET_B 1 SET_B 1} {D 1 SCD 0 RESET_B 1 SET_B 1}}}

# A capture through SCE stores the pin that SCE selects.
test scan-1.2 {the stored value that a level of SCE selects} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    set side {D 0 SCD 1 RESET_B 1 SET_B 1}
    list [ixora::char::selected $recipe $side SCE CLK 0 0] [ixora::char::selected $recipe $side SCE CLK 0 1] \
        [ixora::char::selected $recipe {D 1 SCD 0 RESET_B 1 SET_B 1} SCE CLK 0 1]
} -result {0 1 0}

# A scan table with two side states screens each history under each of
# them; a table with one side state screens the histories alone.
test scan-1.3 {conditions of the scan tables} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    list [llength [ixora::char::trial_conditions $recipe {pin SCE related CLK kind setup} rise]] \
        [lindex [ixora::char::trial_conditions $recipe {pin SCE related CLK kind hold} fall] 0] \
        [ixora::char::trial_conditions $recipe {pin D related CLK kind hold} rise]
} -result {8 {0.5 {D 0 SCD 1 RESET_B 1 SET_B 1}} {0.5 2.0 5.0 held}}

# Design review G7: in an SCE setup with a gap, the write pulse must
# store the value that the old SCE selects (D), so SCE starts at its old
# level and moves to the new one before its old-value edge. D and SCD
# keep their levels, and Q rises from D's 0 to SCD's 1.
test scan-1.4 {an SCE setup with a gap writes the old selection first} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    set layout [ixora::char::constraint_stimulus $header $recipe \
        [dict create pin SCE related CLK kind setup history [list {0.5 {D 0 SCD 1 RESET_B 1 SET_B 1}}]] \
        rise 0.0186 0.0186 0.1]
    set write_end [expr {[lindex [pin_edges $layout CLK] 1 0] + [lindex [pin_edges $layout CLK] 1 1]}]
    set sce [pin_edges $layout SCE]
    list [lindex [dict get $layout stimulus SCE] 0] [lmap edge $sce {lindex $edge 2}] \
        [expr {[lindex $sce 0 0] > $write_end}] [dict get $layout stimulus D] \
        [dict get $layout stimulus SCD] [dict get $layout initial] [dict get $layout captured]
} -result {0 {1 0 1} 1 {0 {}} {1 {}} 0 1}

# The hold of SCE with a gap: the write stores what the new SCE selects
# (SCD), and the correct final state is what the old SCE selects (D);
# held, Q already holds D and has no edge.
test scan-1.5 {an SCE hold toggles Q under a gap and keeps it when held} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    set result {}
    foreach history {0.5 held} {
        set layout [ixora::char::constraint_stimulus $header $recipe \
            [dict create pin SCE related CLK kind hold history [list [list $history {D 1 SCD 0 RESET_B 1 SET_B 1}]]] \
            rise 0.0186 0.0186 0.05]
        lappend result [lindex [dict get $layout stimulus SCE] 0] [llength [pin_edges $layout SCE]] \
            [dict get $layout initial] [dict get $layout captured]
    }
    set result
} -result {1 2 0 1 0 1 1 1}

# A table with two side states must give one to each trial.
test scan-1.6 {an SCE trial without a side state is an error} -body {
    ixora::char::constraint_stimulus $header [ixora::char::recipe sg13g2_sdfbbp_1] \
        {pin SCE related CLK kind setup history held} rise 0.0186 0.0186 0.1
} -returnCodes error -result {setup of SCE on CLK has 2 side states; its condition must name one}

test scan-1.7 {a garbled condition is an error} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    lmap condition {{0.5 {D 0 SCD}} {0.5 {D 2 SCD 1}} {0.5 {D 0} x} {abc {D 0 SCD 1}}} {
        catch {ixora::char::constraint_stimulus $header $recipe \
            [dict create pin SCE related CLK kind setup history [list $condition]] rise 0.0186 0.0186 0.1} message
        set message
    }
} -result {{side state 'D 0 SCD' of condition '0.5 {D 0 SCD}' is not a list of pins and levels} {side state 'D 2 SCD 1' gives D the level '2'} {condition '0.5 {D 0} x' is not a history with a side state} {history 'abc' is neither a positive gap in ns nor held}}

# An odd differ list is an error.
test scan-1.8 {a differ list of unpaired pins is an error} -body {
    set recipe [dict replace [ixora::char::recipe sg13g2_sdfbbp_1] differ {D SCD SCE}]
    ixora::char::constraint_sides $recipe D CLK rise 1
} -returnCodes error -result {sg13g2_sdfbbp_1: differ 'D SCD SCE' is not a list of pin pairs}

# The peak beyond the band is at most zero inside it, and positive just
# past its edge, for both rails.
test scan-1.9 {excursion beyond the band} -body {
    list [format %.3f [ixora::char::excursion 1.2 1 1.2 1.08]] [format %.3f [ixora::char::excursion 1.2 1 1.2 1.079]] \
        [format %.3f [ixora::char::excursion 1.2 0 0.12 0.0]] [format %.3f [ixora::char::excursion 1.2 0 0.121 0.0]]
} -result {0.000 0.001 0.000 0.001}

# ---- recovery and removal ---------------------------------------------

# The release of RESET_B captures D only where D is high, because with D
# low the clock edge stores the reset value again and no separation can
# fail. The D trials still exclude RESET_B low, where both levels of D
# find the storage cleared.
test release-1.1 {side states of a release and of D} -body {
    set flop [ixora::char::recipe sg13g2_dfrbp_2]
    set latch [ixora::char::recipe sg13g2_dllrq_1]
    list [ixora::char::constraint_sides $flop RESET_B CLK rise 1] \
        [ixora::char::constraint_sides $flop D CLK rise 1] \
        [ixora::char::constraint_sides $latch RESET_B GATE_N rise 1] \
        [ixora::char::selected $flop {D 1} RESET_B CLK 0 0] \
        [ixora::char::selected $flop {D 1} RESET_B CLK 0 1]
} -result {{{D 1}} {{RESET_B 1}} {{D 1}} 0 1}

# Recovery: RESET_B is low through the write pulse and rises 0.15 ns
# before CLK; Q must go from the reset value to D, timed from CLK.
test release-1.2 {flip-flop recovery: the release before the clock edge} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    set layout [ixora::char::constraint_stimulus $header $recipe \
        {pin RESET_B related CLK kind recovery history held} rise 0.0186 0.0186 0.15]
    set clock [edge_mid $layout CLK 1 1]
    list [format %.4f [expr {$clock - [edge_mid $layout RESET_B 1]}]] \
        [lindex [dict get $layout stimulus RESET_B] 0] [llength [pin_edges $layout RESET_B]] \
        [dict get $layout initial] [dict get $layout captured] [dict get $layout timed_from] \
        [format %.4f [expr {[dict get $layout transfer_mid] - $clock}]] [dict get $layout side]
} -result {0.1500 0 1 0 1 related 0.0000 {D 1}}

# Removal under a 0.5 ns gap: the write pulse runs with RESET_B low, so
# RESET_B rises once, falls as its old-value edge and rises 0.04 ns after
# CLK. Q holds the reset value throughout, so the trial is judged by its
# excursion and needs no reference.
test release-1.3 {flip-flop removal: the release after the clock edge} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    set layout [ixora::char::constraint_stimulus $header $recipe \
        {pin RESET_B related CLK kind removal history 0.5} rise 0.0186 0.0186 0.04]
    set write_end [expr {[lindex [pin_edges $layout CLK] 1 0] + [lindex [pin_edges $layout CLK] 1 1]}]
    set reset [pin_edges $layout RESET_B]
    list [format %.4f [expr {[edge_mid $layout RESET_B 1 1] - [edge_mid $layout CLK 1 1]}]] \
        [lindex [dict get $layout stimulus RESET_B] 0] [lmap edge $reset {lindex $edge 2}] \
        [expr {[lindex $reset 0 0] > $write_end}] [dict get $layout initial] \
        [dict get $layout captured] [ixora::char::quiet_transfer $layout]
} -result {0.0400 0 {1 0 1} 1 0 0 1}

# A latch passes the release to Q while it is open, so its recovery is
# timed from the RESET_B edge, as a latch setup is from D.
test release-1.4 {latch recovery is timed from the release} -body {
    set recipe [ixora::char::recipe sg13g2_dllrq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe \
        {pin RESET_B related GATE_N kind recovery history held} rise 0.0186 0.0186 0.2]
    list [format %.4f [expr {[edge_mid $layout GATE_N 1] - [edge_mid $layout RESET_B 1]}]] \
        [dict get $layout timed_from] \
        [format %.4f [expr {[dict get $layout transfer_mid] - [edge_mid $layout RESET_B 1]}]] \
        [dict get $layout initial] [dict get $layout captured]
} -result {0.2000 data 0.0000 0 1}

# The rise of RESET_B releases the storage; a recovery table of its fall
# is refused before any run.
test release-1.6 {the release edge of a recovery} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    list [ixora::char::release_edge $recipe RESET_B {D 1 CLK 0}] \
        [llength [ixora::char::trial_conditions $recipe {pin RESET_B related CLK kind removal} rise]] \
        [catch {ixora::char::trial_conditions $recipe {pin RESET_B related CLK kind recovery} fall} message] \
        $message [catch {ixora::char::release_edge $recipe D {RESET_B 1 CLK 0}} second] $second
} -result {rise 4 1 {recovery of RESET_B: the fall edge does not release the storage} 1 {D is no clear or preset that one level releases at {RESET_B 1 CLK 0}}}

# A latch has no write pulse: under a gap RESET_B starts high with the
# latch open and D high, falls as its old-value edge and rises again
# after the closing edge, so the start check expects Q cleared.
test release-1.7 {latch removal under a gap} -body {
    set recipe [ixora::char::recipe sg13g2_dllrq_1]
    set layout [ixora::char::constraint_stimulus $header $recipe \
        {pin RESET_B related GATE_N kind removal history 0.5} rise 0.0186 0.0186 0.03]
    list [lindex [dict get $layout stimulus RESET_B] 0] \
        [lmap edge [pin_edges $layout RESET_B] {lindex $edge 2}] \
        [lindex [dict get $layout stimulus GATE_N] 0] [dict get $layout stimulus D] \
        [dict get $layout initial] [dict get $layout captured] \
        [format %.4f [expr {[edge_mid $layout RESET_B 1] - [edge_mid $layout GATE_N 1]}]]
} -result {1 {0 1} 0 {1 {}} 0 0 0.0300}

test release-1.5 {layouts of the constraint kinds} -body {
    list [lmap kind {setup recovery hold removal reference} {ixora::char::trial_mode $kind}] \
        [catch {ixora::char::trial_mode non_seq_setup} message] $message
} -result {{setup setup hold hold reference} 1 {unknown constraint kind non_seq_setup}}

cleanupTests
