# ----------------------------------------------------------------------
# gating.tcl    Clock gate mapping and its GATE checks in OpenSTA
# ----------------------------------------------------------------------

namespace eval ixora::sta {
    variable gate_design gated
    variable gate_cell   sg13g2_lgcp_1
    variable gate_count  1
    variable gate_clock  clk
}

# ----------------------------------------------------------------------
# Proof
# ----------------------------------------------------------------------

proc ixora::sta::prove_gating {corner library folder} {
    variable gate_design
    variable gate_count
    variable gate_clock
    variable designs

    file mkdir $folder
    set folder [file normalize $folder]
    set library [file normalize $library]
    set failures {}
    set result [dict create]

    # library
    if {![file isfile $library]} {
        lappend failures "library $library not found"
        return [finish_gating $folder $library $result $failures]
    }
    if {![attempt failures library {set cells [gate_library $library]}]
            || ![attempt failures library {library_cells $library $corner}]} {
        return [finish_gating $folder $library $result $failures]
    }

    # mapping
    set rtl [file join $designs $gate_design.v]
    set passes [list [list clockgate -liberty $library]]
    if {![attempt failures yosys {
        set netlist [synthesise $library $folder $gate_design $rtl $passes]
    }]} {
        return [finish_gating $folder $library $result $failures]
    }
    if {![attempt failures netlist {
        set instances [read_netlist $netlist]
        dict set result cells [cell_counts $instances]
        set roles [check_gating $instances [dict get $cells gate] \
                       [dict get $cells flops] $gate_count $gate_clock]
    }]} {
        return [finish_gating $folder $library $result $failures]
    }
    set result [dict merge $result $roles]

    # timing
    set gate [lindex [dict get $roles gates] 0]
    set timed [time_gate $library $netlist $instances $gate \
                   [dict get $cells gate enable] $folder]
    lappend failures {*}[dict get $timed failures]
    if {[dict exists $timed checks]} {
        dict set result checks [dict get $timed checks]
    }
    return [finish_gating $folder $library $result $failures]
}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

# The clock gate's pins come from its clock_gate_* flags, the pins Yosys
# reads too. Every flop cell is returned with the pin of its clocked_on.
proc ixora::sta::gate_library {library} {
    variable gate_cell

    set tree [ixora::liberty::read_file $library]
    set cell [ixora::liberty::find_first $tree cell $gate_cell]
    if {$cell eq ""} {
        error "the library has no clock gate cell $gate_cell"
    }
    set kind [ixora::liberty::attr_get $cell clock_gating_integrated_cell {}]
    if {$kind ne "latch_posedge"} {
        error "$gate_cell is not written as a latch_posedge integrated clock gate\
            (clock_gating_integrated_cell is \"$kind\")"
    }
    set gate [dict create cell $gate_cell]
    foreach {role flag} {
        clock  clock_gate_clock_pin
        enable clock_gate_enable_pin
        output clock_gate_out_pin
    } {
        set names {}
        foreach pin [ixora::liberty::find $cell pin] {
            if {[ixora::liberty::attr_get $pin $flag false] eq "true"} {
                lappend names [ixora::liberty::unquote [lindex $pin 2 0]]
            }
        }
        if {[llength $names] != 1} {
            error "$gate_cell has [llength $names] pins with $flag, not one"
        }
        dict set gate $role [lindex $names 0]
    }

    set flops {}
    foreach cell [ixora::liberty::find $tree cell] {
        set ff [ixora::liberty::find_first $cell ff]
        if {$ff eq ""} {
            continue
        }
        set name [ixora::liberty::unquote [lindex $cell 2 0]]
        set clock [ixora::liberty::attr_get $ff clocked_on {}]
        if {![regexp {^\w+$} $clock]} {
            error "flop $name is clocked on \"$clock\", not on a pin"
        }
        dict set flops $name $clock
    }
    if {![dict size $flops]} {
        error "the library has no flop"
    }
    return [dict create gate $gate flops $flops]
}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

proc ixora::sta::cell_counts {instances} {
    set counts {}
    dict for {name instance} $instances {
        dict incr counts [dict get $instance cell]
    }
    return [lsort -stride 2 $counts]
}

# The gate instances must number exactly the count given, each clocked
# from the clock port and enabled by a signal, and every flop must take
# its clock from the output of one of them.
proc ixora::sta::check_gating {instances gate flops count clock} {
    set cell [dict get $gate cell]
    set gates {}
    dict for {name instance} $instances {
        if {[dict get $instance cell] eq $cell} {
            lappend gates $name
        }
    }
    if {[llength $gates] != $count} {
        error "expected $count $cell instances, found [llength $gates]"
    }

    set outputs {}
    foreach name [lsort $gates] {
        set pins [dict get $instances $name pins]
        set nets {}
        foreach role {clock enable output} {
            set pin [dict get $gate $role]
            if {![dict exists $pins $pin]} {
                error "$cell $name has no $pin connection"
            }
            dict set nets $role [dict get $pins $pin]
        }
        if {[dict get $nets clock] ne $clock} {
            error "$cell $name takes [dict get $gate clock] from [dict get $nets clock],\
                not from the clock port $clock"
        }
        if {[regexp {^[0-9]*'[bhdo]} [dict get $nets enable]]} {
            error "$cell $name has [dict get $gate enable] tied to [dict get $nets enable]"
        }
        dict set outputs [dict get $nets output] $name
    }

    set clocked {}
    dict for {name instance} $instances {
        set type [dict get $instance cell]
        if {![dict exists $flops $type]} {
            continue
        }
        set pin [dict get $flops $type]
        set net {}
        if {[dict exists $instance pins $pin]} {
            set net [dict get $instance pins $pin]
        }
        if {![dict exists $outputs $net]} {
            error "flop $name ($type) is clocked from \"$net\", not from the\
                [dict get $gate output] of a $cell"
        }
        lappend clocked $name
    }
    if {![llength $clocked]} {
        error "no flop in the netlist"
    }
    return [dict create gates [lsort $gates] output [dict get $gate output] flops [lsort $clocked]]
}

# ----------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------

# check_setup runs first, so an unclocked flop behind the gate shows as a
# warning and fails the run.
proc ixora::sta::time_gate {library netlist instances gate enable folder} {
    variable gate_design
    variable designs

    set dir [file join $folder sta]
    file mkdir $dir
    set sdc [file join $designs $gate_design.sdc]
    if {![file isfile $sdc]} {
        return [dict create failures [list "sta: $sdc not found"]]
    }
    set links  [file join $dir links.txt]
    set report [file join $dir gate.rpt]
    set fields {-format full -fields {fanout cap slew} -digits 6}
    set lines [package_lines]
    lappend lines \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design $gate_design] \
        [list ixora::sta::write_links $links] \
        [list read_sdc $sdc] \
        [list check_setup -verbose] \
        "report_checks -to [list $gate/$enable] -path_delay max $fields > [list $report]" \
        "report_checks -to [list $gate/$enable] -path_delay min $fields >> [list $report]"
    file delete -force $links $report
    set script [file join $dir gate.tcl]
    ixora::char::write_atomic $script "[join $lines \n]\n"

    set log [file join $dir gate.log]
    if {[catch {run_script $script $dir $log "library $library"} message]} {
        return [dict create failures [list "sta: $message"]]
    }

    # link check
    if {![file isfile $links]} {
        return [dict create failures [list "sta: no link list written, see $log"]]
    }
    set failures [check_links $instances [ixora::char::read_text $links] $library]
    if {[llength $failures]} {
        return [dict create failures $failures]
    }

    # checks at GATE
    if {![file isfile $report]} {
        return [dict create failures [list "sta: no report written, see $log"]]
    }
    # Messages of a redirected command go into its report file, not the log.
    set text [ixora::char::read_text $report]
    set found [complaints $text]
    if {[llength $found]} {
        return [dict create failures [list "sta complained: [lindex $found 0], see $report"]]
    }
    if {[catch {gate_checks $text $gate $enable $report} checks]} {
        return [dict create failures [list "sta: $checks"]]
    }
    return [dict create failures {} checks $checks]
}

# Reads the report_checks paths to the gate's enable pin. Exactly one
# check of each of KINDS (a setup and a hold, or a recovery and a
# removal) must end there, in either order. A report without a path
# prints "No paths found." in its place.
proc ixora::sta::gate_checks {text gate enable {name report} {kinds {setup hold}}} {
    set chunks {}
    set chunk {}
    foreach line [split $text \n] {
        set trimmed [string trim $line]
        if {$trimmed eq "No paths found." || [string match Startpoint:* $trimmed]} {
            if {[string trim $chunk] ne ""} {
                lappend chunks $chunk
            }
            set chunk {}
            if {$trimmed eq "No paths found."} {
                continue
            }
        }
        append chunk $line \n
    }
    if {[string trim $chunk] ne ""} {
        lappend chunks $chunk
    }

    set checks {}
    foreach chunk $chunks {
        set path [read_report $chunk $name]
        set last [dict get [lindex [dict get $path pins] end] pin]
        if {$last ne "$gate/$enable"} {
            error "a path in $name ends at $last, not at $gate/$enable"
        }
        set check [dict get $path check]
        if {$check ni $kinds} {
            error "a path to $gate/$enable in $name has no library [join $kinds { or }] time"
        }
        set type [expr {$check in {setup recovery} ? "max" : "min"}]
        if {[dict get $path type] ne $type} {
            error "the $check check at $gate/$enable in $name is on a\
                [dict get $path type] path, not a $type path"
        }
        if {![string is double -strict [dict get $path margin]]} {
            error "the $check check at $gate/$enable in $name has no library $check time"
        }
        if {![string is double -strict [dict get $path slack]]} {
            error "the $check check at $gate/$enable in $name has no slack"
        }
        if {[dict exists $checks $check]} {
            error "more than one $check check at $gate/$enable in $name"
        }

        # sta prints the setup and recovery times negated, as they are
        # taken off the required time
        set margin [dict get $path margin]
        if {$check in {setup recovery}} {
            set margin [expr {-$margin}]
        }
        dict set checks $check [dict create \
            endpoint   $last \
            end_kind   [dict get $path end_kind] \
            type       $type \
            startpoint [dict get $path startpoint] \
            arrival    [dict get $path arrival] \
            margin     $margin \
            slack      [dict get $path slack] \
            state      [dict get $path state]]
    }
    if {![dict size $checks]} {
        error "no path in $name"
    }
    set result {}
    foreach check $kinds {
        if {![dict exists $checks $check]} {
            error "no $check check at $gate/$enable in $name"
        }
        dict set result $check [dict get $checks $check]
    }
    return $result
}

# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

proc ixora::sta::finish_gating {folder library result failures} {
    variable gate_design
    variable gate_cell
    variable gate_count

    set lines [list "Clock gate mapping, Yosys and OpenSTA" "" \
                   [format "%-16s %s" library $library] \
                   [format "%-16s %s" design $gate_design] \
                   [format "%-16s %s, %d expected" "clock gate" $gate_cell $gate_count]]
    if {[dict exists $result cells]} {
        lappend lines "" [format "%-24s %5s" cell count]
        dict for {cell count} [dict get $result cells] {
            lappend lines [format "%-24s %5d" $cell $count]
        }
    }
    if {[dict exists $result gates]} {
        lappend lines "" \
            [format "%-16s %s" "gate instance" [join [dict get $result gates] {, }]] \
            [format "%-16s %d" "flops on [dict get $result output]" [llength [dict get $result flops]]]
    }
    if {[dict exists $result checks]} {
        lappend lines "" [format "%-6s %-5s %-32s %13s %11s  %s" \
                              check path endpoint "time (ns)" "slack (ns)" state]
        foreach check {setup hold} {
            set figures [dict get $result checks $check]
            lappend lines [format "%-6s %-5s %-32s %13s %11s  %s" $check \
                               [dict get $figures type] [dict get $figures endpoint] \
                               [figure %.4f [dict get $figures margin]] \
                               [figure %.4f [dict get $figures slack]] \
                               [dict get $figures state]]
        }
        lappend lines "" [format "%-16s %s" "sta endpoint" [dict get $result checks setup end_kind]]
    }
    lappend lines ""
    lappend lines {*}[failure_lines $failures]

    ixora::char::write_atomic [file join $folder gate.report] "[join $lines \n]\n"
    return $failures
}
