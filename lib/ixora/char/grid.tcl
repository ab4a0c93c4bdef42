# ----------------------------------------------------------------------
# grid.tcl    Table lookup and midpoint refinement
# ----------------------------------------------------------------------

namespace eval ixora::char {
    variable axis_cap 12
}

# Bilinear lookup as OpenSTA does it inside the grid; a point outside
# the index is an error here, because no written value is extrapolated.
proc ixora::char::interval {index value} {
    set count [llength $index]
    if {$count < 2} {
        error "an index needs two points"
    }
    if {$value < [lindex $index 0] - 1e-12 || $value > [lindex $index end] + 1e-12} {
        error "value $value is outside the index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $count - 2} {incr i} {
        if {$value <= [lindex $index [expr {$i + 1}]]} break
    }
    return $i
}

proc ixora::char::lookup {index_1 index_2 rows x y} {
    set i [interval $index_1 $x]
    set j [interval $index_2 $y]
    set x0 [lindex $index_1 $i]
    set x1 [lindex $index_1 $i+1]
    set y0 [lindex $index_2 $j]
    set y1 [lindex $index_2 $j+1]
    set u [expr {($x - $x0) / ($x1 - $x0)}]
    set v [expr {($y - $y0) / ($y1 - $y0)}]
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i $j+1]
    set v10 [lindex $rows $i+1 $j]
    set v11 [lindex $rows $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01
                  + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

proc ixora::char::key {x y} {
    return [list [format %.6g $x] [format %.6g $y]]
}

proc ixora::char::midpoint {a b} {
    return [expr {($a + $b) / 2.0}]
}

proc ixora::char::insert {index value} {
    return [lsort -real -unique [concat $index [list $value]]]
}

# Runs EVALUATE on every point of the grid, on the centre of every cell
# and on the midpoint of every cell edge, the last interval included. A
# miss of the linear value at an edge midpoint, or of the bilinear value
# at a centre, by more than AIM marks the axis that bends (both where
# only the centre misses). Each round adds, on each axis, the midpoint of
# the one interval with the worst miss, so points go only where the table
# bends. Growth stops at the axis cap, or after ROUNDS rounds where that
# is given. Returns the index, the values and the misses left then.
#   evaluate: command taking x y, returning a dict of quantity -> number
#   aim:      command taking a quantity and the simulated value, returning
#             the allowed miss
#   check:    command taking x y and the predicted dict, returning 1 where
#             the point is shown to lie within the aim without a value
#             (two constraint trials); such a point is not evaluated
#   hooks:    dict of optional commands and data: stage (called with the
#             stage name, round and count before the points of a stage
#             start), round (called at the end of a round that grows the
#             grid, with the next round and the memory to resume it
#             from) and memory (the values, checks, grid and round saved
#             by an earlier run, which resumes there)
#
# A round has two stages, its grid points and then its check points.
# The points of a stage are independent and run as tasks of their own,
# so every value depends only on the stages before it.
proc ixora::char::refine {evaluate aim index_1 index_2 {refine 1} {rounds_cap {}} {check {}} {hooks {}}} {
    variable axis_cap
    set cache {}
    set confirmed {}
    set rounds 0

    # a resume starts at the round after the one saved, on its grid
    if {[dict exists $hooks memory]} {
        foreach part {cache confirmed index_1 index_2 rounds} {
            if {![dict exists $hooks memory $part]} {
                error "saved progress of the refinement has no $part"
            }
        }
        dict with hooks memory {}
    }
    while 1 {
        # grid points
        set missing {}
        foreach x $index_1 {
            foreach y $index_2 {
                if {![dict exists $cache [key $x $y]]} {
                    lappend missing [list $x $y]
                }
            }
        }
        Hook $hooks stage grid $rounds [llength $missing]
        foreach point $missing value [run_tasks [lmap point $missing {
            list ::ixora::char::counted {*}$evaluate {*}$point
        }]] {
            dict set cache [key {*}$point] $value
        }
        if {!$refine} {
            return [list $index_1 $index_2 [Table $cache $index_1 $index_2] {}]
        }

        # centres and edge midpoints
        set tuples {}
        for {set i 0} {$i < [llength $index_1] - 1} {incr i} {
            for {set j 0} {$j < [llength $index_2] - 1} {incr j} {
                set x0 [lindex $index_1 $i]
                set x1 [lindex $index_1 $i+1]
                set y0 [lindex $index_2 $j]
                set y1 [lindex $index_2 $j+1]
                set xm [midpoint $x0 $x1]
                set ym [midpoint $y0 $y1]
                set corners [list [dict get $cache [key $x0 $y0]] [dict get $cache [key $x0 $y1]] \
                    [dict get $cache [key $x1 $y0]] [dict get $cache [key $x1 $y1]]]
                lappend tuples [list $xm $ym [list \
                    1 $xm $y0 [list [lindex $corners 0] [lindex $corners 2]] \
                    1 $xm $y1 [list [lindex $corners 1] [lindex $corners 3]] \
                    2 $x0 $ym [list [lindex $corners 0] [lindex $corners 1]] \
                    2 $x1 $ym [list [lindex $corners 2] [lindex $corners 3]] \
                    0 $xm $ym $corners]]
            }
        }
        set before $cache
        set points [Stage_points $tuples $cache $check $confirmed]
        Hook $hooks stage check $rounds [dict size $points]
        set commands {}
        dict for {point predictions} $points {
            lappend commands [list ::ixora::char::counted ::ixora::char::Check_point \
                $evaluate $check {*}$point $predictions]
        }
        foreach point [dict keys $points] result [run_tasks $commands] {
            lassign $result checked value
            dict for {id verdict} $checked {
                dict set confirmed $id $verdict
            }
            if {$value ne ""} {
                dict set cache [key {*}$point] $value
            }
        }

        set score_1 {}
        set score_2 {}
        set misses {}
        foreach tuple $tuples {
            lassign $tuple xm ym checks
            set bent {}
            foreach {axis x y around} $checks {
                if {![dict exists $before [key $x $y]] && $check ne ""} {
                    set id [Check_id $x $y $around]
                    if {[dict exists $confirmed $id] && [dict get $confirmed $id]} continue
                }
                if {![dict exists $cache [key $x $y]]} {
                    error "point $x, $y was neither simulated nor confirmed"
                }
                set worst [Miss $aim [dict get $cache [key $x $y]] $around]
                if {$worst eq ""} continue
                lappend misses [dict create x $x y $y {*}$worst]
                set ratio [expr {abs([dict get $worst simulated] - [dict get $worst predicted])
                                 / [dict get $worst allowed]}]
                switch -- $axis {
                    1 { Score score_1 $xm $ratio; lappend bent 1 }
                    2 { Score score_2 $ym $ratio; lappend bent 2 }
                    0 {
                        if {![llength $bent]} {
                            Score score_1 $xm $ratio
                            Score score_2 $ym $ratio
                        }
                    }
                }
            }
        }
        set misses [lsort -unique $misses]
        if {![llength $misses]} {
            return [list $index_1 $index_2 [Table $cache $index_1 $index_2] {}]
        }
        set grown 0
        incr rounds
        if {$rounds_cap ne "" && $rounds > $rounds_cap} {
            return [list $index_1 $index_2 [Table $cache $index_1 $index_2] $misses]
        }
        if {[llength $score_1] && [llength $index_1] < $axis_cap} {
            set index_1 [insert $index_1 [Best $score_1]]
            set grown 1
        }
        if {[llength $score_2] && [llength $index_2] < $axis_cap} {
            set index_2 [insert $index_2 [Best $score_2]]
            set grown 1
        }
        if {!$grown} {
            return [list $index_1 $index_2 [Table $cache $index_1 $index_2] $misses]
        }
        Hook $hooks round $rounds [dict create cache $cache confirmed $confirmed \
            index_1 $index_1 index_2 $index_2 rounds $rounds]
    }
}

proc ixora::char::Hook {hooks name args} {
    if {[dict exists $hooks $name]} {
        {*}[dict get $hooks $name] {*}$args
    }
}

# Check points of a round that have no value yet, each with its
# predictions in the order met: point -> list of corner lists.
proc ixora::char::Stage_points {tuples cache check confirmed} {
    set points {}
    set known {}
    foreach tuple $tuples {
        foreach {axis x y around} [lindex $tuple 2] {
            if {[dict exists $cache [key $x $y]]} continue
            set point [key $x $y]
            if {$check eq ""} {
                dict set points $point {}
                continue
            }
            set id [Check_id $x $y $around]
            if {[dict exists $confirmed $id] || $id in $known} continue
            lappend known $id
            dict lappend points $point $around
        }
    }
    return $points
}

# One check point: each prediction is tested in turn, and the first that
# fails to confirm has the point evaluated, so a later one meets a
# value. Returns the verdicts by check and the value or "".
proc ixora::char::Check_point {evaluate check x y predictions} {
    set checked {}
    foreach corners $predictions {
        set verdict [{*}$check $x $y [predicted $corners]]
        dict set checked [Check_id $x $y $corners] $verdict
        if {!$verdict} {
            return [list $checked [{*}$evaluate $x $y]]
        }
    }
    if {$check ne "" && [llength $predictions]} {
        return [list $checked {}]
    }
    return [list $checked [{*}$evaluate $x $y]]
}

# A check confirmed once stays confirmed for the same prediction; after
# the grid grows, its prediction changes and it is tested again.
proc ixora::char::Check_id {x y corners} {
    set expected [predicted $corners]
    return [list {*}[key $x $y] [lmap {quantity value} $expected {format %.6g $value}]]
}

proc ixora::char::Score {scoreVar value ratio} {
    upvar 1 $scoreVar score
    if {![dict exists $score $value] || [dict get $score $value] < $ratio} {
        dict set score $value $ratio
    }
}

# The midpoint with the largest miss ratio; the smaller value wins a tie.
proc ixora::char::Best {score} {
    set best {}
    dict for {value ratio} $score {
        if {$best eq "" || $ratio > [dict get $score $best]
                || ($ratio == [dict get $score $best] && $value < $best)} {
            set best $value
        }
    }
    return $best
}

# Linear or bilinear value of every quantity from the corners.
proc ixora::char::predicted {corners} {
    set sums {}
    foreach corner $corners {
        dict for {quantity value} $corner {
            dict set sums $quantity [expr {([dict exists $sums $quantity]
                ? [dict get $sums $quantity] : 0.0) + $value}]
        }
    }
    set result {}
    dict for {quantity sum} $sums {
        dict set result $quantity [expr {$sum / [llength $corners]}]
    }
    return $result
}

# Largest miss of the linear (two corners) or bilinear (four corners)
# value against the simulated one, or "" when every quantity is within
# its aim.
proc ixora::char::Miss {aim simulated corners} {
    set worst ""
    set worst_ratio 1.0
    dict for {quantity value} $simulated {
        set sum 0.0
        foreach corner $corners {
            set sum [expr {$sum + [dict get $corner $quantity]}]
        }
        set predicted [expr {$sum / [llength $corners]}]
        set allowed [{*}$aim $quantity $value]
        set error [expr {abs($predicted - $value)}]
        if {$error > $allowed && $error / $allowed > $worst_ratio} {
            set worst_ratio [expr {$error / $allowed}]
            set worst [dict create quantity $quantity simulated $value \
                predicted $predicted allowed $allowed]
        }
    }
    return $worst
}

proc ixora::char::Table {cache index_1 index_2} {
    set table {}
    foreach x $index_1 {
        foreach y $index_2 {
            dict for {quantity value} [dict get $cache [key $x $y]] {
                dict lappend table $quantity $value
            }
        }
    }
    set result {}
    set width [llength $index_2]
    dict for {quantity flat} $table {
        set rows {}
        for {set i 0} {$i < [llength $flat]} {incr i $width} {
            lappend rows [lrange $flat $i [expr {$i + $width - 1}]]
        }
        dict set result $quantity $rows
    }
    return $result
}
