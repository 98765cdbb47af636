# ==========================================================================
# search.tcl  control voltage that puts the master at 2 MHz
# ==========================================================================
# Each VCO run holds vctl on the master with its bias, mirror and limiter
# load, and starts from a supply ramp with seeded noise on the master's
# nodes, since a run from .op sits on the symmetric solution and never
# oscillates. For benches without mismatch only: a sample's search must
# stay inside the run of its whole netlist.

namespace eval search {
    variable target 2.0e6
    variable tolerance 0.002
}

# Frequencies of the master, one per held control voltage, in one run.
proc search::vco_frequencies {name voltages} {
    set body {
* ---- master with its bias, mirror and limiter load, vctl held
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xvco       vcop vcon vbp_vco vcm vdd 0  vco
xlimiter   vcop vcon fb ibn vdd 0  limiter
cfb        fb 0 30f
cflt       vbp_flt 0 1p
vvdd       vdd 0 pwl(0 0 2u {vdd})
vhold      vctl 0 dc 1.5
* seeded stand-in for the master's device noise, sized as in the lock bench
inoise_ap  0 xvco.ap dc 0 trrandom(2 10n 0 20n 0)
inoise_an  0 xvco.an dc 0 trrandom(2 10n 0 20n 0)
inoise_op  0 vcop    dc 0 trrandom(2 10n 0 20n 0)
inoise_on  0 vcon    dc 0 trrandom(2 10n 0 20n 0)
.option method=trap
.save v(vcop) v(vcon)
.control
}
    set index 0
    foreach voltage $voltages {
        append body "alter vhold dc = $voltage\n"
        append body "tran 10n 22u 0 10n\n"
        append body "let vd = v(vcop) - v(vcon)\n"
        append body "meas tran ta when vd = 0 rise = 1 td = 10u\n"
        append body "meas tran tb when vd = 0 rise = 11 td = 10u\n"
        append body "let f = 10 / (tb - ta)\n"
        append body "echo \"f_$index = \$&f\"\n"
        append body "destroy all\n"
        incr index
    }
    append body ".endc"
    # a master that does not oscillate within the run leaves its
    # crossings unmeasured; that point then reads as no frequency
    set tolerated {{measure  t[ab]  when} {RHS "10 / \(tb - ta\)" invalid} {&f: no such variable}}
    set figures [spice::run $name "search: VCO frequency with vctl held" $body {vco} $tolerated]
    set result {}
    for {set i 0} {$i < [llength $voltages]} {incr i} {
        if {[dict exists $figures f_$i] && [dict get $figures f_$i] ne ""} {
            lappend result [spice::figure $figures f_$i]
        } else {
            puts "search: the master does not oscillate at vctl [lindex $voltages $i] V within 22 us"
            lappend result ""
        }
    }
    return $result
}

# Returns {lock f_low f_high}: the 2 MHz control voltage (empty if the
# search fails, with the reason printed) and the frequencies at the
# window's ends, 0.8 V and vdd - 0.8 V (empty where the master does not
# oscillate).
proc search::lock_voltage {vdd} {
    variable target
    variable tolerance
    set low 0.8
    set high [expr {$vdd - 0.8}]
    set middle [expr {($low + $high) / 2.0}]
    lassign [search::vco_frequencies vco_window [list $low $middle $high]] f_low f_middle f_high
    if {$f_high eq "" || $f_middle eq ""} {
        puts "search: the master does not oscillate inside the window"
        return [list "" $f_low $f_high]
    }
    # no oscillation at the bottom is below 2 MHz for the bracket
    set bottom [expr {$f_low eq "" ? 0.0 : $f_low}]
    if {$bottom > $target || $f_high < $target} {
        puts "search: 2 MHz lies outside the window ([format %.3f [expr {$f_low / 1e6}]] to [format %.3f [expr {$f_high / 1e6}]] MHz)"
        return [list "" $f_low $f_high]
    }

    # interpolation inside the bracket that holds 2 MHz
    set points [list [list $low $bottom] [list $middle $f_middle] [list $high $f_high]]
    for {set step 0} {$step < 4} {incr step} {
        set below ""
        set above ""
        foreach point [lsort -real -index 0 $points] {
            lassign $point voltage frequency
            if {$frequency <= $target} {set below $point}
            if {$frequency >= $target && $above eq ""} {set above $point}
        }
        if {$below eq "" || $above eq ""} {
            puts "search: the frequency is not monotonic in vctl"
            return [list "" $f_low $f_high]
        }
        lassign $below v0 f0
        lassign $above v1 f1
        set guess [expr {$f1 == $f0 ? $v0 : $v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        set frequency [lindex [search::vco_frequencies vco_search_$step [list $guess]] 0]
        if {$frequency eq ""} {
            puts "search: no oscillation at the interpolated point"
            return [list "" $f_low $f_high]
        }
        lappend points [list $guess $frequency]
        puts "search: step $step, vctl [format %.4f $guess] V gives [format %.4f [expr {$frequency / 1e6}]] MHz"
        if {abs($frequency / $target - 1.0) < $tolerance} {
            return [list $guess $f_low $f_high]
        }
    }
    puts "search: no control voltage within [expr {$tolerance * 100}] % of 2 MHz after 4 steps"
    return [list "" $f_low $f_high]
}
