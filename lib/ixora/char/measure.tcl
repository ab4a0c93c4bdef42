# ----------------------------------------------------------------------
# measure.tcl    Cell session, deck rendering and single runs
# ----------------------------------------------------------------------

namespace eval ixora::char {
    variable step     1e-12
    variable max_step 50e-12
    variable trials   0
}

proc ixora::char::template {name} {
    return [read_text [file join $::ixora::root templates $name]]
}

proc ixora::char::render {text values} {
    set map {}
    dict for {key value} $values {
        lappend map "{$key}" $value
    }
    set result [string map $map $text]
    if {[regexp {\{[a-z_]+\}} $result missing]} {
        error "template value $missing is not given"
    }
    return $result
}

# The kit's .spiceinit is copied into the run folder with one thread a
# run, and PDK is set in the environment that the copy reads.
proc ixora::char::prepare_folder {folder} {
    file mkdir $folder
    set init [read_text [kit_file spiceinit]]
    append init "\nset num_threads=1\n"
    write_atomic [file join $folder .spiceinit] $init
    set ::env(PDK) ihp-sg13g2
}

proc ixora::char::subckt_ports {cell} {
    set channel [open [kit_file netlist] r]
    while {[gets $channel line] >= 0} {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $line -> ports]} {
            close $channel
            return [string trim $ports]
        }
    }
    close $channel
    error "cell $cell is not in the kit netlist"
}

proc ixora::char::open_cell {header recipe corner folder} {
    prepare_folder $folder
    set cell [dict get $recipe cell]
    set ports [subckt_ports $cell]
    set sources {}
    foreach pin [ixora::char::inputs $recipe] {
        if {$pin ni $ports} {
            error "recipe pin $pin is not a port of $cell"
        }
        lappend sources "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1e-3 0)"
    }
    set outputs {}
    set loads {}
    dict for {pin direction} [dict get $recipe pins] {
        if {$direction eq "output"} {
            lappend outputs $pin
            lappend loads "cload_[string tolower $pin] [string tolower $pin] 0 1e-15"
        }
    }
    set deck [render [template cell.sp] [dict create \
        cell $cell corner [dict get $corner name] \
        section [dict get $corner section] \
        temperature [dict get $header temperature] \
        vdd [dict get $header vdd] \
        ports [string tolower $ports] \
        sources [join $sources \n] \
        loads [join $loads \n]]]
    write_atomic [file join $folder cell.sp] $deck
    set session [ixora::ngspice::open $folder]
    ixora::ngspice::run $session [list "source cell.sp"]
    return [dict create session $session header $header recipe $recipe \
        corner $corner folder $folder output [lindex $outputs 0] outputs $outputs]
}

proc ixora::char::close_cell {context} {
    ixora::ngspice::close [dict get $context session]
}

# One transient run: every input source and every output load are set,
# the template's analysis and measurements are played, and the named
# values come back. The measured output carries LOAD, every other output
# the smallest load of the kit's template. A run counts as one trial.
proc ixora::char::simulate {context stimulus load command values names {max_step {}}} {
    variable step
    variable trials
    if {$max_step eq ""} {
        set max_step $::ixora::char::max_step
    }
    set vdd [dict get $context header vdd]
    set lines {}
    dict for {pin entry} $stimulus {
        lassign $entry initial edges
        lappend lines "alter @v[string tolower $pin]\[pwl\] = [pwl $vdd $initial $edges]"
    }
    set measured [expr {[dict exists $values output] ? [dict get $values output] : ""}]
    foreach pin [dict get $context outputs] {
        set name [string tolower $pin]
        set value [expr {$name eq $measured ? $load : 0.001}]
        lappend lines "alter cload_$name = [spice_number [expr {$value * [dict get $context header cap_unit]}]]"
    }
    dict set values t_stop_run [expr {[dict get $values stop] + 0.02}]
    dict set values step [spice_number $step]
    dict set values max_step [spice_number $max_step]
    foreach key [dict keys $values] {
        if {[string match t_* $key] || $key eq "stop"} {
            dict set values $key [spice_number [expr {[dict get $values $key] * 1e-9}]]
        }
    }
    foreach line [split [string trim [render [template $command] $values]] \n] {
        lappend lines $line
    }
    incr trials
    set output [ixora::ngspice::run [dict get $context session] $lines]
    return [ixora::ngspice::values $output $names]
}

# Start and end states are asserted within a tenth of the swing of the
# expected rail, else the run stops.
proc ixora::char::assert_rail {context what voltage expected} {
    set vdd [dict get $context header vdd]
    set target [expr {$expected ? $vdd : 0.0}]
    if {abs($voltage - $target) > 0.1 * $vdd} {
        error "[dict get $context recipe cell]: $what is [format %.3f $voltage] V,\
            not within 10 % of [format %.2f $target] V"
    }
}
