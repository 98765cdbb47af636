# ==========================================================================
# trim_pick.tcl  capacitor trim code chosen by edge balance
# ==========================================================================
# The slave is maximally flat, so its peak says nothing about its centre.
# Two tones at the nominal -3 dB edges (their product is 4 MHz^2) are read
# instead; a centre that is high lifts the upper edge and drops the lower
# one. A higher code adds capacitance and lowers the centre.

namespace eval trim {
    variable low_edge_hz  1.488e6
    variable high_edge_hz 2.688e6
    variable codes        16
    # a tone further than this below the 2 MHz level is taken as missing
    variable missing_db   20.0
}

# rows: one {code low_edge_db high_edge_db} per code; reference_db: the
# 2 MHz level at mid code. Returns the chosen code.
proc trim::pick {rows reference_db} {
    variable codes
    variable missing_db
    if {![string is double -strict $reference_db]} {
        error "trim: reference level '$reference_db' is not a number"
    }
    set balance [dict create]
    foreach row $rows {
        if {[llength $row] != 3} {
            error "trim: row '$row' is not {code low high}"
        }
        lassign $row code low high
        foreach value [list $code $low $high] {
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
                error "trim: row '$row' holds '$value', not a number"
            }
        }
        foreach value [list $low $high] {
            if {$value < $reference_db - $missing_db} {
                error "trim: code $code reads $value dB, $missing_db dB or more below the reference: tone missing"
            }
        }
        dict set balance [expr {int($code)}] [expr {$high - $low}]
    }
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $balance $code]} {
            error "trim: no reading for code $code"
        }
    }
    set first [dict get $balance 0]
    set last [dict get $balance [expr {$codes - 1}]]
    if {$first < 0 || $last > 0} {
        error "trim: the edges do not balance inside the trim range (balance $first dB at code 0, $last dB at code [expr {$codes - 1}])"
    }
    set best 0
    for {set code 1} {$code < $codes} {incr code} {
        if {abs([dict get $balance $code]) < abs([dict get $balance $best])} {
            set best $code
        }
    }
    return $best
}
