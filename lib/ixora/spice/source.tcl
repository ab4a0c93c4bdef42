# ----------------------------------------------------------------------
# source.tcl    Ramps and piecewise-linear sources
# ----------------------------------------------------------------------

namespace eval ixora::spice {}

# A ramp whose slew is measured between the lower and upper thresholds
# (percent of the swing) runs rail to rail in slew / (upper - lower).
proc ixora::spice::ramp {slew lower upper} {
    if {$upper <= $lower} {
        error "slew thresholds $lower % and $upper % are not in order"
    }
    return [expr {$slew / (($upper - $lower) / 100.0)}]
}

# Time and value pairs in seconds and volts, as PWL source words.
proc ixora::spice::pwl_points {points} {
    if {[llength $points] % 2} {
        error "a PWL source needs time and value pairs"
    }
    set words {}
    set last {}
    foreach {time value} $points {
        if {$last ne "" && $time < $last} {
            error "PWL time [number $time] s comes before [number $last] s"
        }
        lappend words [number $time] [number $value]
        set last $time
    }
    return [join $words " "]
}

# Times at which a piecewise-linear wave crosses the level in one direction.
proc ixora::spice::crossings {points level edge} {
    set found {}
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        if {$edge eq "rise" && $value < $level && $next_value >= $level
                || $edge eq "fall" && $value > $level && $next_value <= $level} {
            lappend found [expr {$time + ($level - $value) / ($next_value - $value) * ($next_time - $time)}]
        }
    }
    return $found
}
