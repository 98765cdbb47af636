# ==========================================================================
# hd3_bench.tcl  third harmonic of a 50 mV tone through the locked slave
# ==========================================================================
# The loop starts near lock: vctl is held at the searched 2 MHz voltage
# while the master starts, then released, and the spectrum is read over
# the last 20 us.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here search.tcl]

set vdd [spice::environment SIGNOFF_VDD]
lassign [search::lock_voltage $vdd] lock
if {$lock eq ""} {
    exit 1
}

set body [string map [list @VCTL@ $lock @PINS@ [spice::test_pins]] {
xdut       vdd 0 ref inp inn outp outn vcm t0 t1 t2 t3
+          vddd rst_n scan_clk scan_en scan_in scan_out  ometune
vvdd       vdd 0 pwl(0 0 2u {vdd})
vref       refsrc 0 pulse(0 {vdd} 2u 5n 5n 245n 500n)
rref       refsrc ref 1k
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
inoise_ap  0 xdut.xvco.ap dc 0 trrandom(2 10n 0 20n 0)
inoise_an  0 xdut.xvco.an dc 0 trrandom(2 10n 0 20n 0)
inoise_op  0 xdut.vcop    dc 0 trrandom(2 10n 0 20n 0)
inoise_on  0 xdut.vcon    dc 0 trrandom(2 10n 0 20n 0)
rhold      hold xdut.vctl 1m
vhold      hold 0 dc @VCTL@
@PINS@.option method=trap
.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* the counter's bridges would otherwise cut trtol to 1 for every analog step
set xtrtol = 7
stop when time = 10u
* steps of 2 ns at most, as in the lock bench, across the limiter edges
tran 5n 40u 0 2n
alter rhold = 1e12
resume
let vout = v(outp) - v(outn)
wrdata hd3.dat vout
.endc
}]
spice::run hd3 "hd3: tone through the locked slave" $body
set table [measure::read_table [file join [spice::environment SIGNOFF_DIR] hd3.dat]]
set times [measure::column $table time]
set output [measure::column $table vout]
set stop [lindex $times end]
set start [expr {$stop - 20e-6}]
set fundamental [measure::tone_amplitude $times $output 2e6 $start $stop 8000]
set third [measure::tone_amplitude $times $output 6e6 $start $stop 8000]
puts "hd3: fundamental [format %.3f [expr {$fundamental * 1e3}]] mV, third [format %.4f [expr {$third * 1e3}]] mV"
puts "hd3_dbc = [format %.2f [expr {20.0 * log10($third / $fundamental)}]]"
