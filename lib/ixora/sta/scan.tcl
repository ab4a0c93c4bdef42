# ----------------------------------------------------------------------
# scan.tcl    Scan chain setup and hold checks in OpenSTA
# ----------------------------------------------------------------------

namespace eval ixora::sta {
    variable scan_design scan_chain
    variable scan_cell   sg13g2_sdfbbp_1
    variable scan_flops  {ff0 ff1 ff2}
    variable scan_pins   {D SCD SCE}
}

# Times the hand-written chain of three scan flops with the written
# library, and reads one setup and one hold check at D, SCD and SCE of
# each flop. Every instance must link to the library, and a warning or
# error of OpenSTA fails the proof.
proc ixora::sta::prove_scan {corner library folder} {
    variable scan_design
    variable scan_cell
    variable scan_flops
    variable scan_pins
    variable designs

    file mkdir $folder
    set folder [file normalize $folder]
    set library [file normalize $library]
    set failures {}
    set checks {}
    set netlist [file join $designs $scan_design.v]
    set sdc [file join $designs $scan_design.sdc]
    foreach path [list $library $netlist $sdc] {
        if {![file isfile $path]} {
            lappend failures "$path not found"
        }
    }
    if {![llength $failures]} {
        attempt failures library {Scan_library $library}
    }
    if {[llength $failures]} {
        return [Finish_scan $folder $library $checks $failures]
    }
    set instances [read_netlist $netlist]

    # one report an endpoint, so each holds the two checks of one pin
    set dir [file join $folder sta]
    file mkdir $dir
    set links [file join $dir links.txt]
    set fields {-format full -fields {fanout cap slew} -digits 6}
    set lines [package_lines]
    lappend lines [list read_liberty $library] [list read_verilog $netlist] \
        [list link_design $scan_design] [list ixora::sta::write_links $links] \
        [list read_sdc $sdc] [list check_setup -verbose]
    set reports {}
    foreach flop $scan_flops {
        foreach pin $scan_pins {
            set report [file join $dir $flop.$pin.rpt]
            dict set reports $flop/$pin $report
            file delete -force $report
            lappend lines "report_checks -to [list $flop/$pin] -path_delay max $fields > [list $report]" \
                "report_checks -to [list $flop/$pin] -path_delay min $fields >> [list $report]"
        }
    }
    file delete -force $links
    set script [file join $dir scan.tcl]
    ixora::char::write_atomic $script "[join $lines \n]\n"
    set log [file join $dir scan.log]
    if {[catch {run_script $script $dir $log "library $library"} message]} {
        return [Finish_scan $folder $library $checks [list "sta: $message"]]
    }
    if {![file isfile $links]} {
        return [Finish_scan $folder $library $checks [list "sta: no link list written, see $log"]]
    }
    set failures [check_links $instances [ixora::char::read_text $links] $library]

    # checks at every scan pin
    dict for {endpoint report} $reports {
        lassign [split $endpoint /] flop pin
        if {![file isfile $report]} {
            lappend failures "sta: no report for $endpoint, see $log"
            continue
        }
        set text [ixora::char::read_text $report]
        set found [complaints $text]
        if {[llength $found]} {
            lappend failures "sta complained: [lindex $found 0], see $report"
            continue
        }
        if {[catch {gate_checks $text $flop $pin $report} pair]} {
            lappend failures "sta: $pair"
            continue
        }
        dict set checks $endpoint $pair
    }
    return [Finish_scan $folder $library $checks $failures]
}

proc ixora::sta::Scan_library {library} {
    variable scan_cell
    set tree [ixora::liberty::read_file $library]
    set cell [ixora::liberty::find_first $tree cell $scan_cell]
    if {$cell eq ""} {
        error "the library has no scan flop $scan_cell"
    }
    if {[ixora::liberty::find_first $cell ff] eq ""} {
        error "$scan_cell has no ff group"
    }
}

proc ixora::sta::Finish_scan {folder library checks failures} {
    variable scan_design
    set lines [list "Scan chain checks, OpenSTA" "" \
        [format "%-16s %s" library $library] [format "%-16s %s" design $scan_design]]
    if {[dict size $checks]} {
        lappend lines "" [format "%-12s %-6s %-28s %11s %11s" endpoint check startpoint "time (ns)" "slack (ns)"]
        dict for {endpoint pair} $checks {
            foreach check {setup hold} {
                set figures [dict get $pair $check]
                lappend lines [format "%-12s %-6s %-28s %11s %11s" $endpoint $check \
                    [dict get $figures startpoint] [figure %.4f [dict get $figures margin]] \
                    [figure %.4f [dict get $figures slack]]]
            }
        }
    }
    lappend lines "" {*}[failure_lines $failures]
    ixora::char::write_atomic [file join $folder scan.report] "[join $lines \n]\n"
    return $failures
}
