# ----------------------------------------------------------------------
# paths.tcl    Timed-path proof of the latch pipeline
# ----------------------------------------------------------------------

namespace eval ixora::sta {
    variable yosys yosys

    # agreement limit, percent of the ngspice delay
    variable path_limit_pct 10.0

    # design
    variable designs    [file join $::ixora::root designs]
    variable design     pipeline
    variable clock      clk
    variable flop_cell  sg13g2_dfrbp_2
    variable data_pin   D
    variable latch_cell sg13g2_dllrq_1
    variable reset_pin  RESET_B
    variable reset_port rst_n
    variable port_load  dout
    variable power      VDD
    variable ground     VSS

    # transient step and largest step in seconds
    variable path_step     1e-12
    variable path_max_step 2e-12
}

# ----------------------------------------------------------------------
# Proof
# ----------------------------------------------------------------------

proc ixora::sta::prove {corner library folder} {
    variable path_limit_pct

    file mkdir $folder
    set folder [file normalize $folder]
    set library [file normalize $library]
    set failures {}
    set rows {}
    set notes {}

    # inputs
    if {![file isfile $library]} {
        lappend failures "library $library not found"
        return [finish $folder $library $rows $notes $failures]
    }
    if {![attempt failures library {set cells [library_cells $library $corner]}]} {
        return [finish $folder $library $rows $notes $failures]
    }
    if {![attempt failures kit {set kit [kit_files $corner $folder]}]} {
        return [finish $folder $library $rows $notes $failures]
    }

    # synthesis and link
    if {![attempt failures yosys {set netlist [synthesise_pipeline $library $folder]}]} {
        return [finish $folder $library $rows $notes $failures]
    }
    if {![attempt failures netlist {set design [read_netlist $netlist]}]} {
        return [finish $folder $library $rows $notes $failures]
    }
    set timed [time_paths $library $netlist $design $folder]
    if {[llength [dict get $timed failures]]} {
        lappend failures {*}[dict get $timed failures]
        return [finish $folder $library $rows $notes $failures]
    }
    set timing [dict get $timed timing]
    lappend notes [format "%-16s %s" "launch flop" [dict get $timing flop]] \
                  [format "%-16s %s" "borrowing latch" [dict get $timing latch]]
    foreach edge {rise fall} {
        lappend notes [format "%-16s %.4f ns" "borrow ($edge)" [dict get $timing d $edge borrowed]]
    }
    dict for {pin checks} [dict get $timing checks] {
        dict for {check figures} $checks {
            lappend notes [format "%-16s %s %s %.4f ns, slack %.4f ns, from %s" "launch flop" \
                $pin $check [dict get $figures margin] [dict get $figures slack] \
                [dict get $figures startpoint]]
        }
    }

    # exported paths
    set measured {}
    foreach edge {rise fall} {
        if {[attempt failures "exported $edge path" {
            set deck [export_path $library $netlist $timing $cells $kit $folder $edge]
            set values [ixora::spice::run_deck [file join $folder ngspice] export_$edge \
                            $deck [list delay] $corner]
        }]} {
            dict set measured export $edge [expr {[dict get $values delay] * 1e9}]
        }
    }

    # whole pipeline
    if {[attempt failures "pipeline deck" {
        set deck [pipeline_deck $timing $cells $kit]
        set values [ixora::spice::run_deck [file join $folder ngspice] pipeline \
                        [dict get $deck text] {d_rise d_fall q_rise q_fall} $corner]
    }]} {
        foreach edge {rise fall} {
            dict set measured pipeline_d $edge [expr {[dict get $values d_$edge] * 1e9}]
            dict set measured pipeline_q $edge [expr {[dict get $values q_$edge] * 1e9}]
        }
    }

    # comparison
    set paths [list \
        export     "CLK -> latch D, exported deck" d \
        pipeline_d "CLK -> latch D, pipeline deck" d \
        pipeline_q "CLK -> latch Q, pipeline deck" q]
    foreach {key label pin} $paths {
        foreach edge {rise fall} {
            set expected [dict get $timing $pin $edge delay]
            if {![dict exists $measured $key $edge]} {
                lappend rows [list $label $edge $expected {} {} "no result"]
                continue
            }
            set simulated [dict get $measured $key $edge]
            if {$simulated <= 0} {
                lappend rows [list $label $edge $expected $simulated {} fail]
                lappend failures "$label ($edge): ngspice delay $simulated ns is not positive"
                continue
            }
            set error [error_pct $expected $simulated]
            if {[within $expected $simulated]} {
                lappend rows [list $label $edge $expected $simulated $error pass]
            } else {
                lappend rows [list $label $edge $expected $simulated $error fail]
                lappend failures [format "%s (%s): sta %.4f ns against ngspice %.4f ns,\
                    error %+.2f %% exceeds %g %%" $label $edge $expected $simulated $error $path_limit_pct]
            }
        }
    }

    return [finish $folder $library $rows $notes $failures]
}

# Runs the script in the caller. An error becomes a failure line with the
# label in front, and the result tells whether the script went through.
proc ixora::sta::attempt {failuresVar label script} {
    upvar 1 $failuresVar failures
    if {[catch {uplevel 1 $script} message]} {
        lappend failures "$label: $message"
        return 0
    }
    return 1
}

proc ixora::sta::error_pct {expected simulated} {
    return [expr {100.0 * ($expected - $simulated) / $simulated}]
}

proc ixora::sta::within {expected simulated} {
    variable path_limit_pct
    return [expr {abs($expected - $simulated) <= $path_limit_pct / 100.0 * abs($simulated)}]
}

proc ixora::sta::finish {folder library rows notes failures} {
    variable path_limit_pct

    set lines [list "Latch pipeline, OpenSTA against ngspice" "" \
                   [format "%-16s %s" library $library] \
                   [format "%-16s %s" limit "$path_limit_pct % of the ngspice delay"]]
    lappend lines {*}$notes ""
    lappend lines [format "%-32s %-5s %10s %13s %10s  %s" \
                       path edge "sta (ns)" "ngspice (ns)" "error (%)" result]
    foreach row $rows {
        lassign $row label edge expected simulated error result
        lappend lines [format "%-32s %-5s %10s %13s %10s  %s" $label $edge \
                           [figure %.4f $expected] [figure %.4f $simulated] \
                           [figure %+.2f $error] $result]
    }
    lappend lines ""
    lappend lines {*}[failure_lines $failures]

    set channel [open [file join $folder paths.report] w]
    puts $channel [join $lines \n]
    close $channel
    return $failures
}

# closing lines of a proof report
proc ixora::sta::failure_lines {failures} {
    if {![llength $failures]} {
        return [list "no failures"]
    }
    return [list "[llength $failures] failures" {*}[lmap failure $failures {string cat "  " $failure}]]
}

proc ixora::sta::figure {pattern value} {
    if {$value eq ""} {
        return -
    }
    return [format $pattern $value]
}

# ----------------------------------------------------------------------
# Kit files and the written library
# ----------------------------------------------------------------------

# The ports-only copy of the kit netlist is what write_path_spice reads.
# OpenSTA takes the last word of an instance line as the subcircuit name,
# and the kit lines end in parameters, so the full netlist is refused.
proc ixora::sta::kit_files {corner folder} {
    set netlist [ixora::char::kit_file $corner netlist]
    set dir [file join $folder kit]
    file mkdir $dir

    # ports only
    set ports [ixora::spice::subckt_ports $netlist]
    set lines {}
    dict for {cell names} $ports {
        lappend lines ".subckt $cell [join $names]" .ends ""
    }
    set kit [dict create ports $ports ports_file [file join $dir ports.sp] \
                 model_file [file join $dir models.sp]]
    ixora::char::write_atomic [dict get $kit ports_file] "[join $lines \n]\n"

    # models, cells and temperature
    ixora::char::write_atomic [dict get $kit model_file] [ixora::spice::render \
        [ixora::spice::template models.sp] [dict create \
            corner      [dict get $corner name] \
            models      [ixora::char::kit_file $corner models] \
            section     [dict get $corner section] \
            netlist     $netlist \
            temperature [dict get $corner temperature]]]
    return $kit
}

# Pin directions and thresholds from the library, whose operating point
# must be the corner's. Figures in sta reports are read as ns and pF, the
# kit units.
proc ixora::sta::library_cells {library corner} {

    set tree [ixora::liberty::read_file $library]
    set facts [dict create]
    foreach name {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise
        slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall
        nom_voltage nom_temperature
    } {
        set value [ixora::liberty::attr_get $tree $name {}]
        if {![string is double -strict $value]} {
            error "library has no number for $name"
        }
        dict set facts $name $value
    }
    foreach {name key} {nom_voltage vdd nom_temperature temperature} {
        if {abs([dict get $facts $name] - [dict get $corner $key]) > 1e-9} {
            error "library $name [dict get $facts $name] is not the $key\
                [dict get $corner $key] of corner [dict get $corner name]"
        }
    }
    dict set facts vdd [dict get $corner vdd]
    set time [ixora::liberty::attr_get $tree time_unit {}]
    set load [lmap word [ixora::liberty::complex_args $tree capacitive_load_unit] {
        string tolower [ixora::liberty::unquote $word]
    }]
    if {$time ne "1ns" || $load ne {1 pf}} {
        error "library counts time in $time and load in $load, the proof reads ns and pF"
    }

    foreach cell [ixora::liberty::find $tree cell] {
        set name [ixora::liberty::unquote [lindex $cell 2 0]]
        foreach pin [ixora::liberty::find $cell pin] {
            dict set facts pins $name [ixora::liberty::unquote [lindex $pin 2 0]] \
                [ixora::liberty::attr_get $pin direction {}]
        }
    }
    set missing [lmap name [dict get $corner cells] {
        if {[dict exists $facts pins $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "[join $missing {, }] missing from $library"
    }
    return $facts
}
