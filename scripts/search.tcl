# ==========================================================================
# search.tcl  control voltage that puts the master at 2 MHz
# ==========================================================================
# Each VCO run holds vctl on the master with its bias, mirror and limiter
# load, and starts from a supply ramp with seeded noise on the master's
# nodes, since a run from .op sits on the symmetric solution and never
# oscillates. The frequency is read from the limiter's edges, as the
# detector sees them, and only where the master swings at least 100 mV.
#
# Under mismatch (slave set to 1) the slave's path is put in its place
# with its bench terminals, so the instances lead in the top level's order
# (bias, mirror, bpf, vco, then the loop's limiter) and draw the same
# values as the whole circuit does. Without mismatch the slave only loads
# vbp_flt, and it is left out because it slows each run about 2.5 times.
#
# Steps are held at 2 ns, as in the lock bench: a 10 ns step across a
# limiter edge stopped the tt Kvco run at 9.6 us (timestep too small at
# ibn).

source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] slave.tcl]

namespace eval search {
    variable target    2.0e6
    variable tolerance 0.002
    variable length    22e-6
    variable settle    10e-6
    variable slave     0
}

# Frequencies of the master, one per held control voltage, in one run;
# "" where the master does not run.
proc search::vco_frequencies {name voltages} {
    variable length
    variable settle
    variable slave
    set vdd [spice::environment SIGNOFF_VDD]
    set body {
* ---- ometune's leading instances, vctl held
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
}
    if {$slave} {
        append body "xbpf       inp inn outp outn vbp_flt vcm t0 t1 t2 t3 vdd 0  bpf\n"
        append body [slave::terminals $vdd 8]
    } else {
        append body "cflt       vbp_flt 0 1p\n"
    }
    append body {
xvco       vcop vcon vbp_vco vcm vdd 0  vco
xlimiter   vcop vcon fb ibn vdd 0  limiter
cfb        fb 0 30f
xshift_vco fb clk_vco vddd 0  lvlshift
vvdd       vdd 0 pwl(0 0 2u {vdd})
vvddd      vddd 0 pwl(0 0 2u {vddd})
vhold      vctl 0 dc 1.5
* seeded stand-in for the master's device noise, sized as in the lock bench
inoise_ap  0 xvco.ap dc 0 trrandom(2 10n 0 20n 0)
inoise_an  0 xvco.an dc 0 trrandom(2 10n 0 20n 0)
inoise_op  0 vcop    dc 0 trrandom(2 10n 0 20n 0)
inoise_on  0 vcon    dc 0 trrandom(2 10n 0 20n 0)
.option method=trap
.save v(vcop) v(vcon) v(fb)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
}
    set index 0
    foreach voltage $voltages {
        append body "alter vhold dc = $voltage\n"
        append body "tran 10n $length 0 2n\n"
        append body "let vd = v(vcop) - v(vcon)\n"
        append body "wrdata ${name}_$index.dat v(fb) vd\n"
        append body "destroy all\n"
        incr index
    }
    append body ".endc"
    spice::run $name "search: VCO frequency with vctl held" $body {bpf vco}

    set directory [spice::environment SIGNOFF_DIR]
    set result {}
    set index 0
    foreach voltage $voltages {
        set table [measure::read_table [file join $directory ${name}_$index.dat]]
        set times [measure::column $table time]
        set master [measure::column $table vd]
        set frequency [measure::master_frequency $times [measure::column $table v(fb)] $master \
                           [expr {$vdd / 2.0}] $settle [lindex $times end]]
        if {$frequency eq ""} {
            set swing [measure::peak_amplitude $times $master $settle [lindex $times end]]
            puts "search: the master does not run at vctl $voltage V within [expr {$length * 1e6}] us\
                  ([format %.1f [expr {$swing * 1e3}]] mV peak)"
        }
        lappend result $frequency
        incr index
    }
    return $result
}

proc search::mhz {frequency} {
    if {$frequency eq ""} {
        return "no oscillation"
    }
    return "[format %.3f [expr {$frequency / 1e6}]] MHz"
}

# The window's bottom, middle and top, 0.8 V to vdd - 0.8 V, as points of
# {vctl frequency}, the frequency "" where the master does not run.
proc search::window_points {vdd} {
    set low 0.8
    set high [expr {$vdd - 0.8}]
    set middle [expr {($low + $high) / 2.0}]
    set voltages [list $low $middle $high]
    set points {}
    foreach voltage $voltages frequency [search::vco_frequencies vco_window $voltages] {
        lappend points [list $voltage $frequency]
    }
    return $points
}

# The points to refine from, or "" with the reason printed where 2 MHz is
# not inside the window. That is a result of the design, not a failed run.
# A dead master at the bottom counts as 0 Hz, below 2 MHz; a dead master
# at the middle or top leaves no bracket.
proc search::bracket {points} {
    variable target
    if {[llength $points] != 3} {
        error "search: [llength $points] window points, not 3"
    }
    foreach point $points {
        lassign $point voltage frequency
        if {[llength $point] != 2 || ![measure::number $voltage] ||
            ($frequency ne "" && ![measure::number $frequency])} {
            error "search: '$point' is not a control voltage and a frequency"
        }
    }
    lassign [lsort -real -index 0 $points] low middle high
    lassign $low v_low f_low
    lassign $middle v_middle f_middle
    lassign $high v_high f_high
    if {$f_middle eq "" || $f_high eq ""} {
        puts "search: the master does not run inside the window"
        return ""
    }

    set bottom [expr {$f_low eq "" ? 0.0 : $f_low}]
    if {$bottom > $target || $f_high < $target} {
        puts "search: 2 MHz lies outside the window ([search::mhz $f_low] to [search::mhz $f_high])"
        return ""
    }
    return [list [list $v_low $bottom] $middle $high]
}

# Returns {lock f_low f_high}: the 2 MHz control voltage (empty if the
# search fails, with the reason printed) and the frequencies at the
# window's ends, 0.8 V and vdd - 0.8 V (empty where the master does not
# run).
proc search::lock_voltage {vdd} {
    set points [search::window_points $vdd]
    set f_low [lindex $points 0 1]
    set f_high [lindex $points 2 1]
    set bracket [search::bracket $points]
    if {$bracket eq ""} {
        return [list "" $f_low $f_high]
    }
    return [list [search::refine $bracket vco_search] $f_low $f_high]
}

# Interpolation inside the bracket that holds 2 MHz, from points of
# {vctl frequency}. Returns the control voltage, or "" with the reason
# printed.
# Next control voltage to try: the secant through the two measured points
# nearest 2 MHz, where it falls inside the bracket, else regula falsi.
# A bracket end that is a dead master (0 Hz) would otherwise stay fixed
# and make regula falsi creep up from one side. Returns "" if 2 MHz is not
# bracketed.
proc search::next_guess {points} {
    variable target
    set below ""
    set above ""
    foreach point [lsort -real -index 0 $points] {
        lassign $point voltage frequency
        if {$frequency <= $target} {set below $point}
        if {$frequency >= $target && $above eq ""} {set above $point}
    }
    if {$below eq "" || $above eq ""} {
        return ""
    }
    lassign $below v0 f0
    lassign $above v1 f1
    set guess [expr {$f1 == $f0 ? $v0 : $v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)}]

    set measured {}
    foreach point $points {
        if {[lindex $point 1] > 0} {
            lappend measured [list {*}$point [expr {abs([lindex $point 1] - $target)}]]
        }
    }
    if {[llength $measured] >= 2} {
        lassign [lsort -real -index 2 [lsort -real -index 0 $measured]] first second
        lassign $first va fa
        lassign $second vb fb
        if {$fa != $fb} {
            set secant [expr {$va + ($target - $fa) * ($vb - $va) / ($fb - $fa)}]
            if {$secant > $v0 && $secant < $v1} {
                set guess $secant
            }
        }
    }
    return [format %.5f $guess]
}

proc search::refine {points name {steps 4}} {
    variable target
    variable tolerance
    for {set step 0} {$step < $steps} {incr step} {
        set guess [search::next_guess $points]
        if {$guess eq ""} {
            puts "search: 2 MHz is not bracketed, or the frequency is not monotonic in vctl"
            return ""
        }
        set frequency [lindex [search::vco_frequencies ${name}_$step [list $guess]] 0]
        if {$frequency eq ""} {
            puts "search: no oscillation at the interpolated point"
            return ""
        }
        lappend points [list $guess $frequency]
        puts "search: step $step, vctl $guess V gives [format %.4f [expr {$frequency / 1e6}]] MHz"
        if {abs($frequency / $target - 1.0) < $tolerance} {
            return $guess
        }
    }
    puts "search: no control voltage within [expr {$tolerance * 100}] % of 2 MHz after $steps steps"
    return ""
}
