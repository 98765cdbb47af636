# ==========================================================================
# nodes_bench.tcl  master and slave resonator node capacitance by AC
# ==========================================================================
# A differential current into each resonator node at 50 MHz reads its
# capacitance, every attached cell live. There the coupling through the
# neighbouring integrator, (Gm0 / wC)^2, is 0.2 % of the reading and the
# same in master and slave. A resonator runs at Gm / sqrt(Ca Cb), so the
# master's pair is compared with each of the slave's two pairs.

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here slave.tcl]

set vdd [spice::environment SIGNOFF_VDD]
set frequency 50e6

# ---- the corner's locked bias
# Device capacitance moves with the tail current, so the nodes are read
# at the current the loop locks to, where the slave's own AC centre is
# 2 MHz (within 11 mV of the lock runs' vctl at the four corners).
lassign [slave::centre_point nodes_centre $vdd 8 [list [expr {$vdd * 0.4}] [expr {$vdd * 0.5}]]] vctl
puts "nodes: locked bias at vctl [format %.4f $vctl] V"

# ---- one probe run a node
set probe {
.control
op
ac lin 1 @F@ @F@
let vd = v(@P@) - v(@N@)
let y = 2 / vd
let c = imag(y) / (2 * pi * @F@)
echo "c_node = $&c"
.endc
}

set master_body [string map [list @VCTL@ $vctl] {
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xvco       vcop vcon vbp_vco vcm vdd 0  vco
xlimiter   vcop vcon fb ibn vdd 0  limiter
cfb        fb 0 30f
vvdd       vdd 0 {vdd}
vhold      vctl 0 dc @VCTL@
}]

set capacitance [dict create]
foreach {node positive negative} {
    master_a  xvco.ap  xvco.an
    master_b  vcop     vcon
    slave_r1a xbpf.r1ap xbpf.r1an
    slave_r1b xbpf.r1bp xbpf.r1bn
    slave_r2b xbpf.r2bp xbpf.r2bn
    slave_out outp     outn
} {
    if {[string match master_* $node]} {
        set body $master_body
        set levels {vco}
    } else {
        set body [slave::body $vctl $vdd 8]
        set levels {bpf}
    }
    append body "iprobe_p 0 $positive dc 0 ac 1\niprobe_n $negative 0 dc 0 ac 1\n"
    append body [string map [list @P@ $positive @N@ $negative @F@ $frequency] $probe]
    set figures [spice::run nodes_$node "nodes: $node capacitance" $body $levels]
    set value [spice::figure $figures c_node]
    if {$value <= 0} {
        error "nodes: $node reads [format %.4g $value] F, not a capacitance"
    }
    dict set capacitance $node $value
    puts "nodes: $node [format %.4f [expr {$value * 1e12}]] pF"
}

# ---- resonator pairs
set master [expr {sqrt([dict get $capacitance master_a] * [dict get $capacitance master_b])}]
set worst 0.0
foreach {pair first second} {first slave_r1a slave_r1b second slave_r2b slave_out} {
    set slave [expr {sqrt([dict get $capacitance $first] * [dict get $capacitance $second])}]
    set error [expr {100.0 * ($master / $slave - 1.0)}]
    puts "nodes: master pair against the slave's $pair resonator [format %+.3f $error] %"
    if {abs($error) > abs($worst)} {
        set worst $error
    }
}
puts "node_err_pct = [format %.4f [expr {abs($worst)}]]"
