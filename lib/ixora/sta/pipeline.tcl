# ----------------------------------------------------------------------
# pipeline.tcl    Deck of the whole latch pipeline
# ----------------------------------------------------------------------

namespace eval ixora::sta {}

proc ixora::sta::pipeline_deck {timing cells kit} {
    variable path_step
    variable path_max_step

    set template [ixora::spice::template pipeline.sp]
    set nodes [template_nodes $template $timing $cells $kit]
    set vdd [dict get $cells vdd]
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

    # measurements
    set measures {}
    foreach edge {rise fall} {
        set count [launch_cycle [dict get $timing d $edge launch]]
        lappend measures [path_measure d_$edge [dict get $nodes clock] \
            [threshold $cells input rise $vdd] $count [dict get $nodes d] \
            [threshold $cells output $edge $vdd] $edge [expr {[lindex $edges $count-1] * 1e-9}]]
    }
    foreach edge {rise fall} {
        set count [launch_cycle [dict get $timing q $edge launch]]
        lappend measures [path_measure q_$edge [dict get $nodes clock] \
            [threshold $cells input rise $vdd] $count [dict get $nodes q] \
            [threshold $cells output $edge $vdd] $edge [expr {[lindex $edges $count-1] * 1e-9}]]
    }
    set text [ixora::spice::render $template [dict create \
        models    [dict get $kit model_file] \
        vdd       [ixora::spice::number $vdd] \
        clock     [ixora::spice::pwl_points [Seconds $points]] \
        data      [ixora::spice::pwl_points [Seconds $data]] \
        port_load [ixora::spice::number [expr {[dict get $timing port_load] * 1e-12}]] \
        step      $path_step \
        stop      [ixora::spice::number [expr {([lindex $edges 2] + $period / 2) * 1e-9}]] \
        max_step  $path_max_step \
        measures  [join $measures \n]]]
    return [dict create text $text nodes $nodes]
}

# The template lists the path instances first, in path order. Their cells
# must be the cells of the timed path, and every path net must have as
# many loads in the deck as sta counts.
proc ixora::sta::template_nodes {text timing cells kit} {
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
proc ixora::sta::launch_cycle {edge} {
    return [expr {$edge eq "rise" ? 2 : 3}]
}

proc ixora::sta::path_measure {name trigger trigger_level count target target_level edge after} {
    return [join [ixora::spice::commands path.meas [dict create name $name \
        trigger $trigger trigger_level [format %g $trigger_level] count $count \
        target $target target_level [format %g $target_level] edge $edge \
        after [format %g $after]]] \n]
}

proc ixora::sta::threshold {cells side edge vdd} {
    return [expr {$vdd * [dict get $cells ${side}_threshold_pct_$edge] / 100.0}]
}

proc ixora::sta::Seconds {points} {
    set scaled {}
    foreach {time value} $points {
        lappend scaled [expr {$time * 1e-9}] $value
    }
    return $scaled
}

proc ixora::sta::ramp {cells edge slew} {
    return [ixora::spice::ramp $slew [dict get $cells slew_lower_threshold_pct_$edge] \
                [dict get $cells slew_upper_threshold_pct_$edge]]
}
