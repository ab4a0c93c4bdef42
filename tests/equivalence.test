# ----------------------------------------------------------------------
# equivalence.test    Written cells beside kit cells in the resizer
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set scratch [scratch_dir equivalence]
set lef_dir [file join [file dirname $::kit_lib_dir] lef]

# The kit library with one cell replaced by the written one, and the
# written templates that its tables name.
proc mixed_library {cell path} {
    set kit [ixora::liberty::read_file $::kit_typ_lib]
    set written [ixora::liberty::read_file [file join $::project liberty ixora_typ_1p20V_25C.lib]]
    set replacement [ixora::liberty::find_first $written cell $cell]
    if {$replacement eq ""} {
        error "$cell is not in the written library"
    }
    set templates [lmap node [ixora::liberty::find $written lu_table_template] {
        if {![string match ixora_* [lindex [ixora::liberty::args $node] 0]]} continue
        set node
    }]
    set children {}
    set replaced 0
    foreach child [ixora::liberty::children $kit] {
        if {[ixora::liberty::kind $child] eq "group" && [ixora::liberty::name $child] eq "cell"} {
            if {$templates ne ""} {
                lappend children {*}$templates
                set templates {}
            }
            if {[ixora::liberty::unquote [lindex [ixora::liberty::args $child] 0]] eq $cell} {
                set child $replacement
                incr replaced
            }
        }
        lappend children $child
    }
    if {$replaced != 1} {
        error "$cell stands $replaced times in the kit library"
    }
    ixora::liberty::write_file [ixora::liberty::set_children $kit $children] $path
}

# Cells that OpenROAD's resizer offers in place of CELL, matched by
# footprint, with the library read alone.
proc equivalent_cells {library cell} {
    set dir [file join $::scratch [file rootname [file tail $library]]]
    file mkdir $dir
    set netlist [file join $dir top.v]
    ixora::char::write_atomic $netlist [join [list \
        "module top (input a, output y);" \
        "  $cell u1 (.A(a), .Y(y));" \
        "endmodule" ""] \n]
    set script [file join $dir equivalence.tcl]
    ixora::char::write_atomic $script [join [list \
        [list read_lef [file join $::lef_dir sg13g2_tech.lef]] \
        [list read_lef [file join $::lef_dir sg13g2_stdcell.lef]] \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design top] \
        [list report_equiv_cells -match_cell_footprint $cell] ""] \n]
    set run [ixora::char::run_program openroad [list -no_splash -exit $script] $dir \
                 [file join $dir equivalence.log]]
    if {[dict get $run reason] ne ""} {
        error "openroad [dict get $run reason], see [dict get $run log]"
    }
    set found [regexp -all -inline -line {^sg13g2_\S+} [dict get $run text]]
    if {![llength $found]} {
        error "no cell list in [dict get $run log]"
    }
    return [lsort $found]
}

# ----------------------------------------------------------------------
# Footprint matching
# ----------------------------------------------------------------------

test equivalence-1.1 {the kit's inverter has equivalents by footprint} -body {
    equivalent_cells $::kit_typ_lib sg13g2_inv_1
} -match glob -result {sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4*}

# The written cell carries the kit's footprint, but also the pg_pin groups
# that the kit's library lacks, so the resizer sees other ports.
test equivalence-1.2 {the written inverter in the kit library keeps its equivalents} -body {
    set library [file join $scratch mixed.lib]
    mixed_library sg13g2_inv_1 $library
    equivalent_cells $library sg13g2_inv_1
} -match glob -result {sg13g2_inv_1 sg13g2_inv_2 sg13g2_inv_4*}

cleanupTests
