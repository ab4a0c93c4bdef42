# ----------------------------------------------------------------------
# keys.tcl    Content keys of saved table groups
# ----------------------------------------------------------------------

namespace eval ixora::char {
    # Raised with every change of the code that can move a value of the
    # kind. The constraint method is at 4 since a search starts its
    # bracket only from values finished before its stage.
    variable method_versions {delay 1 constraint 4 capacitance 1}

    variable kind_templates {
        delay       {cell.sp delay.cmd}
        constraint  {cell.sp trial.cmd quiet.cmd reference.cmd entry.cmd}
        capacitance {cell.sp capacitance.cmd}
    }

    # Recipe entries left out of a group's key: the lists of the other
    # groups, and attributes that only the writer reads. Every other
    # entry, present or added later, is part of the key.
    variable recipe_groups     {arcs constraints capacitance}
    variable recipe_attributes {clock_pins clock_gate}

    variable key_parts {recipe corner header grid netlist models spiceinit osdi ngspice program libngspice
                        templates method}

    # parts that keys saved before the worker program lack; such a key
    # reads as changed in them, not as garbled
    variable later_parts {program libngspice}
}

proc ixora::char::digest_text {text} {
    if {[auto_execok sha256sum] eq ""} {
        error "sha256sum not found on PATH"
    }
    set channel [file tempfile temporary]
    fconfigure $channel -translation binary -encoding utf-8
    puts -nonewline $channel $text
    close $channel
    try {
        set output [exec sha256sum $temporary]
    } finally {
        file delete $temporary
    }
    return [string range $output 0 11]
}

# File digests are kept for the process, keyed by path, size and time.
proc ixora::char::digest_file {path} {
    variable file_digests
    if {![file isfile $path]} {
        error "file not found: $path"
    }
    file stat $path stat
    set id [list $path $stat(size) $stat(mtime)]
    if {![info exists file_digests($id)]} {
        set output [exec sha256sum $path]
        set file_digests($id) [string range $output 0 11]
    }
    return $file_digests($id)
}

# The corner's model file and every file it includes, in its folder.
proc ixora::char::model_files {path} {
    set folder [file dirname $path]
    set found [list $path]
    for {set i 0} {$i < [llength $found]} {incr i} {
        foreach line [split [read_text [lindex $found $i]] \n] {
            # a .lib line with one word opens a section of this file
            if {![regexp -nocase {^\s*\.(?:include|inc)\s+"?([^\s"]+)"?} $line -> name]
                    && ![regexp -nocase {^\s*\.lib\s+"?([^\s"]+)"?\s+\S+} $line -> name]} continue
            set included [file join $folder $name]
            if {![file exists $included]} {
                error "[file tail [lindex $found $i]] includes $name, which is not in $folder"
            }
            if {$included ni $found} {
                lappend found $included
            }
        }
    }
    return $found
}

# The compiled device models that the kit's .spiceinit loads, with the
# kit's variables expanded as ngspice expands them.
proc ixora::char::osdi_files {corner} {
    set spiceinit [kit_file $corner spiceinit]
    set found {}
    foreach line [split [read_text $spiceinit] \n] {
        if {![regexp {^\s*osdi\s+'?([^'\s]+)'?} $line -> name]} continue
        set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$PDK} [dict get $corner kit]] $name]
        if {![file isfile $path]} {
            error "[file tail $spiceinit] loads $name, which is not at $path"
        }
        lappend found $path
    }
    return $found
}

# Whole output of ngspice -v, which names the version and the build.
proc ixora::char::ngspice_version {} {
    variable ngspice_version
    if {![info exists ngspice_version]} {
        set program $::ixora::spice::program
        if {[auto_execok $program] eq ""} {
            error "$program not found on PATH"
        }
        set text [exec $program -v]
        if {![regexp {ngspice-[0-9]} $text]} {
            error "$program -v names no version"
        }
        set ngspice_version $text
    }
    return $ngspice_version
}

# Key of one table group: a digest for each part of what it reads. The
# corner's cell list and the recipe's Liberty attributes are left out,
# so adding a cell to a corner reruns nothing.
proc ixora::char::group_key {corner header grids recipe group} {
    variable method_versions
    variable kind_templates
    variable recipe_groups
    variable recipe_attributes
    lassign $group name kind spec
    set cell_part [dict remove $recipe {*}$recipe_groups {*}$recipe_attributes]
    set models [lmap path [model_files [kit_file $corner models]] {
        list [file tail $path] [digest_file $path]
    }]
    set numbers [dict remove $header footprints nodes name]
    set key [dict create \
        recipe    [digest_text [list $cell_part $kind $spec]] \
        corner    [digest_text [list [dict get $corner models] [dict get $corner section] \
                      [dict get $corner temperature] [dict get $corner vdd]]] \
        header    [digest_text $numbers] \
        grid      [digest_text $grids] \
        netlist   [digest_file [kit_file $corner netlist]] \
        models    [digest_text $models] \
        spiceinit [digest_file [kit_file $corner spiceinit]] \
        osdi      [digest_text [lmap path [osdi_files $corner] {
                      list [file tail $path] [digest_file $path]
                  }]] \
        ngspice   [digest_text [ngspice_version]] \
        program   [dict get [ixora::spice::worker_versions] program] \
        libngspice [digest_text [dict get [ixora::spice::worker_versions] libngspice]] \
        templates [digest_text [lmap template [dict get $kind_templates $kind] {
                      list $template [digest_file [ixora::spice::template_path $template]]
                  }]] \
        method    [dict get $method_versions $kind]]
    return $key
}

# Digest of what the writer takes beside the saved groups: the recipe's
# Liberty attributes, the area from the kit LEF and the footprint from
# the kit Liberty. A change of it needs a new write, not a new run.
proc ixora::char::attribute_digest {corner header recipe} {
    variable recipe_attributes
    set cell [dict get $recipe cell]
    set attributes [lmap name $recipe_attributes {
        list $name [expr {[dict exists $recipe $name] ? [dict get $recipe $name] : {}}]
    }]
    return [digest_text [list $attributes [lef_area [kit_file $corner lef] $cell] \
        [kit_footprint $header $cell]]]
}

# A saved key must hold every part, each a digest or a whole number.
proc ixora::char::check_key {key where {missing_allowed 0}} {
    variable key_parts
    variable later_parts
    if {[catch {dict size $key}]} {
        error "$where: the key '$key' is not a list of parts and digests"
    }
    foreach part $key_parts {
        if {![dict exists $key $part]} {
            if {$part in $later_parts && $missing_allowed} continue
            error "$where: the key has no part $part"
        }
        set value [dict get $key $part]
        if {$part in {method program}} {
            if {![string is integer -strict $value]} {
                error "$where: $part version '$value' is not a whole number"
            }
        } elseif {![regexp {^[0-9a-f]{12}$} $value]} {
            error "$where: $part digest '$value' is garbled"
        }
    }
    foreach part [dict keys $key] {
        if {$part ni $key_parts} {
            error "$where: the key has an unknown part $part"
        }
    }
    return $key
}

# Parts of the key that differ, in the order of the parts; "key" for a
# saved result that has none.
proc ixora::char::changed_parts {saved current where} {
    variable key_parts
    if {$saved eq ""} {
        return key
    }
    check_key $saved $where 1
    set changed {}
    foreach part $key_parts {
        if {![dict exists $saved $part] || [dict get $saved $part] ne [dict get $current $part]} {
            lappend changed $part
        }
    }
    return $changed
}

# ----------------------------------------------------------------------
# Stale groups of a committed corner
# ----------------------------------------------------------------------

# Groups of a corner whose committed key differs from the key that the
# sources give now, as {cell group parts}. A group with no committed
# key, or one that the recipe no longer has, is stale too, and so are
# the attributes of a cell whose attribute digest differs.
proc ixora::char::stale_groups {corner_name keys attributes} {
    set corner [corner $corner_name]
    set header [corner_header $corner]
    set grids [grids $header full]
    set stale {}
    foreach cell [profile_cells $corner full] {
        set recipe [recipe $cell]
        if {![dict exists $attributes $cell]
                || [dict get $attributes $cell] ne [attribute_digest $corner $header $recipe]} {
            lappend stale [list $cell attributes attributes]
        }
        set names {}
        foreach group [profile_groups $corner full $cell] {
            set name [lindex $group 0]
            lappend names $name
            if {![dict exists $keys $cell $name]} {
                lappend stale [list $cell $name key]
                continue
            }
            set changed [changed_parts [dict get $keys $cell $name] \
                [group_key $corner $header $grids $recipe $group] "$cell $name"]
            if {[llength $changed]} {
                lappend stale [list $cell $name $changed]
            }
        }
        if {[dict exists $keys $cell]} {
            foreach name [dict keys [dict get $keys $cell]] {
                if {$name ni $names} {
                    lappend stale [list $cell $name recipe]
                }
            }
        }
    }
    return $stale
}

proc ixora::char::stale_key {corner_name cell group} {
    return open:stale/$corner_name/$cell/$group
}

# The list of unmet figures holds a row for every stale group of the
# corner, and no other stale row of it.
proc ixora::char::update_stale_rows {path corner_name stale} {
    set kept {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        if {[string match "open:stale/$corner_name/*" [lindex [regexp -inline {^\S+} $line] 0]]} continue
        lappend kept $line
    }
    foreach entry $stale {
        lassign $entry cell group parts
        lappend kept [format "%-38s %s" [stale_key $corner_name $cell $group] \
            "open: $cell $group at $corner_name is stale (key parts changed: [join $parts {, }]);\
            the committed library was made from other sources, and make lib must run and write it again"]
    }
    write_atomic $path "[join $kept \n]\n"
}

proc ixora::char::stale_problems {path corner_name stale} {
    set keys [lmap row [read_pending $path] {lindex $row 0}]
    set listed [lsearch -all -inline -glob $keys "open:stale/$corner_name/*"]
    set expected [lmap entry $stale {stale_key $corner_name {*}[lrange $entry 0 1]}]
    set problems {}
    foreach entry $stale key $expected {
        if {$key ni $listed} {
            lappend problems "[lindex $entry 0] [lindex $entry 1] is stale\
                (key parts changed: [join [lindex $entry 2] {, }]) and $key is not listed"
        }
    }
    foreach key $listed {
        if {$key ni $expected} {
            lappend problems "$key is listed, but the group is not stale"
        }
    }
    return $problems
}
