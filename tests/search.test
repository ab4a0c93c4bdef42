# ----------------------------------------------------------------------
# search.test    Tests of bisection, screening and pass limits
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set context {header {vdd 1.2} recipe {cell x}}

# a trial that passes from THRESHOLD up
proc threshold_try {threshold offset} {
    lappend ::tried $offset
    expr {$offset >= $threshold}
}

# Runs the bisection and returns whether the result passes, whether it
# lies within 0.5 ps above the threshold, and the trial count.
proc search {threshold centre half} {
    set ::tried {}
    lassign [ixora::char::bisect [list threshold_try $threshold] $centre $half] value count
    list [expr {$value >= $threshold}] [expr {$value - $threshold <= 0.0005}] \
        $count [expr {$count == [llength $::tried]}]
}

proc broken_try {offset} {
    error "ngspice: Error: measure v_low failed"
}

# delay run stand-in for the step check
proc stand_in {context arc state slew load {max_step {}}} {
    if {$max_step eq ""} {
        return {delay 1.0 slew 0.05}
    }
    lappend ::half_steps $max_step
    return [dict create delay $::fine_delay slew 0.05]
}

proc step_check {fine} {
    set ::fine_delay $fine
    set ::half_steps {}
    rename ::ixora::char::delay_point ::ixora::char::Saved_delay_point
    proc ::ixora::char::delay_point {args} {
        ::stand_in {*}$args
    }
    set status [catch {
        ixora::char::step_check $::context {related GATE pin Q} {state} \
            {0.0186 0.6408} {0.001 0.0648}
    } result]
    rename ::ixora::char::delay_point {}
    rename ::ixora::char::Saved_delay_point ::ixora::char::delay_point
    return -code $status $result
}

# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------

# From a centre of 0.1 ns and a half width of 0.1 ns, the bracket takes
# two runs, nine halvings bring its 0.2 ns within 0.5 ps, and four probes
# (1, 2, 4 and 8 ps) above the result confirm it.
test search-1.1 {threshold above the centre, inside the first bracket} -body {
    search 0.137 0.1 0.1
} -result {1 1 15 1}

test search-1.2 {threshold below the centre, inside the first bracket} -body {
    search 0.063 0.1 0.1
} -result {1 1 15 1}

test search-1.3 {threshold above the first bracket} -body {
    search 0.45 0.1 0.1
} -result {1 1 16 1}

test search-1.4 {threshold below the first bracket} -body {
    search -0.3 0.1 0.1
} -result {1 1 17 1}

test search-1.5 {result is a tried offset} -body {
    set ::tried {}
    lassign [ixora::char::bisect {threshold_try 0.137} 0.1 0.1] value
    expr {$value in $::tried}
} -result 1

test search-1.6 {a trial that always passes never brackets} -body {
    ixora::char::bisect {threshold_try -100.0} 0.1 0.1
} -returnCodes error -match glob -result {the bracket never brackets: pass -1.9000, fail none*}

test search-1.7 {a trial that always fails never brackets} -body {
    ixora::char::bisect {threshold_try 100.0} 0.1 0.1
} -returnCodes error -match glob -result {the bracket never brackets: pass none, fail 2.1000*}

test search-1.8 {a bisection needing exactly the trial cap} -setup {
    set saved $ixora::char::trial_cap
    set ixora::char::trial_cap 9
} -body {
    search 0.137 0.1 0.1
} -cleanup {
    set ixora::char::trial_cap $saved
} -result {1 1 15 1}

test search-1.9 {a bisection needing one trial past the cap} -setup {
    set saved $ixora::char::trial_cap
    set ixora::char::trial_cap 8
} -body {
    search 0.137 0.1 0.1
} -cleanup {
    set ixora::char::trial_cap $saved
} -returnCodes error -match glob -result {no result after 8 trials:*}

test search-1.10 {a trial that fails to run stops the search} -body {
    ixora::char::bisect broken_try 0.1 0.1
} -returnCodes error -result {ngspice: Error: measure v_low failed}

# passes from 0.130 ns, except in a fail window from 0.133 to 0.136 ns
proc window_try {offset} {
    expr {$offset >= 0.130 && !($offset >= 0.133 && $offset < 0.136)}
}

test search-1.11 {a fail window above a pass is climbed over} -body {
    lassign [ixora::char::bisect window_try 0.1 0.1] value
    list [expr {$value >= 0.136}] [expr {$value - 0.136 <= 0.0005}]
} -result {1 1}

# passes and fails alternate every 3 ps above 0.130 ns
proc alternating_try {offset} {
    expr {$offset >= 0.130 && int(floor(($offset - 0.130) / 0.003)) % 2 == 0}
}

# passes from 0.144 ns, except in a fail window from 0.147 to 0.150 ns,
# which lies above the top of a first bracket of 0.125 +- 0.020 ns
proc high_window_try {offset} {
    expr {$offset >= 0.144 && !($offset >= 0.147 && $offset < 0.150)}
}

test search-1.13 {a fail window above the first bracket is found} -body {
    lassign [ixora::char::bisect high_window_try 0.125 0.020] value
    list [expr {$value >= 0.150}] [expr {$value - 0.150 <= 0.0005}]
} -result {1 1}

# fails from 0.147 ns on, after a pass window from 0.144 ns
proc dead_end_try {offset} {
    expr {$offset >= 0.144 && $offset < 0.147}
}

test search-1.14 {no pass above a failing probe stops the search} -body {
    ixora::char::bisect dead_end_try 0.125 0.020
} -returnCodes error -match glob -result {no pass within 64 ps above a failing probe*}

test search-1.12 {persistent alternation stops the search} -body {
    ixora::char::bisect alternating_try 0.1 0.1
} -returnCodes error -match glob -result {pass and fail still alternate after 3 rounds*}

# The ladder probes 1, 2, 4 and 8 ps above the pass, so a fail window
# that lies wholly between two probes is not seen. This is the price of
# the ladder; no probe failed in 934 searches of the latch tables.
proc narrow_window_try {offset} {
    expr {$offset >= 0.130 && !($offset >= 0.1348 && $offset < 0.1375)}
}

test search-1.15 {probes at 1, 2, 4 and 8 ps above the pass} -body {
    set ::tried {}
    lassign [ixora::char::bisect {threshold_try 0.137} 0.1 0.1] value
    lmap offset [lrange $::tried end-3 end] {format %.1f [expr {($offset - $value) * 1e3}]}
} -result {1.0 2.0 4.0 8.0}

test search-1.16 {a fail window between the 4 and 8 ps probes is passed over} -body {
    lassign [ixora::char::bisect narrow_window_try 0.1 0.1] value
    expr {$value < 0.1305}
} -result 1

# ----------------------------------------------------------------------
# Secant step on the trial measure
# ----------------------------------------------------------------------

# A trial that passes from THRESHOLD up and leaves a measure that is
# linear in the offset (SLOPE ns a ns) below a knee and flat above it,
# as the band entry of a setup trial bends near the failing side.
proc measured_try {threshold slope offset} {
    lappend ::tried $offset
    set ::ixora::char::trial_measure [expr {$slope * ($threshold - $offset)}]
    expr {$offset >= $threshold}
}

proc measured_search {threshold slope centre half} {
    set ::tried {}
    lassign [ixora::char::bisect [list measured_try $threshold $slope] $centre $half] value count
    list [expr {$value >= $threshold}] [expr {$value - $threshold <= 0.0005}] \
        [expr {$count == [llength $::tried]}] $count
}

# The same bracket guarantee as the bisection, with fewer trials.
test secant-1.1 {a linear measure finds the threshold within 0.5 ps in fewer trials} -body {
    set secant [measured_search 0.1373 2.0 0.1 0.1]
    set plain [search 0.1373 0.1 0.1]
    list [lrange $secant 0 2] [expr {[lindex $secant 3] < [lindex $plain 2]}]
} -result {{1 1 1} 1}

# Trials without a measure are bisected as before.
test secant-1.2 {no measure, plain bisection} -body {
    set ::tried {}
    lassign [ixora::char::bisect {threshold_try 0.1373} 0.1 0.1] value count
    set ::ixora::char::trial_measure {}
    set count
} -result [lindex [search 0.1373 0.1 0.1] 2]

# Root of the line through the two ends, and the limits: a root within
# one resolution of either end tests a resolution inside that end.
test secant-1.3 {next trial from the measures of the ends} -body {
    set r 0.0005
    list [format %.5f [ixora::char::secant_point 0.120 0.100 -0.010 0.010 $r]] \
        [format %.5f [ixora::char::secant_point 0.120 0.100 -0.001 0.039 $r]] \
        [format %.5f [ixora::char::secant_point 0.120 0.100 -0.00099 0.03901 $r]] \
        [format %.5f [ixora::char::secant_point 0.120 0.100 -0.039 0.001 $r]] \
        [format %.5f [ixora::char::secant_point 0.120 0.100 -0.03901 0.00099 $r]]
} -result {0.11000 0.11950 0.11950 0.10050 0.10050}

test secant-1.4 {a root just outside one resolution of an end is tried as it is} -body {
    set r 0.0005
    list [format %.6f [ixora::char::secant_point 0.120 0.100 -0.0011 0.0389 $r]] \
        [format %.6f [ixora::char::secant_point 0.120 0.100 -0.0389 0.0011 $r]]
} -result {0.119450 0.100550}

# No secant where a measure is missing, where the measures do not order
# the ends, or where the bracket is already at the resolution.
test secant-1.5 {cases without a secant step} -body {
    set r 0.0005
    list [ixora::char::secant_point 0.120 0.100 {} 0.01 $r] [ixora::char::secant_point 0.120 0.100 -0.01 {} $r] \
        [ixora::char::secant_point 0.120 0.100 0.001 0.01 $r] [ixora::char::secant_point 0.120 0.100 -0.01 0.0 $r] \
        [ixora::char::secant_point 0.1005 0.100 -0.01 0.01 $r]
} -result {{} {} {} {} {}}

test secant-1.6 {a garbled measure or bracket is an error} -body {
    list [catch {ixora::char::secant_point 0.120 0.100 abc 0.01 0.0005} message] $message \
        [catch {ixora::char::secant_point 0.120 x -0.01 0.01 0.0005} message] $message
} -result {1 {trial measure 'abc' is not a number} 1 {bracket value 'x' is not a number}}

# The measure of a combined trial is the largest of its parts', in both
# orders, that of the first failing part, and none where a part has none.
proc part_try {verdict measure offset {unit ns}} {
    set ::ixora::char::trial_measure $measure
    set ::ixora::char::measure_unit $unit
    return $verdict
}

test secant-1.7 {measure of a combined trial} -body {
    set result {}
    foreach parts {
        {{part_try 1 -0.003} {part_try 1 -0.001}}
        {{part_try 1 -0.001} {part_try 1 -0.003}}
        {{part_try 1 -0.003} {part_try 0 0.002} {part_try 1 -0.004}}
        {{part_try 1 {}} {part_try 1 -0.001}}
        {{part_try 0 {}} {part_try 1 -0.001}}
    } {
        set verdict [ixora::char::All_pass $parts 0.1]
        lappend result $verdict $::ixora::char::trial_measure
    }
    set result
} -result {1 -0.001 1 -0.001 0 0.002 1 {} 0 {}}

# Design review S4: a held hold measures its excursion in V and a hold
# under a gap its band entry in ns, so their largest is no measure of a
# combined trial.
test secant-1.9 {parts measured in other units give a combined trial no measure} -body {
    set result {}
    foreach parts {
        {{part_try 1 -0.003} {part_try 1 -0.001 V}}
        {{part_try 1 -0.001 V} {part_try 0 0.002}}
    } {
        set verdict [ixora::char::All_pass $parts 0.1]
        lappend result $verdict $::ixora::char::trial_measure
    }
    set result
} -result {1 {} 0 {}}

# A measure that bends hard near the threshold (a setup near its
# failing side) still ends at a passing value with no failing probe
# above it and within 0.5 ps of the threshold.
proc bent_try {threshold offset} {
    lappend ::tried $offset
    set gap [expr {$offset - $threshold}]
    set ::ixora::char::trial_measure [expr {$gap >= 0 ? -0.2 * $gap / (0.002 + $gap) : 0.02 - $gap}]
    expr {$offset >= $threshold}
}

test secant-1.8 {a bent measure ends within 0.5 ps above the threshold} -body {
    set ::tried {}
    lassign [ixora::char::bisect {bent_try 0.1412} 0.15 0.02] value count
    list [expr {$value >= 0.1412}] [expr {$value - 0.1412 <= 0.0005}] [expr {$count <= 24}]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Check points by two trials
# ----------------------------------------------------------------------

test check-1.1 {threshold at the prediction is within the aim} -body {
    ixora::char::within_aim {threshold_try 0.100} 0.100 0.0025
} -result 1

test check-1.2 {threshold just inside the aim, above and below} -body {
    list [ixora::char::within_aim {threshold_try 0.10249} 0.100 0.0025] \
        [ixora::char::within_aim {threshold_try 0.09751} 0.100 0.0025]
} -result {1 1}

test check-1.3 {threshold just past the aim, above and below} -body {
    list [ixora::char::within_aim {threshold_try 0.10251} 0.100 0.0025] \
        [ixora::char::within_aim {threshold_try 0.09749} 0.100 0.0025]
} -result {0 0}

test check-1.4 {the pass trial comes first and a failed pass ends the check} -body {
    set ::tried {}
    ixora::char::within_aim {threshold_try 0.2} 0.100 0.0025
    lmap offset $::tried {format %.4f $offset}
} -result 0.1025

test check-1.5 {a garbled prediction is an error} -body {
    ixora::char::within_aim {threshold_try 0.1} 0.1x 0.0025
} -returnCodes error -result {check point predicted '0.1x' is not a number}

test check-1.6 {runs in a check are counted as check runs, and the kind is restored} -body {
    set saved $ixora::char::run_kind
    set inside {}
    ixora::char::within_aim [list apply {{offset} {
        lappend ::inside $::ixora::char::run_kind
        expr {$offset > 0.1}
    }}] 0.100 0.0025
    list $inside [expr {$ixora::char::run_kind eq $saved}]
} -result {{check check} 1}

test check-1.7 {the kind is restored after an error} -body {
    set saved $ixora::char::run_kind
    catch {ixora::char::as_kind probe {error broken}}
    expr {$ixora::char::run_kind eq $saved}
} -result 1

# ----------------------------------------------------------------------
# Shared reference
# ----------------------------------------------------------------------

# reference stand-in that returns its call count
proc counted_reference {args} {
    incr ::reference_runs
    return [expr {0.1 * $::reference_runs}]
}

proc shared {cell constraint points} {
    set ::reference_runs 0
    set context [dict create header {vdd 1.2 slew_lower 20 slew_upper 80} \
        recipe [ixora::char::recipe $cell] session test_session output Q]
    rename ::ixora::char::reference_time ::ixora::char::Saved_reference_time
    proc ::ixora::char::reference_time {args} { ::counted_reference {*}$args }
    set status [catch {
        lmap point $points {
            lassign $point edge x y
            ixora::char::shared_reference $context $constraint $edge $x $y
        }
    } result]
    rename ::ixora::char::reference_time {}
    rename ::ixora::char::Saved_reference_time ::ixora::char::reference_time
    ixora::char::forget_references $context
    return -code $status $result
}

test reference-1.1 {a latch reference is shared along a row, keyed by the data slew} -body {
    shared sg13g2_dlhq_1 {pin D related GATE kind setup} \
        {{rise 0.0186 0.0186} {rise 0.0186 2.5074} {rise 2.5074 0.0186} {rise 2.5074 2.5074}}
} -result {0.1 0.1 0.2 0.2}

test reference-1.2 {a clock gate reference is shared along a column, keyed by the CLK slew} -body {
    shared sg13g2_lgcp_1 {pin GATE related CLK kind setup} \
        {{rise 0.0186 0.0186} {rise 0.0186 2.5074} {rise 2.5074 0.0186} {rise 2.5074 2.5074}}
} -result {0.1 0.2 0.1 0.2}

test reference-1.3 {the two data edges keep references of their own} -body {
    shared sg13g2_dlhq_1 {pin D related GATE kind setup} \
        {{rise 0.0186 0.0186} {fall 0.0186 0.0186} {rise 0.0186 0.0186}}
} -result {0.1 0.2 0.1}

# ----------------------------------------------------------------------
# Starting guess
# ----------------------------------------------------------------------

test search-2.1 {no finished point, no guess} -body {
    ixora::char::extrapolate {} 0.2 0.2
} -result {}

test search-2.2 {one finished point is the guess} -body {
    ixora::char::extrapolate {{0.1 0.1 0.25}} 0.4 0.2
} -result 0.25

test search-2.3 {two points along index 1, in both orders} -body {
    set forward [ixora::char::extrapolate {{0.1 0.1 0.2} {0.2 0.1 0.3}} 0.4 0.1]
    set backward [ixora::char::extrapolate {{0.2 0.1 0.3} {0.1 0.1 0.2}} 0.4 0.1]
    list [expr {abs($forward - 0.5) < 1e-12}] [expr {abs($backward - 0.5) < 1e-12}]
} -result {1 1}

test search-2.4 {two points along index 2, in both orders} -body {
    set forward [ixora::char::extrapolate {{0.1 0.1 0.2} {0.1 0.2 0.25}} 0.1 0.4]
    set backward [ixora::char::extrapolate {{0.1 0.2 0.25} {0.1 0.1 0.2}} 0.1 0.4]
    list [expr {abs($forward - 0.35) < 1e-12}] [expr {abs($backward - 0.35) < 1e-12}]
} -result {1 1}

test search-2.5 {a far point is left out} -body {
    set near_first [ixora::char::extrapolate {{0.1 0.1 0.2} {0.2 0.1 0.3} {2.0 2.0 9.0}} 0.4 0.1]
    set far_first [ixora::char::extrapolate {{2.0 2.0 9.0} {0.2 0.1 0.3} {0.1 0.1 0.2}} 0.4 0.1]
    list [expr {abs($near_first - 0.5) < 1e-12}] [expr {abs($far_first - 0.5) < 1e-12}]
} -result {1 1}

# ----------------------------------------------------------------------
# Band judgement, 10 % of 1.2 V, and the allotted time
# ----------------------------------------------------------------------

test search-3.1 {captured high, just inside and just past} -body {
    list [ixora::char::in_band 1.2 1 1.0801] [ixora::char::in_band 1.2 1 1.0799]
} -result {1 0}

test search-3.2 {captured low, just inside and just past} -body {
    list [ixora::char::in_band 1.2 0 0.1199] [ixora::char::in_band 1.2 0 0.1201]
} -result {1 0}

test search-3.3 {the other rail fails} -body {
    list [ixora::char::in_band 1.2 1 0.0] [ixora::char::in_band 1.2 0 1.2]
} -result {0 0}

test search-3.4 {a missing voltage is an error} -body {
    ixora::char::in_band 1.2 1 {}
} -returnCodes error -match glob -result {*voltage '' is not a number}

test search-3.5 {a garbled voltage is an error} -body {
    ixora::char::in_band 1.2 0 1.2.3
} -returnCodes error -match glob -result {*voltage '1.2.3' is not a number}

test search-3.6 {entry just before and just after the allotted time} -body {
    list [ixora::char::judge_entry 2.2499 2.25] [ixora::char::judge_entry 2.2501 2.25] \
         [ixora::char::judge_entry 2.25 2.2499]
} -result {1 0 0}

test search-3.7 {a missing entry time is an error} -body {
    ixora::char::judge_entry {} 2.25
} -returnCodes error -match glob -result {entry time '' is not a number}

# ----------------------------------------------------------------------
# Rail assertion
# ----------------------------------------------------------------------

test search-4.1 {high rail, just inside} -body {
    list [ixora::char::assert_rail $context Q 1.0801 1] [ixora::char::assert_rail $context Q 1.3199 1]
} -result {{} {}}

test search-4.2 {high rail, just past below} -body {
    ixora::char::assert_rail $context Q 1.0799 1
} -returnCodes error -result {x: Q is 1.080 V, not within 10 % of 1.20 V}

test search-4.3 {high rail, just past above} -body {
    ixora::char::assert_rail $context Q 1.3201 1
} -returnCodes error -result {x: Q is 1.320 V, not within 10 % of 1.20 V}

test search-4.4 {low rail, just inside} -body {
    list [ixora::char::assert_rail $context Q 0.1199 0] [ixora::char::assert_rail $context Q -0.1199 0]
} -result {{} {}}

test search-4.5 {low rail, just past} -body {
    ixora::char::assert_rail $context Q 0.1201 0
} -returnCodes error -result {x: Q is 0.120 V, not within 10 % of 0.00 V}

test search-4.6 {a missing voltage is an error} -body {
    ixora::char::assert_rail $context Q {} 0
} -returnCodes error -match glob -result {*empty string*}

# ----------------------------------------------------------------------
# Slowest state and screening
# ----------------------------------------------------------------------

test search-5.1 {slowest, the slew goes with the delay, in both orders} -body {
    list [ixora::char::slowest {{delay 0.2 slew 0.05} {delay 0.3 slew 0.04}}] \
        [ixora::char::slowest {{delay 0.3 slew 0.04} {delay 0.2 slew 0.05}}]
} -result {{delay 0.3 slew 0.04} {delay 0.3 slew 0.04}}

test search-5.2 {slowest of a negative and a positive delay} -body {
    list [ixora::char::slowest {{delay -0.01 slew 0.05} {delay 0.01 slew 0.04}}] \
        [ixora::char::slowest {{delay 0.01 slew 0.04} {delay -0.01 slew 0.05}}]
} -result {{delay 0.01 slew 0.04} {delay 0.01 slew 0.04}}

test search-5.3 {within 1 % of the slowest, in both orders} -body {
    list [ixora::char::within_slowest {a b} {0.2 0.1981}] \
        [ixora::char::within_slowest {b a} {0.1981 0.2}]
} -result {{a b} {b a}}

test search-5.4 {just past 1 % of the slowest, in both orders} -body {
    list [ixora::char::within_slowest {a b} {0.2 0.1979}] \
        [ixora::char::within_slowest {b a} {0.1979 0.2}]
} -result {a a}

test search-5.5 {0.5 ps floor on short delays} -body {
    list [ixora::char::within_slowest {a b} {0.02 0.0196}] \
        [ixora::char::within_slowest {a b} {0.02 0.0194}] \
        [ixora::char::within_slowest {b a} {0.0194 0.02}]
} -result {{a b} a a}

test search-5.6 {three states, the middle one kept} -body {
    ixora::char::within_slowest {a b c} {0.15 0.3 0.299}
} -result {b c}

test search-5.7 {no delays is an error} -body {
    ixora::char::within_slowest {} {}
} -returnCodes error -result {max of an empty list}

# ----------------------------------------------------------------------
# Time step check, 0.2 %
# ----------------------------------------------------------------------

test search-6.1 {step moved in percent of the fine delay} -body {
    list [expr {abs([ixora::char::step_moved 1.0 1.002] - 0.2 / 1.002) < 1e-12}] \
        [expr {abs([ixora::char::step_moved 1.002 1.0] - 0.2) < 1e-12}]
} -result {1 1}

test search-6.2 {zero fine delay is an error} -body {
    ixora::char::step_moved 0.1 0.0
} -returnCodes error -result {zero delay at half step}

test search-6.3 {just inside the limit above and below, at half the step} -body {
    set above [step_check 1.002]
    set steps $::half_steps
    set below [step_check 0.99801]
    list [llength $above] [llength $below] [lsort -unique $steps]
} -result {2 2 2.5e-11}

test search-6.4 {just past the limit above} -body {
    step_check 1.00201
} -returnCodes error -match glob -result {x GATE to Q: halving the time step moves the delay by 0.201 %*}

test search-6.5 {just past the limit below} -body {
    step_check 0.998
} -returnCodes error -match glob -result {x GATE to Q: halving the time step moves the delay by 0.200 %*}


# ----------------------------------------------------------------------
# Screened history
# ----------------------------------------------------------------------

# least passing separation of a stand-in cell, by history
proc standin_value {history x y} {
    set base [expr {0.05 + 0.03 * $x + 0.02 * $y}]
    switch -- $history {
        0.5  { return [expr {$base + 0.001}] }
        2.0  { return $base }
        5.0  { return [expr {$base - 0.001}] }
        held { return [expr {$base + ($x > 1.0 ? 0.002 : -0.003)}] }
    }
}

proc standin_group {slews mode} {
    set context [dict create header {vdd 1.2 slew_lower 20 slew_upper 80} \
        recipe [ixora::char::recipe sg13g2_dlhq_1] session standin output Q]
    rename ::ixora::char::shared_reference ::ixora::char::Saved_shared_reference
    rename ::ixora::char::constraint_trial ::ixora::char::Saved_constraint_trial
    proc ::ixora::char::shared_reference {args} { return 0.1 }
    proc ::ixora::char::constraint_trial {context constraint edge x y reference offset} {
        expr {$offset >= [::standin_value [dict get $constraint history] $x $y]}
    }
    set status [catch {
        ixora::char::constraint_group $context {pin D related GATE kind setup} $slews $slews $mode rise
    } result]
    rename ::ixora::char::shared_reference {}
    rename ::ixora::char::constraint_trial {}
    rename ::ixora::char::Saved_shared_reference ::ixora::char::shared_reference
    rename ::ixora::char::Saved_constraint_trial ::ixora::char::constraint_trial
    return -code $status $result
}

test history-2.1 {the screen runs four histories at the corners and the centre} -body {
    set result [standin_group {0.0186 0.174 0.51636 1.263 2.5074} full]
    set table [dict get $result edges rise]
    list [llength [dict get $table screen_log]] [lsort [dict keys [dict get $table screen]]] \
        [dict get $table histories]
} -output {*} -match glob -result {20 {0.5 2.0 5.0 held} {0.5 held}}

test history-2.2 {the table holds the larger value of the histories run in full} -body {
    set result [standin_group {0.0186 0.174 0.51636 1.263 2.5074} full]
    set table [dict get $result edges rise]
    set worst 0.0
    foreach x [dict get $table index_1] row [dict get $table value] {
        foreach y [dict get $table index_2] value $row {
            set expected [expr {max([standin_value 0.5 $x $y], [standin_value held $x $y])}]
            set worst [expr {max($worst, abs($value - $expected))}]
        }
    }
    expr {$worst <= 0.0005}
} -output {*} -match glob -result 1

test history-2.3 {screened points are not searched again on the grid} -body {
    set result [standin_group {0.0186 0.174 0.51636 1.263 2.5074} full]
    set table [dict get $result edges rise]
    set screened [lmap entry [dict get $table screen_log] {lrange $entry 0 1}]
    set again 0
    foreach entry [dict get $table points] {
        if {[lrange $entry 0 1] in $screened} { incr again }
    }
    list $again [lindex [dict get $table points] 0 5]
} -output {*} -match glob -result {0 {0.5 held}}

# screen of two points, values in ns by history
proc screen_of {args} {
    set screen {}
    foreach {history first second} $args {
        dict set screen $history {0.0186 0.0186} $first
        dict set screen $history {2.5074 2.5074} $second
    }
    return $screen
}

test history-3.1 {the most cautious history at the most points is chosen, in either order} -body {
    list [ixora::char::choose_histories [screen_of 0.5 0.100 0.200 held 0.099 0.1995] 0.0005] \
         [ixora::char::choose_histories [screen_of held 0.099 0.1995 0.5 0.100 0.200] 0.0005]
} -result {0.5 0.5}

test history-3.2 {a history more cautious by just over 0.5 ps at one point runs too} -body {
    list [ixora::char::choose_histories [screen_of 0.5 0.100 0.200 held 0.09 0.2005001] 0.0005] \
         [ixora::char::choose_histories [screen_of held 0.09 0.2005001 0.5 0.100 0.200] 0.0005] \
         [ixora::char::choose_histories [screen_of 0.5 0.100 0.200 held 0.09 0.2004999] 0.0005]
} -result {{0.5 held} {0.5 held} 0.5}

test history-3.3 {a tie of points goes to the larger sum, in either order} -body {
    list [ixora::char::choose_histories [screen_of 2.0 0.100 0.150 5.0 0.098 0.151] 0.01] \
         [ixora::char::choose_histories [screen_of 5.0 0.098 0.151 2.0 0.100 0.150] 0.01]
} -result {2.0 2.0}

test history-3.4 {a screened value that is no number is an error} -body {
    ixora::char::choose_histories [screen_of 0.5 0.100 {} held 0.09 0.2] 0.0005
} -returnCodes error -match glob -result {screened value '' at * is not a number}

test history-3.5 {histories screened at other points are an error} -body {
    set screen [screen_of 0.5 0.100 0.2 held 0.09 0.2]
    dict unset screen held {2.5074 2.5074}
    ixora::char::choose_histories $screen 0.0005
} -returnCodes error -result {history held was screened at other points than 0.5}

# held and 0.5 ns cross; 2.0 exceeds held by 0.7 ps but lies below 0.5,
# and 5.0 exceeds both by just over the margin at one point
test history-3.8 {a history joins only above the envelope of those chosen, in either order} -body {
    set rows {
        held 0.0500 0.1620 -0.0380
        0.5  0.0490 0.1590 -0.0366
        2.0  0.0495 0.1595 -0.0373
        5.0  0.0485 0.16250011 -0.0390
    }
    set result {}
    set forward [lmap {history a b c} $rows {list $history $a $b $c}]
    foreach entries [list $forward [lreverse $forward]] {
        set screen {}
        foreach entry $entries {
            lassign $entry history a b c
            dict set screen $history p1 $a
            dict set screen $history p2 $b
            dict set screen $history p3 $c
        }
        lappend result [ixora::char::choose_histories $screen 0.0005]
    }
    set result
} -result {{held 0.5 5.0} {held 0.5 5.0}}

test history-3.9 {just under the margin above the envelope, no history joins} -body {
    set screen {}
    foreach {history a b} {held 0.0500 0.1620 0.5 0.0490 0.16249989} {
        dict set screen $history p1 $a
        dict set screen $history p2 $b
    }
    ixora::char::choose_histories $screen 0.0005
} -result held

test history-3.6 {no screen is an error} -body {
    ixora::char::choose_histories {} 0.0005
} -returnCodes error -result {no history was screened}

test history-3.7 {screened points of a start grid} -body {
    list [ixora::char::screen_points {0.0186 0.174 0.51636 1.263 2.5074} {0.0186 0.174 0.51636 1.263 2.5074}] \
        [ixora::char::screen_points {0.0186 0.51636} {0.0186 0.51636}]
} -result {{{0.0186 0.0186} {0.0186 2.5074} {0.51636 0.51636} {2.5074 0.0186} {2.5074 2.5074}} {{0.0186 0.0186} {0.0186 0.51636} {0.51636 0.0186} {0.51636 0.51636}}}

cleanupTests
