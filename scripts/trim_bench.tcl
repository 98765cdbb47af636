# ==========================================================================
# trim_bench.tcl  one mismatch sample: search, lock and code pick
# ==========================================================================
# The whole circuit's operating point does not converge, so each part of
# the sample runs on the shortest deck that holds it. The top level puts
# bias, mirror and bpf first and the master after them, and a deck whose
# instances lead the whole netlist in the same order draws the same
# mismatch for them. The 2 MHz search runs on bias, mirror, bpf, vco and
# the limiter; a short whole-circuit transient, held at that point and
# then released, gives the locked vctl; the slave's AC at each code runs
# on bias, mirror and bpf at the held lock. The short deck's operating
# point must equal the whole circuit's, or the sample fails.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here trim_pick.tcl]
source [file join $here trim_release.tcl]
source [file join $here search.tcl]

set vdd       [spice::environment SIGNOFF_VDD]
set directory [spice::environment SIGNOFF_DIR]
set started   [clock seconds]

# ---- lock transient and checks
# The edge rule holds for 10 us here, not the lock bench's 30 us (DR-4).
# The sample is released from a held 2 MHz point, so the hold only shows
# that the release kept the lock; t_lock and the rows of DR-4 are judged
# by the lock bench from power-up.
set measured    {4.5e-6 7.1e-6}
set align       7.4e-6
set release     8.5e-6
set stop        28.5e-6
set hold        10e-6
set settled     0.5e-3
set step_limit  0.1
set vbp_limit   1.5e-3
set ibn_limit   0.02
set mid_code    8

# ==========================================================================
# 2 MHz point of this sample's master
# ==========================================================================
lassign [trim::master_point trim trim] lock slope

# ==========================================================================
# Whole circuit, held at the search's point and released
# ==========================================================================
set body [string map [list @LOCK@ $lock @PINS@ [spice::test_pins]] {
xdut       vdd 0 ref inp inn outp outn vcm t0 t1 t2 t3
+          vddd rst_n scan_clk scan_en scan_in scan_out  ometune
vvdd       vdd 0 pwl(0 0 2u {vdd})
vref       refsrc 0 pulse(0 {vdd} 2u 5n 5n 245n 500n)
rref       refsrc ref 1k
* C1 is held too: the preset drives node z at power-up, and a z left
* there would pull vctl away from the held point at the release.
rhold      hold xdut.vctl 1m
rholdz     hold xdut.xloop.xlf.z 1m
vhold      hold 0 dc @LOCK@
@PINS@}]
append body [slave::terminals $vdd $mid_code]
set map [list @FROM@ [lindex $measured 0] @TO@ [lindex $measured 1] \
              @ALIGN@ $align @RELEASE@ $release @STOP@ $stop @VDD@ $vdd \
              @LEVEL@ [expr {$vdd / 2.0}] @LOCK@ $lock @SLOPE@ $slope \
              @LIMIT@ $step_limit @FIRST@ [expr {$release + $hold + 1.5e-6}] \
              @HOLD@ $hold @SETTLED@ $settled]
append body [string map $map [string map [list @HANDOVER@ [trim::release_steps]] {
* seeded stand-in for the master's device noise, sized as in the lock bench
inoise_ap  0 xdut.xvco.ap dc 0 trrandom(2 10n 0 20n 0)
inoise_an  0 xdut.xvco.an dc 0 trrandom(2 10n 0 20n 0)
inoise_op  0 xdut.vcop    dc 0 trrandom(2 10n 0 20n 0)
inoise_on  0 xdut.vcon    dc 0 trrandom(2 10n 0 20n 0)
.option method=trap
.save v(refsrc) v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) v(xdut.xloop.xlf.z)
+     v(xdut.xloop.xlf.xpreset.hold) v(xdut.ibn) v(xdut.ibp) v(vcm) v(xdut.vbp_flt)
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
* the counter's bridges would otherwise cut trtol to 1 for every analog step
set xtrtol = 7
stop when time = @TO@
stop when time = @ALIGN@
stop when time = @RELEASE@
let check = @FIRST@
while check < @STOP@
  stop when time = $&check
  let check = check + 1u
end
* steps of 2 ns at most, as in the lock bench, across the limiter edges
tran 5n @STOP@ 0 2n

@HANDOVER@

* ---- early end once C1 has settled
* From a hold time after the release on, the run ends once node z has
* moved by less than the settled limit over the last hold time. The lock
* is still judged by the edge rule afterwards.
let check = @FIRST@
while check < @STOP@
  let since = check - @HOLD@
  meas tran z_high max v(xdut.xloop.xlf.z) from = $&since to = $&check
  meas tran z_low  min v(xdut.xloop.xlf.z) from = $&since to = $&check
  let swing = z_high - z_low
  if swing < @SETTLED@
    break
  end
  let check = check + 1u
  resume
end
wrdata trim_lock.dat v(xdut.xloop.refb) v(xdut.xloop.fb) v(xdut.vctl) v(xdut.xloop.xlf.z) v(xdut.xloop.xlf.xpreset.hold) v(xdut.ibn) v(xdut.ibp) v(vcm) v(xdut.vbp_flt)
.endc
}]]
spice::run trim_lock "trim: whole circuit released near lock" $body

set table [measure::read_table [file join $directory trim_lock.dat]]
set times [measure::column $table time]
set vctl [measure::column $table v(xdut.vctl)]
set level [expr {$vdd / 2.0}]
set ref_edges [measure::crossings $times [measure::column $table v(xdut.xloop.refb)] $level rise]
set feedback_edges [measure::crossings $times [measure::column $table v(xdut.xloop.fb)] $level rise]
set released {}
foreach edge $ref_edges {
    if {$edge > $release} {
        lappend released $edge
    }
}

# ---- held point, alignment and the preset
set channel [open [file join $directory trim_lock.log] r]
set log [read $channel]
close $channel
if {![regexp -line {^heldrow\s+(\S+)\s+(\S+)\s*$} $log -> master_hz held]
    || ![regexp -line {^alignrow\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $log -> t_master buffer_delay t_reference]} {
    puts "trim: the lock run printed no held point or alignment"
    exit 1
}
puts "trim: held master [format %.4f [expr {$master_hz / 1e6}]] MHz at vctl $lock V, moved to $held V"
puts "trim: reference buffer delay [format %.1f [expr {$buffer_delay * 1e9}]] ns,\
      first aligned edge at [format %.4f [expr {$t_reference * 1e6}]] us"
set preset [measure::mean $times [measure::column $table v(xdut.xloop.xlf.xpreset.hold)] \
                [expr {$release - 0.1e-6}] $release]
if {$preset > $level} {
    puts "trim: the preset still drives C1 at the release ([format %.2f $preset] V on its switch)"
    exit 1
}

# ---- skew, master, vctl and z after the release
set z [measure::column $table v(xdut.xloop.xlf.z)]
puts "trim: lock run ended at [format %.1f [expr {[lindex $times end] * 1e6}]] us"
foreach row [trim::skew_profile $released $feedback_edges $release [lindex $times end] 2e-6] {
    lassign $row from to skew periods
    set frequency [expr {$periods eq "" ? "no edges" : "[format %.4f [expr {1e-6 / $periods}]] MHz"}]
    puts [format "trim: %5.1f to %5.1f us, worst skew %6.1f ns, master %s, vctl %.4f V, z %.4f V" \
              [expr {$from * 1e6}] [expr {$to * 1e6}] [expr {$skew * 1e9}] $frequency \
              [measure::mean $times $vctl $from $to] [measure::mean $times $z $from $to]]
}

if {[catch {measure::lock_time $released $feedback_edges $times $vctl \
                10e-9 0.8 [expr {$vdd - 0.8}] $hold} locked]} {
    puts "trim: $locked"
    exit 1
}
set end [lindex $times end]
set from [expr {$end - $hold}]
set vctl_locked [measure::mean $times $vctl $from $end]
set ibn_tran [measure::mean $times [measure::column $table v(xdut.ibn)] $from $end]
set vbp_tran [measure::mean $times [measure::column $table v(xdut.vbp_flt)] $from $end]
set ibp_tran [measure::mean $times [measure::column $table v(xdut.ibp)] $from $end]
set vcm_tran [measure::mean $times [measure::column $table v(vcm)] $from $end]
puts "trim: released at [expr {$release * 1e6}] us, locked at [format %.2f [expr {$locked * 1e6}]] us"
puts "vctl_locked = [format %.5f $vctl_locked]"

# ==========================================================================
# Slave's path at the held lock: operating point, load margins, codes
# ==========================================================================
set loads {}
foreach cell {xin xr1a xr1b xq1 xc12 xc21 xr2a xr2b xq2} {
    foreach device {xlp1 xlp2 xln1 xln2} {
        lappend loads $cell.$device
    }
}
# A sample's operating point can miss in gmin and source stepping, so the
# bias lines start from the whole circuit's means.
set nodeset [format ".nodeset v(ibn)=%.5f v(ibp)=%.5f v(vcm)=%.5f v(vbp_flt)=%.5f\n" \
                 $ibn_tran $ibp_tran $vcm_tran $vbp_tran]
set controls {.save v(outp) v(outn) v(inpsrc) v(innsrc) v(ibn) v(vbp_flt)
.control
option numdgt=9
op
let ibn_op = v(ibn)
let vbp_op = v(vbp_flt)
echo "op_ibn_v = $&ibn_op"
echo "op_vbp_flt_v = $&vbp_op"
}
foreach load $loads {
    set device "@n.xbpf.$load.nsg13_hv_nmos"
    append controls "let margin = $device\[vds\] - $device\[vdss\]\n"
    append controls "echo \"loadrow $load \$&margin\"\n"
}
for {set code 0} {$code < 16} {incr code} {
    foreach bit {0 1 2 3} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        append controls "alter vtrim$bit dc = $level\n"
    }
    append controls [string map [list @CODE@ $code] {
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
append controls ".endc"

# From the nodesets a few held points missed in Newton, gmin and source
# stepping alike, where a point 50 uV away converged (doc/failures.md item
# 57). Such a sample is held 50 uV lower, inside the lock's own ripple on
# vctl, and its operating point is still checked against the whole
# circuit's below.
set slave_deck trim_slave
set held $vctl_locked
set title "trim: slave's path at the held lock"
if {[catch {spice::run $slave_deck $title [slave::body [format %.6f $held] $vdd $mid_code]$nodeset$controls {bpf}} figures]} {
    if {![regexp {timestep too small|operating point} $figures]} {
        error $figures
    }
    puts "trim: no operating point at vctl [format %.6f $held] V ($figures)"
    set held [expr {$vctl_locked - 50e-6}]
    puts "trim: the slave's deck again at vctl [format %.6f $held] V"
    set slave_deck trim_slave_offset
    set figures [spice::run $slave_deck $title [slave::body [format %.6f $held] $vdd $mid_code]$nodeset$controls {bpf}]
}

# ---- same operating point as the whole circuit
set ibn_op [spice::figure $figures op_ibn_v]
set vbp_op [spice::figure $figures op_vbp_flt_v]
puts "trim: held vdd - vbp_flt [format %.5f [expr {$vdd - $vbp_op}]] V against [format %.5f [expr {$vdd - $vbp_tran}]] V,\
      ibn [format %.5f $ibn_op] V against [format %.5f $ibn_tran] V"
set differs [trim::operating_point_differs $vbp_op $vbp_tran $ibn_op $ibn_tran $vbp_limit $ibn_limit]
if {$differs ne ""} {
    puts "trim: the short deck's operating point differs from the whole circuit's: $differs"
    exit 1
}

# ---- code table and load margins
set channel [open [file join $directory $slave_deck.log] r]
set log [read $channel]
close $channel
set rows {}
set centres [dict create]
set margins [dict create]
foreach line [split $log \n] {
    if {[regexp {^trimrow\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> code low high mid centre]} {
        lappend rows [list $code $low $high]
        dict set centres $code $centre
        if {$code == $mid_code} {
            set reference $mid
        }
    } elseif {[regexp {^loadrow\s+(\S+)\s+(\S+)\s*$} $line -> load margin]} {
        dict set margins $load $margin
    }
}
if {[llength $rows] != 16 || ![info exists reference]} {
    puts "trim: [llength $rows] of 16 code readings found"
    exit 1
}
if {[dict size $margins] != [llength $loads]} {
    puts "trim: [dict size $margins] of [llength $loads] load margins found"
    exit 1
}
set least ""
set unsaturated 0
dict for {load margin} $margins {
    if {$least eq "" || $margin < [dict get $margins $least]} {
        set least $load
    }
    if {$margin <= 0} {
        incr unsaturated
    }
}
set least_margin [dict get $margins $least]
puts "trim: least load margin vds - vdsat [format %.1f [expr {$least_margin * 1e3}]] mV at xbpf.$least,\
      $unsaturated of [llength $loads] loads out of saturation"

# ---- pick
foreach row $rows {
    lassign $row code low high
    puts "trim: code $code, edges $low / $high dB, centre [format %.4f [expr {[dict get $centres $code] / 1e6}]] MHz"
}
set code [trim::pick $rows $reference]
puts "code = $code"
puts "code_ac = [trim::nearest_code $centres]"
puts "fc_mid_mhz = [format %.5f [expr {[dict get $centres $mid_code] / 1e6}]]"
puts "fc_mhz = [format %.5f [expr {[dict get $centres $code] / 1e6}]]"
puts "load_margin_mv = [format %.2f [expr {$least_margin * 1e3}]]"
puts "trim: sample done in [expr {[clock seconds] - $started}] s"
