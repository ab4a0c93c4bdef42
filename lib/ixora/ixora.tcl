# ----------------------------------------------------------------------
# ixora.tcl    Loads every part of the ixora package
# ----------------------------------------------------------------------

namespace eval ixora {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

foreach part {
    liberty/parse.tcl
    liberty/write.tcl
    liberty/tree.tcl
    liberty/scale.tcl
    liberty/checks.tcl
    liberty/operations.tcl
    liberty/edit.tcl
    char/util.tcl
    char/tasks.tcl
    spice/deck.tcl
    spice/source.tcl
    spice/session.tcl
    spice/pool.tcl
    char/header.tcl
    char/logic.tcl
    char/stimulus.tcl
    char/measure.tcl
    char/grid.tcl
    char/delay.tcl
    char/constraint.tcl
    char/capacitance.tcl
    char/keys.tcl
    char/run.tcl
    char/tabulate.tcl
    char/compare.tcl
    char/proof.tcl
    char/pending.tcl
    sta/lookup.tcl
    sta/paths.tcl
    sta/synthesis.tcl
    sta/timing.tcl
    sta/export.tcl
    sta/pipeline.tcl
    sta/gating.tcl
    sta/scan.tcl
    sta/benchmark.tcl
    sta/roundtrip.tcl
} {
    source [file join [file dirname [info script]] $part]
}

# commands for the sta prompt
if {[llength [info commands ::sta::define_cmd_args]]} {
    source [file join [file dirname [info script]] sta toolkit.tcl]
}

package provide ixora 0.1
