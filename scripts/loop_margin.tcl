# ==========================================================================
# loop_margin.tcl  tuning loop gain and phase margin with sampling lag
# ==========================================================================
# Open-loop gain of the charge-pump loop with a divide ratio of one:
#   G(f) = Icp/(2 pi) * Z(f) * 2 pi Kvco / (j 2 pi f) * exp(-j pi f / fref)
#        = Icp Kvco Z(f) / (j 2 pi f) * exp(-j pi f / fref)
# The last factor is the pump's sampling lag exp(-sT/2) with T = 1/fref.

namespace eval loop {}

# G at one frequency from the filter's impedance; returns {real imaginary}.
proc loop::gain {frequency z_real z_imaginary icp kvco fref} {
    set pi 3.141592653589793
    set scale [expr {$icp * $kvco / (2.0 * $pi * $frequency)}]
    set gain_real [expr {$scale * $z_imaginary}]
    set gain_imaginary [expr {-$scale * $z_real}]
    set lag [expr {-$pi * $frequency / $fref}]
    return [list [expr {$gain_real * cos($lag) - $gain_imaginary * sin($lag)}] \
                 [expr {$gain_real * sin($lag) + $gain_imaginary * cos($lag)}]]
}

# frequencies in Hz with the loop filter's impedance as real and imaginary
# parts in ohm; icp in A, kvco in Hz/V, fref in Hz. Returns {pm_deg fc_hz}.
proc loop::margin {frequencies real_parts imaginary_parts icp kvco fref} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $real_parts] != $count || [llength $imaginary_parts] != $count} {
        error "loop: impedance lists are missing or of unequal length"
    }
    foreach value [list $icp $kvco $fref] {
        if {![string is double -strict $value] || $value <= 0} {
            error "loop: pump current, VCO gain and reference must be positive numbers, not '$value'"
        }
    }
    set pi 3.141592653589793
    set previous ""
    foreach frequency $frequencies real $real_parts imaginary $imaginary_parts {
        lassign [loop::gain $frequency $real $imaginary $icp $kvco $fref] rotated_real rotated_imaginary
        set magnitude [expr {hypot($rotated_real, $rotated_imaginary)}]
        set phase [expr {atan2($rotated_imaginary, $rotated_real) * 180.0 / $pi}]
        # keep the phase continuous below -180 deg
        if {$previous ne ""} {
            set last_phase [lindex $previous 2]
            while {$phase - $last_phase > 180.0} {set phase [expr {$phase - 360.0}]}
            while {$phase - $last_phase < -180.0} {set phase [expr {$phase + 360.0}]}
            set last_magnitude [lindex $previous 1]
            if {$last_magnitude >= 1.0 && $magnitude < 1.0} {
                set f0 [lindex $previous 0]
                set fraction [expr {log($last_magnitude) / (log($last_magnitude) - log($magnitude))}]
                set crossover [expr {exp(log($f0) + $fraction * (log($frequency) - log($f0)))}]
                set crossing_phase [expr {$last_phase + $fraction * ($phase - $last_phase)}]
                return [list [expr {180.0 + $crossing_phase}] $crossover]
            }
        } elseif {$magnitude < 1.0} {
            error "loop: gain is below one at the lowest frequency [lindex $frequencies 0] Hz"
        }
        set previous [list $frequency $magnitude $phase]
    }
    error "loop: gain stays above one up to [lindex $frequencies end] Hz"
}
