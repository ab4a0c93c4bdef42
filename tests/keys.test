# ----------------------------------------------------------------------
# keys.test    Content keys of saved groups and stale groups
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

# Scratch project with its own cells and templates, and the header cache
# of the real build folder where one exists.
proc key_root {name} {
    set root [scratch_dir $name]
    foreach folder {cells templates} {
        file copy [file join $::project $folder] [file join $root $folder]
    }
    set cache [file join $::project build run typ_1p20V_25C header.tcl]
    if {[file exists $cache]} {
        file mkdir [file join $root build run typ_1p20V_25C]
        file copy $cache [file join $root build run typ_1p20V_25C header.tcl]
    }
    return $root
}

# Saves every group of CELL with the key that the sources give now.
proc save_current {cell} {
    set plan [ixora::char::group_plan $cell typ_1p20V_25C full]
    set folder [ixora::char::run_folder full typ_1p20V_25C $cell]
    dict for {name entry} $plan {
        ixora::char::save_dict [file join $folder $name.result] \
            [dict create kind saved key [dict get $entry key]]
    }
}

# changed parts of every group that is not current
proc changed {cell} {
    set result {}
    dict for {name entry} [ixora::char::group_plan $cell typ_1p20V_25C full] {
        if {[llength [dict get $entry changed]]} {
            lappend result $name [dict get $entry changed]
        }
    }
    return $result
}

proc with_root {root script} {
    set saved $::ixora::root
    set ::ixora::root $root
    set status [catch {uplevel 1 $script} result options]
    set ::ixora::root $saved
    return -options $options $result
}

# The kit laid out again from links in a scratch folder NAME, with the
# files of the ngspice folder SUBFOLDER (models or osdi) linked one by
# one, so that a test can replace one of them. Returns the kit folder.
proc linked_kit {name subfolder} {
    set kit [file join [scratch_dir $name] ihp-sg13g2]
    set real [file join $::env(PDK_ROOT) ihp-sg13g2]
    file mkdir [file join $kit libs.tech ngspice $subfolder]
    file link -symbolic [file join $kit libs.ref] [file join $real libs.ref]
    file link -symbolic [file join $kit libs.tech ngspice .spiceinit] [file join $real libs.tech ngspice .spiceinit]
    foreach folder {models osdi} {
        if {$folder eq $subfolder} continue
        file link -symbolic [file join $kit libs.tech ngspice $folder] [file join $real libs.tech ngspice $folder]
    }
    foreach path [glob -directory [file join $real libs.tech ngspice $subfolder] *] {
        file link -symbolic [file join $kit libs.tech ngspice $subfolder [file tail $path]] $path
    }
    return $kit
}

# Replaces the link PATH by a copy of its file with TEXT appended.
proc append_copy {path text} {
    set channel [open $path rb]
    set original [read $channel]
    close $channel
    file delete $path
    set channel [open $path wb]
    puts -nonewline $channel $original$text
    close $channel
}

proc edit_file {path from to} {
    set text [ixora::char::read_text $path]
    if {[string first $from $text] < 0} {
        error "$path does not hold '$from'"
    }
    ixora::char::write_atomic $path [string map [list $from $to] $text]
}

# ----------------------------------------------------------------------
# Digests
# ----------------------------------------------------------------------

# first 12 hex digits of the SHA-256 of "abc" (FIPS 180-2, appendix B.1)
test digest-1.1 {the digest of a known text} -body {
    ixora::char::digest_text abc
} -result ba7816bf8f01

test digest-1.2 {a missing file has no digest} -body {
    ixora::char::digest_file [file join $::project tests cases nokit.lib]
} -returnCodes error -match glob -result {file not found: *nokit.lib}

test digest-1.3 {the model files of the typical corner} -body {
    lmap path [ixora::char::model_files [ixora::char::kit_file $::typ_corner models]] {file tail $path}
} -result {cornerMOSlv.lib sg13g2_moslv_mod.lib sg13g2_moslv_mismatch.lib sg13g2_moslv_mod_mismatch.lib sg13g2_moslv_stat.lib sg13g2_moslv_parm.lib}

test digest-1.4 {a model file that includes a missing file is an error} -setup {
    set folder [scratch_dir model_include]
    ixora::char::write_atomic [file join $folder corner.lib] ".lib mos_tt\n.include nokit_mod.lib\n.endl mos_tt\n"
} -body {
    ixora::char::model_files [file join $folder corner.lib]
} -returnCodes error -match glob -result {corner.lib includes nokit_mod.lib, which is not in *}

# ----------------------------------------------------------------------
# What reruns
# ----------------------------------------------------------------------

test key-1.1 {a changed arc of a recipe reruns its group and no other} -setup {
    set root [key_root key_arc]
} -body {
    with_root $root {
        save_current sg13g2_dlhq_1
        edit_file [file join $root cells sg13g2_dlhq_1.tcl] \
            {related GATE pin Q type rising_edge   sense non_unate} \
            {related GATE pin Q type rising_edge   sense positive_unate}
        changed sg13g2_dlhq_1
    }
} -result {delay_GATE_Q_rising_edge recipe}

test key-1.2 {a Liberty attribute of a recipe reruns nothing} -setup {
    set root [key_root key_clock]
} -body {
    with_root $root {
        save_current sg13g2_lgcp_1
        edit_file [file join $root cells sg13g2_lgcp_1.tcl] {clock_pins  {CLK}} {clock_pins  {}}
        changed sg13g2_lgcp_1
    }
} -result {}

test key-1.3 {a cell added to the corner reruns none} -setup {
    set root [key_root key_cell]
} -body {
    with_root $root {
        save_current sg13g2_dlhq_1
        edit_file [file join $root cells corners.tcl] {sg13g2_nand2_1} {sg13g2_nand2_1 sg13g2_nokit_1}
        changed sg13g2_dlhq_1
    }
} -result {}

test key-1.4 {a raised method version reruns every group} -setup {
    set root [key_root key_method]
    set saved_versions $ixora::char::method_versions
} -body {
    with_root $root {
        save_current sg13g2_inv_1
        save_current sg13g2_dlhq_1
        dict for {kind version} $saved_versions {
            dict set ixora::char::method_versions $kind [expr {$version + 1}]
        }
        list [changed sg13g2_inv_1] [changed sg13g2_dlhq_1]
    }
} -cleanup {
    set ixora::char::method_versions $saved_versions
} -result {{delay_A_Y_combinational method capacitance method} {delay_D_Q_combinational method delay_GATE_Q_rising_edge method setup_D_GATE method hold_D_GATE method capacitance method}}

test key-1.5 {a raised constraint version reruns the constraint groups alone} -setup {
    set root [key_root key_method_constraint]
    set saved_versions $ixora::char::method_versions
} -body {
    with_root $root {
        save_current sg13g2_dlhq_1
        dict incr ixora::char::method_versions constraint
        changed sg13g2_dlhq_1
    }
} -cleanup {
    set ixora::char::method_versions $saved_versions
} -result {setup_D_GATE method hold_D_GATE method}

# The kit is laid out again from links, with a copy of the corner's
# model file that differs by one comment line.
test key-1.6 {a changed model file reruns every group of the corner} -setup {
    set root [key_root key_models]
    set kit [linked_kit key_kit models]
    set saved_pdk $::env(PDK_ROOT)
} -body {
    with_root $root {
        set ::env(PDK_ROOT) [file dirname $kit]
        save_current sg13g2_inv_1
        save_current sg13g2_lgcp_1
        append_copy [file join $kit libs.tech ngspice models cornerMOSlv.lib] "\n* nokit edit\n"
        list [changed sg13g2_inv_1] [changed sg13g2_lgcp_1]
    }
} -cleanup {
    set ::env(PDK_ROOT) $saved_pdk
} -result {{delay_A_Y_combinational models capacitance models} {delay_CLK_GCLK_combinational models setup_GATE_CLK models hold_GATE_CLK models capacitance models}}

test key-1.7 {a saved group with no key is run again} -setup {
    set root [key_root key_none]
} -body {
    with_root $root {
        save_current sg13g2_inv_1
        set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
        ixora::char::save_dict [file join $folder capacitance.result] {kind saved}
        changed sg13g2_inv_1
    }
} -result {capacitance key}

test key-1.8 {a missing group is run} -setup {
    set root [key_root key_missing]
} -body {
    with_root $root {
        save_current sg13g2_inv_1
        file delete [file join [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1] capacitance.result]
        changed sg13g2_inv_1
    }
} -result {capacitance missing}

foreach {name key pattern} {
    1.9  {recipe 0123456789ab}                             {*the key has no part corner}
    1.10 {recipe 0123456789ab corner}                      {*is not a list of parts and digests}
    1.11 {recipe 0123456789ab corner 0123456789ab header 0123456789ab grid 0123456789ab
          netlist 0123456789ab models 0123456789AB spiceinit 0123456789ab osdi 0123456789ab ngspice 0123456789ab
          templates 0123456789ab method 2}                 {*models digest '0123456789AB' is garbled}
    1.12 {recipe 0123456789ab corner 0123456789ab header 0123456789ab grid 0123456789ab
          netlist 0123456789ab models 0123456789ab spiceinit 0123456789ab osdi 0123456789ab ngspice 0123456789ab
          templates 0123456789ab method 2.5}               {*method version '2.5' is not a whole number}
    1.13 {recipe 0123456789ab corner 0123456789ab header 0123456789ab grid 0123456789ab
          netlist 0123456789ab models 0123456789ab spiceinit 0123456789ab osdi 0123456789ab ngspice 0123456789ab
          templates 0123456789ab method 2 colour 0123456789ab} {*the key has an unknown part colour}
} {
    test key-$name "a garbled saved key is an error" -setup {
        set root [key_root key_garbled]
    } -body {
        with_root $root {
            save_current sg13g2_inv_1
            set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
            ixora::char::save_dict [file join $folder capacitance.result] [list kind saved key $key]
            changed sg13g2_inv_1
        }
    } -returnCodes error -match glob -result $pattern
}

test key-1.14 {a simulator that is not there gives no key} -setup {
    set saved_program $::ixora::spice::program
    set saved_version [expr {[info exists ixora::char::ngspice_version] ? $ixora::char::ngspice_version : ""}]
    unset -nocomplain ixora::char::ngspice_version
    set ::ixora::spice::program nokit-ngspice-absent
} -body {
    ixora::char::ngspice_version
} -cleanup {
    set ::ixora::spice::program $saved_program
    unset -nocomplain ixora::char::ngspice_version
} -returnCodes error -result {nokit-ngspice-absent not found on PATH}

# ----------------------------------------------------------------------
# The worker program in the key
# ----------------------------------------------------------------------

# A copy of the program's source, edited and built in a scratch folder.
proc built_copy {name from to} {
    set folder [scratch_dir $name]
    set source [file join $folder workers.c]
    set text [ixora::char::read_text [file join $::project lib ixora spice workers.c]]
    if {[string first $from $text] < 0} {
        error "workers.c does not hold '$from'"
    }
    ixora::char::write_atomic $source [string map [list $from $to] $text]
    set program [file join $folder ixora_workers]
    exec cc -O2 -I/usr/local/include/ngspice -o $program $source -ldl
    return $program
}

proc with_program {program script} {
    set saved $::ixora::spice::worker_program
    set ::ixora::spice::worker_program $program
    unset -nocomplain ::ixora::spice::worker_versions
    set status [catch {uplevel 1 $script} result options]
    set ::ixora::spice::worker_program $saved
    unset -nocomplain ::ixora::spice::worker_versions
    return -options $options $result
}

test key-1.18 {a comment in the worker program keeps every key, a raised version changes them} -setup {
    set root [key_root key_program]
    set commented [built_copy key_program_comment "#define MAX_WORKERS" "/* nokit comment */\n#define MAX_WORKERS"]
    set raised [built_copy key_program_raised "#define PROGRAM_VERSION 1" "#define PROGRAM_VERSION 2"]
} -body {
    with_root $root {
        save_current sg13g2_inv_1
        list [with_program $commented {changed sg13g2_inv_1}] \
            [with_program $raised {changed sg13g2_inv_1}]
    }
} -result {{} {delay_A_Y_combinational program capacitance program}}

test key-1.19 {a key saved before the worker program reads as changed in its parts} -setup {
    set root [key_root key_before_program]
} -body {
    with_root $root {
        save_current sg13g2_inv_1
        set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
        set saved [ixora::char::load_dict [file join $folder capacitance.result]]
        dict set saved key [dict remove [dict get $saved key] program libngspice]
        ixora::char::save_dict [file join $folder capacitance.result] $saved
        changed sg13g2_inv_1
    }
} -result {capacitance {program libngspice}}

test key-1.20 {a program version that is not a whole number is an error} -setup {
    set root [key_root key_program_garbled]
} -body {
    with_root $root {
        save_current sg13g2_inv_1
        set folder [ixora::char::run_folder full typ_1p20V_25C sg13g2_inv_1]
        set saved [ixora::char::load_dict [file join $folder capacitance.result]]
        dict set saved key program 1a
        ixora::char::save_dict [file join $folder capacitance.result] $saved
        changed sg13g2_inv_1
    }
} -returnCodes error -match glob -result {*program version '1a' is not a whole number}

# ----------------------------------------------------------------------
# Stale groups of a committed corner
# ----------------------------------------------------------------------

set report_keys {recipe 0123456789ab corner 0123456789ab header 0123456789ab grid 0123456789ab
    netlist 0123456789ab models 0123456789ab spiceinit 0123456789ab osdi 0123456789ab ngspice 0123456789ab
    templates 0123456789ab method 2}
set report_keys [dict create {*}$report_keys]

proc report_file {name lines} {
    set path [file join [scratch_dir report_$name] ixora.report]
    ixora::char::write_atomic $path "sg13g2_dlhq_1    model loads 1\n[join $lines \n]\n"
    return $path
}

test report-1.1 {keys and histories are read back} -body {
    set path [report_file good [list \
        [list key sg13g2_dlhq_1 setup_D_GATE $report_keys] \
        [list history sg13g2_dlhq_1 setup_D_GATE rise {0.5 held}]]]
    lassign [ixora::char::report_keys $path] keys histories
    list [dict keys $keys] [dict get $keys sg13g2_dlhq_1 setup_D_GATE method] $histories
} -result {sg13g2_dlhq_1 2 {sg13g2_dlhq_1 {setup_D_GATE {rise {0.5 held}}}}}

test report-1.2 {a report without keys is an error} -body {
    ixora::char::report_keys [report_file none {}]
} -returnCodes error -match glob -result {*holds no keys of saved table groups}

test report-1.3 {a key line that cannot be read is an error} -body {
    ixora::char::report_keys [report_file broken [list "key sg13g2_dlhq_1 setup_D_GATE \{recipe"]]
} -returnCodes error -match glob -result {*ixora.report:2: cannot read the key line}

test report-1.4 {a second key of one group is an error} -body {
    ixora::char::report_keys [report_file twice [list \
        [list key sg13g2_dlhq_1 setup_D_GATE $report_keys] \
        [list key sg13g2_dlhq_1 setup_D_GATE $report_keys]]]
} -returnCodes error -match glob -result {*ixora.report:3: a second key of sg13g2_dlhq_1 setup_D_GATE}

test report-1.5 {a history line with no edge is an error} -body {
    ixora::char::report_keys [report_file edge [list \
        [list key sg13g2_dlhq_1 setup_D_GATE $report_keys] \
        [list history sg13g2_dlhq_1 setup_D_GATE up 0.5]]]
} -returnCodes error -match glob -result {*a history line holds the cell, the group, the edge and the histories}

test report-1.6 {a history that is no gap is an error} -body {
    ixora::char::report_keys [report_file gap [list \
        [list key sg13g2_dlhq_1 setup_D_GATE $report_keys] \
        [list history sg13g2_dlhq_1 setup_D_GATE rise -0.5]]]
} -returnCodes error -result {history '-0.5' is neither a positive gap in ns nor held}

test stale-1.1 {every stale group needs its row, and every row a stale group} -setup {
    set pending [file join [scratch_dir stale_rows] pending]
    ixora::char::write_atomic $pending [join {
        "open:power                             open: no power groups"
        "open:stale/typ_1p20V_25C/sg13g2_inv_1/capacitance  open: stale"
        "open:stale/slow_1p08V_125C/sg13g2_inv_1/capacitance  open: stale"
    } \n]
} -body {
    ixora::char::stale_problems $pending typ_1p20V_25C {{sg13g2_dlhq_1 setup_D_GATE {recipe method}}}
} -result {{sg13g2_dlhq_1 setup_D_GATE is stale (key parts changed: recipe, method) and open:stale/typ_1p20V_25C/sg13g2_dlhq_1/setup_D_GATE is not listed} {open:stale/typ_1p20V_25C/sg13g2_inv_1/capacitance is listed, but the group is not stale}}

test stale-1.2 {the writer replaces the stale rows of its corner alone} -setup {
    set pending [file join [scratch_dir stale_update] pending]
    ixora::char::write_atomic $pending [join {
        "open:power                             open: no power groups"
        "open:stale/typ_1p20V_25C/sg13g2_inv_1/capacitance  open: stale"
        "open:stale/slow_1p08V_125C/sg13g2_inv_1/capacitance  open: stale"
    } \n]
} -body {
    ixora::char::update_stale_rows $pending typ_1p20V_25C {{sg13g2_dlhq_1 setup_D_GATE recipe}}
    list [lmap row [ixora::char::read_pending $pending] {lindex $row 0}] \
        [ixora::char::stale_problems $pending typ_1p20V_25C {{sg13g2_dlhq_1 setup_D_GATE recipe}}]
} -result {{open:power open:stale/slow_1p08V_125C/sg13g2_inv_1/capacitance open:stale/typ_1p20V_25C/sg13g2_dlhq_1/setup_D_GATE} {}}

# keys and attribute digests of every cell of the corner, as committed
proc committed_keys {} {
    set corner [ixora::char::corner typ_1p20V_25C]
    set header [ixora::char::corner_header $corner]
    set keys {}
    set attributes {}
    foreach cell [dict get $corner cells] {
        dict for {name entry} [ixora::char::group_plan $cell typ_1p20V_25C full] {
            dict set keys $cell $name [dict get $entry key]
        }
        dict set attributes $cell [ixora::char::attribute_digest $corner $header [ixora::char::recipe $cell]]
    }
    list $keys $attributes
}

test stale-1.3 {a changed arc and a group that the recipe lost are stale} -setup {
    set root [key_root stale_recipe]
} -body {
    with_root $root {
        lassign [committed_keys] keys attributes
        set before [ixora::char::stale_groups typ_1p20V_25C $keys $attributes]
        edit_file [file join $root cells sg13g2_inv_1.tcl] {sense negative_unate} {sense non_unate}
        dict set keys sg13g2_buf_1 delay_nokit_A_X [dict get $keys sg13g2_buf_1 capacitance]
        list $before [ixora::char::stale_groups typ_1p20V_25C $keys $attributes]
    }
} -result {{} {{sg13g2_inv_1 delay_A_Y_combinational recipe} {sg13g2_buf_1 delay_nokit_A_X recipe}}}

# A flag moved to another pin changes no simulation, but the committed
# library must be written again.
test stale-1.4 {a moved clock-gate flag makes the cell's attributes stale and nothing else} -setup {
    set root [key_root stale_attributes]
} -body {
    with_root $root {
        lassign [committed_keys] keys attributes
        edit_file [file join $root cells sg13g2_lgcp_1.tcl] {clock CLK enable GATE} {clock GATE enable CLK}
        ixora::char::stale_groups typ_1p20V_25C $keys $attributes
    }
} -result {{sg13g2_lgcp_1 attributes attributes}}

test stale-1.5 {a cell with no attribute digest is stale} -setup {
    set root [key_root stale_no_attributes]
} -body {
    with_root $root {
        lassign [committed_keys] keys attributes
        dict unset attributes sg13g2_inv_1
        ixora::char::stale_groups typ_1p20V_25C $keys $attributes
    }
} -result {{sg13g2_inv_1 attributes attributes}}

# A recipe entry that no code reads yet, such as a longer write pulse,
# still reaches the key of every group of the cell.
test key-1.15 {a new recipe entry reruns every group of its cell} -setup {
    set root [key_root key_entry]
} -body {
    with_root $root {
        save_current sg13g2_inv_1
        set path [file join $root cells sg13g2_inv_1.tcl]
        ixora::char::write_atomic $path "[ixora::char::read_text $path]\nwrite_pulse 5.0\n"
        changed sg13g2_inv_1
    }
} -result {delay_A_Y_combinational recipe capacitance recipe}

# The compiled device models are loaded by the kit's .spiceinit, so a
# rebuilt model changes the key with the text files all the same.
test key-1.16 {a changed compiled device model reruns every group} -setup {
    set root [key_root key_osdi]
    set kit [linked_kit key_osdi_kit osdi]
    set saved_pdk $::env(PDK_ROOT)
} -body {
    with_root $root {
        set ::env(PDK_ROOT) [file dirname $kit]
        save_current sg13g2_inv_1
        append_copy [file join $kit libs.tech ngspice osdi psp103.osdi] "\n"
        changed sg13g2_inv_1
    }
} -cleanup {
    set ::env(PDK_ROOT) $saved_pdk
} -result {delay_A_Y_combinational osdi capacitance osdi}

test key-1.17 {a device model that the .spiceinit loads and the kit lacks is an error} -setup {
    set kit [file join [scratch_dir key_osdi_missing] ihp-sg13g2]
    file mkdir [file join $kit libs.tech ngspice]
    ixora::char::write_atomic [file join $kit libs.tech ngspice .spiceinit] \
        "osdi  '\$PDK_ROOT/\$PDK/libs.tech/ngspice/osdi/nokit.osdi'\n"
    set saved_pdk $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file dirname $kit]
} -body {
    ixora::char::osdi_files $::typ_corner
} -cleanup {
    set ::env(PDK_ROOT) $saved_pdk
} -returnCodes error -match glob -result {.spiceinit loads $PDK_ROOT/$PDK/libs.tech/ngspice/osdi/nokit.osdi, which is not at *nokit.osdi}

test report-1.7 {an attributes line without a digest is an error} -body {
    ixora::char::report_keys [report_file attributes [list \
        [list key sg13g2_dlhq_1 setup_D_GATE $report_keys] \
        [list attributes sg13g2_dlhq_1 nokit]]]
} -returnCodes error -match glob -result {*ixora.report:3: an attributes line holds the cell and a digest}

cleanupTests
