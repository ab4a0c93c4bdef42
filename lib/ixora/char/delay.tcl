# ----------------------------------------------------------------------
# delay.tcl    Delay and transition tables of one timing arc
# ----------------------------------------------------------------------

namespace eval ixora::char {
    variable delay_aim_pct   2.5
    variable delay_aim_ns    0.001
    variable screen_pct      1.0
    variable screen_ns       0.0005
    variable step_check_pct  0.2
}

# One delay run; returns the delay and the output slew in ns.
proc ixora::char::delay_point {context arc state slew load {max_step {}}} {
    set header [dict get $context header]
    set vdd [dict get $header vdd]
    set related [dict get $arc related]
    set output [dict get $arc pin]
    set layout [delay_stimulus $header [dict get $context recipe] $related $state $slew]
    set out_edge [dict get $state output_edge]
    set lower [expr {$vdd * [dict get $header slew_lower] / 100.0}]
    set upper [expr {$vdd * [dict get $header slew_upper] / 100.0}]
    if {$out_edge eq "rise"} {
        lassign [list $lower $upper] first second
    } else {
        lassign [list $upper $lower] first second
    }
    set values [dict create output [string tolower $output] input [string tolower $related] \
        t_check [dict get $layout t_edge] t_edge [dict get $layout t_edge] \
        stop [dict get $layout stop] \
        v_input [expr {$vdd * [dict get $header input_threshold] / 100.0}] \
        v_output [expr {$vdd * [dict get $header output_threshold] / 100.0}] \
        input_edge [dict get $state edge] output_edge $out_edge \
        v_slew_first $first v_slew_second $second]
    set result [simulate $context [dict get $layout stimulus] $load delay.cmd $values \
        {v_start delay slew v_end} $max_step]
    assert_rail $context "$output before the $related edge" [dict get $result v_start] \
        [expr {$out_edge eq "fall"}]
    assert_rail $context "$output at the end of the $related run" [dict get $result v_end] \
        [expr {$out_edge eq "rise"}]
    return [dict create delay [expr {[dict get $result delay] * 1e9}] \
        slew [expr {[dict get $result slew] * 1e9}]]
}

proc ixora::char::delay_aim {quantity value} {
    variable delay_aim_pct
    variable delay_aim_ns
    return [expr {max(abs($value) * $delay_aim_pct / 100.0, $delay_aim_ns)}]
}

# Picks the slowest of several states at a point; the slew goes with the
# state that gave the largest delay.
proc ixora::char::slowest {results} {
    set best {}
    foreach result $results {
        if {$best eq "" || [dict get $result delay] > [dict get $best delay]} {
            set best $result
        }
    }
    return $best
}

# Screens the states of one output edge at the four grid corners and the
# grid centre; keeps every state within 1 % or 0.5 ps of the slowest at
# any of them.
proc ixora::char::screen_states {context arc states slews loads reportVar} {
    upvar 1 $reportVar report
    if {[llength $states] < 2} {
        return $states
    }
    set points [list \
        [list [lindex $slews 0] [lindex $loads 0]] [list [lindex $slews 0] [lindex $loads end]] \
        [list [lindex $slews end] [lindex $loads 0]] [list [lindex $slews end] [lindex $loads end]] \
        [list [lindex $slews [expr {[llength $slews] / 2}]] [lindex $loads [expr {[llength $loads] / 2}]]]]
    set commands {}
    foreach point $points {
        foreach state $states {
            lappend commands [list ::ixora::char::delay_point $context $arc $state {*}$point]
        }
    }
    progress_stage screen 0 [llength $commands]
    set results [run_tasks [lmap command $commands {linsert $command 0 ::ixora::char::counted}]]
    set keep {}
    set index 0
    foreach point $points {
        lassign $point slew load
        set delays {}
        foreach state $states {
            lappend delays [dict get [lindex $results $index] delay]
            incr index
        }
        foreach state [within_slowest $states $delays] {
            if {$state ni $keep} {
                lappend keep $state
            }
        }
        lappend report [list screen $slew $load $delays]
    }
    return $keep
}

proc ixora::char::within_slowest {states delays} {
    variable screen_pct
    variable screen_ns
    set top [max_list $delays]
    set keep {}
    foreach state $states delay $delays {
        if {$top - $delay <= max(abs($top) * $screen_pct / 100.0, $screen_ns)} {
            lappend keep $state
        }
    }
    return $keep
}

# Side states of an arc in which its `when` condition holds, and those
# excluded because the output cannot switch.
proc ixora::char::arc_states {recipe arc} {
    lassign [side_states $recipe [dict get $arc related] [dict get $arc pin] \
        [dict get $arc type] [dict get $arc sense]] states excluded
    if {[dict exists $arc when]} {
        set states [lmap state $states {
            if {![evaluate [dict get $arc when] [dict get $state side]]} continue
            set state
        }]
    }
    return [list $states $excluded]
}

# Builds the tables of one arc for every output edge it has, over the
# side states in which its `when` condition holds. MODE is
# "full" (start grid with refinement) or "fixed" (the given grid only).
proc ixora::char::delay_group {context arc slews loads mode} {
    set recipe [dict get $context recipe]
    lassign [arc_states $recipe $arc] states excluded
    if {![llength $states]} {
        error "[dict get $recipe cell] [dict get $arc related] to [dict get $arc pin]:\
            no side state switches the output"
    }
    set result [dict create arc $arc excluded $excluded]
    set edges {}
    foreach edge {rise fall} {
        set edge_states {}
        foreach state $states {
            if {[dict get $state output_edge] eq $edge} {
                lappend edge_states $state
            }
        }
        if {[llength $edge_states]} {
            lappend edges $edge $edge_states
        }
    }
    set tables [run_tasks [lmap {edge edge_states} $edges {
        list ::ixora::char::Delay_edge $context $arc $edge $edge_states $slews $loads $mode
    }]]
    foreach {edge edge_states} $edges table $tables {
        dict set result edges $edge $table
    }
    return $result
}

# One output edge of a delay group. Its values depend on nothing but
# the point, so the points of a stage run as tasks in any order.
proc ixora::char::Delay_edge {context arc edge edge_states slews loads mode} {
    set saved [enter_edge $edge]
    set hooks [dict create stage ::ixora::char::progress_stage]
    if {[dict size $saved]} {
        lassign [dict get $saved screen] kept report
        dict set hooks memory [dict get $saved memory]
    } else {
        set report {}
        set kept [screen_states $context $arc $edge_states $slews $loads report]
    }
    dict set hooks round [list ::ixora::char::Delay_round $edge [list $kept $report]]
    set evaluate [list ::ixora::char::Delay_state_max $context $arc $kept]
    lassign [refine $evaluate ::ixora::char::delay_aim \
        $slews $loads [expr {$mode eq "full"}] {} {} $hooks] index_1 index_2 tables misses
    set check [step_check $context $arc $kept $index_1 $index_2]
    progress_done
    return [dict create index_1 $index_1 index_2 $index_2 \
        delay [dict get $tables delay] slew [dict get $tables slew] \
        states $edge_states kept $kept screen $report misses $misses step_check $check]
}

proc ixora::char::Delay_round {edge screen round memory} {
    save_edge_progress $edge [dict create screen $screen memory $memory]
}

proc ixora::char::Delay_state_max {context arc states slew load} {
    set results {}
    foreach state $states {
        lappend results [delay_point $context $arc $state $slew $load]
    }
    return [slowest $results]
}

proc ixora::char::step_moved {coarse fine} {
    if {$fine == 0.0} {
        error "zero delay at half step"
    }
    return [expr {abs($fine - $coarse) / abs($fine) * 100.0}]
}

# Halving the largest time step must move no delay by more than 0.2 %
# at the smallest and the largest grid point.
proc ixora::char::step_check {context arc states index_1 index_2} {
    variable step_check_pct
    variable max_step
    set runs {}
    foreach point [list [list [lindex $index_1 0] [lindex $index_2 0]] \
                        [list [lindex $index_1 end] [lindex $index_2 end]]] {
        lassign $point slew load
        foreach state $states {
            lappend runs [list $slew $load $state]
        }
    }
    set commands {}
    foreach run $runs {
        lassign $run slew load state
        lappend commands [list ::ixora::char::delay_point $context $arc $state $slew $load] \
            [list ::ixora::char::delay_point $context $arc $state $slew $load [expr {$max_step / 2.0}]]
    }
    set results [run_tasks $commands]
    set report {}
    foreach run $runs {coarse fine} $results {
        lassign $run slew load state
        set coarse [dict get $coarse delay]
        set fine [dict get $fine delay]
        set moved [step_moved $coarse $fine]
        lappend report [list $slew $load $coarse $fine $moved]
        if {$moved > $step_check_pct} {
            error "[dict get $context recipe cell] [dict get $arc related] to [dict get $arc pin]:\
                halving the time step moves the delay by [format %.3f $moved] %\
                at slew $slew ns, load $load pF"
        }
    }
    return $report
}
