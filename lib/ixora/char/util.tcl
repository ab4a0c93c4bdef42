# ----------------------------------------------------------------------
# util.tcl    File, kit, program and number helpers
# ----------------------------------------------------------------------

namespace eval ixora::char {}

# Writes through a temporary file and a rename, so a reader never sees
# half a file and an interrupted run leaves nothing behind.
proc ixora::char::write_atomic {path text} {
    if {[file isdirectory $path]} {
        error "cannot write $path: it is a folder"
    }
    file mkdir [file dirname $path]
    set temporary "$path.tmp[pid]"
    set channel [open $temporary w]
    if {[catch {puts -nonewline $channel $text; close $channel} message]} {
        catch {close $channel}
        file delete -force $temporary
        error "cannot write $path: $message"
    }
    file rename -force $temporary $path
}

proc ixora::char::read_text {path} {
    if {![file readable $path]} {
        error "file not found: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ixora::char::save_dict {path data} {
    set lines {}
    dict for {key value} $data {
        lappend lines [list $key $value]
    }
    write_atomic $path "[join $lines \n]\n"
}

proc ixora::char::load_dict {path} {
    set text [read_text $path]
    if {[catch {dict size $text}]} {
        error "$path: not a result file"
    }
    return [dict create {*}$text]
}

# Kit files of a corner. The kit and the model file are corner facts,
# so a run at one corner can never read the models of another.
proc ixora::char::kit_file {corner kind} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) [dict get $corner kit]]
    if {![file isdirectory $root]} {
        error "kit not found: $root"
    }
    set cells [file join $root libs.ref sg13g2_stdcell]
    switch -- $kind {
        liberty   { set path [file join $cells lib [dict get $corner liberty]] }
        lef       { set path [file join $cells lef sg13g2_stdcell.lef] }
        netlist   { set path [file join $cells spice sg13g2_stdcell.spice] }
        verilog   { set path [file join $cells verilog sg13g2_stdcell.v] }
        models    { set path [file join $root libs.tech ngspice models [dict get $corner models]] }
        spiceinit { set path [file join $root libs.tech ngspice .spiceinit] }
        default   { error "unknown kit file kind: $kind" }
    }
    if {![file exists $path]} {
        error "kit file not found: $path"
    }
    return $path
}

# Runs a program in a folder with its output in a log, and returns the
# output with a reason that is empty when the program exited cleanly. A
# program that is missing is an error.
proc ixora::char::run_program {program arguments dir log {environment {}}} {
    if {[auto_execok $program] eq ""} {
        error "$program not found on PATH"
    }

    set saved {}
    set unset {}
    dict for {name value} $environment {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        } else {
            lappend unset $name
        }
        set ::env($name) $value
    }
    set here [pwd]
    cd $dir
    try {
        set status [catch {exec $program {*}$arguments >& $log} message options]
    } finally {
        cd $here
        dict for {name value} $saved {
            set ::env($name) $value
        }
        foreach name $unset {
            unset -nocomplain ::env($name)
        }
    }

    set text {}
    if {[file exists $log]} {
        set text [read_text $log]
    }
    set reason {}
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDKILLED { set reason "crashed ([lindex $code 2])" }
            CHILDSTATUS { set reason "exited with status [lindex $code 2]" }
            default     { set reason "failed ($message)" }
        }
    }
    return [dict create reason $reason text $text log $log]
}

proc ixora::char::max_list {values} {
    if {![llength $values]} {
        error "max of an empty list"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value > $best} { set best $value }
    }
    return $best
}

proc ixora::char::min_list {values} {
    if {![llength $values]} {
        error "min of an empty list"
    }
    set best [lindex $values 0]
    foreach value $values {
        if {$value < $best} { set best $value }
    }
    return $best
}
