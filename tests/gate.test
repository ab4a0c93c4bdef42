# ----------------------------------------------------------------------
# gate.test    Clock gate mapping and its GATE checks
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set scratch [scratch_dir gate]
set gate_cases [file join $::cases gate]
set case_library [file join $gate_cases gate.lib]

set gate  {cell sg13g2_lgcp_1 clock CLK enable GATE output GCLK}
set flops {sg13g2_dfrbp_2 CLK}

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc case_text {name} {
    ixora::char::read_text [file join $::gate_cases $name]
}

# A replaced text must occur once, to keep an edit off the wrong line.
proc edited_case {name copy edits} {
    set text [case_text $name]
    foreach {old new} $edits {
        set rest [string map [list $old {}] $text]
        set count [expr {([string length $text] - [string length $rest]) / [string length $old]}]
        if {$count != 1} {
            error "\"$old\" occurs $count times in $name"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $copy]
    ixora::char::write_atomic $path $text
    return $path
}

proc netlist_check {name {count 1}} {
    set instances [ixora::sta::read_netlist [file join $::gate_cases $name]]
    ixora::sta::check_gating $instances $::gate $::flops $count clk
}

proc edited_netlist_check {edits} {
    set path [edited_case gated.v edited.v $edits]
    ixora::sta::check_gating [ixora::sta::read_netlist $path] $::gate $::flops 1 clk
}

proc slacks {checks} {
    list [dict get $checks setup slack] [dict get $checks hold slack] \
         [dict get $checks setup margin] [dict get $checks hold margin]
}

# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

test gate-1.1 {the gate pins come from the clock gate flags, each flop with its clock pin} -body {
    ixora::sta::gate_library $case_library
} -result {gate {cell sg13g2_lgcp_1 clock CLK enable GATE output GCLK} flops {case_dfrbp CLK}}

test gate-1.2 {a library without the clock gate fails plainly} -body {
    ixora::sta::gate_library [file join $::cases liberty latches.lib]
} -returnCodes error -result {the library has no clock gate cell sg13g2_lgcp_1}

test gate-1.3 {a gate without clock_gating_integrated_cell fails} -body {
    ixora::sta::gate_library [edited_case gate.lib no_icg.lib \
        [list "    clock_gating_integrated_cell : \"latch_posedge\";\n" {}]]
} -returnCodes error -match glob -result {sg13g2_lgcp_1 is not written as a latch_posedge integrated clock gate *}

test gate-1.4 {a gate without an enable flag fails} -body {
    ixora::sta::gate_library [edited_case gate.lib no_enable.lib \
        [list "      clock_gate_enable_pin : true;\n" {}]]
} -returnCodes error -result {sg13g2_lgcp_1 has 0 pins with clock_gate_enable_pin, not one}

test gate-1.5 {a gate with two pins flagged as its clock fails} -body {
    ixora::sta::gate_library [edited_case gate.lib two_clocks.lib \
        [list "      clock_gate_enable_pin : true;\n" \
              "      clock_gate_enable_pin : true;\n      clock_gate_clock_pin : true;\n"]]
} -returnCodes error -result {sg13g2_lgcp_1 has 2 pins with clock_gate_clock_pin, not one}

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

test gate-2.1 {one gate with both flops on its GCLK passes} -body {
    netlist_check gated.v
} -result {gates icg output GCLK flops {bit0 bit1}}

test gate-2.2 {a netlist with no gate fails} -body {
    netlist_check no_gate.v
} -returnCodes error -result {expected 1 sg13g2_lgcp_1 instances, found 0}

test gate-2.3 {a netlist with two gates fails} -body {
    netlist_check two_gates.v
} -returnCodes error -result {expected 1 sg13g2_lgcp_1 instances, found 2}

test gate-2.4 {two gates pass where two are expected} -body {
    netlist_check two_gates.v 2
} -result {gates {icg icg_1} output GCLK flops {bit0 bit1}}

test gate-2.5 {one gate fails where two are expected} -body {
    netlist_check gated.v 2
} -returnCodes error -result {expected 2 sg13g2_lgcp_1 instances, found 1}

test gate-2.6 {a flop clocked straight from clk fails} -body {
    netlist_check flop_on_clk.v
} -returnCodes error -result {flop bit1 (sg13g2_dfrbp_2) is clocked from "clk", not from the GCLK of a sg13g2_lgcp_1}

test gate-2.7 {a gate with its enable tied high fails} -body {
    edited_netlist_check {.GATE(load) .GATE(1'h1)}
} -returnCodes error -result {sg13g2_lgcp_1 icg has GATE tied to 1'h1}

test gate-2.8 {a gate clocked from another net fails} -body {
    edited_netlist_check {{.CLK(clk),
    .GATE} {.CLK(load),
    .GATE}}
} -returnCodes error -result {sg13g2_lgcp_1 icg takes CLK from load, not from the clock port clk}

test gate-2.9 {a gate with no flop in the netlist fails} -body {
    edited_netlist_check {{sg13g2_dfrbp_2 bit0} {case_buf bit0} {sg13g2_dfrbp_2 bit1} {case_buf bit1}}
} -returnCodes error -result {no flop in the netlist}

# ----------------------------------------------------------------------
# Report of the GATE checks
# ----------------------------------------------------------------------

test gate-3.1 {slacks and times read with the setup check first} -body {
    slacks [ixora::sta::gate_checks [case_text setup_hold.rpt] icg GATE]
} -result {3.268766 0.557183 0.131234 0.042817}

test gate-3.2 {slacks and times read with the hold check first} -body {
    slacks [ixora::sta::gate_checks [case_text hold_setup.rpt] icg GATE]
} -result {3.268766 0.557183 0.131234 0.042817}

test gate-3.3 {a report whose path ends at a flop fails} -body {
    ixora::sta::gate_checks [case_text flop_only.rpt] icg GATE flop.rpt
} -returnCodes error -result {a path in flop.rpt ends at bit0/D, not at icg/GATE}

test gate-3.4 {a report without a path fails} -body {
    ixora::sta::gate_checks "No paths found.\nNo paths found.\n" icg GATE empty.rpt
} -returnCodes error -result {no path in empty.rpt}

test gate-3.5 {a report without the hold check fails} -body {
    ixora::sta::gate_checks [case_text setup_only.rpt] icg GATE setup.rpt
} -returnCodes error -result {no hold check at icg/GATE in setup.rpt}

test gate-3.6 {a report without the setup check fails} -body {
    set text [case_text hold_setup.rpt]
    set hold [string range $text 0 [string last Startpoint: $text]-1]
    ixora::sta::gate_checks $hold icg GATE hold.rpt
} -returnCodes error -result {no setup check at icg/GATE in hold.rpt}

test gate-3.7 {two setup checks fail} -body {
    set text [case_text setup_hold.rpt]
    set setup [string range $text 0 [string last Startpoint: $text]-1]
    ixora::sta::gate_checks $setup$text icg GATE twice.rpt
} -returnCodes error -result {more than one setup check at icg/GATE in twice.rpt}

test gate-3.8 {a setup time on a min path fails} -body {
    set text [string map {{Path Type: max} {Path Type: min}} [case_text setup_only.rpt]]
    ixora::sta::gate_checks $text icg GATE swapped.rpt
} -returnCodes error -result {the setup check at icg/GATE in swapped.rpt is on a min path, not a max path}

test gate-3.9 {a garbled line fails} -body {
    set text [string map {{slack (MET)} {slack (UNKNOWN)}} [case_text setup_hold.rpt]]
    ixora::sta::gate_checks $text icg GATE garbled.rpt
} -returnCodes error -match glob -result {unparsed line in garbled.rpt: 3.268766 * slack (UNKNOWN)}

test gate-3.10 {a path without its library time fails} -body {
    set text [case_text setup_hold.rpt]
    set lines [lsearch -all -inline -not [split $text \n] {*library hold time}]
    ixora::sta::gate_checks [join $lines \n] icg GATE bare.rpt
} -returnCodes error -result {a path to icg/GATE in bare.rpt has no library setup or hold time}

# The recovery and removal of a release, read from the report of the
# made-up flop interp_dfr (tests/cases/sta/interp.lib) at its grid corner
# of 0.05 ns RESET_B and 0.08 ns CLK slew: recovery 0.150 ns, printed
# negated, and removal -0.060 ns, printed as it is.
test gate-3.11 {recovery and removal checks of a release} -body {
    set checks [ixora::sta::gate_checks [case_text recovery_removal.rpt] u1 RESET_B \
        recovery.rpt {recovery removal}]
    list [dict get $checks recovery margin] [dict get $checks recovery slack] \
        [dict get $checks recovery type] [dict get $checks removal margin] \
        [dict get $checks removal slack] [dict get $checks removal type]
} -result {0.15 3.350000 max -0.060000 0.560000 min}

test gate-3.12 {a release read as a setup and a hold fails, and so does a lone recovery} -body {
    set text [case_text recovery_removal.rpt]
    set recovery [string range $text 0 [string last Startpoint: $text]-1]
    list [catch {ixora::sta::gate_checks $text u1 RESET_B recovery.rpt} first] $first \
        [catch {ixora::sta::gate_checks $recovery u1 RESET_B lone.rpt {recovery removal}} second] $second
} -result {1 {a path to u1/RESET_B in recovery.rpt has no library setup or hold time} 1 {no removal check at u1/RESET_B in lone.rpt}}

# ----------------------------------------------------------------------
# Yosys and OpenSTA on the case library
# ----------------------------------------------------------------------

proc mapped_case {} {
    set folder [file join $::scratch mapped]
    set netlist [file join $folder yosys gated.v]
    if {![file exists $netlist]} {
        ixora::sta::synthesise $::case_library $folder gated \
            [file join $::project designs gated.v] \
            [list [list clockgate -liberty $::case_library]]
    }
    return $netlist
}

proc case_roles {netlist} {
    set cells [ixora::sta::gate_library $::case_library]
    ixora::sta::check_gating [ixora::sta::read_netlist $netlist] \
        [dict get $cells gate] [dict get $cells flops] 1 clk
}

test gate-4.1 {the load enable maps to one gate with the four flops on GCLK} -body {
    set roles [case_roles [mapped_case]]
    list [ixora::sta::cell_counts [ixora::sta::read_netlist [mapped_case]]] \
         [llength [dict get $roles flops]]
} -result {{case_dfrbp 4 sg13g2_lgcp_1 1} 4}

# The times are the case tables at 0.05 ns on both axes, so the hold
# comes from hold_rising and not from the setup table.
test gate-4.2 {sta gives a setup and a hold check at GATE from their own tables} -body {
    set netlist [mapped_case]
    set instances [ixora::sta::read_netlist $netlist]
    set gate_name [lindex [dict get [case_roles $netlist] gates] 0]
    set timed [ixora::sta::time_gate $case_library $netlist $instances $gate_name GATE \
                   [file join $scratch timed]]
    list [dict get $timed failures] [slacks [dict get $timed checks]] \
         [dict get $timed checks setup end_kind]
} -result {{} {3.376897 0.471525 0.123103 0.028475} {rising clock gating-check end-point clocked by clk}}

test gate-4.3 {a flop without its clock makes check_setup warn, which fails} -body {
    set netlist [file join $scratch unclocked.v]
    set text [ixora::char::read_text [mapped_case]]
    set first [string first {.CLK(clk_sg13g2_lgcp_1_CLK_GCLK)} $text]
    ixora::char::write_atomic $netlist [string replace $text $first \
        [expr {$first + [string length {.CLK(clk_sg13g2_lgcp_1_CLK_GCLK)}] - 1}] {.CLK()}]
    set instances [ixora::sta::read_netlist $netlist]
    set timed [ixora::sta::time_gate $case_library $netlist $instances \
                   clk_sg13g2_lgcp_1_CLK GATE [file join $scratch unclocked]]
    dict get $timed failures
} -match glob -result {{sta: sta complained: Warning: There is 1 unclocked register/latch pin.*}}

test gate-4.4 {a missing sta fails} -setup {
    set saved $ixora::sta::program
    set ixora::sta::program [file join $scratch missing_sta]
} -body {
    set netlist [mapped_case]
    set timed [ixora::sta::time_gate $case_library $netlist [ixora::sta::read_netlist $netlist] \
                   clk_sg13g2_lgcp_1_CLK GATE [file join $scratch missing]]
    dict get $timed failures
} -cleanup {
    set ixora::sta::program $saved
} -match glob -result {{sta: *missing_sta not found on PATH}}

test gate-4.5 {a library without the gate stops the proof and is reported} -body {
    set folder [file join $scratch no_gate]
    set failures [ixora::sta::prove_gating $::typ_corner [file join $::cases liberty latches.lib] $folder]
    list $failures [string match "*1 failures*no clock gate cell*" \
                        [ixora::char::read_text [file join $folder gate.report]]]
} -result {{{library: the library has no clock gate cell sg13g2_lgcp_1}} 1}

cleanupTests
