# ----------------------------------------------------------------------
# tree.tcl    Builds and reads Liberty tree nodes
# ----------------------------------------------------------------------

namespace eval ixora::liberty {}

# constructors
proc ixora::liberty::group {type arguments children} {
    return [list group $type $arguments $children]
}

proc ixora::liberty::attr {name value} {
    return [list attr $name $value]
}

proc ixora::liberty::complex {name arguments} {
    return [list complex $name $arguments]
}

# node fields
proc ixora::liberty::kind {node} {
    return [lindex $node 0]
}

proc ixora::liberty::name {node} {
    return [lindex $node 1]
}

proc ixora::liberty::args {node} {
    if {[lindex $node 0] eq "attr"} {
        error "args: simple attribute '[lindex $node 1]' has no arguments"
    }
    return [lindex $node 2]
}

proc ixora::liberty::children {node} {
    if {[lindex $node 0] ne "group"} {
        error "children: '[lindex $node 1]' is not a group"
    }
    return [lindex $node 3]
}

proc ixora::liberty::label {node} {
    set words [lmap word [lindex $node 2] {unquote $word}]
    return "[lindex $node 1] ([join $words {, }])"
}

# child groups
proc ixora::liberty::find {node type args} {
    if {[llength $args] > 1} {
        error "wrong # args: should be \"find NODE TYPE ?ARG?\""
    }
    set found {}
    foreach child [children $node] {
        if {[lindex $child 0] ne "group" || [lindex $child 1] ne $type} {
            continue
        }
        if {[llength $args]
                && [unquote [lindex $child 2 0]] ne [unquote [lindex $args 0]]} {
            continue
        }
        lappend found $child
    }
    return $found
}

proc ixora::liberty::find_first {node type args} {
    return [lindex [find $node $type {*}$args] 0]
}

# simple attributes
proc ixora::liberty::attr_value {node name} {
    foreach child [children $node] {
        if {[lindex $child 0] eq "attr" && [lindex $child 1] eq $name} {
            return [unquote [lindex $child 2]]
        }
    }
    error "no attribute '$name' in [label $node]"
}

proc ixora::liberty::attr_get {node name default} {
    foreach child [children $node] {
        if {[lindex $child 0] eq "attr" && [lindex $child 1] eq $name} {
            return [unquote [lindex $child 2]]
        }
    }
    return $default
}

proc ixora::liberty::complex_args {node name} {
    foreach child [children $node] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    error "no attribute '$name' in [label $node]"
}

# quoting
# A statetable group as inputs, internal nodes and its table text.
proc ixora::liberty::statetable_spec {node} {
    set arguments [args $node]
    if {[llength $arguments] != 2} {
        error "[label $node] takes inputs and internal nodes, not [llength $arguments] arguments"
    }
    set table [attr_get $node table ""]
    if {$table eq ""} {
        error "[label $node] has no table"
    }
    lassign [lmap word $arguments {unquote $word}] inputs nodes
    return [dict create inputs [regexp -all -inline {\S+} $inputs] \
        internal [regexp -all -inline {\S+} $nodes] table $table]
}

proc ixora::liberty::unquote {token} {
    if {[string length $token] < 2 || [string index $token 0] ne "\""
            || [string index $token end] ne "\""} {
        return $token
    }
    set text [string range $token 1 end-1]
    if {[string first "\\" $text] < 0} {
        return $text
    }
    regsub -all {\\[ \t\r]*\n} $text {} text
    return [string map [list "\\\\" "\\" "\\\"" "\""] $text]
}

proc ixora::liberty::quote {text} {
    return "\"[string map [list "\\" "\\\\" "\"" "\\\""] $text]\""
}

# numbers and tables
proc ixora::liberty::numbers {token} {
    variable number_re
    set found {}
    foreach word [split [unquote $token] ", \t\n\r"] {
        if {$word eq ""} {
            continue
        }
        if {![regexp $number_re $word]} {
            error "not a number '$word' in $token"
        }
        lappend found $word
    }
    return $found
}

proc ixora::liberty::table_values {node} {
    set rows {}
    foreach row [complex_args $node values] {
        lappend rows [numbers $row]
    }
    return $rows
}

proc ixora::liberty::index {node n} {
    return [numbers [lindex [complex_args $node index_$n] 0]]
}

proc ixora::liberty::format_number {x} {
    if {![string is double -strict $x] || $x != $x || abs($x) == Inf} {
        error "format_number: not a finite number '$x'"
    }
    set text [format %.6g $x]
    if {[regexp {^(-?)(\d)(?:\.(\d+))?e([-+]\d+)$} $text -> sign lead tail power]} {
        scan $power %d power
        if {$power < -12 || $power > 14} {
            return $text
        }
        set digits $lead$tail
        if {$power < 0} {
            set text 0.[string repeat 0 [expr {-$power - 1}]]$digits
        } else {
            append digits [string repeat 0 [expr {$power + 1}]]
            set text [string range $digits 0 $power].[string range $digits $power+1 end]
        }
        set text $sign$text
    }
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

# edits return the new node
proc ixora::liberty::set_children {node children} {
    if {[lindex $node 0] ne "group"} {
        error "set_children: '[lindex $node 1]' is not a group"
    }
    lset node 3 $children
    return $node
}

proc ixora::liberty::append_child {node child} {
    if {[lindex $node 0] ne "group"} {
        error "append_child: '[lindex $node 1]' is not a group"
    }
    set children [lindex $node 3]
    lset node 3 {}
    lappend children $child
    lset node 3 $children
    return $node
}
