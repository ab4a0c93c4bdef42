# ----------------------------------------------------------------------
# roundtrip.test    Liberty round trip judged by OpenSTA reports
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set scratch [scratch_dir roundtrip]
set netlist_text [ixora::char::read_text [file join $::cases roundtrip roundtrip.v]]
set working_cells [dict get $::typ_corner cells]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

# The kit's typical library cut down to the named cells.
proc small_library {path cells} {
    set children {}
    foreach child [ixora::liberty::children $::kit] {
        if {[ixora::liberty::kind $child] eq "group" && [ixora::liberty::name $child] eq "cell"
                && [ixora::liberty::unquote [lindex $child 2 0]] ni $cells} {
            continue
        }
        lappend children $child
    }
    ixora::liberty::write_file [ixora::liberty::set_children $::kit $children] $path
}

# A replaced text must occur once, to keep an edit off the wrong line.
proc edited_file {source target old new} {
    set text [ixora::char::read_text $source]
    set count [expr {([string length $text] - [string length [string map [list $old {}] $text]]) / [string length $old]}]
    if {$count != 1} {
        error "\"$old\" occurs $count times in $source"
    }
    ixora::char::write_atomic $target [string map [list $old $new] $text]
    return $target
}

# The first cell_rise row of D -> Q of sg13g2_dlhq_1, as written.
proc dlhq_rise_row {tree} {
    set cell [ixora::liberty::find_first $tree cell sg13g2_dlhq_1]
    foreach timing [ixora::liberty::find [ixora::liberty::find_first $cell pin Q] timing] {
        if {[ixora::liberty::attr_get $timing related_pin {}] eq "D"} {
            set table [ixora::liberty::find_first $timing cell_rise]
            return [lindex [ixora::liberty::complex_args $table values] 0]
        }
    }
    error "no D -> Q timing in sg13g2_dlhq_1"
}

# Runs a script with the writer replaced by one that edits what it wrote.
proc with_faulty_writer {old new script} {
    rename ::ixora::liberty::write_file ::ixora::liberty::sound_write_file
    proc ::ixora::liberty::write_file {tree file {comment ""}} [string map \
        [list OLD [list $old] NEW [list $new]] {
            sound_write_file $tree $file $comment
            ::edited_file $file $file OLD NEW
        }]
    try {
        uplevel 1 $script
    } finally {
        rename ::ixora::liberty::write_file {}
        rename ::ixora::liberty::sound_write_file ::ixora::liberty::write_file
    }
}

proc rows {folder} {
    set lines [split [ixora::char::read_text [file join $folder roundtrip.report]] \n]
    lsearch -all -inline -regexp $lines {^\S+\.lib\s}
}

# small libraries
set kit [ixora::liberty::read_file $::kit_typ_lib]
set working_lib [small_library [file join $scratch working.lib] $working_cells]
set latch_lib [small_library [file join $scratch latch.lib] {sg13g2_dlhq_1 sg13g2_lgcp_1}]
set latch_text [ixora::sta::netlist_report $latch_lib [file join $scratch latch]]
set working_text [ixora::sta::netlist_report $working_lib [file join $scratch working]]

# ----------------------------------------------------------------------
# Netlist reduction
# ----------------------------------------------------------------------

test roundtrip-1.1 {the working cells keep the borrowing pipeline and the clock gate} -body {
    set reduced [ixora::sta::reduce_netlist $netlist_text $working_cells]
    set kept [dict keys [dict get $reduced kept]]
    set instances [regexp -all -line -inline {^\s+sg13g2_\w+\s+(\w+)} $netlist_text]
    set names [lmap {- name} $instances {set name}]
    set dropped [dict get $reduced dropped]
    set wrong [dict filter $dropped script {name cell} {expr {$cell in $::working_cells}}]
    list $kept [llength $names] [dict size $dropped] $wrong \
        [expr {[lsort [concat $kept [dict keys $dropped]]] eq [lsort $names]}]
} -result {{u_launch u_chain_1 u_chain_2 u_chain_3 u_chain_4 u_chain_5 u_chain_6\
    u_chain_7 u_chain_8 u_chain_9 u_chain_10 u_borrow_low u_merge u_merge_inv u_capture\
    u_borrow_high u_enable u_gate u_gated u_scan_5} 96 76 {} 1}

test roundtrip-1.2 {only the instance lines of unknown cells are left out} -body {
    set text [join {
        "module top (a, y);"
        "  input a;"
        "  output y;"
        "  wire n;"
        "  // chain"
        "  sg13g2_inv_1 u_first (.A(a), .Y(n));"
        "  nokit_inv_1  u_second (.A(n), .Y(y));"
        "  sg13g2_buf_1 u_third (.A(n), .X(y));"
        "endmodule"
    } \n]
    set reduced [ixora::sta::reduce_netlist $text {sg13g2_inv_1 sg13g2_buf_1}]
    list [dict get $reduced kept] [dict get $reduced dropped] \
        [expr {[dict get $reduced text] eq [join [lreplace [split $text \n] 6 6] \n]}]
} -result {{u_first sg13g2_inv_1 u_third sg13g2_buf_1} {u_second nokit_inv_1} 1}

test roundtrip-1.3 {an instance over two lines is refused} -body {
    ixora::sta::reduce_netlist "module top (a);\n  input a;\n  sg13g2_antennanp u_antenna\n    (.A(a));\nendmodule" {}
} -returnCodes error -result {netlist line 3 is not one statement: sg13g2_antennanp u_antenna}

test roundtrip-1.4 {sta drops the instances the library lacks and names them} -body {
    set kept [regexp -all -line -inline {^kept \S+ \S+$} $latch_text]
    set dropped [regexp -all -line -inline {^dropped \S+ \S+$} $latch_text]
    list $kept [llength $dropped] [lsearch -all -inline $dropped {* sg13g2_dlhq_1}] \
        [lsearch -all -inline $dropped {* sg13g2_lgcp_1}]
} -result {{{kept u_borrow_high sg13g2_dlhq_1} {kept u_gate sg13g2_lgcp_1}} 94 {} {}}

test roundtrip-1.5 {the preamble runs after the library, before the design} -body {
    set text [ixora::sta::netlist_report $latch_lib [file join $scratch preamble] \
                  {puts "libraries [llength [get_libs -quiet *]], units [sta::unit_scale_abbreviation time]"}]
    lindex [split $text \n] 0
} -result {libraries 1, units n}

test roundtrip-1.6 {the rebuild of every committed sample is expected} -body {
    set libraries [ixora::sta::roundtrip_libraries]
    list [llength [lsearch -all $libraries */liberty/ixora_sample_typ_1p20V_25C.lib]] \
        [expr {[file join $::project build liberty ixora_sample_typ_1p20V_25C.lib] in $libraries}]
} -result {2 1}

# ----------------------------------------------------------------------
# Report sections
# ----------------------------------------------------------------------

test roundtrip-2.1 {a whole report has no problems} -body {
    set found [ixora::sta::report_problems $working_text]
    list [dict get $found problems] [llength [dict get $found kept]] [dict get $found arcs]
} -result {{} 20 77}

test roundtrip-2.2 {a report missing a section fails} -body {
    regsub {#### checks min\n.*?(?=#### width)} $working_text {} cut
    dict get [ixora::sta::report_problems $cut] problems
} -result {{report has no checks_min section}}

test roundtrip-2.3 {a report cut short fails} -body {
    set cut [string range $working_text 0 [string first "#### checks max" $working_text]-1]
    dict get [ixora::sta::report_problems $cut] problems
} -result {{report has no checks_max, checks_min, width, end section}}

test roundtrip-2.4 {an arc without a figure fails} -body {
    set at [string first "#### dcalc u_gate CLK GCLK" $working_text]
    set end [string first "#### " $working_text $at+1]
    set cut [string replace $working_text $at $end-1 "#### dcalc u_gate CLK GCLK max combinational\n\n"]
    dict get [ixora::sta::report_problems $cut] problems
} -result {{no report_dcalc figure for u_gate CLK -> GCLK (max)}}

test roundtrip-2.5 {a borrowing latch fails at no borrow and passes at the least one printed} -body {
    set at [string first "Endpoint: u_borrow_low (negative" $working_text]
    set block [string range $working_text $at [string first "slack (" $working_text $at]]
    regexp {(\S+)(\s+\S+\s+time borrowed from endpoint)} $block -> value tail
    lmap borrow {0.000000 0.000001} {
        set cut [string map [list "$value$tail" "$borrow$tail"] $working_text]
        dict get [ixora::sta::report_problems $cut] problems
    }
} -result {{{latch u_borrow_low borrows no time}} {}}

test roundtrip-2.6 {a path without its slack fails} -body {
    set at [string first "#### checks min" $working_text]
    set slack [string first "slack (" $working_text $at]
    set cut [string replace $working_text $slack $slack+5 "margin"]
    dict get [ixora::sta::report_problems $cut] problems
} -match glob -result {{a min path to * has no slack}}

test roundtrip-2.7 {no path at all fails} -body {
    regsub {(#### checks min\n).*?(?=#### width)} $working_text "\\1No paths found.\n" cut
    dict get [ixora::sta::report_problems $cut] problems
} -result {{no min path found} {no min path in the report}}

# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

test roundtrip-3.1 {first difference in either order and at either end} -body {
    list [ixora::sta::first_difference "a\nb\nc" "a\nb\nc"] \
        [ixora::sta::first_difference "a\nb\nc" "a\nx\nc"] \
        [ixora::sta::first_difference "a\nx\nc" "a\nb\nc"] \
        [ixora::sta::first_difference "a\nb" "a\nb\nc"] \
        [ixora::sta::first_difference "a\nb\nc" "a\nb"]
} -result {{} {2 b x} {2 x b} {3 {(end of report)} c} {3 c {(end of report)}}}

test roundtrip-3.2 {warnings name the library file, not the line} -body {
    list [ixora::sta::complaint_key "Warning 1162: a.lib line 1, delay_model polynomial not supported."] \
        [ixora::sta::complaint_key "Warning 1162: a.lib line 27, delay_model polynomial not supported."]
} -result {{Warning 1162: LIBRARY delay_model polynomial not supported.}\
    {Warning 1162: LIBRARY delay_model polynomial not supported.}}

test roundtrip-3.3 {two libraries of one file name get folders of their own} -body {
    file mkdir [file join $scratch second]
    set twin [file join $scratch second latch.lib]
    file copy -force $latch_lib $twin
    set folder [file join $scratch twins]
    set failures [ixora::sta::round_trip [list $latch_lib $twin] $folder]
    list $failures [llength [rows $folder]] \
        [lmap name {latch latch-2} {file isfile [file join $folder $name copy latch.lib]}]
} -result {{} 2 {1 1}}

# The lookup of u_borrow_high D -> Q falls between the first two rows and
# columns of cell_rise, so its first value is printed by report_dcalc.
# One unit in the sixth decimal is the least change the report shows.
test roundtrip-3.4 {a copy one unit off in one table value differs at that line} -body {
    set row [dlhq_rise_row $kit]
    set words [ixora::liberty::numbers $row]
    set first [lindex $words 0]
    set changed [format %.6f [expr {$first + 1e-6}]]
    set edited "\"[join [lreplace $words 0 0 $changed] {, }]\""
    set folder [file join $scratch faulty]
    with_faulty_writer $row $edited {
        set failures [ixora::sta::round_trip [list $latch_lib] $folder]
    }
    set expected [format {%s: reports differ at line * original "%s | %s *", copy "%s | %s *"} \
                      [ixora::sta::library_label $latch_lib] 0.018600 [format %.6f $first] 0.018600 $changed]
    list [llength $failures] [string match $expected [lindex $failures 0]] \
        [regexp {line \d+ differs$} [lindex [rows $folder] 0]]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

test roundtrip-4.1 {a library that does not exist fails} -body {
    set folder [file join $scratch missing]
    set missing [file join $scratch nokit.lib]
    set label [ixora::sta::library_label $missing]
    set failures [ixora::sta::round_trip [list $missing] $folder]
    list [expr {$failures eq [list "$label: library $missing not found"]}] \
        [regexp {^\S+nokit\.lib\s+-\s+-\s+-\s+-\s+not found$} [lindex [rows $folder] 0]] \
        [catch {ixora::sta::netlist_report $missing $folder} message] \
        [expr {$message eq "library $missing not found"}]
} -result {1 1 1 1}

test roundtrip-4.2 {a warning of the original fails once and both texts are still compared} -body {
    set warned [edited_file $latch_lib [file join $scratch warned.lib] \
                    "capacitive_load_unit (1, pf);" "capacitive_load_unit (1, qf);"]
    set folder [file join $scratch warned]
    set failures [ixora::sta::round_trip [list $warned] $folder]
    list [llength $failures] [lindex $failures 0] [lindex [rows $folder] 0]
} -match glob -result {1 {*/warned.lib: original: sta: Warning 1154: warned.lib line 6, capacitive_load_units are not ff or pf.} {*/warned.lib * identical}}

test roundtrip-4.3 {a warning only in the copy fails and differs} -body {
    set folder [file join $scratch copy_warned]
    with_faulty_writer "capacitive_load_unit (1, pf);" "capacitive_load_unit (1, qf);" {
        set failures [ixora::sta::round_trip [list $latch_lib] $folder]
    }
    set failures
} -match glob -result {{*/latch.lib: copy only: sta: Warning 1154: latch.lib line 6, capacitive_load_units are not ff or pf.} {*/latch.lib: reports differ at line 1: original "#### instances", copy "Warning 1154: *"}}

test roundtrip-4.4 {a library sta cannot time fails on both sides} -body {
    set bad [edited_file $latch_lib [file join $scratch polynomial.lib] \
                 "delay_model : table_lookup;" "delay_model : polynomial;"]
    set failures [ixora::sta::round_trip [list $bad] [file join $scratch polynomial]]
    list [string match {*/polynomial.lib: original: sta: Warning 1162: *} [lindex $failures 0]] \
        [llength [lsearch -all $failures {*: original: no max path in the report}]] \
        [llength [lsearch -all $failures {*: copy: no max path in the report}]] \
        [llength [lsearch -all $failures {*: copy only: *}]]
} -result {1 1 1 0}

test roundtrip-4.5 {a library sta cannot parse fails} -body {
    set bad [edited_file $latch_lib [file join $scratch broken.lib] "delay_model : table_lookup;" "delay_model : ;"]
    set failures [ixora::sta::round_trip [list $bad] [file join $scratch broken]]
    list [catch {ixora::sta::netlist_report $bad [file join $scratch broken_report]} message] \
        [string match "sta exited with status 1: Error: 164 broken.lib line 5, syntax error, log *" $message] \
        [string match "*/broken.lib: $bad:5: expected a value for 'delay_model' near ';'" [lindex $failures 0]] \
        [llength $failures]
} -result {1 1 1 1}

test roundtrip-4.6 {a latch function on an unknown pin fails} -body {
    set bad [edited_file $latch_lib [file join $scratch unknown_pin.lib] \
                 {function : "IQ";} {function : "IQ_missing";}]
    list [catch {ixora::sta::netlist_report $bad [file join $scratch unknown_pin]} message] $message
} -match glob -result {1 {*Warning 1130: unknown_pin.lib line *, function references unknown port IQ_missing.*}}

# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

test roundtrip-5.1 {the kit's typical library comes back identical} -body {
    set folder [file join $scratch kit]
    set failures [ixora::sta::round_trip [list $::kit_typ_lib] $folder]
    set log [ixora::char::read_text [file join $folder sg13g2_stdcell_typ_1p20V_25C original roundtrip.log]]
    list $failures [regexp {^\S+\s+84\s+96\s+310\s+\d+\s+identical$} [lindex [rows $folder] 0]] \
        [regexp -all -line {^dropped } $log]
} -result {{} 1 0}

cleanupTests
