# ----------------------------------------------------------------------
# workers.test    One model load forked into workers
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set fakes [file join $::cases workers]
set dlhq [ixora::char::recipe sg13g2_dlhq_1]
set header [ixora::char::corner_header $::typ_corner]

# Runs SCRIPT as the first task of a cell run on a load of the latch
# with WORKERS workers, and returns what the script leaves in ::found.
proc with_pool {name workers script} {
    ixora::char::clear_tally
    set folder [scratch_dir $name]
    set context [ixora::char::open_cell $::header $::dlhq $::typ_corner $folder $workers]
    set ::context $context
    set ::found {}
    set status [catch {ixora::char::drive $script} result options]
    set ::losses [ixora::spice::pool_losses [dict get $context session]]
    catch {ixora::char::close_cell $context}
    if {$status} {
        return -options $options $result
    }
    return $::found
}

# A small setup table of the latch: two histories, a 2 x 2 grid and one
# round of check points, so it has screen, grid and check stages.
proc small_setup {} {
    set saved $::ixora::char::histories
    set ::ixora::char::histories {0.5 held}
    set status [catch {
        ixora::char::constraint_group $::context {pin D related GATE kind setup} \
            {0.0186 0.51636} {0.0186 0.51636} full rise 1
    } result options]
    set ::ixora::char::histories $saved
    return -options $options $result
}

proc values_of {group} {
    dict get $group edges rise value
}

# ----------------------------------------------------------------------
# Same values with any number of workers
# ----------------------------------------------------------------------

test workers-1.1 {a table from one worker equals the table from four} -body {
    set one [with_pool workers1 1 {set ::found [small_setup]}]
    set four [with_pool workers4 4 {set ::found [small_setup]}]
    set ::one_table [values_of $one]
    list [expr {[values_of $one] eq [values_of $four]}] \
        [expr {[dict get $one edges rise index_1] eq [dict get $four edges rise index_1]}] \
        [llength [dict get $one edges rise checks]]
} -output {*} -match glob -result {1 1 [1-9]*}

# A forked worker runs the batch deck's stimulus to the same delay as a
# pipe session of its own process.
test workers-1.2 {a worker and a pipe session give one delay to the digit} -body {
    set arc {related D pin Q type combinational sense positive_unate}
    lassign [ixora::char::arc_states $::dlhq $arc] states
    set state [lindex $states 0]
    set pooled [with_pool workers2 2 {
        set ::found [ixora::char::delay_point $::context $arc $state 0.0186 0.001]
    }]
    set folder [scratch_dir workers2pipe]
    set context [ixora::char::open_cell $::header $::dlhq $::typ_corner $folder]
    set piped [ixora::char::delay_point $context $arc $state 0.0186 0.001]
    ixora::char::close_cell $context
    expr {$pooled eq $piped}
} -result 1

# ----------------------------------------------------------------------
# Lost workers
# ----------------------------------------------------------------------

# The send is wrapped in the test, so the product has no switch for it:
# the worker is killed after the lines of the Nth trial are sent.
proc with_killer {targets script} {
    set ::sends 0
    set ::kill_targets $targets
    set ::killed_lines {}
    rename ::ixora::spice::pool_send ::ixora::spice::Real_pool_send
    proc ::ixora::spice::pool_send {pool slot lines} {
        incr ::sends
        if {$::sends in $::kill_targets || ($::killed_lines ne "" && $lines eq $::killed_lines
                && "again" in $::kill_targets)} {
            set ::killed_lines $lines
            exec kill -9 [ixora::spice::worker_pid $pool $slot]
        }
        ::ixora::spice::Real_pool_send $pool $slot $lines
    }
    set status [catch {uplevel 1 $script} result options]
    rename ::ixora::spice::pool_send {}
    rename ::ixora::spice::Real_pool_send ::ixora::spice::pool_send
    return -options $options $result
}

test workers-2.1 {a worker killed once: its trial runs again, one load, the same table} -body {
    set table [with_killer {5} {with_pool workers21 4 {set ::found [small_setup]}}]
    set folder [file join $::project build tests workers21]
    list [expr {[values_of $table] eq $::one_table}] \
        [llength [ixora::char::load_records $folder]] $::losses \
        [dict get [lindex [ixora::char::group_tally {}] 0] lost]
} -output {*runs once more*} -match glob -result {1 1 1 1}

test workers-2.2 {a worker killed twice in one trial stops the cell with the trial named} -body {
    with_killer {5 again} {with_pool workers22 4 {set ::found [small_setup]}}
} -output {*} -returnCodes error -match glob \
    -result {*: the trial * failed twice, the second time because worker * died (signal 9)}

# Worker 1 is handed to a waiting task by an event of the loop, and dies
# idle and comes back forked before that event runs. The pool has no
# program behind it here, so its refork line goes to /dev/null.
proc waiting_task {pool name} {
    lappend ::holders "$name [ixora::spice::acquire $pool]"
    yield
}

test workers-2.3 {a worker lost while handed to a waiting task goes to that task alone} -setup {
    set handover ::ixora::spice::pool_handover
    array set $handover [list channel [open /dev/null w] folder [scratch_dir handover] type pool \
        count 1 free {} queue {} failure {} marker 0 program 1 held,1 1]
    set ::holders {}
} -body {
    coroutine ::waiting_a waiting_task $handover A
    coroutine ::waiting_b waiting_task $handover B
    ixora::spice::release $handover 1
    ixora::spice::Lost $handover 1 "died (signal 9)"
    ixora::spice::Parent_line $handover "@@forked 1 4242"
    update
    list $::holders [set ${handover}(free)] [set ${handover}(queue)]
} -cleanup {
    close [set ${handover}(channel)]
    unset $handover
    foreach name {::waiting_a ::waiting_b} {
        catch {rename $name {}}
    }
} -result {{{A 1}} {} ::waiting_b}

test workers-2.4 {a write of libngspice around the protocol stops the cell before a save} -body {
    with_pool workers24 2 {
        ixora::char::with_worker $::context shell {
            ixora::char::send_lines $::context {{shell echo nokit stray line}}
        }
        ixora::spice::pool_check [dict get $::context session]
    }
} -returnCodes error -match glob -result {libngspice wrote outside the protocol, see *workers24/stray.log}

# ----------------------------------------------------------------------
# Failures of the program
# ----------------------------------------------------------------------

test workers-3.1 {a missing libngspice fails with its path} -setup {
    set saved $ixora::spice::worker_library
    set ixora::spice::worker_library /nokit/lib/libngspice.so.0
} -body {
    with_pool workers31 2 {}
} -cleanup {
    set ixora::spice::worker_library $saved
} -returnCodes error -match glob -result {the worker program: cannot load libngspice from /nokit/lib/libngspice.so.0: *}

test workers-3.2 {an unknown command to a worker fails with the command named} -body {
    with_pool workers32 2 {
        ixora::char::with_worker $::context frobnicate {
            ixora::char::send_lines $::context frobnicate
        }
    }
} -returnCodes error -match glob -result {ngspice: frobnicate: no such command available in ngspice*}

test workers-3.3 {an unknown command to the loading process fails} -body {
    with_pool workers33 2 {
        upvar #0 [dict get $::context session] running_pool
        puts $running_pool(channel) "frobnicate all"
        flush $running_pool(channel)
        after 5000 [list [info coroutine]]
        yield
    }
} -returnCodes error -result {the worker program: unknown command: frobnicate all}

test workers-3.4 {a garbled worker line fails with the line} -setup {
    set saved $ixora::spice::worker_program
    set ixora::spice::worker_program [file join $::fakes garbled.sh]
} -body {
    with_pool workers34 1 {
        ixora::char::with_worker $::context echo {
            ixora::char::send_lines $::context {echo hello}
        }
    }
} -cleanup {
    set ixora::spice::worker_program $saved
} -returnCodes error -result {the worker program wrote a line that names no worker: 'half a line from worker 1'}

test workers-3.5 {a program that exits before its ready line fails} -setup {
    set saved $ixora::spice::worker_program
    set ixora::spice::worker_program [file join $::fakes silent.sh]
} -body {
    with_pool workers35 1 {}
} -cleanup {
    set ixora::spice::worker_program $saved
} -returnCodes error -match glob -result {the worker program exited before it said ready*loading*}

test workers-3.6 {a worker count that is not a whole number fails} -body {
    ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full {} 1.5
} -returnCodes error -result {worker count '1.5' is not a whole number of one or more}

# ----------------------------------------------------------------------
# Resume at the last saved round
# ----------------------------------------------------------------------

# The inverter's delay group refines over several rounds in seconds. The
# first run is stopped after its first saved round by a wrapper of the
# round hook, the second resumes there.
proc inverter_root {name} {
    set root [scratch_dir $name]
    foreach folder {cells templates} {
        file copy [file join $::project $folder] [file join $root $folder]
    }
    return $root
}

test workers-4.1 {an interrupted group resumes at its last saved round to the same table} -setup {
    set saved_root $::ixora::root
    set saved_program $ixora::spice::worker_program
    set straight [inverter_root resume_straight]
    set stopped [inverter_root resume_stopped]
    set group delay_A_Y_combinational
} -body {
    set ::ixora::root $straight
    ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full $group 4
    set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
    set whole [ixora::char::group_result $folder $group]

    set ::ixora::root $stopped
    rename ::ixora::char::Delay_round ::ixora::char::Real_delay_round
    set ::rounds 0
    proc ::ixora::char::Delay_round {args} {
        ::ixora::char::Real_delay_round {*}$args
        if {[incr ::rounds] == 3} {
            error "machine stopped"
        }
    }
    set first [catch {ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full $group 4} message]
    rename ::ixora::char::Delay_round {}
    rename ::ixora::char::Real_delay_round ::ixora::char::Delay_round
    set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
    set saved [file exists [file join $folder $group.progress]]
    ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full $group 4
    set resumed [ixora::char::group_result $folder $group]
    list $first $message $saved [file exists [file join $folder $group.progress]] \
        [expr {[dict get $resumed edges] eq [dict get $whole edges]}] \
        [llength [ixora::char::load_records $folder]] [ixora::char::model_loads $folder $group]
} -cleanup {
    set ::ixora::root $saved_root
    set ixora::spice::worker_program $saved_program
} -output {*resumed at the rounds saved*} -match glob -result {1 {machine stopped} 1 0 1 2 2}

test workers-4.2 {a progress file without its edges fails} -setup {
    set path [file join [scratch_dir progress] setup.progress]
    ixora::char::save_dict $path {key abc seconds 1.0}
} -body {
    ixora::char::Load_progress $path abc setup
} -returnCodes error -match glob -result {*setup.progress: the progress file has no edges}

test workers-4.3 {a progress file of another key is ignored} -setup {
    set path [file join [scratch_dir progress2] setup.progress]
    ixora::char::save_dict $path {key abc seconds 1.0 edges {rise {memory {}}} processes {}}
} -body {
    dict get [ixora::char::Load_progress $path def setup] edges
} -result {}

cleanupTests
