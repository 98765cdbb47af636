# ==========================================================================
# pll_bench.tcl  tuning loop margin from simulated VCO, pump and filter
# ==========================================================================
# Finds this corner's 2 MHz control voltage by search on the whole circuit
# with vctl held, takes Kvco there from +-50 mV, the pump current from the
# pump, and Z(f) of the loop filter by AC, then the phase margin with the
# pump's sampling lag. Every VCO run starts from a supply ramp with seeded
# noise on the master's nodes, since a run from .op never oscillates.
# Sourced by a test, it only defines procs.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here search.tcl]
source [file join $here pll_loop.tcl]

namespace eval pll {}

# --------------------------------------------------------------------------
# Coverage
# --------------------------------------------------------------------------

# Prints f_low_mhz and f_high_mhz where the master runs, and returns the
# bracket that holds 2 MHz, or "" where the window misses it. The figures
# go out first, so a design that misses 2 MHz is still judged on them.
proc pll::coverage {vdd} {
    set points [search::window_points $vdd]
    foreach {name point} [list f_low_mhz [lindex $points 0] f_high_mhz [lindex $points end]] {
        set frequency [lindex $point 1]
        if {$frequency ne ""} {
            puts "$name = [format %.4f [expr {$frequency / 1e6}]]"
        }
    }
    return [search::bracket $points]
}

# --------------------------------------------------------------------------
# Main
# --------------------------------------------------------------------------

# A failed simulation raises an error, so the bench exits non-zero. A
# window without 2 MHz, or a search that finds no 2 MHz point, is a result
# of the design: the bench ends normally and the loop's rows go unmeasured.
proc pll::main {} {
    set vdd [spice::environment SIGNOFF_VDD]

    # ---- coverage and the 2 MHz point
    set bracket [pll::coverage $vdd]
    if {$bracket eq ""} {
        puts "pll: no 2 MHz point inside the window, so no loop figures"
        return
    }
    set lock [search::refine $bracket vco_search]
    if {$lock eq ""} {
        puts "pll: no 2 MHz point found, so no loop figures"
        return
    }
    puts "vctl_lock = [format %.4f $lock]"

    # ---- VCO gain, pump and filter at the lock point
    set loop [pll::margin_at $vdd $lock]
    puts "kvco = [format %.4f [expr {[dict get $loop kvco] / 1e6}]]"
    puts "icp = [format %.4f [expr {[dict get $loop icp] * 1e6}]]"
    puts "pll: up [format %.3f [expr {[dict get $loop i_up] * 1e6}]] uA, down [format %.3f [expr {[dict get $loop i_dn] * 1e6}]] uA"
    puts "pm_deg = [format %.3f [dict get $loop margin]]"
    puts "fc_khz = [format %.3f [expr {[dict get $loop crossover] / 1e3}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pll::main
}
