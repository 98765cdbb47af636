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
source [file join $here loop_margin.tcl]
source [file join $here search.tcl]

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

    # ---- VCO gain at the lock point
    lassign [search::vco_frequencies vco_gain [list [expr {$lock - 0.05}] [expr {$lock + 0.05}]]] f_minus f_plus
    set kvco [expr {($f_plus - $f_minus) / 0.1}]
    puts "kvco = [format %.4f [expr {$kvco / 1e6}]]"
    if {$kvco <= 0} {
        puts "pll: the VCO gain is not positive"
        exit 1
    }

    # ---- pump current and filter impedance
    set body [string map [list @VCTL@ $lock @VDD@ $vdd] {
xbias      ibp ibn vcm vdd 0  bias
xcp        up upb dn dnb out  ibp ibn vdd 0  cp
vvdd       vdd 0 {vdd}
vup        up  0 {vdd}
vupb       upb 0 0
vdn        dn  0 0
vdnb       dnb 0 {vdd}
vout       out 0 @VCTL@
xlf        vctl ibp vdd 0  lf
iprobe     0 vctl dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
op
let i_up = i(vout)
echo "i_up = $&i_up"
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = @VDD@
alter vdnb dc = 0
op
let i_dn = -i(vout)
echo "i_dn = $&i_dn"
ac dec 50 1k 20meg
let z_re = real(v(vctl))
let z_im = imag(v(vctl))
wrdata filter_z.dat z_re z_im
.endc
    }]
    set figures [spice::run pump_filter "pll: pump current and loop filter" $body {}]
    set i_up [spice::figure $figures i_up]
    set i_dn [spice::figure $figures i_dn]
    set icp [expr {($i_up + $i_dn) / 2.0}]
    puts "icp = [format %.4f [expr {$icp * 1e6}]]"
    puts "pll: up [format %.3f [expr {$i_up * 1e6}]] uA, down [format %.3f [expr {$i_dn * 1e6}]] uA"
    if {$icp <= 0} {
        puts "pll: the pump gives no current"
        exit 1
    }

    set table [measure::read_table [file join [spice::environment SIGNOFF_DIR] filter_z.dat]]
    lassign [loop::margin [measure::column $table frequency] [measure::column $table z_re] \
                 [measure::column $table z_im] $icp $kvco 2.0e6] margin crossover
    puts "pm_deg = [format %.3f $margin]"
    puts "fc_khz = [format %.3f [expr {$crossover / 1e3}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    pll::main
}
