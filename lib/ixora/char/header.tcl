# ----------------------------------------------------------------------
# header.tcl    Units, thresholds and templates from the kit header
# ----------------------------------------------------------------------

namespace eval ixora::char {
    variable header_attributes {
        delay_model time_unit voltage_unit current_unit leakage_power_unit
        pulling_resistance_unit capacitive_load_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_voltage nom_temperature
        default_operating_conditions
    }
}

# Reads the header of the kit library of a corner. Returns the nodes to
# copy into a written library, the numbers that characterisation uses
# and the footprint of every kit cell that has one. A header that lacks
# any of the nodes or numbers is an error.
proc ixora::char::read_header {path} {
    variable header_attributes
    set library [ixora::liberty::read_file $path]
    set nodes {}
    foreach name $header_attributes {
        set node {}
        foreach child [ixora::liberty::children $library] {
            if {[ixora::liberty::kind $child] in {attr complex}
                    && [ixora::liberty::name $child] eq $name} {
                set node $child
            }
        }
        if {$node eq ""} {
            error "$path: the header has no $name"
        }
        lappend nodes $node
    }
    set conditions [ixora::liberty::find $library operating_conditions]
    if {[llength $conditions] != 1} {
        error "$path: the header has [llength $conditions] operating_conditions groups, not one"
    }
    lappend nodes [lindex $conditions 0]

    # thresholds
    set header [dict create name [lindex [ixora::liberty::args $library] 0] nodes $nodes]
    foreach {key rise fall} {
        input_threshold  input_threshold_pct_rise      input_threshold_pct_fall
        output_threshold output_threshold_pct_rise     output_threshold_pct_fall
        slew_lower       slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper       slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    } {
        set rise_value [ixora::liberty::attr_value $library $rise]
        set fall_value [ixora::liberty::attr_value $library $fall]
        if {$rise_value != $fall_value} {
            error "$path: $rise and $fall differ, which the ramps here do not support"
        }
        dict set header $key $rise_value
    }
    if {[ixora::liberty::attr_value $library slew_derate_from_library] != 1} {
        error "$path: slew_derate_from_library is not 1"
    }

    # units
    if {[ixora::liberty::attr_value $library time_unit] ne "1ns"} {
        error "$path: time_unit is not 1ns"
    }
    set load_unit [ixora::liberty::complex_args $library capacitive_load_unit]
    if {[lindex $load_unit 0] != 1} {
        error "$path: capacitive_load_unit $load_unit is not supported"
    }
    switch -- [string tolower [lindex $load_unit 1]] {
        pf { dict set header cap_unit 1e-12 }
        ff { dict set header cap_unit 1e-15 }
        default { error "$path: capacitive_load_unit $load_unit is not supported" }
    }
    set condition [lindex $conditions 0]
    dict set header vdd [ixora::liberty::attr_value $condition voltage]
    dict set header temperature [ixora::liberty::attr_value $condition temperature]
    if {[dict get $header vdd] != [ixora::liberty::attr_value $library nom_voltage]} {
        error "$path: operating voltage and nom_voltage differ"
    }

    # templates
    set templates {}
    foreach template [ixora::liberty::find $library lu_table_template] {
        set name [lindex [ixora::liberty::args $template] 0]
        set entry [dict create node $template \
            variable_1 [ixora::liberty::attr_get $template variable_1 {}] \
            variable_2 [ixora::liberty::attr_get $template variable_2 {}] \
            index_1 [ixora::liberty::numbers [lindex [ixora::liberty::complex_args $template index_1] 0]]]
        if {[dict get $entry variable_2] ne ""} {
            dict set entry index_2 [ixora::liberty::numbers \
                [lindex [ixora::liberty::complex_args $template index_2] 0]]
        }
        dict set templates $name $entry
    }
    dict set header templates $templates
    dict set header delay_template [Template_for $path $templates \
        input_net_transition total_output_net_capacitance]
    dict set header constraint_template [Template_for $path $templates \
        constrained_pin_transition related_pin_transition]

    # cell footprints
    set footprints {}
    foreach cell [ixora::liberty::find $library cell] {
        set footprint [ixora::liberty::attr_get $cell cell_footprint {}]
        if {$footprint ne ""} {
            dict set footprints [ixora::liberty::unquote [lindex [ixora::liberty::args $cell] 0]] $footprint
        }
    }
    dict set header footprints $footprints
    return $header
}

# A written cell takes the footprint of the kit cell of the same name,
# because the resizer swaps only cells of one footprint.
proc ixora::char::kit_footprint {header cell} {
    if {![dict exists $header footprints $cell]} {
        error "$cell: the kit library [dict get $header name] gives it no cell_footprint"
    }
    return [dict get $header footprints $cell]
}

proc ixora::char::Template_for {path templates variable_1 variable_2} {
    dict for {name entry} $templates {
        if {[dict get $entry variable_1] eq $variable_1 && [dict get $entry variable_2] eq $variable_2} {
            return $name
        }
    }
    error "$path: no lu_table_template on $variable_1 and $variable_2"
}

proc ixora::char::template_index {header name axis} {
    return [dict get $header templates $name index_$axis]
}

# Area is the LEF macro size.
proc ixora::char::lef_area {path cell} {
    set inside 0
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq "END" && [lindex $words 1] eq $cell} {
            break
        } elseif {$inside && [lindex $words 0] eq "SIZE" && [lindex $words 2] eq "BY"} {
            return [format %.6g [expr {[lindex $words 1] * [lindex $words 3]}]]
        }
    }
    error "$path: no SIZE for MACRO $cell"
}
