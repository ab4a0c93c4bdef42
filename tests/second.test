# ----------------------------------------------------------------------
# second.test    Setup and input capacitance against second figures
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set library  [file join $::project liberty ixora_typ_1p20V_25C.lib]
set scratch  [scratch_dir second]
set kit      [file join $::env(PDK_ROOT) ihp-sg13g2]
set vdd      1.2
set band     [expr {0.9 * $vdd}]
set eps_ox   [expr {3.9 * 8.854e-12}]
set printed  {out_start_ref out_end_ref reference out_start out_low t_judge}

proc slurp {path} {
    if {![file readable $path]} {
        error "$path does not exist"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The figures are compared with the committed library only, never with
# a sample or a build copy.
proc written_library {} {
    if {![file exists $::library]} {
        error "$::library does not exist; write it with make lib first"
    }
    return [ixora::liberty::read_file $::library]
}

proc cell_pin {library cell pin} {
    set node [ixora::liberty::find_first $library cell $cell]
    if {$node eq ""} {
        error "$::library has no cell $cell"
    }
    set pin_node [ixora::liberty::find_first $node pin $pin]
    if {$pin_node eq ""} {
        error "$::library: $cell has no pin $pin"
    }
    return $pin_node
}

proc on_index {index value} {
    set position [lsearch -exact -real $index $value]
    if {$position < 0} {
        error "$::library: $value is not an index point of the setup table ($index)"
    }
    return $position
}

# rise_constraint of PIN against RELATED at one grid point, in ns
proc library_setup {cell pin related type constrained_slew related_slew} {
    set found {}
    foreach timing [ixora::liberty::find [cell_pin [written_library] $cell $pin] timing] {
        if {[ixora::liberty::attr_get $timing related_pin {}] eq $related
                && [ixora::liberty::attr_get $timing timing_type {}] eq $type} {
            lappend found [ixora::liberty::find_first $timing rise_constraint]
        }
    }
    if {[llength $found] != 1 || [lindex $found 0] eq ""} {
        error "$::library: $cell $pin needs one $type rise_constraint on $related"
    }
    set table [lindex $found 0]
    set row [on_index [ixora::liberty::index $table 1] $constrained_slew]
    set column [on_index [ixora::liberty::index $table 2] $related_slew]
    set value [lindex [ixora::liberty::table_values $table] $row $column]
    if {![string is double -strict $value]} {
        error "$::library: $cell $pin $type has no value at $constrained_slew, $related_slew"
    }
    return $value
}

# ----------------------------------------------------------------------
# Independent setup decks
# ----------------------------------------------------------------------

# Runs DECK with its .param lines set from PARAMETERS in a folder NAME
# of its own and returns the values of KEYS that it prints. A run that
# errors, a failed measurement, a missing value or a value printed twice
# stops the test.
proc deck_values {deck name parameters keys} {
    set label "[file rootname [file tail $deck]] $name"
    set folder [file join $::scratch [file rootname [file tail $deck]] $name]
    file mkdir $folder
    set init [slurp [file join $::kit libs.tech ngspice .spiceinit]]
    spit [file join $folder .spiceinit] "$init\nset num_threads=1\n"

    set text [slurp $deck]
    dict for {param value} $parameters {
        if {[regsub -all -line "^\\.param\\s+$param\\s*=\\s*\\S+\\s*\$" $text ".param $param = $value" text] != 1} {
            error "$deck: no single .param $param line"
        }
    }
    spit [file join $folder deck.sp] $text

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b deck.sp 2>@1} output]
    cd $here
    spit [file join $folder deck.log] $output
    if {$status} {
        error "ngspice stopped on $label:\n[join [lrange [split $output \n] end-15 end] \n]"
    }

    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*Error|failed} $line]} {
            error "ngspice on $label: $line"
        }
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> key number] && $key in $keys} {
            if {[dict exists $values $key]} {
                error "ngspice on $label: $key printed twice"
            }
            dict set values $key $number
        }
    }
    foreach key $keys {
        if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
            error "ngspice on $label: no number for $key, see [file join $folder deck.log]"
        }
    }
    return $values
}

# Runs a setup deck with its offset set to OFFSET ns and returns the
# printed values of its reference run and its trial.
proc run_deck {deck name offset {parameters {}}} {
    set label "[file rootname [file tail $deck]] $name"
    dict set parameters offset [format %.4fp [expr {$offset * 1e3}]]
    set values [deck_values $deck $name $parameters $::printed]

    # both runs start low, the reference ends in the band
    dict with values {
        if {$out_start_ref > 0.1 * $::vdd || $out_start > 0.1 * $::vdd} {
            error "$label: the output does not start low ($out_start_ref V, $out_start V)"
        }
        if {$out_end_ref < $::band || $reference <= 0.0} {
            error "$label: the reference run does not reach the band ($out_end_ref V, $reference s)"
        }
    }
    return $values
}

# Runs DECK 2 ps after and 2 ps before SETUP ns and returns the verdicts
proc setup_verdicts {deck setup {parameters {}}} {
    set verdicts {}
    set report {}
    foreach {name offset} [list later [expr {$setup + 0.002}] earlier [expr {$setup - 0.002}]] {
        set values [run_deck $deck $name $offset $parameters]
        lappend verdicts [expr {[dict get $values out_low] >= $::band ? "pass" : "fail"}]
        lappend report [format "%s %.4f ns: reference %.2f ps, output minimum %.4f V" $name $offset \
            [expr {[dict get $values reference] * 1e12}] [dict get $values out_low]]
    }
    if {$verdicts ne {pass fail}} {
        error "[file tail $deck] setup [format %.4f $setup] ns: $verdicts\n[join $report \n]"
    }
    return $verdicts
}

# Shoji, Theory of CMOS Digital Circuits and Circuit Failures, section
# 2.2. V / 2 or the fall constraint would fail the later trial.
test second-1.1 {setup by the independent deck, 2 ps either side} -body {
    set setup [library_setup sg13g2_dlhq_1 D GATE setup_falling 0.0186 0.0186]
    setup_verdicts [file join $::cases second dlhq_setup_rise.sp] $setup
} -result {pass fail}

# Same definition for the clock gate, whose latch closes on the CLK rise.
# Its reference runs from the CLK 50 % point, as the output can only
# rise with CLK. At this point GATE coming low 0.5 ns before is the most
# cautious history of the screen, so the table is held to it within
# 2 ps either side, and a GATE held low from the start must pass 2 ps
# above the table as well.
test second-1.3 {clock gate GATE setup by the independent deck, 2 ps either side} -body {
    set setup [library_setup sg13g2_lgcp_1 GATE CLK setup_rising 0.0186 0.0186]
    set deck [file join $::cases second lgcp_setup_rise.sp]
    set held [run_deck $deck held_later [expr {$setup + 0.002}] {held 1}]
    list [setup_verdicts $deck $setup {held 0 gap 0.5n}] \
        [expr {[dict get $held out_low] >= $::band ? "pass" : "fail"}]
} -result {{pass fail} pass}

# The scan flop's SCE setup at the first grid point, under each condition
# of its full grid as the characterisation report gives it: SCE rises
# from held low or after a gap, with D low and SCD high (Q rises) or the
# other way round (Q falls). Every condition must pass 2 ps above the
# table, and the table is the largest of them, so one must fail 2 ps
# below it.
test second-1.4 {scan SCE setup by the independent deck, 2 ps either side} -body {
    set setup [library_setup sg13g2_sdfbbp_1 SCE CLK setup_rising 0.0186 0.0186]
    lassign [ixora::char::report_keys [file rootname $::library].report] - histories
    set conditions [dict get $histories sg13g2_sdfbbp_1 setup_SCE_CLK_rise rise]
    set deck [file join $::cases second sdfbbp_sce_setup_rise.sp]
    set later {}
    set earlier {}
    foreach condition $conditions {
        lassign $condition history side
        if {![dict exists $side D]} {
            error "condition '$condition' gives no level of D"
        }
        set held [expr {$history eq "held"}]
        set parameters [list held $held gap [expr {$held ? "0.5n" : "${history}n"}] dlevel [dict get $side D]]
        set name [string map {. p} "${history}_d[dict get $side D]"]
        foreach {list offset} [list later [expr {$setup + 0.002}] earlier [expr {$setup - 0.002}]] {
            set values [run_deck $deck ${name}_$list $offset $parameters]
            lappend $list [expr {[dict get $values out_low] >= $::band ? "pass" : "fail"}]
        }
    }
    list [lsort -unique $later] [expr {"fail" in $earlier}]
} -result {pass 1}

# Recovery of sg13g2_dfrbp_2 at the first grid point, under the
# histories of its full grid as the characterisation report gives them:
# RESET_B held low from the start, or pulsed high and low again a gap
# before the trial. Every history must pass 2 ps above the table, and
# the table is the largest of them, so one must fail 2 ps below it.
test second-1.5 {flip-flop recovery by the independent deck, 2 ps either side} -body {
    set recovery [library_setup sg13g2_dfrbp_2 RESET_B CLK recovery_rising 0.0186 0.0186]
    lassign [ixora::char::report_keys [file rootname $::library].report] - histories
    set conditions [dict get $histories sg13g2_dfrbp_2 recovery_RESET_B_CLK_rise rise]
    set deck [file join $::cases second dfrbp_recovery_rise.sp]
    set later {}
    set earlier {}
    foreach condition $conditions {
        lassign $condition history
        set held [expr {$history eq "held"}]
        set parameters [list held $held gap [expr {$held ? "0.5n" : "${history}n"}]]
        set name [string map {. p} $history]
        foreach {list offset} [list later [expr {$recovery + 0.002}] earlier [expr {$recovery - 0.002}]] {
            set values [run_deck $deck ${name}_$list $offset $parameters]
            lappend $list [expr {[dict get $values out_low] >= $::band ? "pass" : "fail"}]
        }
    }
    list [lsort -unique $later] [expr {"fail" in $earlier}]
} -result {pass 1}

# Removal of sg13g2_dfrbp_2 at the first grid point, under the histories
# of its full grid: Q must stay low 2 ps after the table's separation
# under every history, and leave its band 2 ps before it under one.
test second-1.6 {flip-flop removal by the independent deck, 2 ps either side} -body {
    set removal [library_setup sg13g2_dfrbp_2 RESET_B CLK removal_rising 0.0186 0.0186]
    lassign [ixora::char::report_keys [file rootname $::library].report] - histories
    set conditions [dict get $histories sg13g2_dfrbp_2 removal_RESET_B_CLK_rise rise]
    set deck [file join $::cases second dfrbp_removal_rise.sp]
    set later {}
    set earlier {}
    foreach condition $conditions {
        lassign $condition history
        set held [expr {$history eq "held"}]
        set parameters [list held $held gap [expr {$held ? "0.5n" : "${history}n"}]]
        set name [string map {. p} $history]
        foreach {list offset} [list later [expr {$removal + 0.002}] earlier [expr {$removal - 0.002}]] {
            dict set parameters offset [format %.4fp [expr {$offset * 1e3}]]
            set values [deck_values $deck ${name}_$list $parameters {out_start out_high out_end}]
            if {[dict get $values out_start] > 0.1 * $::vdd} {
                error "removal deck ${name}_$list: Q does not start low"
            }
            lappend $list [expr {[dict get $values out_high] <= 0.1 * $::vdd ? "pass" : "fail"}]
        }
    }
    list [lsort -unique $later] [expr {"fail" in $earlier}]
} -result {pass 1}

# ----------------------------------------------------------------------
# Clock gate hold under two histories
# ----------------------------------------------------------------------

# Runs the hold deck at OFFSET ns with GATE held low from the start or
# coming low GAP ns before, and returns the peak of GCLK in the window.
proc hold_peak {name offset history} {
    set held [expr {$history eq "held"}]
    set parameters [list offset [format %.4fp [expr {$offset * 1e3}]] held $held \
        gap [expr {$held ? "0.5n" : "${history}n"}]]
    set values [deck_values [file join $::cases second lgcp_hold_rise.sp] $name $parameters \
        {v_start v_peak}]
    if {[dict get $values v_start] > 0.1 * $::vdd} {
        error "lgcp_hold_rise $name: GCLK does not start low ([dict get $values v_start] V)"
    }
    return [dict get $values v_peak]
}

# Design review H2: the table holds the most cautious history a design
# can present. Held from the start and moved low 0.5 ns before, GATE
# must keep GCLK low 0.5 ps above the table, and the 0.5 ns gap, the
# most cautious at this point in the screen, must let it pulse 2 ps
# below.
test second-3.1 {clock gate hold with GATE held and with a 0.5 ns gap} -body {
    set cell [ixora::liberty::find_first [written_library] cell sg13g2_lgcp_1]
    set hold {}
    foreach timing [ixora::liberty::find [ixora::liberty::find_first $cell pin GATE] timing] {
        if {[ixora::liberty::attr_get $timing timing_type {}] eq "hold_rising"} {
            set table [ixora::liberty::find_first $timing rise_constraint]
            set row [on_index [ixora::liberty::index $table 1] 0.0186]
            set column [on_index [ixora::liberty::index $table 2] 0.51636]
            set hold [lindex [ixora::liberty::table_values $table] $row $column]
        }
    }
    if {![string is double -strict $hold]} {
        error "$::library: sg13g2_lgcp_1 has no hold_rising rise_constraint at 0.0186, 0.51636"
    }
    set band [expr {0.1 * $::vdd}]
    set verdicts {}
    foreach {name offset history} [list held_above [expr {$hold + 0.0005}] held \
            gap_above [expr {$hold + 0.0005}] 0.5 gap_below [expr {$hold - 0.002}] 0.5] {
        lappend verdicts $name [expr {[hold_peak $name $offset $history] <= $band ? "pass" : "fail"}]
    }
    set verdicts
} -result {held_above pass gap_above pass gap_below fail}

# ----------------------------------------------------------------------
# Input capacitance by hand
# ----------------------------------------------------------------------

proc length_value {text} {
    if {![regexp {^([0-9.eE+-]+)([unp]?)$} $text -> number unit]} {
        error "cannot read the length '$text'"
    }
    return [expr {$number * [dict get {u 1e-6 n 1e-9 p 1e-12 {} 1.0} $unit]}]
}

# Devices of sg13g2_dlhq_1 whose gate is pin D, as model, W, L, M
proc d_gates {} {
    set path [file join $::kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set inside 0
    set result {}
    foreach line [split [slurp $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]} {
            set inside [expr {[lindex $words 1] eq "sg13g2_dlhq_1"}]
            continue
        }
        if {!$inside} continue
        if {[string equal -nocase [lindex $words 0] .ends]} break
        if {[lindex $words 2] ne "D"} continue
        set parameters {}
        foreach word [lrange $words 6 end] {
            lassign [split $word =] key value
            dict set parameters $key $value
        }
        lappend result [list [lindex $words 0] [lindex $words 5] \
            [length_value [dict get $parameters w]] [length_value [dict get $parameters l]] \
            [dict get $parameters m]]
    }
    return $result
}

# PSP card that a kit subcircuit instantiates, as its lines
proc model_card {model} {
    set models [file join $::kit libs.tech ngspice models]
    set card {}
    set inside 0
    foreach line [split [slurp [file join $models sg13g2_moslv_mod.lib]] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $model}]
        } elseif {$inside && [regexp {^\s*N\S+\s+d\s+g\s+s\s+b\s+(\S+)} $line -> card]} {
            break
        }
    }
    if {$card eq ""} {
        error "sg13g2_moslv_mod.lib: no device card in subcircuit $model"
    }

    set lines {}
    set inside 0
    foreach line [split [slurp [file join $models sg13g2_moslv_parm.lib]] \n] {
        if {[regexp -nocase {^\s*\.model\s+(\S+)} $line -> name]} {
            if {$inside} break
            set inside [expr {$name eq $card}]
        } elseif {$inside && ![regexp {^\s*(\+|\*|$)} $line]} {
            break
        }
        if {$inside} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "sg13g2_moslv_parm.lib: no model card $card"
    }
    return $lines
}

# The card of sg13g2_moslv_parm.lib gives the oxide thickness as
# toxo = 'value*sg13g2_lv_<type>_toxo', and the mos_tt section of
# cornerMOSlv.lib sets that factor.
proc oxide_thickness {model} {
    set found [regexp -all -inline {\mtoxo\s*=\s*'[^']*'} [join [model_card $model] \n]]
    if {[llength $found] != 1
            || ![regexp {'([0-9.eE+-]+)\*(\w+)'} [lindex $found 0] -> base factor_name]} {
        error "$model: no single toxo of the form 'value*factor' ($found)"
    }

    set inside 0
    set factor {}
    set corners [file join $::kit libs.tech ngspice models cornerMOSlv.lib]
    foreach line [split [slurp $corners] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)} $line -> section]} {
            set inside [expr {$section eq "mos_tt"}]
        } elseif {$inside && [regexp "^\\s*\\.param\\s+$factor_name\\s*=\\s*(\\S+)" $line -> factor]} {
            break
        }
    }
    if {![string is double -strict $factor]} {
        error "cornerMOSlv.lib mos_tt does not set $factor_name"
    }
    return [expr {$base * $factor}]
}

# The gate area alone leaves out the overlap and fringe terms and takes
# the full oxide capacitance through the swing, where depletion lowers
# it. The two pull in opposite directions by some 10 to 30 %, so the
# window is 0.7 to 1.4, which a factor of 2 either way leaves.
test second-2.1 {capacitance of D against gate area times oxide capacitance} -body {
    set gates [d_gates]
    set models [lsort [lmap gate $gates {lindex $gate 1}]]
    if {$models ne {sg13_lv_nmos sg13_lv_pmos}} {
        error "pin D drives $models, not one lv nmos and one lv pmos"
    }
    set hand 0.0
    foreach gate $gates {
        lassign $gate name model width length count
        set hand [expr {$hand + $count * $width * $length * $::eps_ox / [oxide_thickness $model]}]
    }

    set library [written_library]
    set unit [ixora::liberty::complex_args $library capacitive_load_unit]
    if {[lindex $unit 0] != 1 || [string tolower [lindex $unit 1]] ne "pf"} {
        error "$::library: capacitive_load_unit $unit, expected 1 pf"
    }
    set written [expr {[ixora::liberty::attr_value [cell_pin $library sg13g2_dlhq_1 D] capacitance] * 1e-12}]
    set ratio [expr {$written / $hand}]
    if {$ratio < 0.7 || $ratio > 1.4} {
        error [format "D capacitance %.4f fF against %.4f fF by hand, ratio %.3f" \
            [expr {$written * 1e15}] [expr {$hand * 1e15}] $ratio]
    }
    expr {$ratio >= 0.7 && $ratio <= 1.4}
} -result 1

cleanupTests
