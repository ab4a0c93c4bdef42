# ----------------------------------------------------------------------
# session.tcl    ngspice in pipe and batch mode, and its replies
# ----------------------------------------------------------------------

namespace eval ixora::spice {
    variable program    ngspice
    variable line_limit 200000
    variable sessions   0

    # Lines that void a run. A failed measure or a missing vector is an
    # error of the whole run, so no default ever stands in for a number.
    variable complaint_patterns {
        {^\s*Error}
        {^\s*Warning}
        {failed!}
        {[Tt]imestep too small}
        {doAnalyses:}
        {[Ss]ingular matrix}
        {^\s*Fatal}
        {no such vector}
        {no such command}
    }
}

# ----------------------------------------------------------------------
# Pipe session
# ----------------------------------------------------------------------

proc ixora::spice::start {folder} {
    variable program
    variable sessions
    set channel [open_program $folder [list $program -p]]
    set session [namespace current]::session[incr sessions]
    upvar #0 $session state
    array set state [list channel $channel marker 0 folder $folder]
    return $session
}

# Starts COMMAND in FOLDER with its output and errors on one channel.
proc ixora::spice::open_program {folder command} {
    set here [pwd]
    cd $folder
    set status [catch {open "|$command 2>@1" r+} channel]
    cd $here
    if {$status} {
        error "cannot start [lindex $command 0]: $channel"
    }
    fconfigure $channel -buffering line -blocking 1 -translation lf
    return $channel
}

proc ixora::spice::process {session} {
    upvar #0 $session state
    return [lindex [pid $state(channel)] 0]
}

proc ixora::spice::stop {session} {
    upvar #0 $session state
    if {![info exists state(channel)]} return
    catch {puts $state(channel) quit; flush $state(channel)}
    catch {close $state(channel)}
    unset state
}

# Sends the lines, then an echo of a fresh marker, and reads to the
# marker. Returns the lines in between. A complaint, an exit of the
# process before the marker, or more output than the line limit stops
# the run with the text that was seen.
proc ixora::spice::send {session lines} {
    variable line_limit
    upvar #0 $session state
    set marker "@@ixora-[incr state(marker)]@@"
    set channel $state(channel)
    if {[catch {
        foreach line $lines {
            puts $channel $line
        }
        puts $channel "echo $marker"
        flush $channel
    } message]} {
        error "ngspice is gone: $message"
    }
    set output {}
    set count 0
    while 1 {
        if {[gets $channel line] < 0} {
            if {[eof $channel]} {
                error "ngspice exited before the marker; last lines:\n[Tail $output]"
            }
            continue
        }
        if {$line eq $marker} break
        lappend output $line
        if {[incr count] > $line_limit} {
            error "ngspice wrote more than $line_limit lines without the marker"
        }
    }
    set found [complaints $output]
    if {[llength $found]} {
        error "ngspice: [lindex $found 0]\n[Tail $output]"
    }
    return $output
}

proc ixora::spice::Tail {lines} {
    return [join [lrange $lines end-15 end] \n]
}

# ----------------------------------------------------------------------
# Batch run
# ----------------------------------------------------------------------

# Writes the deck into its own run folder, runs it and returns the named
# measurements in the deck's units.
proc ixora::spice::run_deck {folder name text names corner} {
    variable program
    prepare_folder $folder $corner
    set path [file join $folder $name.sp]
    ixora::char::write_atomic $path $text
    set log [file join $folder $name.log]
    set run [ixora::char::run_program $program [list -b $path] $folder $log \
                 [list PDK [dict get $corner kit]]]
    set output [split [dict get $run text] \n]
    set found [complaints $output]
    if {[llength $found]} {
        error "ngspice: [lindex $found 0], see $log"
    }
    if {[dict get $run reason] ne ""} {
        error "ngspice [dict get $run reason], see $log"
    }
    return [values $output $names]
}

# ----------------------------------------------------------------------
# Replies
# ----------------------------------------------------------------------

proc ixora::spice::complaints {lines} {
    variable complaint_patterns
    set found {}
    foreach line $lines {
        foreach pattern $complaint_patterns {
            if {[regexp -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Reads "name = value" lines of meas and print. Every name asked for
# must be there exactly once.
proc ixora::spice::values {output names} {
    set found {}
    foreach line $output {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s|$)} $line -> name value]} {
            set name [string tolower $name]
            if {$name in $names} {
                if {![string is double -strict $value]} {
                    error "ngspice: $name is not a number: $line"
                }
                if {[dict exists $found $name]} {
                    error "ngspice: $name printed twice"
                }
                dict set found $name $value
            }
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "ngspice: measurement $name is missing\n[Tail $output]"
        }
    }
    return $found
}
