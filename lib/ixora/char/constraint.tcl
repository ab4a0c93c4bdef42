# ----------------------------------------------------------------------
# constraint.tcl    Setup and hold by the pass/fail definition
# ----------------------------------------------------------------------

namespace eval ixora::char {
    variable allotted_factor 1.10
    variable band_share      0.10
    variable resolution      0.0005
    variable trial_cap       24
    variable bracket_first   0.100
    variable bracket_next    0.020
    variable bracket_ladder  {0.1 0.5 1.0 2.0}
    variable confirm_ladder  {0.001 0.002 0.004 0.008}
    variable climb_ladder    {0.008 0.016 0.032 0.064}
    variable confirm_rounds  3
    variable secant_steps    6
    variable trial_measure   {}
    variable constraint_aim_ns 0.0025
    variable constraint_load 0.001
    variable constraint_max_step 50e-12
    variable constraint_rounds   4

    # trial histories screened a table, and the margin by which another
    # must be more cautious than the chosen one to run in full too
    variable histories      {0.5 2.0 5.0 held}
    variable history_margin 0.0005
}

# Reference time of a transfer: from the 50 % point of the edge that it
# is timed from (the data edge of a latch, the related edge of a
# flip-flop or clock gate) to the entry of the output into the band of
# its final rail, with the data edge well inside the open phase.
proc ixora::char::reference_time {context constraint data_edge data_slew related_slew} {
    variable band_share
    variable constraint_load
    variable constraint_max_step
    set header [dict get $context header]
    set vdd [dict get $header vdd]
    set layout [constraint_stimulus $header [dict get $context recipe] \
        [dict replace $constraint kind reference] $data_edge $data_slew $related_slew 0.0]
    set captured [dict get $layout captured]
    if {$captured == [dict get $layout initial]} {
        error "[dict get $context output] has no edge in the reference run of\
            [dict get $constraint pin] $data_edge"
    }
    set band [expr {$captured ? (1.0 - $band_share) * $vdd : $band_share * $vdd}]
    set values [dict create output [string tolower [dict get $context output]] \
        t_check [dict get $layout t_check] stop [dict get $layout stop] \
        v_band $band output_edge [expr {$captured ? "rise" : "fall"}]]
    set result [as_kind reference {
        simulate $context [dict get $layout stimulus] $constraint_load \
            reference.cmd $values {v_start t_enter v_end} $constraint_max_step
    }]
    assert_rail $context "[dict get $context output] at the start of the reference run" \
        [dict get $result v_start] [dict get $layout initial]
    assert_rail $context "[dict get $context output] at the end of the reference run" \
        [dict get $result v_end] $captured
    set reference [expr {[dict get $result t_enter] * 1e9 - [dict get $layout transfer_mid]}]
    if {$reference <= 0.0} {
        error "reference time [format %.4f $reference] ns is not positive"
    }
    return $reference
}

# The reference depends only on the slew of the edge it is timed from,
# on the output edge and on the side state, so one run serves every
# point with that key: a row of a latch table, a column of a flip-flop's
# or clock gate's. The side state is part of the key, so each side
# state of a scan trial has its own reference; the output edge follows
# from the data edge. Each table group runs its own references, so its
# runs do not depend on which group asked first.
proc ixora::char::shared_reference {context constraint data_edge data_slew related_slew} {
    variable references
    set layout [constraint_stimulus [dict get $context header] [dict get $context recipe] \
        [dict replace $constraint kind reference] $data_edge $data_slew $related_slew 0.0]
    set slew [expr {[dict get $layout timed_from] eq "data" ? $data_slew : $related_slew}]
    set key [list [dict get $context session] [lindex [local_value group] 0] [dict get $constraint pin] \
        [dict get $constraint related] $data_edge [dict get $layout timed_from] [format %.6g $slew] \
        [dict get $layout side]]
    if {[info exists references($key)]} {
        return $references($key)
    }

    # a reference under way in another task is awaited, not run twice
    if {[info exists references(waiting,$key)]} {
        lappend references(waiting,$key) [info coroutine]
        yield
        return $references($key)
    }
    set references(waiting,$key) {}
    set reference [reference_time $context $constraint $data_edge $data_slew $related_slew]
    set references($key) $reference
    foreach task $references(waiting,$key) {
        after 0 [list $task]
    }
    unset references(waiting,$key)
    return $reference
}

proc ixora::char::forget_references {context} {
    variable references
    array unset references [list [dict get $context session] *]
    array unset references [list waiting,[dict get $context session] *]
}

# One trial: passes when the output enters the band of the correct final
# state for the last time no later than the allotted time after the
# transfer, and lies in it at the end of the window (Shoji, Theory of
# CMOS Digital Circuits and Circuit Failures, section 2.2). The entry is
# read as an interpolated crossing time; a minimum taken over the window
# from the allotted time would depend on where the time points fall.
proc ixora::char::constraint_trial {context constraint data_edge data_slew related_slew reference offset} {
    variable allotted_factor
    variable band_share
    variable constraint_load
    variable constraint_max_step
    set header [dict get $context header]
    set vdd [dict get $header vdd]
    set layout [constraint_stimulus $header [dict get $context recipe] $constraint \
        $data_edge $data_slew $related_slew $offset]
    set output [string tolower [dict get $context output]]
    if {[quiet_transfer $layout]} {
        return [Quiet_trial $context $layout $output]
    }
    set captured [dict get $layout captured]
    set judge [expr {[dict get $layout transfer_mid] + $allotted_factor * $reference}]
    set stop [expr {max([dict get $layout stop], $judge + 0.2)}]
    set values [dict create output $output t_check [dict get $layout t_check] stop $stop]
    set band [expr {$captured ? (1.0 - $band_share) * $vdd : $band_share * $vdd}]
    set commands [ixora::spice::commands entry.cmd [dict create output $output \
        v_band $band output_edge [expr {$captured ? "rise" : "fall"}]]]
    set what [format "%s %s %s at %.5g, %.5g ns, offset %.4f ns" [dict get $constraint kind] \
        [dict get $constraint pin] $data_edge $data_slew $related_slew $offset]

    # the band entry is read from the waveform just simulated, so both
    # commands go to one worker
    lassign [with_worker $context $what {
        set result [simulate $context [dict get $layout stimulus] $constraint_load \
            trial.cmd $values {v_start v_end} $constraint_max_step]
        set entry {}
        if {[in_band $vdd $captured [dict get $result v_end]]} {
            set entry [ixora::spice::values [send_lines $context $commands] t_enter]
        }
        list $result $entry
    }] result entry
    assert_rail $context "[dict get $context output] at the start of a trial" \
        [dict get $result v_start] [dict get $layout initial]
    if {$entry eq ""} {
        return 0
    }
    set verdict [judge_entry [expr {[dict get $entry t_enter] * 1e9}] $judge]
    set [local trial_measure] [expr {[dict get $entry t_enter] * 1e9 - $judge}]
    return $verdict
}

# A transfer whose correct output has no edge at the related edge (a
# clock gate that stays off) passes when the output never leaves the
# band of its rail from the start to the end of the window, so a glitch
# that recovers still fails. No reference is needed.
proc ixora::char::Quiet_trial {context layout output} {
    variable constraint_load
    variable constraint_max_step
    set values [dict create output $output t_check [dict get $layout t_check] \
        stop [dict get $layout stop]]
    set result [simulate $context [dict get $layout stimulus] $constraint_load \
        quiet.cmd $values {v_start v_high v_low} $constraint_max_step]
    set initial [dict get $layout initial]
    assert_rail $context "[dict get $context output] at the start of a trial" \
        [dict get $result v_start] $initial
    set vdd [dict get $context header vdd]
    set verdict [stays_in_band $vdd $initial [dict get $result v_high] [dict get $result v_low]]
    set [local trial_measure] [excursion $vdd $initial [dict get $result v_high] [dict get $result v_low]]
    return $verdict
}

# How far the output's peak lies beyond the band of its rail, in V: at
# most zero where it stays in the band.
proc ixora::char::excursion {vdd level high low} {
    variable band_share
    if {$level} {
        return [expr {(1.0 - $band_share) * $vdd - $low}]
    }
    return [expr {$high - $band_share * $vdd}]
}

proc ixora::char::stays_in_band {vdd level high low} {
    if {$level} {
        return [in_band $vdd 1 $low]
    }
    return [in_band $vdd 0 $high]
}

proc ixora::char::in_band {vdd captured voltage} {
    variable band_share
    foreach {name value} [list vdd $vdd voltage $voltage] {
        if {![string is double -strict $value]} {
            error "output $name '$value' is not a number"
        }
    }
    if {$captured} {
        return [expr {$voltage >= (1.0 - $band_share) * $vdd}]
    }
    return [expr {$voltage <= $band_share * $vdd}]
}

proc ixora::char::judge_entry {entry judge} {
    foreach {name value} [list entry $entry judge $judge] {
        if {![string is double -strict $value]} {
            error "$name time '$value' is not a number"
        }
    }
    return [expr {$entry <= $judge}]
}

# Least passing offset by bisection. TRY is a command taking an offset
# and returning 1 for a pass. Both ends of the first bracket are run;
# the bracket widens along the ladder while it does not bracket.
#
# A pass can lie a few ps below a fail, for example where a slow closing
# edge meets the tail of the transfer. The passing end is therefore
# confirmed by probes 1, 2, 4 and 8 ps above it. A failing probe
# starts the bisection again between that probe and a pass found above
# it. The value returned passes with no failing probe above it.
proc ixora::char::bisect {try centre first_half} {
    variable bracket_ladder
    variable confirm_ladder
    variable confirm_rounds
    set count 0
    set measures {}
    set halves [list $first_half]
    foreach half $bracket_ladder {
        if {$half > $first_half} { lappend halves $half }
    }
    set pass {}
    set fail {}
    foreach half $halves {
        set low [expr {$centre - $half}]
        set high [expr {$centre + $half}]
        if {$pass eq "" || $high < $pass} {
            incr count
            if {[Run_try $try $high bracket measures]} {
                set pass $high
            } else {
                set fail [expr {$fail eq "" ? $high : max($fail, $high)}]
            }
        }
        if {$fail eq "" || $low > $fail} {
            if {$pass eq "" || $low < $pass} {
                incr count
                if {[Run_try $try $low bracket measures]} {
                    set pass $low
                } else {
                    set fail [expr {$fail eq "" ? $low : max($fail, $low)}]
                }
            }
        }
        if {$pass ne "" && $fail ne "" && $fail < $pass} break
    }
    if {$pass eq "" || $fail eq "" || $fail >= $pass} {
        error "the bracket never brackets: pass [Show $pass], fail [Show $fail]\
            around [format %.4f $centre] ns"
    }
    for {set round 0} {1} {incr round} {
        lassign [Narrow $try $pass $fail measures] pass steps
        incr count $steps
        set failed {}
        foreach step $confirm_ladder {
            set probe [expr {$pass + $step}]
            incr count
            if {![as_kind probe {{*}$try $probe}]} {
                set failed $probe
            }
        }
        if {$failed eq ""} {
            return [list $pass $count]
        }
        if {$round + 1 >= $confirm_rounds} {
            error "pass and fail still alternate after $confirm_rounds rounds:\
                fail at [format %.4f $failed] ns above a pass at [format %.4f $pass] ns"
        }
        lassign [Climb $try $failed] pass steps
        incr count $steps
        set fail $failed
    }
}

# A pass above a failing probe, by steps that double from 8 ps.
proc ixora::char::Climb {try failed} {
    variable climb_ladder
    set count 0
    foreach step $climb_ladder {
        set probe [expr {$failed + $step}]
        incr count
        if {[as_kind probe {{*}$try $probe}]} {
            return [list $probe $count]
        }
    }
    error "no pass within [format %.0f [expr {[lindex $climb_ladder end] * 1e3}]] ps\
        above a failing probe at [format %.4f $failed] ns"
}

# Narrows one bracket down to the resolution, within the trial cap. A
# trial may leave a measure of its margin in trial_measure: the band
# entry less the allotted time, or the peak excursion beyond the band,
# at most zero where it passes. Where both ends of the bracket have one,
# the next trial goes to the root of the line through them (regula
# falsi with the Illinois step, up to secant_steps times), or a
# resolution inside the end that the root lies within a resolution of;
# else to the middle. Every trial is still
# judged pass or fail, so the bracket ends as before, 0.5 ps wide with
# a pass above a fail.
proc ixora::char::Narrow {try pass fail measuresVar} {
    variable resolution
    variable trial_cap
    variable secant_steps
    upvar 1 $measuresVar measures
    set count 0
    set secants 0
    set kept {}
    set weight_pass 1.0
    set weight_fail 1.0
    while {$pass - $fail > $resolution * (1.0 + 1e-9)} {
        if {$count >= $trial_cap} {
            error "no result after $trial_cap trials: [format %.4f $fail] to [format %.4f $pass] ns"
        }
        set next {}
        if {$secants < $secant_steps} {
            set next [secant_point $pass $fail \
                [Weighted [Measure $measures $pass] $weight_pass] \
                [Weighted [Measure $measures $fail] $weight_fail] $resolution]
        }
        if {$next eq ""} {
            set next [expr {($pass + $fail) / 2.0}]
            set kind bisection
        } else {
            incr secants
            set kind secant
        }
        incr count
        if {[Run_try $try $next $kind measures]} {
            set pass $next
            set weight_pass 1.0
            set weight_fail [expr {$kept eq "fail" ? $weight_fail / 2.0 : 1.0}]
            set kept fail
        } else {
            set fail $next
            set weight_fail 1.0
            set weight_pass [expr {$kept eq "pass" ? $weight_pass / 2.0 : 1.0}]
            set kept pass
        }
    }
    return [list $pass $count]
}

# Next trial of a bracket from the measures of its ends, or "" where a
# measure is missing or does not order the ends (MP at most zero at the
# passing end, MF above zero at the failing one).
proc ixora::char::secant_point {pass fail mp mf resolution} {
    foreach value [list $pass $fail $resolution] {
        if {![string is double -strict $value]} {
            error "bracket value '$value' is not a number"
        }
    }
    if {$mp eq "" || $mf eq ""} {
        return {}
    }
    foreach value [list $mp $mf] {
        if {![string is double -strict $value]} {
            error "trial measure '$value' is not a number"
        }
    }
    if {$mp > 0.0 || $mf <= 0.0 || $pass - $fail <= $resolution * (1.0 + 1e-9)} {
        return {}
    }
    set root [expr {$pass - $mp * ($fail - $pass) / ($mf - $mp)}]
    if {$pass - $root <= $resolution} {
        return [expr {$pass - $resolution}]
    }
    if {$root - $fail <= $resolution} {
        return [expr {$fail + $resolution}]
    }
    return $root
}

proc ixora::char::Measure {measures offset} {
    if {[dict exists $measures $offset]} {
        return [dict get $measures $offset]
    }
    return {}
}

proc ixora::char::Weighted {measure weight} {
    if {$measure eq ""} {
        return {}
    }
    return [expr {$measure * $weight}]
}

# One trial of a search, counted as KIND, with its measure kept by
# offset.
proc ixora::char::Run_try {try offset kind measuresVar} {
    upvar 1 $measuresVar measures
    set [local trial_measure] {}
    set verdict [as_kind $kind [list {*}$try $offset]]
    dict set measures $offset [local_value trial_measure]
    return $verdict
}

proc ixora::char::Show {value} {
    if {$value eq ""} { return none }
    return [format %.4f $value]
}

proc ixora::char::constraint_aim {quantity value} {
    variable constraint_aim_ns
    return $constraint_aim_ns
}

# Starting guess: linear extrapolation from the two nearest finished
# points of the table, else the nearest one.
proc ixora::char::extrapolate {done x y} {
    if {![llength $done]} {
        return {}
    }
    # equal distances are ordered by the points, not by when they ended
    set sorted [lsort -real -index 0 [lsort -real -index 1 [lsort -real -index 2 [lmap entry $done {
        lassign $entry dx dy value
        list [expr {hypot(log($dx / $x), log($dy / $y))}] $dx $dy $value
    }]]]]
    lassign [lindex $sorted 0] d1 x1 y1 v1
    if {[llength $sorted] < 2} {
        return $v1
    }
    lassign [lindex $sorted 1] d2 x2 y2 v2
    set span [expr {hypot($x2 - $x1, $y2 - $y1)}]
    if {$span == 0.0} {
        return $v1
    }
    set along [expr {(($x - $x1) * ($x1 - $x2) + ($y - $y1) * ($y1 - $y2)) / ($span * $span)}]
    return [expr {$v1 + $along * ($v1 - $v2)}]
}

# One constraint point for one data edge. A hold trial takes its
# allotted time from the setup reference of the transfer that wrote the
# value it must keep.
proc ixora::char::constraint_point {context constraint data_edge data_slew related_slew guess first} {
    variable bracket_first
    variable bracket_next
    set before [task_trials]
    set command [Trial_command $context $constraint $data_edge $data_slew $related_slew]
    set half [expr {$first ? $bracket_first : $bracket_next}]
    lassign [bisect $command $guess $half] value count
    set reference [expr {[lindex $command 0] eq "::ixora::char::All_pass"
        ? [lmap part [lindex $command 1] {lindex $part end}] : [lindex $command end]}]
    return [dict create value $value trials [expr {[task_trials] - $before}] \
        reference $reference]
}

# Trial command of one constraint. A constraint with several histories
# passes only where every one of them passes, so its least passing
# separation is the largest of theirs.
proc ixora::char::Trial_command {context constraint data_edge data_slew related_slew} {
    set histories [trial_history $constraint]
    if {[llength $histories] > 1} {
        return [list ::ixora::char::All_pass [lmap history $histories {
            Trial_command $context [dict replace $constraint history [list $history]] \
                $data_edge $data_slew $related_slew
        }]]
    }
    if {[trial_mode [dict get $constraint kind]] eq "setup"} {
        set reference_edge $data_edge
    } else {
        set reference_edge [expr {$data_edge eq "rise" ? "fall" : "rise"}]
    }
    set layout [constraint_stimulus [dict get $context header] [dict get $context recipe] \
        $constraint $data_edge $data_slew $related_slew 0.0]
    set reference {}
    if {![quiet_transfer $layout]} {
        set reference [shared_reference $context $constraint $reference_edge $data_slew $related_slew]
    }
    return [list ::ixora::char::constraint_trial $context $constraint $data_edge \
        $data_slew $related_slew $reference]
}

# A check point is tested by two trials: it must pass at the predicted
# value plus the aim and fail at the predicted value less the aim, so
# the least passing separation lies within the aim of the prediction.
# Returns 1 when both hold; the point is then not searched.
proc ixora::char::within_aim {try predicted aim} {
    foreach name {predicted aim} {
        if {![string is double -strict [set $name]]} {
            error "check point $name '[set $name]' is not a number"
        }
    }
    if {![as_kind check {{*}$try [expr {$predicted + $aim}]}]} {
        return 0
    }
    return [expr {![as_kind check {{*}$try [expr {$predicted - $aim}]}]}]
}

# ----------------------------------------------------------------------
# Tables with a screened history
# ----------------------------------------------------------------------

# Builds the rise and fall constraint tables of one pin against its
# related pin, each edge a task of its own. Index 1 is the constrained
# pin's slew, index 2 the related pin's. Each table first searches
# every history at the four corners and the centre of the start grid;
# the histories chosen from that screen then run on the whole grid, and
# the table holds the largest of their values at each point. ROUNDS
# caps the rounds of refinement, the method's where it is not given.
proc ixora::char::constraint_group {context constraint slews_1 slews_2 mode {edges {rise fall}} {rounds {}}} {
    if {$rounds eq ""} {
        set rounds $::ixora::char::constraint_rounds
    }
    set result [dict create constraint $constraint rounds $rounds]
    set tables [run_tasks [lmap edge $edges {
        list ::ixora::char::Constraint_edge $context $constraint $edge $slews_1 $slews_2 $mode $rounds
    }]]
    foreach edge $edges table $tables {
        dict set result edges $edge $table
    }
    return $result
}

# One edge of a constraint group. A search starts its bracket only from
# values finished before its stage began, so the table does not depend
# on the order in which trials end, and a round saved as progress
# resumes to the same table.
proc ixora::char::Constraint_edge {context constraint edge slews_1 slews_2 mode rounds} {
    variable history_margin
    variable tasks
    set saved [enter_edge $edge]
    set conditions [trial_conditions [dict get $context recipe] $constraint $edge]
    set stateVar ::ixora::char::edge[incr tasks]
    upvar #0 $stateVar state
    set hooks [dict create \
        stage [list ::ixora::char::Constraint_stage $stateVar] \
        round [list ::ixora::char::Constraint_round $stateVar $edge]]
    if {[dict size $saved]} {
        set state [dict get $saved state]
        if {[dict size [dict get $saved memory]]} {
            dict set hooks memory [dict get $saved memory]
        }
    } else {
        set state [dict create done {} log {} checks {} screen {} screen_log {}]
        foreach condition $conditions {
            dict set state done [list $condition] {}
        }
    }
    Screen $context $constraint $edge $stateVar [screen_points $slews_1 $slews_2] $conditions
    save_edge_progress $edge [dict create state $state memory {}]

    # the screen in the order of the conditions, which breaks a tie
    set screen {}
    foreach condition $conditions {
        if {[dict exists $state screen $condition]} {
            dict set screen $condition [dict get $state screen $condition]
        }
    }
    set chosen [choose_histories $screen $history_margin]
    dict set state chosen $chosen
    say "  [dict get $constraint kind] [dict get $constraint pin] $edge: full grid with\
        [join $chosen { and }]"
    set evaluate [list ::ixora::char::Constraint_eval $context $constraint $edge $stateVar $chosen]
    set check [list ::ixora::char::Constraint_check $context $constraint $edge $stateVar $chosen]
    lassign [refine $evaluate ::ixora::char::constraint_aim \
        $slews_1 $slews_2 [expr {$mode eq "full"}] $rounds $check $hooks] \
        index_1 index_2 tables misses
    progress_done
    set table [dict create index_1 $index_1 index_2 $index_2 \
        value [dict get $tables value] misses $misses \
        points [lsort -dictionary [dict get $state log]] \
        checks [lsort -dictionary [dict get $state checks]] screen $screen \
        screen_log [lsort -dictionary [dict get $state screen_log]] histories $chosen]
    unset state
    return $table
}

# Before a stage: the values finished so far are frozen as the starts
# of its searches, and the progress line names the stage.
proc ixora::char::Constraint_stage {stateVar stage round count} {
    upvar #0 $stateVar state
    set chosen [dict get $state chosen]
    if {![dict exists $state done $chosen]} {
        dict set state done $chosen [Finished $state $chosen]
    }
    dict set state frozen [dict get $state done]
    progress_stage $stage $round $count
}

proc ixora::char::Constraint_round {stateVar edge round memory} {
    upvar #0 $stateVar state
    save_edge_progress $edge [dict create state [dict remove $state frozen] memory $memory]
}

# Corners and centre of a start grid; an axis of even length has no
# centre point.
proc ixora::char::screen_points {index_1 index_2} {
    set points {}
    foreach x [list [lindex $index_1 0] [lindex $index_1 end]] {
        foreach y [list [lindex $index_2 0] [lindex $index_2 end]] {
            lappend points [list $x $y]
        }
    }
    set count_1 [llength $index_1]
    set count_2 [llength $index_2]
    if {$count_1 % 2 && $count_2 % 2} {
        lappend points [list [lindex $index_1 [expr {$count_1 / 2}]] [lindex $index_2 [expr {$count_2 / 2}]]]
    }
    return [lsort -unique $points]
}

# Conditions screened for one edge of a table: the histories, each with
# every side state where the table has several.
proc ixora::char::trial_conditions {recipe constraint edge} {
    variable histories
    set pin [dict get $constraint pin]
    set related [dict get $constraint related]
    set closing [capture_edge $recipe $related]
    set new [expr {$edge eq "rise"}]
    set capture [expr {[trial_mode [dict get $constraint kind]] eq "hold" ? !$new : $new}]
    set sides [constraint_sides $recipe $pin $related $closing $capture]
    if {[dict get $constraint kind] in {recovery removal}} {
        foreach side $sides {
            if {[release_edge $recipe $pin $side] ne $edge} {
                error "[dict get $constraint kind] of $pin: the $edge edge does not release the storage"
            }
        }
    }
    if {[llength $sides] == 1} {
        return $histories
    }
    set conditions {}
    foreach side $sides {
        foreach history $histories {
            lappend conditions [list $history $side]
        }
    }
    return $conditions
}

# Searches every condition at every screened point, in two stages: the
# first condition of each side state from the method's first guess, then
# every other condition from the first one's value at the same point.
# A point screened before an interruption is not searched again.
proc ixora::char::Screen {context constraint edge stateVar points conditions} {
    upvar #0 $stateVar state
    set firsts {}
    foreach condition $conditions {
        set side [lindex $condition 1]
        if {![dict exists $firsts $side]} {
            dict set firsts $side $condition
        }
    }
    foreach stage {first others} {
        set commands {}
        foreach condition $conditions {
            set first [dict get $firsts [lindex $condition 1]]
            if {($condition eq $first) != ($stage eq "first")} continue
            foreach point $points {
                lassign $point x y
                if {[Screened $state $condition $x $y] ne ""} continue
                set guess {}
                if {$condition ne $first} {
                    set guess [Screened $state $first $x $y]
                }
                lappend commands [list ::ixora::char::Search $context $constraint $edge $stateVar \
                    [list $condition] $x $y $guess screen]
            }
        }
        dict set state frozen [dict get $state done]
        progress_stage screen [expr {$stage eq "first" ? 0 : 1}] [llength $commands]
        run_tasks [lmap command $commands {linsert $command 0 ::ixora::char::counted}]
    }
    dict unset state frozen
}

proc ixora::char::Screened {state history x y} {
    set key [key $x $y]
    if {[dict exists $state screen $history $key]} {
        return [dict get $state screen $history $key]
    }
    return {}
}

# The history that is the most cautious (the largest value) at the most
# screened points, the larger sum over the points breaking a tie and
# then the order given. Another history joins it while one is more
# cautious than every history chosen so far by more than MARGIN at some
# point, the one with the largest such excess first, so the table comes
# within MARGIN of every screened history at every screened point.
proc ixora::char::choose_histories {screen margin} {
    set names [dict keys $screen]
    if {![llength $names]} {
        error "no history was screened"
    }
    set keys [dict keys [dict get $screen [lindex $names 0]]]
    foreach name $names {
        if {[lsort [dict keys [dict get $screen $name]]] ne [lsort $keys]} {
            error "history $name was screened at other points than [lindex $names 0]"
        }
    }
    set wins {}
    set sums {}
    foreach name $names {
        dict set wins $name 0
        dict set sums $name 0.0
    }
    foreach key $keys {
        set values [lmap name $names {dict get $screen $name $key}]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "screened value '$value' at $key is not a number"
            }
        }
        set largest [max_list $values]
        foreach name $names value $values {
            if {$value == $largest} {
                dict incr wins $name
            }
            dict set sums $name [expr {[dict get $sums $name] + $value}]
        }
    }
    set primary [lindex $names 0]
    foreach name $names {
        set win [dict get $wins $name]
        set best [dict get $wins $primary]
        if {$win > $best || ($win == $best && [dict get $sums $name] > [dict get $sums $primary])} {
            set primary $name
        }
    }

    # envelope of the chosen histories, grown by the largest excess
    set chosen [list $primary]
    while 1 {
        set next {}
        set excess $margin
        foreach name $names {
            if {$name in $chosen} continue
            foreach key $keys {
                set envelope [max_list [lmap done $chosen {dict get $screen $done $key}]]
                set over [expr {[dict get $screen $name $key] - $envelope}]
                if {$over > $excess} {
                    set next $name
                    set excess $over
                }
            }
        }
        if {$next eq ""} break
        lappend chosen $next
    }
    return $chosen
}

# One search under a history or a set of them, started from GUESS or
# else extrapolated from the finished points of the same set. INTO
# names where the value goes: the screen or the grid.
proc ixora::char::Search {context constraint edge stateVar histories x y {guess {}} {into grid}} {
    upvar #0 $stateVar state
    set key [key $x $y]
    set first 0
    if {$guess eq "" && [dict exists $state frozen $histories]} {
        set guess [extrapolate [dict get $state frozen $histories] $x $y]
    }
    if {$guess eq ""} {
        set guess [Initial_guess $constraint]
        set first 1
    }
    set point [constraint_point $context [dict replace $constraint history $histories] \
        $edge $x $y $guess $first]
    set value [dict get $point value]
    dict set state done $histories [concat [dict get $state done $histories] [list [list $x $y $value]]]
    set entry [list $x $y $value [dict get $point trials] [dict get $point reference] $histories]
    if {$into eq "screen"} {
        dict set state screen [lindex $histories 0] $key $value
        dict lappend state screen_log $entry
    } else {
        dict lappend state log $entry
    }
    say [format "  %s %s %s at %.5g, %.5g ns, history %s: %.4f ns after %d runs" \
        [dict get $constraint kind] [dict get $constraint pin] $edge $x $y [join $histories +] \
        $value [dict get $point trials]]
    return $value
}

# A point screened under every chosen history takes the largest of
# those values; any other point is searched once under all of them.
proc ixora::char::Constraint_eval {context constraint edge stateVar histories x y} {
    upvar #0 $stateVar state
    set screened [lmap history $histories {Screened $state $history $x $y}]
    if {"" ni $screened} {
        return [dict create value [max_list $screened]]
    }
    return [dict create value [Search $context $constraint $edge $stateVar $histories $x $y]]
}

# Screened points as the start of the extrapolation of a history set.
proc ixora::char::Finished {state histories} {
    set points {}
    foreach key [lsort -dictionary [dict keys [dict get $state screen [lindex $histories 0]]]] {
        set values [lmap history $histories {dict get $state screen $history $key}]
        lappend points [list {*}$key [max_list $values]]
    }
    return $points
}

# With several histories the largest least passing separation lies
# within the aim of the prediction when every history passes above it
# and at least one fails below it.
proc ixora::char::Constraint_check {context constraint edge stateVar histories x y predicted} {
    upvar #0 $stateVar state
    set value [dict get $predicted value]
    set command [Trial_command $context [dict replace $constraint history $histories] $edge $x $y]
    set within [within_aim $command $value [constraint_aim value $value]]
    dict lappend state checks [list $x $y $value $within]
    return $within
}

# The measure of a combined trial is the largest of its parts', and
# that of the first failing part where one fails; none where a part that
# ran has none.
proc ixora::char::All_pass {commands offset} {
    set measure [local trial_measure]
    set measures {}
    foreach command $commands {
        set $measure {}
        set verdict [{*}$command $offset]
        lappend measures [set $measure]
        if {!$verdict} {
            set $measure [expr {"" in $measures ? "" : [set $measure]}]
            return 0
        }
    }
    set $measure [expr {"" in $measures ? "" : [max_list $measures]}]
    return 1
}

proc ixora::char::Initial_guess {constraint} {
    if {[trial_mode [dict get $constraint kind]] eq "setup"} {
        return 0.1
    }
    return -0.1
}

# ----------------------------------------------------------------------
# The secant step against the full bisection
# ----------------------------------------------------------------------

# Searches one constraint table of a saved group again at POINTS, once
# with the secant step and once by bisection alone, each under the
# conditions that the table ran on its full grid and from the same
# start (the table interpolated at the point). Returns one entry a
# point: {x y secant runs bisection runs}.
proc ixora::char::search_comparison {context constraint edge tables points} {
    variable secant_steps
    set saved $secant_steps
    set constraint [dict replace $constraint history [dict get $tables histories]]
    set entries {}
    foreach point $points {
        lassign $point x y
        set guess [lookup [dict get $tables index_1] [dict get $tables index_2] \
            [dict get $tables value] $x $y]
        set entry [list $x $y]
        foreach steps [list $saved 0] {
            set secant_steps $steps
            if {[catch {constraint_point $context $constraint $edge $x $y $guess 0} point_result options]} {
                set secant_steps $saved
                return -options $options $point_result
            }
            lappend entry [dict get $point_result value] [dict get $point_result trials]
        }
        set secant_steps $saved
        lappend entries $entry
    }
    return $entries
}

# Report lines of a comparison, with the largest difference.
proc ixora::char::search_comparison_lines {cell group edge entries} {
    if {![llength $entries]} {
        error "$cell $group: the search comparison holds no point"
    }
    set lines {}
    set largest 0.0
    set runs_secant 0
    set runs_plain 0
    foreach entry $entries {
        if {[llength $entry] != 6} {
            error "$cell $group: search comparison entry '$entry' is not x, y and two values with their runs"
        }
        lassign $entry x y secant secant_runs plain plain_runs
        foreach value [list $x $y $secant $plain] {
            if {![string is double -strict $value]} {
                error "$cell $group: search comparison value '$value' is not a number"
            }
        }
        set difference [expr {$secant - $plain}]
        if {abs($difference) > abs($largest)} {
            set largest $difference
        }
        incr runs_secant $secant_runs
        incr runs_plain $plain_runs
        lappend lines [format "      %-7.5g %-7.5g  secant %8.2f ps in %2d runs  bisection %8.2f ps in %2d runs  difference %+.2f ps" \
            $x $y [expr {$secant * 1e3}] $secant_runs [expr {$plain * 1e3}] $plain_runs [expr {$difference * 1e3}]]
    }
    set head [format "    %s secant step against the full bisection at %d fixed points: largest difference %+.2f ps, %d runs against %d" \
        $edge [llength $entries] [expr {$largest * 1e3}] $runs_secant $runs_plain]
    return [linsert $lines 0 $head]
}
