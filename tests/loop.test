# ==========================================================================
# loop.test  loop gain crossover and phase margin
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_margin.tcl]

# R in series with C1, C2 across both, on a log grid
proc filter_impedance {resistance c1 c2 frequencies} {
    set pi 3.141592653589793
    set real_parts {}
    set imaginary_parts {}
    foreach frequency $frequencies {
        set omega [expr {2 * $pi * $frequency}]
        # branch: R + 1/(j w C1) ; admittance of C2: j w C2
        set branch_real $resistance
        set branch_imaginary [expr {-1.0 / ($omega * $c1)}]
        set magnitude2 [expr {$branch_real**2 + $branch_imaginary**2}]
        set admittance_real [expr {$branch_real / $magnitude2}]
        set admittance_imaginary [expr {-$branch_imaginary / $magnitude2 + $omega * $c2}]
        set magnitude2 [expr {$admittance_real**2 + $admittance_imaginary**2}]
        lappend real_parts [expr {$admittance_real / $magnitude2}]
        lappend imaginary_parts [expr {-$admittance_imaginary / $magnitude2}]
    }
    return [list $real_parts $imaginary_parts]
}

proc grid {} {
    set frequencies {}
    for {set i 0} {$i <= 400} {incr i} {
        lappend frequencies [expr {1e3 * pow(10.0, $i / 100.0)}]
    }
    return $frequencies
}

# With C2 = 0 the loop is R C1 only. The detector gives Icp / (2 pi) per
# radian and the VCO 2 pi Kvco / s radians per volt, so
# G = (Icp / 2 pi) (R + 1 / (j w C1)) (2 pi Kvco / (j w)), w = 2 pi f,
# whose crossover and margin follow in closed form.
test loop-series-rc "R and C1 alone: crossover and margin in closed form" -body {
    set frequencies [grid]
    lassign [filter_impedance 50e3 1e-9 1e-18 $frequencies] re im
    lassign [loop::margin $frequencies $re $im 10e-6 1e6 1e12] pm fc
    # |G|^2 = (a/f)^2 (1 + (b/f)^2) with a = Icp Kvco R / (2 pi), b = 1/(2 pi R C1)
    set pi 3.141592653589793
    # detector Icp / (2 pi); 2 pi Kvco / (j 2 pi f) leaves Kvco / f
    set detector [expr {10e-6 / (2 * $pi)}]
    set a [expr {$detector * 50e3 * 1e6}]
    set b [expr {1.0 / (2 * $pi * 50e3 * 1e-9)}]
    # f^4 - a^2 f^2 - a^2 b^2 = 0
    set f2 [expr {($a**2 + sqrt($a**4 + 4 * $a**2 * $b**2)) / 2.0}]
    set expected_fc [expr {sqrt($f2)}]
    set expected_pm [expr {atan($expected_fc / $b) * 180 / $pi}]
    list [expr {abs($fc / $expected_fc - 1) < 0.01}] [expr {abs($pm - $expected_pm) < 0.5}]
} -result {1 1}

test loop-lag "the sampling lag takes pi fc / fref off the margin" -body {
    set frequencies [grid]
    lassign [filter_impedance 50e3 1e-9 1e-18 $frequencies] re im
    lassign [loop::margin $frequencies $re $im 10e-6 1e6 1e12] pm_free fc
    lassign [loop::margin $frequencies $re $im 10e-6 1e6 2e6] pm_lagged fc_lagged
    set expected [expr {180.0 * $fc / 2e6}]
    expr {abs(($pm_free - $pm_lagged) - $expected) < 0.3}
} -result 1

test loop-pump-scale "doubling the pump current raises the crossover" -body {
    set frequencies [grid]
    lassign [filter_impedance 60e3 150e-12 10e-12 $frequencies] re im
    lassign [loop::margin $frequencies $re $im 5e-6 1e6 2e6] pm_low fc_low
    lassign [loop::margin $frequencies $re $im 10e-6 1e6 2e6] pm_high fc_high
    expr {$fc_high > 1.5 * $fc_low}
} -result 1

test loop-no-crossing "a gain that never falls below one fails" -body {
    set frequencies {1e3 2e3}
    lassign [filter_impedance 60e3 150e-12 10e-12 $frequencies] re im
    loop::margin $frequencies $re $im 5e-6 1e6 2e6
} -returnCodes error -match glob -result "*stays above one*"

test loop-bad-input "a missing or non-positive gain fails" -body {
    loop::margin {1e3 2e3} {1 2} {3 4} 5e-6 "" 2e6
} -returnCodes error -match glob -result "*positive numbers*"

test loop-unequal "impedance lists of unequal length fail" -body {
    loop::margin {1e3 2e3 3e3} {1 2} {3 4} 5e-6 1e6 2e6
} -returnCodes error -match glob -result "*unequal length*"

cleanupTests
