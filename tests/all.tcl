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

# Listed misses: failing cases kept in the suite, one a line with the
# test name and the reason. They are reported, and do not fail the run.
set misses {}
set misses_file [file join $here misses]
if {[file exists $misses_file]} {
    set channel [open $misses_file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "misses: a line needs a test name and a reason: $line"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

# totals from the child outputs
set passed 0
set failed 0
set skipped 0
set missed {}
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
        foreach name [regexp -all -inline -line {^==== (\S+) FAILED$} $text] {
            if {[string match "====*" $name]} continue
            if {[dict exists $misses $name]} {
                lappend missed $name
                incr f -1
            }
        }
        incr failed $f
    } else {
        puts "[file tail $path]: no tcltest summary, counted as a failure"
        incr failed
    }
}
foreach name [lsort -unique $missed] {
    puts "listed miss: $name ([dict get $misses $name])"
}
puts "[llength [lsort -unique $missed]] listed misses"
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
