# ==========================================================================
# vco_bench.tcl  drawn master core at its own 2 MHz point
# ==========================================================================
# The core comes from the sign-off netlist (extracted); bias, mirror,
# limiter and trim banks are the schematic cells. Every run holds vctl,
# ramps the supply from 0 and injects seeded noise on the master's nodes,
# since a run from .op sits on the symmetric solution and never starts.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here master.tcl]

set vdd [spice::environment SIGNOFF_VDD]
set target 2.0e6
set tolerance 0.002
set fixed_vctl 1.5
# 16 cycles from 12 us read the same frequency and amplitude within 0.1 %
# as 24 cycles from 20 us (vctl 1.2 V at ff_cold)
set stop 20e-6
set start 12e-6

# --------------------------------------------------------------------------
# One ngspice run: the master at each held control voltage
# --------------------------------------------------------------------------
# core is "extracted" (vcocore from the netlist) or "schematic" (a renamed
# copy of cells/vcocore.spice, so that both can never meet in one deck).
# Returns one {frequency amplitude} a voltage; frequency is empty where
# the master is dead or the limiter does not follow.
proc master_runs {name core voltages} {
    global vdd stop start here
    set root [file dirname $here]
    set includes {bias mirror limiter captrim}
    set body ""
    if {$core eq "extracted"} {
        lappend includes vco
        set vco vco
    } else {
        lappend includes ota negres
        foreach cell {vcocore vco} {
            set channel [open [file join $root cells $cell.spice]]
            set text [read $channel]
            close $channel
            append body [regsub -all -line {(^\.subckt |^\.ends |\s)(vcocore|vco)(\s|$)} $text {\1\2_schematic\3}] \n
        }
        set vco vco_schematic
    }
    append body [string map [list @VCO@ $vco] {
* ---- master with its bias, mirror and limiter load, vctl held
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xvco       vcop vcon vbp_vco vcm vdd 0  @VCO@
xlimiter   vcop vcon fb ibn vdd 0  limiter
cfb        fb 0 30f
cflt       vbp_flt 0 1p
vvdd       vdd 0 pwl(0 0 2u {vdd})
vhold      vctl 0 dc 1.5

* ---- seeded stand-in for the master's device noise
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
}]
    set index 0
    foreach voltage $voltages {
        append body "alter vhold dc = $voltage\n"
        append body "tran 10n $stop $start 10n\n"
        append body "let vd = v(vcop) - v(vcon)\n"
        append body "wrdata ${name}_$index.dat vd v(fb)\n"
        append body "destroy all\n"
        incr index
    }
    append body ".endc"
    spice::run $name "vco: master with vctl held" $body $includes

    set result {}
    for {set i 0} {$i < [llength $voltages]} {incr i} {
        set table [measure::read_table [file join [spice::environment SIGNOFF_DIR] ${name}_$i.dat]]
        set times [measure::column $table time]
        set reading [master::frequency $times [measure::column $table v(fb)] \
                         [measure::column $table vd] [expr {$vdd / 2.0}] $start $stop]
        lassign $reading frequency amplitude
        set shown [expr {$frequency eq "" ? "no frequency" : "[format %.4f [expr {$frequency / 1e6}]] MHz"}]
        puts "vco: $core core, vctl [format %.4f [lindex $voltages $i]] V: $shown,\
              [format %.1f [expr {$amplitude * 1e3}]] mV"
        lappend result $reading
    }
    return $result
}

# --------------------------------------------------------------------------
# Secant step towards 2 MHz over the points read so far
# --------------------------------------------------------------------------
# points: {vctl frequency amplitude} of live masters only. Interpolates
# in the bracket that holds 2 MHz; with every point on one side of it, it
# extrapolates from the two nearest, inside the window.
proc next_guess {points} {
    global target low high
    set points [lsort -real -index 0 $points]
    set below ""
    set above ""
    foreach point $points {
        if {[lindex $point 1] <= $target} {set below $point}
        if {[lindex $point 1] >= $target && $above eq ""} {set above $point}
    }
    if {$below eq "" || $above eq ""} {
        if {[llength $points] < 2} {return ""}
        if {$below eq ""} {
            lassign [lrange $points 0 1] below above
        } else {
            lassign [lrange $points end-1 end] below above
        }
    }
    lassign $below v0 f0
    lassign $above v1 f1
    if {$f1 <= $f0} {return ""}
    return [expr {min($high, max($low, $v0 + ($target - $f0) * ($v1 - $v0) / ($f1 - $f0)))}]
}

# --------------------------------------------------------------------------
# Two points, one of them the fixed point, extracted core
# --------------------------------------------------------------------------
set low 0.8
set high [expr {$vdd - 0.8}]
set voltages [lsort -real -unique [list 1.2 $fixed_vctl]]
set readings [master_runs vco_window extracted $voltages]
set points {}
foreach voltage $voltages reading $readings {
    lassign $reading frequency amplitude
    if {$frequency ne ""} {lappend points [list $voltage $frequency $amplitude]}
    if {$voltage == $fixed_vctl} {set f_extracted $frequency}
}

# --------------------------------------------------------------------------
# Frequency shift of the extracted core against the schematic core
# --------------------------------------------------------------------------
set f_schematic [lindex [master_runs vco_schematic schematic [list $fixed_vctl]] 0 0]
if {$f_extracted eq "" || $f_schematic eq ""} {
    puts "vco: no frequency at vctl $fixed_vctl V (extracted '$f_extracted', schematic '$f_schematic')"
    exit 1
}
puts "f_sch_mhz = [format %.4f [expr {$f_schematic / 1e6}]]"
puts "f_ext_mhz = [format %.4f [expr {$f_extracted / 1e6}]]"
puts "shift_pct = [format %.3f [expr {($f_extracted / $f_schematic - 1) * 100}]]"

# --------------------------------------------------------------------------
# Search for 2 MHz
# --------------------------------------------------------------------------
set found ""
foreach point $points {
    if {abs([lindex $point 1] / $target - 1.0) < $tolerance} {set found $point}
}
for {set step 0} {$step < 5 && $found eq ""} {incr step} {
    set guess [next_guess $points]
    if {$guess eq ""} {
        puts "vco: 2 MHz lies outside the window, or the frequency does not rise with vctl"
        exit 1
    }
    lassign [lindex [master_runs vco_search_$step extracted [list $guess]] 0] frequency amplitude
    if {$frequency eq ""} {
        puts "vco: the master is dead at vctl [format %.4f $guess] V"
        exit 1
    }
    lappend points [list $guess $frequency $amplitude]
    if {abs($frequency / $target - 1.0) < $tolerance} {
        set found [list $guess $frequency $amplitude]
    }
}
if {$found eq ""} {
    puts "vco: no control voltage within [expr {$tolerance * 100}] % of 2 MHz after 5 steps"
    exit 1
}

# ---- figures at the 2 MHz point
lassign $found voltage frequency amplitude
puts "vctl_v = [format %.4f $voltage]"
puts "f_mhz = [format %.4f [expr {$frequency / 1e6}]]"
puts "vco_amp_mv = [format %.2f [expr {$amplitude * 1e3}]]"
