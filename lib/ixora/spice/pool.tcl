# ----------------------------------------------------------------------
# pool.tcl    One model load forked into ngspice workers
# ----------------------------------------------------------------------

namespace eval ixora::spice {
    variable worker_program [file join $::ixora::root build bin ixora_workers]
    variable worker_library {}
    variable pools 0
}

# The program is built by make from its source, so the one rule in the
# Makefile is the only recipe; a stale or missing binary is rebuilt.
proc ixora::spice::worker_build {} {
    variable worker_program
    if {$worker_program ne [file join $::ixora::root build bin ixora_workers]} {
        return $worker_program
    }
    if {[auto_execok make] eq ""} {
        error "make not found on PATH, so the worker program cannot be built"
    }
    if {[catch {exec make -s -C $::ixora::root build/bin/ixora_workers 2>@1} message]} {
        error "cannot build the worker program: $message"
    }
    return $worker_program
}

proc ixora::spice::Worker_command {} {
    variable worker_library
    set command [list [worker_build]]
    if {$worker_library ne ""} {
        lappend command -library $worker_library
    }
    return $command
}

# ----------------------------------------------------------------------
# Start, load and fork
# ----------------------------------------------------------------------

# Starts the loading process in the run folder and waits for its ready
# line. Returns the pool's name.
proc ixora::spice::pool_start {folder} {
    variable pools
    set command [Worker_command]
    if {[auto_execok [lindex $command 0]] eq ""} {
        error "cannot start [lindex $command 0]: no such program"
    }
    set channel [open_program $folder $command]
    set pool [namespace current]::pool[incr pools]
    upvar #0 $pool state
    array set state [list channel $channel folder $folder type pool count 0 free {} \
        queue {} failure {} marker 0 program 0]
    set state(process) [lindex [pid $channel] 0]
    set reply [Parent_reply $pool ready]
    set state(program) [lindex $reply end]
    return $pool
}

proc ixora::spice::is_pool {session} {
    upvar #0 $session state
    return [expr {[info exists state(type)] && $state(type) eq "pool"}]
}

proc ixora::spice::pool_process {pool} {
    upvar #0 $pool state
    return $state(process)
}

# Reads the parent's lines up to one that starts with @@WORD, while the
# channel still blocks. Returns the text before it; an @@error line, an
# untagged line or the end of the program is an error.
proc ixora::spice::Parent_reply {pool word} {
    variable line_limit
    upvar #0 $pool state
    set output {}
    while 1 {
        if {[gets $state(channel) line] < 0} {
            error "the worker program exited before it said $word; last lines:\n[Tail $output]"
        }
        if {![regexp {^(\d+) (.*)$} $line -> tag text]} {
            error "the worker program wrote a line that names no worker: '$line'"
        }
        if {$tag ne "0"} {
            error "worker $tag wrote before it was asked: '$text'"
        }
        if {[regexp {^@@error (.*)$} $text -> message]} {
            error "the worker program: $message"
        }
        if {[string match "@@$word*" $text]} {
            return [list $output $text]
        }
        lappend output $text
        if {[llength $output] > $line_limit} {
            error "the worker program wrote more than $line_limit lines before $word"
        }
    }
}

# Runs lines in the loading process, before its workers are forked, with
# the same complaint scan as a pipe session.
proc ixora::spice::pool_load {pool lines} {
    upvar #0 $pool state
    set output {}
    foreach line $lines {
        puts $state(channel) "@ $line"
        flush $state(channel)
        lassign [Parent_reply $pool done] part
        lappend output {*}$part
    }
    set found [complaints $output]
    if {[llength $found]} {
        error "ngspice: [lindex $found 0]\n[Tail $output]"
    }
    return $output
}

# Forks COUNT workers from the loaded process, then hands the channel
# to the event loop.
proc ixora::spice::pool_fork {pool count} {
    upvar #0 $pool state
    if {![string is integer -strict $count] || $count < 1} {
        error "worker count '$count' is not a whole number of one or more"
    }
    puts $state(channel) "fork $count"
    flush $state(channel)
    for {set number 1} {$number <= $count} {incr number} {
        lassign [Parent_reply $pool forked] - text
        lassign $text - slot process
        set state(pid,$slot) $process
        lappend state(free) $slot
    }
    set state(count) $count
    fconfigure $state(channel) -blocking 0
    fileevent $state(channel) readable [list ::ixora::spice::Dispatch $pool]
}

proc ixora::spice::pool_stop {pool} {
    upvar #0 $pool state
    if {![info exists state(channel)]} return
    catch {fileevent $state(channel) readable {}}
    catch {fconfigure $state(channel) -blocking 1}
    catch {puts $state(channel) quit; flush $state(channel)}
    catch {close $state(channel)}
    set folder $state(folder)
    unset state
    Check_stray $folder
}

# Whatever libngspice writes around the protocol escapes the complaint
# scan, so it stops the cell before anything more is saved.
proc ixora::spice::pool_check {pool} {
    upvar #0 $pool state
    if {![info exists state(channel)]} {
        error "the worker pool is closed"
    }
    if {$state(failure) ne ""} {
        error $state(failure)
    }
    Check_stray $state(folder)
}

proc ixora::spice::Check_stray {folder} {
    set stray [file join $folder stray.log]
    if {[file exists $stray] && [file size $stray] > 0} {
        error "libngspice wrote outside the protocol, see $stray"
    }
}

# ----------------------------------------------------------------------
# Workers
# ----------------------------------------------------------------------

# The next free worker, waiting in the event loop while every one is
# busy. Only a coroutine can wait.
proc ixora::spice::acquire {pool} {
    upvar #0 $pool state
    if {[llength $state(free)]} {
        set state(free) [lassign $state(free) slot]
    } else {
        if {[info coroutine] eq ""} {
            error "no free worker, and only a coroutine can wait for one"
        }
        lappend state(queue) [info coroutine]
        set slot [yield]
    }
    set state(held,$slot) 1
    return $slot
}

proc ixora::spice::release {pool slot} {
    upvar #0 $pool state
    if {![info exists state(channel)]} return
    unset -nocomplain state(held,$slot)
    if {[info exists state(dead,$slot)]} return
    Hand_over $pool $slot
}

# A slot handed to a waiting task counts as held from here on, because
# the task takes it only when the event loop resumes it.
proc ixora::spice::Hand_over {pool slot} {
    upvar #0 $pool state
    if {[llength $state(queue)]} {
        set state(queue) [lassign $state(queue) waiting]
        set state(held,$slot) 1
        after 0 [list $waiting $slot]
    } else {
        lappend state(free) $slot
    }
}

# Sends the lines to the worker, then the analysis time and an echo of a
# fresh marker, and yields until the worker's reply is complete. Returns
# the lines before the marker without the analysis line; the worker's
# analysis seconds since its last reply are added to the task's group.
# A worker that dies or breaks the protocol is an error with the code
# IXORA WORKER, so the caller can run its trial once more.
proc ixora::spice::pool_send {pool slot lines} {
    variable line_limit
    upvar #0 $pool state
    if {[info coroutine] eq ""} {
        error "a worker reply can only be awaited in a coroutine"
    }
    if {[info exists state(dead,$slot)]} {
        return -code error -errorcode [list IXORA WORKER $slot] "worker $slot is gone: $state(dead,$slot)"
    }
    set marker "@@ixora-[incr state(marker)]@@"
    set state(pending,$slot) [list [info coroutine] $marker]
    set state(output,$slot) {}
    foreach line [concat $lines [list "rusage time" "echo $marker"]] {
        puts $state(channel) "$slot $line"
    }
    flush $state(channel)
    lassign [yield] status output
    if {$status eq "lost"} {
        return -code error -errorcode [list IXORA WORKER $slot] "worker $slot $output"
    }
    set kept {}
    set analysis {}
    foreach line $output {
        if {[regexp {^Total analysis time \(seconds\) = ([0-9.eE+-]+)} $line -> analysis]} continue
        lappend kept $line
    }
    if {$analysis eq ""} {
        return -code error -errorcode [list IXORA WORKER $slot] \
            "worker $slot printed no analysis time; last lines:\n[Tail $output]"
    }
    set before [expr {[info exists state(analysis,$slot)] ? $state(analysis,$slot) : 0.0}]
    set state(analysis,$slot) $analysis
    ixora::char::add_analysis [expr {max($analysis - $before, 0.0)}]
    set found [complaints $kept]
    if {[llength $found]} {
        error "ngspice: [lindex $found 0]\n[Tail $kept]"
    }
    return $kept
}

# Reads every whole line that the program has written. A line is
# "SLOT TEXT": slot 0 is the loading process, any other a worker.
proc ixora::spice::Dispatch {pool} {
    variable line_limit
    upvar #0 $pool state
    if {![info exists state(channel)]} return
    while {[gets $state(channel) line] >= 0} {
        if {![regexp {^(\d+) (.*)$} $line -> slot text]} {
            Fail $pool "the worker program wrote a line that names no worker: '$line'"
            return
        }
        if {$slot == 0} {
            Parent_line $pool $text
            continue
        }
        if {$slot > $state(count)} {
            Fail $pool "the worker program wrote for worker $slot, which it never forked: '$text'"
            return
        }
        if {[regexp {^@@died (.*)$} $text -> how]} {
            Lost $pool $slot "died ($how)"
            continue
        }
        if {![info exists state(pending,$slot)]} {
            Lost $pool $slot "wrote without a command: '$text'"
            continue
        }
        lassign $state(pending,$slot) waiting marker
        if {$text eq $marker} {
            set output $state(output,$slot)
            unset state(pending,$slot) state(output,$slot)
            after 0 [list $waiting [list ok $output]]
            continue
        }
        if {[regexp {^@@ixora-\d+@@$} $text]} {
            Lost $pool $slot "answered with the marker '$text' in place of '$marker'"
            continue
        }
        lappend state(output,$slot) $text
        if {[llength $state(output,$slot)] > $line_limit} {
            Lost $pool $slot "wrote more than $line_limit lines without the marker"
        }
    }
    if {[eof $state(channel)]} {
        Fail $pool "the worker program exited"
    }
}

proc ixora::spice::Parent_line {pool text} {
    upvar #0 $pool state
    if {[regexp {^@@forked (\d+) (\d+)$} $text -> slot process]} {
        unset -nocomplain state(dead,$slot) state(analysis,$slot)
        set state(pid,$slot) $process
        if {![info exists state(held,$slot)]} {
            Hand_over $pool $slot
        }
        return
    }
    # a command sent to a worker that died before the parent knew it
    if {[regexp {^@@error worker (\d+) is not running$} $text -> slot]
            && [info exists state(dead,$slot)]} {
        return
    }
    if {[regexp {^@@error (.*)$} $text -> message]} {
        Fail $pool "the worker program: $message"
        return
    }
    Fail $pool "the loading process wrote after the fork: '$text'"
}

# A worker that died or broke the protocol is killed and forked again
# from the loaded parent; its waiting trial is told, and a later
# forked line hands the new worker out.
proc ixora::spice::Lost {pool slot reason} {
    upvar #0 $pool state
    if {[info exists state(dead,$slot)]} return
    set state(dead,$slot) $reason
    incr state(losses)
    set index [lsearch -exact $state(free) $slot]
    if {$index >= 0} {
        set state(free) [lreplace $state(free) $index $index]
    }
    if {[info exists state(pending,$slot)]} {
        set waiting [lindex $state(pending,$slot) 0]
        unset state(pending,$slot) state(output,$slot)
        after 0 [list $waiting [list lost $reason]]
    }
    puts $state(channel) "refork $slot"
    flush $state(channel)
}

proc ixora::spice::Fail {pool message} {
    upvar #0 $pool state
    catch {fileevent $state(channel) readable {}}
    set state(failure) $message
    ixora::char::stop_cell $message
}

proc ixora::spice::worker_pid {pool slot} {
    upvar #0 $pool state
    return $state(pid,$slot)
}

proc ixora::spice::pool_losses {pool} {
    upvar #0 $pool state
    return [expr {[info exists state(losses)] ? $state(losses) : 0}]
}

# ----------------------------------------------------------------------
# Versions
# ----------------------------------------------------------------------

# The program's declared version and the version lines of the
# libngspice it loads, for the keys of saved groups.
proc ixora::spice::worker_versions {} {
    variable worker_versions
    if {[info exists worker_versions]} {
        return $worker_versions
    }
    set folder [file join $::ixora::root build versions]
    file mkdir $folder
    set here [pwd]
    cd $folder
    set status [catch {exec {*}[Worker_command] -version 2>@1} output]
    cd $here
    if {$status} {
        error "the worker program fails to give its version: $output"
    }
    set program {}
    set library {}
    foreach line [split $output \n] {
        if {![regexp {^0 (.*)$} $line -> text]} {
            error "the worker program wrote a line that names no worker: '$line'"
        }
        if {[regexp {^@@program (\d+)$} $text -> program]} continue
        if {[regexp {^@@error (.*)$} $text -> message]} {
            error "the worker program: $message"
        }
        if {[regexp {ngspice-\S+} $text version] && $program ne ""} {
            lappend library [string trim [string trim $text *]]
        }
    }
    if {$program eq "" || ![llength $library]} {
        error "the worker program names no version of itself or of libngspice"
    }
    set worker_versions [dict create program $program libngspice [join $library "; "]]
    return $worker_versions
}
