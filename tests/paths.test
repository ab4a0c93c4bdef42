# ----------------------------------------------------------------------
# paths.test    Mapping and timed-path proof of the latch pipeline
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set scratch [scratch_dir paths]
set pipeline [file join $::project designs]


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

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

# the written library of the default corner; a missing one fails
proc written_library {} {
    set library [file join $::project liberty ixora_typ_1p20V_25C.lib]
    if {![file exists $library]} {
        error "written library $library is missing"
    }
    return $library
}

proc mapped {} {
    set netlist [file join $::scratch mapped yosys pipeline.v]
    if {![file exists $netlist]} {
        ixora::sta::synthesise_pipeline [written_library] [file join $::scratch mapped]
    }
    return $netlist
}

# A short path report in the form sta writes. The numbers are made up.
set report {Startpoint: launch (rising edge-triggered flip-flop clocked by clk)
Endpoint: borrow (negative level-sensitive latch clocked by clk)
Path Group: clk
Path Type: max

Fanout         Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------------
                      0.050000    0.000000    0.000000   clock clk (rise edge)
                                  0.000000    0.000000   clock network delay (ideal)
                      0.050000    0.000000    0.000000 ^ launch/CLK (cell_flop)
     1    0.003000    0.030000    0.250000    0.250000 ^ launch/Q (cell_flop)
     1    0.002000    0.020000    0.100000    0.350000 v logic/Y (cell_gate)
                      0.020000    0.000000    0.350000 v borrow/D (cell_latch)
                                              0.350000   data arrival time

                      0.050000    0.200000    0.200000   clock clk (fall edge)
                                  0.000000    0.200000   clock network delay (ideal)
                                  0.000000    0.200000   clock reconvergence pessimism
                                              0.200000 v borrow/GATE_N (cell_latch)
                                  0.150000    0.350000   time borrowed from endpoint
                                              0.350000   data required time
---------------------------------------------------------------------------------------------
                                              0.350000   data required time
                                             -0.350000   data arrival time
---------------------------------------------------------------------------------------------
                                              0.000000   slack (MET)

Time Borrowing Information
----------------------------------------------
clk pulse width                         3.8000
library setup time                     -0.0900
----------------------------------------------
max time borrow                         3.7100
actual time borrow                      0.1500
----------------------------------------------
}

# ----------------------------------------------------------------------
# Comparison limit
# ----------------------------------------------------------------------

test paths-1.1 {sta just inside 10 % above ngspice passes} -body {
    ixora::sta::within 1.0999 1.0
} -result 1

test paths-1.2 {sta just past 10 % above ngspice fails} -body {
    ixora::sta::within 1.1001 1.0
} -result 0

test paths-1.3 {sta just inside 10 % below ngspice passes} -body {
    ixora::sta::within 0.9001 1.0
} -result 1

test paths-1.4 {sta just past 10 % below ngspice fails} -body {
    ixora::sta::within 0.8999 1.0
} -result 0

test paths-1.5 {error is signed and relative to ngspice} -body {
    list [format %.2f [ixora::sta::error_pct 0.55 0.5]] \
         [format %.2f [ixora::sta::error_pct 0.45 0.5]]
} -result {10.00 -10.00}

# ----------------------------------------------------------------------
# Path reports
# ----------------------------------------------------------------------

test paths-2.1 {arrival, borrow and the pins of the data side} -body {
    set path [ixora::sta::read_report $report]
    list [dict get $path arrival] [dict get $path borrowed] \
         [lmap pin [dict get $path pins] {dict get $pin pin}] \
         [dict get [lindex [dict get $path pins] 1] fanout]
} -result {0.350000 0.150000 {launch/CLK launch/Q logic/Y borrow/D} 1}

test paths-2.2 {a report without the arrival line fails} -body {
    set lines [lsearch -all -inline -not [split $report \n] {*  0.350000   data arrival time}]
    ixora::sta::read_report [join $lines \n] short.rpt
} -returnCodes error -result {no data arrival time line in short.rpt}

test paths-2.3 {an unknown line fails} -body {
    set text [string map {{clock reconvergence pessimism} {clock uncertainty}} $report]
    ixora::sta::read_report $text odd.rpt
} -returnCodes error -match glob -result {unparsed line in odd.rpt: *clock uncertainty}

test paths-2.4 {a report without a path fails} -body {
    ixora::sta::read_report "No paths found.\n" empty.rpt
} -returnCodes error -result {no path in empty.rpt}

# ----------------------------------------------------------------------
# Mapping and link
# ----------------------------------------------------------------------

test paths-4.1 {the latch map sends both latches to the library cells} -body {
    set cells [lsort [lmap {name instance} [ixora::sta::read_netlist [mapped]] {
        dict get $instance cell
    }]]
    set borrow [dict get [ixora::sta::read_netlist [mapped]] \
                    [lindex [ixora::sta::roles [ixora::sta::read_netlist [mapped]]] 1]]
    list $cells [dict get $borrow pins RESET_B]
} -result {{sg13g2_buf_1 sg13g2_dfrbp_2 sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_inv_1 sg13g2_nand2_1} 1'h1}

test paths-4.2 {a planted Yosys warning fails the synthesis} -body {
    set text [slurp [file join $pipeline pipeline.v]]
    set text [string map {{    logic borrow;} "    logic borrow;\n    logic spare;\n    assign spare = 8'd300;"} $text]
    set rtl [spit [file join $scratch warned.v] $text]
    ixora::sta::synthesise_pipeline [written_library] [file join $scratch warned] $rtl
} -returnCodes error -match glob -result {*warning: vector literal too large*}

test paths-4.3 {an instance of a cell outside the library fails the link} -body {
    set text [string map {{sg13g2_inv_1 } {ixora_made_up_cell }} [slurp [mapped]]]
    set netlist [spit [file join $scratch unlinked.v] $text]
    set design [ixora::sta::read_netlist $netlist]
    set timed [ixora::sta::time_paths [written_library] $netlist $design [file join $scratch unlinked]]
    lsearch -inline -glob [dict get $timed failures] link:*
} -match glob -result {link: instance * (ixora_made_up_cell) has no cell in *ixora_typ_1p20V_25C.lib}

test paths-4.4 {a cell linked from another library fails} -body {
    ixora::sta::check_links {u1 {cell inv pins {}}} {u1 inv /nokit/other.lib} /nokit/written.lib
} -result {{link: instance u1 (inv) is linked to /nokit/other.lib}}

cleanupTests
