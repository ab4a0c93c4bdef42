# ----------------------------------------------------------------------
# checks.test    Tests of the edge and table checks
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set dir [file join $::cases liberty]

proc case {name} {
    return [ixora::liberty::read_file [file join $::dir $name.lib]]
}

proc both {library} {
    list [ixora::liberty::conventions $library] [ixora::liberty::complete_groups $library]
}

# library without the other cells
proc subset {library keep} {
    set children {}
    foreach child [ixora::liberty::children $library] {
        if {[ixora::liberty::name $child] eq "cell"
                && [ixora::liberty::unquote [lindex $child 2 0]] ni $keep} {
            continue
        }
        lappend children $child
    }
    return [ixora::liberty::set_children $library $children]
}

test checks-1.1 {correct latches pass both checks} -body {
    both [case latches]
} -result {{} {}}

test checks-1.2 {setup_rising on the high enable} -body {
    both [case latches_swap_high]
} -result {{{cell lat_high, pin D, related_pin GATE, timing_type setup_rising:\
    expected setup_falling (enable "GATE" closes on the fall)}} {}}

test checks-1.3 {setup_falling on the low enable} -body {
    both [case latches_swap_low]
} -result {{{cell lat_low, pin D, related_pin GATE_N, timing_type setup_falling:\
    expected setup_rising (enable "!GATE_N" closes on the rise)}} {}}

test checks-1.4 {the two swaps differ, each in its own cell} -body {
    set high [ixora::liberty::conventions [case latches_swap_high]]
    set low [ixora::liberty::conventions [case latches_swap_low]]
    list [expr {$high ne $low}] [string match *lat_low* $high] \
        [string match *lat_high* $low]
} -result {1 0 0}

test checks-1.5 {low enable written with a quote mark} -body {
    both [case quote_enable]
} -result {{{cell lat_quote, pin D, related_pin GATE_N, timing_type setup_falling:\
    expected setup_rising (enable "GATE_N'" closes on the rise)}} {}}

test checks-2.1 {missing fall_transition} -body {
    both [case latches_no_fall_transition]
} -result {{} {{cell lat_high, pin Q, related_pin GATE, timing_type rising_edge:\
    missing fall_transition}}}

test checks-2.2 {wrong number of values} -body {
    both [case latches_bad_size]
} -result {{} {{cell lat_low, pin D, related_pin GATE_N, timing_type setup_rising:\
    rise_constraint has 3 values, expected 4 (2 x 2)}}}

test checks-3.1 {constraint without latch or ff cannot be judged} -body {
    ixora::liberty::conventions [case no_storage]
} -returnCodes error -result {cell gate_only: cannot judge setup_rising on pin D,\
    no latch or ff group}

test checks-3.2 {enable that cannot be parsed} -body {
    ixora::liberty::conventions [case bad_enable]
} -returnCodes error -result {cell lat_and: cannot judge latch enable "GATE & EN"}

test checks-4.1 {kit latches pass both checks} -body {
    set kit [ixora::liberty::read_file $::kit_typ_lib]
    both [subset $kit {sg13g2_dlhq_1 sg13g2_dllrq_1}]
} -result {{} {}}

# ---- cell footprints -------------------------------------------------

# footprint_missing differs from latches only by the footprint of lat_high
test checks-5.1 {a cell without cell_footprint fails, the same with it passes} -body {
    list [both [case latches]] [both [case footprint_missing]]
} -result {{{} {}} {{{cell lat_high: no cell_footprint}} {}}}

test checks-5.2 {an empty cell_footprint} -body {
    both [case footprint_empty]
} -result {{{cell lat_low: empty cell_footprint}} {}}

test checks-5.3 {cell_footprint as a complex attribute cannot be judged} -body {
    ixora::liberty::conventions [case footprint_complex]
} -returnCodes error -result {cell lat_high: cannot judge cell_footprint, it is no simple attribute}

test checks-5.4 {two cell_footprint attributes cannot be judged} -body {
    ixora::liberty::conventions [case footprint_twice]
} -returnCodes error -result {cell lat_low: cannot judge cell_footprint, it is given 2 times}

test checks-5.5 {footprints against the kit's} -body {
    set library [case latches]
    list [ixora::liberty::conventions $library {lat_high dlhq lat_low dllrq}] \
        [ixora::liberty::conventions $library {lat_high dlhq lat_low dlhq}] \
        [ixora::liberty::conventions $library {lat_high dlhq}]
} -result {{} {{cell lat_low: cell_footprint "dllrq", the kit has "dlhq"}}\
    {{cell lat_low: the kit gives no cell_footprint to compare}}}

cleanupTests
