# ----------------------------------------------------------------------
# stimulus.tcl    Ramps, start-up moves and trial timing
# ----------------------------------------------------------------------

namespace eval ixora::char {
    # times in ns at the typical corner
    variable move_slew  0.0186
    variable first_move 0.5
    variable move_gap   2.5
    variable delay_tail 4.0
    variable window     2.0
    variable edge_gap   1.0
    variable settle     0.5
}

proc ixora::char::ramp {header slew} {
    return [ixora::spice::ramp $slew [dict get $header slew_lower] [dict get $header slew_upper]]
}

# Edges are {start duration value} in ns; they must not overlap on one pin.
proc ixora::char::pwl {vdd initial edges} {
    set level [expr {$initial ? $vdd : 0.0}]
    set points [list 0 $level]
    set last 0.0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge start duration value
        if {$start < $last - 1e-9} {
            error "ramps overlap at [format %.4f $start] ns"
        }
        if {$start <= 0.0} {
            error "ramp starts at [format %.4f $start] ns, before the settled state"
        }
        set level [expr {$value ? $vdd : 0.0}]
        lappend points [expr {$start * 1e-9}] [lindex $points end]
        lappend points [expr {($start + $duration) * 1e-9}] $level
        set last [expr {$start + $duration}]
    }
    lappend points 1e-3 $level
    return "\[ [ixora::spice::pwl_points $points] \]"
}

proc ixora::char::empty_stimulus {values} {
    set stimulus {}
    dict for {pin value} $values {
        dict set stimulus $pin [list $value {}]
    }
    return $stimulus
}

proc ixora::char::add_edge {stimulusVar pin start duration value} {
    upvar 1 $stimulusVar stimulus
    lassign [dict get $stimulus $pin] initial edges
    lappend edges [list $start $duration $value]
    dict set stimulus $pin [list $initial $edges]
}

# ----------------------------------------------------------------------
# Delay arc stimulus
# ----------------------------------------------------------------------

# Starts at the vector before the measured edge, plays the start-up
# moves that write the old state, then the measured edge.
proc ixora::char::delay_stimulus {header recipe related state slew} {
    variable move_slew
    variable first_move
    variable move_gap
    variable delay_tail
    set edge [dict get $state edge]
    set before [dict merge [dict get $state side] \
        [dict create $related [expr {$edge eq "fall"}]]]
    set moves [write_sequence $recipe $before [dict get $state start]]
    set stimulus [empty_stimulus $before]
    set time $first_move
    set move_ramp [ramp $header $move_slew]
    foreach move $moves {
        lassign $move pin value
        add_edge stimulus $pin $time $move_ramp $value
        set time [expr {$time + $move_ramp + $move_gap}]
    }
    set duration [ramp $header $slew]
    add_edge stimulus $related $time $duration [expr {$edge eq "rise"}]
    return [dict create stimulus $stimulus t_edge $time \
        stop [expr {$time + $duration + $delay_tail}] moves [llength $moves]]
}

# ----------------------------------------------------------------------
# Constraint trial
# ----------------------------------------------------------------------

# History of the constrained pin before a trial: the gap in ns from the
# end of its old-value edge to the start of the earlier of the related
# edge and its new-value edge, or "held" for a pin that keeps its old
# value from the start-state write on. A table run under several
# histories gives their list.
proc ixora::char::trial_history {constraint} {
    set where "[dict get $constraint kind] of [dict get $constraint pin]"
    if {![dict exists $constraint history]} {
        error "$where has no history"
    }
    return [check_histories [dict get $constraint history] $where]
}

# A condition of a trial is a history, or a history with the side state
# that the trial takes where a table has several (a scan flip-flop's
# SCE trials, where D and SCD differ either way).
proc ixora::char::check_histories {histories where} {
    if {![llength $histories]} {
        error "$where has no history"
    }
    foreach condition $histories {
        if {[llength $condition] > 2} {
            error "condition '$condition' is not a history with a side state"
        }
        lassign $condition history side
        if {$history ne "held" && (![string is double -strict $history] || $history <= 0.0)} {
            error "history '$history' is neither a positive gap in ns nor held"
        }
        if {[llength $condition] == 2 && ([llength $side] == 0 || [llength $side] % 2)} {
            error "side state '$side' of condition '$condition' is not a list of pins and levels"
        }
        foreach {pin level} $side {
            if {$level ni {0 1}} {
                error "side state '$side' gives $pin the level '$level'"
            }
        }
    }
    return $histories
}

# The edge of a clear or preset pin that releases the storage: from the
# level at which it clears or presets, with the other inputs at SIDE
# (the rise of an active-low RESET_B). Where neither or both levels force
# the storage, the pin is no release in that state.
proc ixora::char::release_edge {recipe pin side} {
    lassign [storage $recipe] kind storage
    set forcing {}
    foreach level {0 1} {
        if {[Clear_preset $storage [dict merge $side [dict create $pin $level]]] ne "hold"} {
            lappend forcing $level
        }
    }
    if {[llength $forcing] != 1} {
        error "$pin is no clear or preset that one level releases at [list $side]"
    }
    return [expr {$forcing == 0 ? "rise" : "fall"}]
}

# The layout that a constraint kind takes: a recovery is the setup of a
# release and a removal its hold.
proc ixora::char::trial_mode {kind} {
    switch -- $kind {
        setup - recovery { return setup }
        hold - removal   { return hold }
        reference        { return reference }
        default          { error "unknown constraint kind $kind" }
    }
}

# Lays out one setup or hold trial. All times are first taken relative
# to the 50 % point of the related edge (a latch's closing edge, a
# flip-flop's clock edge), then shifted so that the earliest ramp starts
# after the settled start.
#   setup: the pin moves from old to new `offset` before the edge
#   hold:  the pin moves away from the captured value `offset` after it
#   reference: the setup edge ends a fixed gap before the edge begins
# A latch is open from the start, so its stored value follows the pin
# until the closing edge. A flip-flop's old state is written by a clock
# pulse first, with the pin at that value. The transfer is timed from
# the data edge where the output follows the data while the storage is
# open (a latch), else from the related edge (a flip-flop, a clock
# gate). Initial and captured are output levels at the start check and
# after the related edge; where they are equal the output has no edge.
proc ixora::char::constraint_stimulus {header recipe constraint data_edge \
        data_slew related_slew offset} {
    variable first_move
    variable move_slew
    variable move_gap
    variable edge_gap
    variable window
    variable settle
    lassign [storage $recipe] kind storage
    set pin [dict get $constraint pin]
    set related [dict get $constraint related]
    set mode [trial_mode [dict get $constraint kind]]
    set edge [capture_edge $recipe $related]
    set side {}
    if {$mode eq "reference" && ![dict exists $constraint history]} {
        set history held
    } else {
        set conditions [trial_history $constraint]
        if {[llength $conditions] != 1} {
            error "one trial takes one history, not [join $conditions { and }]"
        }
        lassign [lindex $conditions 0] history side
        if {$mode eq "reference"} {
            set history held
        }
    }
    set data_ramp [ramp $header $data_slew]
    set clock_ramp [ramp $header $related_slew]
    set new [expr {$data_edge eq "rise"}]
    set before [expr {!$new}]
    if {$side eq ""} {
        set capture [expr {$mode eq "hold" ? $before : $new}]
        set sides [constraint_sides $recipe $pin $related $edge $capture]
        if {[llength $sides] != 1} {
            error "$mode of $pin on $related has [llength $sides] side states;\
                its condition must name one"
        }
        set side [lindex $sides 0]
    }
    set start [expr {$edge eq "fall"}]
    set sel_new [selected $recipe $side $pin $related $start $new]
    set sel_before [selected $recipe $side $pin $related $start $before]

    # edges relative to the related edge
    set related_start [expr {-$clock_ramp / 2.0}]
    set edges [list [list $related $related_start $clock_ramp [expr {$edge eq "rise"}]]]
    switch -- $mode {
        setup {
            set stored $sel_new
            set data_start [expr {-$offset - $data_ramp / 2.0}]
            set transfer_mid [expr {-$offset}]
        }
        reference {
            set stored $sel_new
            set data_start [expr {$related_start - $edge_gap - 1.0 - $data_ramp}]
            set transfer_mid [expr {$data_start + $data_ramp / 2.0}]
        }
        hold {
            set stored $sel_before
            set data_start [expr {$offset - $data_ramp / 2.0}]
            set transfer_mid 0.0
        }
        default { error "unknown constraint kind $mode" }
    }
    lappend edges [list $pin $data_start $data_ramp $new]
    set measured [expr {min($related_start, $data_start)}]

    # Stored value at the start check: the value that the pin's old
    # level selects. A latch holds it. A flip-flop's hold trial toggles
    # the output when the pin came in by an edge, and keeps it when the
    # pin was held.
    set old $sel_before
    if {$kind eq "ff" && $mode eq "hold" && $history ne "held"} {
        set old $sel_new
    }
    # A pin whose old level clears or presets the storage (the release of
    # a recovery or removal trial) holds the forced value at the start
    # check, whatever the write pulse stored before its old-value edge.
    set force [Clear_preset $storage [dict merge $side [dict create $pin $before $related $start]]]
    if {$force ne "hold"} {
        set old $force
    }

    # old-value edge, and for a flip-flop whose write needs the old
    # stored value first, the edge of the pin from the level that
    # selects that value (the data level for D and SCD, the selection
    # for SCE)
    set pin_start $before
    if {$history ne "held"} {
        set old_start [expr {$measured - $history - $data_ramp}]
        lappend edges [list $pin $old_start $data_ramp $before]
        set pin_start $new
        if {$kind eq "ff" && $old != [selected $recipe $side $pin $related $start $pin_start]} {
            lappend edges [list $pin [expr {$old_start - $edge_gap - $data_ramp}] $data_ramp $new]
            set pin_start $before
        }
    }
    lassign [Output_levels $recipe $side $constraint $kind $edge $old $stored] \
        initial captured timed_from
    if {$timed_from eq "related"} {
        set transfer_mid 0.0
    }

    # shift to absolute time
    set earliest 0.0
    set latest [expr {$clock_ramp / 2.0}]
    foreach item $edges {
        set earliest [expr {min($earliest, [lindex $item 1])}]
        set latest [expr {max($latest, [lindex $item 1] + [lindex $item 2])}]
    }
    set settled [expr {$first_move + $settle}]
    set write {}
    if {$kind eq "ff"} {
        set move_ramp [ramp $header $move_slew]
        set write_rise $first_move
        set write_fall [expr {$write_rise + $move_ramp + $move_gap}]
        set write [list [list $related $write_rise $move_ramp [expr {$edge eq "rise"}]] \
                        [list $related $write_fall $move_ramp [expr {$edge ne "rise"}]]]
        set settled [expr {$write_fall + $move_ramp + $move_gap + $settle}]
    }
    set shift [expr {$settled - $earliest}]

    # side pins hold the storage under control of the related pin
    set values [dict merge $side [dict create $pin $pin_start $related $start]]
    set stimulus [empty_stimulus $values]
    foreach item $write {
        add_edge stimulus {*}$item
    }
    foreach item $edges {
        lassign $item edge_pin start duration value
        add_edge stimulus $edge_pin [expr {$start + $shift}] $duration $value
    }
    set stop [expr {max($shift + $window, $latest + $shift + $edge_gap)}]
    return [dict create stimulus $stimulus \
        transfer_mid [expr {$transfer_mid + $shift}] stop $stop \
        captured $captured initial $initial t_check [expr {$measured + $shift}] \
        timed_from $timed_from side $side]
}

# The edge of RELATED that ends a transfer: a latch's closing edge, a
# flip-flop's clock edge.
proc ixora::char::capture_edge {recipe related} {
    lassign [storage $recipe] kind storage
    switch -- $kind {
        latch { return [closing_edge $storage $related] }
        ff    { return [active_edge [dict get $storage clocked_on] $related] }
        default { error "[dict get $recipe cell] has no latch, ff or statetable group" }
    }
}

# A trial whose correct output has no edge after the start check (a
# clock gate that stays off, a latch or flip-flop that keeps its value)
# judges the output's excursion and needs no reference.
proc ixora::char::quiet_transfer {layout} {
    return [expr {[dict get $layout captured] == [dict get $layout initial]}]
}

# Output levels before the related edge and after it, from the cell's
# function with the stored value OLD before and STORED after, and the
# edge that the transfer is timed from.
proc ixora::char::Output_levels {recipe side constraint kind edge old stored} {
    set pin [dict get $constraint pin]
    set related [dict get $constraint related]
    set output [lindex [outputs $recipe] 0]
    set open [expr {$edge eq "fall"}]
    set before [dict merge $side [dict create $pin $old $related $open]]
    set after [dict replace $before $related [expr {!$open}]]
    set initial [output $recipe $output $before $old]
    set captured [output $recipe $output $after $stored]
    set follows [expr {[output $recipe $output $before 0] != [output $recipe $output $before 1]}]
    set timed_from [expr {$kind eq "latch" && $follows ? "data" : "related"}]
    return [list $initial $captured $timed_from]
}

# The stored value that a capture through RELATED takes with PIN at
# LEVEL and the other inputs at SIDE: the data for D, the pin that SCE
# selects for SCE. START is the related pin's level before its edge.
proc ixora::char::selected {recipe side pin related start level} {
    lassign [storage $recipe] kind storage
    set values [dict merge $side [dict create $pin $level $related $start]]
    set moved [dict replace $values $related [expr {!$start}]]
    if {$kind eq "latch"} {
        set value [latch_next $storage $values]
    } else {
        set value [next_state $recipe $values $moved x]
    }
    if {$value ni {0 1}} {
        error "$pin at $level selects no stored value at [list $side]"
    }
    return $value
}

# Side states of a constraint trial: levels of the other inputs at
# which no clear or preset is active, the related pin alone controls the
# storage, and the constrained pin decides the stored value. The
# constrained pin of a recovery or removal is itself a clear or preset:
# one of its levels may force the storage on both sides of the related
# edge, while at the other the related pin alone controls it, and the
# two stored values must differ (D high for the release of RESET_B), so
# a release that changes nothing cannot pass at any separation. Each pair
# of the recipe's `differ` list takes opposite levels; where the
# constrained pin is one of a pair, the other takes the level opposite
# to the pin's level at capture (CAPTURE), so a capture of the wrong
# pin is visible. The related pin starts where a latch is open, or
# before a flip-flop's active edge.
proc ixora::char::constraint_sides {recipe pin related edge capture} {
    lassign [storage $recipe] kind storage
    set others [lsearch -all -inline -not -exact [inputs $recipe] $related]
    set others [lsearch -all -inline -not -exact $others $pin]
    set pairs [expr {[dict exists $recipe differ] ? [dict get $recipe differ] : {}}]
    if {[llength $pairs] % 2} {
        error "[dict get $recipe cell]: differ '$pairs' is not a list of pin pairs"
    }
    set start [expr {$edge eq "fall"}]
    set result {}
    foreach side [vectors $others] {
        set good 1
        set stored {}
        set forcing 0
        foreach data {0 1} {
            set values [dict merge $side [dict create $pin $data $related $start]]
            set moved [dict replace $values $related [expr {!$start}]]
            set before_force [Clear_preset $storage $values]
            set after_force [Clear_preset $storage $moved]
            if {$before_force ne "hold" || $after_force ne "hold"} {
                # a level that clears or presets the storage on both
                # sides of the related edge: the active level of a
                # release
                if {$before_force ne $after_force} { set good 0 }
                incr forcing
                lappend stored $before_force
                continue
            }
            if {$kind eq "latch"} {
                set value [latch_next $storage $values]
                if {$value ni {0 1}} { set good 0 }
                if {[latch_next $storage $moved] ne "hold"} { set good 0 }
                lappend stored $value
            } else {
                lappend stored [next_state $recipe $values $moved x]
            }
        }
        if {$forcing > 1 || [lindex $stored 0] eq [lindex $stored 1]} {
            set good 0
        }
        foreach {a b} $pairs {
            if {$pin eq $a || $pin eq $b} {
                set other [expr {$pin eq $a ? $b : $a}]
                if {[dict get $side $other] == $capture} { set good 0 }
            } elseif {[dict get $side $a] == [dict get $side $b]} {
                set good 0
            }
        }
        if {$good} {
            lappend result $side
        }
    }
    if {![llength $result]} {
        error "no side state lets $pin reach the storage through $related"
    }
    return $result
}

# ----------------------------------------------------------------------
# Input capacitance
# ----------------------------------------------------------------------

proc ixora::char::capacitance_stimulus {header recipe pin side} {
    variable first_move
    variable move_gap
    variable move_slew
    set duration [ramp $header $move_slew]
    set values [dict merge $side [dict create $pin 0]]
    set stimulus [empty_stimulus $values]
    set rise $first_move
    set fall [expr {$rise + $duration + $move_gap}]
    add_edge stimulus $pin $rise $duration 1
    add_edge stimulus $pin $fall $duration 0
    return [dict create stimulus $stimulus t_rise $rise \
        t_rise_end [expr {$rise + $duration + $move_gap * 0.8}] \
        t_fall $fall t_fall_end [expr {$fall + $duration + $move_gap * 0.8}] \
        stop [expr {$fall + $duration + $move_gap}]]
}
