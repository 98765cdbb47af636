# ==========================================================================
# pll_bench.tcl  tuning loop margin from simulated VCO, pump and filter
# ==========================================================================
# Finds this corner's 2 MHz control voltage by search on the whole circuit
# with vctl held, takes Kvco there from +-50 mV, the pump current from the
# pump, and Z(f) of the loop filter by AC, then the phase margin with the
# pump's sampling lag. Every VCO run starts from a supply ramp with seeded
# noise on the master's nodes, since a run from .op never oscillates.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here search.tcl]
source [file join $here pll_loop.tcl]

set vdd [spice::environment SIGNOFF_VDD]

# ---- coverage and the 2 MHz point
lassign [search::lock_voltage $vdd] lock f_low f_high
foreach {name value} [list f_low_mhz $f_low f_high_mhz $f_high] {
    if {$value ne ""} {
        puts "$name = [format %.4f [expr {$value / 1e6}]]"
    }
}
if {$lock eq ""} {
    exit 1
}
puts "vctl_lock = [format %.4f $lock]"

# ---- VCO gain, pump and filter at the lock point
if {[catch {pll::margin_at $vdd $lock} loop]} {
    puts $loop
    exit 1
}
puts "kvco = [format %.4f [expr {[dict get $loop kvco] / 1e6}]]"
puts "icp = [format %.4f [expr {[dict get $loop icp] * 1e6}]]"
puts "pll: up [format %.3f [expr {[dict get $loop i_up] * 1e6}]] uA, down [format %.3f [expr {[dict get $loop i_dn] * 1e6}]] uA"
puts "pm_deg = [format %.3f [dict get $loop margin]]"
puts "fc_khz = [format %.3f [expr {[dict get $loop crossover] / 1e3}]]"
