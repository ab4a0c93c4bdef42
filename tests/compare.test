# ----------------------------------------------------------------------
# compare.test    Table moves between two written libraries
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] setup.tcl]

set old {{0.1 0.2 0.3} {0.01 0.02} {{1.0 2.0} {3.0 4.0} {5.0 6.0}}}

test move-1.1 {the largest move in magnitude wins, a fall over a rise} -body {
    set new {{0.1 0.2 0.3} {0.01 0.02} {{1.001 2.0} {3.0 3.997} {5.0 6.0}}}
    lassign [ixora::char::table_move $::old $new] move x y shared
    list [format %.4f $move] $x $y $shared
} -result {-0.0030 0.2 0.02 6}

test move-1.2 {the same moves in the other order} -body {
    set new {{0.1 0.2 0.3} {0.01 0.02} {{1.003 2.0} {3.0 3.999} {5.0 6.0}}}
    lassign [ixora::char::table_move $::old $new] move x y
    list [format %.4f $move] $x $y
} -result {0.0030 0.1 0.01}

test move-1.3 {only grid points of both tables count, matched within 1e-6} -body {
    set new {{0.1 0.15 0.3000004} {0.01 0.02} {{1.0 2.0} {9.0 9.0} {5.002 6.0}}}
    lassign [ixora::char::table_move $::old $new] move x y shared
    list [format %.4f $move] $shared
} -result {0.0020 4}

test move-1.4 {a point just past 1e-6 is not shared} -body {
    set new {{0.1000011} {0.01} {{7.0}}}
    lindex [ixora::char::table_move $::old $new] end
} -result 0

test move-2.1 {a library compared with itself has no move} -body {
    set library [file join $::project liberty ixora_sample_typ_1p20V_25C.lib]
    set moves [ixora::char::compare_libraries $library $library]
    list [expr {[llength $moves] > 0}] [llength [lsearch -all -inline -not -glob $moves {*+0.000 ps*}]]
} -result {1 0}

test move-2.2 {a missing library is an error} -body {
    ixora::char::compare_libraries [file join $::cases nokit_absent.lib] \
        [file join $::project liberty ixora_sample_typ_1p20V_25C.lib]
} -returnCodes error -match glob -result {*nokit_absent.lib*}

# ---- against the kit -----------------------------------------------------

proc kit_model {rows} {
    dict create cell sg13g2_dlhq_1 storage {latch {names {IQ IQN} data_in D enable GATE}} \
        timing [list [dict create pin D related GATE kind setup tables [dict create \
            rise_constraint [list {0.1 0.3 0.5} {0.1 0.5} $rows] \
            fall_constraint [list {0.1 0.5} {0.1 0.5} {{0 0} {0 0}}]]]]
}

proc kit_lines_of {kit rows} {
    ixora::char::kit_constraint_lines $kit [list [kit_model $rows]]
}

# The largest difference by size, in both orders of the points, and a
# table that the kit does not have.
test kit-1.1 {largest difference of a written constraint table from the kit's} -body {
    set kit [file join $::cases compare kit_small.lib]
    set result {}
    foreach rows {{{0.101 0.197} {0.3 0.3} {0.3 0.4}} {{0.103 0.199} {0.3 0.3} {0.3 0.4}}} {
        lappend result {*}[lmap line [kit_lines_of $kit $rows] {regsub -all {\s+} $line " "}]
    }
    set result
} -result {{sg13g2_dlhq_1 GATE D setup_falling rise_constraint largest difference -3.00 ps at 0.1, 0.5: written 197.00 ps, kit 200.00 ps (4 shared points)} {sg13g2_dlhq_1 GATE D setup_falling fall_constraint no kit table} {sg13g2_dlhq_1 GATE D setup_falling rise_constraint largest difference +3.00 ps at 0.1, 0.1: written 103.00 ps, kit 100.00 ps (4 shared points)} {sg13g2_dlhq_1 GATE D setup_falling fall_constraint no kit table}}

test kit-1.2 {a missing kit library is an error} -body {
    ixora::char::kit_constraint_lines [file join $::cases compare nokit.lib] [list [kit_model {{0 0} {0 0} {0 0}}]]
} -returnCodes error -match glob -result {*nokit.lib*}

# A named point off both grids of the written table and on the kit's:
# both values, the difference and the reason. At 0.4, 0.3 the written
# table interpolates to (0.3 + 0.4 + 0.5 + 0.7) / 4 = 0.475 ns between
# its rows at 0.3 and 0.5, and the kit's 2 x 2 table, with weights 1/4
# and 3/4 on the first axis and 1/2 on the second, to 0.3 ns.
test kit-2.1 {a written table against the kit's at a named point} -body {
    set kit [file join $::cases compare kit_small.lib]
    set point {cell sg13g2_dlhq_1 pin D related GATE type setup_falling table rise_constraint
        x 0.4 y 0.3 why {a made-up reason}}
    ixora::char::kit_point_lines $kit [list [kit_model {{0.1 0.2} {0.3 0.4} {0.5 0.7}}]] [list $point]
} -result [list [format "%-60s at 0.4, 0.3: written %8.2f ps, kit %8.2f ps, difference %+8.2f ps" \
    "sg13g2_dlhq_1 GATE D setup_falling rise_constraint" 475.0 300.0 175.0] "    a made-up reason"]

test kit-2.2 {a named point of a table that the kit or the written library lacks fails} -body {
    set kit [file join $::cases compare kit_small.lib]
    set point {cell sg13g2_dlhq_1 pin D related GATE type setup_falling table fall_constraint
        x 0.4 y 0.3 why {a made-up reason}}
    set model [kit_model {{0.1 0.2} {0.3 0.4} {0.3 0.4}}]
    list [catch {ixora::char::kit_point_lines $kit [list $model] [list $point]} first] $first \
        [catch {ixora::char::kit_point_lines $kit [list $model] \
            [list [dict replace $point type hold_falling]]} second] $second
} -result {1 {kit point sg13g2_dlhq_1 GATE D setup_falling fall_constraint: kit_small.lib has no such table} 1 {kit point sg13g2_dlhq_1 GATE D hold_falling fall_constraint: the written library has no such table}}

test kit-2.3 {a garbled named point fails} -body {
    set kit [file join $::cases compare kit_small.lib]
    set model [kit_model {{0.1 0.2} {0.3 0.4} {0.3 0.4}}]
    list [catch {ixora::char::kit_point_lines $kit [list $model] {{cell sg13g2_dlhq_1 pin D}}} first] $first \
        [catch {ixora::char::kit_point_lines $kit [list $model] \
            {{cell sg13g2_dlhq_1 pin D related GATE type setup_falling table rise_constraint x 0.4 y high why no}}} second] \
        [string match {*y is not a number} $second] \
        [catch {ixora::char::kit_point_lines $kit [list $model] \
            {{cell sg13g2_dlhq_1 pin D related GATE type setup_falling table rise_constraint x 0.6 y 0.3 why no}}} third] \
        [string match {*outside the index*} $third]
} -result {1 {kit point 'cell sg13g2_dlhq_1 pin D' has no related} 1 1 1 1}

cleanupTests
