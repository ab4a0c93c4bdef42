# ----------------------------------------------------------------------
# tabulate.tcl    Cell models from results, and Liberty from models
# ----------------------------------------------------------------------

namespace eval ixora::char {
    # whole sign-off bound over the refinement aim
    variable bound_to_aim 2.0
}

# ----------------------------------------------------------------------
# Results to cell model
# ----------------------------------------------------------------------

proc ixora::char::group_result {folder name} {
    set path [file join $folder $name.result]
    if {![file exists $path]} {
        error "result $name is missing in $folder"
    }
    return [load_dict $path]
}

# Refinement aims at half of the sign-off bound. A timing group whose
# table still misses the whole bound at the axis cap is left out whole
# and listed, because OpenSTA either warns about a lone table or stops
# checking the other data edge. One that misses only the refinement aim
# is written, and its misses are reported.
proc ixora::char::beyond_bound {miss} {
    variable bound_to_aim
    set error [expr {abs([dict get $miss simulated] - [dict get $miss predicted])}]
    return [expr {$error > $bound_to_aim * [dict get $miss allowed]}]
}

proc ixora::char::cell_model {cell folder corner header {groups {}}} {
    set recipe [recipe $cell]
    if {![llength $groups]} {
        set groups [groups $recipe]
    }
    set model [dict create cell $cell \
        area [lef_area [kit_file $corner lef] $cell] footprint [kit_footprint $header $cell] \
        storage [storage $recipe] function [dict get $recipe function] \
        clock_pins [expr {[dict exists $recipe clock_pins] ? [dict get $recipe clock_pins] : {}}] \
        timing {} omitted {} near {}]
    foreach key {statetable clock_gate} {
        dict set model $key [expr {[dict exists $recipe $key] ? [dict get $recipe $key] : {}}]
    }
    set pins {}
    dict for {pin direction} [dict get $recipe pins] {
        dict set pins $pin [dict create direction $direction]
    }
    foreach group $groups {
        lassign $group name kind spec
        if {[catch {group_result $folder $name} result]} {
            error "$cell: $result"
        }
        switch -- $kind {
            capacitance {
                dict for {pin values} [dict get $result pins] {
                    dict set pins $pin capacitance $values
                }
                continue
            }
            delay {
                set entry [dict create pin [dict get $spec pin] related [dict get $spec related] \
                    type [dict get $spec type] sense [dict get $spec sense] tables {}]
                foreach key {when sdf_cond} {
                    if {[dict exists $spec $key]} {
                        dict set entry $key [dict get $spec $key]
                    }
                }
                dict for {edge tables} [dict get $result edges] {
                    set index [list [dict get $tables index_1] [dict get $tables index_2]]
                    dict set entry tables cell_$edge [list {*}$index [dict get $tables delay]]
                    dict set entry tables ${edge}_transition [list {*}$index [dict get $tables slew]]
                }
            }
            constraint {
                set entry [dict create pin [dict get $spec pin] related [dict get $spec related] \
                    kind [dict get $spec kind] tables {}]
                dict for {edge tables} [dict get $result edges] {
                    dict set entry tables ${edge}_constraint [list [dict get $tables index_1] \
                        [dict get $tables index_2] [dict get $tables value]]
                }
            }
        }
        set misses {}
        set beyond 0
        dict for {edge tables} [dict get $result edges] {
            foreach miss [dict get $tables misses] {
                lappend misses [dict merge $miss [dict create edge $edge]]
                if {[beyond_bound $miss]} {
                    set beyond 1
                }
            }
        }
        if {$beyond} {
            dict lappend model omitted [dict create group $name misses $misses entry $entry]
            continue
        }
        if {[llength $misses]} {
            dict lappend model near [dict create group $name misses $misses]
        }
        dict lappend model timing $entry
    }
    dict set model timing [Join_constraints [dict get $model timing]]
    set model [Omit_partners $model $groups]
    dict set model pins $pins
    return $model
}

# A constraint timing group whose table of one edge is left out is left
# out whole, because OpenSTA stops checking the other data edge under a
# lone table. Its other groups are listed with the one that missed.
proc ixora::char::Omit_partners {model groups} {
    set kept {}
    foreach entry [dict get $model timing] {
        set left {}
        if {![dict exists $entry type]} {
            foreach omitted [dict get $model omitted] {
                set other [dict get $omitted entry]
                if {![dict exists $other type] && [dict get $other pin] eq [dict get $entry pin]
                        && [dict get $other related] eq [dict get $entry related]
                        && [dict get $other kind] eq [dict get $entry kind]} {
                    set left [dict get $omitted group]
                }
            }
        }
        if {$left eq ""} {
            lappend kept $entry
            continue
        }
        foreach group $groups {
            lassign $group name kind spec
            if {$kind ne "constraint" || $name eq $left} continue
            if {[dict get $spec pin] eq [dict get $entry pin] && [dict get $spec related] eq [dict get $entry related]
                    && [dict get $spec kind] eq [dict get $entry kind]} {
                dict lappend model omitted [dict create group $name misses {} with $left entry $entry]
            }
        }
    }
    dict set model timing $kept
    return $model
}

# Constraint entries of one pin, related pin and kind, written by table
# groups of one edge each, become one timing group. An edge given twice
# is an error.
proc ixora::char::Join_constraints {entries} {
    set joined {}
    foreach entry $entries {
        if {[dict exists $entry type]} {
            lappend joined $entry
            continue
        }
        set found -1
        set index 0
        foreach done $joined {
            if {![dict exists $done type] && [dict get $done pin] eq [dict get $entry pin]
                    && [dict get $done related] eq [dict get $entry related]
                    && [dict get $done kind] eq [dict get $entry kind]} {
                set found $index
            }
            incr index
        }
        if {$found < 0} {
            lappend joined $entry
            continue
        }
        set done [lindex $joined $found]
        dict for {table spec} [dict get $entry tables] {
            if {[dict exists $done tables $table]} {
                error "[dict get $entry kind] of [dict get $entry pin] on [dict get $entry related]:\
                    $table is written by two table groups"
            }
            dict set done tables $table $spec
        }
        lset joined $found $done
    }
    return $joined
}

# ----------------------------------------------------------------------
# Naming
# ----------------------------------------------------------------------

# A latch's setup and hold refer to its closing edge: the fall of a
# high enable, the rise of a low one. A flip-flop's refer to the edge
# on which it is clocked.
proc ixora::char::constraint_type {model entry} {
    lassign [dict get $model storage] kind storage
    switch -- $kind {
        latch {
            set edge [closing_edge $storage [dict get $entry related]]
        }
        ff {
            set edge [active_edge [dict get $storage clocked_on] [dict get $entry related]]
        }
        default {
            error "[dict get $model cell] has a constraint but no latch or ff group"
        }
    }
    return "[dict get $entry kind]_[expr {$edge eq "rise" ? "rising" : "falling"}]"
}

# ----------------------------------------------------------------------
# Cell model to Liberty
# ----------------------------------------------------------------------

proc ixora::char::Number {value} {
    return [ixora::liberty::format_number $value]
}

proc ixora::char::Table_node {name template index_1 index_2 rows} {
    set children [list \
        [ixora::liberty::complex index_1 [list [ixora::liberty::quote [join [lmap x $index_1 {Number $x}] ", "]]]] \
        [ixora::liberty::complex index_2 [list [ixora::liberty::quote [join [lmap x $index_2 {Number $x}] ", "]]]]]
    set lines {}
    foreach row $rows {
        lappend lines [ixora::liberty::quote [join [lmap x $row {Number $x}] ", "]]
    }
    lappend children [ixora::liberty::complex values $lines]
    return [ixora::liberty::group $name [list $template] $children]
}

# The writer keeps a quoted value as it stands, so the rows after the
# first are indented here to line up under it, at the depth of a cell's
# statetable.
proc ixora::char::Statetable_node {table} {
    foreach key {inputs internal table} {
        if {![dict exists $table $key]} {
            error "statetable has no $key"
        }
    }
    set rows {}
    foreach row [statetable_rows $table] {
        lappend rows [join [lmap field $row {join $field}] " : "]
    }
    set margin [string repeat " " [string length {      table : "}]]
    set text "\"[join $rows " ,\\\n$margin"] \""
    return [ixora::liberty::group statetable \
        [list [ixora::liberty::quote [join [dict get $table inputs]]] \
              [ixora::liberty::quote [join [dict get $table internal]]]] \
        [list [ixora::liberty::attr table $text]]]
}

# clock gate flags by pin
proc ixora::char::Gate_flags {model} {
    set gate [dict get $model clock_gate]
    if {$gate eq ""} {
        return {}
    }
    set cell [dict get $model cell]
    if {![dict exists $gate kind]} {
        error "$cell: clock_gate gives no kind"
    }
    set flags {}
    foreach {key flag direction} {
        clock  clock_gate_clock_pin  input
        enable clock_gate_enable_pin input
        output clock_gate_out_pin    output
    } {
        if {![dict exists $gate $key]} {
            error "$cell: clock_gate gives no $key pin"
        }
        set pin [dict get $gate $key]
        if {![dict exists $model pins $pin] || [dict get $model pins $pin direction] ne $direction} {
            error "$cell: clock_gate $key $pin is no $direction pin of the cell"
        }
        dict lappend flags $pin $flag
    }
    return $flags
}

proc ixora::char::cell_node {model templates} {
    set q ixora::liberty::quote
    if {![dict exists $model footprint] || [dict get $model footprint] eq ""} {
        error "[dict get $model cell]: no cell_footprint to write"
    }
    set statetable [dict get $model statetable]
    set flags [Gate_flags $model]
    set children [list [ixora::liberty::attr area [Number [dict get $model area]]] \
        [ixora::liberty::attr cell_footprint [$q [dict get $model footprint]]]]
    if {[dict get $model clock_gate] ne ""} {
        lappend children [ixora::liberty::attr clock_gating_integrated_cell \
            [$q [dict get $model clock_gate kind]]]
    }
    lappend children [ixora::liberty::group pg_pin VDD [list \
        [ixora::liberty::attr pg_type primary_power] \
        [ixora::liberty::attr voltage_name [$q VDD]]]]
    lappend children [ixora::liberty::group pg_pin VSS [list \
        [ixora::liberty::attr pg_type primary_ground] \
        [ixora::liberty::attr voltage_name [$q VSS]]]]

    # statetable and its internal pins
    set internal {}
    if {$statetable ne ""} {
        if {[catch {Statetable_node $statetable} node]} {
            error "[dict get $model cell]: $node"
        }
        lappend children $node
        set internal [dict get $statetable internal]
        foreach name $internal {
            lappend children [ixora::liberty::group pin [list $name] [list \
                [ixora::liberty::attr direction [$q internal]] \
                [ixora::liberty::attr internal_node [$q $name]]]]
        }
    }

    # latch or ff group in full
    lassign [dict get $model storage] kind storage
    if {$kind ne "" && $statetable eq ""} {
        set storage_children {}
        foreach key {clear preset clear_preset_var1 clear_preset_var2 clocked_on next_state
                     data_in enable} {
            if {[dict exists $storage $key]} {
                set value [dict get $storage $key]
                if {$key ni {clear_preset_var1 clear_preset_var2}} {
                    set value [$q $value]
                }
                lappend storage_children [ixora::liberty::attr $key $value]
            }
        }
        lappend children [ixora::liberty::group $kind [dict get $storage names] $storage_children]
    }

    # pins
    set max_load 0.0
    set max_slew 0.0
    foreach entry [dict get $model timing] {
        dict for {table spec} [dict get $entry tables] {
            lassign $spec index_1 index_2
            if {[dict exists $entry type]} {
                set max_slew [expr {max($max_slew, [lindex $index_1 end])}]
                set max_load [expr {max($max_load, [lindex $index_2 end])}]
            } else {
                set max_slew [expr {max($max_slew, [lindex $index_1 end], [lindex $index_2 end])}]
            }
        }
    }
    dict for {pin data} [dict get $model pins] {
        set pin_children [list [ixora::liberty::attr direction [dict get $data direction]]]
        if {$pin in [dict get $model clock_pins]} {
            lappend pin_children [ixora::liberty::attr clock true]
        }
        if {[dict exists $flags $pin]} {
            foreach flag [dict get $flags $pin] {
                lappend pin_children [ixora::liberty::attr $flag true]
            }
        }
        lappend pin_children [ixora::liberty::attr related_power_pin [$q VDD]]
        lappend pin_children [ixora::liberty::attr related_ground_pin [$q VSS]]
        if {[dict get $data direction] eq "output"} {
            # a function of a statetable node is a state_function
            set function [dict get $model function $pin]
            set attribute function
            foreach name [names $function] {
                if {$name in $internal} {
                    set attribute state_function
                }
            }
            lappend pin_children [ixora::liberty::attr $attribute [$q $function]]
            if {$max_load > 0.0} {
                lappend pin_children [ixora::liberty::attr max_capacitance [Number $max_load]]
            }
        } else {
            set caps [dict get $data capacitance]
            set rise [dict get $caps rise]
            set fall [dict get $caps fall]
            lappend pin_children [ixora::liberty::attr capacitance [Number [max_list [concat $rise $fall]]]]
            lappend pin_children [ixora::liberty::attr rise_capacitance [Number [max_list $rise]]]
            lappend pin_children [ixora::liberty::complex rise_capacitance_range \
                [list [Number [min_list $rise]] [Number [max_list $rise]]]]
            lappend pin_children [ixora::liberty::attr fall_capacitance [Number [max_list $fall]]]
            lappend pin_children [ixora::liberty::complex fall_capacitance_range \
                [list [Number [min_list $fall]] [Number [max_list $fall]]]]
            if {$max_slew > 0.0} {
                lappend pin_children [ixora::liberty::attr max_transition [Number $max_slew]]
            }
        }
        foreach entry [dict get $model timing] {
            if {[dict get $entry pin] ne $pin} continue
            set timing [list [ixora::liberty::attr related_pin [$q [dict get $entry related]]]]
            if {[dict exists $entry type]} {
                lappend timing [ixora::liberty::attr timing_sense [dict get $entry sense]]
                lappend timing [ixora::liberty::attr timing_type [dict get $entry type]]
                foreach key {when sdf_cond} {
                    if {[dict exists $entry $key]} {
                        lappend timing [ixora::liberty::attr $key [$q [dict get $entry $key]]]
                    }
                }
                set family delay
                set order {cell_rise rise_transition cell_fall fall_transition}
            } else {
                lappend timing [ixora::liberty::attr timing_type [constraint_type $model $entry]]
                set family constraint
                set order {rise_constraint fall_constraint}
            }
            foreach table $order {
                if {[dict exists $entry tables $table]} {
                    lassign [dict get $entry tables $table] index_1 index_2
                    set template [dict get $templates $family [llength $index_1]x[llength $index_2]]
                    lappend timing [Table_node $table $template {*}[dict get $entry tables $table]]
                }
            }
            lappend pin_children [ixora::liberty::group timing {} $timing]
        }
        lappend children [ixora::liberty::group pin [list $pin] $pin_children]
    }
    return [ixora::liberty::group cell [list [dict get $model cell]] $children]
}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

# Header nodes first, then the supplies, the operating conditions and
# the templates of the kit, then one cell a model.
proc ixora::char::library_node {name header models} {
    set children {}
    set default {}
    foreach node [dict get $header nodes] {
        if {[ixora::liberty::name $node] eq "default_operating_conditions"} {
            set default $node
        } elseif {[ixora::liberty::kind $node] ne "group"} {
            lappend children $node
        }
    }
    lappend children [ixora::liberty::complex voltage_map [list VDD [Number [dict get $header vdd]]]]
    lappend children [ixora::liberty::complex voltage_map [list VSS 0]]
    foreach node [dict get $header nodes] {
        if {[ixora::liberty::kind $node] eq "group"} {
            lappend children $node
        }
    }
    if {$default ne ""} {
        lappend children $default
    }
    lassign [shape_templates $models \
        [dict get $header templates [dict get $header delay_template] node] \
        [dict get $header templates [dict get $header constraint_template] node]] templates nodes
    lappend children {*}$nodes
    foreach model $models {
        lappend children [cell_node $model $templates]
    }
    return [ixora::liberty::group library [list $name] $children]
}

# ABC reads a table only where its index has the size of its template's,
# so every table shape that differs from the kit's template gets a
# template of its own, named ixora_FAMILY_NxM, with the index of the
# first table of that shape. Returns the shape-to-name map and the
# template nodes, the kit's first.
proc ixora::char::shape_templates {models delay_node constraint_node} {
    set names {}
    set nodes [list $delay_node $constraint_node]
    foreach {family node} [list delay $delay_node constraint $constraint_node] {
        set shape [llength [ixora::liberty::index $node 1]]x[llength [ixora::liberty::index $node 2]]
        dict set names $family $shape [lindex [ixora::liberty::args $node] 0]
        set kit($family) $node
    }
    foreach model $models {
        foreach entry [dict get $model timing] {
            set family [expr {[dict exists $entry type] ? "delay" : "constraint"}]
            dict for {table spec} [dict get $entry tables] {
                lassign $spec index_1 index_2
                set shape [llength $index_1]x[llength $index_2]
                if {[dict exists $names $family $shape]} continue
                set name ixora_${family}_$shape
                dict set names $family $shape $name
                lappend nodes [ixora::liberty::group lu_table_template [list $name] [list \
                    [ixora::liberty::attr variable_1 [ixora::liberty::attr_value $kit($family) variable_1]] \
                    [ixora::liberty::attr variable_2 [ixora::liberty::attr_value $kit($family) variable_2]] \
                    [ixora::liberty::complex index_1 [list [ixora::liberty::quote [join [lmap x $index_1 {Number $x}] ", "]]]] \
                    [ixora::liberty::complex index_2 [list [ixora::liberty::quote [join [lmap x $index_2 {Number $x}] ", "]]]]]]
            }
        }
    }
    return [list $names $nodes]
}

proc ixora::char::write_library {path name header models comment} {
    ixora::liberty::write_file [library_node $name $header $models] $path $comment
}

# ----------------------------------------------------------------------
# Liberty back to cell models
# ----------------------------------------------------------------------

# Reads a library written here back into its header and cell models, so
# a library can be written again without new simulation.
proc ixora::char::read_models {path} {
    set library [ixora::liberty::read_file $path]
    set header_nodes {}
    set models {}
    foreach child [ixora::liberty::children $library] {
        if {[ixora::liberty::kind $child] eq "group" && [ixora::liberty::name $child] eq "cell"} {
            if {[catch {Model_from_cell $child} model]} {
                error "$path: $model"
            }
            lappend models $model
        } else {
            lappend header_nodes $child
        }
    }
    return [list [ixora::liberty::args $library] $header_nodes $models]
}

proc ixora::char::Model_from_cell {cell} {
    set name [lindex [ixora::liberty::args $cell] 0]
    set storage {}
    foreach kind {latch ff} {
        set node [ixora::liberty::find_first $cell $kind]
        if {$node eq ""} continue
        set values [dict create names [ixora::liberty::args $node]]
        foreach child [ixora::liberty::children $node] {
            dict set values [ixora::liberty::name $child] [ixora::liberty::unquote [lindex $child 2]]
        }
        set storage [list $kind $values]
    }

    # statetable, read as the latch it describes
    set statetable {}
    set internal {}
    set node [ixora::liberty::find_first $cell statetable]
    if {$node ne ""} {
        if {$storage ne ""} {
            error "cell $name: a statetable and a [lindex $storage 0] group"
        }
        if {[catch {
            set statetable [ixora::liberty::statetable_spec $node]
            set storage [storage [dict create statetable $statetable]]
        } message]} {
            error "cell $name: $message"
        }
        set internal [dict get $statetable internal]
    }

    set gating [ixora::liberty::attr_get $cell clock_gating_integrated_cell {}]
    set model [dict create cell $name area [ixora::liberty::attr_value $cell area] \
        footprint [ixora::liberty::attr_get $cell cell_footprint {}] \
        storage $storage function {} clock_pins {} timing {} omitted {} \
        statetable $statetable clock_gate [expr {$gating eq "" ? {} : [dict create kind $gating]}]]
    set pins {}
    foreach pin [ixora::liberty::find $cell pin] {
        set pin_name [ixora::liberty::unquote [lindex [ixora::liberty::args $pin] 0]]
        set direction [ixora::liberty::attr_value $pin direction]

        # internal pins come back from the statetable
        if {$direction eq "internal"} {
            if {[ixora::liberty::attr_value $pin internal_node] ne $pin_name || $pin_name ni $internal} {
                error "cell $name: internal pin $pin_name is no node of a statetable"
            }
            continue
        }

        set data [dict create direction $direction]
        if {[ixora::liberty::attr_get $pin clock false] eq "true"} {
            dict lappend model clock_pins $pin_name
        }
        foreach {flag key} {clock_gate_clock_pin clock clock_gate_enable_pin enable clock_gate_out_pin output} {
            if {[ixora::liberty::attr_get $pin $flag false] ne "true"} continue
            if {$gating eq ""} {
                error "cell $name: pin $pin_name has $flag but the cell no clock_gating_integrated_cell"
            }
            if {[dict exists $model clock_gate $key]} {
                error "cell $name: pins [dict get $model clock_gate $key] and $pin_name both have $flag"
            }
            dict set model clock_gate $key $pin_name
        }
        if {$direction eq "output"} {
            set function [ixora::liberty::attr_get $pin function {}]
            if {$function eq ""} {
                set function [ixora::liberty::attr_value $pin state_function]
            }
            dict set model function $pin_name $function
        } else {
            foreach edge {rise fall} {
                dict set data capacitance $edge \
                    [ixora::liberty::complex_args $pin ${edge}_capacitance_range]
            }
        }
        dict set pins $pin_name $data
        foreach timing [ixora::liberty::find $pin timing] {
            set type [ixora::liberty::attr_value $timing timing_type]
            set entry [dict create pin $pin_name related [ixora::liberty::attr_value $timing related_pin]]
            if {[regexp {^(setup|hold|recovery|removal)_(rising|falling)$} $type -> kind]} {
                dict set entry kind $kind
            } else {
                dict set entry type $type
                dict set entry sense [ixora::liberty::attr_value $timing timing_sense]
                foreach key {when sdf_cond} {
                    set value [ixora::liberty::attr_get $timing $key {}]
                    if {$value ne ""} {
                        dict set entry $key $value
                    }
                }
            }
            dict set entry tables {}
            foreach table [ixora::liberty::children $timing] {
                if {[ixora::liberty::kind $table] ne "group"} continue
                dict set entry tables [ixora::liberty::name $table] [list \
                    [ixora::liberty::index $table 1] [ixora::liberty::index $table 2] \
                    [ixora::liberty::table_values $table]]
            }
            dict lappend model timing $entry
        }
    }
    if {$gating ne ""} {
        set gate [dict create kind $gating]
        foreach key {clock enable output} {
            if {[dict exists $model clock_gate $key]} {
                dict set gate $key [dict get $model clock_gate $key]
            }
        }
        dict set model clock_gate $gate
    }
    dict set model pins $pins
    return $model
}

# Footprints come from the kit header of the corner, so a library
# written before footprints were written gains them. One that holds a
# footprint other than the kit's is an error.
proc ixora::char::rewrite_library {path output comment corner_name} {
    set header [corner_header [corner $corner_name]]
    lassign [read_models $path] arguments header_nodes models
    set library [ixora::liberty::group library $arguments {}]
    set kept {}
    set kit {}
    foreach node $header_nodes {
        if {[ixora::liberty::kind $node] eq "group" && [ixora::liberty::name $node] eq "lu_table_template"} {
            if {![string match ixora_* [lindex [ixora::liberty::args $node] 0]]} {
                dict set kit [ixora::liberty::attr_get $node variable_1 {}] $node
            }
            continue
        }
        lappend kept $node
    }
    foreach variable {input_net_transition constrained_pin_transition} {
        if {![dict exists $kit $variable]} {
            error "$path: no kit template on $variable"
        }
    }
    lassign [shape_templates $models [dict get $kit input_net_transition] \
        [dict get $kit constrained_pin_transition]] templates nodes
    set children [concat $kept $nodes]
    foreach model $models {
        set cell [dict get $model cell]
        set footprint [kit_footprint $header $cell]
        set written [dict get $model footprint]
        if {$written ne "" && $written ne $footprint} {
            error "$path: cell $cell has cell_footprint \"$written\", the kit has \"$footprint\""
        }
        dict set model footprint $footprint
        lappend children [cell_node $model $templates]
    }
    ixora::liberty::write_file [ixora::liberty::set_children $library $children] $output $comment
}

# ----------------------------------------------------------------------
# Corner library and its report
# ----------------------------------------------------------------------

proc ixora::char::write_corner {corner_name profile name output comment {pending {}} {before {}} {carry {}}} {
    set corner [corner $corner_name]
    set header [corner_header $corner]
    set models {}
    set report {}
    set loads {}
    set carried {}
    if {$carry ne ""} {
        set carried [carried_cells $carry $corner $header $name]
    }
    foreach cell [profile_cells $corner $profile] {
        set folder [run_folder $profile $corner_name $cell]
        set groups [profile_groups $corner $profile $cell]
        if {[dict exists $carried $cell] && ![llength [Saved_groups $folder $groups]]} {
            lappend models [dict get $carried $cell model]
            dict set loads $cell [dict get $carried $cell loads]
            lappend report [format "carried  %s from %s, whose saved groups are not in %s" \
                $cell [file tail $carry] [file join build run [file tail [file dirname $folder]]]]
            lappend report {*}[dict get $carried $cell lines]
            continue
        }
        set model [cell_model $cell $folder $corner $header $groups]
        lappend models $model
        dict set loads $cell [model_loads $folder [lmap group $groups {lindex $group 0}]]
        lappend report {*}[Cell_report $cell $folder $groups [dict get $loads $cell]]
        foreach entry [dict get $model omitted] {
            if {[dict exists $entry with]} {
                lappend report [format "omitted  %s %s left out with %s, the other edge of its timing group" \
                    $cell [dict get $entry group] [dict get $entry with]]
            }
        }
        foreach {key label} {omitted omitted near "near   "} {
            foreach entry [dict get $model $key] {
                foreach miss [dict get $entry misses] {
                    lappend report [format "%s  %s %s %s %s at %.5g, %.5g: %.4f ns simulated,\
                        %.4f ns interpolated, %.4f ns refinement aim" $label $cell [dict get $entry group] \
                        [dict get $miss edge] [dict get $miss quantity] [dict get $miss x] [dict get $miss y] \
                        [dict get $miss simulated] [dict get $miss predicted] [dict get $miss allowed]]
                }
            }
        }
    }
    lappend report "" "Keys of the saved table groups, histories of the constraint tables and attribute digests of the cells"
    foreach cell [profile_cells $corner $profile] {
        set folder [run_folder $profile $corner_name $cell]
        set groups [profile_groups $corner $profile $cell]
        if {[dict exists $carried $cell] && ![llength [Saved_groups $folder $groups]]} {
            lappend report {*}[dict get $carried $cell keys]
            continue
        }
        lappend report {*}[Key_lines $corner $header $cell $folder $groups]
    }
    file mkdir [file dirname $output]
    write_library $output $name $header $models $comment
    if {$profile eq "full"} {
        lappend report "" "Constraint tables against the kit's tables of the corner, at the grid points that both hold"
        lappend report {*}[kit_constraint_lines [kit_file $corner liberty] $models]
        set notes [load_data_file [file join $::ixora::root cells kit_points.tcl]]
        if {[dict exists $notes $corner_name]} {
            lappend report "" "Constraint tables against the kit's tables at named points"
            lappend report {*}[kit_point_lines [kit_file $corner liberty] $models \
                [dict get $notes $corner_name]]
        }
    }
    if {$before ne ""} {
        lappend report "" "Moves at the grid points shared with [file tail $before] as it was before this run"
        lappend report {*}[compare_libraries $before $output]
    }
    write_atomic [file rootname $output].report "[join $report \n]\n"
    if {$pending ne ""} {
        update_load_rows $pending $corner_name $loads
        lassign [report_keys [file rootname $output].report] keys - attributes
        update_stale_rows $pending $corner_name [stale_groups $corner_name $keys $attributes]
    }
    puts "wrote $output"
}

proc ixora::char::Saved_groups {folder groups} {
    return [lmap group $groups {
        if {![file exists [file join $folder [lindex $group 0].result]]} continue
        lindex $group 0
    }]
}

# Cells of a library written before, with their report lines, so that
# a corner can be written again when only some cells were run again in
# this folder: cell -> model, loads, lines (the cell's report blocks)
# and keys (its key, history and attribute lines). The keys are the
# ones the cell was made with, so bin/ixora stale still judges it.
proc ixora::char::carried_cells {library corner header name} {
    set path [file rootname $library].report
    lassign [read_models $library] arguments header_nodes models

    # a library of another corner or profile is refused
    if {[lindex $arguments 0] ne $name} {
        error "$library is the library [lindex $arguments 0], not $name"
    }
    foreach {attribute key} {nom_voltage vdd nom_temperature temperature} {
        set value {}
        foreach node $header_nodes {
            if {[ixora::liberty::kind $node] eq "attr" && [ixora::liberty::name $node] eq $attribute} {
                set value [ixora::liberty::unquote [lindex $node 2]]
            }
        }
        if {![string is double -strict $value] || abs($value - [dict get $corner $key]) > 1e-9} {
            error "$library has $attribute '$value', the corner [dict get $corner name] has [dict get $corner $key]"
        }
    }
    set lines [split [read_text $path] \n]
    set keys_at [lsearch -exact $lines "Keys of the saved table groups, histories of the constraint tables and attribute digests of the cells"]
    if {$keys_at < 0} {
        error "$path has no section of keys"
    }
    set result {}
    foreach model $models {
        set cell [dict get $model cell]
        set footprint [kit_footprint $header $cell]
        if {[dict get $model footprint] ne $footprint} {
            error "$library: cell $cell has cell_footprint \"[dict get $model footprint]\", the kit has \"$footprint\""
        }
        dict set result $cell [dict create model $model loads {} lines {} keys {}]
    }

    # blocks of the cell section: a line at the margin and the indented
    # lines after it, owned by the cell that the line names
    set blocks {}
    set owner {}
    foreach line [lrange $lines 0 [expr {$keys_at - 2}]] {
        if {[regexp {^(\S+)\s+(\S+)} $line -> first second]} {
            set owner [expr {$first in {omitted near} ? $second : $first}]
            if {$first eq "carried"} {
                set owner {}
                continue
            }
            if {[regexp {^\S+\s+model loads (\d+),} $line -> count] && [dict exists $result $owner]} {
                dict set result $owner loads $count
            }
        }
        if {$owner ne "" && [dict exists $result $owner]} {
            dict lappend blocks $owner $line
        }
    }
    set key_lines {}
    foreach line [lrange $lines [expr {$keys_at + 1}] end] {
        if {$line eq ""} break
        if {[regexp {^(?:key|history|attributes)\s+(\S+)} $line -> cell] && [dict exists $result $cell]} {
            dict lappend key_lines $cell $line
        }
    }
    dict for {cell entry} $result {
        if {![string is integer -strict [dict get $entry loads]]} {
            error "$path gives no model loads of $cell"
        }
        if {![dict exists $key_lines $cell]} {
            error "$path holds no keys of $cell"
        }
        dict set result $cell lines [expr {[dict exists $blocks $cell] ? [dict get $blocks $cell] : {}}]
        dict set result $cell keys [dict get $key_lines $cell]
    }
    return $result
}

# One line a saved group with its key, and one a constraint table with
# the histories of its full grid. bin/ixora stale and the constraint
# proof read them back.
proc ixora::char::Key_lines {corner header cell folder groups} {
    set lines [list [list attributes $cell [attribute_digest $corner $header [recipe $cell]]]]
    foreach group $groups {
        set name [lindex $group 0]
        set result [group_result $folder $name]
        if {![dict exists $result key]} {
            error "$cell $name: the saved result has no key"
        }
        lappend lines [list key $cell $name [dict create {*}[check_key [dict get $result key] "$cell $name" 1]]]
        if {[dict get $result kind] ne "constraint"} continue
        dict for {edge tables} [dict get $result edges] {
            lappend lines [list history $cell $name $edge \
                [check_histories [dict get $tables histories] "$cell $name $edge"]]
        }
    }
    return $lines
}

# Keys and histories of a corner report, as dicts by cell and group,
# and the attribute digest of each cell. A report without them, or with
# a line that cannot be read, is an error.
proc ixora::char::report_keys {path} {
    set keys {}
    set histories {}
    set attributes {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {![regexp {^(key|history|attributes)\s} $line -> kind]} continue
        if {[catch {llength $line} words]} {
            error "$path:$number: cannot read the $kind line"
        }
        switch -- $kind {
            key {
                if {$words != 4} {
                    error "$path:$number: a key line holds the cell, the group and the key"
                }
                lassign $line - cell group key
                if {[dict exists $keys $cell $group]} {
                    error "$path:$number: a second key of $cell $group"
                }
                dict set keys $cell $group [check_key $key "$path:$number" 1]
            }
            attributes {
                if {$words != 3 || ![regexp {^[0-9a-f]{12}$} [lindex $line 2]]} {
                    error "$path:$number: an attributes line holds the cell and a digest"
                }
                dict set attributes [lindex $line 1] [lindex $line 2]
            }
            history {
                if {$words != 5 || [lindex $line 3] ni {rise fall}} {
                    error "$path:$number: a history line holds the cell, the group, the edge and the histories"
                }
                lassign $line - cell group edge list
                dict set histories $cell $group $edge [check_histories $list "$path:$number"]
            }
        }
    }
    if {![dict size $keys]} {
        error "$path holds no keys of saved table groups"
    }
    return [list $keys $histories $attributes]
}

# The list of unmet figures holds a row for every cell of the corner
# that more than one ngspice process served; the row goes once one
# process serves the cell.
proc ixora::char::update_load_rows {path corner_name loads} {
    set kept {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set key [lindex [regexp -inline {^\S+} $line] 0]
        if {[regexp {^open:model_loads/([^/]+)/(\S+)$} $key -> corner cell]
                && $corner eq $corner_name && [dict exists $loads $cell]} {
            continue
        }
        lappend kept $line
    }
    dict for {cell count} $loads {
        if {![string is integer -strict $count] || $count < 1} {
            error "$cell: model load count '$count' is not a positive whole number"
        }
        if {$count > 1} {
            lappend kept [format "%-38s %s" open:model_loads/$corner_name/$cell \
                "open: $cell at $corner_name was characterised by $count ngspice processes\
                (a resume or table groups run apart); one process must serve the cell"]
        }
    }
    write_atomic $path "[join $kept \n]\n"
}

# Screened values of every history at every screened point, the
# histories run on the full grid and what the screen cost.
proc ixora::char::History_lines {edge tables} {
    set screen [dict get $tables screen]
    set names [dict keys $screen]
    set runs 0
    foreach entry [dict get $tables screen_log] {
        incr runs [lindex $entry 3]
    }
    set spread 0.0
    set rows {}
    foreach key [lsort -real -index 1 [lsort -real -index 0 [dict keys [dict get $screen [lindex $names 0]]]]] {
        set values [lmap name $names {dict get $screen $name $key}]
        set spread [expr {max($spread, [max_list $values] - [min_list $values])}]
        set cells [lmap name $names value $values {
            format "%s %8.2f" [Conditions_text [list $name]] [expr {$value * 1e3}]
        }]
        lappend rows [format "      %-7.5g %-7.5g  %s ps" {*}$key [join $cells "  "]]
    }
    set lines [list [format "    %s history: %d screen searches, %d runs; full grid with %s;\
        spread over the histories up to %.2f ps" $edge [llength [dict get $tables screen_log]] \
        $runs [join [lmap condition [dict get $tables histories] {Conditions_text [list $condition]}] " and "] \
        [expr {$spread * 1e3}]]]
    return [concat $lines $rows]
}

proc ixora::char::Cell_report {cell folder groups loads} {
    set lines {}
    set total_runs 0
    set total_wall 0.0
    set total_analysis 0.0
    set table_count 0
    set constraint_groups 0
    set constraint_analysis 0.0
    set runs_of_cell {}
    set serial_wall 0.0
    foreach group $groups {
        set name [lindex $group 0]
        set result [group_result $folder $name]
        if {[dict exists $result run_started]} {
            set started [dict get $result run_started]
            set ended [dict get $result ended]
            set workers [dict get $result workers]
            if {![dict exists $runs_of_cell $started] || [lindex [dict get $runs_of_cell $started] 0] < $ended} {
                dict set runs_of_cell $started [list $ended $workers]
            }
        } else {
            set serial_wall [expr {$serial_wall + [dict get $result seconds]}]
        }
        if {[dict get $result kind] eq "constraint"} {
            incr constraint_groups
            incr table_count [dict size [dict get $result edges]]
            set constraint_analysis [expr {$constraint_analysis + [dict get $result analysis_seconds]}]
        }
        incr total_runs [dict get $result trials]
        set total_wall [expr {$total_wall + [dict get $result seconds]}]
        set total_analysis [expr {$total_analysis + [dict get $result analysis_seconds]}]
        set runs [expr {[dict exists $result runs] ? [dict get $result runs] : {}}]
        set line [format "%-16s %-28s runs %5d  wall %7.1f s  analysis %7.1f s" $cell $name \
            [dict get $result trials] [dict get $result seconds] [dict get $result analysis_seconds]]
        if {[dict exists $result edges]} {
            set written 0
            dict for {edge tables} [dict get $result edges] {
                incr written [expr {[llength [dict get $tables index_1]] * [llength [dict get $tables index_2]]}]
            }
            append line [format "  %d values, %.1f runs a value" $written \
                [expr {double([dict get $result trials]) / $written}]]
        }
        if {[dict get $result kind] eq "constraint"} {
            set searches 0
            set checks 0
            dict for {edge tables} [dict get $result edges] {
                incr searches [llength [dict get $tables points]]
                incr checks [llength [dict get $tables checks]]
            }
            append line [format "  searches %d  check points %d" $searches $checks]
        }
        lappend lines $line
        if {[dict exists $result replaced]} {
            lappend lines "    run again, key parts changed: [join [dict get $result replaced] {, }]"
        }
        if {[dict size $runs] > 1 || [dict get $result kind] eq "constraint"} {
            set kinds {}
            foreach kind {reference bracket bisection probe check delay capacitance other lost} {
                if {[dict exists $runs $kind]} {
                    lappend kinds "$kind [dict get $runs $kind]"
                }
            }
            lappend lines "    runs by kind: [join $kinds {, }]"
        }
        if {[dict exists $result edges]} {
            dict for {edge tables} [dict get $result edges] {
                set shape [format "%dx%d" [llength [dict get $tables index_1]] \
                    [llength [dict get $tables index_2]]]
                if {[dict exists $tables points]} {
                    set total 0
                    foreach point [dict get $tables points] { incr total [lindex $point 3] }
                    set within 0
                    foreach check [dict get $tables checks] { incr within [lindex $check 3] }
                    lappend lines [format "    %s %s: %d searches, %.1f runs each; %d check points,\
                        %d within the aim by two trials" $edge $shape \
                        [llength [dict get $tables points]] \
                        [expr {double($total) / max(1, [llength [dict get $tables points]])}] \
                        [llength [dict get $tables checks]] $within]
                }
                if {[dict get $result kind] eq "constraint"} {
                    lappend lines {*}[History_lines $edge $tables]
                }
                if {[dict exists $tables step_check]} {
                    foreach check [dict get $tables step_check] {
                        lassign $check slew load coarse fine moved
                        lappend lines [format "    time step %s: slew %.4g ns load %.4g pF\
                            delay %.5f ns, %.5f ns at half step (%.3f %%)" \
                            $edge $slew $load $coarse $fine $moved]
                    }
                }
                if {[dict exists $tables states] && [llength [dict get $tables states]] > 1} {
                    lappend lines "    $edge states: [llength [dict get $tables states]] screened,\
                        [llength [dict get $tables kept]] run on the full grid"
                }
            }
            set search [file join $folder $name.search]
            if {[file exists $search]} {
                dict for {edge entries} [load_dict $search] {
                    lappend lines {*}[search_comparison_lines $cell $name $edge $entries]
                }
            }
            if {[dict exists $result excluded] && [llength [dict get $result excluded]]} {
                foreach excluded [dict get $result excluded] {
                    lappend lines "    excluded: [dict get $excluded side] with\
                        [dict get $excluded edge] edge, the output cannot switch"
                }
            }
        }
    }
    # A run with workers is timed from its start to its last group, and
    # its wall time counts once for each worker it held.
    set cell_wall $serial_wall
    set core_wall $serial_wall
    set worker_counts {}
    dict for {started entry} $runs_of_cell {
        lassign $entry ended workers
        set wall [expr {($ended - $started) / 1000.0}]
        set cell_wall [expr {$cell_wall + $wall}]
        set core_wall [expr {$core_wall + $wall * $workers}]
        lappend worker_counts $workers
    }
    if {$serial_wall > 0.0} {
        lappend worker_counts 1
    }
    set summary [format "%-16s model loads %d, workers %s, runs %d, wall %.1f s, analysis %.1f s,\
        wall times workers over analysis %.3f" \
        $cell $loads [join [lsort -unique -integer $worker_counts] /] $total_runs $cell_wall $total_analysis \
        [expr {$total_analysis > 0.0 ? $core_wall / $total_analysis : 0.0}]]
    set summaries [list $summary]
    if {$table_count > 0} {
        lappend summaries [format "%-16s constraint tables %d in %d groups: %.1f core-minutes of analysis, %.1f a table" \
            $cell $table_count $constraint_groups [expr {$constraint_analysis / 60.0}] \
            [expr {$constraint_analysis / 60.0 / $table_count}]]
    }
    return [concat $summaries $lines]
}
