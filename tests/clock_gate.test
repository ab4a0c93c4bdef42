# ----------------------------------------------------------------------
# clock_gate.test    Clock gate trials and references in ngspice
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set header     [ixora::char::corner_header $::typ_corner]
set recipe     [ixora::char::recipe sg13g2_lgcp_1]
set setup      {pin GATE related CLK kind setup history held}
set context    [ixora::char::open_cell $header $recipe $::typ_corner [scratch_dir clock_gate]]

proc reference {data_slew clock_slew} {
    ixora::char::reference_time $::context $::setup rise $data_slew $clock_slew
}

proc search {reference data_slew clock_slew} {
    set try [list ::ixora::char::constraint_trial $::context $::setup rise $data_slew $clock_slew $reference]
    lindex [ixora::char::bisect $try 0.12 0.1] 0
}

# ----------------------------------------------------------------------
# Reference timed from CLK
# ----------------------------------------------------------------------

# GCLK follows CLK, so the reference grows with the CLK slew and a
# reference shared along CLK slews would be wrong.
test gate-ref-1.1 {references at the first and last CLK slew differ by more than 10 %} -body {
    set first [reference 0.0186 0.0186]
    set last [reference 0.0186 2.5074]
    list [expr {$last > 1.1 * $first}] [format %.1f [expr {$first * 1e3}]] [format %.1f [expr {$last * 1e3}]]
} -match glob -result {1 * *}

# Shared along the GATE slews of a column, the reference of the first
# row serves a point of a later row.
test gate-ref-1.2 {a setup from the shared reference equals one from its own within 0.5 ps} -body {
    set shared [search [reference 0.0186 0.347] 0.0913 0.347]
    set own [search [reference 0.0913 0.347] 0.0913 0.347]
    expr {abs($shared - $own) <= 0.0005 ? "equal" : "differ by [expr {($shared - $own) * 1e3}] ps"}
} -result equal

test gate-ref-1.3 {a reference from the first CLK slew stops the search at a later one} -body {
    search [reference 0.0186 0.0186] 0.0913 0.347
} -returnCodes error -match glob -result {the bracket never brackets: pass none*}

# ----------------------------------------------------------------------
# Disabled trial
# ----------------------------------------------------------------------

proc quiet {offset} {
    ixora::char::constraint_trial $::context $::setup fall 0.0186 0.0186 {} $offset
}

test gate-quiet-1.1 {GATE falling long before CLK keeps GCLK low, long after lets it pulse} -body {
    list [quiet 0.5] [quiet -0.5]
} -result {1 0}

ixora::char::close_cell $context
cleanupTests
