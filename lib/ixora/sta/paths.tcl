# ----------------------------------------------------------------------
# paths.tcl    Mapping and timed-path proof of the latch pipeline
# ----------------------------------------------------------------------

namespace eval ixora::paths {
    variable yosys   yosys
    variable sta     sta
    variable ngspice ngspice

    # agreement limit, percent of the ngspice delay
    variable limit 10.0

    # design
    variable design     pipeline
    variable clock      clk
    variable flop_cell  sg13g2_dfrbp_2
    variable data_pin   D
    variable latch_cell sg13g2_dllrq_1
    variable reset_pin  RESET_B
    variable port_load  dout
    variable cells {
        sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2
        sg13g2_inv_1  sg13g2_buf_1   sg13g2_nand2_1
    }

    # kit
    variable kit_name ihp-sg13g2
    variable section  mos_tt
    variable power    VDD
    variable ground   VSS

    # transient step and largest step in seconds
    variable step     1e-12
    variable max_step 2e-12

    variable source [file normalize [info script]]
    variable inputs [file normalize [file join [file dirname [info script]] .. .. .. \
                                        designs]]
}

# ----------------------------------------------------------------------
# Proof
# ----------------------------------------------------------------------

proc ixora::paths::prove {library folder} {
    variable limit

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
    if {![attempt failures library {set cells [library_cells $library]}]} {
        return [finish $folder $library $rows $notes $failures]
    }
    if {![attempt failures kit {set kit [kit_files $folder [dict get $cells nom_temperature]]}]} {
        return [finish $folder $library $rows $notes $failures]
    }

    # synthesis and link
    if {![attempt failures yosys {set netlist [synthesise $library $folder]}]} {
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

    # exported paths
    set measured {}
    foreach edge {rise fall} {
        if {[attempt failures "exported $edge path" {
            set deck [export_path $library $netlist $timing $cells $kit $folder $edge]
            set values [simulate $kit $folder export_$edge $deck [list delay]]
        }]} {
            dict set measured export $edge [dict get $values delay]
        }
    }

    # whole pipeline
    if {[attempt failures "pipeline deck" {
        set deck [pipeline_deck $timing $cells $kit $folder]
        set values [simulate $kit $folder pipeline [dict get $deck text] \
                        {d_rise d_fall q_rise q_fall}]
    }]} {
        foreach edge {rise fall} {
            dict set measured pipeline_d $edge [dict get $values d_$edge]
            dict set measured pipeline_q $edge [dict get $values q_$edge]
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
                    error %+.2f %% exceeds %g %%" $label $edge $expected $simulated $error $limit]
            }
        }
    }

    return [finish $folder $library $rows $notes $failures]
}

# Runs the script in the caller. An error becomes a failure line with the
# label in front, and the result tells whether the script went through.
proc ixora::paths::attempt {failuresVar label script} {
    upvar 1 $failuresVar failures
    if {[catch {uplevel 1 $script} message]} {
        lappend failures "$label: $message"
        return 0
    }
    return 1
}

proc ixora::paths::error_pct {expected simulated} {
    return [expr {100.0 * ($expected - $simulated) / $simulated}]
}

proc ixora::paths::within {expected simulated} {
    variable limit
    return [expr {abs($expected - $simulated) <= $limit / 100.0 * abs($simulated)}]
}

proc ixora::paths::finish {folder library rows notes failures} {
    variable limit

    set lines [list "Latch pipeline, OpenSTA against ngspice" "" \
                   [format "%-16s %s" library $library] \
                   [format "%-16s %s" limit "$limit % of the ngspice delay"]]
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
    if {[llength $failures]} {
        lappend lines "[llength $failures] failures"
        foreach failure $failures {
            lappend lines "  $failure"
        }
    } else {
        lappend lines "no failures"
    }

    set channel [open [file join $folder paths.report] w]
    puts $channel [join $lines \n]
    close $channel
    return $failures
}

proc ixora::paths::figure {pattern value} {
    if {$value eq ""} {
        return -
    }
    return [format $pattern $value]
}

# ----------------------------------------------------------------------
# Kit files and the stand-in library
# ----------------------------------------------------------------------

# The ports-only copy of the kit netlist is what write_path_spice reads.
# OpenSTA takes the last word of an instance line as the subcircuit name,
# and the kit lines end in parameters, so the full netlist is refused.
proc ixora::paths::kit_files {folder temperature} {
    variable section

    set kit [dict create \
        netlist [ixora::char::kit_file netlist] \
        models  [file join [ixora::char::kit_file models] cornerMOSlv.lib]]
    if {![file isfile [dict get $kit models]]} {
        error "kit models file [dict get $kit models] not found"
    }

    set dir [file join $folder kit]
    file mkdir $dir
    set ports [subckt_ports [dict get $kit netlist]]
    set lines {}
    dict for {cell names} $ports {
        lappend lines ".subckt $cell [join $names]" .ends ""
    }
    dict set kit ports_file [file join $dir ports.sp]
    write_text [dict get $kit ports_file] [join $lines \n]
    dict set kit ports $ports

    dict set kit model_file [file join $dir models.sp]
    write_text [dict get $kit model_file] [join [list \
        "* Kit models and cells for the path decks" \
        ".lib [dict get $kit models] $section" \
        ".include [dict get $kit netlist]" \
        ".temp $temperature"] \n]
    return $kit
}

proc ixora::paths::subckt_ports {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    set ports {}
    set header {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $header] && [string index $line 0] eq "+"} {
            lappend header {*}[regexp -all -inline {\S+} [string range $line 1 end]]
            continue
        }
        if {[llength $header]} {
            dict set ports [lindex $header 1] [lrange $header 2 end]
            set header {}
        }
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set header $words
        }
    }
    if {[llength $header]} {
        dict set ports [lindex $header 1] [lrange $header 2 end]
    }
    if {![dict size $ports]} {
        error "no .subckt line in $netlist"
    }
    return $ports
}

# Pin directions, thresholds and the operating point from the library.
# Figures in sta reports are read as ns and pF, the kit units.
proc ixora::paths::library_cells {library} {
    variable cells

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
    set missing [lmap name $cells {
        if {[dict exists $facts pins $name]} continue
        set name
    }]
    if {[llength $missing]} {
        error "[join $missing {, }] missing from $library"
    }
    return $facts
}

# ----------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------

proc ixora::paths::synthesise {library folder {rtl ""}} {
    variable yosys
    variable design
    variable inputs

    if {$rtl eq ""} {
        set rtl [file join $inputs pipeline.v]
    }
    set map [file join $inputs latch_map.v]
    foreach path [list $library $rtl $map] {
        if {![file isfile $path]} {
            error "$path not found"
        }
    }

    set dir [file join $folder yosys]
    file mkdir $dir
    set netlist [file join $dir $design.v]
    set log     [file join $dir yosys.log]

    # abc gets only the logic between the mapped flops and latches, and the
    # scorr and dretime steps of its default script warn that such a
    # network is combinational. The script is the default without them.
    set abc_script [file join $dir abc.script]
    write_text $abc_script [join {
        strash {&get -n} {&fraig -x} &put dc2 strash {&get -n} {&dch -f} &nf &put
    } \n]

    set commands [list \
        [list read_liberty -lib $library] \
        [list read_slang $rtl] \
        [list synth -top $design -flatten -noabc] \
        [list techmap -map $map] \
        [list dfflibmap -liberty $library] \
        [list abc -liberty $library -script $abc_script] \
        [list opt_clean -purge] \
        [list autoname] \
        [list check -assert] \
        [list stat -liberty $library] \
        [list write_verilog -noattr -noexpr $netlist]]
    set script [file join $dir synth.ys]
    foreach command $commands {
        foreach word $command {
            if {[regexp {[\s"]} $word]} {
                error "yosys argument with a space or quote: $word"
            }
        }
    }
    write_text $script [join [lmap command $commands {join $command}] \n]

    file delete -force $netlist
    set run [ixora::sta::run_program $yosys [list -q -l $log -s $script] $dir \
                 [file join $dir console.log] {TMPDIR /tmp}]
    set complaints [yosys_complaints "[ixora::char::read_text $log]\n[dict get $run text]"]
    if {[dict get $run reason] ne ""} {
        set reason [dict get $run reason]
        if {[llength $complaints]} {
            append reason ": [lindex $complaints 0]"
        }
        error "$reason, see $log"
    }
    if {[llength $complaints]} {
        error "[lindex $complaints 0] ([llength $complaints] lines), see $log"
    }
    if {![file isfile $netlist]} {
        error "yosys wrote no netlist, see $log"
    }
    return $netlist
}

# slang closes with a count line that holds both words even when clean
proc ixora::paths::yosys_complaints {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Build succeeded: 0 errors, 0 warnings\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {\m(warning|error)} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Instances of the Yosys netlist as name -> {cell CELL pins {PIN NET ...}}.
proc ixora::paths::read_netlist {netlist} {
    set instances {}
    set current {}
    foreach line [split [ixora::char::read_text $netlist] \n] {
        if {$current eq ""} {
            if {[regexp {^\s*(\\?\S+)\s+(\\?\S+)\s*\($} $line -> cell name]
                    && $cell ni {module input output wire inout}} {
                set current [string trimleft $name \\]
                dict set instances $current [dict create cell [string trimleft $cell \\] pins {}]
            }
            continue
        }
        if {[regexp {^\s*\.(\S+)\((.*)\),?$} $line -> pin net]} {
            dict set instances $current pins $pin [string trim $net]
        } elseif {[regexp {^\s*\);} $line]} {
            set current {}
        } else {
            error "unread line in $netlist: [string trim $line]"
        }
    }
    if {![dict size $instances]} {
        error "no instance in $netlist"
    }
    return $instances
}

# ----------------------------------------------------------------------
# Timing with OpenSTA
# ----------------------------------------------------------------------

# Returns a dict of failures and, when there are none, the figures of the
# timed paths.
proc ixora::paths::time_paths {library netlist instances folder} {
    variable sta
    variable source
    variable design
    variable clock
    variable inputs
    variable port_load

    set failures {}
    if {[catch {roles $instances} found]} {
        return [dict create failures [list "netlist: $found"]]
    }
    lassign $found flop latch

    set dir [file join $folder sta]
    file mkdir $dir
    set sdc [file join $inputs pipeline.sdc]
    if {![file isfile $sdc]} {
        return [dict create failures [list "sta: $sdc not found"]]
    }
    set links  [file join $dir links.txt]
    set period [file join $dir period.txt]
    set fields {-path_delay max -format full -fields {fanout cap slew} -digits 6}
    set reports [dict create \
        d_rise [list -rise_to [list $latch/D]] \
        d_fall [list -fall_to [list $latch/D]] \
        q_rise [list -rise_through [list $latch/Q]] \
        q_fall [list -fall_through [list $latch/Q]] \
        load   [list -to [list $port_load]]]
    set lines [list \
        [list source $source] \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design $design] \
        [list ixora::paths::write_links $links] \
        [list read_sdc $sdc] \
        [list ixora::paths::write_period $clock $period]]
    dict for {name selection} $reports {
        file delete -force [file join $dir $name.rpt]
        lappend lines "report_checks $selection $fields > [list [file join $dir $name.rpt]]"
    }
    file delete -force $links $period
    set script [file join $dir timing.tcl]
    write_text $script [join $lines \n]

    set log [file join $dir timing.log]
    if {[catch {ixora::sta::run_program $sta [list -no_splash -exit $script] $dir $log} run]} {
        return [dict create failures [list "sta: $run"]]
    }
    foreach complaint [ixora::sta::complaints [dict get $run text]] {
        lappend failures "sta: $complaint"
    }
    if {[dict get $run reason] ne ""} {
        lappend failures "sta: [dict get $run reason], see $log"
    }

    # link check
    if {[file isfile $links]} {
        lappend failures {*}[check_links $instances [ixora::char::read_text $links] $library]
    } else {
        lappend failures "sta: no link list written, see $log"
    }
    if {[llength $failures]} {
        return [dict create failures $failures]
    }

    # path figures
    if {[catch {
        set timing [dict create flop $flop latch $latch \
                        period [string trim [ixora::char::read_text $period]]]
        dict for {name selection} $reports {
            set path [file join $dir $name.rpt]
            dict set timing report $name [read_report [ixora::char::read_text $path] $path]
        }
        set timing [path_figures $timing]
    } message]} {
        return [dict create failures [list "sta: $message"]]
    }
    return [dict create failures {} timing $timing]
}

# The launching flop and the borrowing latch, each the only one of its cell.
proc ixora::paths::roles {instances} {
    variable flop_cell
    variable latch_cell
    variable reset_pin

    set found {}
    foreach cell [list $flop_cell $latch_cell] {
        set names {}
        dict for {name instance} $instances {
            if {[dict get $instance cell] eq $cell} {
                lappend names $name
            }
        }
        if {[llength $names] != 1} {
            error "expected one $cell instance, found [llength $names]"
        }
        lappend found [lindex $names 0]
    }
    set latch [lindex $found 1]
    set pins [dict get $instances $latch pins]
    if {![dict exists $pins $reset_pin] || [dict get $pins $reset_pin] ni {1'h1 1'b1}} {
        error "$latch_cell $latch does not have $reset_pin tied high"
    }
    return $found
}

# Every netlist instance must be linked to a cell of the library read.
proc ixora::paths::check_links {instances text library} {
    set linked {}
    foreach line [split [string trim $text] \n] {
        lassign $line name cell file
        dict set linked $name [list $cell $file]
    }
    set failures {}
    dict for {name instance} $instances {
        set cell [dict get $instance cell]
        if {![dict exists $linked $name]} {
            lappend failures "link: instance $name ($cell) is not in the linked design"
            continue
        }
        lassign [dict get $linked $name] linked_cell file
        if {$file eq ""} {
            lappend failures "link: instance $name ($cell) has no cell in $library"
        } elseif {[file normalize $file] ne $library} {
            lappend failures "link: instance $name ($cell) is linked to $file"
        } elseif {$linked_cell ne $cell} {
            lappend failures "link: instance $name is $cell in the netlist, $linked_cell in sta"
        }
    }
    return $failures
}

# Runs inside sta. An instance without a library cell gets an empty file;
# sta hands such an instance a cell named NULL.
proc ixora::paths::write_links {path} {
    set channel [open $path w]
    foreach instance [get_cells *] {
        set cell [get_property $instance liberty_cell]
        set file {}
        if {$cell ni {{} NULL}} {
            set file [get_property [get_property $cell library] filename]
        }
        puts $channel [list [get_full_name $instance] [get_property $instance ref_name] $file]
    }
    close $channel
}

# Runs inside sta.
proc ixora::paths::write_period {clock path} {
    set channel [open $path w]
    puts $channel [get_property [get_clocks $clock] period]
    close $channel
}

# Reads a report_checks -format full report with the fanout, cap and slew
# fields. A line of any other form stops the read.
proc ixora::paths::read_report {text {name report}} {
    set report [dict create startpoint {} endpoint {} start_kind {} end_kind {} \
                    pins {} clocks {} arrival {} borrowed {} given {}]
    set pending {}
    set required 0
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq ""} {
            continue
        }
        if {$line eq "No paths found."} {
            error "no path in $name"
        }

        # heading
        if {[regexp {^(Startpoint|Endpoint): (\S+)(?: \((.*)\))?$} $line -> key point kind]} {
            set key [expr {$key eq "Startpoint" ? "start" : "end"}]
            dict set report ${key}point $point
            dict set report ${key}_kind $kind
            set pending [expr {$kind eq "" ? $key : ""}]
            continue
        }
        if {$pending ne "" && [regexp {^\((.*)\)$} $line -> kind]} {
            dict set report ${pending}_kind $kind
            set pending {}
            continue
        }
        set pending {}
        if {[regexp {^Path (Group|Type): \S+$} $line]
                || [regexp {^Fanout\s+Cap\s+Slew\s+Delay\s+Time\s+Description$} $line]
                || [regexp {^-+$} $line]
                || $line eq "Time Borrowing Information"
                || [regexp {^(\S+ pulse width|library setup time|max time borrow|actual time borrow)\s+-?[0-9.]+$} $line]} {
            continue
        }

        # figures, then the description
        set figures {}
        set rest $line
        while {[regexp {^(-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?)(?:\s+(.*))?$} $rest -> number tail]} {
            lappend figures $number
            set rest $tail
        }
        if {![llength $figures]} {
            error "unparsed line in $name: $line"
        }
        # from the right: time, delay, slew, cap, fanout
        lassign [lreverse $figures] time delay slew cap fanout
        if {[regexp {^([\^v]) (\S+) \((\S+)\)$} $rest -> mark pin cell]} {
            # pins of the required time are not part of the path
            if {[dict get $report arrival] eq ""} {
                dict lappend report pins [dict create pin $pin cell $cell \
                    edge [expr {$mark eq "^" ? "rise" : "fall"}] \
                    time $time delay $delay slew $slew cap $cap fanout $fanout]
            }
        } elseif {[regexp {^clock (\S+) \((rise|fall) edge\)$} $rest -> clock edge]} {
            dict lappend report clocks [dict create clock $clock edge $edge time $time slew $slew]
        } elseif {$rest eq "data arrival time"} {
            # the slack block repeats it negated
            if {!$required && [dict get $report arrival] eq ""} {
                dict set report arrival $time
            }
        } elseif {$rest eq "data required time"} {
            set required 1
        } elseif {$rest eq "time borrowed from endpoint"} {
            dict set report borrowed $delay
        } elseif {$rest eq "time given to startpoint"} {
            dict set report given $delay
        } elseif {![regexp {^(clock network delay \((ideal|propagated)\)|clock reconvergence pessimism|([\^v] )?(input|output) external delay|library (setup|hold) time|slack \((MET|VIOLATED)\))$} $rest]} {
            error "unparsed line in $name: $line"
        }
    }

    if {[dict get $report arrival] eq ""} {
        error "no data arrival time line in $name"
    }
    if {![llength [dict get $report pins]]} {
        error "no pin line in $name"
    }
    return $report
}

# Delays from the launching clock edge to the latch D and Q, each edge.
proc ixora::paths::path_figures {timing} {
    set flop [dict get $timing flop]
    set latch [dict get $timing latch]

    foreach edge {rise fall} {
        set report [dict get $timing report d_$edge]
        set name "path to $latch/D ($edge)"
        if {![string match "*edge-triggered flip-flop*" [dict get $report start_kind]]
                || [dict get $report startpoint] ne $flop} {
            error "$name does not start at the flop $flop"
        }
        set pins [dict get $report pins]
        set first [lindex $pins 0]
        set last [lindex $pins end]
        if {[lindex [split [dict get $first pin] /] 0] ne $flop
                || [dict get [lindex $pins 1] pin] ni [list $flop/Q $flop/Q_N]} {
            error "$name does not run through $flop"
        }
        if {[dict get $last pin] ne "$latch/D" || [dict get $last edge] ne $edge} {
            error "$name does not end at $latch/D with a $edge"
        }
        if {abs([dict get $last time] - [dict get $report arrival]) > 1e-6} {
            error "$name arrives at [dict get $last time], the report says [dict get $report arrival]"
        }
        set clocks [dict get $report clocks]
        if {[llength $clocks] != 2 || [dict get [lindex $clocks 0] edge] ne "rise"
                || [dict get [lindex $clocks 1] edge] ne "fall"} {
            error "$name is not launched on a rise and checked on a fall of the clock"
        }
        set borrowed [dict get $report borrowed]
        if {![string is double -strict $borrowed] || $borrowed <= 0} {
            error "$latch does not borrow on the $edge edge of D"
        }
        set launch [lindex $clocks 0]
        set open [lindex $clocks 1]
        dict set timing d $edge [dict create \
            delay      [expr {[dict get $report arrival] - [dict get $launch time]}] \
            arrival    [dict get $report arrival] \
            borrowed   $borrowed \
            clock_pin  [dict get $first pin] \
            launch     [dict get [lindex $pins 1] edge] \
            launch_pin [dict get [lindex $pins 1] pin] \
            clock_time [dict get $launch time] \
            clock_slew [dict get $launch slew] \
            open_time  [dict get $open time] \
            open_slew  [dict get $open slew] \
            pins       $pins]
    }

    foreach edge {rise fall} {
        set report [dict get $timing report q_$edge]
        set name "path through $latch/Q ($edge)"
        if {[dict get $report startpoint] ne $latch} {
            error "$name does not start at $latch"
        }
        set given [dict get $report given]
        if {![string is double -strict $given] || $given <= 0} {
            error "$name is given no borrowed time"
        }
        set data {}
        set output {}
        foreach pin [dict get $report pins] {
            if {[dict get $pin pin] eq "$latch/D"} {
                set data $pin
            } elseif {[dict get $pin pin] eq "$latch/Q" && [dict get $pin edge] eq $edge} {
                set output $pin
            }
        }
        if {$data eq "" || $output eq ""} {
            error "$name has no $latch/D and $latch/Q $edge lines"
        }

        # Q continues the D arrival of its own edge
        set source [dict get $timing d [dict get $data edge]]
        if {abs([dict get $data time] - [dict get $source arrival]) > 1e-6} {
            error "$name starts at [dict get $data time], not at the D arrival [dict get $source arrival]"
        }
        dict set timing q $edge [dict create \
            delay  [expr {[dict get $output time] - [dict get $source clock_time]}] \
            launch [dict get $source launch] \
            pins   [list $data $output]]
    }

    set load {}
    foreach pin [dict get $timing report load pins] {
        if {[dict get $pin cap] ne ""} {
            set load [dict get $pin cap]
        }
    }
    if {![string is double -strict $load]} {
        error "no load on the output port in the port report"
    }
    dict set timing port_load $load
    return $timing
}

# ----------------------------------------------------------------------
# Exported path decks
# ----------------------------------------------------------------------

# write_path_spice dies with SIGSEGV on a path that leaves a latch through
# its D to Q arc, so only the flop-launched path into the latch D is
# exported. The pipeline deck covers the latch itself.
proc ixora::paths::export_path {library netlist timing cells kit folder edge} {
    variable sta
    variable design
    variable inputs
    variable power
    variable ground

    set dir [file join $folder export]
    file mkdir $dir
    set latch [dict get $timing latch]
    set stem [file join $dir $edge]
    file delete -force ${stem}_1.sp ${stem}_1.subckt
    set selection [list -${edge}_to $latch/D -path_delay max]
    set script [file join $dir $edge.tcl]
    write_text $script [join [list \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design $design] \
        [list read_sdc [file join $inputs pipeline.sdc]] \
        [list write_path_spice -path_args $selection -spice_file $stem \
             -lib_subckt_file [dict get $kit ports_file] \
             -model_file [dict get $kit model_file] \
             -power $power -ground $ground -simulator ngspice]] \n]

    set log [file join $dir $edge.log]
    set run [ixora::sta::run_program $sta [list -no_splash -exit $script] $dir $log]
    set complaints [ixora::sta::complaints [dict get $run text]]
    if {[dict get $run reason] ne ""} {
        set reason "sta [dict get $run reason] in write_path_spice"
        if {[llength $complaints]} {
            append reason ": [lindex $complaints 0]"
        }
        error "$reason, see $log"
    }
    if {[llength $complaints]} {
        error "sta: [lindex $complaints 0], see $log"
    }
    if {![file isfile ${stem}_1.sp]} {
        error "write_path_spice wrote no ${stem}_1.sp, see $log"
    }
    return [adapt_export [ixora::char::read_text ${stem}_1.sp] $timing $cells $kit $edge]
}

# Turns the exported deck into a measured one. The changes are:
#  - the include of the copied subcircuit file goes, because that copy has
#    empty bodies and the model file already brings the kit cells;
#  - the .print and .tran lines go, because ngspice takes the 0.1 ps print
#    step as its largest time step too and three clock periods then run
#    for minutes;
#  - the flop data source steps low, high, low at mid-cycle, so the flop
#    state before the measured edge is set by a clock edge and not by the
#    operating point;
#  - a kit instance of the endpoint cell is placed on the endpoint node,
#    which write_path_spice leaves without its pin load.
proc ixora::paths::adapt_export {text timing cells kit edge} {
    variable power
    variable latch_cell
    variable data_pin
    variable step
    variable max_step

    set flop [dict get $timing flop]
    set latch [dict get $timing latch]
    set figures [dict get $timing d $edge]
    set lines [split [string trimright $text \n] \n]

    # title
    set mark [expr {$edge eq "rise" ? "^" : "v"}]
    set launch_mark [expr {[dict get $figures launch] eq "rise" ? "^" : "v"}]
    set title [lindex $lines 0]
    set expected "* Path from [dict get $figures launch_pin] $launch_mark to $latch/D $mark"
    if {$title ne $expected} {
        error "exported deck title \"$title\" is not \"$expected\""
    }

    # supply
    set vdd {}
    foreach line $lines {
        if {[regexp "^v\\d+\\s+\\S+/$power\\s+0\\s+(\\S+)\$" $line -> value]} {
            if {$vdd ne "" && $value != $vdd} {
                error "exported deck has supplies $vdd and $value"
            }
            set vdd $value
        }
    }
    if {$vdd eq ""} {
        error "exported deck has no $power source"
    }

    # clock source
    set clock_lines [lsearch -all -regexp $lines {^v\S*\s+\S+\s+0\s+pwl\($}]
    if {[llength $clock_lines] != 1} {
        error "exported deck has [llength $clock_lines] pwl sources, expected the clock alone"
    }
    set points {}
    set at [lindex $clock_lines 0]
    while {[regexp {^\+(\S+)\s+(\S+)$} [lindex $lines [incr at]] -> time value]} {
        lappend points $time $value
    }
    if {[lindex $lines $at] ne "+)"} {
        error "exported clock source does not close with +)"
    }
    set clock_rises [crossings $points [threshold $cells input rise $vdd] rise]
    if {[llength $clock_rises] < 3} {
        error "exported clock has [llength $clock_rises] rising edges, three are needed"
    }
    lassign $clock_rises first second third
    set period [expr {$second - $first}]
    set ramp {}
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        if {$next_value > $value} {
            set ramp [expr {$next_time - $time}]
            break
        }
    }

    # data source
    set node $flop/$data_pin
    set data_lines [lsearch -all -regexp $lines "^v\\d+\\s+[regsub -all {\W} $node {\\&}]\\s+0\\s+\\S+\$"]
    if {[llength $data_lines] != 1} {
        error "exported deck has [llength $data_lines] sources on $node, expected one"
    }
    set at [lindex $data_lines 0]
    set name [lindex [lindex $lines $at] 0]
    set data [pwl [list 0 0 \
        [expr {$first + $period / 2}] 0 [expr {$first + $period / 2 + $ramp}] $vdd \
        [expr {$second + $period / 2}] $vdd [expr {$second + $period / 2 + $ramp}] 0]]
    lset lines $at "$name $node 0 pwl($data)"

    # dropped lines
    set kept {}
    set dropped {include 0 print 0 tran 0}
    foreach line $lines {
        if {[regexp {^\.include\s+"[^"]*\.subckt"$} $line]} {
            dict incr dropped include
        } elseif {[regexp {^\.print\s} $line]} {
            dict incr dropped print
        } elseif {[regexp {^\.tran\s} $line]} {
            dict incr dropped tran
        } elseif {$line ne ".end"} {
            lappend kept $line
        }
    }
    dict for {what count} $dropped {
        if {$count != 1} {
            error "exported deck has $count .$what lines, expected one"
        }
    }
    if {[lindex $lines end] ne ".end"} {
        error "exported deck does not end with .end"
    }

    # endpoint load
    set endpoint $latch/D
    if {![regexp -line "\\s[regsub -all {\W} $endpoint {\\&}]\\s+stage\\d+\$" [join $kept \n]]} {
        error "exported deck has no stage ending at $endpoint"
    }
    lappend kept "" "* endpoint pin load"
    lappend kept {*}[load_instance endpoint_load $endpoint D [dict get $kit ports] \
                         [dict get $cells pins] $latch_cell $vdd]

    # measurement
    set count [launch_cycle [dict get $figures launch]]
    set clock_time [lindex $clock_rises [expr {$count - 1}]]
    lappend kept "" \
        [format ".tran %g %g 0 %g" $step [expr {$third + $period / 2}] $max_step] \
        [measure delay [dict get $figures clock_pin] [threshold $cells input rise $vdd] $count \
             $endpoint [threshold $cells output $edge $vdd] $edge $clock_time] \
        .end
    return [join $kept \n]\n
}

# A kit instance loading one node, every other input held low like the
# side loads write_path_spice writes.
proc ixora::paths::load_instance {name node pin ports directions cell vdd} {
    variable power
    variable ground
    if {![dict exists $ports $cell]} {
        error "kit netlist has no $cell"
    }
    set nodes {}
    set sources {}
    foreach port [dict get $ports $cell] {
        if {$port eq $pin} {
            lappend nodes $node
            continue
        }
        lappend nodes $name/$port
        if {$port eq $power} {
            lappend sources "v${name}_$port $name/$port 0 $vdd"
        } elseif {$port eq $ground} {
            lappend sources "v${name}_$port $name/$port 0 0"
        } elseif {[dict exists $directions $cell $port]
                  && [dict get $directions $cell $port] eq "input"} {
            lappend sources "v${name}_$port $name/$port 0 0"
        }
    }
    return [list "x$name [join $nodes] $cell" {*}$sources]
}

# ----------------------------------------------------------------------
# Whole pipeline deck
# ----------------------------------------------------------------------

proc ixora::paths::pipeline_deck {timing cells kit folder} {
    variable inputs
    variable step
    variable max_step

    set template [file join $::ixora::root templates pipeline.sp]
    if {![file isfile $template]} {
        error "$template not found"
    }
    set vdd [dict get $cells nom_voltage]
    set period [dict get $timing period]
    set rise [dict get $timing d rise]
    set width [expr {[dict get $rise open_time] - [dict get $rise clock_time]}]
    if {$width <= 0 || $width >= $period} {
        error "clock high time $width ns does not fit the period $period ns"
    }

    # clock, three periods from a tenth of a period
    set first [expr {$period / 10.0}]
    set rise_ramp [ramp $cells rise [dict get $rise clock_slew]]
    set fall_ramp [ramp $cells fall [dict get $rise open_slew]]
    set rise_share [expr {[dict get $cells input_threshold_pct_rise] / 100.0}]
    set fall_share [expr {[dict get $cells input_threshold_pct_fall] / 100.0}]
    set points [list 0 0]
    foreach cycle {0 1 2} {
        set up [expr {$first + $cycle * $period}]
        set down [expr {$up + $width}]
        lappend points [expr {$up - $rise_share * $rise_ramp}] 0 \
                       [expr {$up + (1 - $rise_share) * $rise_ramp}] $vdd \
                       [expr {$down - $fall_share * $fall_ramp}] $vdd \
                       [expr {$down + (1 - $fall_share) * $fall_ramp}] 0
    }
    set edges [list $first [expr {$first + $period}] [expr {$first + 2 * $period}]]

    # data, low then high then low, stepping at mid-cycle
    set data [list 0 0]
    foreach cycle {0 1} value [list $vdd 0] {
        set at [expr {$first + ($cycle + 0.5) * $period}]
        lappend data $at [expr {$value == 0 ? $vdd : 0}] [expr {$at + $rise_ramp}] $value
    }

    set text [string map [list \
        {{models}}    [dict get $kit model_file] \
        {{vdd}}       $vdd \
        {{clock}}     [pwl $points 1e-9] \
        {{data}}      [pwl $data 1e-9] \
        {{port_load}} [format %g [expr {[dict get $timing port_load] * 1e-12}]] \
        {{step}}      $step \
        {{stop}}      [format %g [expr {([lindex $edges 2] + $period / 2) * 1e-9}]] \
        {{max_step}}  $max_step] [ixora::char::read_text $template]]
    set nodes [template_nodes $text $timing $cells $kit]

    # measurements
    set measures {}
    foreach edge {rise fall} {
        set count [launch_cycle [dict get $timing d $edge launch]]
        lappend measures [measure d_$edge [dict get $nodes clock] \
            [threshold $cells input rise $vdd] $count [dict get $nodes d] \
            [threshold $cells output $edge $vdd] $edge [expr {[lindex $edges $count-1] * 1e-9}]]
    }
    foreach edge {rise fall} {
        set count [launch_cycle [dict get $timing q $edge launch]]
        lappend measures [measure q_$edge [dict get $nodes clock] \
            [threshold $cells input rise $vdd] $count [dict get $nodes q] \
            [threshold $cells output $edge $vdd] $edge [expr {[lindex $edges $count-1] * 1e-9}]]
    }
    set text [string map [list {{measures}} [join $measures \n]] $text]
    if {[regexp {\{[a-z_]+\}} $text field]} {
        error "template field $field is not filled"
    }
    return [dict create text $text nodes $nodes]
}

# The template lists the path instances first, in path order. Their cells
# must be the cells of the timed path, and every path net must have as
# many loads in the deck as sta counts.
proc ixora::paths::template_nodes {text timing cells kit} {
    set ports [dict get $kit ports]
    set directions [dict get $cells pins]

    set instances {}
    set loads {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^x(\S+)\s+(.*\S)\s+(\S+)$} $line -> name nodes cell]} {
            if {![dict exists $ports $cell]} {
                error "template instance x$name uses $cell, which the kit netlist lacks"
            }
            set names [dict get $ports $cell]
            if {[llength $nodes] != [llength $names]} {
                error "template instance x$name has [llength $nodes] nodes, $cell has [llength $names] ports"
            }
            set pins {}
            foreach node $nodes port $names {
                dict set pins $port $node
                if {[dict exists $directions $cell $port]
                        && [dict get $directions $cell $port] eq "input"} {
                    dict lappend loads $node x$name/$port
                }
            }
            lappend instances [dict create name x$name cell $cell pins $pins]
        } elseif {[regexp -nocase {^c(\S+)\s+(\S+)\s+0\s+\S+$} $line -> name node]} {
            dict lappend loads $node c$name
        }
    }

    # path instances in order
    set path {}
    set pins [dict get $timing d rise pins]
    lappend pins [lindex [dict get $timing q rise pins] end]
    foreach pin $pins {
        lassign [split [dict get $pin pin] /] instance port
        if {![llength $path] || [lindex $path end-1] ne $instance} {
            lappend path $instance [dict get $pin cell]
        }
    }
    set map {}
    set index 0
    foreach {instance cell} $path {
        set modelled [lindex $instances $index]
        if {$modelled eq "" || [dict get $modelled cell] ne $cell} {
            error "template instance [expr {$index + 1}] is not $cell, the path runs through $instance ($cell)"
        }
        dict set map $instance $modelled
        incr index
    }

    # loads of the path nets
    foreach edge {rise fall} {
        foreach pin [concat [dict get $timing d $edge pins] [dict get $timing q $edge pins]] {
            if {[dict get $pin fanout] eq ""} {
                continue
            }
            lassign [split [dict get $pin pin] /] instance port
            set node [dict get [dict get $map $instance] pins $port]
            set count [expr {[dict exists $loads $node] ? [llength [dict get $loads $node]] : 0}]
            if {$count != [dict get $pin fanout]} {
                error "net of [dict get $pin pin] has [dict get $pin fanout] loads in sta, $count in the template"
            }
        }
    }

    set flop [dict get $map [dict get $timing flop]]
    set latch [dict get $map [dict get $timing latch]]
    set clock_port [lindex [split [dict get $timing d rise clock_pin] /] end]
    return [dict create \
        clock [dict get $flop pins $clock_port] \
        d     [dict get $latch pins D] \
        q     [dict get $latch pins Q]]
}

# ----------------------------------------------------------------------
# Deck helpers
# ----------------------------------------------------------------------

# The flop data is low, high, low over the first three clock edges, so its
# output rises on the second edge and falls on the third.
proc ixora::paths::launch_cycle {edge} {
    return [expr {$edge eq "rise" ? 2 : 3}]
}

proc ixora::paths::measure {name trigger trigger_level count target target_level edge after} {
    return [format ".meas tran %s trig v(%s) val=%g rise=%d targ v(%s) val=%g %s=1 td=%g" \
                $name $trigger $trigger_level $count $target $target_level $edge $after]
}

proc ixora::paths::threshold {cells side edge vdd} {
    return [expr {$vdd * [dict get $cells ${side}_threshold_pct_$edge] / 100.0}]
}

# rail-to-rail time of a ramp with the given 20/80 (library) slew
proc ixora::paths::ramp {cells edge slew} {
    set lower [dict get $cells slew_lower_threshold_pct_$edge]
    set upper [dict get $cells slew_upper_threshold_pct_$edge]
    return [expr {$slew * 100.0 / ($upper - $lower)}]
}

proc ixora::paths::pwl {points {scale 1}} {
    set words {}
    foreach {time value} $points {
        lappend words [format "%.6e %g" [expr {$time * $scale}] $value]
    }
    return [join $words " "]
}

# Times at which a piecewise-linear wave crosses the level in one direction.
proc ixora::paths::crossings {points level edge} {
    set found {}
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        if {$edge eq "rise" && $value < $level && $next_value >= $level
                || $edge eq "fall" && $value > $level && $next_value <= $level} {
            lappend found [expr {$time + ($level - $value) / ($next_value - $value) * ($next_time - $time)}]
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

# Each deck runs in a folder holding the kit .spiceinit with one thread.
proc ixora::paths::simulate {kit folder name deck measures} {
    variable ngspice
    variable kit_name

    set dir [file join $folder ngspice]
    file mkdir $dir
    ixora::char::prepare_folder $dir
    set path [file join $dir $name.sp]
    write_text $path $deck

    set log [file join $dir $name.log]
    set run [ixora::sta::run_program $ngspice [list -b $path] $dir $log [list PDK $kit_name]]
    set text [dict get $run text]
    set complaints [ngspice_complaints $text]
    if {[llength $complaints]} {
        error "ngspice: [lindex $complaints 0], see $log"
    }
    if {[dict get $run reason] ne ""} {
        error "ngspice [dict get $run reason], see $log"
    }
    return [read_measures $text $measures $log]
}

proc ixora::paths::ngspice_complaints {text} {
    set found {}
    foreach line [split $text \n] {
        foreach pattern {
            {^\s*Error}
            {^\s*Warning}
            {failed!}
            {[Tt]imestep too small}
            {doAnalyses:}
            {[Ss]ingular matrix}
            {^\s*Fatal}
            {no such vector}
        } {
            if {[regexp -- $pattern $line]} {
                lappend found [string trim $line]
                break
            }
        }
    }
    return $found
}

# Measurement values in nanoseconds. Every name must be there once.
proc ixora::paths::read_measures {text names {name output}} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> key value]} {
            set key [string tolower $key]
            if {$key ni $names} {
                continue
            }
            if {![string is double -strict $value]} {
                error "measurement $key is not a number in $name: [string trim $line]"
            }
            if {[dict exists $found $key]} {
                error "measurement $key appears twice in $name"
            }
            dict set found $key [expr {$value * 1e9}]
        }
    }
    foreach key $names {
        if {![dict exists $found $key]} {
            error "measurement $key is missing from $name"
        }
    }
    return $found
}

# ----------------------------------------------------------------------
# Programs and files
# ----------------------------------------------------------------------

proc ixora::paths::write_text {path text} {
    ixora::char::write_atomic $path "$text\n"
}
