# ----------------------------------------------------------------------
# compare.tcl    Table moves between two written libraries
# ----------------------------------------------------------------------

namespace eval ixora::char {}

# Largest move of each table at the grid points that both libraries
# hold, as report lines. Tables that only one library holds are named.
proc ixora::char::compare_libraries {before after} {
    lassign [read_models $before] - - old_models
    lassign [read_models $after] - - new_models
    set old [Tables_by_key $old_models]
    set new [Tables_by_key $new_models]
    set lines {}
    dict for {key table} $new {
        if {![dict exists $old $key]} {
            lappend lines [format "%-60s new table" [join $key " "]]
            continue
        }
        lassign [table_move [dict get $old $key] $table] move x y shared
        if {!$shared} {
            lappend lines [format "%-60s no grid point in common" [join $key " "]]
            continue
        }
        lappend lines [format "%-60s largest move %+8.3f ps at %.5g, %.5g (%d shared points)" \
            [join $key " "] [expr {$move * 1e3}] $x $y $shared]
    }
    dict for {key table} $old {
        if {![dict exists $new $key]} {
            lappend lines [format "%-60s no longer written" [join $key " "]]
        }
    }
    return $lines
}

proc ixora::char::Tables_by_key {models} {
    set result {}
    foreach model $models {
        foreach entry [dict get $model timing] {
            set arc [expr {[dict exists $entry type] ? [dict get $entry type] : [dict get $entry kind]}]
            dict for {name table} [dict get $entry tables] {
                set key [list [dict get $model cell] [dict get $entry related] [dict get $entry pin] $arc $name]
                if {[dict exists $result $key]} {
                    error "[join $key " "] is written twice"
                }
                dict set result $key $table
            }
        }
    }
    return $result
}

# Signed move of the largest magnitude, new less old, where both tables
# have a grid point; index values match within 1e-6 ns or pF.
proc ixora::char::table_move {old new} {
    lassign $old old_1 old_2 old_rows
    lassign $new new_1 new_2 new_rows
    set worst 0.0
    set at {{} {}}
    set shared 0
    foreach i [Common_points $old_1 $new_1] {
        lassign $i old_i new_i
        foreach j [Common_points $old_2 $new_2] {
            lassign $j old_j new_j
            set move [expr {[lindex $new_rows $new_i $new_j] - [lindex $old_rows $old_i $old_j]}]
            incr shared
            if {$shared == 1 || abs($move) > abs($worst)} {
                set worst $move
                set at [list [lindex $new_1 $new_i] [lindex $new_2 $new_j]]
            }
        }
    }
    return [list $worst {*}$at $shared]
}

proc ixora::char::Common_points {old new} {
    set pairs {}
    set j 0
    foreach value $new {
        set i 0
        foreach earlier $old {
            if {abs($earlier - $value) <= 1e-6} {
                lappend pairs [list $i $j]
                break
            }
            incr i
        }
        incr j
    }
    return $pairs
}
