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
            if {[dict exists $entry when]} {
                append arc " when [dict get $entry when]"
            }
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

# Largest difference of each written constraint table from the kit's
# table of the same cell, pin, related pin and timing type, at the grid
# points that both hold, as report lines.
proc ixora::char::kit_constraint_lines {kit_library models} {
    set tree [ixora::liberty::read_file $kit_library]
    set lines {}
    foreach model $models {
        set cell [ixora::liberty::find_first $tree cell [dict get $model cell]]
        if {$cell eq ""} continue
        foreach entry [dict get $model timing] {
            if {[dict exists $entry type]} continue
            set type [constraint_type $model $entry]
            set kit_timing {}
            foreach pin [ixora::liberty::find $cell pin] {
                if {[ixora::liberty::unquote [lindex $pin 2 0]] ne [dict get $entry pin]} continue
                foreach timing [ixora::liberty::find $pin timing] {
                    if {[ixora::liberty::attr_get $timing related_pin {}] eq [dict get $entry related]
                            && [ixora::liberty::attr_get $timing timing_type {}] eq $type} {
                        set kit_timing $timing
                    }
                }
            }
            dict for {name table} [dict get $entry tables] {
                set label [join [list [dict get $model cell] [dict get $entry related] \
                    [dict get $entry pin] $type $name] " "]
                set kit_table {}
                if {$kit_timing ne ""} {
                    set kit_table [ixora::liberty::find_first $kit_timing $name]
                }
                if {$kit_table eq ""} {
                    lappend lines [format "%-60s no kit table" $label]
                    continue
                }
                set kit [list [ixora::liberty::index $kit_table 1] [ixora::liberty::index $kit_table 2] \
                    [ixora::liberty::table_values $kit_table]]
                lassign [table_move $kit $table] difference x y shared
                if {!$shared} {
                    lappend lines [format "%-60s no grid point in common with the kit" $label]
                    continue
                }
                set written [lookup {*}$table $x $y]
                lappend lines [format "%-60s largest difference %+8.2f ps at %.5g, %.5g: written %8.2f ps, kit %8.2f ps (%d shared points)" \
                    $label [expr {$difference * 1e3}] $x $y [expr {$written * 1e3}] \
                    [expr {($written - $difference) * 1e3}] $shared]
            }
        }
    }
    return $lines
}

# Report lines at named points of the kit's tables. Each entry of POINTS
# names a cell, pin, related pin, timing type, table and point, and says
# why the written value differs from the kit's there. The line gives
# both values, each interpolated where the point is off a grid. A point
# whose table is missing from the written library or the kit's stops
# the report.
proc ixora::char::kit_point_lines {kit_library models points} {
    set tree [ixora::liberty::read_file $kit_library]
    set lines {}
    foreach point $points {
        foreach key {cell pin related type table x y why} {
            if {![dict exists $point $key]} {
                error "kit point '$point' has no $key"
            }
        }
        foreach key {x y} {
            if {![string is double -strict [dict get $point $key]]} {
                error "kit point '$point': $key is not a number"
            }
        }
        set label [join [lmap key {cell related pin type table} {dict get $point $key}] " "]
        set written {}
        foreach model $models {
            if {[dict get $model cell] ne [dict get $point cell]} continue
            foreach entry [dict get $model timing] {
                if {[dict exists $entry type]} continue
                if {[dict get $entry pin] ne [dict get $point pin]
                        || [dict get $entry related] ne [dict get $point related]
                        || [constraint_type $model $entry] ne [dict get $point type]
                        || ![dict exists $entry tables [dict get $point table]]} continue
                set written [dict get $entry tables [dict get $point table]]
            }
        }
        if {$written eq ""} {
            error "kit point $label: the written library has no such table"
        }
        set kit_table [Kit_table $tree $point]
        if {$kit_table eq ""} {
            error "kit point $label: [file tail $kit_library] has no such table"
        }
        set x [dict get $point x]
        set y [dict get $point y]
        set written_value [lookup {*}$written $x $y]
        set kit_value [lookup [ixora::liberty::index $kit_table 1] [ixora::liberty::index $kit_table 2] \
            [ixora::liberty::table_values $kit_table] $x $y]
        lappend lines [format "%-60s at %.5g, %.5g: written %8.2f ps, kit %8.2f ps, difference %+8.2f ps" \
            $label $x $y [expr {$written_value * 1e3}] [expr {$kit_value * 1e3}] \
            [expr {($written_value - $kit_value) * 1e3}]]
        lappend lines "    [dict get $point why]"
    }
    return $lines
}

proc ixora::char::Kit_table {tree point} {
    set cell [ixora::liberty::find_first $tree cell [dict get $point cell]]
    if {$cell eq ""} {
        return {}
    }
    set found {}
    foreach pin [ixora::liberty::find $cell pin] {
        if {[ixora::liberty::unquote [lindex $pin 2 0]] ne [dict get $point pin]} continue
        foreach timing [ixora::liberty::find $pin timing] {
            if {[ixora::liberty::attr_get $timing related_pin {}] eq [dict get $point related]
                    && [ixora::liberty::attr_get $timing timing_type {}] eq [dict get $point type]} {
                set found [ixora::liberty::find_first $timing [dict get $point table]]
            }
        }
    }
    return $found
}

