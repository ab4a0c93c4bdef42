# ----------------------------------------------------------------------
# measure.tcl    Cell session and single runs
# ----------------------------------------------------------------------

namespace eval ixora::char {
    variable step     1e-12
    variable max_step 50e-12
    variable task_trials 0
    variable run_kind other
}

# Runs SCRIPT with every simulation in it counted as KIND. The kind is
# kept by the running task, so tasks that interleave count apart.
proc ixora::char::as_kind {kind script} {
    set variable [local run_kind]
    set saved [expr {[info exists $variable] ? [set $variable] : "other"}]
    set $variable $kind
    set status [catch {uplevel 1 $script} result options]
    set $variable $saved
    return -options $options $result
}

# Characterisation deck of one cell: the kit netlist under the corner's
# models, with a PWL source on every input and a capacitor on every
# output, each altered later run by run. The supply is written in the
# %.9g form, because ngspice reads 1.20 and 1.2 as two doubles that
# differ in the last bit, and the delay then moves by up to 0.04 ps.
proc ixora::char::cell_deck {recipe corner} {
    set cell [dict get $recipe cell]
    set ports [ixora::spice::cell_ports [kit_file $corner netlist] $cell]
    set sources {}
    foreach pin [inputs $recipe] {
        if {$pin ni $ports} {
            error "recipe pin $pin is not a port of $cell"
        }
        lappend sources "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0 1e-3 0)"
    }
    set loads {}
    dict for {pin direction} [dict get $recipe pins] {
        if {$direction eq "output"} {
            lappend loads "cload_[string tolower $pin] [string tolower $pin] 0 1e-15"
        }
    }
    return [ixora::spice::render [ixora::spice::template cell.sp] [dict create \
        cell $cell corner [dict get $corner name] \
        models [dict get $corner models] \
        section [dict get $corner section] \
        temperature [dict get $corner temperature] \
        vdd [ixora::spice::number [dict get $corner vdd]] \
        ports [string tolower $ports] \
        sources [join $sources \n] \
        loads [join $loads \n]]]
}

# Opens the cell's deck in one loading process. With WORKERS it is
# forked into that many workers, which take the trials of the run's
# tasks; without, it is a pipe session that runs one command at a time.
proc ixora::char::open_cell {header recipe corner folder {workers {}}} {
    set deck [cell_deck $recipe $corner]
    ixora::spice::prepare_folder $folder $corner
    write_atomic [file join $folder cell.sp] $deck
    set outputs {}
    dict for {pin direction} [dict get $recipe pins] {
        if {$direction eq "output"} {
            lappend outputs $pin
        }
    }
    if {$workers eq ""} {
        set session [ixora::spice::start $folder]
        set process [Record_load $folder $corner [ixora::spice::process $session]]
        ixora::spice::send $session [list "source cell.sp"]
    } else {
        set session [ixora::spice::pool_start $folder]
        if {[catch {
            set process [Record_load $folder $corner [ixora::spice::pool_process $session]]
            ixora::spice::pool_load $session [list "source cell.sp"]
            ixora::spice::pool_fork $session $workers
        } message options]} {
            catch {ixora::spice::pool_stop $session}
            return -options $options $message
        }
    }
    return [dict create session $session header $header recipe $recipe \
        corner $corner folder $folder output [lindex $outputs 0] outputs $outputs \
        process $process workers $workers]
}

proc ixora::char::close_cell {context} {
    forget_references $context
    set session [dict get $context session]
    if {[ixora::spice::is_pool $session]} {
        ixora::spice::pool_stop $session
    } else {
        ixora::spice::stop $session
    }
}

# Every process start is one model load, recorded in the run folder by
# time, host and process number. Each saved group names the record of
# the process that made it.
proc ixora::char::Record_load {folder corner process} {
    set record [list [clock format [clock seconds] -format %Y-%m-%dT%H:%M:%S -gmt 1] \
        [info hostname]:$process [dict get $corner name]]
    set channel [open [file join $folder loads] a]
    puts $channel $record
    close $channel
    return $record
}

proc ixora::char::load_records {folder} {
    set path [file join $folder loads]
    if {![file exists $path]} {
        error "$folder has no record of its ngspice processes"
    }
    set records {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line} words] || $words != 3} {
            error "$path: cannot read the record line '$line'"
        }
        lappend records $line
    }
    if {![llength $records]} {
        error "$path records no ngspice process"
    }
    return $records
}

# Model loads of a cell: the processes that made the groups in use,
# those of the rounds before a resume included. A group that names no
# recorded process is an error.
proc ixora::char::model_loads {folder names} {
    set records [load_records $folder]
    set made {}
    foreach name $names {
        set result [group_result $folder $name]
        if {![dict exists $result process]} {
            error "$folder: $name names no ngspice process"
        }
        set processes [list [dict get $result process]]
        if {[dict exists $result resumed_from]} {
            lappend processes {*}[dict get $result resumed_from]
        }
        foreach process $processes {
            if {$process ni $records} {
                error "$folder: $name names a process that the record does not hold"
            }
            if {$process ni $made} {
                lappend made $process
            }
        }
    }
    return [llength $made]
}

# One transient run: every input source and every output load are set,
# the template's analysis and measurements are played, and the named
# values come back. The measured output carries LOAD, every other output
# the smallest load of the kit's template. A run counts as one trial.
# ngspice keeps the vectors of every run and each later command walks
# them, so they are destroyed before each run; this changes no value.
proc ixora::char::simulate {context stimulus load command values names {max_step {}}} {
    variable step
    if {$max_step eq ""} {
        set max_step $::ixora::char::max_step
    }
    set vdd [dict get $context header vdd]
    set lines [list "destroy all"]
    dict for {pin entry} $stimulus {
        lassign $entry initial edges
        lappend lines "alter @v[string tolower $pin]\[pwl\] = [pwl $vdd $initial $edges]"
    }
    set measured [expr {[dict exists $values output] ? [dict get $values output] : ""}]
    foreach pin [dict get $context outputs] {
        set name [string tolower $pin]
        set value [expr {$name eq $measured ? $load : 0.001}]
        lappend lines "alter cload_$name = [ixora::spice::number [expr {$value * [dict get $context header cap_unit]}]]"
    }
    dict set values t_stop_run [expr {[dict get $values stop] + 0.02}]
    dict set values step [ixora::spice::number $step]
    dict set values max_step [ixora::spice::number $max_step]
    foreach key [dict keys $values] {
        if {[string match t_* $key] || $key eq "stop"} {
            dict set values $key [ixora::spice::number [expr {[dict get $values $key] * 1e-9}]]
        }
    }
    lappend lines {*}[ixora::spice::commands $command $values]
    set output [with_worker $context "[file rootname $command] run" {
        set reply [send_lines $context $lines]
        Count_run
        set reply
    }]
    return [ixora::spice::values $output $names]
}

# A run counts once for the task that made it, by the task's kind.
proc ixora::char::Count_run {} {
    set kind [local_value run_kind other]
    set variable [local task_trials]
    if {![info exists $variable]} {
        set $variable 0
    }
    incr $variable
    add_run $kind
}

# Runs of the running task so far.
proc ixora::char::task_trials {} {
    return [local_value task_trials 0]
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
