# ==========================================================================
# slave.tcl  the slave's path at a held control voltage
# ==========================================================================
# The whole circuit's operating point does not converge in ngspice: with
# the master on its symmetric solution the limiter sits at its Schmitt
# point, and with the detector's latches the solver finds no state. The
# slave's small-signal state needs only its own path, so its AC and .noise
# run on the bias, the mirror and the filter, with vctl held by a bench
# source, the same input source and next-stage loads as the lock bench,
# and the cells and corner of the run that calls them.

namespace eval slave {}

# Bench around the slave's pins: the input source through 1 kohm a side,
# the next stage's 0.5 pF a side, and the trim pins through 1 kohm at the
# given code (an integer 0 to 15).
proc slave::terminals {vdd code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "slave: trim code '$code' is not 0 to 15"
    }
    set lines {
vinp       inpsrc 0 dc 1.2 ac  0.5
vinn       innsrc 0 dc 1.2 ac -0.5
rinp       inpsrc inp 1k
rinn       innsrc inn 1k
cloadp     outp 0 0.5p
cloadn     outn 0 0.5p
}
    foreach bit {0 1 2 3} {
        set level [expr {($code >> $bit) & 1 ? $vdd : 0}]
        append lines [format "%-10s t%dsrc 0 %s\n" vtrim$bit $bit $level]
        append lines [format "%-10s t%dsrc t%d 1k\n" rt$bit $bit $bit]
    }
    return $lines
}

# Netlist of the slave's path, in the top level's order
proc slave::body {vctl vdd code} {
    set body [string map [list @VCTL@ $vctl] {
* ---- slave path with vctl held
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xbpf       inp inn outp outn vbp_flt vcm t0 t1 t2 t3 vdd 0  bpf
vvdd       vdd 0 {vdd}
vhold      vctl 0 dc @VCTL@
}]
    append body [slave::terminals $vdd $code]
    return $body
}

# AC of the slave: returns a dict with fc_mhz bw_mhz att1m_db peak_db and
# the operating point's ibn_v and vbp_flt_v. nodeset: .nodeset lines that
# start the operating point's search.
proc slave::response {name vctl vdd code {nodeset {}}} {
    set body [slave::body $vctl $vdd $code]
    append body $nodeset
    append body {
.control
op
let ibn_op = v(ibn)
let vbp_op = v(vbp_flt)
echo "op_ibn_v = $&ibn_op"
echo "op_vbp_flt_v = $&vbp_op"
ac dec 200 0.5meg 6meg
let gain = db((v(outp) - v(outn)) / (v(inpsrc) - v(innsrc)))
meas ac peak_db max gain
let edge_db = peak_db - 3
meas ac f_low when gain = edge_db cross = 1
meas ac f_high when gain = edge_db cross = last
meas ac g1m_db find gain at = 1meg
meas ac g_low_edge find gain at = 1.488meg
meas ac g_high_edge find gain at = 2.688meg
meas ac g_centre find gain at = 2meg
let fc = sqrt(f_low * f_high) / 1e6
let bw = (f_high - f_low) / 1e6
let att = peak_db - g1m_db
echo "fc_mhz = $&fc"
echo "bw_mhz = $&bw"
echo "att1m_db = $&att"
echo "peak_db = $&peak_db"
echo "low_edge_db = $&g_low_edge"
echo "high_edge_db = $&g_high_edge"
echo "centre_db = $&g_centre"
set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat gain
.endc
}
    set body [string map [list @NAME@ $name] $body]
    set figures [spice::run $name "slave: AC at the held lock" $body {bpf}]
    set result [dict create]
    foreach key {op_ibn_v op_vbp_flt_v fc_mhz bw_mhz att1m_db peak_db low_edge_db high_edge_db centre_db} {
        dict set result $key [spice::figure $figures $key]
    }
    return $result
}

# Control voltage where this deck's slave centres on 2 MHz at the given
# code, by a secant over AC runs from two guesses. Returns {vctl slope},
# slope in Hz per volt from the last two points. The master is made of the
# same cells, so this lands within the master-slave mismatch of the lock.
proc slave::centre_point {name vdd code guesses {tolerance 0.001}} {
    set points {}
    foreach vctl $guesses {
        set centre [dict get [slave::response ${name}_[llength $points] $vctl $vdd $code] fc_mhz]
        puts "slave: vctl [format %.4f $vctl] V, centre [format %.4f $centre] MHz"
        lappend points [list $vctl [expr {$centre * 1e6}]]
    }
    for {set step 0} {$step < 4} {incr step} {
        lassign [lindex $points end-1] v1 f1
        lassign [lindex $points end] v2 f2
        if {$f2 == $f1} {
            error "slave: the centre does not move with vctl"
        }
        set slope [expr {($f2 - $f1) / ($v2 - $v1)}]
        if {abs($f2 / 2e6 - 1.0) < $tolerance} {
            return [list $v2 $slope]
        }
        set guess [expr {$v2 + (2e6 - $f2) / $slope}]
        if {$guess < 0.5 || $guess > $vdd - 0.5} {
            error "slave: the 2 MHz point [format %.3f $guess] V is outside the control range"
        }
        set centre [dict get [slave::response ${name}_[llength $points] $guess $vdd $code] fc_mhz]
        puts "slave: vctl [format %.4f $guess] V, centre [format %.4f $centre] MHz"
        lappend points [list $guess [expr {$centre * 1e6}]]
    }
    error "slave: no vctl within [expr {$tolerance * 100}] % of a 2 MHz centre after four steps"
}
