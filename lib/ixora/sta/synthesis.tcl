# ----------------------------------------------------------------------
# synthesis.tcl    Mapping of the project designs with Yosys
# ----------------------------------------------------------------------

namespace eval ixora::sta {}

# The passes given run between synth and dfflibmap.
proc ixora::sta::synthesise {library folder design rtl {passes {}}} {
    variable yosys

    foreach path [list $library $rtl] {
        if {![file isfile $path]} {
            error "$path not found"
        }
    }
    set library [file normalize $library]
    set rtl [file normalize $rtl]

    set dir [file join $folder yosys]
    file mkdir $dir
    set netlist [file join $dir $design.v]
    set log     [file join $dir yosys.log]

    # abc gets only the logic between the mapped flops and latches, and the
    # scorr and dretime steps of its default script warn that such a
    # network is combinational. The script is the default without them.
    set abc_script [file join $dir abc.script]
    ixora::char::write_atomic $abc_script [join {
        strash {&get -n} {&fraig -x} &put dc2 strash {&get -n} {&dch -f} &nf &put {}
    } \n]

    set commands [list \
        [list read_liberty -lib $library] \
        [list read_slang $rtl] \
        [list synth -top $design -flatten -noabc]]
    lappend commands {*}$passes \
        [list dfflibmap -liberty $library] \
        [list abc -liberty $library -script $abc_script] \
        [list opt_clean -purge] \
        [list autoname] \
        [list check -assert] \
        [list stat -liberty $library] \
        [list write_verilog -noattr -noexpr $netlist]
    set script [file join $dir synth.ys]
    foreach command $commands {
        foreach word $command {
            if {[regexp {[\s"]} $word]} {
                error "yosys argument with a space or quote: $word"
            }
        }
    }
    ixora::char::write_atomic $script "[join [lmap command $commands {join $command}] \n]\n"

    file delete -force $netlist
    set run [ixora::char::run_program $yosys [list -q -l $log -s $script] $dir \
                 [file join $dir console.log] {TMPDIR /tmp}]
    set complaints [yosys_complaints "[ixora::char::read_text $log]\n[dict get $run text]"]
    if {[dict get $run reason] ne ""} {
        set reason [dict get $run reason]
        if {[llength $complaints]} {
            append reason ": [lindex $complaints 0]"
        }
        error "$reason, see $log"
    }
    if {[llength $complaints]} {
        error "[lindex $complaints 0] ([llength $complaints] lines), see $log"
    }
    if {![file isfile $netlist]} {
        error "yosys wrote no netlist, see $log"
    }
    return $netlist
}

# The low-enable latch of the pipeline goes to the resettable latch.
proc ixora::sta::synthesise_pipeline {library folder {rtl ""}} {
    variable design
    variable designs

    if {$rtl eq ""} {
        set rtl [file join $designs pipeline.v]
    }
    set map [file join $designs latch_map.v]
    if {![file isfile $map]} {
        error "$map not found"
    }
    return [synthesise $library $folder $design $rtl [list [list techmap -map $map]]]
}

# slang closes with a count line that holds both words even when clean
proc ixora::sta::yosys_complaints {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^\s*Build succeeded: 0 errors, 0 warnings\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {\m(warning|error)} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Instances of the Yosys netlist as name -> {cell CELL pins {PIN NET ...}}.
proc ixora::sta::read_netlist {netlist} {
    set instances {}
    set current {}
    foreach line [split [ixora::char::read_text $netlist] \n] {
        if {$current eq ""} {
            if {[regexp {^\s*(\\?\S+)\s+(\\?\S+)\s*\($} $line -> cell name]
                    && $cell ni {module input output wire inout}} {
                set current [string trimleft $name \\]
                dict set instances $current [dict create cell [string trimleft $cell \\] pins {}]
            }
            continue
        }
        if {[regexp {^\s*\.(\S+)\((.*)\),?$} $line -> pin net]} {
            dict set instances $current pins $pin [string trim $net]
        } elseif {[regexp {^\s*\);} $line]} {
            set current {}
        } else {
            error "unread line in $netlist: [string trim $line]"
        }
    }
    if {![dict size $instances]} {
        error "no instance in $netlist"
    }
    return $instances
}
