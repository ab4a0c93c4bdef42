# ----------------------------------------------------------------------
# pending.test    Rows of the list of unmet figures
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set pending_cases [file join $::cases pending]

proc pending_case {name args} {
    ixora::char::pending_problems [file join $::pending_cases $name] \
        [lmap report $args {file join $::pending_cases $report}]
}

test pending-1.1 {project and sign-off rows are read} -body {
    llength [ixora::char::read_pending [file join $pending_cases good]]
} -result 2

test pending-1.2 {a clean list has no problem} -body {
    pending_case good
} -result {}

test pending-1.3 {a proof row is an accuracy check} -body {
    pending_case accuracy
} -result {{accuracy check open:proof/constraints stands on the list}}

test pending-1.4 {a kit median goal row is an accuracy check} -body {
    pending_case goal
} -result {{accuracy check ixora:goals:kit_median_error_typ_1p20V_25C_constraints_pct stands on the list}}

test pending-1.5 {a row without a reason fails} -body {
    pending_case no_reason
} -returnCodes error -match glob -result {*no_reason:1: a row needs a key and a reason}

test pending-1.6 {a project row whose reason lacks open: or tool: fails} -body {
    pending_case bad_reason
} -returnCodes error -match glob -result {*bad_reason:1: the reason of a project row*}

test pending-1.7 {a group left out of the library must be listed} -body {
    pending_case good omitted.report
} -result {{omitted.report leaves out sg13g2_inv_1 delay_A_Y_combinational, which open:omitted/sg13g2_inv_1/delay_A_Y_combinational does not list}}

test pending-1.8 {a listed group left out passes} -body {
    pending_case omitted_listed omitted.report
} -result {}

test pending-1.9 {a missing report fails} -body {
    pending_case good missing.report
} -returnCodes error -match glob -result {*missing.report*}

test pending-2.1 {the project's list holds no accuracy check} -body {
    ixora::char::pending_problems [file join $::project signoff pending] \
        [glob -nocomplain [file join $::project lib *.report]]
} -result {}

cleanupTests
