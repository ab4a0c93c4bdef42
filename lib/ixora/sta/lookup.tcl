# ----------------------------------------------------------------------
# lookup.tcl    Table values as OpenSTA interpolates them
# ----------------------------------------------------------------------

namespace eval ixora::sta {
    variable program sta
    variable digits  8

    # The long period keeps the latch pulse width well above any setup time,
    # whether the library counts in ns or in ps.
    variable period  1000

    variable runs    0
}

# ----------------------------------------------------------------------
# Arc delay and output transition
# ----------------------------------------------------------------------

proc ixora::sta::delay {libfile cell from to outedge slew load {dir ""}} {
    return [dict get [arc $libfile $cell $from $to $outedge $slew $load $dir] delay]
}

proc ixora::sta::slew {libfile cell from to outedge slew load {dir ""}} {
    return [dict get [arc $libfile $cell $from $to $outedge $slew $load $dir] slew]
}

proc ixora::sta::arc {libfile cell from to outedge slew load dir} {
    variable digits

    check_choice "output edge" $outedge {rise fall}
    check_number "input slew" $slew
    check_number "output load" $load

    set commands [list \
        [format {set_input_transition %s [get_ports %s]} [list $slew] [list $from]] \
        [format {set_load %s [get_ports %s]} [list $load] [list $to]] \
        [format {report_dcalc -from %s -to %s -digits %d} \
             [list u1/$from] [list u1/$to] $digits]]
    set parse [list [namespace current]::read_arc $from $to $outedge $slew $load]
    return [run $libfile $cell [list $from input $to output] $commands $parse $dir]
}

proc ixora::sta::read_arc {from to outedge slew load log text} {
    set mark [expr {$outedge eq "rise" ? "^" : "v"}]
    set sections {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^(\S+) ([\^v]) -> (\S+) ([\^v])$} $line -> source inedge sink edge]} {
            set inside [expr {$source eq $from && $sink eq $to && $edge eq $mark}]
            if {$inside} {
                lappend sections {}
            }
            continue
        }
        if {!$inside} {
            continue
        }
        set index [expr {[llength $sections] - 1}]
        set figures [lindex $sections $index]
        if {[regexp {^(Delay|Slew) = (\S+)$} $line -> name value]} {
            dict set figures [string tolower $name] $value
        } elseif {[regexp {^\S*\s*input_net_transition = (\S+)$} $line -> value]} {
            dict set figures input_net_transition $value
        } elseif {[regexp {^\S*\s*total_output_net_capacitance = (\S+)$} $line -> value]} {
            dict set figures total_output_net_capacitance $value
        }
        lset sections $index $figures
    }

    set arc "$from -> $to ($outedge)"
    if {[llength $sections] == 0} {
        error "no arc $arc in the report_dcalc output of $log"
    }
    if {[llength $sections] > 1} {
        error "more than one arc $arc in the report_dcalc output of $log"
    }
    set figures [lindex $sections 0]
    foreach name {delay slew} {
        if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
            error "no [string totitle $name] line for $arc in $log"
        }
    }

    # Operating point check
    # The axes sta printed are compared with the request, because anything
    # else on the nets (a wire load, a port capacitance) would move the
    # lookup point unseen.
    foreach {name wanted} [list input_net_transition $slew total_output_net_capacitance $load] {
        if {[dict exists $figures $name] && ![near [dict get $figures $name] $wanted]} {
            error "sta used $name [dict get $figures $name] instead of $wanted for $arc, see $log"
        }
    }

    return [dict create delay [expr {double([dict get $figures delay])}] \
                        slew  [expr {double([dict get $figures slew])}]]
}

# ----------------------------------------------------------------------
# Setup and hold constraints
# ----------------------------------------------------------------------

proc ixora::sta::constraint {libfile cell pin related kind dataedge dataslew clockslew {dir ""}} {
    variable digits
    variable period

    check_choice "check kind" $kind {setup hold recovery removal}
    check_choice "data edge" $dataedge {rise fall}
    check_number "data slew" $dataslew
    check_number "clock slew" $clockslew

    # An ideal clock takes its slew from set_clock_transition only. Without
    # it sta uses a zero clock slew and extrapolates below the table.
    set path_delay [expr {$kind in {setup recovery} ? "max" : "min"}]
    set commands [list \
        [format {create_clock -name lookup_clock -period %s [get_ports %s]} \
             $period [list $related]] \
        [format {set_clock_transition %s [get_clocks lookup_clock]} [list $clockslew]] \
        [format {set_input_transition %s [get_ports %s]} [list $dataslew] [list $pin]] \
        [format {set_input_delay 0 -clock lookup_clock [get_ports %s]} [list $pin]] \
        [format {report_checks -%s_to %s -path_delay %s -format full -digits %d} \
             $dataedge [list u1/$pin] $path_delay $digits]]
    set parse [list [namespace current]::read_check $pin $related $kind $dataedge]
    return [run $libfile $cell [list $pin input $related input] $commands $parse $dir]
}

proc ixora::sta::read_check {pin related kind dataedge log text} {
    set mark [expr {$dataedge eq "rise" ? "^" : "v"}]
    set edges {}
    set margins {}
    set latch {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {([\^v]) (\S+) \(\S+\)$} $line -> edge name] && $name eq "u1/$pin"} {
            lappend edges $edge
        }
        if {[regexp "^(\\S+)\\s+\\S+\\s+library $kind time\$" $line -> value]} {
            lappend margins $value
        }
        if {$kind eq "setup" && [regexp {^library setup time\s+(\S+)$} $line -> value]} {
            lappend margins $value
            dict set latch setup $value
        }
        if {[regexp {^\S+ pulse width\s+(\S+)$} $line -> value]} {
            dict set latch width $value
        }
        if {[regexp {^max time borrow\s+(\S+)$} $line -> value]} {
            dict set latch borrow $value
        }
    }

    set check "$kind of $pin ($dataedge) against $related"
    if {$edges ne [list $mark]} {
        error "no path to a $dataedge edge at u1/$pin for the $check in $log"
    }
    if {[llength $margins] == 0} {
        error "no \"library $kind time\" line for the $check in $log"
    }
    if {[llength $margins] > 1} {
        error "more than one \"library $kind time\" line for the $check in $log"
    }
    set value [lindex $margins 0]
    if {![string is double -strict $value]} {
        error "unreadable \"library $kind time\" value $value for the $check in $log"
    }

    # Latch borrowing figures
    # A latch setup is printed only in the time borrowing block, as the amount
    # taken off the pulse width. Pulse width plus that line must equal the max
    # time borrow, which shows the line is the table value and not a borrow.
    if {[dict exists $latch setup]} {
        if {![dict exists $latch width] || ![dict exists $latch borrow]} {
            error "incomplete time borrowing block for the $check in $log"
        }
        set sum [expr {[dict get $latch width] + $value}]
        if {![near $sum [dict get $latch borrow]]} {
            error "pulse width and setup do not add up to the max time borrow for the $check in $log"
        }
    }

    # sta prints every setup and recovery margin negated, hold and
    # removal as they are
    if {$kind in {setup recovery}} {
        return [expr {-double($value)}]
    }
    return [expr {double($value)}]
}

# ----------------------------------------------------------------------
# One sta process a lookup
# ----------------------------------------------------------------------

# First lines of a script run by sta: the whole package, so the procs
# that run inside sta are the ones tested here.
proc ixora::sta::package_lines {} {
    return [list [list lappend auto_path [file join $::ixora::root lib]] \
                 [list package require ixora]]
}

proc ixora::sta::run {libfile cell pins commands parse dir} {
    variable runs

    if {![file isfile $libfile]} {
        error "library $libfile not found"
    }
    set libfile [file normalize $libfile]

    set made [expr {$dir eq ""}]
    if {$made} {
        set dir [file join $::ixora::root build sta lookup-[pid]-[incr runs]]
        file delete -force $dir
    }
    file mkdir $dir
    set dir [file normalize $dir]
    set netlist [file join $dir lookup.v]
    set script  [file join $dir lookup.sta.tcl]
    set log     [file join $dir lookup.log]

    # Script
    set lines [package_lines]
    lappend lines \
        [list read_liberty $libfile] \
        [list ixora::sta::write_netlist $cell $pins $netlist] \
        [list read_verilog $netlist] \
        [list link_design lookup_top]
    set channel [open $script w]
    puts $channel [join [concat $lines $commands] \n]
    close $channel

    set text [run_script $script $dir $log "library $libfile"]
    set result [{*}$parse $log $text]
    if {$made} {
        file delete -force $dir
    }
    return $result
}

# Runs an sta script and returns its output. A crash, an exit status or
# any warning or error line stops with the first complaint and the place
# given.
proc ixora::sta::run_script {script dir log place} {
    variable program
    set run [ixora::char::run_program $program [list -no_splash -exit $script] $dir $log]
    set text [dict get $run text]
    set found [complaints $text]
    if {[dict get $run reason] ne ""} {
        set reason "$program [dict get $run reason]"
        if {[llength $found]} {
            append reason ": [lindex $found 0]"
        }
        error "$reason, $place, log $log"
    }
    if {[llength $found]} {
        error "$program complained: [lindex $found 0], $place, log $log"
    }
    return $text
}

# Every line of sta's output that holds a warning or an error.
proc ixora::sta::complaints {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {Warning|Error} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Netlist writer, runs inside sta
# ----------------------------------------------------------------------

proc ixora::sta::write_netlist {cell needed path} {
    if {[llength [get_lib_cells -quiet */$cell]] != 1} {
        error "cell $cell not found in the library"
    }

    set directions {}
    foreach lib_pin [get_lib_pins -quiet */$cell/*] {
        set direction [get_property $lib_pin direction]
        if {$direction in {input output inout}} {
            dict set directions [get_name $lib_pin] $direction
        }
    }
    foreach {name direction} $needed {
        if {![dict exists $directions $name] || [dict get $directions $name] ne $direction} {
            error "cell $cell has no $direction pin $name"
        }
    }

    set names [dict keys $directions]
    set connections {}
    foreach name $names {
        lappend connections ".$name\($name\)"
    }
    set channel [open $path w]
    puts $channel "module lookup_top ([join $names {, }]);"
    dict for {name direction} $directions {
        puts $channel "  $direction $name;"
    }
    puts $channel "  $cell u1 ([join $connections {, }]);"
    puts $channel "endmodule"
    close $channel
}

# ----------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------

proc ixora::sta::check_choice {what value choices} {
    if {$value ni $choices} {
        error "$what must be one of [join $choices {, }], not \"$value\""
    }
}

proc ixora::sta::check_number {what value} {
    if {![string is double -strict $value]} {
        error "$what must be a number, not \"$value\""
    }
}

proc ixora::sta::near {value wanted} {
    expr {abs($value - $wanted) <= 1e-6 * max(1.0, abs($wanted))}
}
