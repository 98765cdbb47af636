# ==========================================================================
# trim_bench.tcl  one mismatch sample: search, lock, and trim code pick
# ==========================================================================
# Everything of one sample happens in one ngspice run, since a device's
# mismatch draw follows the order in which the netlist is read. The run
# searches the master's 2 MHz control voltage with vctl held, starts the
# loop there and releases it, then holds vctl at the locked mean and
# reads the slave by AC at every code. The edge-balance picker chooses
# the code; code_ac is the code whose AC centre is nearest 2.000 MHz.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here trim_pick.tcl]

set vdd [spice::environment SIGNOFF_VDD]
set high [format %.4f [expr {$vdd - 0.8}]]
set directory [spice::environment SIGNOFF_DIR]

# ---- circuit
set body {
xdut       vdd 0 ref inp inn outp outn vcm t0 t1 t2 t3  ometune
vvdd       vdd 0 pwl(0 0 2u {vdd})
vref       refsrc 0 pulse(0 {vdd} 2u 5n 5n 245n 500n)
rref       refsrc ref 1k
vinp       inpsrc 0 dc 1.2 ac  0.5
vinn       innsrc 0 dc 1.2 ac -0.5
rinp       inpsrc inp 1k
rinn       innsrc inn 1k
cloadp     outp 0 0.5p
cloadn     outn 0 0.5p
vtrim0     t0src 0 0
vtrim1     t1src 0 0
vtrim2     t2src 0 0
vtrim3     t3src 0 {vdd}
rt0        t0src t0 1k
rt1        t1src t1 1k
rt2        t2src t2 1k
rt3        t3src t3 1k
* seeded stand-in for the master's device noise, sized as in the lock bench
inoise_ap  0 xdut.xvco.ap dc 0 trrandom(2 10n 0 20n 0)
inoise_an  0 xdut.xvco.an dc 0 trrandom(2 10n 0 20n 0)
inoise_op  0 xdut.vcop    dc 0 trrandom(2 10n 0 20n 0)
inoise_on  0 xdut.vcon    dc 0 trrandom(2 10n 0 20n 0)
rhold      hold xdut.vctl 1m
vhold      hold 0 dc 1.5
.option method=trap
.save v(xdut.vcop) v(xdut.vcon) v(xdut.vctl) v(xdut.xloop.refb) v(xdut.xloop.fb) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
}

# ---- VCO frequency at the held voltage in $vg, into $fg
set measure_frequency {
alter vhold dc = $vg
tran 5n 16u 0 10n
let vd = v(xdut.vcop) - v(xdut.vcon)
meas tran ta when vd = 0 rise = 1 td = 8u
meas tran tb when vd = 0 rise = 9 td = 8u
let f = 8 / (tb - ta)
set fg = "$&f"
echo "search: vctl $vg V gives $fg Hz"
destroy all
}

# ---- bracket, then regula falsi inside it
# The master barely runs at 0.8 V within a short run, so the bracket's low
# end is 1.0 V; every sample's 2 MHz point lies well above it.
append body "set vg = 1.0\n$measure_frequency\nset v0 = \"\$vg\"\nset f0 = \"\$fg\"\n"
append body "set vg = $high\n$measure_frequency\nset v1 = \"\$vg\"\nset f1 = \"\$fg\"\n"
for {set step 0} {$step < 4} {incr step} {
    append body {
let g = $v0 + (2e6 - $f0) * ($v1 - $v0) / ($f1 - $f0)
set vg = "$&g"
}
    append body $measure_frequency
    append body {
if $fg < 2e6
  set v0 = "$vg"
  set f0 = "$fg"
else
  set v1 = "$vg"
  set f1 = "$fg"
end
}
}

# ---- loop started at the search's voltage, released at 8 us
append body {
echo "search_vctl = $vg"
alter vhold dc = $vg
stop when time = 8u
tran 5n 50u 0 10n
alter rhold = 1e12
resume
* the stop condition would otherwise stay set for the AC runs below
delete all
wrdata trim_lock.dat v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl)
meas tran vctl_mean avg v(xdut.vctl) from = 40u to = 50u
set vlock = "$&vctl_mean"
echo "vctl_locked = $vlock"
destroy all
alter vhold dc = $vlock
alter rhold = 1m
}

# ---- slave at the held lock, every code
for {set code 0} {$code < 16} {incr code} {
    foreach bit {0 1 2 3} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        append body "alter vtrim$bit dc = $level\n"
    }
    append body [string map [list @CODE@ $code] {
op
ac dec 400 0.8meg 4meg
let gain = db((v(outp) - v(outn)) / (v(inpsrc) - v(innsrc)))
meas ac g_low find gain at = 1.488meg
meas ac g_high find gain at = 2.688meg
meas ac g_mid find gain at = 2meg
meas ac peak_db max gain
let edge_db = peak_db - 3
meas ac f_low when gain = edge_db cross = 1
meas ac f_high when gain = edge_db cross = last
let fc = sqrt(f_low * f_high)
echo "trimrow @CODE@ $&g_low $&g_high $&g_mid $&fc"
destroy all
}]
}
append body ".endc"

set figures [spice::run trim "trim: search, lock and code pick" $body]

# ---- lock of this sample, from its release at 8 us
set vdd_value $vdd
set table [measure::read_table [file join $directory trim_lock.dat]]
set times [measure::column $table time]
set level [expr {$vdd_value / 2.0}]
set ref_edges [measure::crossings $times [measure::column $table v(xdut.xloop.refb)] $level rise]
set feedback_edges [measure::crossings $times [measure::column $table v(xdut.xloop.fb)] $level rise]
if {[catch {measure::lock_time $ref_edges $feedback_edges $times [measure::column $table v(xdut.vctl)] \
                10e-9 0.8 [expr {$vdd_value - 0.8}] 30e-6} locked]} {
    puts "trim: $locked"
    exit 1
}
puts "trim: locked at [format %.2f [expr {$locked * 1e6}]] us, released at 8 us"

# ---- the code table and the pick
set rows {}
set centres [dict create]
set channel [open [file join $directory trim.log] r]
while {[gets $channel line] >= 0} {
    if {[regexp {^trimrow\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> code low high mid centre]} {
        lappend rows [list $code $low $high]
        dict set centres $code $centre
        if {$code == 8} {
            set reference $mid
        }
        puts "trim: code $code, edges $low / $high dB, centre [format %.4f [expr {$centre / 1e6}]] MHz"
    }
}
close $channel
if {[llength $rows] != 16 || ![info exists reference]} {
    puts "trim: [llength $rows] of 16 code readings found"
    exit 1
}
set code [trim::pick $rows $reference]
set best ""
dict for {candidate centre} $centres {
    if {$best eq "" || abs($centre - 2e6) < abs([dict get $centres $best] - 2e6)} {
        set best $candidate
    }
}
puts "code = $code"
puts "code_ac = $best"
puts "fc_mhz = [format %.5f [expr {[dict get $centres $code] / 1e6}]]"
