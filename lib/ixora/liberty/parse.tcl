# ----------------------------------------------------------------------
# parse.tcl    Reads Liberty text into a tree of lists
# ----------------------------------------------------------------------

namespace eval ixora::liberty {
    # one branch a token class
    variable token_re [join {
        {"(?:[^"\\]|\\.)*"}
        {/\*[^*]*\*+(?:[^/*][^*]*\*+)*/}
        {/\*}
        {\\[ \t\r]*\n}
        {\n}
        {[(){}:;,]}
        {(?:[^\s(){}:;,"\\/]|/(?!\*))+}
        {\S}
    } |]
    variable punct
    array set punct {( 1 ) 1 \{ 1 \} 1 : 1 ; 1 , 1 \n 1 {} 1}
}

proc ixora::liberty::read_file {file} {
    if {[catch {open $file r} chan]} {
        set reason [lindex [split $chan :] end]
        syntax_error $file 1 "cannot open file ([string trim $reason])" \
            [file tail $file]
    }
    fconfigure $chan -encoding utf-8
    set status [catch {read $chan} text]
    close $chan
    if {$status} {
        syntax_error $file 1 "cannot read file ($text)" [file tail $file]
    }
    return [read_string $text $file]
}

proc ixora::liberty::read_string {text {name string}} {
    variable token_re
    # binary data
    if {[regexp -indices {[\x00-\x08\x0b\x0e-\x1f]} $text where]} {
        set at [lindex $where 0]
        set line [expr {[regexp -all \n [string range $text 0 $at]] + 1}]
        set code [format 0x%02x [scan [string index $text $at] %c]]
        syntax_error $name $line "binary data, not Liberty text" $code
    }
    set raw [regexp -all -inline -- $token_re $text]

    # drop comments and continuations
    set tokens {}
    set lines {}
    set line 1
    foreach token $raw {
        set first [string index $token 0]
        if {$first eq "\n"} {
            lappend tokens $token
            lappend lines $line
            incr line
        } elseif {$first eq "\\"} {
            if {[string length $token] == 1} {
                syntax_error $name $line "stray backslash" $token
            }
            incr line
        } elseif {$first eq "\""} {
            if {[string length $token] == 1} {
                syntax_error $name $line "unterminated string" $token
            }
            lappend tokens $token
            lappend lines $line
            if {[string first \n $token] >= 0} {
                incr line [regexp -all \n $token]
            }
        } elseif {[string match {/\**} $token]} {
            if {[string length $token] < 4} {
                syntax_error $name $line "unterminated comment" $token
            }
            incr line [regexp -all \n $token]
        } else {
            lappend tokens $token
            lappend lines $line
        }
    }
    if {[string index $text end] eq "\n" && $line > 1} {
        incr line -1
    }
    return [parse_tokens $tokens $lines $line $name]
}

proc ixora::liberty::syntax_error {name line message token} {
    switch -exact -- $token {
        ""      {set token "end of file"}
        "\n"    {set token "end of line"}
    }
    if {[string length $token] > 40} {
        set token [string range $token 0 36]...
    }
    return -code error -errorcode {IXORA LIBERTY SYNTAX} \
        "$name:$line: $message near '$token'"
}

proc ixora::liberty::parse_tokens {tokens lines last name} {
    variable punct
    # end marker
    lappend tokens ""
    lappend lines $last
    set i 0
    set stack {}
    set children {}
    while 1 {
        set token [lindex $tokens $i]
        if {$token eq "\n"} {
            incr i
            continue
        }

        # group end
        if {$token eq "\}"} {
            if {![llength $stack]} {
                syntax_error $name [lindex $lines $i] "unbalanced '\}'" $token
            }
            lassign [lindex $stack end] type gargs parent
            set stack [lrange $stack 0 end-1]
            set node [list group $type $gargs $children]
            incr i
            if {![llength $stack]} {
                break
            }
            set children $parent
            unset parent
            lappend children $node
            continue
        }

        # statement name
        if {$token eq ""} {
            if {[llength $stack]} {
                set message "unexpected end of file, missing '\}'"
            } else {
                set message "no library group"
            }
            syntax_error $name [lindex $lines $i] $message $token
        }
        if {[info exists punct($token)] || [string index $token 0] eq "\""} {
            syntax_error $name [lindex $lines $i] "expected a name" $token
        }
        set key $token
        set at $i
        incr i
        while {[lindex $tokens $i] eq "\n"} {
            incr i
        }
        set token [lindex $tokens $i]

        # simple attribute
        if {$token eq ":"} {
            if {![llength $stack]} {
                syntax_error $name [lindex $lines $at] \
                    "expected a library group" $key
            }
            incr i
            while {[lindex $tokens $i] eq "\n"} {
                incr i
            }
            set value [lindex $tokens $i]
            if {[info exists punct($value)]} {
                syntax_error $name [lindex $lines $i] \
                    "expected a value for '$key'" $value
            }
            incr i
            set token [lindex $tokens $i]
            if {$token eq ";"} {
                incr i
            } elseif {$token ne "\n" && $token ne "\}"} {
                syntax_error $name [lindex $lines $i] "missing ';'" $token
            }
            lappend children [list attr $key $value]
            continue
        }
        if {$token ne "("} {
            syntax_error $name [lindex $lines $i] \
                "expected ':' or '(' after '$key'" $token
        }

        # argument list
        incr i
        set arguments {}
        while {[lindex $tokens $i] eq "\n"} {
            incr i
        }
        if {[lindex $tokens $i] eq ")"} {
            incr i
        } else {
            while 1 {
                set token [lindex $tokens $i]
                if {[info exists punct($token)]} {
                    syntax_error $name [lindex $lines $i] \
                        "expected an argument" $token
                }
                lappend arguments $token
                incr i
                while {[lindex $tokens $i] eq "\n"} {
                    incr i
                }
                set token [lindex $tokens $i]
                incr i
                if {$token eq ")"} {
                    break
                }
                if {$token ne ","} {
                    incr i -1
                    syntax_error $name [lindex $lines $i] \
                        "expected ',' or ')'" $token
                }
                while {[lindex $tokens $i] eq "\n"} {
                    incr i
                }
            }
        }

        # group or complex attribute
        set crossed 0
        while {[lindex $tokens $i] eq "\n"} {
            incr i
            set crossed 1
        }
        set token [lindex $tokens $i]
        if {$token eq "\{"} {
            if {![llength $stack] && $key ne "library"} {
                syntax_error $name [lindex $lines $at] \
                    "expected a library group" $key
            }
            lappend stack [list $key $arguments $children]
            set children {}
            incr i
            continue
        }
        if {![llength $stack]} {
            syntax_error $name [lindex $lines $at] \
                "expected a library group" $key
        }
        if {$token eq ";"} {
            incr i
        } elseif {!$crossed && $token ne "\}"} {
            syntax_error $name [lindex $lines $i] "missing ';'" $token
        }
        lappend children [list complex $key $arguments]
    }

    # nothing after the library
    while {[lindex $tokens $i] eq "\n"} {
        incr i
    }
    if {[lindex $tokens $i] ne ""} {
        syntax_error $name [lindex $lines $i] \
            "text after the library group" [lindex $tokens $i]
    }
    return $node
}
