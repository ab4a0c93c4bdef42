# ----------------------------------------------------------------------
# session.test    Tests of the ngspice session and its replies
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set fakes [file join $::cases ngspice]
set scratch [scratch_dir session]

# Runs SCRIPT against a session of the fake program NAME, which is
# closed and the real program restored whatever happens.
proc with_fake {name script} {
    set saved $ixora::spice::program
    set ixora::spice::program [file join $::fakes $name]
    set status [catch {
        set ::session [ixora::spice::start $::scratch]
        uplevel 1 $script
    } result]
    if {[info exists ::session]} {
        ixora::spice::stop $::session
        unset ::session
    }
    set ixora::spice::program $saved
    return -code $status $result
}

set reply {
    {No. of Data Rows : 583}
    {ngspice 12 -> meas tran v_start find v(q) at=5.562e-09}
    {v_start             =  5.430469e-08}
    {delay               =  1.449768e-10 targ=  5.716e-09 trig=  5.571e-09}
    {v_end               =  1.200000e+00}
}

# ----------------------------------------------------------------------
# Session with fake programs
# ----------------------------------------------------------------------

test session-1.1 {a clean reply comes back without the marker} -body {
    with_fake normal.sh {
        set first [ixora::spice::send $::session {{tran 1e-12 1e-8}}]
        set second [ixora::spice::send $::session {{tran 1e-12 1e-8}}]
        list [llength $first] [expr {$first eq $second}] [string match *@@* $first]
    }
} -result {5 1 0}

test session-1.2 {a clean reply parses} -body {
    with_fake normal.sh {
        ixora::spice::values [ixora::spice::send $::session {{tran 1e-12 1e-8}}] \
            {v_start delay v_end}
    }
} -result {v_start 5.430469e-08 delay 1.449768e-10 v_end 1.200000e+00}

test session-1.3 {a program that exits before the marker} -body {
    with_fake exits_early.sh {
        ixora::spice::send $::session {{tran 1e-12 1e-8}}
    }
} -returnCodes error -result "ngspice exited before the marker; last lines:\nCircuit: partial\nDoing analysis at TEMP = 25.000000"

test session-1.4 {an error line voids the run} -body {
    with_fake error_line.sh {
        ixora::spice::send $::session {{source cell.sp}}
    }
} -returnCodes error -match glob -result {ngspice: Error: unknown subcircuit sg13g2_dlhq_9 in line xdut*}

# The pipe and the batch runs share one scan, so a plain warning voids
# a pipe run as it voids a batch deck.
test session-1.7 {a plain warning voids the run} -body {
    with_fake warning_line.sh {
        ixora::spice::send $::session {{tran 1e-12 1e-8}}
    }
} -returnCodes error -match glob -result {ngspice: Warning: v_start: no such vector*}

test session-1.5 {output without end stops at the line limit} -setup {
    set saved $ixora::spice::line_limit
    set ixora::spice::line_limit 50
} -body {
    with_fake endless.sh {
        ixora::spice::send $::session {{tran 1e-12 1e-8}}
    }
} -cleanup {
    set ixora::spice::line_limit $saved
} -returnCodes error -result {ngspice wrote more than 50 lines without the marker}

test session-1.6 {a missing program} -body {
    with_fake missing.sh {}
} -returnCodes error -match glob -result {cannot start */missing.sh:*}

# ----------------------------------------------------------------------
# Reply values
# ----------------------------------------------------------------------

test session-2.1 {every name asked for} -body {
    ixora::spice::values $reply {v_end v_start}
} -result {v_start 5.430469e-08 v_end 1.200000e+00}

test session-2.2 {a missing name} -body {
    ixora::spice::values $reply {v_start slew}
} -returnCodes error -match glob -result "ngspice: measurement slew is missing\n*"

test session-2.3 {a name printed twice} -body {
    ixora::spice::values [concat $reply {{delay = 1.5e-10}}] {delay}
} -returnCodes error -result {ngspice: delay printed twice}

test session-2.4 {a value that is not a number} -body {
    ixora::spice::values {{delay = 1.2.3e-10}} {delay}
} -returnCodes error -result {ngspice: delay is not a number: delay = 1.2.3e-10}

test session-2.5 {a failed measurement is an error, never zero} -body {
    ixora::spice::values {{delay = failed}} {delay}
} -returnCodes error -match glob -result {ngspice: delay is not a number*}

# Standard error shares the pipe, so a message can cut into a number.
test session-2.6 {a number cut short by other output is not a number} -body {
    ixora::spice::values {{delay               =  1.449768e-1Note: time step reduced}} {delay}
} -returnCodes error -match glob -result {ngspice: delay is not a number*}

test session-2.7 {names in capitals} -body {
    ixora::spice::values {{DELAY = 1.5e-10}} {delay}
} -result {delay 1.5e-10}

test session-2.8 {a failed measurement line is a complaint} -body {
    ixora::spice::complaints [list \
        " .meas tran q_rise trig v(clk) val=0.6 rise=2 targ v(borrow) val=0.6 rise=1 failed!"]
} -match glob -result {*q_rise*failed!*}

test session-2.9 {a clean reply has no complaint} -body {
    ixora::spice::complaints $reply
} -result {}

# ----------------------------------------------------------------------
# Subcircuit ports
# ----------------------------------------------------------------------

test session-4.1 {a header continued on + lines keeps every port} -body {
    ixora::spice::cell_ports [file join $::cases spice continued.sp] nokit_latch
} -result {Q D GATE VDD VSS}

test session-4.2 {parameters after the ports are not ports} -body {
    set ports [ixora::spice::subckt_ports [file join $::cases spice continued.sp]]
    list [dict get $ports nokit_inv] [dict get $ports nokit_buf]
} -result {{Y A VDD VSS} {X A VDD VSS}}

test session-4.3 {a cell that the netlist lacks} -body {
    ixora::spice::cell_ports [file join $::cases spice continued.sp] nokit_dlhq_1
} -returnCodes error -result {cell nokit_dlhq_1 is not in the kit netlist}

test session-4.4 {a netlist without subcircuits} -body {
    ixora::spice::subckt_ports [file join $::cases ngspice normal.sh]
} -returnCodes error -match glob -result {no .subckt line in *normal.sh}

test session-4.5 {a missing netlist} -body {
    ixora::spice::subckt_ports [file join $::cases spice nokit.sp]
} -returnCodes error -match glob -result {file not found: *nokit.sp}

# The characterisation deck takes its ports from the same reader. The
# kit here is a folder of its own that holds only the test netlist.
test session-4.6 {the cell deck lists the ports of a continued header} -setup {
    set saved_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [scratch_dir session_kit]
    set spice [file join $::env(PDK_ROOT) nokit libs.ref sg13g2_stdcell spice]
    file mkdir $spice
    file copy [file join $::cases spice continued.sp] [file join $spice sg13g2_stdcell.spice]
} -body {
    set entry [dict replace $::typ_corner kit nokit]
    set recipe {cell nokit_latch pins {Q output D input GATE input}}
    set deck [ixora::char::cell_deck $recipe $entry]
    lsearch -inline [split $deck \n] xdut*
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -result {xdut q d gate vdd vss nokit_latch}

# ----------------------------------------------------------------------
# Real session
# ----------------------------------------------------------------------

# The start-up moves write 1 before the GATE rise with D high, so Q never
# rises and the run must stop.
test session-3.1 {a wrong start state stops the delay run} -setup {
    set corner [ixora::char::corner typ_1p20V_25C]
    set header [ixora::char::corner_header $corner]
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set context [ixora::char::open_cell $header $recipe $corner [file join $scratch dlhq]]
    set arc {related GATE pin Q type rising_edge sense non_unate}
} -body {
    set good [ixora::char::delay_point $context $arc \
        {side {D 1} edge rise start 0 output_edge rise} 0.0186 0.001]
    set status [catch {
        ixora::char::delay_point $context $arc \
            {side {D 1} edge rise start 1 output_edge rise} 0.0186 0.001
    } message]
    list [expr {[dict get $good delay] > 0.05 && [dict get $good delay] < 0.5}] $status \
        [regexp {out of interval|not within 10 %} $message]
} -cleanup {
    ixora::char::close_cell $context
} -result {1 1 1}

test session-3.2 {a start state with the output at the wrong rail} -setup {
    set corner [ixora::char::corner typ_1p20V_25C]
    set header [ixora::char::corner_header $corner]
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    set context [ixora::char::open_cell $header $recipe $corner [file join $scratch dlhq]]
    set arc {related GATE pin Q type rising_edge sense non_unate}
} -body {
    ixora::char::delay_point $context $arc \
        {side {D 0} edge rise start 0 output_edge fall} 0.0186 0.001
} -cleanup {
    ixora::char::close_cell $context
} -returnCodes error -match regexp -result {out of interval|not within 10 %}

cleanupTests
