# ==========================================================================
# measure.tcl  waveform measurements for the ometune benches
# ==========================================================================
# Every proc raises an error on input it cannot judge (a missing column, a
# short record, no edges), so a bench that calls it fails instead of passing.

namespace eval measure {}

# --------------------------------------------------------------------------
# Reading ngspice wrdata files
# --------------------------------------------------------------------------

# Reads a file written by wrdata with wr_singlescale and wr_vecnames set:
# a header line of names and then rows of numbers. Returns a dict of lists.
# An operating point gives one row; a waveform needs at least two.
proc measure::read_table {path {least_rows 2}} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set header [string trim [gets $channel]]
    if {$header eq ""} {
        close $channel
        error "measure: $path has no header line"
    }
    set names [regexp -all -inline {\S+} $header]
    foreach name $names {
        dict set table $name {}
    }
    set columns [llength $names]
    set row 1
    while {[gets $channel line] >= 0} {
        incr row
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            close $channel
            error "measure: $path line $row has [llength $fields] fields, not $columns"
        }
        foreach name $names value $fields {
            if {![measure::number $value]} {
                close $channel
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    close $channel
    if {[llength [dict get $table [lindex $names 0]]] < $least_rows} {
        error "measure: $path holds fewer than $least_rows rows"
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# --------------------------------------------------------------------------
# Edges and crossings
# --------------------------------------------------------------------------

# Times at which values cross level going up (rise) or down (fall), by
# linear interpolation between samples.
proc measure::crossings {times values level {direction rise}} {
    if {[llength $times] != [llength $values]} {
        error "measure: time and value lists differ in length"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$direction eq "rise"} {
            set crossed [expr {$previous_value < $level && $value >= $level}]
        } else {
            set crossed [expr {$previous_value > $level && $value <= $level}]
        }
        if {$crossed} {
            set fraction [expr {($level - $previous_value) / double($value - $previous_value)}]
            lappend result [expr {$previous_time + $fraction * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $result
}

# --------------------------------------------------------------------------
# Phase lock
# --------------------------------------------------------------------------

# Pairs {time skew} at every reference edge, the skew being the nearest
# feedback edge's time less the reference edge's
proc measure::edge_skews {ref_edges feedback_edges} {
    set result {}
    set index 0
    set count [llength $feedback_edges]
    foreach edge $ref_edges {
        while {$index + 1 < $count &&
               abs([lindex $feedback_edges [expr {$index + 1}]] - $edge) <=
               abs([lindex $feedback_edges $index] - $edge)} {
            incr index
        }
        lappend result [list $edge [expr {[lindex $feedback_edges $index] - $edge}]]
    }
    return $result
}

# Lock is phase, not period: the reference edge at which every later
# reference edge has a feedback edge within max_skew, the control voltage
# stays inside [window_low, window_high] from there on, and at least
# hold_time of record follows. Returns that edge's time; errors if none.
proc measure::lock_time {ref_edges feedback_edges control_times control_values \
                         max_skew window_low window_high hold_time} {
    if {[llength $ref_edges] < 2 || [llength $feedback_edges] < 2} {
        error "measure: too few edges to judge lock"
    }
    set end_time [lindex $control_times end]

    # skew of each reference edge to its nearest feedback edge
    set skews {}
    foreach pair [measure::edge_skews $ref_edges $feedback_edges] {
        lappend skews [expr {abs([lindex $pair 1])}]
    }

    # last time the control voltage was outside its window
    set last_outside -1.0
    foreach time $control_times value $control_values {
        if {$value < $window_low || $value > $window_high} {
            set last_outside $time
        }
    }

    # earliest edge after which nothing fails
    set candidate ""
    for {set i [expr {[llength $ref_edges] - 1}]} {$i >= 0} {incr i -1} {
        if {[lindex $skews $i] >= $max_skew} {
            break
        }
        set candidate [lindex $ref_edges $i]
    }
    if {$candidate eq ""} {
        error "measure: no phase lock (last skew [lindex $skews end] s)"
    }
    if {$candidate <= $last_outside} {
        set later {}
        foreach edge $ref_edges {
            if {$edge > $last_outside && $edge >= $candidate} {
                lappend later $edge
            }
        }
        if {[llength $later] == 0} {
            error "measure: control voltage leaves its window at $last_outside s"
        }
        set candidate [lindex $later 0]
    }
    if {$end_time - $candidate < $hold_time} {
        error "measure: lock at $candidate s is held for less than $hold_time s"
    }
    return $candidate
}

# --------------------------------------------------------------------------
# Tones
# --------------------------------------------------------------------------

# Amplitude of the component at frequency, over the window [start, stop]
# (a whole number of periods), from a uniform resample of the record.
proc measure::tone_amplitude {times values frequency start stop {points 2000}} {
    set periods [expr {($stop - $start) * $frequency}]
    if {$periods < 1.0 - 1e-6} {
        error "measure: window holds less than one period"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window \[$start, $stop\] lies outside the record"
    }
    set step [expr {($stop - $start) / double($points)}]
    set pi 3.141592653589793
    set in_phase 0.0
    set quadrature 0.0
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set n 0} {$n < $points} {incr n} {
        set time [expr {$start + ($n + 0.5) * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $time} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        set v0 [lindex $values $index]
        set v1 [lindex $values [expr {$index + 1}]]
        set value [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v0}]
        set phase [expr {2.0 * $pi * $frequency * $time}]
        set in_phase [expr {$in_phase + $value * cos($phase)}]
        set quadrature [expr {$quadrature + $value * sin($phase)}]
    }
    return [expr {2.0 * hypot($in_phase, $quadrature) / $points}]
}

# Half the peak-to-peak value over [start, stop].
proc measure::peak_amplitude {times values start stop} {
    set high -1e99
    set low 1e99
    foreach time $times value $values {
        if {$time >= $start && $time <= $stop} {
            if {$value > $high} {set high $value}
            if {$value < $low} {set low $value}
        }
    }
    if {$high < $low} {
        error "measure: no samples in \[$start, $stop\]"
    }
    return [expr {($high - $low) / 2.0}]
}

proc measure::mean {times values start stop} {
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            continue
        }
        if {$previous_time ne ""} {
            set area [expr {$area + 0.5 * ($value + $previous_value) * ($time - $previous_time)}]
        } else {
            set first $time
        }
        set previous_time $time
        set previous_value $value
    }
    if {$previous_time eq "" || $previous_time <= $first} {
        error "measure: no span of samples in \[$start, $stop\]"
    }
    return [expr {$area / ($previous_time - $first)}]
}

# --------------------------------------------------------------------------
# Settling
# --------------------------------------------------------------------------

# Time from start until values last enter the band of +-tolerance (a share)
# about good, 0 if inside throughout; errors if the record ends outside.
proc measure::settle_time {times values good tolerance start} {
    if {$good == 0} {
        error "measure: a good value of zero gives no band"
    }
    set band [expr {abs($good) * $tolerance}]
    if {abs([lindex $values end] - $good) > $band} {
        error "measure: the record ends at [lindex $values end], outside $good +- $band"
    }
    set last_outside ""
    foreach time $times value $values {
        if {$time >= $start && abs($value - $good) > $band} {
            set last_outside $time
        }
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    return [expr {$last_outside - $start}]
}

# The larger of a list of figures, with the index of the one that gave it.
proc measure::worst {figures} {
    if {[llength $figures] == 0} {
        error "measure: no figures to choose from"
    }
    set worst_index 0
    set index 0
    foreach figure $figures {
        if {![measure::number $figure]} {
            error "measure: '$figure' is not a number"
        }
        if {$figure > [lindex $figures $worst_index]} {
            set worst_index $index
        }
        incr index
    }
    return [list [lindex $figures $worst_index] $worst_index]
}

# --------------------------------------------------------------------------
# Master frequency
# --------------------------------------------------------------------------

# Frequency of the master as the detector sees it: rising edges of the
# limiter output across level, over [start, stop]. The injected noise alone
# gives a dead master zero crossings and the limiter edges, so a reading
# counts only where the master's differential swing is at least
# least_amplitude (half peak-to-peak) in each quarter of the window.
# Returns the frequency, or "" where the master does not run.
proc measure::master_frequency {times limiter master level start stop {least_amplitude 0.1}} {
    set count [llength $times]
    if {$count < 2} {
        error "measure: no waveform to read the master from"
    }
    if {[llength $limiter] != $count || [llength $master] != $count} {
        error "measure: time, limiter and master lists differ in length"
    }
    foreach list [list $times $limiter $master] {
        foreach value $list {
            if {![measure::number $value]} {
                error "measure: '$value' is not a number"
            }
        }
    }
    foreach value [list $level $start $stop $least_amplitude] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    if {$stop <= $start || $start < [lindex $times 0] || $stop > [lindex $times end]} {
        error "measure: window \[$start, $stop\] lies outside the record"
    }

    # swing held through the window
    set quarter [expr {($stop - $start) / 4.0}]
    for {set slice 0} {$slice < 4} {incr slice} {
        set from [expr {$start + $slice * $quarter}]
        set swing [measure::peak_amplitude $times $master $from [expr {$from + $quarter}]]
        if {$swing < $least_amplitude} {
            return ""
        }
    }

    # limiter edges inside the window
    set edges {}
    foreach edge [measure::crossings $times $limiter $level rise] {
        if {$edge >= $start && $edge <= $stop} {
            lappend edges $edge
        }
    }
    if {[llength $edges] < 3} {
        return ""
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# 1 if a held operating point's tail bias equals the transient's, 0 if
# not. The tails see vdd - vbp, so that difference is compared: 1.5 mV is
# about 0.5 % of fc at 7.2 MHz per volt (tt).
proc measure::bias_matches {vdd vbp_held vbp_tran {tolerance 1.5e-3}} {
    foreach value [list $vdd $vbp_held $vbp_tran] {
        if {![measure::number $value]} {
            error "measure: '$value' is not a voltage"
        }
    }
    if {$vbp_held >= $vdd || $vbp_tran >= $vdd} {
        error "measure: vbp at or above vdd $vdd V"
    }
    return [expr {abs(($vdd - $vbp_held) - ($vdd - $vbp_tran)) <= $tolerance}]
}

# 1 if the value is a finite number, 0 if not (empty, garbled, NaN, inf)
proc measure::number {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Errors unless values is a non-empty list of finite numbers; what names it
proc measure::numbers {values what} {
    if {[llength $values] == 0} {
        error "measure: no $what"
    }
    foreach value $values {
        if {![measure::number $value]} {
            error "measure: $what holds '$value', not a number"
        }
    }
}

# Run folder and supply of a post script, from sign-off's environment
proc measure::post_environment {script} {
    global env
    set directory [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    if {![info exists env(SIGNOFF_VDD)]} {
        puts stderr "$script: SIGNOFF_VDD is not set"
        exit 1
    }
    return [list $directory $env(SIGNOFF_VDD)]
}
