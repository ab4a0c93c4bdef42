# ----------------------------------------------------------------------
# corners.test    Corner facts reach every deck from one file
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set scratch [scratch_dir corners]

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of the corner file with the slow corner added, in force while
# SCRIPT runs.
set slow_entry {
slow_1p08V_125C {
    kit          ihp-sg13g2
    models       cornerMOSlv.lib
    section      mos_ss
    temperature  125
    vdd          1.08
    liberty      sg13g2_stdcell_slow_1p08V_125C.lib
    cells        {sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2 sg13g2_inv_1 sg13g2_buf_1 sg13g2_nand2_1}
    sample       {sg13g2_dlhq_1}
}
}

proc with_corners {text script} {
    set saved $::ixora::char::corners_file
    set ::ixora::char::corners_file [spit [file join $::scratch corners.tcl] $text]
    set status [catch {uplevel 1 $script} result options]
    set ::ixora::char::corners_file $saved
    return -options $options $result
}

proc lines_matching {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

set project_corners [slurp [file join $::project cells corners.tcl]]

# ----------------------------------------------------------------------
# Characterisation deck
# ----------------------------------------------------------------------

test corners-1.1 {the slow entry reaches the characterisation deck} -body {
    with_corners "$project_corners$slow_entry" {
        set entry [ixora::char::corner slow_1p08V_125C]
        set header [ixora::char::corner_header $entry]
        set deck [ixora::char::cell_deck [ixora::char::recipe sg13g2_inv_1] $entry]
        list [lines_matching $deck {^\.lib}] [lines_matching $deck {^\.temp}] \
            [lines_matching $deck {^vvdd}] [dict get $header vdd]
    }
} -result {{{.lib cornerMOSlv.lib mos_ss}} {{.temp 125}} {{vvdd vdd 0 1.08}} 1.08}

# The kit here is a folder of its own, so only the corner entry can name it.
test corners-1.2 {the run folder names the corner's kit to ngspice} -setup {
    set saved_root $::env(PDK_ROOT)
    set saved_kit [array get ::env PDK]
    set ::env(PDK_ROOT) [scratch_dir corners_kit]
    set ngspice [file join $::env(PDK_ROOT) nokit libs.tech ngspice]
    file mkdir $ngspice
    spit [file join $ngspice .spiceinit] "set ngbehavior=hsa\n"
} -body {
    ixora::spice::prepare_folder [file join $::scratch folder] [dict replace $::typ_corner kit nokit]
    list $::env(PDK) [slurp [file join $::scratch folder .spiceinit]]
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
    unset -nocomplain ::env(PDK)
    array set ::env $saved_kit
} -result {nokit {set ngbehavior=hsa

set num_threads=1
}}

test corners-1.3 {the model file of the entry reaches the deck} -body {
    set entry [dict replace $::typ_corner models nokit_models.lib]
    set deck [ixora::char::cell_deck [ixora::char::recipe sg13g2_inv_1] $entry]
    lines_matching $deck {^\.lib}
} -result {{.lib nokit_models.lib mos_tt}}

# ----------------------------------------------------------------------
# Path proof decks
# ----------------------------------------------------------------------

test corners-2.1 {the slow entry reaches the model file of the path decks} -body {
    with_corners "$project_corners$slow_entry" {
        set entry [ixora::char::corner slow_1p08V_125C]
        set kit [ixora::sta::kit_files $entry [file join $::scratch paths]]
        set text [slurp [dict get $kit model_file]]
        list [regexp -line {^\.lib \S+/cornerMOSlv\.lib mos_ss$} $text] \
            [lines_matching $text {^\.temp}]
    }
} -result {1 {{.temp 125}}}

test corners-2.2 {the path proof takes the supply of the corner entry} -body {
    with_corners "$project_corners$slow_entry" {
        set entry [ixora::char::corner slow_1p08V_125C]
        set library [file join $::project liberty ixora_typ_1p20V_25C.lib]
        set text [slurp $library]
        set text [string map {{nom_voltage : 1.2;} {nom_voltage : 1.08;}
                              {nom_temperature : 25;} {nom_temperature : 125;}} $text]
        set copy [spit [file join $::scratch slow.lib] $text]
        set cells [ixora::sta::library_cells $copy $entry]
        dict get $cells vdd
    }
} -result 1.08

test corners-2.3 {a library of another corner is refused} -body {
    with_corners "$project_corners$slow_entry" {
        ixora::sta::library_cells [file join $::project liberty ixora_typ_1p20V_25C.lib] \
            [ixora::char::corner slow_1p08V_125C]
    }
} -returnCodes error -result {library nom_voltage 1.2 is not the vdd 1.08 of corner slow_1p08V_125C}

# ----------------------------------------------------------------------
# Missing and garbled entries
# ----------------------------------------------------------------------

test corners-3.1 {a corner missing from the file stops the run with its name} -body {
    with_corners $project_corners {
        ixora::char::run_cell sg13g2_inv_1 slow_1p08V_125C sample
    }
} -returnCodes error -match glob -result {unknown corner slow_1p08V_125C: *corners.tcl has no entry for it}

test corners-3.2 {the path proof stops on a missing corner with its name} -body {
    set status [catch {exec tclsh [file join $::project bin ixora] paths fast_1p32V_m40C} message]
    list $status [string match {*unknown corner fast_1p32V_m40C*} $message]
} -result {1 1}

test corners-3.3 {an entry without its model file} -body {
    with_corners [string map {{    models       cornerMOSlv.lib} {}} "$project_corners$slow_entry"] {
        ixora::char::corner slow_1p08V_125C
    }
} -returnCodes error -match glob -result {corner slow_1p08V_125C in *corners.tcl has no models}

test corners-3.4 {a supply that is not a number} -body {
    with_corners [string map {{vdd          1.08} {vdd          1.x08}} "$project_corners$slow_entry"] {
        ixora::char::corner slow_1p08V_125C
    }
} -returnCodes error -match glob -result {corner slow_1p08V_125C in *: vdd 1.x08 is not a number}

# The entry names the kit library of one corner and the supply of
# another, so the header check must stop it.
test corners-3.5 {an entry whose supply is not its kit library's} -body {
    with_corners [string map {{vdd          1.08} {vdd          1.20}} "$project_corners$slow_entry"] {
        ixora::char::corner_header [ixora::char::corner slow_1p08V_125C]
    }
} -returnCodes error -result {corner slow_1p08V_125C: vdd is 1.20 in the corner entry and 1.08 in sg13g2_stdcell_slow_1p08V_125C.lib}

test corners-3.6 {a supply just off the kit's} -body {
    with_corners [string map {{vdd          1.08} {vdd          1.0800001}} "$project_corners$slow_entry"] {
        ixora::char::corner_header [ixora::char::corner slow_1p08V_125C]
    }
} -returnCodes error -match glob -result {corner slow_1p08V_125C: vdd is 1.0800001 *}

cleanupTests
