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
source [file join $here loop_margin.tcl]
source [file join $here search.tcl]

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
