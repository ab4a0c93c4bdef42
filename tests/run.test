# ----------------------------------------------------------------------
# run.test    Header, recipes, grids and resumed runs
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set header_cases [file join $::cases header]

# ---- header ----------------------------------------------------------

test header-1.1 {hand-written header gives units, thresholds and templates} -body {
    set header [ixora::char::read_header [file join $header_cases good.lib]]
    list [dict get $header vdd] [dict get $header temperature] [dict get $header cap_unit] \
        [dict get $header slew_lower] [dict get $header slew_upper] \
        [dict get $header delay_template] [dict get $header constraint_template] \
        [ixora::char::template_index $header constraint_3x3 2]
} -result {1.2 25 1e-12 20 80 delay_3x3 constraint_3x3 {0.02 0.2 2}}

test header-1.2 {kit header of the typical corner} -body {
    set header [ixora::char::read_header $::kit_typ_lib]
    list [dict get $header vdd] [dict get $header delay_template] \
        [llength [ixora::char::template_index $header [dict get $header delay_template] 1]]
} -result {1.2 TIMING_DELAY_7x7ds1 7}

foreach {name case pattern} {
    1.3 no_time_unit.lib            {*has no time_unit*}
    1.4 threshold_split.lib         {*slew_lower_threshold_pct_rise and slew_lower_threshold_pct_fall differ*}
    1.5 ps_unit.lib                 {*time_unit is not 1ns*}
    1.6 no_constraint_template.lib  {*no lu_table_template on constrained_pin_transition*}
    1.7 truncated.lib               {*truncated.lib:*}
    1.8 voltage_mismatch.lib        {*operating voltage and nom_voltage differ*}
} {
    test header-$name "header $case fails" -body {
        ixora::char::read_header [file join $header_cases $case]
    } -returnCodes error -match glob -result $pattern
}

test header-1.9 {missing header file fails} -body {
    ixora::char::read_header [file join $header_cases missing.lib]
} -returnCodes error -match glob -result {*missing.lib*}

test header-1.10 {kit header gives the footprint of every corner cell} -body {
    set header [ixora::char::read_header $::kit_typ_lib]
    lmap cell [dict get [ixora::char::corner typ_1p20V_25C] cells] {
        dict get $header footprints $cell
    }
} -result {dlhq dllrq lgcp dfrbp sdfbbp inv buf nand2}

test header-1.11 {a cached header without footprints is read again} -setup {
    set saved $::ixora::root
    set corner [ixora::char::corner typ_1p20V_25C]
    set ::ixora::root [scratch_dir header_cache]
    set cache [file join $::ixora::root build run typ_1p20V_25C header.tcl]
    set stale [ixora::char::read_header [file join $header_cases good.lib]]
    dict unset stale footprints
    ixora::char::save_dict $cache $stale
} -body {
    set header [ixora::char::corner_header $corner]
    list [dict get $header name] [dict get $header footprints sg13g2_dlhq_1] \
        [dict get [ixora::char::load_dict $cache] footprints sg13g2_dlhq_1]
} -cleanup {
    set ::ixora::root $saved
} -result {sg13g2_stdcell_typ_1p20V_25C dlhq dlhq}

test header-2.1 {LEF area of both latches} -body {
    set lef [ixora::char::kit_file $::typ_corner lef]
    list [ixora::char::lef_area $lef sg13g2_dlhq_1] [ixora::char::lef_area $lef sg13g2_dllrq_1]
} -result {30.8448 29.0304}

test header-2.2 {LEF area of a cell that is not there} -body {
    ixora::char::lef_area [ixora::char::kit_file $::typ_corner lef] nokit_dlhq_1
} -returnCodes error -match glob -result {*no SIZE for MACRO nokit_dlhq_1*}

# ---- recipes and grids -------------------------------------------------

test recipe-1.1 {every corner cell has a recipe that loads} -body {
    set corner [ixora::char::corner typ_1p20V_25C]
    foreach cell [dict get $corner cells] {
        ixora::char::recipe $cell
    }
    llength [dict get $corner cells]
} -result 8

test recipe-1.2 {unknown cell and corner fail} -body {
    list [catch {ixora::char::recipe nokit_cell} first] $first \
         [catch {ixora::char::corner nokit_corner} second] [string match {unknown corner nokit_corner:*} $second]
} -result {1 {no recipe for nokit_cell} 1 1}

test recipe-1.3 {recipe without arcs fails} -setup {
    set saved $::ixora::root
    set root [scratch_dir recipe]
    file mkdir [file join $root cells]
    set channel [open [file join $root cells nokit_latch.tcl] w]
    puts $channel "cell nokit_latch\npins {Q output D input}\nfunction {Q IQ}\nconstraints {}\ncapacitance {D}"
    close $channel
    set ::ixora::root $root
} -body {
    ixora::char::recipe nokit_latch
} -cleanup {
    set ::ixora::root $saved
} -returnCodes error -match glob -result {*recipe has no arcs*}

test profile-1.1 {full profile seeds the constraint axis with 0.174 ns} -body {
    set header [ixora::char::read_header [file join $header_cases good.lib]]
    set grids [ixora::char::grids $header full]
    list [dict get $grids constraint_slews] [dict get $grids delay_loads] [dict get $grids refine]
} -result {{0.02 0.174 0.2 2} {0.001 0.01 0.1} 1}

test profile-1.2 {sample profile is fixed and never refined} -body {
    set header [ixora::char::read_header [file join $header_cases good.lib]]
    set grids [ixora::char::grids $header sample]
    list [dict get $grids delay_slews] [dict get $grids constraint_slews] [dict get $grids refine]
} -result {{0.0186 0.6408} {0.0186 0.51636} 0}

test groups-1.1 {table groups of the low-enable latch} -body {
    lmap group [ixora::char::groups [ixora::char::recipe sg13g2_dllrq_1]] {lindex $group 0}
} -result {delay_D_Q_combinational delay_GATE_N_Q_falling_edge delay_RESET_B_Q_clear delay_RESET_B_Q_preset setup_D_GATE_N hold_D_GATE_N recovery_RESET_B_GATE_N_rise removal_RESET_B_GATE_N_rise capacitance}

# The scan flip-flop names its arcs under `when` after the condition and
# its constraint groups after their edge.
test groups-1.2 {table groups of the scan flip-flop} -body {
    set names [lmap group [ixora::char::groups [ixora::char::recipe sg13g2_sdfbbp_1]] {lindex $group 0}]
    list [llength $names] [lrange $names 0 1] [lindex $names 8] [lindex $names end]
} -result {21 {delay_CLK_Q_rising_edge_when_SCE delay_CLK_Q_rising_edge} setup_D_CLK_rise capacitance}

test groups-1.3 {a when condition as a group name, and one that cannot be} -body {
    list [ixora::char::Name_part {!SCE & (D | SCD)}] [catch {ixora::char::Name_part {SCE == 1}} message] $message
} -result {not_SCE_and_D_or_SCD 1 {when 'SCE == 1' cannot name a table group}}

test groups-1.4 {two groups of one name are an error} -body {
    set recipe [ixora::char::recipe sg13g2_dllrq_1]
    dict set recipe constraints {{pin D related GATE_N kind setup} {pin D related GATE_N kind setup}}
    ixora::char::groups $recipe
} -returnCodes error -result {sg13g2_dllrq_1: two table groups have one name}

# An entry's own rounds of refinement, else the method's; the group name
# and the constraint of the trial carry neither the rounds nor the edges.
test rounds-1.1 {rounds of refinement of a constraint entry} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    set entries [dict get $recipe constraints]
    list [ixora::char::refine_rounds [lindex $entries 0]] \
        [ixora::char::refine_rounds [lindex $entries 8]] \
        [ixora::char::constraint_spec [lindex $entries 8]] \
        [lindex [lindex [ixora::char::groups $recipe] 16] 0]
} -result {4 8 {pin SCE related CLK kind setup} setup_SCE_CLK_rise}

test rounds-1.2 {one round is allowed, none or a fraction fails} -body {
    set entry {pin D related CLK kind setup}
    list [ixora::char::refine_rounds [dict replace $entry rounds 1]] \
        [catch {ixora::char::refine_rounds [dict replace $entry rounds 0]} first] $first \
        [catch {ixora::char::refine_rounds [dict replace $entry rounds 2.5]} second] \
        [catch {ixora::char::refine_rounds [dict replace $entry rounds {}]} third]
} -result {1 1 {constraint setup of D: rounds '0' is not a whole number of one or more} 1 1}

# ---- resume ----------------------------------------------------------

# A run whose groups are all saved with the current key starts no
# ngspice process, so the run folder records no model load.
test resume-1.1 {groups saved with the current key are skipped without a simulation} -setup {
    set saved_root $::ixora::root
    set root [scratch_dir resume]
    file copy [file join $::project cells] [file join $root cells]
    file copy [file join $::project templates] [file join $root templates]
    set ::ixora::root $root
    set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
    file mkdir $folder
    dict for {name entry} [ixora::char::group_plan sg13g2_inv_1 typ_1p20V_25C full] {
        ixora::char::save_dict [file join $folder $name.result] [list kind saved key [dict get $entry key]]
    }
} -body {
    ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full
    file exists [file join $folder loads]
} -cleanup {
    set ::ixora::root $saved_root
} -output "sg13g2_inv_1 delay_A_Y_combinational: saved with the current key, skipped\nsg13g2_inv_1 capacitance: saved with the current key, skipped\n" -result 0

test resume-1.2 {a missing group starts the simulator, which fails here} -setup {
    set saved_root $::ixora::root
    set saved_program $::ixora::spice::worker_program
    set root [scratch_dir resume2]
    file copy [file join $::project cells] [file join $root cells]
    file copy [file join $::project templates] [file join $root templates]
    set ::ixora::root $root
    set ::ixora::spice::worker_program nokit-workers-absent
} -body {
    ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full
} -cleanup {
    set ::ixora::root $saved_root
    set ::ixora::spice::worker_program $saved_program
} -returnCodes error -match glob -result {*cannot start nokit-workers-absent*}

test resume-1.3 {a group the cell does not have is refused} -setup {
    set saved_root $::ixora::root
    set root [scratch_dir resume3]
    file copy [file join $::project cells] [file join $root cells]
    set ::ixora::root $root
} -body {
    ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full delay_A_Y_combinational/rise
} -cleanup {
    set ::ixora::root $saved_root
} -returnCodes error -result {sg13g2_inv_1 has no table group delay_A_Y_combinational/rise}

test resume-1.4 {the sample takes only the groups its entry names} -body {
    lmap group [ixora::char::profile_groups $::typ_corner sample sg13g2_lgcp_1] {lindex $group 0}
} -result {delay_CLK_GCLK_combinational setup_GATE_CLK capacitance}

test resume-1.5 {a sample group the cell does not have is refused} -body {
    ixora::char::profile_groups [dict replace $::typ_corner sample {{sg13g2_lgcp_1 setup_D_GATE}}] \
        sample sg13g2_lgcp_1
} -returnCodes error -result {corner typ_1p20V_25C: sample group setup_D_GATE is not a group of sg13g2_lgcp_1}

test resume-1.6 {a cell off the sample is refused} -body {
    ixora::char::profile_groups $::typ_corner sample sg13g2_inv_1
} -returnCodes error -result {corner typ_1p20V_25C: sg13g2_inv_1 is not in the sample}

# ---- model loads -------------------------------------------------------

# The delay group is replaced by a stand-in, so the test runs no table.
proc standin_delay_group {args} {
    return [dict create edges {}]
}

proc with_standin_delay {script} {
    rename ::ixora::char::delay_group ::ixora::char::Saved_delay_group
    proc ::ixora::char::delay_group {args} { ::standin_delay_group {*}$args }
    set status [catch {uplevel 1 $script} result options]
    rename ::ixora::char::delay_group {}
    rename ::ixora::char::Saved_delay_group ::ixora::char::delay_group
    return -options $options $result
}

# A run that stops after one group and resumes in a second process
# leaves the cell's groups made by two loads, and the writer lists it.
test loads-1.1 {an interrupted and resumed run gives a pending row} -setup {
    set saved_root $::ixora::root
    set root [scratch_dir loads]
    foreach folder {cells templates} {
        file copy [file join $::project $folder] [file join $root $folder]
    }
    set ::ixora::root $root
    set pending [file join $root pending]
    ixora::char::write_atomic $pending "open:power  open: no power groups\n"
    rename ::ixora::char::capacitance_group ::ixora::char::Saved_capacitance_group
    proc ::ixora::char::capacitance_group {args} {
        error "machine stopped"
    }
} -body {
    set first [catch {with_standin_delay {ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full}} message]
    rename ::ixora::char::capacitance_group {}
    rename ::ixora::char::Saved_capacitance_group ::ixora::char::capacitance_group
    ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full
    set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
    set count [ixora::char::model_loads $folder {delay_A_Y_combinational capacitance}]
    ixora::char::update_load_rows $pending typ_1p20V_25C [dict create sg13g2_inv_1 $count]
    list $first $message $count [lmap row [ixora::char::read_pending $pending] {lindex $row 0}]
} -cleanup {
    if {[info commands ::ixora::char::Saved_capacitance_group] ne ""} {
        rename ::ixora::char::capacitance_group {}
        rename ::ixora::char::Saved_capacitance_group ::ixora::char::capacitance_group
    }
    set ::ixora::root $saved_root
} -output {*} -match glob -result {1 {machine stopped} 2 {open:power open:model_loads/typ_1p20V_25C/sg13g2_inv_1}}

# A group run again replaces the one of the first process, so only the
# processes that made the groups in use count.
test loads-1.6 {a group run again in a new process leaves one load in use} -setup {
    set saved_root $::ixora::root
    set root [scratch_dir loads6]
    foreach folder {cells templates} {
        file copy [file join $::project $folder] [file join $root $folder]
    }
    set ::ixora::root $root
} -body {
    with_standin_delay {ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full}
    set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
    foreach name {delay_A_Y_combinational capacitance} {
        file delete [file join $folder $name.result]
    }
    with_standin_delay {ixora::char::run_cell sg13g2_inv_1 typ_1p20V_25C full}
    list [llength [ixora::char::load_records $folder]] \
        [ixora::char::model_loads $folder {delay_A_Y_combinational capacitance}]
} -cleanup {
    set ::ixora::root $saved_root
} -output {*} -match glob -result {2 1}

test loads-1.7 {a group that names no process is an error} -setup {
    set folder [scratch_dir loads7]
    ixora::char::write_atomic [file join $folder loads] "2026-12-20T04:00:00 12 typ_1p20V_25C\n"
    ixora::char::save_dict [file join $folder capacitance.result] {kind capacitance}
} -body {
    ixora::char::model_loads $folder capacitance
} -returnCodes error -match glob -result {*capacitance names no ngspice process}

test loads-1.8 {a group that names a process off the record is an error} -setup {
    set folder [scratch_dir loads8]
    ixora::char::write_atomic [file join $folder loads] "2026-12-20T04:00:00 12 typ_1p20V_25C\n"
    ixora::char::save_dict [file join $folder capacitance.result] \
        {kind capacitance process {2026-12-20T05:00:00 13 typ_1p20V_25C}}
} -body {
    ixora::char::model_loads $folder capacitance
} -returnCodes error -match glob -result {*capacitance names a process that the record does not hold}

test loads-1.2 {one load removes the row of the cell, and only of that cell} -setup {
    set pending [file join [scratch_dir loads2] pending]
    ixora::char::write_atomic $pending [join {
        "open:model_loads/typ_1p20V_25C/sg13g2_inv_1  open: two loads"
        "open:model_loads/typ_1p20V_25C/sg13g2_buf_1  open: two loads"
        "open:model_loads/slow_1p08V_125C/sg13g2_inv_1  open: two loads"
    } \n]
} -body {
    ixora::char::update_load_rows $pending typ_1p20V_25C {sg13g2_inv_1 1}
    lmap row [ixora::char::read_pending $pending] {lindex $row 0}
} -result {open:model_loads/typ_1p20V_25C/sg13g2_buf_1 open:model_loads/slow_1p08V_125C/sg13g2_inv_1}

test loads-1.3 {a run folder without a record is an error} -body {
    ixora::char::model_loads [scratch_dir loads3] {}
} -returnCodes error -match glob -result {*has no record of its ngspice processes}

test loads-1.4 {a garbled record line is an error} -setup {
    set folder [scratch_dir loads4]
    ixora::char::write_atomic [file join $folder loads] "2026-12-20T04:00:00 12 typ_1p20V_25C\n\{ broken\n"
} -body {
    ixora::char::model_loads $folder {}
} -returnCodes error -match glob -result {*cannot read the record line*}

test loads-1.5 {a count that is not a whole number is an error} -setup {
    set pending [file join [scratch_dir loads5] pending]
    ixora::char::write_atomic $pending ""
} -body {
    ixora::char::update_load_rows $pending typ_1p20V_25C {sg13g2_inv_1 1.5}
} -returnCodes error -result {sg13g2_inv_1: model load count '1.5' is not a positive whole number}

# Design review G9: a process number alone repeats across hosts.
test loads-1.9 {a load record names the time, the host and the process} -setup {
    set folder [scratch_dir loads9]
} -body {
    set record [ixora::char::Record_load $folder $::typ_corner 4242]
    list [llength $record] [lindex $record 1] [lindex $record 2] \
        [expr {[ixora::char::load_records $folder] eq [list $record]}]
} -result [list 3 [info hostname]:4242 typ_1p20V_25C 1]

# ---- proof points ------------------------------------------------------

test proof-1.1 {a proof point on an index point is refused} -body {
    ixora::char::Assert_unseen sg13g2_dlhq_1 0.174 {0.0186 0.174 0.51636}
} -returnCodes error -match glob -result {*proof point 0.174 is an index point*}

test proof-1.2 {proof points lie off the written grid} -body {
    ixora::char::Assert_unseen sg13g2_dlhq_1 0.0913 {0.0186 0.174 0.51636}
} -result {}

# ---- atomic writes ---------------------------------------------------

test write-1.1 {a write onto a folder fails and leaves nothing} -setup {
    set folder [scratch_dir write_folder]
    file mkdir [file join $folder target]
} -body {
    set status [catch {ixora::char::write_atomic [file join $folder target] "text\n"} message]
    list $status $message [glob -nocomplain -tails -directory $folder -types {f hidden} *] \
        [glob -nocomplain -tails -directory [file join $folder target] -types {f hidden} *]
} -match glob -result {1 {cannot write */target: it is a folder} {} {}}

test write-1.2 {a write beside a folder writes the file alone} -setup {
    set folder [scratch_dir write_file]
    file mkdir [file join $folder target]
} -body {
    ixora::char::write_atomic [file join $folder target.txt] "text\n"
    list [lsort [glob -tails -directory $folder *]] \
        [glob -nocomplain -tails -directory $folder -types {f hidden} *]
} -result {{target target.txt} {}}

cleanupTests
