# ----------------------------------------------------------------------
# tasks.tcl    Coroutine tasks of a cell run and their workers
# ----------------------------------------------------------------------

namespace eval ixora::char {
    # values a coroutine keeps for itself, by coroutine and name
    variable locals
    array set locals {}

    # locals that a task hands to the tasks it starts
    variable inherited {run_kind group}

    variable tasks      0
    variable cell_done   {}
    variable cell_error  {}
    variable cell_result {}
    variable tally
    array set tally {}
}

# Name of a variable of the running coroutine. Outside any coroutine
# it is the namespace variable of that name, so a plain call behaves as
# a single-process run.
proc ixora::char::local {name} {
    set task [info coroutine]
    if {$task eq ""} {
        return ::ixora::char::$name
    }
    return ::ixora::char::locals($task,$name)
}

proc ixora::char::local_value {name {default {}}} {
    set variable [local $name]
    if {[info exists $variable]} {
        return [set $variable]
    }
    return $default
}

# ----------------------------------------------------------------------
# Starting tasks
# ----------------------------------------------------------------------

# Runs every command and returns their results in order. Inside a
# coroutine each command becomes a task of its own, and the caller
# yields until all have ended, so their trials share the workers; an
# error of any task stops the cell. Outside a coroutine the commands
# run one after another.
proc ixora::char::run_tasks {commands} {
    variable tasks
    variable inherited
    set parent [info coroutine]
    if {$parent eq ""} {
        return [lmap command $commands {uplevel #0 $command}]
    }
    set batch ::ixora::char::batch[incr tasks]
    upvar #0 $batch state
    array set state [list parent $parent open [llength $commands] waiting 0]
    set handed {}
    foreach name $inherited {
        lappend handed $name [local_value $name]
    }
    set index 0
    foreach command $commands {
        coroutine ::ixora::char::job[incr tasks] ::ixora::char::Task $batch $index $handed $command
        incr index
    }
    if {$state(open) > 0} {
        set state(waiting) 1
        yield
    }
    set results {}
    for {set index 0} {$index < [llength $commands]} {incr index} {
        lappend results $state(result,$index)
    }
    unset state
    return $results
}

proc ixora::char::Task {batch index handed command} {
    variable locals
    foreach {name value} $handed {
        set [local $name] $value
    }
    set task [info coroutine]
    set status [catch {uplevel #0 $command} result options]
    array unset locals "$task,*"
    if {$status == 1} {
        stop_cell $result [dict get $options -errorinfo]
        return
    }
    upvar #0 $batch state
    if {![info exists state(parent)]} return
    set state(result,$index) $result
    if {[incr state(open) -1] == 0 && $state(waiting)} {
        after 0 [list $state(parent)]
    }
}

# The first error of any task ends the cell run; the driver waiting in
# the event loop raises it.
proc ixora::char::stop_cell {message {trace {}}} {
    variable cell_done
    variable cell_error
    if {$cell_error eq ""} {
        set cell_error [list $message $trace]
    }
    set cell_done error
}

# Runs SCRIPT as the first task of a cell and waits in the event loop
# until it ends or a task fails. Returns the script's result.
proc ixora::char::drive {script} {
    variable cell_done
    variable cell_error
    variable cell_result
    variable tasks
    if {[info coroutine] ne ""} {
        error "a cell run cannot start inside a task"
    }
    set cell_done {}
    set cell_error {}
    set cell_result {}
    coroutine ::ixora::char::job[incr tasks] ::ixora::char::Drive_task $script
    if {$cell_done eq ""} {
        vwait ::ixora::char::cell_done
    }

    # tasks left waiting by an error never resume
    foreach event [after info] {
        after cancel $event
    }
    foreach name [info commands {::ixora::char::job[0-9]*}] {
        rename $name {}
    }
    array unset ::ixora::char::locals
    foreach name [info vars ::ixora::char::batch*] {
        unset $name
    }
    if {$cell_done eq "error"} {
        lassign $cell_error message trace
        return -code error -errorinfo $trace $message
    }
    return $cell_result
}

proc ixora::char::Drive_task {script} {
    variable cell_done
    variable cell_result
    if {[catch {uplevel #0 $script} message options]} {
        stop_cell $message [dict get $options -errorinfo]
        return
    }
    set cell_result $message
    if {$cell_done eq ""} {
        set cell_done ok
    }
}

# An edge task tags its runs with its group and edge, and returns what
# an earlier run of the edge saved, or an empty dict.
proc ixora::char::enter_edge {edge} {
    set [local group] [list [lindex [local_value group] 0] $edge]
    return [edge_progress $edge]
}

# ----------------------------------------------------------------------
# Workers of a trial
# ----------------------------------------------------------------------

# Runs SCRIPT with one worker held, so every command of a trial reaches
# the worker that holds its waveform. A trial whose worker is lost runs
# once more on a new worker; a second loss stops the cell with the
# group and the trial named.
proc ixora::char::with_worker {context what script} {
    set pool [dict get $context session]
    if {[info coroutine] eq "" || ![ixora::spice::is_pool $pool]} {
        return [uplevel 1 $script]
    }
    set heldVar [local worker]
    if {[info exists $heldVar] && [set $heldVar] ne ""} {
        return [uplevel 1 $script]
    }
    for {set attempt 1} {1} {incr attempt} {
        set $heldVar [ixora::spice::acquire $pool]
        set status [catch {uplevel 1 $script} result options]
        ixora::spice::release $pool [set $heldVar]
        set $heldVar {}
        if {$status != 1 || [lrange [dict get $options -errorcode] 0 1] ne {IXORA WORKER}} {
            dict incr options -level
            return -options $options $result
        }
        add_run lost
        if {$attempt == 2} {
            error "[join [local_value group] { }]: the trial $what failed twice, the second time because $result"
        }
        puts "  [join [local_value group] { }]: $result; the trial $what runs once more"
    }
}

# Sends command lines for the running trial: to its held worker in a
# pool, or to the pipe session.
proc ixora::char::send_lines {context lines} {
    set session [dict get $context session]
    if {![ixora::spice::is_pool $session]} {
        return [ixora::spice::send $session $lines]
    }
    set slot [local_value worker]
    if {$slot eq ""} {
        error "a command for a worker was sent outside a trial"
    }
    return [ixora::spice::pool_send $session $slot $lines]
}

# ----------------------------------------------------------------------
# Tallies of a group
# ----------------------------------------------------------------------

# Runs and analysis seconds are tallied under the task's group, which
# a group task sets and hands to the tasks it starts.
proc ixora::char::add_run {kind} {
    variable tally
    set group [local_value group]
    dict incr tally($group) $kind
}

proc ixora::char::add_analysis {seconds} {
    variable tally
    set group [local_value group]
    if {![info exists tally($group,analysis)]} {
        set tally($group,analysis) 0.0
    }
    set tally($group,analysis) [expr {$tally($group,analysis) + $seconds}]
}

# Runs by kind and analysis seconds of a group, over its edges: the
# group tag of a task is the group's name and, within it, the edge.
proc ixora::char::group_tally {name} {
    variable tally
    set runs {}
    set analysis 0.0
    foreach key [array names tally] {
        if {[string match *,analysis $key]} continue
        if {[lindex $key 0] ne $name} continue
        dict for {kind count} $tally($key) {
            dict incr runs $kind $count
        }
        if {[info exists tally($key,analysis)]} {
            set analysis [expr {$analysis + $tally($key,analysis)}]
        }
    }
    return [list $runs $analysis]
}

# Tally of one tag, for the progress file of an edge.
proc ixora::char::tag_tally {tag} {
    variable tally
    return [list [expr {[info exists tally($tag)] ? $tally($tag) : {}}] \
        [expr {[info exists tally($tag,analysis)] ? $tally($tag,analysis) : 0.0}]]
}

proc ixora::char::set_tally {tag runs analysis} {
    variable tally
    set tally($tag) $runs
    set tally($tag,analysis) $analysis
}

proc ixora::char::clear_tally {} {
    variable tally
    array unset tally
}

# ----------------------------------------------------------------------
# Progress line
# ----------------------------------------------------------------------

namespace eval ixora::char {
    variable progress
    array set progress {}
    variable progress_start 0
    variable progress_log {}
    variable progress_last 0
    variable progress_cell {}
}

proc ixora::char::progress_begin {cell log} {
    variable progress
    variable progress_start
    variable progress_log
    variable progress_last
    variable progress_cell
    array unset progress
    set progress_start [clock seconds]
    set progress_last $progress_start
    set progress_log $log
    set progress_cell $cell
    after 1000 ::ixora::char::Progress_tick
}

proc ixora::char::progress_end {} {
    variable progress_cell
    after cancel ::ixora::char::Progress_tick
    if {$progress_cell ne "" && [Terminal]} {
        puts ""
    }
    set progress_cell {}
}

# A stage of the running task's group and edge: its name and round,
# and the points done of its total.
proc ixora::char::progress_stage {stage round total} {
    variable progress
    set progress([join [local_value group] " "]) [list $stage $round 0 $total]
}

# Runs a point's command and counts it done on the progress line.
proc ixora::char::counted {args} {
    variable progress
    set result [uplevel #0 $args]
    set name [join [local_value group] " "]
    if {[info exists progress($name)]} {
        lset progress($name) 2 [expr {[lindex $progress($name) 2] + 1}]
    }
    return $result
}

proc ixora::char::progress_done {} {
    variable progress
    unset -nocomplain progress([join [local_value group] " "])
}

proc ixora::char::progress_line {} {
    variable progress
    variable progress_start
    variable progress_cell
    variable tally
    set runs 0
    foreach name [array names tally] {
        if {[string match *,analysis $name]} continue
        dict for {kind count} $tally($name) {
            incr runs $count
        }
    }
    set parts {}
    foreach name [lsort [array names progress]] {
        lassign $progress($name) stage round done total
        lappend parts "$name $stage $round: $done/$total"
    }
    set elapsed [expr {[clock seconds] - $progress_start}]
    return [format "%s  %s  runs %d  %d:%02d:%02d" $progress_cell \
        [expr {[llength $parts] ? [join $parts {, }] : "starting"}] $runs \
        [expr {$elapsed / 3600}] [expr {$elapsed / 60 % 60}] [expr {$elapsed % 60}]]
}

# A line of its own, after the progress line is cleared on a terminal.
proc ixora::char::say {text} {
    if {[Terminal]} {
        puts -nonewline "\r\033\[K"
    }
    puts $text
}

proc ixora::char::Terminal {} {
    return [expr {![catch {fconfigure stdout -mode}] || [info exists ::env(IXORA_TERMINAL)]}]
}

# Rewritten in place on a terminal every second, and appended to the
# run folder's progress log every minute.
proc ixora::char::Progress_tick {} {
    variable progress_log
    variable progress_last
    set line [progress_line]
    if {[Terminal]} {
        puts -nonewline "\r[string range $line 0 199]\033\[K"
        flush stdout
    }
    if {[clock seconds] - $progress_last >= 60} {
        set progress_last [clock seconds]
        if {$progress_log ne ""} {
            set channel [open $progress_log a]
            puts $channel "[clock format [clock seconds] -format %H:%M:%S] $line"
            close $channel
        }
    }
    after 1000 ::ixora::char::Progress_tick
}
