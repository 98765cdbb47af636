# ==========================================================================
# scan.tcl  scan words and lock flag read from a record
# ==========================================================================

namespace eval scan {
    variable bits 14
}

# Value of a record at one time, by linear interpolation.
proc scan::value_at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "scan: time $time s lies outside the record"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    return [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v0}]
}

# Words read from scan_out, one {capture word} a read. A capture is a rising
# scan_clk edge with scan_en low; the 14 rising edges after it with scan_en
# high shift. Bit 13 shows between the capture and the first shift, and bit
# 12 - k between shifts k + 1 and k + 2, each sampled midway. A read cut off
# by the record's end is left out.
proc scan::words {times scan_out scan_clk scan_en level} {
    variable bits
    foreach list [list $scan_out $scan_clk $scan_en] {
        if {[llength $list] != [llength $times] || [llength $times] < 2} {
            error "scan: the record's columns differ in length or are empty"
        }
    }
    set edges [measure::crossings $times $scan_clk $level rise]
    set words {}
    set count [llength $edges]
    for {set index 0} {$index < $count} {incr index} {
        set capture [lindex $edges $index]
        if {[scan::value_at $times $scan_en $capture] > $level} {
            continue
        }
        if {$index + $bits >= $count} {
            break
        }
        set word 0
        for {set bit 0} {$bit < $bits} {incr bit} {
            set edge [lindex $edges [expr {$index + $bit + 1}]]
            if {[scan::value_at $times $scan_en $edge] < $level} {
                error "scan: scan_en is low at a shift edge, [format %.4g $edge] s"
            }
            set time [expr {0.5 * ([lindex $edges [expr {$index + $bit}]] + $edge)}]
            set value [scan::value_at $times $scan_out $time]
            set word [expr {($word << 1) | ($value > $level)}]
        }
        lappend words [list $capture $word]
        incr index $bits
    }
    return $words
}

# Window bit, lock flag and count of a scan word.
proc scan::fields {word} {
    return [dict create window [expr {($word >> 13) & 1}] flag [expr {($word >> 12) & 1}] \
                count [expr {$word & 0xfff}]]
}

# Capture time of the first read of the last unbroken run of reads with the
# flag set; an error if the last read has it clear.
proc scan::flag_time {words} {
    if {[llength $words] == 0} {
        error "scan: no complete read"
    }
    set since ""
    foreach read $words {
        lassign $read capture word
        if {[dict get [scan::fields $word] flag]} {
            if {$since eq ""} {
                set since $capture
            }
        } else {
            set since ""
        }
    }
    if {$since eq ""} {
        error "scan: the last read shows the lock flag clear"
    }
    return $since
}
