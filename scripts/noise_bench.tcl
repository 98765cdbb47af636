# ==========================================================================
# noise_bench.tcl  slave output noise from 1 to 3 MHz at the held lock
# ==========================================================================
# An estimate from .noise: ngspice has no periodic noise analysis, so the
# slave's path is analysed at a held vctl, without the master's
# oscillation or the pump's switching. vctl is where the slave's own AC
# centre is 2 MHz, which is the lock within the master-slave mismatch.

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here slave.tcl]

set vdd [spice::environment SIGNOFF_VDD]
lassign [slave::centre_point noise_centre $vdd 8 {1.2 1.5}] lock
puts "noise: vctl held at [format %.4f $lock] V"

set body [slave::body $lock $vdd 8]
append body {
.control
op
let ibn_op = v(ibn)
let vcm_op = v(vcm)
let vbp_op = v(vbp_flt)
echo "op_ibn_v = $&ibn_op"
echo "op_vcm_v = $&vcm_op"
echo "op_vbp_flt_v = $&vbp_op"
noise v(outp,outn) vinp dec 100 1meg 3meg
setplot noise2
let vn = onoise_total * 1e6
echo "vn_uvrms = $&vn"
.endc
}
set figures [spice::run noise "noise: slave at the held lock" $body {bpf}]
set vcm [spice::figure $figures op_vcm_v]
if {abs($vcm - 1.2) > 0.1} {
    puts "noise: the operating point's vcm is $vcm V, not a running bias"
    exit 1
}
puts "vn_uvrms = [format %.3f [spice::figure $figures vn_uvrms]]"
puts "op_vcm_v = [format %.4f $vcm]"
