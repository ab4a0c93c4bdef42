# ----------------------------------------------------------------------
# all.tcl    Runs every tcltest file of the project
# ----------------------------------------------------------------------

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. lib]

# one interpreter a file
tcltest::configure -testdir $here -singleproc 0 -verbose {} \
    -tmpdir [file join $here .. build tests]
file mkdir [file join $here .. build tests]

# named files, or every *.test
set files {}
set unknown {}
if {![llength $argv]} {
    set files [lsort [glob -nocomplain -directory $here *.test]]
}
foreach name $argv {
    if {[file isfile $name]} {
        lappend files [file normalize $name]
    } elseif {[llength [set found [glob -nocomplain -directory $here $name]]]} {
        lappend files {*}[lsort $found]
    } else {
        lappend unknown $name
    }
}

# totals from the child outputs
set passed 0
set failed 0
set skipped 0
foreach name $unknown {
    puts "$name: no such test file, counted as a failure"
    incr failed
}
foreach path $files {
    set log [file join $here .. build tests [file rootname [file tail $path]].out]
    set status [catch {exec [info nameofexecutable] $path >& $log} message]
    set text [read [set channel [open $log]]][close $channel]
    puts -nonewline $text
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total p s f]} {
        incr passed $p
        incr skipped $s
        incr failed $f
    } else {
        puts "[file tail $path]: no tcltest summary, counted as a failure"
        incr failed
    }
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
