# ----------------------------------------------------------------------
# pending.tcl    Checks of the list of unmet figures
# ----------------------------------------------------------------------

namespace eval ixora::char {
    # An accuracy gate never stands on the list: the kit median, the
    # constraint proof at unseen points, the timed paths and the rebuilt
    # sample must pass, or CI fails.
    variable accuracy_keys {
        ixora:reference*
        ixora:goals*
        ixora:rebuilt*
        open:proof*
        open:paths*
        open:accuracy*
    }
}

proc ixora::char::read_pending {path} {
    set rows {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "$path:$number: a row needs a key and a reason"
        }
        if {![regexp {^(open:|tool:)} $reason] && ![string match ixora:* $key]} {
            error "$path:$number: the reason of a project row starts with 'open:' or 'tool:'"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Returns the problems of the list: accuracy rows, and timing groups that
# a corner report names as left out but the list does not.
proc ixora::char::pending_problems {path reports} {
    variable accuracy_keys
    set rows [read_pending $path]
    set keys [lmap row $rows {lindex $row 0}]
    set problems {}
    foreach key $keys {
        foreach pattern $accuracy_keys {
            if {[string match $pattern $key]} {
                lappend problems "accuracy check $key stands on the list"
            }
        }
    }
    foreach report $reports {
        foreach line [split [read_text $report] \n] {
            if {[regexp {^omitted\s+(\S+)\s+(\S+)} $line -> cell group]} {
                set key "open:omitted/$cell/$group"
                if {$key ni $keys} {
                    lappend problems "[file tail $report] leaves out $cell $group, which $key does not list"
                }
            }
        }
    }
    return [lsort -unique $problems]
}
