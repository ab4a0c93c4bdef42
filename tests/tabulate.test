# ----------------------------------------------------------------------
# tabulate.test    Tests of constraint naming, cell models and rewrite
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set scratch [scratch_dir tabulate]
set kit_header [ixora::char::read_header $::kit_typ_lib]
set sample_lib [file join $::project liberty ixora_sample_typ_1p20V_25C.lib]

proc storage_of {cell} {
    ixora::char::storage [ixora::char::recipe $cell]
}

proc slurp {path} {
    set channel [open $path]
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return $text
}

proc spill {path text} {
    set channel [open $path w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------
# Results of sg13g2_dlhq_1
# ----------------------------------------------------------------------

set slews {0.0186 0.6408}
set loads {0.001 0.0648}
set constraint_slews {0.0186 0.51636}

proc delay_edge {misses} {
    dict create index_1 $::slews index_2 $::loads \
        delay {{0.14 0.30} {0.22 0.41}} slew {{0.02 0.25} {0.09 0.27}} \
        states {} kept {} screen {} misses $misses step_check {}
}

proc constraint_edge {misses} {
    dict create index_1 $::constraint_slews index_2 $::constraint_slews \
        value {{0.099 0.101} {0.213 0.193}} misses $misses \
        points {{0.0186 0.0186 0.099 14 0.2 0.5} {0.0186 0.51636 0.101 6 0.2 0.5}} \
        checks {{0.267 0.267 0.15 1} {0.267 0.0186 0.16 0}} \
        screen {0.5 {{0.0186 0.0186} 0.099 {0.0186 0.51636} 0.101}
                held {{0.0186 0.0186} 0.0952 {0.0186 0.51636} 0.1013}} \
        screen_log {{0.0186 0.0186 0.099 13 0.2 0.5} {0.0186 0.51636 0.101 14 0.2 0.5}
                    {0.0186 0.0186 0.0952 12 0.2 held} {0.0186 0.51636 0.1013 13 0.2 held}} \
        histories {0.5}
}

proc run_info {kind} {
    set runs [expr {$kind eq "constraint" ? {reference 1 bracket 2 bisection 3 probe 1 check 1}
                                          : [list $kind 8]}]
    dict create kind $kind trials 8 seconds 1.0 analysis_seconds 0.9 runs $runs
}

# The setup rise table holds one miss at the axis cap. Every other
# group is complete.
proc write_results {folder {setup_misses default}} {
    if {$setup_misses eq "default"} {
        set setup_misses {{x 0.267 y 0.267 quantity value simulated 0.161 predicted 0.155 allowed 0.0025}}
    }
    file delete -force $folder
    ixora::char::save_dict [file join $folder delay_D_Q_combinational.result] [dict merge \
        [dict create arc {related D pin Q type combinational sense positive_unate} excluded {} \
            edges [dict create rise [delay_edge {}] fall [delay_edge {}]]] [run_info delay]]
    ixora::char::save_dict [file join $folder delay_GATE_Q_rising_edge.result] [dict merge \
        [dict create arc {related GATE pin Q type rising_edge sense non_unate} excluded {} \
            edges [dict create rise [delay_edge {}] fall [delay_edge {}]]] [run_info delay]]
    ixora::char::save_dict [file join $folder setup_D_GATE.result] [dict merge \
        [dict create constraint {pin D related GATE kind setup} \
            edges [dict create rise [constraint_edge $setup_misses] fall [constraint_edge {}]]] \
        [run_info constraint]]
    ixora::char::save_dict [file join $folder hold_D_GATE.result] [dict merge \
        [dict create constraint {pin D related GATE kind hold} \
            edges [dict create rise [constraint_edge {}] fall [constraint_edge {}]]] \
        [run_info constraint]]
    ixora::char::save_dict [file join $folder capacitance.result] [dict merge \
        [dict create pins [dict create \
            D    {rise {0.0028 0.0027} fall {0.0029 0.0027}} \
            GATE {rise {0.0032 0.0032} fall {0.0033 0.0031}}]] \
        [run_info capacitance]]
}

# one template name a table shape
proc templates_of {model} {
    set templates {}
    foreach entry [dict get $model timing] {
        set family [expr {[dict exists $entry type] ? "delay" : "constraint"}]
        dict for {table spec} [dict get $entry tables] {
            lassign $spec index_1 index_2
            dict set templates $family [llength $index_1]x[llength $index_2] ${family}_template
        }
    }
    return $templates
}

proc cell_text {model} {
    set cell [ixora::char::cell_node $model [templates_of $model]]
    ixora::liberty::to_string [ixora::liberty::group library {x} [list $cell]]
}

proc timing_names {model} {
    lmap entry [dict get $model timing] {
        if {[dict exists $entry kind]} {
            list [dict get $entry related] [dict get $entry kind]
        } else {
            list [dict get $entry related] [dict get $entry type]
        }
    }
}

# ----------------------------------------------------------------------
# Constraint timing types
# ----------------------------------------------------------------------

test tabulate-1.1 {high-enable latch closes on the fall} -body {
    set model [dict create cell sg13g2_dlhq_1 storage [storage_of sg13g2_dlhq_1]]
    list [ixora::char::constraint_type $model {related GATE kind setup}] \
        [ixora::char::constraint_type $model {related GATE kind hold}]
} -result {setup_falling hold_falling}

test tabulate-1.2 {low-enable latch closes on the rise} -body {
    set model [dict create cell sg13g2_dllrq_1 storage [storage_of sg13g2_dllrq_1]]
    list [ixora::char::constraint_type $model {related GATE_N kind setup}] \
        [ixora::char::constraint_type $model {related GATE_N kind hold}]
} -result {setup_rising hold_rising}

test tabulate-1.3 {flip-flop clocked on the rise and on the fall} -body {
    set rising [dict create cell ff_rise storage {ff {names {IQ IQN} next_state D clocked_on CLK}}]
    set falling [dict create cell ff_fall storage {ff {names {IQ IQN} next_state D clocked_on !CLK}}]
    list [ixora::char::constraint_type $rising {related CLK kind setup}] \
        [ixora::char::constraint_type $falling {related CLK kind setup}]
} -result {setup_rising setup_falling}

test tabulate-1.4 {kit flip-flop recipe} -body {
    set model [dict create cell sg13g2_dfrbp_2 storage [storage_of sg13g2_dfrbp_2]]
    ixora::char::constraint_type $model {related CLK kind hold}
} -result hold_rising

test tabulate-1.5 {a cell without storage} -body {
    set model [dict create cell sg13g2_nand2_1 storage [storage_of sg13g2_nand2_1]]
    ixora::char::constraint_type $model {related A kind setup}
} -returnCodes error -result {sg13g2_nand2_1 has a constraint but no latch or ff group}

test tabulate-1.6 {a related pin that is not the enable} -body {
    set model [dict create cell sg13g2_dlhq_1 storage [storage_of sg13g2_dlhq_1]]
    ixora::char::constraint_type $model {related D kind setup}
} -returnCodes error -result {pin D is not in the enable 'GATE'}

# ----------------------------------------------------------------------
# Cell model from results
# ----------------------------------------------------------------------

test tabulate-2.1 {a constraint group with a miss is left out and listed} -body {
    set folder [file join $scratch dlhq_miss]
    write_results $folder
    set model [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]
    set omitted [dict get $model omitted]
    list [timing_names $model] [llength $omitted] [dict get [lindex $omitted 0] group] \
        [lmap miss [dict get [lindex $omitted 0] misses] {list [dict get $miss edge] [dict get $miss x]}]
} -result {{{D combinational} {GATE rising_edge} {GATE hold}} 1 setup_D_GATE {{rise 0.267}}}

test tabulate-2.2 {a delay group with a miss on its fall table is left out} -body {
    set folder [file join $scratch dlhq_delay_miss]
    write_results $folder {}
    set path [file join $folder delay_GATE_Q_rising_edge.result]
    set result [ixora::char::load_dict $path]
    dict set result edges fall misses {{x 0.33 y 0.033 quantity delay simulated 0.3 predicted 0.28 allowed 0.0075}}
    ixora::char::save_dict $path $result
    set model [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]
    list [timing_names $model] [lmap entry [dict get $model omitted] {dict get $entry group}]
} -result {{{D combinational} {GATE setup} {GATE hold}} delay_GATE_Q_rising_edge}

# 4.9 ps and 5.1 ps against a refinement aim of 2.5 ps: the whole bound
# of 5 ps lies between them
test tabulate-2.6 {a miss within the whole bound is written and reported} -body {
    set folder [file join $scratch dlhq_near]
    write_results $folder {{x 0.267 y 0.267 quantity value simulated 0.1599 predicted 0.155 allowed 0.0025}}
    set model [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]
    list [llength [dict get $model timing]] [dict get $model omitted] \
        [lmap entry [dict get $model near] {dict get $entry group}]
} -result {4 {} setup_D_GATE}

test tabulate-2.7 {a miss just past the whole bound is left out} -body {
    set folder [file join $scratch dlhq_past]
    write_results $folder {{x 0.267 y 0.267 quantity value simulated 0.1601 predicted 0.155 allowed 0.0025}}
    set model [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]
    list [llength [dict get $model timing]] [lmap entry [dict get $model omitted] {dict get $entry group}]
} -result {3 setup_D_GATE}

test tabulate-2.8 {a missing group result is an error} -body {
    set folder [file join $scratch dlhq_one_missing]
    write_results $folder {}
    file delete [file join $folder setup_D_GATE.result]
    ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header
} -returnCodes error -match glob -result {sg13g2_dlhq_1: result setup_D_GATE is missing in *}

test tabulate-2.3 {complete results leave nothing out} -body {
    set folder [file join $scratch dlhq_complete]
    write_results $folder {}
    set model [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]
    list [llength [dict get $model timing]] [dict get $model omitted]
} -result {4 {}}

test tabulate-2.4 {the left-out group is not written} -body {
    set folder [file join $scratch dlhq_miss]
    write_results $folder
    set model [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]
    set templates {}
    foreach entry [dict get $model timing] {
        set family [expr {[dict exists $entry type] ? "delay" : "constraint"}]
        dict for {table spec} [dict get $entry tables] {
            lassign $spec index_1 index_2
            dict set templates $family [llength $index_1]x[llength $index_2] ${family}_template
        }
    }
    set cell [ixora::char::cell_node $model $templates]
    set text [ixora::liberty::to_string [ixora::liberty::group library {x} [list $cell]]]
    list [regexp -all {timing_type : setup_falling} $text] [regexp -all {timing_type : hold_falling} $text]
} -result {0 1}

test tabulate-2.10 {the kit footprint is written directly after area} -body {
    set folder [file join $scratch dlhq_footprint]
    write_results $folder {}
    set text [cell_text [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]]
    list [regexp -all {cell_footprint} $text] \
        [regexp {\n    area : 30.8448;\n    cell_footprint : "dlhq";\n} $text]
} -result {1 1}

test tabulate-2.11 {a cell the kit gives no footprint is an error} -body {
    set folder [file join $scratch dlhq_no_footprint]
    write_results $folder {}
    set header $::kit_header
    dict unset header footprints sg13g2_dlhq_1
    ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $header
} -returnCodes error -result {sg13g2_dlhq_1: the kit library sg13g2_stdcell_typ_1p20V_25C\
    gives it no cell_footprint}

test tabulate-2.12 {a model without footprint is not written} -body {
    set folder [file join $scratch dlhq_model_footprint]
    write_results $folder {}
    set model [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]
    dict set model footprint {}
    cell_text $model
} -returnCodes error -result {sg13g2_dlhq_1: no cell_footprint to write}

test tabulate-2.5 {a missing result file} -body {
    set folder [file join $scratch dlhq_missing]
    write_results $folder {}
    file delete [file join $folder hold_D_GATE.result]
    ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header
} -returnCodes error -match glob -result {sg13g2_dlhq_1: result hold_D_GATE is missing in *dlhq_missing}

test tabulate-2.13 {a garbled result file} -body {
    set folder [file join $scratch dlhq_garbled]
    write_results $folder {}
    set channel [open [file join $folder hold_D_GATE.result] w]
    puts $channel "constraint {pin D related GATE kind hold}\nedges \{rise \{index_1"
    close $channel
    ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header
} -returnCodes error -match glob -result {*hold_D_GATE.result: not a result file}

test tabulate-2.14 {a result value holding a line break reads back} -body {
    set path [file join $scratch broken_line.result]
    set data [dict create kind constraint note "first line\nsecond line"]
    ixora::char::save_dict $path $data
    expr {[ixora::char::load_dict $path] eq $data}
} -result 1

# ----------------------------------------------------------------------
# Rewrite of a written library
# ----------------------------------------------------------------------

proc generator_comment {path text} {
    if {![regexp {^/\*\n(.*?)\n\*/\n} $text -> block]} {
        error "$path does not begin with the generator comment"
    }
    join [lmap line [split $block \n] {regsub {^  } $line {}}] \n
}

test tabulate-3.1 {rewrite of the sample library is byte-identical} -body {
    set source {}
    foreach candidate [list [file join $::project liberty ixora_sample_typ_1p20V_25C.lib] \
                            [file join $::project build liberty ixora_sample_typ_1p20V_25C.lib]] {
        if {[file exists $candidate]} {
            set source $candidate
            break
        }
    }
    if {$source eq ""} {
        error "no sample library: neither liberty/ nor build/liberty/ holds\
            ixora_sample_typ_1p20V_25C.lib (make sample)"
    }
    set text [slurp $source]
    set copy [file join $scratch rewritten.lib]
    ixora::char::rewrite_library $source $copy [generator_comment $source $text] typ_1p20V_25C
    expr {[slurp $copy] eq $text}
} -result 1

test tabulate-3.2 {rewrite of the sample library without footprints gives it back} -body {
    set text [slurp $sample_lib]
    set stripped [file join $scratch ixora_sample_typ_1p20V_25C.lib]
    spill $stripped [regsub -all -line {^ *cell_footprint : [^\n]*\n} $text {}]
    set copy [file join $scratch with_footprints.lib]
    ixora::char::rewrite_library $stripped $copy [generator_comment $sample_lib $text] typ_1p20V_25C
    list [regexp -all {cell_footprint} [slurp $stripped]] [expr {[slurp $copy] eq $text}]
} -result {0 1}

test tabulate-3.3 {a footprint other than the kit's fails the rewrite} -body {
    set text [slurp $sample_lib]
    set changed [file join $scratch other_footprint.lib]
    spill $changed [string map {{cell_footprint : "dlhq";} {cell_footprint : "dllrq";}} $text]
    ixora::char::rewrite_library $changed [file join $scratch never.lib] {} typ_1p20V_25C
} -returnCodes error -match glob -result {*other_footprint.lib: cell sg13g2_dlhq_1 has\
    cell_footprint "dllrq", the kit has "dlhq"}

test tabulate-3.4 {footprints read back from the written library} -body {
    lassign [ixora::char::read_models [file join $::project liberty ixora_typ_1p20V_25C.lib]] \
        arguments header_nodes models
    lmap model $models {list [dict get $model cell] [dict get $model footprint]}
} -result {{sg13g2_dlhq_1 dlhq} {sg13g2_dllrq_1 dllrq} {sg13g2_lgcp_1 lgcp} {sg13g2_dfrbp_2 dfrbp}\
    {sg13g2_sdfbbp_1 sdfbbp} {sg13g2_inv_1 inv} {sg13g2_buf_1 buf} {sg13g2_nand2_1 nand2}}

# ----------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------

# Results of sg13g2_lgcp_1 on the sample grid. Setup and hold hold
# different values, so a lookup tells them apart.
proc write_gate_results {folder} {
    file delete -force $folder
    ixora::char::save_dict [file join $folder delay_CLK_GCLK_combinational.result] [dict merge \
        [dict create arc {related CLK pin GCLK type combinational sense positive_unate} excluded {} \
            edges [dict create rise [delay_edge {}] fall [delay_edge {}]]] [run_info delay]]
    foreach {kind values} {
        setup {{0.061 0.072} {0.118 0.125}}
        hold  {{-0.021 -0.014} {0.013 0.027}}
    } {
        set edge [dict replace [constraint_edge {}] value $values]
        ixora::char::save_dict [file join $folder ${kind}_GATE_CLK.result] [dict merge \
            [dict create constraint [list pin GATE related CLK kind $kind] \
                edges [dict create rise $edge fall $edge]] \
            [run_info constraint]]
    }
    ixora::char::save_dict [file join $folder capacitance.result] [dict merge \
        [dict create pins [dict create \
            CLK  {rise {0.0055 0.0062} fall {0.0054 0.0061}} \
            GATE {rise {0.0024 0.0031} fall {0.0023 0.0030}}]] \
        [run_info capacitance]]
}

proc gate_model {name} {
    set folder [file join $::scratch $name]
    write_gate_results $folder
    ixora::char::cell_model sg13g2_lgcp_1 $folder $::typ_corner $::kit_header
}

# A library of sg13g2_dlhq_1 and sg13g2_lgcp_1 under the name that
# bin/ixora rewrite takes the corner from.
proc gate_library {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    write_results [file join $folder dlhq] {}
    set latch [ixora::char::cell_model sg13g2_dlhq_1 [file join $folder dlhq] $::typ_corner $::kit_header]
    write_gate_results [file join $folder lgcp]
    set gate [ixora::char::cell_model sg13g2_lgcp_1 [file join $folder lgcp] $::typ_corner $::kit_header]
    set path [file join $folder ixora_typ_1p20V_25C.lib]
    ixora::char::write_library $path ixora_typ_1p20V_25C $::kit_header [list $latch $gate] \
        "Clock gate test library\nfrom made-up results"
    return $path
}

# text of a cell from its first line up to a marker
proc cell_head {text marker} {
    set from [string first "  cell (" $text]
    return [string range $text $from [string first $marker $text $from]-1]
}

test tabulate-4.1 {the clock gate model carries the statetable and the gate of the recipe} -body {
    set model [gate_model lgcp_model]
    list [dict get $model statetable] [dict get $model clock_gate] [dict get $model storage]
} -result {{inputs {CLK GATE} internal int_GATE table {L L : - : L, L H : - : H, H - : - : N}}\
    {kind latch_posedge clock CLK enable GATE output GCLK} {latch {names int_GATE data_in GATE\
    enable !CLK}}}

test tabulate-4.2 {the clock gate is written with statetable, internal pin and state_function} -body {
    cell_head [cell_text [gate_model lgcp_text]] "      timing ()"
} -result [join {
    "  cell (sg13g2_lgcp_1) \{"
    "    area : 27.216;"
    "    cell_footprint : \"lgcp\";"
    "    clock_gating_integrated_cell : \"latch_posedge\";"
    "    pg_pin (VDD) \{"
    "      pg_type : primary_power;"
    "      voltage_name : \"VDD\";"
    "    \}"
    "    pg_pin (VSS) \{"
    "      pg_type : primary_ground;"
    "      voltage_name : \"VSS\";"
    "    \}"
    "    statetable (\"CLK GATE\", \"int_GATE\") \{"
    "      table : \"L L : - : L ,\\"
    "               L H : - : H ,\\"
    "               H - : - : N \";"
    "    \}"
    "    pin (int_GATE) \{"
    "      direction : \"internal\";"
    "      internal_node : \"int_GATE\";"
    "    \}"
    "    pin (GCLK) \{"
    "      direction : output;"
    "      clock_gate_out_pin : true;"
    "      related_power_pin : \"VDD\";"
    "      related_ground_pin : \"VSS\";"
    "      state_function : \"CLK * int_GATE\";"
    "      max_capacitance : 0.0648;"
    ""
} \n]

test tabulate-4.3 {clock and enable flags, no latch group, no function, no dont_use} -body {
    set text [cell_text [gate_model lgcp_flags]]
    list [regexp {pin \(CLK\) \{\n *direction : input;\n *clock : true;\n *clock_gate_clock_pin : true;\n *related_power_pin : "VDD";\n} $text] \
        [regexp {pin \(GATE\) \{\n *direction : input;\n *clock_gate_enable_pin : true;\n *related_power_pin : "VDD";\n} $text] \
        [regexp -all {clock_gate_\w+_pin : true;} $text] [regexp -all {latch \(} $text] \
        [regexp -all {dont_use} $text] [regexp -all {\s function :} $text] \
        [regexp -all {capacitance_range} $text]
} -result {1 1 3 0 0 0 4}

test tabulate-4.4 {GATE is timed on the rise of CLK} -body {
    set text [cell_text [gate_model lgcp_types]]
    regexp -all -inline {timing_type : \w+} $text
} -result {{timing_type : combinational} {timing_type : setup_rising} {timing_type : hold_rising}}

test tabulate-4.5 {a latch keeps its latch group and takes no gate flags} -body {
    set folder [file join $scratch dlhq_gate_flags]
    write_results $folder {}
    set text [cell_text [ixora::char::cell_model sg13g2_dlhq_1 $folder $::typ_corner $::kit_header]]
    list [regexp -all {latch \(IQ, IQN\)} $text] [regexp -all {statetable|clock_gat|internal} $text] \
        [regexp -all {\s function : "IQ";} $text]
} -result {1 0 1}

test tabulate-4.6 {a garbled statetable row is not written} -body {
    set model [gate_model lgcp_garbled]
    dict set model statetable table {L L : - : L, L H : H, H - : - : N}
    cell_text $model
} -returnCodes error -result {sg13g2_lgcp_1: statetable row 'L H : H' has not three fields}

test tabulate-4.7 {a clock gate that names a missing enable pin is not written} -body {
    set model [gate_model lgcp_no_enable]
    dict set model clock_gate enable EN
    cell_text $model
} -returnCodes error -result {sg13g2_lgcp_1: clock_gate enable EN is no input pin of the cell}

test tabulate-4.8 {the clock gate reads back as it was modelled} -body {
    set path [gate_library lgcp_read]
    lassign [ixora::char::read_models $path] arguments header_nodes models
    set model [lindex $models 1]
    set written [gate_model lgcp_reference]
    list [dict get $model cell] [dict get $model storage] [dict get $model clock_gate] \
        [dict keys [dict get $model pins]] [dict get $model function] \
        [expr {[ixora::char::statetable_rows [dict get $model statetable]]
            eq [ixora::char::statetable_rows [dict get $written statetable]]}] \
        [expr {[dict get $model clock_gate] eq [dict get $written clock_gate]}]
} -result {sg13g2_lgcp_1 {latch {names int_GATE data_in GATE enable !CLK}}\
    {kind latch_posedge clock CLK enable GATE output GCLK} {GCLK CLK GATE}\
    {GCLK {CLK * int_GATE}} 1 1}

test tabulate-4.9 {rewrite of a library with the clock gate is byte-identical} -body {
    set path [gate_library lgcp_rewrite]
    set text [slurp $path]
    set copy [file join $scratch lgcp_rewrite copy.lib]
    ixora::char::rewrite_library $path $copy [generator_comment $path $text] typ_1p20V_25C
    expr {[slurp $copy] eq $text}
} -result 1

# bin/ixora rewrite puts its own comment first, so the first rewrite is
# compared after it and the second whole.
test tabulate-4.10 {bin/ixora rewrite gives the clock gate back} -body {
    set path [gate_library lgcp_command]
    set folder [file join $scratch lgcp_command again]
    file mkdir $folder
    set first [file join $folder ixora_typ_1p20V_25C.lib]
    set second [file join $folder second.lib]
    set command [file join $::project bin ixora]
    exec tclsh $command rewrite $path -out $first
    exec tclsh $command rewrite $first -out $second
    regsub {^/\*.*?\*/\n} [slurp $path] {} body
    regsub {^/\*.*?\*/\n} [slurp $first] {} first_body
    list [expr {$first_body eq $body}] [expr {[slurp $second] eq [slurp $first]}] \
        [regexp -all {statetable|clock_gat\w+|state_function|internal_node} $first_body]
} -result {1 1 7}

test tabulate-4.11 {a garbled statetable row fails the read with the file named} -body {
    set path [gate_library lgcp_read_garbled]
    spill $path [string map {{L H : - : H ,} {L : - : H ,}} [slurp $path]]
    ixora::char::read_models $path
} -returnCodes error -result [list [file join $scratch lgcp_read_garbled ixora_typ_1p20V_25C.lib]:\
    cell sg13g2_lgcp_1: statetable row 'L : - : H' does not give every input]

test tabulate-4.12 {a gate flag without clock_gating_integrated_cell fails the read} -body {
    set path [gate_library lgcp_read_flag]
    spill $path [string map {{    clock_gating_integrated_cell : "latch_posedge";} {}} [slurp $path]]
    ixora::char::read_models $path
} -returnCodes error -match glob -result {*ixora_typ_1p20V_25C.lib: cell sg13g2_lgcp_1: pin GCLK has\
    clock_gate_out_pin but the cell no clock_gating_integrated_cell}

test tabulate-4.13 {an internal pin that is no statetable node fails the read} -body {
    set path [gate_library lgcp_read_internal]
    spill $path [string map {{pin (int_GATE)} {pin (int_OTHER)} {internal_node : "int_GATE"} {internal_node : "int_OTHER"}} [slurp $path]]
    ixora::char::read_models $path
} -returnCodes error -match glob -result {*ixora_typ_1p20V_25C.lib: cell sg13g2_lgcp_1: internal pin\
    int_OTHER is no node of a statetable}

test tabulate-4.16 {a gate flag on two pins fails the read} -body {
    set path [gate_library lgcp_read_two_clocks]
    spill $path [string map {{clock_gate_enable_pin : true;} {clock_gate_clock_pin : true;}} [slurp $path]]
    ixora::char::read_models $path
} -returnCodes error -match glob -result {*ixora_typ_1p20V_25C.lib: cell sg13g2_lgcp_1: pins CLK\
    and GATE both have clock_gate_clock_pin}

test tabulate-4.14 {the written clock gate passes both checks} -body {
    set library [ixora::liberty::read_file [gate_library lgcp_checks]]
    list [ixora::liberty::conventions $library [dict get $::kit_header footprints]] \
        [ixora::liberty::complete_groups $library]
} -result {{} {}}

test tabulate-4.15 {the check finds a clock gate timed on the fall} -body {
    set path [gate_library lgcp_checks_fall]
    spill $path [string map {setup_rising setup_falling} [slurp $path]]
    ixora::liberty::conventions [ixora::liberty::read_file $path]
} -result {{cell sg13g2_lgcp_1, pin GATE, related_pin CLK, timing_type setup_falling:\
    expected setup_rising (statetable enable "!CLK" closes on the rise)}}

# ----------------------------------------------------------------------
# Clock gate in OpenSTA and Yosys
# ----------------------------------------------------------------------

test tabulate-5.1 {OpenSTA reads the clock gate with no warning} -body {
    set path [gate_library lgcp_sta]
    set folder [file join $scratch lgcp_sta run]
    file mkdir $folder
    set script [file join $folder read.tcl]
    ixora::char::write_atomic $script [join [list \
        [list read_liberty $path] \
        {set cell [get_lib_cells */sg13g2_lgcp_1]} \
        {puts "dont_use [get_property $cell dont_use]"} \
        {foreach pin [get_lib_pins */sg13g2_lgcp_1/*] {puts "pin [get_name $pin] [get_property $pin direction]"}}] \n]
    set text [ixora::sta::run_script $script $folder [file join $folder read.log] "library $path"]
    regexp -all -inline -line {^(?:dont_use|pin) .*$} $text
} -result {{dont_use 0} {pin int_GATE internal} {pin GCLK output} {pin CLK input} {pin GATE input}}

test tabulate-5.2 {OpenSTA times GATE at the rise of CLK as a clock gating check} -body {
    set path [gate_library lgcp_sta_check]
    set folder [file join $scratch lgcp_sta_check]
    set setup [ixora::sta::constraint $path sg13g2_lgcp_1 GATE CLK setup rise 0.0186 0.0186 \
        [file join $folder setup]]
    set hold [ixora::sta::constraint $path sg13g2_lgcp_1 GATE CLK hold rise 0.51636 0.51636 \
        [file join $folder hold]]
    list [format %.4f $setup] [format %.4f $hold] [regexp {rising clock gating-check end-point} \
        [slurp [file join $folder setup lookup.log]]]
} -result {0.0610 0.0270 1}

test tabulate-5.3 {Yosys reads the clock gate with no warning} -body {
    set path [gate_library lgcp_yosys]
    set folder [file join $scratch lgcp_yosys run]
    file mkdir $folder
    set log [file join $folder yosys.log]
    set run [ixora::char::run_program yosys [list -q -l $log -p "read_liberty -lib $path"] \
        $folder [file join $folder console.log] {TMPDIR /tmp}]
    set text "[slurp $log]\n[dict get $run text]"
    list [dict get $run reason] [ixora::sta::yosys_complaints $text] \
        [regexp -inline {Imported \d+ cell types} $text]
} -result {{} {} {{Imported 2 cell types}}}

# ----------------------------------------------------------------------
# Characterisation report
# ----------------------------------------------------------------------

test report-1.1 {a cell's loads, runs, times and runs a value} -body {
    set folder [file join $scratch report]
    write_results $folder {}
    set groups [ixora::char::groups [ixora::char::recipe sg13g2_dlhq_1]]
    set lines [ixora::char::Cell_report sg13g2_dlhq_1 $folder $groups 1]
    list [lindex $lines 0] \
        [lsearch -inline -glob $lines {sg13g2_dlhq_1    setup_D_GATE*}] \
        [lsearch -inline -glob $lines {*runs by kind*}] \
        [lsearch -inline -glob $lines {    rise 2x2*}]
} -result {{sg13g2_dlhq_1    model loads 1, workers 1, runs 40, wall 5.0 s, analysis 4.5 s, wall times workers over analysis 1.111} {sg13g2_dlhq_1    setup_D_GATE                 runs     8  wall     1.0 s  analysis     0.9 s  8 values, 1.0 runs a value  searches 4  check points 4} {    runs by kind: reference 1, bracket 2, bisection 3, probe 1, check 1} {    rise 2x2: 2 searches, 10.0 runs each; 2 check points, 1 within the aim by two trials}}

# A run with workers is timed from its start to the last group that
# ended, wherever that group stands in the list.
foreach {name ends} {
    1.6 {10000 20000 30000 40000 50000}
    1.7 {50000 40000 30000 20000 10000}
} {
    test report-$name "a run with workers is timed to its last group, ends $ends" -body {
        set folder [file join $scratch report_workers]
        write_results $folder {}
        set groups [ixora::char::groups [ixora::char::recipe sg13g2_dlhq_1]]
        foreach group $groups end $ends {
            set path [file join $folder [lindex $group 0].result]
            set result [ixora::char::load_dict $path]
            dict set result run_started 2000
            dict set result ended $end
            dict set result workers 4
            ixora::char::save_dict $path $result
        }
        lindex [ixora::char::Cell_report sg13g2_dlhq_1 $folder $groups 1] 0
    } -result {sg13g2_dlhq_1    model loads 1, workers 4, runs 40, wall 48.0 s, analysis 4.5 s, wall times workers over analysis 42.667}
}

# 0.0952 lies 3.8 ps below 0.099, the largest spread of the two points
test report-1.3 {screened values, the histories of the grid and the screen cost} -body {
    set folder [file join $scratch report_history]
    write_results $folder {}
    set lines [ixora::char::Cell_report sg13g2_dlhq_1 $folder \
        [ixora::char::groups [ixora::char::recipe sg13g2_dlhq_1]] 1]
    set at [lsearch -glob $lines {    rise history*}]
    lrange $lines $at $at+2
} -result {{    rise history: 4 screen searches, 52 runs; full grid with 0.5; spread over the histories up to 3.80 ps} {      0.0186  0.0186   0.5    99.00  held    95.20 ps} {      0.0186  0.51636  0.5   101.00  held   101.30 ps}}

test report-1.2 {a group without its result stops the report} -body {
    set folder [file join $scratch report_missing]
    write_results $folder {}
    file delete [file join $folder hold_D_GATE.result]
    ixora::char::Cell_report sg13g2_dlhq_1 $folder [ixora::char::groups [ixora::char::recipe sg13g2_dlhq_1]] 1
} -returnCodes error -match glob -result {result hold_D_GATE is missing in *}

# ---- scan flip-flop ----------------------------------------------------

# Constraint groups of one edge each join into one timing group, in
# either order of the groups; an edge given twice is an error.
test scan-2.1 {constraint groups of one edge join into one timing group} -body {
    set rise {pin SCE related CLK kind setup tables {rise_constraint {{0.1 0.2} {0.1 0.2} {{1 2} {3 4}}}}}
    set fall {pin SCE related CLK kind setup tables {fall_constraint {{0.1 0.2} {0.1 0.2} {{5 6} {7 8}}}}}
    set hold {pin SCE related CLK kind hold tables {rise_constraint {{0.1 0.2} {0.1 0.2} {{0 0} {0 0}}}}}
    set delay {pin Q related CLK type rising_edge sense non_unate tables {}}
    set result {}
    foreach order [list [list $rise $delay $fall $hold] [list $fall $hold $rise $delay]] {
        set joined [ixora::char::Join_constraints $order]
        lappend result [llength $joined] [lmap entry $joined {
            if {[dict exists $entry type]} continue
            list [dict get $entry kind] [lsort [dict keys [dict get $entry tables]]]
        }]
    }
    lappend result [catch {ixora::char::Join_constraints [list $rise $rise]} message] $message
} -result {3 {{setup {fall_constraint rise_constraint}} {hold rise_constraint}} 3 {{setup {fall_constraint rise_constraint}} {hold rise_constraint}} 1 {setup of SCE on CLK: rise_constraint is written by two table groups}}

# A delay arc under a `when` condition is written with it and its
# sdf_cond, and reads back with both.
test scan-2.2 {when and sdf_cond are written and read back} -body {
    set table {{0.0186 0.5} {0.001 0.01} {{0.1 0.2} {0.3 0.4}}}
    set model [dict create cell sg13g2_sdfbbp_1 area 63.504 footprint sdfbbp \
        storage {ff {names {IQ IQN} next_state {(SCE*SCD)+(!SCE*D)} clocked_on CLK}} \
        function {Q IQ} clock_pins {CLK} statetable {} clock_gate {} omitted {} near {} \
        timing [list [dict create pin Q related CLK type rising_edge sense non_unate \
            when SCE sdf_cond {SCE == 1'b1} tables [dict create cell_rise $table rise_transition $table]] \
            [dict create pin Q related CLK type rising_edge sense non_unate \
            tables [dict create cell_rise $table rise_transition $table]]] \
        pins [dict create Q {direction output} CLK {direction input capacitance {rise {0.002 0.003} fall {0.002 0.003}}}]]
    set text [cell_text $model]
    set lines [lsearch -all -inline -regexp [split $text \n] {when|sdf_cond}]
    set path [file join [scratch_dir scan_when] x.lib]
    ixora::char::write_library $path ixora_typ_1p20V_25C $::kit_header [list $model] "when test\nmade-up values"
    lassign [ixora::char::read_models $path] name nodes models
    set back [lmap entry [dict get [lindex $models 0] timing] {
        list [expr {[dict exists $entry when] ? [dict get $entry when] : "-"}] \
            [expr {[dict exists $entry sdf_cond] ? [dict get $entry sdf_cond] : "-"}]
    }]
    list [lmap line $lines {string trim $line}] $back
} -result {{{when : "SCE";} {sdf_cond : "SCE == 1'b1";}} {{SCE {SCE == 1'b1}} {- -}}}

# The largest difference of the secant search from the full bisection,
# by size and in both orders, and a garbled or empty comparison.
test scan-2.3 {search comparison lines} -body {
    set a {0.0913 0.347 0.1403 11 0.1400 13}
    set b {1.87 2.11 0.2500 10 0.2505 14}
    set result {}
    foreach entries [list [list $a $b] [list $b $a]] {
        lappend result [lindex [ixora::char::search_comparison_lines x g rise $entries] 0]
    }
    lappend result [catch {ixora::char::search_comparison_lines x g rise {}} message] $message \
        [catch {ixora::char::search_comparison_lines x g rise {{0.1 0.2 abc 3 0.1 4}}} message] $message \
        [catch {ixora::char::search_comparison_lines x g rise {{0.1 0.2 0.1}}} message] $message
} -result {{    rise secant step against the full bisection at 2 fixed points: largest difference -0.50 ps, 21 runs against 27} {    rise secant step against the full bisection at 2 fixed points: largest difference -0.50 ps, 21 runs against 27} 1 {x g: the search comparison holds no point} 1 {x g: search comparison value 'abc' is not a number} 1 {x g: search comparison entry '0.1 0.2 0.1' is not x, y and two values with their runs}}

test scan-2.4 {the report gives the core-minutes of the constraint tables} -body {
    set folder [file join $scratch report_minutes]
    write_results $folder {}
    set lines [ixora::char::Cell_report sg13g2_dlhq_1 $folder [ixora::char::groups [ixora::char::recipe sg13g2_dlhq_1]] 1]
    regsub -all {[0-9.]+ (core|a table)} [lindex $lines 1] {N \1}
} -result {sg13g2_dlhq_1    constraint tables 4 in 2 groups: N core-minutes of analysis, N a table}

# A constraint group of one edge that misses the whole bound takes the
# group of the other edge out with it, whichever edge missed.
test scan-2.5 {the other edge of a left-out constraint group is left out too} -body {
    set groups [lmap edge {rise fall} {
        list setup_SCE_CLK_$edge constraint [dict create pin SCE related CLK kind setup edges $edge]
    }]
    set result {}
    foreach {missed kept} {rise fall fall rise} {
        set model [dict create timing [list [dict create pin Q related CLK type rising_edge tables {}] \
            [dict create pin SCE related CLK kind setup tables [dict create ${kept}_constraint {}]]] \
            omitted [list [dict create group setup_SCE_CLK_$missed misses {x} \
                entry [dict create pin SCE related CLK kind setup tables {}]]]]
        set model [ixora::char::Omit_partners $model $groups]
        lappend result [llength [dict get $model timing]] \
            [lmap entry [dict get $model omitted] {dict get $entry group}]
    }
    set result
} -result {1 {setup_SCE_CLK_rise setup_SCE_CLK_fall} 1 {setup_SCE_CLK_fall setup_SCE_CLK_rise}}

# ----------------------------------------------------------------------
# Cells carried from a library written before
# ----------------------------------------------------------------------

set committed [file join $::project liberty ixora_typ_1p20V_25C.lib]
set typ_header [ixora::char::corner_header $::typ_corner]

test carry-1.1 {every cell is carried with its loads, report lines and keys} -body {
    set carried [ixora::char::carried_cells $committed $::typ_corner $typ_header ixora_typ_1p20V_25C]
    list [lsort [dict keys $carried]] [dict get $carried sg13g2_sdfbbp_1 loads] \
        [string match "sg13g2_lgcp_1 *model loads*" [lindex [dict get $carried sg13g2_lgcp_1 lines] 0]] \
        [lsort -unique [lmap line [dict get $carried sg13g2_lgcp_1 keys] {lindex $line 1}]]
} -result {{sg13g2_buf_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_inv_1 sg13g2_lgcp_1 sg13g2_nand2_1 sg13g2_sdfbbp_1} 18 1 sg13g2_lgcp_1}

test carry-1.2 {a library of another name is refused} -body {
    ixora::char::carried_cells $committed $::typ_corner $typ_header ixora_sample_typ_1p20V_25C
} -returnCodes error -match glob -result {*is the library ixora_typ_1p20V_25C, not ixora_sample_typ_1p20V_25C}

test carry-1.3 {a library of another supply is refused} -setup {
    set folder [scratch_dir carry_supply]
    set path [file join $folder ixora_typ_1p20V_25C.lib]
    ixora::char::write_atomic $path [string map {"nom_voltage : 1.2;" "nom_voltage : 1.08;"} \
        [ixora::char::read_text $committed]]
    file copy [file rootname $committed].report [file rootname $path].report
} -body {
    ixora::char::carried_cells $path $::typ_corner $typ_header ixora_typ_1p20V_25C
} -returnCodes error -match glob -result {*has nom_voltage '1.08', the corner typ_1p20V_25C has 1.20}

test carry-1.4 {a report without its keys is refused} -setup {
    set folder [scratch_dir carry_keys]
    set path [file join $folder ixora_typ_1p20V_25C.lib]
    file copy $committed $path
    set lines [split [ixora::char::read_text [file rootname $committed].report] \n]
    set at [lsearch -glob $lines "Keys of the saved table groups*"]
    ixora::char::write_atomic [file rootname $path].report [join [lrange $lines 0 [expr {$at - 1}]] \n]
} -body {
    ixora::char::carried_cells $path $::typ_corner $typ_header ixora_typ_1p20V_25C
} -returnCodes error -match glob -result {*ixora_typ_1p20V_25C.report has no section of keys}

cleanupTests
