# ----------------------------------------------------------------------
# export.tcl    Path decks exported by write_path_spice
# ----------------------------------------------------------------------

namespace eval ixora::sta {}

# write_path_spice dies with SIGSEGV on a path that leaves a latch through
# its D to Q arc, so only the flop-launched path into the latch D is
# exported. The pipeline deck covers the latch itself.
proc ixora::sta::export_path {library netlist timing cells kit folder edge} {
    variable design
    variable designs
    variable power
    variable ground

    set dir [file join $folder export]
    file mkdir $dir
    set latch [dict get $timing latch]
    set stem [file join $dir $edge]
    file delete -force ${stem}_1.sp ${stem}_1.subckt
    set selection [list -${edge}_to $latch/D -path_delay max]
    set script [file join $dir $edge.tcl]
    ixora::char::write_atomic $script [join [list \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design $design] \
        [list read_sdc [file join $designs pipeline.sdc]] \
        [list write_path_spice -path_args $selection -spice_file $stem \
             -lib_subckt_file [dict get $kit ports_file] \
             -model_file [dict get $kit model_file] \
             -power $power -ground $ground -simulator ngspice] {}] \n]

    run_script $script $dir [file join $dir $edge.log] "write_path_spice of the $edge path"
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
proc ixora::sta::adapt_export {text timing cells kit edge} {
    variable power
    variable latch_cell
    variable data_pin
    variable path_step
    variable path_max_step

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
    set clock_rises [ixora::spice::crossings $points [threshold $cells input rise $vdd] rise]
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
    set data [ixora::spice::pwl_points [list 0 0 \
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
        [format ".tran %g %g 0 %g" $path_step [expr {$third + $period / 2}] $path_max_step] \
        [path_measure delay [dict get $figures clock_pin] [threshold $cells input rise $vdd] $count \
             $endpoint [threshold $cells output $edge $vdd] $edge $clock_time] \
        .end
    return [join $kept \n]\n
}

# A kit instance loading one node, every other input held low like the
# side loads write_path_spice writes.
proc ixora::sta::load_instance {name node pin ports directions cell vdd} {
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
