# ----------------------------------------------------------------------
# logic.tcl    Latch state function and side-state derivation
# ----------------------------------------------------------------------

namespace eval ixora::char {}

# ----------------------------------------------------------------------
# Boolean expressions in Liberty syntax
# ----------------------------------------------------------------------

proc ixora::char::tokens {text} {
    set result {}
    set text [string trim $text "\" "]
    while {$text ne ""} {
        if {[regexp {^\s+(.*)$} $text -> rest]} {
            set text $rest
            continue
        }
        if {[regexp {^([A-Za-z_][A-Za-z0-9_\[\]\.]*)(.*)$} $text -> word rest]} {
            lappend result [list name $word]
        } elseif {[regexp {^([01])(.*)$} $text -> word rest]} {
            lappend result [list const $word]
        } elseif {[regexp {^([!'*&+|^()])(.*)$} $text -> word rest]} {
            lappend result [list op $word]
        } else {
            error "cannot read boolean expression near '$text'"
        }
        set text $rest
    }
    return $result
}

# Liberty precedence, highest first: ' and !, then ^, then AND (*, &
# or juxtaposition), then OR (+ or |).
proc ixora::char::evaluate {expression values} {
    variable stream [tokens $expression]
    variable position 0
    variable bindings $values
    set result [Or]
    if {$position < [llength $stream]} {
        error "unexpected '[lindex $stream $position 1]' in '$expression'"
    }
    return $result
}

proc ixora::char::Peek {} {
    variable stream
    variable position
    return [lindex $stream $position]
}

proc ixora::char::Next {} {
    variable stream
    variable position
    set token [lindex $stream $position]
    incr position
    return $token
}

proc ixora::char::Or {} {
    set value [And]
    while {[Peek] in {{op +} {op |}}} {
        Next
        set value [expr {[And] | $value}]
    }
    return $value
}

proc ixora::char::And {} {
    set value [Xor]
    while 1 {
        set token [Peek]
        if {$token in {{op *} {op &}}} {
            Next
        } elseif {[lindex $token 0] in {name const} || $token in {{op !} {op (}}} {
            # juxtaposition is an AND in Liberty
        } else {
            break
        }
        set value [expr {[Xor] & $value}]
    }
    return $value
}

proc ixora::char::Xor {} {
    set value [Unary]
    while {[Peek] eq {op ^}} {
        Next
        set value [expr {[Unary] ^ $value}]
    }
    return $value
}

proc ixora::char::Unary {} {
    variable bindings
    set token [Next]
    switch -- [lindex $token 0] {
        op {
            switch -- [lindex $token 1] {
                ! { return [expr {![Unary]}] }
                ( {
                    set value [Or]
                    if {[Next] ne {op )}} {
                        error "missing ')' in boolean expression"
                    }
                }
                default { error "unexpected '[lindex $token 1]' in boolean expression" }
            }
        }
        const { set value [lindex $token 1] }
        name {
            set name [lindex $token 1]
            if {![dict exists $bindings $name]} {
                error "boolean expression names '$name', which has no value"
            }
            set value [dict get $bindings $name]
        }
        default { error "boolean expression ends early" }
    }
    while {[Peek] eq {op '}} {
        Next
        set value [expr {!$value}]
    }
    return $value
}

proc ixora::char::names {expression} {
    set result {}
    foreach token [tokens $expression] {
        if {[lindex $token 0] eq "name" && [lindex $token 1] ni $result} {
            lappend result [lindex $token 1]
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# State functions
# ----------------------------------------------------------------------

# Returns the next stored value of a latch for the input values, or
# "hold" where the latch keeps its state. The latch dict holds data_in,
# enable and the optional clear, preset and clear_preset_var1.
proc ixora::char::latch_next {latch values} {
    set forced [Clear_preset $latch $values]
    if {$forced ne "hold"} {
        return $forced
    }
    if {[evaluate [dict get $latch enable] $values]} {
        return [evaluate [dict get $latch data_in] $values]
    }
    return hold
}

proc ixora::char::Clear_preset {storage values} {
    set clear 0
    set preset 0
    if {[dict exists $storage clear]} {
        set clear [evaluate [dict get $storage clear] $values]
    }
    if {[dict exists $storage preset]} {
        set preset [evaluate [dict get $storage preset] $values]
    }
    if {$clear && $preset} {
        set var [expr {[dict exists $storage clear_preset_var1] ? [dict get $storage clear_preset_var1] : "X"}]
        switch -- [string trim $var \"] {
            L { return 0 }
            H { return 1 }
            N { return hold }
            default { error "clear and preset both active with clear_preset_var1 '$var'" }
        }
    }
    if {$clear} { return 0 }
    if {$preset} { return 1 }
    return hold
}

# Storage of a cell for the state logic. A statetable with one internal
# node and two inputs that acts as a latch (a clock gate's) is read as
# that latch.
proc ixora::char::storage {recipe} {
    foreach kind {latch ff} {
        if {[dict exists $recipe $kind]} {
            return [list $kind [dict get $recipe $kind]]
        }
    }
    if {[dict exists $recipe statetable]} {
        return [list latch [statetable_latch [dict get $recipe statetable]]]
    }
    return {}
}

# Rows of a statetable as {inputs state next}, each a list of words.
proc ixora::char::statetable_rows {table} {
    set rows {}
    foreach row [split [string map {\\ " " \n " "} [dict get $table table]] ,] {
        set row [string trim $row]
        if {$row eq ""} continue
        set fields [split $row :]
        if {[llength $fields] != 3} {
            error "statetable row '$row' has not three fields"
        }
        set words [lmap field $fields {regexp -all -inline {\S+} $field}]
        if {[llength [lindex $words 0]] != [llength [dict get $table inputs]]} {
            error "statetable row '$row' does not give every input"
        }
        foreach field [lrange $words 1 2] {
            if {[llength $field] != [llength [dict get $table internal]]} {
                error "statetable row '$row' does not give every internal node"
            }
        }
        lappend rows $words
    }
    if {![llength $rows]} {
        error "statetable has no row"
    }
    return $rows
}

# Next value of the internal node: 0, 1 or hold, from the first row that
# matches the input values.
proc ixora::char::statetable_next {table values} {
    set inputs [dict get $table inputs]
    foreach row [statetable_rows $table] {
        lassign $row levels state next
        set match 1
        foreach input $inputs level $levels {
            if {![dict exists $values $input]} {
                error "statetable input $input has no value"
            }
            set value [dict get $values $input]
            switch -- $level {
                L { if {$value != 0} { set match 0 } }
                H { if {$value != 1} { set match 0 } }
                - {}
                default { error "statetable level '$level' is not read here" }
            }
        }
        if {!$match} continue
        if {$state ne "-"} {
            error "statetable rows that depend on the state are not read here"
        }
        switch -- $next {
            L { return 0 }
            H { return 1 }
            N { return hold }
            default { error "statetable next state '$next' is not read here" }
        }
    }
    error "no statetable row matches [list $values]"
}

# The latch that a two-input statetable describes: one input (the enable)
# holds the node at one of its levels and lets the other input (the
# data) through at the other.
proc ixora::char::statetable_latch {table} {
    set inputs [dict get $table inputs]
    if {[llength $inputs] != 2 || [llength [dict get $table internal]] != 1} {
        error "statetable on [list $inputs] is not a two-input latch"
    }
    foreach enable $inputs {
        set data [lindex [lsearch -all -inline -not -exact $inputs $enable] 0]
        foreach level {0 1} {
            set holds 1
            set follows 1
            foreach value {0 1} {
                set values [dict create $enable $level $data $value]
                if {[statetable_next $table $values] ne "hold"} { set holds 0 }
                set values [dict create $enable [expr {!$level}] $data $value]
                if {[statetable_next $table $values] ne $value} { set follows 0 }
            }
            if {$holds && $follows} {
                set asserted [expr {$level ? "!$enable" : $enable}]
                return [dict create names [dict get $table internal] data_in $data enable $asserted]
            }
        }
    }
    error "statetable on [list $inputs] is not a latch"
}

proc ixora::char::outputs {recipe} {
    set result {}
    dict for {pin direction} [dict get $recipe pins] {
        if {$direction eq "output"} {
            lappend result $pin
        }
    }
    return $result
}

# The state that the input values force whatever was stored: a
# transparent latch, an active clear or preset. "hold" otherwise, and
# "none" for a cell without storage.
proc ixora::char::forced {recipe values} {
    lassign [storage $recipe] kind storage
    switch -- $kind {
        latch   { return [latch_next $storage $values] }
        ff      { return [Clear_preset $storage $values] }
        default { return none }
    }
}

# State after one move of the inputs from BEFORE to AFTER. A flip-flop
# takes its next_state as it was just before the rise of clocked_on.
proc ixora::char::next_state {recipe before after state} {
    lassign [storage $recipe] kind storage
    set force [forced $recipe $after]
    if {$force ni {hold none}} {
        return $force
    }
    if {$kind eq "ff"} {
        set clock [dict get $storage clocked_on]
        if {![evaluate $clock $before] && [evaluate $clock $after]} {
            return [evaluate [dict get $storage next_state] $before]
        }
    }
    return $state
}

proc ixora::char::output {recipe pin values state} {
    set function [dict get $recipe function $pin]
    set bindings $values
    lassign [storage $recipe] kind storage
    if {$kind ne ""} {
        set names [dict get $storage names]
        dict set bindings [lindex $names 0] $state
        if {[llength $names] > 1} {
            dict set bindings [lindex $names 1] [expr {!$state}]
        }
    }
    return [evaluate $function $bindings]
}

# The edge of PIN on which EXPRESSION goes from false to true: a
# flip-flop's active edge, a latch's opening edge.
proc ixora::char::active_edge {expression pin {what clocked_on}} {
    if {$pin ni [names $expression]} {
        error "pin $pin is not in $what '$expression'"
    }
    set high [evaluate $expression [dict create $pin 1]]
    set low [evaluate $expression [dict create $pin 0]]
    if {$high && !$low} { return rise }
    if {$low && !$high} { return fall }
    error "$what '$expression' does not depend on $pin alone"
}

# The latch is open where the enable is asserted; the closing edge of the
# enable pin is the edge that de-asserts it.
proc ixora::char::closing_edge {latch pin} {
    set opening [active_edge [dict get $latch enable] $pin "the enable"]
    return [expr {$opening eq "rise" ? "fall" : "rise"}]
}

proc ixora::char::inputs {recipe} {
    set result {}
    dict for {pin direction} [dict get $recipe pins] {
        if {$direction eq "input"} {
            lappend result $pin
        }
    }
    return $result
}

proc ixora::char::vectors {pins} {
    set result [list {}]
    foreach pin $pins {
        set grown {}
        foreach vector $result {
            lappend grown [dict merge $vector [dict create $pin 0]]
            lappend grown [dict merge $vector [dict create $pin 1]]
        }
        set result $grown
    }
    return $result
}

# ----------------------------------------------------------------------
# Side states of a delay arc
# ----------------------------------------------------------------------

# Lists every side state in which an edge on the related pin switches the
# output as the timing type says. Each entry holds the side values, the
# related edge, the stored value before the edge and the output edge.
# States in which the output cannot switch are returned as excluded.
proc ixora::char::side_states {recipe related output type sense} {
    set others [lsearch -all -inline -not -exact [inputs $recipe] $related]
    set states {}
    set excluded {}
    foreach side [vectors $others] {
        foreach edge {rise fall} {
            if {$type eq "rising_edge" && $edge ne "rise"} continue
            if {$type eq "falling_edge" && $edge ne "fall"} continue
            set before [dict merge $side [dict create $related [expr {$edge eq "fall"}]]]
            set after [dict merge $side [dict create $related [expr {$edge eq "rise"}]]]
            set force [forced $recipe $before]
            switch -- $force {
                hold    { set starts {0 1} }
                none    { set starts {0} }
                default { set starts [list $force] }
            }
            set found 0
            foreach start $starts {
                set final [next_state $recipe $before $after $start]
                set out_before [output $recipe $output $before $start]
                set out_after [output $recipe $output $after $final]
                if {$out_before == $out_after} continue
                set out_edge [expr {$out_after ? "rise" : "fall"}]
                if {![Type_allows $type $sense $edge $out_edge]} continue
                lappend states [dict create side $side edge $edge start $start \
                    output_edge $out_edge]
                set found 1
            }
            if {!$found && [Type_allows_input $type $sense $edge]} {
                lappend excluded [dict create side $side edge $edge]
            }
        }
    }
    return [list $states $excluded]
}

proc ixora::char::Type_allows_input {type sense edge} {
    switch -- $type {
        rising_edge  { return [expr {$edge eq "rise"}] }
        falling_edge { return [expr {$edge eq "fall"}] }
        clear {
            return [expr {($sense eq "positive_unate") == ($edge eq "fall")}]
        }
        preset {
            return [expr {($sense eq "positive_unate") == ($edge eq "rise")}]
        }
        default { return 1 }
    }
}

proc ixora::char::Type_allows {type sense edge out_edge} {
    if {![Type_allows_input $type $sense $edge]} {
        return 0
    }
    switch -- $type {
        clear  { return [expr {$out_edge eq "fall"}] }
        preset { return [expr {$out_edge eq "rise"}] }
    }
    switch -- $sense {
        positive_unate { return [expr {$edge eq $out_edge}] }
        negative_unate { return [expr {$edge ne $out_edge}] }
    }
    return 1
}

# ----------------------------------------------------------------------
# Start-up sequence
# ----------------------------------------------------------------------

# Finds the shortest list of single-pin moves that starts at the target
# vector with an unknown state and returns to it holding the wanted
# state. A forcing vector on the way writes the state, so every stimulus
# writes its old state with an enable, clear or preset pulse.
proc ixora::char::write_sequence {recipe target state} {
    set first [forced $recipe $target]
    if {$first eq "none"} {
        return {}
    }
    set pins [dict keys $target]
    set known [expr {$first eq "hold" ? "unknown" : $first}]
    set start [list $target $known]
    set goal [list $target $state]
    set queue [list [list $start {}]]
    set seen [dict create $start 1]
    while {[llength $queue]} {
        set queue [lassign $queue entry]
        lassign $entry node moves
        if {$node eq $goal} {
            return $moves
        }
        lassign $node vector held
        foreach pin $pins {
            set next_vector [dict replace $vector $pin [expr {![dict get $vector $pin]}]]
            set node_next [list $next_vector [next_state $recipe $vector $next_vector $held]]
            if {[dict exists $seen $node_next]} continue
            dict set seen $node_next 1
            lappend queue [list $node_next [concat $moves [list [list $pin [dict get $next_vector $pin]]]]]
        }
    }
    error "no input sequence writes state $state at [list $target]"
}
