# ----------------------------------------------------------------------
# logic.test    Tests of expressions, edges, side states and start-up
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

# truth table, first input most significant
proc table {expression inputs} {
    set result {}
    foreach values [ixora::char::vectors $inputs] {
        lappend result [ixora::char::evaluate $expression $values]
    }
    return $result
}

proc states {cell related pin type sense} {
    set recipe [ixora::char::recipe $cell]
    ixora::char::side_states $recipe $related $pin $type $sense
}

# states in a fixed order
proc summary {entries} {
    set result {}
    foreach entry $entries {
        set side [dict get $entry side]
        set line [list [lsort -stride 2 $side] [dict get $entry edge]]
        if {[dict exists $entry start]} {
            lappend line [dict get $entry start] [dict get $entry output_edge]
        }
        lappend result $line
    }
    return [lsort $result]
}

# Plays the moves from the target vector, once from each stored value
# where the vector does not force one. Returns the end vectors and states.
proc replay {recipe target state} {
    set moves [ixora::char::write_sequence $recipe $target $state]
    set forced [ixora::char::forced $recipe $target]
    set starts [expr {$forced in {hold none} ? {0 1} : [list $forced]}]
    set result {}
    foreach held $starts {
        set vector $target
        foreach move $moves {
            lassign $move pin value
            set next [dict replace $vector $pin $value]
            set held [ixora::char::next_state $recipe $vector $next $held]
            set vector $next
        }
        lappend result [list [expr {$vector eq $target}] $held]
    }
    return [lsort -unique $result]
}

# replay of every side state
proc replay_cell {cell} {
    set recipe [ixora::char::recipe $cell]
    set result {}
    foreach arc [dict get $recipe arcs] {
        set related [dict get $arc related]
        lassign [ixora::char::side_states $recipe $related [dict get $arc pin] \
            [dict get $arc type] [dict get $arc sense]] entries
        foreach entry $entries {
            set before [dict merge [dict get $entry side] \
                [dict create $related [expr {[dict get $entry edge] eq "fall"}]]]
            set wanted [dict get $entry start]
            if {[replay $recipe $before $wanted] ne [list [list 1 $wanted]]} {
                lappend result [list $related [dict get $entry side] $wanted]
            }
        }
    }
    return $result
}

# ----------------------------------------------------------------------
# Operators
# ----------------------------------------------------------------------

test logic-1.1 {AND as * and &} -body {
    list [table {A*B} {A B}] [table {A&B} {A B}]
} -result {{0 0 0 1} {0 0 0 1}}

test logic-1.2 {OR as + and |} -body {
    list [table {A+B} {A B}] [table {A|B} {A B}]
} -result {{0 1 1 1} {0 1 1 1}}

test logic-1.3 {XOR} -body {
    table {A^B} {A B}
} -result {0 1 1 0}

test logic-1.4 {inversion before and after} -body {
    list [table {!A} {A}] [table {A'} {A}] [table {A''} {A}] [table {!A'} {A}]
} -result {{1 0} {1 0} {0 1} {0 1}}

test logic-1.5 {juxtaposition is AND} -body {
    list [table {A B} {A B}] [table {A B'} {A B}] [table {(A)(B)} {A B}] [table {A !B} {A B}]
} -result {{0 0 0 1} {0 0 1 0} {0 0 0 1} {0 0 1 0}}

test logic-1.6 {AND binds tighter than OR} -body {
    list [table {A+B*C} {A B C}] [table {A*B+C} {A B C}]
} -result {{0 0 0 1 1 1 1 1} {0 1 0 1 0 1 1 1}}

test logic-1.7 {parentheses} -body {
    list [table {(A+B)*C} {A B C}] [table {!(A*B)} {A B}] [table {(A+B)'} {A B}]
} -result {{0 0 0 1 0 1 0 1} {1 1 1 0} {1 0 0 0}}

# Liberty Reference Manual, pin group, function attribute: inversion is
# performed first, then XOR, then AND, then OR.
test logic-1.8 {XOR binds tighter than AND} -body {
    list [table {A*B^C} {A B C}] [table {A^B*C} {A B C}] [table {A B^C} {A B C}]
} -result {{0 0 0 0 0 1 1 0} {0 0 0 1 0 1 0 0} {0 0 0 0 0 1 1 0}}

test logic-1.9 {XOR binds tighter than OR} -body {
    list [table {A+B^C} {A B C}] [table {A^B+C} {A B C}]
} -result {{0 1 1 0 1 1 1 1} {0 1 1 1 1 1 0 1}}

test logic-1.10 {constants} -body {
    list [table {A*1} {A}] [table {A+0} {A}] [table {1^A} {A}]
} -result {{0 1} {0 1} {1 0}}

test logic-1.11 {quotes around the expression} -body {
    table {"A*!B"} {A B}
} -result {0 0 1 0}

# ----------------------------------------------------------------------
# Garbled expressions
# ----------------------------------------------------------------------

test logic-2.1 {unbound name} -body {
    ixora::char::evaluate {A*EN} {A 1}
} -returnCodes error -result {boolean expression names 'EN', which has no value}

test logic-2.2 {unknown character} -body {
    ixora::char::evaluate {A $ B} {A 1 B 1}
} -returnCodes error -result {cannot read boolean expression near '$ B'}

test logic-2.3 {operator without its right side} -body {
    ixora::char::evaluate {A*} {A 1}
} -returnCodes error -result {boolean expression ends early}

test logic-2.4 {open parenthesis} -body {
    ixora::char::evaluate {(A+B} {A 1 B 0}
} -returnCodes error -result {missing ')' in boolean expression}

test logic-2.5 {stray close parenthesis} -body {
    ixora::char::evaluate {A)} {A 1}
} -returnCodes error -result {unexpected ')' in 'A)'}

test logic-2.6 {two operators in a row} -body {
    ixora::char::evaluate {A+*B} {A 1 B 1}
} -returnCodes error -result {unexpected '*' in boolean expression}

test logic-2.7 {empty expression} -body {
    ixora::char::evaluate {} {}
} -returnCodes error -result {boolean expression ends early}

# ----------------------------------------------------------------------
# Closing and active edges
# ----------------------------------------------------------------------

test logic-3.1 {high enable closes on the fall} -body {
    ixora::char::closing_edge {enable GATE} GATE
} -result fall

test logic-3.2 {low enable closes on the rise} -body {
    list [ixora::char::closing_edge {enable !GATE_N} GATE_N] \
        [ixora::char::closing_edge {enable GATE_N'} GATE_N]
} -result {rise rise}

test logic-3.3 {enable without the pin} -body {
    ixora::char::closing_edge {enable GATE} D
} -returnCodes error -result {pin D is not in the enable 'GATE'}

test logic-3.4 {enable that does not follow the pin} -body {
    ixora::char::closing_edge {enable {GATE+!GATE}} GATE
} -returnCodes error -result {the enable 'GATE+!GATE' does not depend on GATE alone}

test logic-3.5 {enable of the kit latches} -body {
    list [ixora::char::closing_edge [dict get [ixora::char::recipe sg13g2_dlhq_1] latch] GATE] \
        [ixora::char::closing_edge [dict get [ixora::char::recipe sg13g2_dllrq_1] latch] GATE_N]
} -result {fall rise}

test logic-3.6 {clocked on the rise and on the fall} -body {
    list [ixora::char::active_edge CLK CLK] [ixora::char::active_edge !CLK CLK] \
        [ixora::char::active_edge CLK' CLK]
} -result {rise fall fall}

test logic-3.7 {clock without the pin} -body {
    ixora::char::active_edge CLK D
} -returnCodes error -result {pin D is not in clocked_on 'CLK'}

test logic-3.8 {clock that does not follow the pin} -body {
    ixora::char::active_edge {CLK*!CLK} CLK
} -returnCodes error -result {clocked_on 'CLK*!CLK' does not depend on CLK alone}

# ----------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------

test logic-4.1 {sg13g2_dllrq_1 clear, Q falls in three states} -body {
    lassign [states sg13g2_dllrq_1 RESET_B Q clear positive_unate] entries excluded
    list [summary $entries] [summary $excluded]
} -result {{{{D 0 GATE_N 1} fall 1 fall} {{D 1 GATE_N 0} fall 1 fall} {{D 1 GATE_N 1} fall 1 fall}}\
    {{{D 0 GATE_N 0} fall}}}

test logic-4.2 {sg13g2_dllrq_1 preset, only the open latch with D high} -body {
    lassign [states sg13g2_dllrq_1 RESET_B Q preset positive_unate] entries excluded
    list [summary $entries] [summary $excluded]
} -result {{{{D 1 GATE_N 0} rise 0 rise}}\
    {{{D 0 GATE_N 0} rise} {{D 0 GATE_N 1} rise} {{D 1 GATE_N 1} rise}}}

test logic-4.3 {sg13g2_dllrq_1 GATE_N opens on the fall} -body {
    lassign [states sg13g2_dllrq_1 GATE_N Q falling_edge non_unate] entries excluded
    list [summary $entries] [summary $excluded]
} -result {{{{D 0 RESET_B 1} fall 1 fall} {{D 1 RESET_B 1} fall 0 rise}}\
    {{{D 0 RESET_B 0} fall} {{D 1 RESET_B 0} fall}}}

test logic-4.4 {sg13g2_dlhq_1 D to Q only while open} -body {
    lassign [states sg13g2_dlhq_1 D Q combinational positive_unate] entries excluded
    list [summary $entries] [summary $excluded]
} -result {{{{GATE 1} fall 1 fall} {{GATE 1} rise 0 rise}} {{{GATE 0} fall} {{GATE 0} rise}}}

test logic-4.5 {sg13g2_dfrbp_2 CLK to Q} -body {
    lassign [states sg13g2_dfrbp_2 CLK Q rising_edge non_unate] entries excluded
    list [summary $entries] [summary $excluded]
} -result {{{{D 0 RESET_B 1} rise 1 fall} {{D 1 RESET_B 1} rise 0 rise}}\
    {{{D 0 RESET_B 0} rise} {{D 1 RESET_B 0} rise}}}

test logic-4.6 {sg13g2_dfrbp_2 CLK to Q_N has the opposite output edges} -body {
    lassign [states sg13g2_dfrbp_2 CLK Q_N rising_edge non_unate] entries excluded
    summary $entries
} -result {{{D 0 RESET_B 1} rise 1 rise} {{D 1 RESET_B 1} rise 0 fall}}

test logic-4.7 {sg13g2_nand2_1, side B high only} -body {
    lassign [states sg13g2_nand2_1 A Y combinational negative_unate] entries excluded
    list [summary $entries] [summary $excluded]
} -result {{{{B 1} fall 0 rise} {{B 1} rise 0 fall}} {{{B 0} fall} {{B 0} rise}}}

# ----------------------------------------------------------------------
# Start-up sequences
# ----------------------------------------------------------------------

test logic-5.1 {sg13g2_dlhq_1 GATE arc, state written through the open latch} -body {
    set recipe [ixora::char::recipe sg13g2_dlhq_1]
    list [replay $recipe {D 0 GATE 0} 1] [replay $recipe {D 1 GATE 0} 0]
} -result {{{1 1}} {{1 0}}}

test logic-5.2 {sg13g2_dllrq_1 GATE_N arc, 0 written by the reset} -body {
    set recipe [ixora::char::recipe sg13g2_dllrq_1]
    list [ixora::char::write_sequence $recipe {D 1 RESET_B 1 GATE_N 1} 0] \
        [replay $recipe {D 1 RESET_B 1 GATE_N 1} 0]
} -result {{{RESET_B 0} {RESET_B 1}} {{1 0}}}

test logic-5.3 {sg13g2_dfrbp_2 1 written by a clock pulse} -body {
    set recipe [ixora::char::recipe sg13g2_dfrbp_2]
    list [replay $recipe {D 0 RESET_B 1 CLK 0} 1] [replay $recipe {D 1 CLK 1 RESET_B 1} 1]
} -result {{{1 1}} {{1 1}}}

test logic-5.4 {every side state of the storage cells by replay} -body {
    lmap cell {sg13g2_dlhq_1 sg13g2_dllrq_1 sg13g2_dfrbp_2} {replay_cell $cell}
} -result {{} {} {}}

test logic-5.5 {a transparent latch needs no moves} -body {
    ixora::char::write_sequence [ixora::char::recipe sg13g2_dlhq_1] {D 1 GATE 1} 1
} -result {}

test logic-5.6 {a cell without storage needs no moves} -body {
    ixora::char::write_sequence [ixora::char::recipe sg13g2_nand2_1] {A 1 B 1} 0
} -result {}

test logic-5.7 {a state that no input writes} -body {
    # enabled data is D*G', which is 0 whenever G is high
    set recipe {
        cell     stuck
        pins     {Q output D input G input}
        function {Q IQ}
        latch    {names {IQ IQN} data_in {D*G'} enable G}
    }
    ixora::char::write_sequence $recipe {D 1 G 0} 1
} -returnCodes error -result {no input sequence writes state 1 at {D 1 G 0}}

test logic-5.8 {a transparent latch holding the other value} -body {
    ixora::char::write_sequence [ixora::char::recipe sg13g2_dlhq_1] {D 1 GATE 1} 0
} -returnCodes error -result {no input sequence writes state 0 at {D 1 GATE 1}}


# ----------------------------------------------------------------------
# Statetable of the clock gate
# ----------------------------------------------------------------------

set gate_table {inputs {CLK GATE} internal int_GATE table {L L : - : L, L H : - : H, H - : - : N}}

test statetable-1.1 {the clock gate's table is a latch open while CLK is low} -body {
    ixora::char::statetable_latch $gate_table
} -result {names int_GATE data_in GATE enable !CLK}

test statetable-1.2 {next state in each row} -body {
    lmap values {{CLK 0 GATE 0} {CLK 0 GATE 1} {CLK 1 GATE 0} {CLK 1 GATE 1}} {
        ixora::char::statetable_next $gate_table $values
    }
} -result {0 1 hold hold}

test statetable-1.3 {the same table with its rows in the other order} -body {
    ixora::char::statetable_latch [dict replace $gate_table table {H - : - : N, L H : - : H, L L : - : L}]
} -result {names int_GATE data_in GATE enable !CLK}

test statetable-1.4 {a table open while CLK is high} -body {
    ixora::char::statetable_latch [dict replace $gate_table table {H L : - : L, H H : - : H, L - : - : N}]
} -result {names int_GATE data_in GATE enable CLK}

test statetable-1.5 {a row with a field missing is an error} -body {
    ixora::char::statetable_next [dict replace $gate_table table {L L : L, L H : - : H}] {CLK 0 GATE 0}
} -returnCodes error -result {statetable row 'L L : L' has not three fields}

test statetable-1.6 {a table that never holds is not a latch} -body {
    ixora::char::statetable_latch [dict replace $gate_table table {- L : - : L, - H : - : H}]
} -returnCodes error -result {statetable on {CLK GATE} is not a latch}

test statetable-1.7 {an input without a value is an error} -body {
    ixora::char::statetable_next $gate_table {CLK 0}
} -returnCodes error -result {statetable input GATE has no value}

test statetable-1.8 {the clock gate's recipe gives CLK to GCLK on both edges} -body {
    set recipe [ixora::char::recipe sg13g2_lgcp_1]
    lassign [ixora::char::side_states $recipe CLK GCLK combinational positive_unate] states excluded
    list [lmap state $states {list [dict get $state side] [dict get $state edge] \
        [dict get $state output_edge]}] [llength $excluded]
} -result {{{{GATE 0} fall fall} {{GATE 1} rise rise} {{GATE 1} fall fall}} 1}

# ----------------------------------------------------------------------
# Statetables
# ----------------------------------------------------------------------

proc gate_table {table} {
    dict create inputs {CLK GATE} internal int_GATE table $table
}

test logic-6.1 {clock gate recipe reads as a latch open while CLK is low} -body {
    ixora::char::storage [ixora::char::recipe sg13g2_lgcp_1]
} -result {latch {names int_GATE data_in GATE enable !CLK}}

test logic-6.2 {a latch open while CLK is high} -body {
    ixora::char::statetable_latch [gate_table {H L : - : L, H H : - : H, L - : - : N}]
} -result {names int_GATE data_in GATE enable CLK}

test logic-6.3 {a row without its state field} -body {
    ixora::char::statetable_rows [gate_table {L L : - : L, L H : H, H - : - : N}]
} -returnCodes error -result {statetable row 'L H : H' has not three fields}

test logic-6.4 {a row without an input} -body {
    ixora::char::statetable_rows [gate_table {L L : - : L, H : - : H, H - : - : N}]
} -returnCodes error -result {statetable row 'H : - : H' does not give every input}

test logic-6.5 {a row with two next states for one node} -body {
    ixora::char::statetable_rows [gate_table {L L : - : L, L H : - : H H, H - : - : N}]
} -returnCodes error -result {statetable row 'L H : - : H H' does not give every internal node}

test logic-6.6 {continued rows read as written on one line} -body {
    expr {[ixora::char::statetable_rows [gate_table "L L : - : L ,\\\n   L H : - : H ,\\\n   H - : - : N "]]
        eq [ixora::char::statetable_rows [gate_table {L L : - : L, L H : - : H, H - : - : N}]]}
} -result 1

# The CLK to Q arc of the scan flip-flop without `when` takes every
# selection, the one under `when : "SCE"` only SCE high.
test scan-3.1 {side states of the scan flip-flop's clock arcs} -body {
    set recipe [ixora::char::recipe sg13g2_sdfbbp_1]
    set result {}
    foreach arc [lrange [dict get $recipe arcs] 0 1] {
        lassign [ixora::char::arc_states $recipe $arc] states
        lappend result [llength $states] [lsort -unique [lmap state $states {dict get $state side SCE}]]
    }
    set result
} -result {4 1 8 {0 1}}

cleanupTests
