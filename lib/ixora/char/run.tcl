# ----------------------------------------------------------------------
# run.tcl    Characterisation of one cell at one corner
# ----------------------------------------------------------------------

namespace eval ixora::char {
    # The sample profile runs a fixed subset of the start grid, so CI can
    # rebuild it in minutes; it is never refined.
    variable profiles {
        full   {delay_slews template delay_loads template constraint_slews seeded refine 1}
        sample {delay_slews {0.0186 0.6408} delay_loads {0.001 0.0648}
                constraint_slews {0.0186 0.51636} refine 0}
    }
    variable constraint_seed 0.174
    variable corners_file [file join $::ixora::root cells corners.tcl]

    # progress of the groups of the running cell, by group name
    variable group_progress
    array set group_progress {}
}

proc ixora::char::run_root {} {
    return [file join $::ixora::root build run]
}

proc ixora::char::load_data_file {path} {
    set data {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*#} $line]} continue
        append data $line \n
    }
    if {[catch {dict size $data}]} {
        error "$path: not a list of keys and values"
    }
    return $data
}

proc ixora::char::recipe {cell} {
    set path [file join $::ixora::root cells $cell.tcl]
    if {![file exists $path]} {
        error "no recipe for $cell"
    }
    set recipe [load_data_file $path]
    foreach key {cell pins function arcs constraints capacitance} {
        if {![dict exists $recipe $key]} {
            error "$path: recipe has no $key"
        }
    }
    if {[dict get $recipe cell] ne $cell} {
        error "$path: recipe names [dict get $recipe cell]"
    }
    return $recipe
}

# Every corner fact is read from this file and nowhere else.
proc ixora::char::corner {name} {
    variable corners_file
    set corners [load_data_file $corners_file]
    if {![dict exists $corners $name]} {
        error "unknown corner $name: $corners_file has no entry for it"
    }
    set corner [dict get $corners $name]
    foreach key {kit models section temperature vdd liberty cells sample} {
        if {![dict exists $corner $key]} {
            error "corner $name in $corners_file has no $key"
        }
    }
    foreach key {temperature vdd} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corner $name in $corners_file: $key [dict get $corner $key] is not a number"
        }
    }
    return [dict merge $corner [dict create name $name]]
}

# Header numbers are cached a corner in the build folder, so each cell
# run does not parse the whole kit library again. A cache without cell
# footprints was written by an older reader and is replaced.
proc ixora::char::corner_header {corner} {
    set path [file join [run_root] [dict get $corner name] header.tcl]
    set header {}
    if {[file exists $path]} {
        set header [load_dict $path]
        if {![dict exists $header footprints] || ![dict size [dict get $header footprints]]} {
            set header {}
        }
    }
    if {$header eq ""} {
        set header [read_header [kit_file $corner liberty]]
        save_dict $path $header
    }
    Check_corner $corner $header
    return $header
}

# The kit header must state the supply and temperature of the corner
# entry, else the entry names the wrong kit library.
proc ixora::char::Check_corner {corner header} {
    foreach key {vdd temperature} {
        if {abs([dict get $corner $key] - [dict get $header $key]) > 1e-9} {
            error "corner [dict get $corner name]: $key is [dict get $corner $key] in\
                the corner entry and [dict get $header $key] in [dict get $corner liberty]"
        }
    }
}

proc ixora::char::grids {header profile_name} {
    variable profiles
    variable constraint_seed
    set profile [dict get $profiles $profile_name]
    set delay_template [dict get $header delay_template]
    set constraint_template [dict get $header constraint_template]
    set grids [dict create refine [dict get $profile refine]]
    foreach {key template axis} [list delay_slews $delay_template 1 delay_loads $delay_template 2] {
        set value [dict get $profile $key]
        if {$value eq "template"} {
            set value [template_index $header $template $axis]
        }
        dict set grids $key $value
    }
    set value [dict get $profile constraint_slews]
    if {$value eq "seeded"} {
        set value [insert [template_index $header $constraint_template 1] $constraint_seed]
    }
    dict set grids constraint_slews $value
    return $grids
}

# Table groups of a recipe. An arc with a `when` condition is named
# after it; a constraint entry that names its edges is named after them.
proc ixora::char::groups {recipe} {
    set result {}
    foreach arc [dict get $recipe arcs] {
        set name delay_[dict get $arc related]_[dict get $arc pin]_[dict get $arc type]
        if {[dict exists $arc when]} {
            append name _when_[Name_part [dict get $arc when]]
        }
        lappend result [list $name delay $arc]
    }
    foreach constraint [dict get $recipe constraints] {
        set name [dict get $constraint kind]_[dict get $constraint pin]_[dict get $constraint related]
        if {[dict exists $constraint edges]} {
            append name _[join [dict get $constraint edges] _]
        }
        lappend result [list $name constraint $constraint]
    }
    set names [lmap group $result {lindex $group 0}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "[dict get $recipe cell]: two table groups have one name"
    }
    lappend result [list capacitance capacitance [dict get $recipe capacitance]]
    return $result
}

# A `when` expression as part of a file name: !A becomes not_A, & and *
# become _and_, | and + become _or_.
proc ixora::char::Name_part {expression} {
    set text [string map {! not_ & _and_ * _and_ | _or_ + _or_ ( "" ) "" " " ""} $expression]
    if {![regexp {^[A-Za-z0-9_]+$} $text]} {
        error "when '$expression' cannot name a table group"
    }
    return $text
}

# The constraint of a recipe entry without the entries that shape its
# table group: the edges it covers and its rounds of refinement.
proc ixora::char::constraint_spec {spec} {
    return [dict remove $spec edges rounds]
}

# Rounds of refinement of a constraint table: the entry's own `rounds`
# where it gives one, else the method's. A table whose value is the
# larger of two side states bends where the slower one changes, and may
# need more rounds than a table of one.
proc ixora::char::refine_rounds {spec} {
    if {![dict exists $spec rounds]} {
        return $::ixora::char::constraint_rounds
    }
    set rounds [dict get $spec rounds]
    if {![string is integer -strict $rounds] || $rounds < 1} {
        error "constraint [dict get $spec kind] of [dict get $spec pin]: rounds '$rounds' is not a whole number of one or more"
    }
    return $rounds
}

proc ixora::char::run_folder {profile corner_name cell} {
    set name [expr {$profile eq "full" ? $corner_name : "${profile}_$corner_name"}]
    return [file join [run_root] $name $cell]
}

# Cells of a profile. A sample entry is a cell name, or a cell name with
# the table groups that the sample takes of it.
proc ixora::char::profile_cells {corner profile} {
    set entries [dict get $corner [expr {$profile eq "full" ? "cells" : "sample"}]]
    return [lmap entry $entries {lindex $entry 0}]
}

proc ixora::char::profile_groups {corner profile cell} {
    set recipe [recipe $cell]
    set all [groups $recipe]
    if {$profile eq "full"} {
        return $all
    }
    foreach entry [dict get $corner sample] {
        if {[lindex $entry 0] ne $cell} continue
        set names [lrange $entry 1 end]
        if {![llength $names]} {
            return $all
        }
        set known [lmap group $all {lindex $group 0}]
        foreach name $names {
            if {$name ni $known} {
                error "corner [dict get $corner name]: sample group $name is not a group of $cell"
            }
        }
        return [lmap group $all {
            if {[lindex $group 0] ni $names} continue
            set group
        }]
    }
    error "corner [dict get $corner name]: $cell is not in the sample"
}

# Saved groups of a cell with the parts of their key that changed: a
# dict of group name to the changed parts, empty for a group that is
# current, "missing" for one with no saved result.
proc ixora::char::group_plan {cell corner_name profile} {
    set recipe [recipe $cell]
    set corner [corner $corner_name]
    set header [corner_header $corner]
    set grids [grids $header $profile]
    set folder [run_folder $profile $corner_name $cell]
    set plan {}
    foreach group [profile_groups $corner $profile $cell] {
        set name [lindex $group 0]
        set path [file join $folder $name.result]
        set current [group_key $corner $header $grids $recipe $group]
        if {![file exists $path]} {
            dict set plan $name [dict create changed missing key $current]
            continue
        }
        set saved [load_dict $path]
        set key [expr {[dict exists $saved key] ? [dict get $saved key] : ""}]
        dict set plan $name [dict create key $current \
            changed [changed_parts $key $current "$cell $name"]]
    }
    return $plan
}

# Runs every group of the cell whose saved result is missing or has
# another key, from one model load forked into WORKERS workers (every
# core where it is not given), so the models are loaded once a cell.
# The groups run side by side as tasks, and their trials go to the next
# free worker. ONLY limits the run to the named groups. A group saves
# its progress at the end of every round, and a run that stops resumes
# there in a new process, which counts as a second load.
proc ixora::char::run_cell {cell corner_name profile {only {}} {workers {}}} {
    if {$workers eq ""} {
        set workers [default_workers]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count '$workers' is not a whole number of one or more"
    }
    set recipe [recipe $cell]
    set corner [corner $corner_name]
    set header [corner_header $corner]
    set grids [grids $header $profile]
    set folder [run_folder $profile $corner_name $cell]
    set mode [expr {[dict get $grids refine] ? "full" : "fixed"}]
    set known [lmap group [groups $recipe] {lindex $group 0}]
    foreach name $only {
        if {$name ni $known} {
            error "$cell has no table group $name"
        }
    }
    set plan [group_plan $cell $corner_name $profile]
    set jobs {}
    foreach group [profile_groups $corner $profile $cell] {
        set name [lindex $group 0]
        if {[llength $only] && $name ni $only} continue
        if {![llength [dict get $plan $name changed]]} {
            puts "$cell $name: saved with the current key, skipped"
            continue
        }
        lappend jobs $group
    }
    if {![llength $jobs]} return

    set context [open_cell $header $recipe $corner $folder $workers]
    dict set context started [clock milliseconds]
    clear_tally
    progress_begin $cell [file join $folder progress.log]
    set status [catch {
        drive [list ::ixora::char::Cell_groups $context $plan $mode $grids $jobs]
    } message options]
    progress_end
    if {[catch {close_cell $context} closing closed] && !$status} {
        return -options $closed $closing
    }
    if {$status} {
        return -options $options $message
    }
}

# Cells in the order of their runs in a report, the most first; a cell
# that the report does not hold goes first, because its cost is unknown.
proc ixora::char::cells_by_cost {cells report} {
    set runs {}
    if {[file exists $report]} {
        foreach line [split [read_text $report] \n] {
            if {[regexp {^(\S+)\s+model loads \d+, (?:workers \S+, )?runs (\d+),} $line -> cell count]} {
                dict set runs $cell $count
            }
        }
    }
    set order {}
    foreach cell $cells {
        lappend order [list $cell [expr {[dict exists $runs $cell] ? [dict get $runs $cell] : 1e12}]]
    }
    return [lmap entry [lsort -real -decreasing -index 1 $order] {lindex $entry 0}]
}

proc ixora::char::default_workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "cannot tell the number of cores (nproc: $count)"
    }
    return $count
}

proc ixora::char::Cell_groups {context plan mode grids jobs} {
    run_tasks [lmap job $jobs {
        list ::ixora::char::Group_task $context $plan $mode $grids {*}$job
    }]
}

# One table group as a task of its own, resumed from its progress file
# where that was saved with the group's current key.
proc ixora::char::Group_task {context plan mode grids name kind spec} {
    variable group_progress
    set [local group] [list $name]
    set cell [dict get $context recipe cell]
    set folder [dict get $context folder]
    set path [file join $folder $name.result]
    set key [dict get $plan $name key]
    set changed [dict get $plan $name changed]
    if {$changed ne "missing"} {
        say "$cell $name: run again, key parts changed: [join $changed {, }]"
    }
    set group_progress($name) [Load_progress [file join $folder $name.progress] $key $name]
    dict set group_progress($name) process [dict get $context process]
    dict set group_progress($name) session [dict get $context session]
    set seconds [dict get $group_progress($name) seconds]
    if {[dict size [dict get $group_progress($name) edges]]} {
        say "$cell $name: resumed at the rounds saved in [file tail [dict get $group_progress($name) path]]"
    }
    set start [clock milliseconds]
    dict set group_progress($name) start $start
    switch -- $kind {
        delay {
            set result [as_kind delay {
                delay_group $context $spec \
                    [dict get $grids delay_slews] [dict get $grids delay_loads] $mode
            }]
        }
        constraint {
            set slews [dict get $grids constraint_slews]
            set edges [expr {[dict exists $spec edges] ? [dict get $spec edges] : {rise fall}}]
            set result [constraint_group $context [constraint_spec $spec] $slews $slews $mode $edges \
                [refine_rounds $spec]]
        }
        capacitance {
            set result [as_kind capacitance {capacitance_group $context $spec}]
        }
    }
    lassign [group_tally $name] runs analysis
    set total 0
    dict for {run_kind count} $runs {
        incr total $count
    }
    dict set result kind $kind
    dict set result key $key
    dict set result process [dict get $context process]
    set earlier [lsearch -all -inline -not -exact [dict get $group_progress($name) processes] \
        [dict get $context process]]
    if {[llength $earlier]} {
        dict set result resumed_from $earlier
    }
    if {$changed ne "missing"} {
        dict set result replaced $changed
    }
    dict set result trials $total
    dict set result runs $runs
    dict set result seconds [expr {$seconds + ([clock milliseconds] - $start) / 1000.0}]
    dict set result analysis_seconds $analysis
    dict set result workers [dict get $context workers]
    dict set result run_started [dict get $context started]
    dict set result ended [clock milliseconds]
    Check_session [dict get $context session]
    save_dict $path $result
    file delete [dict get $group_progress($name) path]
    unset group_progress($name)
    say [format "%s %s: %d runs, %.1f s" $cell $name $total [dict get $result seconds]]
}

proc ixora::char::Check_session {session} {
    if {[ixora::spice::is_pool $session]} {
        ixora::spice::pool_check $session
    }
}

# Progress of a group saved at the end of rounds: its key, the wall
# seconds spent before, and a dict of edge -> saved data. A file with
# another key is ignored and replaced.
proc ixora::char::Load_progress {path key name} {
    set progress [dict create path $path key $key seconds 0.0 edges {} processes {}]
    if {![file exists $path]} {
        return $progress
    }
    set saved [load_dict $path]
    foreach part {key seconds edges processes} {
        if {![dict exists $saved $part]} {
            error "$path: the progress file has no $part"
        }
    }
    if {[dict get $saved key] ne $key} {
        return $progress
    }
    dict for {edge data} [dict get $saved edges] {
        lassign [dict get $data tally] runs analysis
        set_tally [list $name $edge] $runs $analysis
    }
    return [dict merge $progress [dict create seconds [dict get $saved seconds] \
        edges [dict get $saved edges] processes [dict get $saved processes]]]
}

# Saved data of an edge of the running group, or an empty dict.
proc ixora::char::edge_progress {edge} {
    variable group_progress
    set name [lindex [local_value group] 0]
    if {![info exists group_progress($name)] || ![dict exists $group_progress($name) edges $edge]} {
        return {}
    }
    return [dict remove [dict get $group_progress($name) edges $edge] tally]
}

# Saves an edge at the end of a round, with the runs it took so far.
# Outside a cell run nothing is saved.
proc ixora::char::save_edge_progress {edge data} {
    variable group_progress
    set name [lindex [local_value group] 0]
    if {![info exists group_progress($name)]} return
    dict set data tally [tag_tally [list $name $edge]]
    dict set group_progress($name) edges $edge $data
    set progress $group_progress($name)
    set seconds [expr {[dict get $progress seconds]
        + ([clock milliseconds] - [dict get $progress start]) / 1000.0}]
    Check_session [dict get $progress session]
    set processes [dict get $progress processes]
    if {[dict get $progress process] ni $processes} {
        lappend processes [dict get $progress process]
    }
    save_dict [dict get $progress path] [dict create key [dict get $progress key] \
        seconds $seconds edges [dict get $progress edges] processes $processes]
}

# Searches a saved constraint group again at the proof points and at
# two corners of its start grid, with the secant step and by bisection
# alone, and saves the comparison beside the group as GROUP.search for
# the characterisation report.
proc ixora::char::search_check {cell corner_name group} {
    set recipe [recipe $cell]
    set corner [corner $corner_name]
    set header [corner_header $corner]
    set folder [run_folder full $corner_name $cell]
    set spec {}
    foreach entry [groups $recipe] {
        lassign $entry name kind entry_spec
        if {$name eq $group && $kind eq "constraint"} {
            set spec $entry_spec
        }
    }
    if {$spec eq ""} {
        error "$cell has no constraint group $group"
    }
    set result [group_result $folder $group]
    set settings [load_data_file [file join $::ixora::root cells proof_points.tcl]]
    set context [open_cell $header $recipe $corner [file join $folder search_check]]
    set saved {}
    dict for {edge tables} [dict get $result edges] {
        set index_1 [dict get $tables index_1]
        set points [concat [dict get $settings points] [list \
            [list [lindex $index_1 0] [lindex $index_1 0]] [list [lindex $index_1 end] [lindex $index_1 end]]]]
        set entries [search_comparison $context [constraint_spec $spec] $edge $tables $points]
        dict set saved $edge $entries
        puts [join [search_comparison_lines $cell $group $edge $entries] \n]
    }
    close_cell $context
    save_dict [file join $folder $group.search] $saved
}
