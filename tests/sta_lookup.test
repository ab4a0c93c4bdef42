# ----------------------------------------------------------------------
# sta_lookup.test    OpenSTA lookup on tables with distinct corners
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set library [file join $::cases sta interp.lib]
set scratch [scratch_dir sta_lookup]

testConstraint kit [file exists $::kit_typ_lib]

# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

proc near {expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 1e-5}
}
customMatch near near

proc dlh {kind edge dataslew clockslew} {
    ixora::sta::constraint $::library interp_dlh D GATE $kind $edge \
        $dataslew $clockslew $::scratch
}

proc dll {kind edge dataslew clockslew} {
    ixora::sta::constraint $::library interp_dll D GATE_N $kind $edge \
        $dataslew $clockslew $::scratch
}

# A replaced text must occur once in the library, to keep an edit off the
# wrong table.
proc edited_copy {name edits} {
    set channel [open $::library r]
    set text [read $channel]
    close $channel
    foreach {old new} $edits {
        set rest [string map [list $old {}] $text]
        set count [expr {([string length $text] - [string length $rest]) / [string length $old]}]
        if {$count != 1} {
            error "\"$old\" occurs $count times in $::library"
        }
        set text [string map [list $old $new] $text]
    }
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------
# Buffer delay, cell_rise and cell_fall
# ----------------------------------------------------------------------

test sta_lookup-1.1 {cell_rise, first interval of both axes} -body {
    ixora::sta::delay $library interp_buf A Y rise 0.2 0.03 $scratch
} -match near -result [expr {0.75*0.5*0.100 + 0.75*0.5*0.180 + 0.25*0.5*0.150 + 0.25*0.5*0.245}]

test sta_lookup-1.2 {cell_rise, last interval of both axes} -body {
    ixora::sta::delay $library interp_buf A Y rise 1.1 0.11 $scratch
} -match near -result [expr {0.25*0.6*0.245 + 0.25*0.4*0.520 + 0.75*0.6*0.340 + 0.75*0.4*0.660}]

test sta_lookup-1.3 {cell_rise, first slew interval and last load interval} -body {
    ixora::sta::delay $library interp_buf A Y rise 0.4 0.08 $scratch
} -match near -result [expr {0.25*0.8*0.180 + 0.25*0.2*0.430 + 0.75*0.8*0.245 + 0.75*0.2*0.520}]

test sta_lookup-1.4 {cell_rise, last slew interval and first load interval} -body {
    ixora::sta::delay $library interp_buf A Y rise 0.7 0.03 $scratch
} -match near -result [expr {0.75*0.5*0.150 + 0.75*0.5*0.245 + 0.25*0.5*0.230 + 0.25*0.5*0.340}]

test sta_lookup-1.5 {cell_rise on a grid corner} -body {
    ixora::sta::delay $library interp_buf A Y rise 0.5 0.05 $scratch
} -match near -result 0.245

test sta_lookup-1.6 {cell_fall, first interval of both axes} -body {
    ixora::sta::delay $library interp_buf A Y fall 0.2 0.03 $scratch
} -match near -result [expr {0.75*0.5*0.090 + 0.75*0.5*0.160 + 0.25*0.5*0.135 + 0.25*0.5*0.220}]

test sta_lookup-1.7 {a lookup without a scratch folder cleans up after itself} -body {
    set value [ixora::sta::delay $library interp_buf A Y rise 0.2 0.03]
    list [near 0.154375 $value] \
        [glob -nocomplain -directory [file join $::project build sta] lookup-[pid]-*]
} -result {1 {}}

# ----------------------------------------------------------------------
# Buffer output transition, rise_transition
# ----------------------------------------------------------------------

test sta_lookup-2.1 {rise_transition, first interval of both axes} -body {
    ixora::sta::slew $library interp_buf A Y rise 0.2 0.03 $scratch
} -match near -result [expr {0.75*0.5*0.040 + 0.75*0.5*0.120 + 0.25*0.5*0.075 + 0.25*0.5*0.160}]

test sta_lookup-2.2 {rise_transition, last interval of both axes} -body {
    ixora::sta::slew $library interp_buf A Y rise 1.1 0.11 $scratch
} -match near -result [expr {0.25*0.6*0.160 + 0.25*0.4*0.445 + 0.75*0.6*0.235 + 0.75*0.4*0.530}]

test sta_lookup-2.3 {rise_transition on a grid corner} -body {
    ixora::sta::slew $library interp_buf A Y rise 0.5 0.05 $scratch
} -match near -result 0.160

# ----------------------------------------------------------------------
# High-enable latch, checks at the falling GATE edge
# ----------------------------------------------------------------------

test sta_lookup-3.1 {interp_dlh setup rise, first intervals} -body {
    dlh setup rise 0.12 0.135
} -match near -result [expr {0.8*0.75*0.110 + 0.8*0.25*0.095 + 0.2*0.75*0.160 + 0.2*0.25*0.150}]

test sta_lookup-3.2 {interp_dlh setup rise, last intervals} -body {
    dlh setup rise 1.0 0.58
} -match near -result [expr {0.25*0.6*0.150 + 0.25*0.4*0.120 + 0.75*0.6*0.245 + 0.75*0.4*0.225}]

test sta_lookup-3.3 {interp_dlh setup rise on a grid corner} -body {
    dlh setup rise 0.4 0.3
} -match near -result 0.150

test sta_lookup-3.4 {interp_dlh setup fall, first intervals} -body {
    dlh setup fall 0.12 0.135
} -match near -result [expr {0.8*0.75*0.080 + 0.8*0.25*0.060 + 0.2*0.75*0.130 + 0.2*0.25*0.115}]

test sta_lookup-3.5 {interp_dlh setup fall, last intervals} -body {
    dlh setup fall 1.0 0.58
} -match near -result [expr {0.25*0.6*0.115 + 0.25*0.4*0.090 + 0.75*0.6*0.205 + 0.75*0.4*0.185}]

test sta_lookup-3.6 {interp_dlh setup fall on a grid corner} -body {
    dlh setup fall 0.4 0.3
} -match near -result 0.115

test sta_lookup-3.7 {interp_dlh hold rise, first intervals} -body {
    dlh hold rise 0.12 0.135
} -match near -result [expr {0.8*0.75*(-0.040) + 0.8*0.25*(-0.010) + 0.2*0.75*(-0.085) + 0.2*0.25*(-0.050)}]

test sta_lookup-3.8 {interp_dlh hold rise, last intervals} -body {
    dlh hold rise 1.0 0.58
} -match near -result [expr {0.25*0.6*(-0.050) + 0.25*0.4*0.004 + 0.75*0.6*(-0.112) + 0.75*0.4*(-0.052)}]

test sta_lookup-3.9 {interp_dlh hold rise on a grid corner} -body {
    dlh hold rise 0.4 0.3
} -match near -result -0.050

test sta_lookup-3.10 {interp_dlh hold fall, first intervals} -body {
    dlh hold fall 0.12 0.135
} -match near -result [expr {0.8*0.75*(-0.025) + 0.8*0.25*0.016 + 0.2*0.75*(-0.070) + 0.2*0.25*(-0.036)}]

test sta_lookup-3.11 {interp_dlh hold fall, last intervals} -body {
    dlh hold fall 1.0 0.58
} -match near -result [expr {0.25*0.6*(-0.036) + 0.25*0.4*0.020 + 0.75*0.6*(-0.098) + 0.75*0.4*(-0.035)}]

test sta_lookup-3.12 {interp_dlh hold fall on a grid corner} -body {
    dlh hold fall 0.4 0.3
} -match near -result -0.036

# ----------------------------------------------------------------------
# Low-enable latch, checks at the rising GATE_N edge
# ----------------------------------------------------------------------

test sta_lookup-4.1 {interp_dll setup rise, first intervals} -body {
    dll setup rise 0.12 0.135
} -match near -result [expr {0.8*0.75*0.120 + 0.8*0.25*0.100 + 0.2*0.75*0.175 + 0.2*0.25*0.160}]

test sta_lookup-4.2 {interp_dll setup rise, last intervals} -body {
    dll setup rise 1.0 0.58
} -match near -result [expr {0.25*0.6*0.160 + 0.25*0.4*0.130 + 0.75*0.6*0.262 + 0.75*0.4*0.240}]

test sta_lookup-4.3 {interp_dll setup rise on a grid corner} -body {
    dll setup rise 0.4 0.3
} -match near -result 0.160

test sta_lookup-4.4 {interp_dll setup fall, first intervals} -body {
    dll setup fall 0.12 0.135
} -match near -result [expr {0.8*0.75*0.090 + 0.8*0.25*0.068 + 0.2*0.75*0.140 + 0.2*0.25*0.126}]

test sta_lookup-4.5 {interp_dll setup fall, last intervals} -body {
    dll setup fall 1.0 0.58
} -match near -result [expr {0.25*0.6*0.126 + 0.25*0.4*0.102 + 0.75*0.6*0.221 + 0.75*0.4*0.192}]

test sta_lookup-4.6 {interp_dll setup fall on a grid corner} -body {
    dll setup fall 0.4 0.3
} -match near -result 0.126

test sta_lookup-4.7 {interp_dll hold rise, first intervals} -body {
    dll hold rise 0.12 0.135
} -match near -result [expr {0.8*0.75*(-0.045) + 0.8*0.25*(-0.015) + 0.2*0.75*(-0.090) + 0.2*0.25*(-0.056)}]

test sta_lookup-4.8 {interp_dll hold rise, last intervals} -body {
    dll hold rise 1.0 0.58
} -match near -result [expr {0.25*0.6*(-0.056) + 0.25*0.4*(-0.006) + 0.75*0.6*(-0.121) + 0.75*0.4*(-0.064)}]

test sta_lookup-4.9 {interp_dll hold rise on a grid corner} -body {
    dll hold rise 0.4 0.3
} -match near -result -0.056

test sta_lookup-4.10 {interp_dll hold fall, first intervals} -body {
    dll hold fall 0.12 0.135
} -match near -result [expr {0.8*0.75*(-0.034) + 0.8*0.25*0.006 + 0.2*0.75*(-0.078) + 0.2*0.25*(-0.036)}]

test sta_lookup-4.11 {interp_dll hold fall, last intervals} -body {
    dll hold fall 1.0 0.58
} -match near -result [expr {0.25*0.6*(-0.036) + 0.25*0.4*0.014 + 0.75*0.6*(-0.102) + 0.75*0.4*(-0.044)}]

test sta_lookup-4.12 {interp_dll hold fall on a grid corner} -body {
    dll hold fall 0.4 0.3
} -match near -result -0.036

# ----------------------------------------------------------------------
# Exchanged corners
# ----------------------------------------------------------------------

test sta_lookup-5.1 {exchanging two cell_rise corners moves the delay} -body {
    set swapped [edited_copy swapped_buf.lib {
        {"0.100, 0.180, 0.430"} {"0.245, 0.180, 0.430"}
        {"0.150, 0.245, 0.520"} {"0.150, 0.100, 0.520"}
    }]
    set before [ixora::sta::delay $library interp_buf A Y rise 0.2 0.03 $scratch]
    set after  [ixora::sta::delay $swapped interp_buf A Y rise 0.2 0.03 $scratch]
    list [expr {abs($after - $before) > 1e-3}] \
        [near [expr {0.75*0.5*0.245 + 0.75*0.5*0.180 + 0.25*0.5*0.150 + 0.25*0.5*0.100}] $after]
} -result {1 1}

test sta_lookup-5.2 {exchanging two latch setup corners moves the setup} -body {
    set swapped [edited_copy swapped_dlh.lib {
        {"0.110, 0.095, 0.070"} {"0.150, 0.095, 0.070"}
        {"0.160, 0.150, 0.120"} {"0.160, 0.110, 0.120"}
    }]
    set before [dlh setup rise 0.12 0.135]
    set after [ixora::sta::constraint $swapped interp_dlh D GATE setup rise 0.12 0.135 $scratch]
    list [expr {abs($after - $before) > 1e-3}] \
        [near [expr {0.8*0.75*0.150 + 0.8*0.25*0.095 + 0.2*0.75*0.160 + 0.2*0.25*0.110}] $after]
} -result {1 1}

# ----------------------------------------------------------------------
# Flip-flop release, recovery and removal at the rising CLK edge
# ----------------------------------------------------------------------

proc dfr {kind dataslew clockslew} {
    ixora::sta::constraint $::library interp_dfr RESET_B CLK $kind rise \
        $dataslew $clockslew $::scratch
}

test sta_lookup-8.1 {interp_dfr recovery, first intervals} -body {
    dfr recovery 0.12 0.135
} -match near -result [expr {0.8*0.75*0.150 + 0.8*0.25*0.135 + 0.2*0.75*0.210 + 0.2*0.25*0.190}]

test sta_lookup-8.2 {interp_dfr recovery, last intervals} -body {
    dfr recovery 1.0 0.58
} -match near -result [expr {0.25*0.6*0.190 + 0.25*0.4*0.160 + 0.75*0.6*0.305 + 0.75*0.4*0.270}]

test sta_lookup-8.3 {interp_dfr recovery on a grid corner} -body {
    dfr recovery 1.2 0.08
} -match near -result 0.330

test sta_lookup-8.4 {interp_dfr removal, first intervals} -body {
    dfr removal 0.12 0.135
} -match near -result [expr {0.8*0.75*-0.060 + 0.8*0.25*-0.030 + 0.2*0.75*-0.110 + 0.2*0.25*-0.075}]

test sta_lookup-8.5 {interp_dfr removal, last intervals} -body {
    dfr removal 1.0 0.58
} -match near -result [expr {0.25*0.6*-0.075 + 0.25*0.4*-0.020 + 0.75*0.6*-0.150 + 0.75*0.4*-0.090}]

test sta_lookup-8.6 {interp_dfr removal on a grid corner} -body {
    dfr removal 0.05 1.0
} -match near -result 0.020

test sta_lookup-8.7 {a recovery asked of a pin with none is an error} -body {
    ixora::sta::constraint $::library interp_dlh D GATE recovery rise 0.12 0.135 $::scratch
} -returnCodes error -match glob -result {*recovery of D (rise) against GATE*}

# ----------------------------------------------------------------------
# Flip-flop report format on the kit library
# ----------------------------------------------------------------------

test sta_lookup-6.1 {flip-flop setup on a kit grid corner} -constraints kit -body {
    ixora::sta::constraint $::kit_typ_lib sg13g2_dfrbp_1 D CLK setup rise 0.0186 0.0186 $scratch
} -match near -result 0.112479

test sta_lookup-6.2 {flip-flop hold on a kit grid corner} -constraints kit -body {
    ixora::sta::constraint $::kit_typ_lib sg13g2_dfrbp_1 D CLK hold rise 0.0186 0.0186 $scratch
} -match near -result -0.0562394

# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

test sta_lookup-7.1 {a missing library is an error} -body {
    ixora::sta::delay [file join $scratch missing.lib] interp_buf A Y rise 0.2 0.03 $scratch
} -returnCodes error -match glob -result "library *missing.lib not found"

test sta_lookup-7.2 {a library with a syntax error is an error} -body {
    set broken [edited_copy broken.lib {{cell (interp_dll)} {cell (interp_dll}}]
    ixora::sta::delay $broken interp_buf A Y rise 0.2 0.03 $scratch
} -returnCodes error -match glob -result "*exited with status 1*syntax error*broken.lib*"

test sta_lookup-7.3 {a library that makes sta warn is an error} -body {
    set warned [edited_copy warned.lib {{related_pin : "A";} {related_pin : "NOPE";}}]
    ixora::sta::delay $warned interp_buf A Y rise 0.2 0.03 $scratch
} -returnCodes error -match glob -result "*complained: Warning*NOPE*warned.lib*"

test sta_lookup-7.4 {an unknown arc pin is an error} -body {
    ixora::sta::delay $library interp_buf B Y rise 0.2 0.03 $scratch
} -returnCodes error -match glob -result "*interp_buf has no input pin B*"

test sta_lookup-7.5 {an unknown constrained pin is an error} -body {
    ixora::sta::constraint $library interp_dlh DATA GATE setup rise 0.12 0.135 $scratch
} -returnCodes error -match glob -result "*interp_dlh has no input pin DATA*"

test sta_lookup-7.6 {an unknown cell is an error} -body {
    ixora::sta::delay $library interp_nand A Y rise 0.2 0.03 $scratch
} -returnCodes error -match glob -result "*cell interp_nand not found*"

test sta_lookup-7.7 {a check that sta cannot report names the log} -body {
    ixora::sta::constraint $library interp_dlh GATE D setup rise 0.12 0.135 $scratch
} -returnCodes error -match glob -result "no path to a rise edge at u1/GATE*lookup.log"

test sta_lookup-7.8 {a wrong edge name is an error} -body {
    ixora::sta::delay $library interp_buf A Y up 0.2 0.03 $scratch
} -returnCodes error -result {output edge must be one of rise, fall, not "up"}

cleanupTests
