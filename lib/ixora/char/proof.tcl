# ----------------------------------------------------------------------
# proof.tcl    Constraints at unseen points against OpenSTA
# ----------------------------------------------------------------------

namespace eval ixora::char {}

# Repeats the bisection at points that no table holds and compares the
# result with the value that OpenSTA interpolates from the written
# library. Returns the report lines and the number of misses.
proc ixora::char::constraint_proof_points {corner_name library folder {cells {}} {workers {}}} {
    if {$workers eq ""} {
        set workers [default_workers]
    }
    set settings [load_data_file [file join $::ixora::root cells proof_points.tcl]]
    set bound [dict get $settings bound_ns]
    set corner [corner $corner_name]
    set header [corner_header $corner]
    lassign [read_models $library] arguments header_nodes models
    set report [file rootname $library].report
    lassign [report_keys $report] - histories
    set lines {}
    set misses 0
    set known [lmap model $models {dict get $model cell}]
    foreach cell $cells {
        if {$cell ni $known} {
            error "$library has no cell $cell"
        }
    }
    foreach model $models {
        set cell [dict get $model cell]
        if {[llength $cells] && $cell ni $cells} continue
        set entries [lmap entry [dict get $model timing] {
            if {![dict exists $entry kind]} continue
            set entry
        }]
        if {![llength $entries]} continue
        # OpenSTA's lookups first, then the direct searches of the cell as
        # tasks that share the workers of one load
        set jobs {}
        foreach entry $entries {
            set base [dict get $entry kind]_[dict get $entry pin]_[dict get $entry related]
            # a setup or hold has both tables, a recovery or removal the
            # table of its release edge alone
            set edges {}
            foreach edge {rise fall} {
                if {[dict exists $entry tables ${edge}_constraint]} {
                    lappend edges $edge
                }
            }
            set kind [dict get $entry kind]
            if {![llength $edges] || ($kind in {setup hold} && [llength $edges] != 2)} {
                error "$cell $kind of [dict get $entry pin] on [dict get $entry related]\
                    has the tables of [expr {[llength $edges] ? $edges : {no edge}}]"
            }
            foreach edge $edges {
                # a table group of both edges, or one of this edge alone
                set group $base
                if {![dict exists $histories $cell $group $edge]} {
                    set group ${base}_$edge
                }
                if {![dict exists $histories $cell $group $edge]} {
                    error "[file tail $report] gives no history of $cell $base $edge"
                }
                set constraint [dict create pin [dict get $entry pin] related [dict get $entry related] \
                    kind [dict get $entry kind] history [dict get $histories $cell $group $edge]]
                lassign [dict get $entry tables ${edge}_constraint] index_1 index_2 rows
                foreach point [dict get $settings points] {
                    lassign $point x y
                    Assert_unseen $cell $x $index_1
                    Assert_unseen $cell $y $index_2
                    set table [lookup $index_1 $index_2 $rows $x $y]
                    set sta [ixora::sta::constraint $library $cell [dict get $entry pin] \
                        [dict get $entry related] [dict get $entry kind] $edge $x $y]
                    if {abs($sta - $table) > 1e-5} {
                        error "$cell [dict get $entry kind] $edge at $x, $y: OpenSTA gives $sta ns,\
                            the table interpolates to $table ns"
                    }
                    lappend jobs [list $constraint $edge $x $y $sta]
                }
            }
        }
        set context [open_cell $header [recipe $cell] $corner [file join $folder $cell] $workers]
        set status [catch {
            drive [list ::ixora::char::run_tasks [lmap job $jobs {
                list ::ixora::char::Proof_search $context {*}$job
            }]]
        } values options]
        close_cell $context
        if {$status} {
            return -options $options $values
        }
        foreach job $jobs direct $values {
            lassign $job constraint edge x y sta
            set error [expr {$sta - $direct}]
            set verdict [expr {abs($error) <= $bound ? "pass" : "MISS"}]
            if {$verdict ne "pass"} { incr misses }
            lappend lines [format "%-4s %-15s %-5s %-4s %-7s %-4s  %6.4f %6.4f  sta %8.2f ps  direct %8.2f ps  error %+6.2f ps  history %s" \
                $verdict $cell [dict get $constraint kind] [dict get $constraint pin] \
                [dict get $constraint related] $edge $x $y [expr {$sta * 1e3}] \
                [expr {$direct * 1e3}] [expr {$error * 1e3}] \
                [Conditions_text [dict get $constraint history]]]
        }
    }
    if {![llength $lines]} {
        error "$library holds no constraint table to prove"
    }
    return [list $lines $misses]
}

# Conditions in a line of text: a history, or a history with the levels
# of its side state, as "0.5 D=0 SCD=1 RESET_B=1 SET_B=1".
# Each search starts from OpenSTA's value, so none depends on another.
proc ixora::char::Proof_search {context constraint edge x y sta} {
    set [local group] [list proof [dict get $constraint kind]_[dict get $constraint pin] $edge]
    return [dict get [constraint_point $context $constraint $edge $x $y $sta 0] value]
}

proc ixora::char::Conditions_text {conditions} {
    return [join [lmap condition $conditions {
        lassign $condition history side
        set words [list $history]
        foreach {pin level} $side {
            lappend words $pin=$level
        }
        join $words " "
    }] +]
}

proc ixora::char::Assert_unseen {cell value index} {
    foreach point $index {
        if {abs($point - $value) < 1e-6} {
            error "$cell: proof point $value is an index point of the table"
        }
    }
}

proc ixora::char::constraint_proof {corner_name library {cells {}}} {
    set folder [file join $::ixora::root build proof $corner_name]
    file mkdir $folder
    lassign [constraint_proof_points $corner_name $library $folder $cells] lines misses
    set settings [load_data_file [file join $::ixora::root cells proof_points.tcl]]
    set text "Constraint proof of [file tail $library] at unseen points, bound\
        [expr {[dict get $settings bound_ns] * 1e3}] ps\n[join $lines \n]\n$misses misses\n"
    write_atomic [file join $folder constraints.report] $text
    puts -nonewline $text
    return [expr {$misses > 0}]
}
