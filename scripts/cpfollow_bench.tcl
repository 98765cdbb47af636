# ==========================================================================
# cpfollow_bench.tcl  loop margin of the pump's dummy-node follower
# ==========================================================================
# The follower's feedback is XMb2's gate tied to its drain, the dummy node,
# inside the cp cell. The bench copies the cp cell that sign-off hands over,
# gives XMb2's gate a port of its own, and closes the loop again through
# 1 GH for DC only, with the AC test signal through 1 F at the gate. The
# pump is idle, so both pump currents flow through the dummy node, as they
# do between reference edges. The output of the pump is held at the
# window's ends and middle.

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]

set vdd [spice::environment SIGNOFF_VDD]

# ---- the cp cell with its follower's feedback brought out
proc open_follower {netlist} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    if {![regexp -line -indices {^\.subckt cp .*$} $text header]} {
        error "cpfollow: no cp cell in $netlist"
    }
    set start [lindex $header 0]
    set end [string first "\n.ends cp" $text $start]
    if {$end < 0} {
        error "cpfollow: the cp cell in $netlist has no end"
    }
    set cell [string range $text $start [expr {$end + [string length "\n.ends cp"] - 1}]]
    set lines {}
    set found 0
    foreach line [split $cell \n] {
        if {[regexp {^\.subckt cp (.*)$} $line -> ports]} {
            set line ".subckt cp_open $ports fbk"
        } elseif {[regexp {^\.ends cp} $line]} {
            set line ".ends cp_open"
        } elseif {[regexp {^(XMb2\s+)(\S+)\s+(\S+)(\s+.*)$} $line -> name drain gate rest]} {
            if {$drain ne "dum" || $gate ne "dum"} {
                error "cpfollow: XMb2 is no longer the follower's diode ($line)"
            }
            set line "$name$drain fbk$rest"
            incr found
        }
        lappend lines $line
    }
    if {$found != 1} {
        error "cpfollow: found $found follower feedback devices, not one"
    }
    return [join $lines \n]
}

set cell [open_follower [spice::environment SIGNOFF_NETLIST]]
set worst ""
set low 0.8
set high [expr {$vdd - 0.8}]
foreach vctl [list $low [expr {($low + $high) / 2.0}] $high] {
    set body $cell
    append body [string map [list @VCTL@ $vctl] {

* ---- pump idle, output held, follower loop opened at XMb2's gate
xbias      ibp ibn vcm vdd 0  bias
xcp        up upb dn dnb out  ibp ibn vdd 0  fbk  cp_open
vvdd       vdd 0 {vdd}
vup        up  0 0
vupb       upb 0 {vdd}
vdn        dn  0 0
vdnb       dnb 0 {vdd}
vout       out 0 @VCTL@
lbreak     xcp.dum fbk 1g
cinject    fbk test 1
vtest      test 0 dc 0 ac 1

.control
op
let dummy_error = v(xcp.dum) - v(out)
echo "dummy_error_v = $&dummy_error"
ac dec 40 1k 1g
let loop = -v(xcp.dum) / v(fbk)
let loop_mag = mag(loop)
let loop_phase = cph(loop) * 180 / pi
meas ac f_cross when loop_mag = 1 fall = 1
meas ac phase_cross find loop_phase at = f_cross
meas ac gain_dc find loop_mag at = 1k
let margin = 180 + phase_cross
echo "f_cross = $&f_cross"
echo "margin_deg = $&margin"
echo "gain_dc = $&gain_dc"
.endc
}]
    set tag [string map {. p} [format %.3f $vctl]]
    set figures [spice::run cpfollow_$tag "cpfollow: dummy-node follower loop" $body {}]
    set margin [spice::figure $figures margin_deg]
    set crossover [spice::figure $figures f_cross]
    set gain [spice::figure $figures gain_dc]
    set error_v [spice::figure $figures dummy_error_v]
    puts "cpfollow: out [format %.3f $vctl] V: dummy - out [format %.2f [expr {$error_v * 1e3}]] mV, DC gain [format %.1f $gain], crossover [format %.3g $crossover] Hz, margin [format %.2f $margin] deg"
    if {$gain <= 1.0} {
        puts "cpfollow: the follower has no loop gain at out = $vctl V"
        exit 1
    }
    if {$worst eq "" || $margin < $worst} {
        set worst $margin
    }
}
puts "pm_deg = [format %.3f $worst]"
