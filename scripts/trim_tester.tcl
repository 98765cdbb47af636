# ==========================================================================
# trim_tester.tcl  tester's tone levels and code search for the trim
# ==========================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval tester {
    variable codes 16
    # a tone further than this below its source level is taken as missing
    variable missing_db 20.0
}

# Peak amplitude of the tone at frequency within [from, to], by a Hann
# window and the trapezoidal rule on the simulator's own time points.
proc tester::tone_level {times values frequency from to} {
    foreach value [list $frequency $from $to] {
        if {![measure::number $value]} {
            error "tester: '$value' is not a number"
        }
    }
    if {$to <= $from || $frequency <= 0} {
        error "tester: no window from $from to $to s at $frequency Hz"
    }
    if {[llength $times] != [llength $values]} {
        error "tester: [llength $times] times against [llength $values] values"
    }
    set pi [expr {acos(-1.0)}]
    set width [expr {$to - $from}]
    set real 0.0
    set imaginary 0.0
    set previous ""
    set count 0
    foreach time $times value $values {
        if {$time < $from || $time > $to} {
            continue
        }
        if {![measure::number $value]} {
            error "tester: sample '$value' at $time s is not a number"
        }
        set weight [expr {0.5 - 0.5 * cos(2.0 * $pi * ($time - $from) / $width)}]
        set phase [expr {2.0 * $pi * $frequency * $time}]
        set in [expr {$weight * $value * cos($phase)}]
        set quadrature [expr {$weight * $value * sin($phase)}]
        if {$previous ne ""} {
            lassign $previous time0 in0 quadrature0
            set step [expr {$time - $time0}]
            set real [expr {$real + 0.5 * $step * ($in + $in0)}]
            set imaginary [expr {$imaginary + 0.5 * $step * ($quadrature + $quadrature0)}]
        }
        set previous [list $time $in $quadrature]
        incr count
    }
    # at least ten points a period of the tone
    set needed [expr {int(10.0 * $frequency * $width)}]
    if {$count < $needed} {
        error "tester: $count points from $from to $to s, $needed needed for $frequency Hz"
    }
    return [expr {4.0 * hypot($real, $imaginary) / $width}]
}

# Upper edge against lower edge in dB: positive when the centre is high
proc tester::balance {low high} {
    foreach value [list $low $high] {
        if {![measure::number $value] || $value <= 0} {
            error "tester: edge level '$value' is not a positive amplitude"
        }
    }
    return [expr {20.0 * log10($high / $low)}]
}

# Levels against the source's: both tones must be within missing_db of it
proc tester::check_levels {code low high source} {
    variable missing_db
    foreach value [list $low $high] {
        if {$value <= 0 || 20.0 * log10($value / $source) < -$missing_db} {
            error "tester: code $code reads an edge $missing_db dB or more below its source: tone missing"
        }
    }
}

# Successive approximation over the 4-bit code. A higher code adds
# capacitance and lowers every balance, so each trial keeps its bit while
# the balance is at or above the target. readings: {code balance_db} in
# the order measured. Returns {next result} with next the code to measure
# next ("" when the search is complete) and result the code kept so far.
proc tester::search {readings target} {
    variable codes
    if {![measure::number $target]} {
        error "tester: target '$target' is not a number"
    }
    foreach reading $readings {
        if {[llength $reading] != 2 || ![string is integer -strict [lindex $reading 0]]
            || ![measure::number [lindex $reading 1]]} {
            error "tester: reading '$reading' is not {code balance}"
        }
    }
    set result 0
    set index 0
    for {set weight [expr {$codes / 2}]} {$weight >= 1} {set weight [expr {$weight / 2}]} {
        set trial [expr {$result + $weight}]
        if {$index >= [llength $readings]} {
            return [list $trial $result]
        }
        lassign [lindex $readings $index] code balance
        if {$code != $trial} {
            error "tester: reading $index is code $code where the search asks for $trial"
        }
        if {$balance >= $target} {
            set result $trial
        }
        incr index
    }

    # The closest code is result or result + 1. The search measured result
    # + 1 when result is even, and result when it is above 0.
    set extra ""
    if {$result % 2 == 1 && $result < $codes - 1} {
        set extra [expr {$result + 1}]
    } elseif {$result == 0} {
        set extra 0
    }
    set length [expr {$extra eq "" ? $index : $index + 1}]
    if {[llength $readings] > $length} {
        error "tester: [llength $readings] readings for a search of $length"
    }
    if {$extra ne ""} {
        if {[llength $readings] == $index} {
            return [list $extra $result]
        }
        if {[lindex $readings $index 0] != $extra} {
            error "tester: reading $index is code [lindex $readings $index 0] where the search asks for $extra"
        }
    }
    return [list "" $result]
}

# The code whose balance is closest to the target, from a complete search.
# As in trim::pick, the edges must balance inside the trim range, and a
# tie goes to the lower code.
proc tester::pick {readings target} {
    variable codes
    lassign [tester::search $readings $target] next result
    if {$next ne ""} {
        error "tester: the search is not complete, code $next is still to be measured"
    }
    set balance [dict create]
    foreach reading $readings {
        dict set balance {*}$reading
    }
    set low [dict get $balance $result]
    if {$result == 0 && $low < $target} {
        error "tester: the edges do not balance inside the trim range (balance $low dB at code 0)"
    }
    if {$result == $codes - 1} {
        if {$low > $target} {
            error "tester: the edges do not balance inside the trim range (balance $low dB at code $result)"
        }
        return $result
    }
    set high [dict get $balance [expr {$result + 1}]]
    if {abs($high - $target) < abs($low - $target)} {
        return [expr {$result + 1}]
    }
    return $result
}

# Code on the trim pins: each pin's mean over the window against vdd / 2
proc tester::pin_code {times pins from to vdd} {
    if {[llength $pins] != 4} {
        error "tester: [llength $pins] trim pins, not 4"
    }
    set code 0
    set bit 0
    foreach pin $pins {
        set level [measure::mean $times $pin $from $to]
        if {abs($level - $vdd / 2.0) < 0.4 * $vdd} {
            error "tester: trim pin t$bit at [format %.3f $level] V from $from to $to s, not a logic level"
        }
        if {$level > $vdd / 2.0} {
            incr code [expr {1 << $bit}]
        }
        incr bit
    }
    return $code
}

# Two sign-off headers of one corner: equal but for the title, the
# mismatch sections and the seed. Returns "" or the first difference.
proc tester::header_differs {first second} {
    set forms {}
    foreach text [list $first $second] {
        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line eq "" || [string match "\\**" $line]} {
                continue
            }
            regsub {_mismatch$} $line "" line
            regsub {\mseed=\d+\s*} $line "" line
            lappend lines [string trim $line]
        }
        lappend forms $lines
    }
    lassign $forms one two
    for {set index 0} {$index < max([llength $one], [llength $two])} {incr index} {
        if {[lindex $one $index] ne [lindex $two $index]} {
            return "'[lindex $one $index]' against '[lindex $two $index]'"
        }
    }
    return ""
}

# Two netlists equal but for comment lines and blank lines
proc tester::same_netlist {first second} {
    set forms {}
    foreach text [list $first $second] {
        set lines {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {$line ne "" && ![string match "\\**" $line]} {
                lappend lines $line
            }
        }
        lappend forms $lines
    }
    return [expr {[lindex $forms 0] eq [lindex $forms 1]}]
}
