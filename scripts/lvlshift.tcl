# ==========================================================================
# lvlshift.tcl  duty and delay of a level-shifted clock
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval lvlshift {
    variable least_periods 3
}

# --------------------------------------------------------------------------
# Duty
# --------------------------------------------------------------------------

# Returns {duty frequency} of a clock over the whole periods between its
# first and last rising crossing of level after start, the duty being the
# high time's share of those periods.
proc lvlshift::duty {times values level start} {
    variable least_periods
    measure::numbers [list $level $start] "level and start"
    set rises {}
    foreach edge [measure::crossings $times $values $level rise] {
        if {$edge >= $start} {
            lappend rises $edge
        }
    }
    set falls [measure::crossings $times $values $level fall]
    if {[llength $rises] == 0 || [llength $falls] == 0} {
        error "lvlshift: the clock does not toggle across $level V after $start s"
    }
    if {[llength $rises] < $least_periods + 1} {
        error "lvlshift: [llength $rises] rising edges after $start s, fewer than $least_periods whole periods"
    }

    set high 0.0
    set index 0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        while {$index < [llength $falls] && [lindex $falls $index] <= $rise} {
            incr index
        }
        set fall [lindex $falls $index]
        if {$fall eq "" || $fall >= $next} {
            error "lvlshift: no falling edge between the rising edges at $rise and $next s"
        }
        set high [expr {$high + $fall - $rise}]
    }
    set span [expr {[lindex $rises end] - [lindex $rises 0]}]
    set periods [expr {[llength $rises] - 1}]
    return [list [expr {$high / $span}] [expr {$periods / $span}]]
}

# --------------------------------------------------------------------------
# Delay
# --------------------------------------------------------------------------

# Returns {rise fall}, the longest delay of each output edge after start
# from the nearest input edge of the same direction. Output edges past the
# input's last one of that direction are left out, since the input edge
# that caused them can lie beyond the record's end. The input's edge can
# cross vdd/2 after the output has crossed vddd/2, because the shifter
# trips near its own vddd/2, so a delay can be negative. The shifter does
# not invert, so an inverted output reads as half a period late or early.
proc lvlshift::delays {times input input_level output output_level start} {
    measure::numbers [list $input_level $output_level $start] "levels and start"
    set result {}
    foreach direction {rise fall} {
        set causes [measure::crossings $times $input $input_level $direction]
        if {[llength $causes] == 0} {
            error "lvlshift: the input has no $direction edge across $input_level V"
        }
        set edges {}
        foreach edge [measure::crossings $times $output $output_level $direction] {
            if {$edge >= $start && $edge <= [lindex $causes end]} {
                lappend edges $edge
            }
        }
        if {[llength $edges] == 0} {
            error "lvlshift: the output has no $direction edge across $output_level V between $start s and the input's last"
        }
        set worst ""
        foreach pair [measure::edge_skews $edges $causes] {
            set delay [expr {-[lindex $pair 1]}]
            if {$worst eq "" || $delay > $worst} {
                set worst $delay
            }
        }
        lappend result $worst
    }
    return $result
}
