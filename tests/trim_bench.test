# ==========================================================================
# trim_bench.test  per-sample checks of the trim bench
# ==========================================================================
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim_pick.tcl]

# ---- code whose AC centre is nearest 2 MHz
test nearest-below "the nearest centre wins when it lies below 2 MHz" -body {
    trim::nearest_code {7 2.0300e6 8 1.9950e6 9 1.9700e6}
} -result 8
test nearest-order "the same centres in the other order give the same code" -body {
    trim::nearest_code {9 1.9700e6 8 1.9950e6 7 2.0300e6}
} -result 8
test nearest-above "the nearest centre wins when it lies above 2 MHz" -body {
    trim::nearest_code {3 2.0040e6 4 1.9910e6}
} -result 3
test nearest-empty "no centres fail" -body {
    trim::nearest_code {}
} -returnCodes error -match glob -result "*no centre*"
test nearest-garbled "a centre that is not a number fails" -body {
    trim::nearest_code {3 2.0040e6 4 nan}
} -returnCodes error -match glob -result "*not a frequency*"

# ---- short deck against the whole circuit
test op-same "1 mV and 1 % apart agree" -body {
    trim::operating_point_differs 2.1010 2.1000 0.9090 0.9000
} -result {}
test op-vbp "a 5 mV shift of vbp_flt fails" -body {
    trim::operating_point_differs 2.1050 2.1000 0.9000 0.9000
} -result {vbp_flt differs by 5.00 mV}
test op-vbp-sign "a 5 mV shift the other way fails too" -body {
    trim::operating_point_differs 2.0950 2.1000 0.9000 0.9000
} -result {vbp_flt differs by -5.00 mV}
test op-ibn "ibn 3 % low fails" -body {
    trim::operating_point_differs 2.1000 2.1000 0.8730 0.9000
} -result {ibn differs by -3.00 %}
test op-dead "a whole circuit with no bias fails" -body {
    trim::operating_point_differs 2.1000 2.1000 0.9000 0.0
} -returnCodes error -match glob -result "*not a running bias*"
test op-garbled "a missing value fails" -body {
    trim::operating_point_differs 2.1000 {} 0.9000 0.9000
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
