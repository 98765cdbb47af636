# ==========================================================================
# cmfb_bench.tcl  common-mode loop of the most shared slave and master node
# ==========================================================================
# Node r1a of the slave carries the outputs of cells summing to k = 2.7,
# whose common-mode loops act in parallel; node a of the master carries
# two transconductors and negres. A common-mode current into both nets of
# a node sees Y = sC (1 + T), with C the node's own capacitance, read at
# 3 GHz where T has died out; T = Y / sC - 1 gives the crossover and the
# margin of all the node's loops together. Each node runs on its own path
# (bias, mirror and the block that holds it, every attached cell live)
# with vctl held at both ends and the middle of the window, so that the
# lock point of any corner lies inside.

set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here slave.tcl]

set vdd [spice::environment SIGNOFF_VDD]
set analysis {
.control
op
ac dec 40 10k 3g
let vcmode = (v(@P@) + v(@N@)) / 2
let y = 2 / vcmode
let w = 2 * pi * frequency
let n = length(w) - 1
let cnode = imag(y[n]) / real(w[n])
let t = y / (j(w) * cnode) - 1
let tmag = mag(t)
let tphase = cph(t) * 180 / pi
meas ac f_cross when tmag = 1 fall = 1
meas ac phase_cross find tphase at = f_cross
let margin = 180 + phase_cross
echo "cnode_f = $&cnode"
echo "f_cross = $&f_cross"
echo "margin_deg = $&margin"
.endc
}

set worst ""
set low 0.8
set high [expr {$vdd - 0.8}]
foreach vctl [list $low [expr {($low + $high) / 2.0}] $high] {
    # slave node r1a
    set body [slave::body $vctl $vdd 8]
    append body "iprobe_p 0 xbpf.r1ap dc 0 ac 1\niprobe_n 0 xbpf.r1an dc 0 ac 1\n"
    append body [string map {@P@ xbpf.r1ap @N@ xbpf.r1an} $analysis]
    set tag [string map {. p} [format %.3f $vctl]]
    set slave [spice::run cmfb_slave_$tag "cmfb: slave node r1a" $body {bpf}]

    # master node a
    set body [string map [list @VCTL@ $vctl] {
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xvco       vcop vcon vbp_vco vcm vdd 0  vco
xlimiter   vcop vcon fb ibn vdd 0  limiter
cfb        fb 0 30f
vvdd       vdd 0 {vdd}
vhold      vctl 0 dc @VCTL@
iprobe_p   0 xvco.ap dc 0 ac 1
iprobe_n   0 xvco.an dc 0 ac 1
}]
    append body [string map {@P@ xvco.ap @N@ xvco.an} $analysis]
    set master [spice::run cmfb_master_$tag "cmfb: master node a" $body {vco}]

    foreach {node figures} [list "slave r1a" $slave "master a" $master] {
        set margin [spice::figure $figures margin_deg]
        puts "cmfb: $node, vctl [format %.3f $vctl] V: C [format %.3g [spice::figure $figures cnode_f]] F, crossover [format %.3g [spice::figure $figures f_cross]] Hz, margin [format %.2f $margin] deg"
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
}
puts "pm_deg = [format %.3f $worst]"
