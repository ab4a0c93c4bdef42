# ----------------------------------------------------------------------
# util.tcl    File and number helpers for characterisation
# ----------------------------------------------------------------------

namespace eval ixora::char {}

# Writes through a temporary file and a rename, so a reader never sees
# half a file and an interrupted run leaves nothing behind.
proc ixora::char::write_atomic {path text} {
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

proc ixora::char::kit_root {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) ihp-sg13g2]
    if {![file isdirectory $root]} {
        error "kit not found: $root"
    }
    return $root
}

proc ixora::char::kit_file {kind {name {}}} {
    set root [kit_root]
    switch -- $kind {
        liberty  { set path [file join $root libs.ref sg13g2_stdcell lib $name] }
        lef      { set path [file join $root libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef] }
        netlist  { set path [file join $root libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice] }
        verilog  { set path [file join $root libs.ref sg13g2_stdcell verilog sg13g2_stdcell.v] }
        models   { set path [file join $root libs.tech ngspice models] }
        spiceinit { set path [file join $root libs.tech ngspice .spiceinit] }
        default  { error "unknown kit file kind: $kind" }
    }
    if {![file exists $path]} {
        error "kit file not found: $path"
    }
    return $path
}

# Numbers in seconds and farads go into ngspice with an exponent, so no
# unit suffix can be misread (1m is milli, not mega).
proc ixora::char::spice_number {value} {
    return [format %.9g $value]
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
