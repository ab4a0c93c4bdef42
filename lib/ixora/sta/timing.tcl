# ----------------------------------------------------------------------
# timing.tcl    Timing of the mapped pipeline in OpenSTA
# ----------------------------------------------------------------------

namespace eval ixora::sta {}

# Returns a dict of failures and, when there are none, the figures of the
# timed paths.
proc ixora::sta::time_paths {library netlist instances folder} {
    variable program
    variable design
    variable clock
    variable designs
    variable port_load
    variable reset_pin
    variable reset_port

    set failures {}
    if {[catch {roles $instances} found]} {
        return [dict create failures [list "netlist: $found"]]
    }
    lassign $found flop latch

    set dir [file join $folder sta]
    file mkdir $dir
    set sdc [file join $designs pipeline.sdc]
    if {![file isfile $sdc]} {
        return [dict create failures [list "sta: $sdc not found"]]
    }
    set links  [file join $dir links.txt]
    set period [file join $dir period.txt]
    set fields {-path_delay max -format full -fields {fanout cap slew} -digits 6}
    set reports [dict create \
        d_rise [list -rise_to [list $latch/D]] \
        d_fall [list -fall_to [list $latch/D]] \
        q_rise [list -rise_through [list $latch/Q]] \
        q_fall [list -fall_through [list $latch/Q]] \
        load   [list -to [list $port_load]]]
    set lines [package_lines]
    lappend lines \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design $design] \
        [list ixora::sta::write_links $links] \
        [list read_sdc $sdc] \
        [list ixora::sta::write_period $clock $period]
    dict for {name selection} $reports {
        file delete -force [file join $dir $name.rpt]
        lappend lines "report_checks $selection $fields > [list [file join $dir $name.rpt]]"
    }

    # The launch flop's own checks: setup and hold at D, then recovery
    # and removal at RESET_B with rst_n driven from its port instead of
    # the constant that the exported deck needs.
    set check_fields {-format full -fields {fanout cap slew} -digits 6}
    set flop_checks [dict create \
        flop_d     [list $flop/D {setup hold}] \
        flop_reset [list $flop/$reset_pin {recovery removal}]]
    dict for {name entry} $flop_checks {
        lassign $entry endpoint kinds
        set path [file join $dir $name.rpt]
        file delete -force $path
        if {$name eq "flop_reset"} {
            lappend lines "unset_case_analysis \[get_ports [list $reset_port]\]"
        }
        lappend lines "report_checks -to [list $endpoint] -path_delay max $check_fields > [list $path]" \
            "report_checks -to [list $endpoint] -path_delay min $check_fields >> [list $path]"
    }
    file delete -force $links $period
    set script [file join $dir timing.tcl]
    ixora::char::write_atomic $script "[join $lines \n]\n"

    set log [file join $dir timing.log]
    if {[catch {ixora::char::run_program $program [list -no_splash -exit $script] $dir $log} run]} {
        return [dict create failures [list "sta: $run"]]
    }
    foreach complaint [complaints [dict get $run text]] {
        lappend failures "sta: $complaint"
    }
    if {[dict get $run reason] ne ""} {
        lappend failures "sta: [dict get $run reason], see $log"
    }

    # link check
    if {[file isfile $links]} {
        lappend failures {*}[check_links $instances [ixora::char::read_text $links] $library]
    } else {
        lappend failures "sta: no link list written, see $log"
    }
    if {[llength $failures]} {
        return [dict create failures $failures]
    }

    # path figures
    if {[catch {
        set timing [dict create flop $flop latch $latch \
                        period [string trim [ixora::char::read_text $period]]]
        dict for {name selection} $reports {
            set path [file join $dir $name.rpt]
            dict set timing report $name [read_report [ixora::char::read_text $path] $path]
        }
        set timing [path_figures $timing]
        dict for {name entry} $flop_checks {
            lassign $entry endpoint kinds
            set path [file join $dir $name.rpt]
            if {![file isfile $path]} {
                error "no report $path"
            }
            set text [ixora::char::read_text $path]
            set found [complaints $text]
            if {[llength $found]} {
                error "sta complained: [lindex $found 0], see $path"
            }
            lassign [split $endpoint /] instance pin
            dict set timing checks $pin [gate_checks $text $instance $pin $path $kinds]
        }
    } message]} {
        return [dict create failures [list "sta: $message"]]
    }
    return [dict create failures {} timing $timing]
}

# The launching flop and the borrowing latch, each the only one of its cell.
proc ixora::sta::roles {instances} {
    variable flop_cell
    variable latch_cell
    variable reset_pin

    set found {}
    foreach cell [list $flop_cell $latch_cell] {
        set names {}
        dict for {name instance} $instances {
            if {[dict get $instance cell] eq $cell} {
                lappend names $name
            }
        }
        if {[llength $names] != 1} {
            error "expected one $cell instance, found [llength $names]"
        }
        lappend found [lindex $names 0]
    }
    set latch [lindex $found 1]
    set pins [dict get $instances $latch pins]
    if {![dict exists $pins $reset_pin] || [dict get $pins $reset_pin] ni {1'h1 1'b1}} {
        error "$latch_cell $latch does not have $reset_pin tied high"
    }
    return $found
}

# Every netlist instance must be linked to a cell of the library read.
proc ixora::sta::check_links {instances text library} {
    set linked {}
    foreach line [split [string trim $text] \n] {
        lassign $line name cell file
        dict set linked $name [list $cell $file]
    }
    set failures {}
    dict for {name instance} $instances {
        set cell [dict get $instance cell]
        if {![dict exists $linked $name]} {
            lappend failures "link: instance $name ($cell) is not in the linked design"
            continue
        }
        lassign [dict get $linked $name] linked_cell file
        if {$file eq ""} {
            lappend failures "link: instance $name ($cell) has no cell in $library"
        } elseif {[file normalize $file] ne $library} {
            lappend failures "link: instance $name ($cell) is linked to $file"
        } elseif {$linked_cell ne $cell} {
            lappend failures "link: instance $name is $cell in the netlist, $linked_cell in sta"
        }
    }
    return $failures
}

# Runs inside sta. An instance without a library cell gets an empty file;
# sta hands such an instance a cell named NULL.
proc ixora::sta::write_links {path} {
    set channel [open $path w]
    foreach instance [get_cells *] {
        set cell [get_property $instance liberty_cell]
        set file {}
        if {$cell ni {{} NULL}} {
            set file [get_property [get_property $cell library] filename]
        }
        puts $channel [list [get_full_name $instance] [get_property $instance ref_name] $file]
    }
    close $channel
}

# Runs inside sta.
proc ixora::sta::write_period {clock path} {
    set channel [open $path w]
    puts $channel [get_property [get_clocks $clock] period]
    close $channel
}

# ----------------------------------------------------------------------
# Path reports
# ----------------------------------------------------------------------

# Reads a report_checks -format full report with the fanout, cap and slew
# fields. A line of any other form stops the read.
proc ixora::sta::read_report {text {name report}} {
    set report [dict create startpoint {} endpoint {} start_kind {} end_kind {} \
                    type {} pins {} clocks {} arrival {} borrowed {} given {} \
                    check {} margin {} slack {} state {}]
    set pending {}
    set required 0
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq ""} {
            continue
        }
        if {$line eq "No paths found."} {
            error "no path in $name"
        }

        # heading
        if {[regexp {^(Startpoint|Endpoint): (\S+)(?: \((.*)\))?$} $line -> key point kind]} {
            set key [expr {$key eq "Startpoint" ? "start" : "end"}]
            dict set report ${key}point $point
            dict set report ${key}_kind $kind
            set pending [expr {$kind eq "" ? $key : ""}]
            continue
        }
        if {$pending ne "" && [regexp {^\((.*)\)$} $line -> kind]} {
            dict set report ${pending}_kind $kind
            set pending {}
            continue
        }
        set pending {}
        if {[regexp {^Path Type: (\S+)$} $line -> type]} {
            dict set report type $type
            continue
        }
        if {[regexp {^Path Group: \S+$} $line]
                || [regexp {^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]
                || [regexp {^-+$} $line]
                || $line eq "Time Borrowing Information"
                || [regexp {^(\S+ pulse width|library setup time|max time borrow|actual time borrow)\s+-?[0-9.]+$} $line]} {
            continue
        }

        # figures, then the description
        set figures {}
        set rest $line
        while {[regexp {^(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(?:\s+(.*))?$} $rest -> number tail]} {
            lappend figures $number
            set rest $tail
        }
        if {![llength $figures]} {
            error "unparsed line in $name: $line"
        }
        # from the right: time, delay, slew, cap, fanout
        lassign [lreverse $figures] time delay slew cap fanout
        if {[regexp {^([\^v]) (\S+) \((\S+)\)$} $rest -> mark pin cell]} {
            # pins of the required time are not part of the path
            if {[dict get $report arrival] eq ""} {
                dict lappend report pins [dict create pin $pin cell $cell \
                    edge [expr {$mark eq "^" ? "rise" : "fall"}] \
                    time $time delay $delay slew $slew cap $cap fanout $fanout]
            }
        } elseif {[regexp {^clock (\S+) \((rise|fall) edge\)$} $rest -> clock edge]} {
            dict lappend report clocks [dict create clock $clock edge $edge time $time slew $slew]
        } elseif {$rest eq "data arrival time"} {
            # the slack block repeats it negated
            if {!$required && [dict get $report arrival] eq ""} {
                dict set report arrival $time
            }
        } elseif {$rest eq "data required time"} {
            set required 1
        } elseif {$rest eq "time borrowed from endpoint"} {
            dict set report borrowed $delay
        } elseif {$rest eq "time given to startpoint"} {
            dict set report given $delay
        } elseif {[regexp {^library (setup|hold|recovery|removal) time$} $rest -> check]} {
            dict set report check $check
            dict set report margin $delay
        } elseif {[regexp {^slack \((MET|VIOLATED)\)$} $rest -> state]} {
            dict set report slack $time
            dict set report state $state
        } elseif {![regexp {^(clock network delay \((ideal|propagated)\)|clock reconvergence pessimism|([\^v] )?(input|output) external delay)$} $rest]} {
            error "unparsed line in $name: $line"
        }
    }

    if {[dict get $report arrival] eq ""} {
        error "no data arrival time line in $name"
    }
    if {![llength [dict get $report pins]]} {
        error "no pin line in $name"
    }
    return $report
}

# Delays from the launching clock edge to the latch D and Q, each edge.
proc ixora::sta::path_figures {timing} {
    set flop [dict get $timing flop]
    set latch [dict get $timing latch]

    foreach edge {rise fall} {
        set report [dict get $timing report d_$edge]
        set name "path to $latch/D ($edge)"
        if {![string match "*edge-triggered flip-flop*" [dict get $report start_kind]]
                || [dict get $report startpoint] ne $flop} {
            error "$name does not start at the flop $flop"
        }
        set pins [dict get $report pins]
        set first [lindex $pins 0]
        set last [lindex $pins end]
        if {[lindex [split [dict get $first pin] /] 0] ne $flop
                || [dict get [lindex $pins 1] pin] ni [list $flop/Q $flop/Q_N]} {
            error "$name does not run through $flop"
        }
        if {[dict get $last pin] ne "$latch/D" || [dict get $last edge] ne $edge} {
            error "$name does not end at $latch/D with a $edge"
        }
        if {abs([dict get $last time] - [dict get $report arrival]) > 1e-6} {
            error "$name arrives at [dict get $last time], the report says [dict get $report arrival]"
        }
        set clocks [dict get $report clocks]
        if {[llength $clocks] != 2 || [dict get [lindex $clocks 0] edge] ne "rise"
                || [dict get [lindex $clocks 1] edge] ne "fall"} {
            error "$name is not launched on a rise and checked on a fall of the clock"
        }
        set borrowed [dict get $report borrowed]
        if {![string is double -strict $borrowed] || $borrowed <= 0} {
            error "$latch does not borrow on the $edge edge of D"
        }
        set launch [lindex $clocks 0]
        set open [lindex $clocks 1]
        dict set timing d $edge [dict create \
            delay      [expr {[dict get $report arrival] - [dict get $launch time]}] \
            arrival    [dict get $report arrival] \
            borrowed   $borrowed \
            clock_pin  [dict get $first pin] \
            launch     [dict get [lindex $pins 1] edge] \
            launch_pin [dict get [lindex $pins 1] pin] \
            clock_time [dict get $launch time] \
            clock_slew [dict get $launch slew] \
            open_time  [dict get $open time] \
            open_slew  [dict get $open slew] \
            pins       $pins]
    }

    foreach edge {rise fall} {
        set report [dict get $timing report q_$edge]
        set name "path through $latch/Q ($edge)"
        if {[dict get $report startpoint] ne $latch} {
            error "$name does not start at $latch"
        }
        set given [dict get $report given]
        if {![string is double -strict $given] || $given <= 0} {
            error "$name is given no borrowed time"
        }
        set data {}
        set output {}
        foreach pin [dict get $report pins] {
            if {[dict get $pin pin] eq "$latch/D"} {
                set data $pin
            } elseif {[dict get $pin pin] eq "$latch/Q" && [dict get $pin edge] eq $edge} {
                set output $pin
            }
        }
        if {$data eq "" || $output eq ""} {
            error "$name has no $latch/D and $latch/Q $edge lines"
        }

        # Q continues the D arrival of its own edge
        set source [dict get $timing d [dict get $data edge]]
        if {abs([dict get $data time] - [dict get $source arrival]) > 1e-6} {
            error "$name starts at [dict get $data time], not at the D arrival [dict get $source arrival]"
        }
        dict set timing q $edge [dict create \
            delay  [expr {[dict get $output time] - [dict get $source clock_time]}] \
            launch [dict get $source launch] \
            pins   [list $data $output]]
    }

    set load {}
    foreach pin [dict get $timing report load pins] {
        if {[dict get $pin cap] ne ""} {
            set load [dict get $pin cap]
        }
    }
    if {![string is double -strict $load]} {
        error "no load on the output port in the port report"
    }
    dict set timing port_load $load
    return $timing
}
