# ----------------------------------------------------------------------
# faults.test    Planted faults apply and change the written library
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

# Copies the project's code and the sample library, applies the patch,
# writes the library again and returns the timing types of its setup
# groups and the conventions check's verdict.
proc plant {name library} {
    set copy [scratch_dir fault_$name]
    foreach folder {bin lib cells templates liberty} {
        file copy [file join $::project $folder] [file join $copy $folder]
    }
    exec patch -p1 -d $copy -i [file join $::project tests faults $name.patch]
    set target [file join $copy $library]
    exec tclsh [file join $copy bin ixora] rewrite $target
    set tree [ixora::liberty::read_file $target]
    set types {}
    foreach cell [ixora::liberty::find $tree cell] {
        foreach pin [ixora::liberty::find $cell pin] {
            foreach timing [ixora::liberty::find $pin timing] {
                set type [ixora::liberty::attr_value $timing timing_type]
                if {[string match setup_* $type]} {
                    lappend types [ixora::liberty::unquote [lindex [ixora::liberty::args $cell] 0]] $type
                }
            }
        }
    }
    list $types [llength [ixora::liberty::conventions $tree]]
}

test faults-1.1 {latch_edge_high names the high-enable setup on the opening edge} -body {
    plant latch_edge_high liberty/ixora_sample_typ_1p20V_25C.lib
} -result {{sg13g2_sdfbbp_1 setup_rising sg13g2_dlhq_1 setup_rising sg13g2_lgcp_1 setup_rising} 1}

test faults-1.2 {latch_edge_low names the low-enable setup on the opening edge} -body {
    plant latch_edge_low liberty/ixora_typ_1p20V_25C.lib
} -match glob -result {*sg13g2_dllrq_1 setup_falling* 1}

# rise and fall constraint values of the clock gate's GATE setup
proc gate_setup {path} {
    set tree [ixora::liberty::read_file $path]
    set cell [ixora::liberty::find_first $tree cell sg13g2_lgcp_1]
    set pin [ixora::liberty::find_first $cell pin GATE]
    foreach timing [ixora::liberty::find $pin timing] {
        if {[ixora::liberty::attr_value $timing timing_type] ne "setup_rising"} continue
        return [lmap table {rise_constraint fall_constraint} {
            ixora::liberty::table_values [ixora::liberty::find_first $timing $table]
        }]
    }
    error "$path: sg13g2_lgcp_1 has no GATE setup_rising group"
}

test faults-1.4 {clock_gate_rise_fall writes each GATE table under the other edge} -body {
    set sample liberty/ixora_sample_typ_1p20V_25C.lib
    lassign [gate_setup [file join $::project $sample]] rise fall
    plant clock_gate_rise_fall $sample
    lassign [gate_setup [file join $::project build tests fault_clock_gate_rise_fall $sample]] \
        planted_rise planted_fall
    list [expr {$planted_rise eq $fall}] [expr {$planted_fall eq $rise}] [expr {$rise ne $fall}]
} -result {1 1 1}

test faults-1.3 {the unpatched writer gives the library back byte for byte} -body {
    set copy [scratch_dir fault_none]
    file copy [file join $::project liberty ixora_sample_typ_1p20V_25C.lib] $copy
    set target [file join $copy ixora_sample_typ_1p20V_25C.lib]
    exec tclsh [file join $::project bin ixora] rewrite $target
    expr {[ixora::char::read_text $target] eq
          [ixora::char::read_text [file join $::project liberty ixora_sample_typ_1p20V_25C.lib]]}
} -result 1

cleanupTests
