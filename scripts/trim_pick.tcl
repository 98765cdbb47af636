# ==========================================================================
# trim_pick.tcl  capacitor trim code chosen by edge balance
# ==========================================================================
# The slave is maximally flat, so its peak says nothing about its centre.
# Two tones at the nominal -3 dB edges (their product is 4 MHz^2) are read
# instead; a centre that is high lifts the upper edge and drops the lower
# one. A higher code adds capacitance and lowers the centre.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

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
            if {![measure::number $value]} {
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

# --------------------------------------------------------------------------
# Checks of one sample
# --------------------------------------------------------------------------

# centres: a dict of code to AC centre frequency in Hz. Returns the code
# whose centre is nearest target_hz.
proc trim::nearest_code {centres {target_hz 2.0e6}} {
    if {[dict size $centres] == 0} {
        error "trim: no centre frequencies to choose from"
    }
    set best ""
    dict for {code centre} $centres {
        if {![measure::number $centre] || $centre <= 0} {
            error "trim: code $code has centre '$centre', not a frequency"
        }
        if {$best eq "" || abs($centre - $target_hz) < abs([dict get $centres $best] - $target_hz)} {
            set best $code
        }
    }
    return $best
}

# Skew after the release, window by window: for each window of the given
# width from start to stop, {from to worst_skew mean_period}, where the
# skew is that of each reference edge to its nearest feedback edge and the
# period is the feedback edges' mean ("" with fewer than two).
proc trim::skew_profile {ref_edges feedback_edges start stop width} {
    foreach value [list $start $stop $width {*}$ref_edges {*}$feedback_edges] {
        if {![measure::number $value]} {
            error "trim: '$value' is not a time"
        }
    }
    if {$width <= 0 || $stop <= $start} {
        error "trim: no window from $start to $stop s"
    }
    if {[llength $feedback_edges] == 0} {
        error "trim: no feedback edges"
    }
    set pairs [measure::edge_skews $ref_edges $feedback_edges]
    set rows {}
    for {set from $start} {$from + 0.5 * $width < $stop} {set from [expr {$from + $width}]} {
        set to [expr {min($from + $width, $stop)}]
        set worst 0.0
        foreach pair $pairs {
            lassign $pair edge skew
            if {$edge >= $from && $edge < $to} {
                set worst [expr {max($worst, abs($skew))}]
            }
        }
        set inside {}
        foreach feedback $feedback_edges {
            if {$feedback >= $from && $feedback < $to} {
                lappend inside $feedback
            }
        }
        set period ""
        if {[llength $inside] >= 2} {
            set period [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
        }
        lappend rows [list $from $to $worst $period]
    }
    return $rows
}

# The short deck's operating point against the whole circuit's means:
# vdd - vbp_flt within vbp_limit volts and ibn within ibn_share. Returns
# "" when they agree, else the reason.
proc trim::operating_point_differs {vbp_short vbp_whole ibn_short ibn_whole {vbp_limit 1.5e-3} {ibn_share 0.02}} {
    foreach value [list $vbp_short $vbp_whole $ibn_short $ibn_whole] {
        if {![measure::number $value]} {
            error "trim: operating point value '$value' is not a number"
        }
    }
    if {$ibn_whole <= 0} {
        error "trim: the whole circuit's ibn is $ibn_whole V, not a running bias"
    }
    set reasons {}
    if {abs($vbp_short - $vbp_whole) > $vbp_limit} {
        lappend reasons "vbp_flt differs by [format %.2f [expr {($vbp_short - $vbp_whole) * 1e3}]] mV"
    }
    if {abs($ibn_short / $ibn_whole - 1.0) > $ibn_share} {
        lappend reasons "ibn differs by [format %.2f [expr {($ibn_short / $ibn_whole - 1.0) * 100}]] %"
    }
    return [join $reasons ", "]
}
