# ==========================================================================
# model_records.tcl  long records on the real-number model
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]
source [file join $here trim_pick.tcl]

namespace eval records {
    variable ramps        {5e-6 100e-6}
    variable late         50e-6
    variable gap_length   20e-6
    variable ref_period   500e-9
    variable length       300e-6
    variable target_mhz   2.0
    variable low_mhz      1.97
    variable high_mhz     2.03
    variable draw_count   200
    variable draw_seed    1
    variable worst_count  5
    variable factors      {0.5 0.75 1.0 1.5 2.0}
    # the mirror's lag is 40 times shorter than a reference cycle
    variable mirror_factors {0.5 1.0 2.0 5.0 10.0}

    # lock rule of the lock bench, as model::run applies it
    variable max_skew     10e-9
    variable window_edge  0.8
    variable hold_time    30e-6
}

# ==========================================================================
# Measurements
# ==========================================================================

# Cycle slips between start and stop. Halfway between two reference edges
# the count of reference edges less the count of feedback edges is read; a
# locked loop keeps it, and each step of one is a slip, positive when the
# master falls a cycle behind. Returns a dict: count (every step), net,
# times (of each step, one entry a cycle).
proc records::cycle_slips {ref_edges feedback_edges start stop} {
    measure::numbers $ref_edges "reference edges"
    measure::numbers $feedback_edges "feedback edges"
    measure::numbers [list $start $stop] "window"
    if {$stop <= $start} {
        error "records: no window from $start to $stop s"
    }
    set inside {}
    foreach edge $ref_edges {
        if {$edge >= $start && $edge <= $stop} {
            lappend inside $edge
        }
    }
    if {[llength $inside] < 3} {
        error "records: fewer than three reference edges from $start to $stop s"
    }

    set times {}
    set net 0
    set previous ""
    set ref_index 0
    set fb_index 0
    set ref_count [llength $ref_edges]
    set fb_count [llength $feedback_edges]
    foreach first [lrange $inside 0 end-1] second [lrange $inside 1 end] {
        set middle [expr {0.5 * ($first + $second)}]
        while {$ref_index < $ref_count && [lindex $ref_edges $ref_index] <= $middle} {
            incr ref_index
        }
        while {$fb_index < $fb_count && [lindex $feedback_edges $fb_index] <= $middle} {
            incr fb_index
        }
        set lead [expr {$ref_index - $fb_index}]
        if {$previous ne ""} {
            set step [expr {$lead - $previous}]
            set net [expr {$net + $step}]
            for {set i 0} {$i < abs($step)} {incr i} {
                lappend times $middle
            }
        }
        set previous $lead
    }
    return [dict create count [llength $times] net $net times $times]
}

# Share of values inside [low, high]
proc records::share_within {values low high} {
    measure::numbers $values "values"
    measure::numbers [list $low $high] "limits"
    if {$low >= $high} {
        error "records: limits $low to $high are empty"
    }
    set inside 0
    foreach value $values {
        if {$value >= $low && $value <= $high} {
            incr inside
        }
    }
    return [expr {double($inside) / [llength $values]}]
}

# The count rows furthest from target in their column, worst first; equal
# distances keep their order.
proc records::worst_rows {rows column target count} {
    if {[llength $rows] == 0} {
        error "records: no rows to choose from"
    }
    measure::numbers [list $target] "target"
    if {![string is integer -strict $count] || $count < 1} {
        error "records: '$count' rows asked for"
    }
    set keyed {}
    foreach row $rows {
        if {[llength $row] <= $column} {
            error "records: row '$row' has no column $column"
        }
        set value [lindex $row $column]
        measure::numbers [list $value] "row '$row'"
        lappend keyed [list [expr {abs($value - $target)}] $row]
    }
    set sorted [lsort -real -decreasing -index 0 $keyed]
    set worst {}
    foreach pair [lrange $sorted 0 [expr {$count - 1}]] {
        lappend worst [lindex $pair 1]
    }
    return $worst
}

# Seeded normal draws of spread sigma: drand48's generator, so a seed
# gives the same draws on every host, and Box-Muller in pairs.
proc records::draws {seed count sigma} {
    if {![string is integer -strict $seed] || $seed < 0} {
        error "records: seed '$seed' is not a whole number"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "records: '$count' draws asked for"
    }
    measure::numbers [list $sigma] "spread"
    if {$sigma < 0} {
        error "records: spread $sigma is negative"
    }
    set state [expr {(($seed & 0xffffffff) << 16) | 0x330e}]
    set values {}
    while {[llength $values] < $count} {
        set state [expr {(0x5deece66d * $state + 0xb) & 0xffffffffffff}]
        set first [expr {$state / double(1 << 48)}]
        set state [expr {(0x5deece66d * $state + 0xb) & 0xffffffffffff}]
        set second [expr {$state / double(1 << 48)}]
        set radius [expr {sqrt(-2.0 * log(1.0 - $first))}]
        set angle [expr {2.0 * acos(-1) * $second}]
        lappend values [expr {$sigma * $radius * cos($angle)}]
        lappend values [expr {$sigma * $radius * sin($angle)}]
    }
    return [lrange $values 0 [expr {$count - 1}]]
}

# Mean and sample spread of a list
proc records::spread {values} {
    measure::numbers $values "values"
    if {[llength $values] < 2} {
        error "records: a spread needs two or more values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / [llength $values]}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ([llength $values] - 1))}]]
}

# fc_mid_mhz of each sample of a trim run (FOLDER/spec/trim/tt_sample_N)
proc records::trim_centres {folder} {
    set logs [lsort -dictionary [glob -nocomplain [file join $folder spec trim tt_sample_* command.log]]]
    if {[llength $logs] == 0} {
        error "records: no trim samples under $folder"
    }
    set centres {}
    foreach log $logs {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^fc_mid_mhz = (\S+)$} $text -> value] || ![measure::number $value]} {
            error "records: $log prints no fc_mid_mhz"
        }
        lappend centres $value
    }
    return $centres
}

# ==========================================================================
# Reading a run
# ==========================================================================

proc records::edges {path} {
    measure::column [measure::read_table $path 0] time
}

# Figures of one model::run, with its slips from the master's first
# feedback edge to the end
proc records::summary {result} {
    set table [measure::read_table [dict get $result record]]
    set ref_edges [records::edges [dict get $result ref_edges]]
    set feedback_edges [records::edges [dict get $result fb_edges]]
    set summary [dict create end_us [dict get $result end_us] vctl_v [dict get $result vctl_v] \
                     fc_mhz [dict get $result fc_mhz] bw_mhz [dict get $result bw_mhz] \
                     vco_amp_mv [dict get $result vco_amp_mv]]
    if {[dict exists $result t_lock_us]} {
        dict set summary t_lock_us [dict get $result t_lock_us]
    } else {
        dict set summary no_lock [dict get $result no_lock]
    }
    if {[llength $feedback_edges] == 0} {
        error "records: the master gave no feedback edge"
    }
    set slips [records::cycle_slips $ref_edges $feedback_edges [lindex $feedback_edges 0] \
                   [lindex [measure::column $table time] end]]
    dict set summary slips [dict get $slips count]
    dict set summary slip_net [dict get $slips net]
    dict set summary last_slip_us [expr {[dict get $slips count] > 0 ? [lindex [dict get $slips times] end] * 1e6 : ""}]
    return $summary
}

proc records::lock_text {summary} {
    if {[dict exists $summary t_lock_us]} {
        return [format %.1f [dict get $summary t_lock_us]]
    }
    return "no lock"
}

proc records::figure {value format} {
    if {$value eq ""} {
        return "none"
    }
    format $format $value
}

proc records::row {cells} {
    return "| [join $cells { | }] |"
}

# ==========================================================================
# Records
# ==========================================================================

# ---- lock from power-up at both supply ramps
proc records::powerup {params directory} {
    variable ramps
    variable length
    puts [records::row {"ramp, us" "t_lock, us" "vctl, V" "fc, MHz" "bw, MHz" "vco_amp, mV" slips "last slip, us"}]
    puts [records::row {--- --- --- --- --- --- --- ---}]
    set failed 0
    foreach ramp $ramps {
        set name ramp_[expr {round($ramp * 1e6)}]us
        set result [model::run $params [list ramp $ramp length [expr {$length + $ramp}]] \
                        [file join $directory $name]]
        set summary [records::summary $result]
        puts [records::row [list [format %.0f [expr {$ramp * 1e6}]] [records::lock_text $summary] \
            [format %.4f [dict get $summary vctl_v]] [format %.5f [dict get $summary fc_mhz]] \
            [format %.5f [dict get $summary bw_mhz]] [format %.1f [dict get $summary vco_amp_mv]] \
            [dict get $summary slips] [records::figure [dict get $summary last_slip_us] %.1f]]]
        if {[dict exists $summary no_lock]} {
            puts "model: no lock with the [format %.0f [expr {$ramp * 1e6}]] us ramp: [dict get $summary no_lock]"
            set failed 1
        }
    }
    return $failed
}

# ---- reference 50 us late, and lost for 20 us after lock
proc records::reference {params directory} {
    variable late
    variable gap_length
    variable ref_period
    variable length
    variable max_skew
    variable window_edge
    variable hold_time
    set vdd [dict get $params vdd]
    set failed 0

    # late reference
    set start [expr {5e-6 + $late}]
    set result [model::run $params [list ref_start $start length [expr {$length + $late}]] \
                    [file join $directory late]]
    set summary [records::summary $result]
    set table [measure::read_table [dict get $result record]]
    set times [measure::column $table time]
    set vctl [measure::column $table vctl]
    set lowest ""
    set arrival ""
    foreach time $times value $vctl {
        if {$time >= [dict get $params preset_time] && $time <= $start} {
            set arrival $value
            if {$lowest eq "" || $value < $lowest} {
                set lowest $value
            }
        }
    }
    puts "model: reference from [format %.1f [expr {$start * 1e6}]] us, vctl read from the preset's release"
    puts "late_vctl_at_reference_v = [format %.4f $arrival]"
    puts "late_vctl_lowest_v = [format %.4f $lowest]"
    if {[dict exists $summary t_lock_us]} {
        puts "late_t_lock_us = [format %.1f [dict get $summary t_lock_us]]"
        puts "late_after_reference_us = [format %.1f [expr {[dict get $summary t_lock_us] - $start * 1e6}]]"
    } else {
        puts "model: no lock with the late reference: [dict get $summary no_lock]"
        set failed 1
    }
    puts "late_fc_mhz = [format %.5f [dict get $summary fc_mhz]]"
    puts "late_slips = [dict get $summary slips]"

    # lock first, then the gap once the lock rule's hold is in
    set first [model::run $params [list length $length] [file join $directory locked]]
    if {![dict exists $first t_lock_us]} {
        puts "model: no lock before the gap: [dict get $first no_lock]"
        return 1
    }
    set gap_start [expr {ceil(([dict get $first t_lock_us] * 1e-6 + $hold_time) / $ref_period) * $ref_period}]
    set gap_end [expr {$gap_start + $gap_length}]
    set result [model::run $params [list ref_gap [list $gap_start $gap_length] \
                                        length [expr {$gap_end + $length}]] [file join $directory gap]]
    set table [measure::read_table [dict get $result record]]
    set times [measure::column $table time]
    set vctl [measure::column $table vctl]
    set frequency [measure::column $table frequency]
    set before [measure::mean $times $vctl [expr {$gap_start - 5e-6}] $gap_start]
    set lowest ""
    set highest ""
    set far ""
    foreach time $times value $vctl rate $frequency {
        if {$time >= $gap_start && $time <= $gap_end} {
            if {$lowest eq "" || $value < $lowest} {
                set lowest $value
            }
            if {$highest eq "" || $value > $highest} {
                set highest $value
            }
            if {$far eq "" || abs($rate - 2e6) > abs($far - 2e6)} {
                set far $rate
            }
        }
    }
    puts "model: reference held low from [format %.1f [expr {$gap_start * 1e6}]] to [format %.1f [expr {$gap_end * 1e6}]] us, first lock at [format %.1f [dict get $first t_lock_us]] us"
    puts "gap_vctl_before_v = [format %.4f $before]"
    puts "gap_vctl_lowest_v = [format %.4f $lowest]"
    puts "gap_vctl_highest_v = [format %.4f $highest]"
    puts "gap_master_furthest_mhz = [format %.4f [expr {$far / 1e6}]]"

    # relock on the edges after the gap alone
    set ref_edges {}
    foreach edge [records::edges [dict get $result ref_edges]] {
        if {$edge >= $gap_end} {
            lappend ref_edges $edge
        }
    }
    set feedback_edges [records::edges [dict get $result fb_edges]]
    set after_times {}
    set after_vctl {}
    foreach time $times value $vctl {
        if {$time >= $gap_end} {
            lappend after_times $time
            lappend after_vctl $value
        }
    }
    set slips [records::cycle_slips $ref_edges $feedback_edges $gap_end [lindex $times end]]
    puts "gap_slips_after = [dict get $slips count]"
    if {[catch {measure::lock_time $ref_edges $feedback_edges $after_times $after_vctl $max_skew \
                    $window_edge [expr {$vdd - $window_edge}] $hold_time} relock]} {
        puts "model: no relock after the gap: $relock"
        set failed 1
    } else {
        puts "gap_relock_us = [format %.1f [expr {$relock * 1e6}]]"
        puts "gap_relock_after_us = [format %.1f [expr {($relock - $gap_end) * 1e6}]]"
    }
    puts "gap_vctl_end_v = [format %.4f [dict get $result vctl_v]]"
    puts "gap_fc_mhz = [format %.5f [dict get $result fc_mhz]]"
    return $failed
}

# The model's lock from power-up at the design values, or "" with the
# reason printed
proc records::locked {params directory} {
    set result [model::run $params {} [file join $directory lock]]
    if {![dict exists $result t_lock_us]} {
        puts "model: no lock: [dict get $result no_lock]"
        return ""
    }
    return $result
}

# ---- centre and width at every trim code, at the held lock
proc records::codes {params directory} {
    set result [records::locked $params $directory]
    if {$result eq ""} {
        return 1
    }
    set vctl [dict get $result vctl_v]
    puts "model: slave at vctl [format %.4f $vctl] V, locked at [format %.1f [dict get $result t_lock_us]] us"
    puts [records::row {code "fc, MHz" "step, %" "bw, MHz" "att1m, dB" "1.488 MHz, dB" "2.688 MHz, dB"}]
    puts [records::row {--- --- --- --- --- --- ---}]
    set previous ""
    set centres {}
    set rows {}
    for {set code 0} {$code < 16} {incr code} {
        set slave [model::slave $params $vctl $code 1.0 [file join $directory slave]]
        set fc [dict get $slave fc_mhz]
        set step [expr {$previous eq "" ? "" : ($fc / $previous - 1) * 100}]
        puts [records::row [list $code [format %.5f $fc] [records::figure $step %.3f] \
            [format %.5f [dict get $slave bw_mhz]] [format %.2f [dict get $slave att1m_db]] \
            [format %.3f [dict get $slave gain_low_db]] [format %.3f [dict get $slave gain_high_db]]]]
        set previous $fc
        dict set centres $code [expr {$fc * 1e6}]
        lappend rows [list $code [dict get $slave gain_low_db] [dict get $slave gain_high_db]]
        if {$code == 8} {
            set reference [dict get $slave peak_db]
        }
    }
    puts "code_nearest = [trim::nearest_code $centres]"
    puts "code_picked = [trim::pick $rows $reference]"
    return 0
}

# ---- trim decision over seeded master-slave mismatch draws
proc records::trim {params directory trim_folder} {
    variable draw_count
    variable draw_seed
    variable worst_count
    variable target_mhz
    variable low_mhz
    variable high_mhz

    # spread of the transistors' centre before trim
    set centres [records::trim_centres $trim_folder]
    lassign [records::spread $centres] mean sigma
    set relative [expr {$sigma / $mean}]
    puts "model: [llength $centres] transistor samples, fc_mid [format %.5f [lindex [lsort -real $centres] 0]] to [format %.5f [lindex [lsort -real $centres] end]] MHz"
    puts "trim_sigma_pct = [format %.4f [expr {$relative * 100}]]"

    set result [records::locked $params $directory]
    if {$result eq ""} {
        return 1
    }
    set vctl [dict get $result vctl_v]
    puts "model: slave at vctl [format %.4f $vctl] V, seed $draw_seed, $draw_count draws"

    # A draw moves the slave's nodes against the master's, so its centre
    # before trim moves by 1 + error.
    set rows {}
    set failures {}
    set index 0
    foreach error [records::draws $draw_seed $draw_count $relative] {
        incr index
        set scale [expr {1.0 / (1.0 + $error)}]
        set readings {}
        set fcs {}
        set centres [dict create]
        for {set code 0} {$code < 16} {incr code} {
            set slave [model::slave $params $vctl $code $scale [file join $directory slave]]
            lappend readings [list $code [dict get $slave gain_low_db] [dict get $slave gain_high_db]]
            lappend fcs [dict get $slave fc_mhz]
            dict set centres $code [expr {[dict get $slave fc_mhz] * 1e6}]
            if {$code == 8} {
                set reference [dict get $slave peak_db]
            }
        }
        set nearest [trim::nearest_code $centres]
        if {[catch {trim::pick $readings $reference} code]} {
            lappend failures [list $index $error $code]
            lappend rows [list $index $error [lindex $fcs 8] none "" $nearest]
            continue
        }
        lappend rows [list $index $error [lindex $fcs 8] $code [lindex $fcs $code] $nearest]
    }

    # a draw without a pick counts as outside
    set after {}
    set off_nearest 0
    foreach row $rows {
        if {[lindex $row 3] ne "none"} {
            lappend after [lindex $row 4]
            if {[lindex $row 3] != [lindex $row 5]} {
                incr off_nearest
            }
        }
    }
    set within 0.0
    if {[llength $after] > 0} {
        set inside [expr {round([records::share_within $after $low_mhz $high_mhz] * [llength $after])}]
        set within [expr {double($inside) / [llength $rows]}]
    }
    puts "trim_draws = [llength $rows]"
    puts "trim_no_pick = [llength $failures]"
    puts "trim_pick_not_nearest = $off_nearest"
    puts "trim_within_pct = [format %.1f [expr {$within * 100}]]"
    if {[llength $after] > 0} {
        set sorted [lsort -real $after]
        puts "trim_fc_lowest_mhz = [format %.5f [lindex $sorted 0]]"
        puts "trim_fc_highest_mhz = [format %.5f [lindex $sorted end]]"
    }
    foreach failure $failures {
        puts "model: draw [lindex $failure 0] ([format %+.3f [expr {[lindex $failure 1] * 100}]] %) has no pick: [lindex $failure 2]"
    }

    puts [records::row {draw "error, %" "fc before, MHz" code "fc after, MHz" "nearest code"}]
    puts [records::row {--- --- --- --- --- ---}]
    set picked {}
    foreach row $rows {
        if {[lindex $row 3] ne "none"} {
            lappend picked $row
        }
    }
    if {[llength $picked] > 0} {
        foreach row [records::worst_rows $picked 4 $target_mhz $worst_count] {
            lassign $row draw error before code fc nearest
            puts [records::row [list $draw [format %+.3f [expr {$error * 100}]] [format %.5f $before] \
                $code [format %.5f $fc] $nearest]]
        }
    }
    return [expr {[llength $failures] > 0}]
}

# ---- acquisition at R-14's point, and one-at-a-time sweeps
proc records::acquisition {params directory} {
    variable factors
    variable mirror_factors
    variable length
    set design [dict create icp [dict get $params icp_up] lf_r [dict get $params lf_r] \
                    lf_c2 [dict get $params lf_c2] mirror_tau_vco [dict get $params mirror_tau_vco]]
    puts "model: design icp [format %.3f [expr {[dict get $params icp_up] * 1e6}]] uA (dn [format %.3f [expr {[dict get $params icp_dn] * 1e6}]] uA),\
          lf_r [format %.1f [expr {[dict get $params lf_r] / 1e3}]] kohm, lf_c2 [format %.2f [expr {[dict get $params lf_c2] * 1e12}]] pF,\
          mirror_tau_vco [format %.1f [expr {[dict get $params mirror_tau_vco] * 1e9}]] ns,\
          preset_v [format %.4f [dict get $params preset_v]] V"
    puts [records::row {parameter factor value "t_lock, us" slips "last slip, us" "vctl, V" "fc, MHz"}]
    puts [records::row {--- --- --- --- --- --- --- ---}]
    set failed 0
    set base_done 0
    foreach name {icp lf_r lf_c2 mirror_tau_vco} {
        foreach factor [expr {$name eq "mirror_tau_vco" ? $mirror_factors : $factors}] {
            if {$factor == 1.0 && $base_done} {
                continue
            }
            set value [expr {[dict get $design $name] * $factor}]
            switch -- $name {
                icp {
                    set overrides [list icp_up [expr {[dict get $params icp_up] * $factor}] \
                                       icp_dn [expr {[dict get $params icp_dn] * $factor}]]
                    set shown "[format %.3f [expr {$value * 1e6}]] uA"
                }
                lf_r {
                    set overrides [list lf_r $value]
                    set shown "[format %.1f [expr {$value / 1e3}]] kohm"
                }
                lf_c2 {
                    set overrides [list lf_c2 $value]
                    set shown "[format %.2f [expr {$value * 1e12}]] pF"
                }
                mirror_tau_vco {
                    set overrides [list mirror_tau_vco $value]
                    set shown "[format %.1f [expr {$value * 1e9}]] ns ([format %.2f [expr {1e-6 / (2 * acos(-1) * $value)}]] MHz)"
                }
            }
            set label [expr {$factor == 1.0 ? "design" : $name}]
            if {$factor == 1.0} {
                set base_done 1
                set shown "as read"
            }
            set result [model::run $params [list overrides $overrides length $length] \
                            [file join $directory ${label}_$factor]]
            set summary [records::summary $result]
            puts [records::row [list $label $factor $shown [records::lock_text $summary] \
                [dict get $summary slips] [records::figure [dict get $summary last_slip_us] %.1f] \
                [format %.4f [dict get $summary vctl_v]] [format %.5f [dict get $summary fc_mhz]]]]
            if {$factor == 1.0 && [dict exists $summary no_lock]} {
                puts "model: no lock at the design point: [dict get $summary no_lock]"
                set failed 1
            }
        }
    }
    return $failed
}

# ==========================================================================
# Main
# ==========================================================================

proc records::main {arguments} {
    set usage "usage: model_records.tcl powerup|reference|codes|trim|acquisition PARAMS DIRECTORY ?TRIM_RUN?"
    if {[llength $arguments] < 3} {
        error $usage
    }
    lassign $arguments record path directory trim_folder
    if {$record ni {powerup reference codes trim acquisition}} {
        error "records: unknown record '$record'; $usage"
    }
    if {$record eq "trim" && $trim_folder eq ""} {
        error "records: the trim record needs the trim run's folder; $usage"
    }
    set params [model::read_params $path]
    file mkdir $directory
    puts "model: record $record on [file normalize $path]"
    set start [clock seconds]
    if {$record eq "trim"} {
        set failed [records::trim $params $directory $trim_folder]
    } else {
        set failed [records::$record $params $directory]
    }
    puts "model: record $record took [expr {[clock seconds] - $start}] s"
    return $failed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {records::main $argv} failed]} {
        puts stderr $failed
        exit 2
    }
    exit [expr {$failed ? 1 : 0}]
}
