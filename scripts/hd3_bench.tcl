# ==========================================================================
# hd3_bench.tcl  third harmonic of a 50 mV tone through the locked slave
# ==========================================================================
# The slave's path runs alone with vctl held where its own centre is
# 2 MHz, which is the lock within the master-slave mismatch. The pump's
# ripple on vbp_flt (0.2 mV p-p) is left out. The run starts from the
# operating point, and the spectrum is read over the last 20 us.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here slave.tcl]

set vdd [spice::environment SIGNOFF_VDD]
lassign [slave::centre_point hd3_centre $vdd 8 {1.2 1.5}] vctl
puts "hd3: vctl held at [format %.4f $vctl] V"

set body [string map [list @VCTL@ $vctl] {
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xbpf       inp inn outp outn vbp_flt vcm t0 t1 t2 t3 vdd 0  bpf
vvdd       vdd 0 {vdd}
vhold      vctl 0 dc @VCTL@
vinp       inpsrc 0 dc 1.2 sin(1.2  25m 2meg)
vinn       innsrc 0 dc 1.2 sin(1.2 -25m 2meg)
rinp       inpsrc inp 1k
rinn       innsrc inn 1k
cloadp     outp 0 0.5p
cloadn     outn 0 0.5p
vtrim3     t3src 0 {vdd}
rt3        t3src t3 1k
rt2        t2 0 1k
rt1        t1 0 1k
rt0        t0 0 1k
.option method=trap
.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* steps of 2 ns at most, 250 a period of the tone, so that the integration
* error stays far below the third harmonic
tran 5n 25u 0 2n
let vout = v(outp) - v(outn)
wrdata hd3.dat vout
.endc
}]
spice::run hd3 "hd3: tone through the slave at the held lock" $body {bpf}
set table [measure::read_table [file join [spice::environment SIGNOFF_DIR] hd3.dat]]
set times [measure::column $table time]
set output [measure::column $table vout]
set stop [lindex $times end]
set start [expr {$stop - 20e-6}]
set fundamental [measure::tone_amplitude $times $output 2e6 $start $stop 8000]
set third [measure::tone_amplitude $times $output 6e6 $start $stop 8000]
puts "hd3: fundamental [format %.3f [expr {$fundamental * 1e3}]] mV, third [format %.4f [expr {$third * 1e3}]] mV"
puts "hd3_dbc = [format %.2f [expr {20.0 * log10($third / $fundamental)}]]"
