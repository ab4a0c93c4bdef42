# ----------------------------------------------------------------------
# deck.tcl    Deck templates, run folders and subcircuit ports
# ----------------------------------------------------------------------

namespace eval ixora::spice {}

proc ixora::spice::template_path {name} {
    return [file join $::ixora::root templates $name]
}

proc ixora::spice::template {name} {
    return [ixora::char::read_text [template_path $name]]
}

# Every {field} of the text must be given.
proc ixora::spice::render {text values} {
    set map {}
    dict for {key value} $values {
        lappend map "{$key}" $value
    }
    set result [string map $map $text]
    if {[regexp {\{[a-z_]+\}} $result missing]} {
        error "template value $missing is not given"
    }
    return $result
}

# Command lines of a .cmd template for the pipe. The banner and other
# comment lines are dropped, because the control interpreter would take
# them for commands.
proc ixora::spice::commands {name values} {
    set lines {}
    foreach line [split [render [template $name] $values] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend lines $line
    }
    return $lines
}

# Numbers in seconds and farads go into ngspice with an exponent, so no
# unit suffix can be misread (1m is milli, not mega).
proc ixora::spice::number {value} {
    return [format %.9g $value]
}

# The kit's .spiceinit is copied into the run folder with one thread a
# run. PDK names the corner's kit, which the copy reads.
proc ixora::spice::prepare_folder {folder corner} {
    file mkdir $folder
    set init [ixora::char::read_text [ixora::char::kit_file $corner spiceinit]]
    append init "\nset num_threads=1\n"
    ixora::char::write_atomic [file join $folder .spiceinit] $init
    set ::env(PDK) [dict get $corner kit]
}

# Ports of every subcircuit of a netlist, header continuation lines
# included: cell -> port list.
proc ixora::spice::subckt_ports {netlist} {
    set ports {}
    set header {}
    foreach line [split [ixora::char::read_text $netlist] \n] {
        if {[llength $header] && [string index $line 0] eq "+"} {
            lappend header {*}[regexp -all -inline {\S+} [string range $line 1 end]]
            continue
        }
        if {[llength $header]} {
            dict set ports [lindex $header 1] [Ports [lrange $header 2 end]]
            set header {}
        }
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt"} {
            set header $words
        }
    }
    if {[llength $header]} {
        dict set ports [lindex $header 1] [Ports [lrange $header 2 end]]
    }
    if {![dict size $ports]} {
        error "no .subckt line in $netlist"
    }
    return $ports
}

# parameters such as w=1u follow the ports
proc ixora::spice::Ports {words} {
    set ports {}
    foreach word $words {
        if {[string first = $word] >= 0 || [string tolower $word] eq "params:"} break
        lappend ports $word
    }
    return $ports
}

proc ixora::spice::cell_ports {netlist cell} {
    set ports [subckt_ports $netlist]
    if {![dict exists $ports $cell]} {
        error "cell $cell is not in the kit netlist"
    }
    return [dict get $ports $cell]
}
