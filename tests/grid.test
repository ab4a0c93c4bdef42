# ----------------------------------------------------------------------
# grid.test    Tests of table lookup and midpoint refinement
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

proc near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-12}
}
customMatch near near

# 3x3 table, no two values equal and no cell planar
set index_1 {0.1 0.4 1.0}
set index_2 {0.01 0.03 0.07}
set rows {
    {1.0 1.3 2.1}
    {1.6 2.2 3.4}
    {2.9 3.8 5.9}
}

proc lookup {x y} {
    ixora::char::lookup $::index_1 $::index_2 $::rows $x $y
}

# synthetic tables, each bending along one axis only
proc bend_1 {x y} {
    dict create value [expr {sqrt($x) + 2.0 * $y}]
}

proc bend_2 {x y} {
    dict create value [expr {2.0 * $x + sqrt($y)}]
}

proc cube_rising {x y} {
    dict create value [expr {$x ** 3 + $y}]
}

proc cube_falling {x y} {
    dict create value [expr {(2.0 - $x) ** 3 + $y}]
}

proc flat {aim quantity value} {
    return $aim
}

# largest miss of a cell centre against its four corners
proc worst_centre {function index_1 index_2} {
    set worst 0.0
    foreach x0 [lrange $index_1 0 end-1] x1 [lrange $index_1 1 end] {
        foreach y0 [lrange $index_2 0 end-1] y1 [lrange $index_2 1 end] {
            set sum 0.0
            foreach x [list $x0 $x1] {
                foreach y [list $y0 $y1] {
                    set sum [expr {$sum + [dict get [$function $x $y] value]}]
                }
            }
            set centre [dict get [$function [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]] value]
            set worst [expr {max($worst, abs($centre - $sum / 4.0))}]
        }
    }
    return $worst
}

proc table_matches {function index_1 index_2 table} {
    foreach x $index_1 row [dict get $table value] {
        foreach y $index_2 value $row {
            if {abs($value - [dict get [$function $x $y] value]) > 1e-12} {
                return 0
            }
        }
    }
    return 1
}

# ----------------------------------------------------------------------
# Bilinear lookup
# ----------------------------------------------------------------------

test grid-1.1 {the test table has no planar cell} -body {
    set planar 0
    foreach i {0 1} {
        foreach j {0 1} {
            set twist [expr {[lindex $rows $i $j] + [lindex $rows $i+1 $j+1]
                             - [lindex $rows $i $j+1] - [lindex $rows $i+1 $j]}]
            if {abs($twist) < 0.05} { incr planar }
        }
    }
    list $planar [llength [lsort -unique -real [concat {*}$rows]]]
} -result {0 9}

test grid-1.2 {first interval of both axes} -body {
    lookup 0.175 0.015
} -match near -result [expr {0.75*0.75*1.0 + 0.75*0.25*1.3 + 0.25*0.75*1.6 + 0.25*0.25*2.2}]

test grid-1.3 {last interval of both axes} -body {
    lookup 0.85 0.06
} -match near -result [expr {0.25*0.25*2.2 + 0.25*0.75*3.4 + 0.75*0.25*3.8 + 0.75*0.75*5.9}]

test grid-1.4 {first interval of index 1, last of index 2} -body {
    lookup 0.31 0.04
} -match near -result [expr {0.3*0.75*1.3 + 0.3*0.25*2.1 + 0.7*0.75*2.2 + 0.7*0.25*3.4}]

test grid-1.5 {last interval of index 1, first of index 2} -body {
    lookup 0.55 0.025
} -match near -result [expr {0.75*0.25*1.6 + 0.75*0.75*2.2 + 0.25*0.25*2.9 + 0.25*0.75*3.8}]

test grid-1.6 {grid corners and the middle point} -body {
    list [lookup 0.1 0.01] [lookup 0.1 0.07] [lookup 1.0 0.01] [lookup 1.0 0.07] [lookup 0.4 0.03]
} -result {1.0 2.1 2.9 5.9 2.2}

test grid-1.7 {on an index point of index 1 only} -body {
    lookup 0.4 0.05
} -match near -result [expr {0.5*2.2 + 0.5*3.4}]

test grid-1.8 {past the end of index 1} -body {
    lookup 1.0001 0.03
} -returnCodes error -result {value 1.0001 is outside the index 0.1 to 1.0}

test grid-1.9 {before the start of index 1} -body {
    lookup 0.0999 0.03
} -returnCodes error -result {value 0.0999 is outside the index 0.1 to 1.0}

test grid-1.10 {past the end of index 2} -body {
    lookup 0.4 0.0701
} -returnCodes error -result {value 0.0701 is outside the index 0.01 to 0.07}

test grid-1.11 {before the start of index 2} -body {
    lookup 0.4 0.0099
} -returnCodes error -result {value 0.0099 is outside the index 0.01 to 0.07}

# ----------------------------------------------------------------------
# Intervals
# ----------------------------------------------------------------------

test grid-2.1 {interval of each point of a three-point index} -body {
    lmap value {0.1 0.25 0.4 0.41 1.0} {ixora::char::interval {0.1 0.4 1.0} $value}
} -result {0 0 0 1 1}

test grid-2.2 {last interval of a four-point index} -body {
    lmap value {2.0 2.5 3.0} {ixora::char::interval {0 1 2 3} $value}
} -result {1 2 2}

test grid-2.3 {two-point index} -body {
    lmap value {0 0.5 1} {ixora::char::interval {0 1} $value}
} -result {0 0 0}

test grid-2.4 {rounding allowance at the ends} -body {
    list [ixora::char::interval {0.1 0.4 1.0} [expr {1.0 + 5e-13}]] \
        [ixora::char::interval {0.1 0.4 1.0} [expr {0.1 - 5e-13}]]
} -result {1 0}

test grid-2.5 {just past the rounding allowance} -body {
    ixora::char::interval {0.1 0.4 1.0} 1.00000000001
} -returnCodes error -match glob -result {value 1.00000000001 is outside the index*}

test grid-2.6 {one-point index} -body {
    ixora::char::interval {0.1} 0.1
} -returnCodes error -result {an index needs two points}

# ----------------------------------------------------------------------
# Refinement
# ----------------------------------------------------------------------

test grid-3.1 {bend along index 1 adds points to index 1 only} -body {
    lassign [ixora::char::refine bend_1 {flat 0.01} {0.04 1.0} {0.0 1.0}] first second table misses
    list [expr {[llength $first] > 2}] $second $misses \
        [expr {[worst_centre bend_1 $first $second] <= 0.01}] \
        [table_matches bend_1 $first $second $table]
} -result {1 {0.0 1.0} {} 1 1}

test grid-3.2 {bend along index 2 adds points to index 2 only} -body {
    lassign [ixora::char::refine bend_2 {flat 0.01} {0.0 1.0} {0.04 1.0}] first second table misses
    list $first [expr {[llength $second] > 2}] $misses \
        [expr {[worst_centre bend_2 $first $second] <= 0.01}] \
        [table_matches bend_2 $first $second $table]
} -result {{0.0 1.0} 1 {} 1 1}

# The centre of the single cell misses by sqrt(0.52) - 0.6. Once 0.52 is
# added, both halves are within that aim.
test grid-3.3 {aim just under the miss adds the midpoint} -body {
    set miss [expr {sqrt(0.52) - 0.6}]
    lrange [ixora::char::refine bend_1 [list flat [expr {$miss * (1 - 1e-6)}]] \
        {0.04 1.0} {0.0 1.0}] 0 1
} -result {{0.04 0.52 1.0} {0.0 1.0}}

test grid-3.4 {aim just over the miss adds nothing} -body {
    set miss [expr {sqrt(0.52) - 0.6}]
    set result [ixora::char::refine bend_1 [list flat [expr {$miss * (1 + 1e-6)}]] \
        {0.04 1.0} {0.0 1.0}]
    list [lrange $result 0 1] [lindex $result 3]
} -result {{{0.04 1.0} {0.0 1.0}} {}}

# The bend of bend_1 needs more than two rounds from two points.
test grid-3.6 {round cap stops the growth and returns the misses} -body {
    lassign [ixora::char::refine bend_1 {flat 0.01} {0.04 1.0} {0.0 1.0} 1 2] first second table misses
    list [llength $first] [expr {[llength $misses] > 0}]
} -result {4 1}

test grid-3.5 {axis cap stops the growth and returns the misses} -setup {
    set saved $ixora::char::axis_cap
    set ixora::char::axis_cap 4
} -body {
    lassign [ixora::char::refine bend_1 {flat 0.001} {0.04 1.0} {0.0 1.0}] first second table misses
    set beyond 1
    foreach miss $misses {
        set excess [expr {abs([dict get $miss simulated] - [dict get $miss predicted])
                          - [dict get $miss allowed]}]
        if {$excess <= 0.0 || [dict get $miss quantity] ne "value"} { set beyond 0 }
    }
    list [llength $first] $second [expr {[llength $misses] > 0}] $beyond
} -cleanup {
    set ixora::char::axis_cap $saved
} -result {4 {0.0 1.0} 1 1}

test grid-3.9 {one point allowed goes to the worse interval, upper} -setup {
    set saved $ixora::char::axis_cap
    set ixora::char::axis_cap 4
} -body {
    lrange [ixora::char::refine cube_rising {flat 0.01} {0.0 1.0 2.0} {0.0 1.0}] 0 1
} -cleanup {
    set ixora::char::axis_cap $saved
} -result {{0.0 1.0 1.5 2.0} {0.0 1.0}}

test grid-3.7 {one point allowed goes to the worse interval, lower} -setup {
    set saved $ixora::char::axis_cap
    set ixora::char::axis_cap 4
} -body {
    lrange [ixora::char::refine cube_falling {flat 0.01} {0.0 1.0 2.0} {0.0 1.0}] 0 1
} -cleanup {
    set ixora::char::axis_cap $saved
} -result {{0.0 0.5 1.0 2.0} {0.0 1.0}}

test grid-3.8 {fixed grid runs the grid points only} -body {
    set calls {}
    proc counted {x y} {
        lappend ::calls [list $x $y]
        bend_1 $x $y
    }
    set result [ixora::char::refine counted {flat 0.001} {0.04 1.0} {0.0 1.0} 0]
    list [lrange $result 0 1] [lindex $result 3] [lsort $calls]
} -result {{{0.04 1.0} {0.0 1.0}} {} {{0.04 0.0} {0.04 1.0} {1.0 0.0} {1.0 1.0}}}

# ----------------------------------------------------------------------
# Worst miss chooser
# ----------------------------------------------------------------------

test grid-4.1 {larger ratio wins, larger value last} -body {
    ixora::char::Best {0.25 1.5 0.75 3.0}
} -result 0.75

test grid-4.2 {larger ratio wins, larger value first} -body {
    ixora::char::Best {0.75 3.0 0.25 1.5}
} -result 0.75

test grid-4.3 {larger ratio on the smaller value, in both orders} -body {
    list [ixora::char::Best {0.25 3.0 0.75 1.5}] [ixora::char::Best {0.75 1.5 0.25 3.0}]
} -result {0.25 0.25}

test grid-4.4 {a tie goes to the smaller value in both orders} -body {
    list [ixora::char::Best {0.75 2.0 0.25 2.0}] [ixora::char::Best {0.25 2.0 0.75 2.0}]
} -result {0.25 0.25}

# ----------------------------------------------------------------------
# Check points by two trials
# ----------------------------------------------------------------------

# constraint-like surface that bends along index 1
proc bent_value {x y} { expr {0.1 + 0.2 * sqrt($x) + 0.05 * $y} }
proc bent_evaluate {x y} {
    lappend ::evaluated [list $x $y]
    dict create value [bent_value $x $y]
}
# two-trial stand-in: within the aim where the surface is
proc bent_check {x y predicted} {
    lappend ::checked [list $x $y]
    set value [bent_value $x $y]
    set expected [dict get $predicted value]
    expr {$value <= $expected + 0.0025 && $value > $expected - 0.0025}
}
proc never_check {x y predicted} {
    lappend ::checked [list $x $y]
    return 0
}

proc refined {check} {
    set ::evaluated {}
    set ::checked {}
    lassign [ixora::char::refine ::bent_evaluate ::ixora::char::constraint_aim \
        {0.0186 0.3 1.2 2.5} {0.0186 2.5} 1 4 $check] index_1 index_2 tables misses
    list $index_1 $index_2 [llength $misses]
}

test check-grid-1.1 {checks give the grid that full searches give} -body {
    expr {[refined ::bent_check] eq [refined {}]}
} -result 1

test check-grid-1.2 {a confirmed check point is not searched} -body {
    refined ::bent_check
    set searched_with [llength $::evaluated]
    refined {}
    list [expr {$searched_with < [llength $::evaluated]}] [llength [lsort -unique $::checked]]
} -result {1 0}

test check-grid-1.3 {a check that never confirms searches every point} -body {
    refined ::never_check
    set with_failing [lsort -unique $::evaluated]
    refined {}
    expr {$with_failing eq [lsort -unique $::evaluated]}
} -result 1

test check-grid-1.4 {every grid point of the result was searched, none only checked} -body {
    lassign [refined ::bent_check] index_1 index_2
    set missing 0
    foreach x $index_1 {
        foreach y $index_2 {
            if {[list $x $y] ni $::evaluated} { incr missing }
        }
    }
    set missing
} -result 0

# ----------------------------------------------------------------------
# Resume at a saved round
# ----------------------------------------------------------------------

# A creased surface whose searched value lies 0.49 ps above its least
# passing separation, as a search's passing end does, so a check point
# that two trials confirmed would miss the aim if it were scored with a
# searched value instead.
proc creased_value {x y} {
    expr {0.08446302215310886 * sqrt($x) + 0.01000666365027738 * $y * $y
          + 0.09598791063576214 * abs($x - 0.4508540704151867) * abs($y - 0.30436146804334663)
          + 0.01 * sin(7.0 * $x + 3.0 * $y)}
}
proc creased_evaluate {x y} {
    lappend ::evaluated [list $x $y]
    dict create value [expr {[creased_value $x $y] + 0.00049}]
}
proc creased_check {x y predicted} {
    set value [creased_value $x $y]
    set expected [dict get $predicted value]
    expr {$value <= $expected + 0.0025 && $value > $expected - 0.0025}
}
proc keep_round {round memory} {
    lappend ::memories $memory
}
proc stop_at_round {stop round memory} {
    lappend ::memories $memory
    if {[llength $::memories] == $stop} {
        error "machine stopped"
    }
}

set creased_slews {0.1922 0.2612 0.4296 1.437 2.6814}

test resume-grid-1.1 {a refinement resumed at each saved round ends on the table of the whole run} -body {
    set ::memories {}
    set whole [ixora::char::refine ::creased_evaluate ::ixora::char::constraint_aim \
        $creased_slews $creased_slews 1 4 ::creased_check [dict create round ::keep_round]]
    set saved $::memories
    set results {}
    foreach memory $saved {
        set ::evaluated {}
        set resumed [ixora::char::refine ::creased_evaluate ::ixora::char::constraint_aim \
            $creased_slews $creased_slews 1 4 ::creased_check [dict create memory $memory]]
        lappend results [expr {$resumed eq $whole}]
    }
    list [expr {[llength $saved] >= 2}] [lsort -unique $results]
} -result {1 1}

test resume-grid-1.2 {a run stopped after its second round resumes to the whole run's table} -body {
    set ::memories {}
    set whole [ixora::char::refine ::creased_evaluate ::ixora::char::constraint_aim \
        $creased_slews $creased_slews 1 4 ::creased_check]
    set ::memories {}
    set stopped [catch {ixora::char::refine ::creased_evaluate ::ixora::char::constraint_aim \
        $creased_slews $creased_slews 1 4 ::creased_check [dict create round {::stop_at_round 2}]} message]
    set ::evaluated {}
    set resumed [ixora::char::refine ::creased_evaluate ::ixora::char::constraint_aim \
        $creased_slews $creased_slews 1 4 ::creased_check [dict create memory [lindex $::memories end]]]
    set again [lsearch -all -inline -exact $::evaluated [lindex $::evaluated 0]]
    list $stopped $message [expr {$resumed eq $whole}] [llength $again]
} -result {1 {machine stopped} 1 1}

test resume-grid-1.3 {saved progress without its grid is refused} -body {
    ixora::char::refine ::creased_evaluate ::ixora::char::constraint_aim \
        $creased_slews $creased_slews 1 4 ::creased_check [dict create memory {cache {} confirmed {}}]
} -returnCodes error -result {saved progress of the refinement has no index_1}

cleanupTests
