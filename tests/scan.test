# ----------------------------------------------------------------------
# scan.test    Scan chain checks in OpenSTA
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set scratch [scratch_dir scan]

proc report_lines {folder} {
    split [ixora::char::read_text [file join $folder scan.report]] \n
}

# The kit's library of the corner times every scan pin of the chain, so
# the reading of the reports is tried on a library that has them all.
test scan-4.1 {a setup and a hold check at D, SCD and SCE of each flop} -body {
    set folder [file join $scratch kit]
    set failures [ixora::sta::prove_scan $::typ_corner $::kit_typ_lib $folder]
    set lines [report_lines $folder]
    list $failures [llength [lsearch -all -regexp $lines {^ff[0-2]/(D|SCD|SCE) +(setup|hold) }]] \
        [lindex [lsearch -inline -regexp $lines {^ff1/SCD +setup}] 2]
} -result {{} 18 ff0}

test scan-4.2 {a library without the scan flop fails} -body {
    set folder [file join $scratch no_cell]
    set library [file join $::cases compare kit_small.lib]
    set failures [ixora::sta::prove_scan $::typ_corner $library $folder]
    list [llength $failures] [lindex $failures 0]
} -result {1 {library: the library has no scan flop sg13g2_sdfbbp_1}}

test scan-4.3 {a missing library fails} -body {
    set folder [file join $scratch missing]
    set failures [ixora::sta::prove_scan $::typ_corner [file join $scratch nokit.lib] $folder]
    lindex $failures 0
} -match glob -result {*nokit.lib not found}

# A library whose scan flop lacks the SCE checks leaves no check at SCE,
# and each of those endpoints fails.
test scan-4.4 {a scan flop without its SCE checks fails at every SCE} -body {
    set folder [file join $scratch no_sce]
    set library [file join $scratch no_sce.lib]
    set text [ixora::char::read_text $::kit_typ_lib]
    set cell [string first "cell (\"sg13g2_sdfbbp_1\")" $text]
    if {$cell < 0} { set cell [string first "cell (sg13g2_sdfbbp_1)" $text] }
    set pin [string first "pin (SCE)" $text $cell]
    set timing [string first "timing ()" $text $pin]
    set stop [string first "pin (SET_B)" $text $pin]
    if {$cell < 0 || $pin < 0 || $timing < 0 || $timing > $stop} {
        error "the kit library has no SCE timing of sg13g2_sdfbbp_1"
    }
    # the SCE pin keeps its attributes up to its first timing group
    ixora::char::write_atomic $library "[string range $text 0 $timing-1]\}\n    [string range $text $stop end]"
    set failures [ixora::sta::prove_scan $::typ_corner $library $folder]
    list [llength $failures] [llength [lsearch -all -glob $failures {*SCE*}]]
} -result {3 3}

cleanupTests
