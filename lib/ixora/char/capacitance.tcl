# ----------------------------------------------------------------------
# capacitance.tcl    Input pin capacitance as charge over swing
# ----------------------------------------------------------------------

# Charge delivered by the pin's source over a full swing, divided by the
# swing, for a rising and a falling input in each side state. A charge
# of the wrong sign stops the run, because it means a swapped edge.
proc ixora::char::capacitance_pin {context pin} {
    set header [dict get $context header]
    set recipe [dict get $context recipe]
    set vdd [dict get $header vdd]
    set unit [dict get $header cap_unit]
    set others [lsearch -all -inline -not -exact [inputs $recipe] $pin]
    set rise {}
    set fall {}
    foreach side [vectors $others] {
        set layout [capacitance_stimulus $header $recipe $pin $side]
        set values [dict create input [string tolower $pin] \
            t_rise [dict get $layout t_rise] t_rise_end [dict get $layout t_rise_end] \
            t_fall [dict get $layout t_fall] t_fall_end [dict get $layout t_fall_end] \
            stop [dict get $layout stop]]
        set result [simulate $context [dict get $layout stimulus] 0.001 capacitance.cmd \
            $values {q_rise q_fall}]
        set q_rise [dict get $result q_rise]
        set q_fall [dict get $result q_fall]
        if {$q_rise >= 0.0 || $q_fall <= 0.0} {
            error "[dict get $recipe cell] $pin: input charge has the wrong sign\
                (rise $q_rise C, fall $q_fall C)"
        }
        lappend rise [expr {-$q_rise / $vdd / $unit}]
        lappend fall [expr {$q_fall / $vdd / $unit}]
    }
    return [dict create rise $rise fall $fall]
}

proc ixora::char::capacitance_group {context pins} {
    set result {}
    foreach pin $pins {
        dict set result $pin [capacitance_pin $context $pin]
    }
    return [dict create pins $result]
}
