# ==========================================================================
# model_bench.tcl  real-number model against the transistors
# ==========================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here measure.tcl]
source [file join $here spice.tcl]
source [file join $here slave.tcl]
source [file join $here model.tcl]
source [file join $here pll_loop.tcl]

namespace eval blocks {
    variable target       2.0e6
    variable master_run   4e-6
    variable master_from  1.5e-6
    variable close_enough 0.001
    variable retune       0.01
    variable most_runs    4
    variable amplitudes   {0.01 0.025 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5}
    variable ota_points   34
}

# ==========================================================================
# Measurements
# ==========================================================================

# Linear interpolation in a table whose xs ascend; outside it is an error.
proc blocks::interpolate {xs ys x} {
    measure::numbers $xs "table abscissae"
    measure::numbers $ys "table values"
    measure::numbers [list $x] "abscissa"
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} {
        error "blocks: a table needs two or more points of x and y"
    }
    set previous ""
    foreach value $xs {
        if {$previous ne "" && $value <= $previous} {
            error "blocks: table abscissae do not ascend at $value"
        }
        set previous $value
    }
    if {$x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "blocks: $x lies outside the table, [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs [expr {$i - 1}]]
            set y0 [lindex $ys [expr {$i - 1}]]
            set y1 [lindex $ys $i]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
        }
    }
}

# Time from step_time until values cover 63.2 % of their change, the
# change taken from the last sample before the step to the last sample.
proc blocks::time_constant {times values step_time} {
    measure::numbers $times "step record times"
    measure::numbers $values "step record values"
    if {[llength $times] != [llength $values]} {
        error "blocks: step record's times and values differ in length"
    }
    set before ""
    foreach time $times value $values {
        if {$time <= $step_time} {
            set before $value
        }
    }
    if {$before eq "" || $step_time >= [lindex $times end]} {
        error "blocks: the step at $step_time s is outside the record"
    }
    set change [expr {[lindex $values end] - $before}]
    if {$change == 0} {
        error "blocks: the record does not move after the step"
    }
    set level [expr {$before + 0.632 * $change}]
    set direction [expr {$change > 0 ? "rise" : "fall"}]
    foreach crossing [measure::crossings $times $values $level $direction] {
        if {$crossing > $step_time} {
            return [expr {$crossing - $step_time}]
        }
    }
    error "blocks: the record never covers 63 % of its step"
}

# Mean delay from each edge of the second list back to the latest edge of
# the first list before it; later edges with no earlier cause are an error.
proc blocks::edge_delay {causes edges} {
    measure::numbers $causes "cause edges"
    measure::numbers $edges "delayed edges"
    set causes [lsort -real $causes]
    set total 0.0
    foreach edge $edges {
        set latest ""
        foreach cause $causes {
            if {$cause < $edge} {
                set latest $cause
            }
        }
        if {$latest eq ""} {
            error "blocks: edge at $edge s has no cause before it"
        }
        set total [expr {$total + $edge - $latest}]
    }
    return [expr {$total / [llength $edges]}]
}

# Widths of the high pulses that both begin and end inside [start, stop].
proc blocks::pulse_widths {times values level start stop} {
    set rises [measure::crossings $times $values $level rise]
    set falls [measure::crossings $times $values $level fall]
    set widths {}
    foreach rise $rises {
        if {$rise < $start || $rise > $stop} {
            continue
        }
        foreach fall $falls {
            if {$fall > $rise} {
                if {$fall <= $stop} {
                    lappend widths [expr {$fall - $rise}]
                }
                break
            }
        }
    }
    if {[llength $widths] == 0} {
        error "blocks: no whole pulse in \[$start, $stop\]"
    }
    return $widths
}

proc blocks::mean_of {values} {
    measure::numbers $values "values to average"
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

# The master from its block figures alone: f = Gm / (2 pi C) with Gm at
# the tail current that the mirror gives. Returns the frequency at vctl.
proc blocks::predicted_frequency {params vctl} {
    set current [blocks::interpolate [dict get $params mirror_vctl] [dict get $params mirror_ivco] $vctl]
    set gm [blocks::interpolate [dict get $params ota_itail] [dict get $params ota_gm] $current]
    return [expr {$gm / (2.0 * 3.141592653589793 * [dict get $params c_master])}]
}

# Returns {vctl slope}: where the prediction crosses 2 MHz between two
# table points from 0.5 V to vdd - 0.5 V, and its slope there.
proc blocks::predicted_point {params} {
    variable target
    set voltages {}
    foreach voltage [dict get $params mirror_vctl] {
        if {$voltage >= 0.5 && $voltage <= [dict get $params vdd] - 0.5} {
            lappend voltages $voltage
        }
    }
    set previous ""
    foreach voltage $voltages {
        set frequency [blocks::predicted_frequency $params $voltage]
        if {$previous ne ""} {
            lassign $previous v0 f0
            if {$f0 < $target && $frequency >= $target} {
                set slope [expr {($frequency - $f0) / ($voltage - $v0)}]
                return [list [expr {$v0 + ($target - $f0) / $slope}] $slope]
            }
        }
        set previous [list $voltage $frequency]
    }
    error "blocks: the block figures put 2 MHz outside 0.5 V to vdd - 0.5 V"
}

# Next control voltage for the master, from the measured points {vctl
# frequency} and the predicted slope. Returns {vctl done}: done is 1 when
# vctl is the answer (a secant through the two points nearest 2 MHz, or a
# step along the slope from one point already within close_enough).
proc blocks::next_vctl {points slope} {
    variable target
    variable close_enough
    variable retune
    measure::numbers [list $slope] "slope"
    if {$slope <= 0} {
        error "blocks: the predicted slope $slope is not positive"
    }
    set measured {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "blocks: '$point' is not a control voltage and a frequency"
        }
        lassign $point voltage frequency
        measure::numbers [list $voltage] "control voltage"
        if {$frequency ne ""} {
            measure::numbers [list $frequency] "frequency"
            lappend measured [list $voltage $frequency [expr {abs($frequency - $target)}]]
        }
    }
    if {[llength $measured] == 0} {
        # dead so far: more current
        set highest [lindex [lsort -real -index 0 $points] end 0]
        return [list [expr {$highest + 0.2}] 0]
    }
    set measured [lsort -real -index 2 $measured]
    lassign [lindex $measured 0] v1 f1 e1
    if {[llength $measured] == 1} {
        set guess [expr {$v1 + ($target - $f1) / $slope}]
        return [list $guess [expr {$e1 <= $close_enough * $target}]]
    }
    lassign [lindex $measured 1] v2 f2
    if {$f1 == $f2 || $v1 == $v2 || ($f1 - $f2) / ($v1 - $v2) <= 0} {
        error "blocks: the master's frequency does not rise with vctl ($v2 V $f2 Hz, $v1 V $f1 Hz)"
    }
    set guess [expr {$v1 + ($target - $f1) * ($v1 - $v2) / ($f1 - $f2)}]
    return [list $guess [expr {$e1 <= $retune * $target}]]
}

# Model against transistors, absolute, in per cent of the transistors'
proc blocks::fc_error {model transistors} {
    measure::numbers [list $model $transistors] "centre frequencies"
    if {$transistors <= 0} {
        error "blocks: the transistors' centre $transistors is not positive"
    }
    return [expr {100.0 * abs($model - $transistors) / $transistors}]
}

# Worst differential nonlinearity of the centre over the trim codes, in
# steps of the mean: codes run 0 to 15 and the centre falls as the code
# rises, so a step that does not fall counts as a whole step or more.
proc blocks::trim_dnl {centres} {
    measure::numbers $centres "trim centres"
    if {[llength $centres] != 16} {
        error "blocks: [llength $centres] trim centres, not 16"
    }
    set mean [expr {([lindex $centres 0] - [lindex $centres end]) / 15.0}]
    if {$mean <= 0} {
        error "blocks: the centre does not fall from code 0 to code 15"
    }
    set worst 0.0
    for {set code 1} {$code < 16} {incr code} {
        set step [expr {[lindex $centres [expr {$code - 1}]] - [lindex $centres $code]}]
        set error [expr {abs($step / $mean - 1.0)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# ==========================================================================
# Block decks
# ==========================================================================

proc blocks::table {name} {
    measure::read_table [file join [spice::environment SIGNOFF_DIR] $name]
}

proc blocks::wrdata_header {} {
    return "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
}

# ---- bias, pump idle and loop filter from power-up
# The ibn line is read as the current of one more ibn unit in the place
# of the limiter's. The preset's release is its hold net falling.
proc blocks::power_up {vdd} {
    set body {
xbias      ibp ibn vcm vdd 0  bias
xcp        0 vdd 0 vdd vctl ibp ibn vdd 0  cp
xlf        vctl ibp vdd 0  lf
ximeas     dmeas ibn 0 0  sg13_hv_nmos w=5u l=2u
vimeas     vdd dmeas 0
vvdd       vdd 0 pwl(0 0 5u {vdd})
.option method=gear
.save v(vcm) v(xlf.z) v(xlf.xpreset.hold) i(vimeas)
.control
}
    append body [blocks::wrdata_header]
    append body {tran 20n 30u 0 20n
let iunit = i(vimeas)
wrdata power_up.dat iunit v(vcm) v(xlf.z) v(xlf.xpreset.hold)
.endc}
    spice::run power_up "model: bias and loop filter from power-up" $body {}
    set table [blocks::table power_up.dat]
    set times [measure::column $table time]
    set current [measure::column $table iunit]
    set hold [measure::column $table v(xlf.xpreset.hold)]
    set z [measure::column $table v(xlf.z)]

    set releases [measure::crossings $times $hold [expr {$vdd / 2.0}] fall]
    if {[llength $releases] == 0} {
        error "model: the loop filter's preset never releases C1 within 30 us"
    }
    set release [lindex $releases end]
    if {$release < 1.5e-6} {
        error "model: the preset releases at $release s, before the supply is up"
    }

    # The release kicks the ibp line, and ibn dips 16 % for 0.3 us at tt.
    # That belongs to the loop filter, so the bias is judged up to it.
    set before {}
    set settled {}
    foreach time $times value $current level $z {
        if {$time < $release} {
            lappend before $time
            lappend settled $value
            set held $level
        }
    }
    set bias_time [measure::settle_time $before $settled [lindex $settled end] 0.05 0.0]
    return [dict create bias_time $bias_time preset_time $release preset_v $held \
                vcm [lindex [measure::column $table v(vcm)] end]]
}

# ---- tail current of one unit transconductor from each mirror output
# The four tail devices' own drain currents, in this deck and in the
# transconductor's, so that both tables count the same current.
proc blocks::tails {instance} {
    set names {}
    foreach device {xtp1 xtp2 xtn1 xtn2} {
        lappend names "@n.$instance.$device.nsg13_hv_pmos\[ids\]"
    }
    return $names
}

proc blocks::mirror_table {vdd vcm} {
    set body [string map [list @VCM@ $vcm] {
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xotav      vcm vcm avp avn vbp_vco vcm vdd 0  ota k=1
xotaf      vcm vcm afp afn vbp_flt vcm vdd 0  ota k=1
vavp       avp 0 @VCM@
vavn       avn 0 @VCM@
vafp       afp 0 @VCM@
vafn       afn 0 @VCM@
vcm        vcm 0 @VCM@
vvdd       vdd 0 {vdd}
vhold      vctl 0 dc 1.5
.control
}]
    append body [blocks::wrdata_header]
    append body "save [blocks::tails xotav] [blocks::tails xotaf]\n"
    append body "dc vhold 0 [format %.4f $vdd] 0.05\n"
    append body "let ivco = [join [blocks::tails xotav] { + }]\n"
    append body "let iflt = [join [blocks::tails xotaf] { + }]\n"
    append body "wrdata mirror.dat ivco iflt\n.endc"
    spice::run mirror "model: mirror to one unit transconductor" $body {}
    set table [blocks::table mirror.dat]
    return [dict create mirror_vctl [measure::column $table v-sweep] \
                mirror_ivco [measure::column $table ivco] mirror_iflt [measure::column $table iflt]]
}

# ---- unit transconductor at tail currents spaced evenly in log
# The bias is a diode of four tail units, as each mirror output is, fed
# by a current that the run steps. One cell has its outputs held for Gm,
# the other its inputs held for the output conductance, both real parts
# at 2 MHz. The output conductance is -(i_outp - i_outn) / v_od, so that
# it adds to a node's loss as Gm's convention does.
proc blocks::ota_table {vcm lowest highest} {
    variable ota_points
    set body [string map [list @VCM@ $vcm] {
vcm        vcm 0 @VCM@
vvdd       vdd 0 {vdd}
ib         vb 0 10u
xda        vb vb vdd vdd  sg13_hv_pmos w=20u l=2u
xdb        vb vb vdd vdd  sg13_hv_pmos w=20u l=2u
xdc        vb vb vdd vdd  sg13_hv_pmos w=20u l=2u
xdd        vb vb vdd vdd  sg13_hv_pmos w=20u l=2u
vgip       gip 0 dc @VCM@ ac  0.5
vgin       gin 0 dc @VCM@ ac -0.5
vgop       gop 0 @VCM@
vgon       gon 0 @VCM@
xgm        gip gin gop gon vb vcm vdd 0  ota k=1
vrop       rop 0 dc @VCM@ ac  0.5
vron       ron 0 dc @VCM@ ac -0.5
xgout      vcm vcm rop ron vb vcm vdd 0  ota k=1
.control
}]
    set ratio [expr {pow($highest / $lowest, 1.0 / ($ota_points - 1))}]
    for {set n 0} {$n < $ota_points} {incr n} {
        append body "alter ib dc = [format %.6e [expr {$lowest * pow($ratio, $n)}]]\nop\n"
        append body "let it = [join [blocks::tails xgm] { + }]\necho \"itail$n = \$&it\"\n"
        append body "ac lin 1 2meg 2meg\n"
        append body "let gm = real(i(vgop) - i(vgon))\necho \"gm$n = \$&gm\"\n"
        append body "let go = -real(i(vrop) - i(vron))\necho \"gout$n = \$&go\"\n"
    }
    append body ".endc"
    set figures [spice::run ota "model: unit transconductor over its tail current" $body {}]
    set result [dict create ota_itail {} ota_gm {} ota_gout {}]
    for {set n 0} {$n < $ota_points} {incr n} {
        dict lappend result ota_itail [spice::figure $figures itail$n]
        dict lappend result ota_gm [spice::figure $figures gm$n]
        dict lappend result ota_gout [spice::figure $figures gout$n]
    }
    return $result
}

# ---- trim bank at its sixteen codes, pins through 1 kohm
proc blocks::trim_bank {vcm} {
    set body "vvdd       vdd 0 {vdd}\n"
    for {set code 0} {$code < 16} {incr code} {
        append body [format "%-10s c%d t%d_0 t%d_1 t%d_2 t%d_3 0  captrim\n" xbank$code $code $code $code $code $code]
        append body [format "%-10s c%d 0 dc %s ac 1\n" vc$code $code $vcm]
        foreach bit {0 1 2 3} {
            set pin [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
            append body [format "%-10s t%d_%d %s 1k\n" rt${code}_$bit $code $bit $pin]
        }
    }
    append body ".control\nac lin 1 2meg 2meg\n"
    for {set code 0} {$code < 16} {incr code} {
        append body "let c$code = imag(-i(vc$code)) / (2 * pi * 2e6)\necho \"c$code = \$&c$code\"\n"
    }
    append body ".endc"
    set figures [spice::run trim_bank "model: trim bank at each code" $body {}]
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        lappend values [spice::figure $figures c$code]
    }
    return [dict create c_trim $values]
}

# ---- edges: limiter, reference buffer and the detector's reset
# The limiter and the buffer each drive the detector's input inverter and
# a clock wire, as in the loop. The reset pulse runs in a deck of its
# own, a buffer on both detector inputs and the pump behind, because
# every edge of one circuit shortens the steps of all in the same deck.
# Its reference runs at 5 MHz to cut the run, long enough for the reset
# chain to settle between edges. The supply ramps from 0 in 20 ns, since
# the detector's latches leave the operating point to source stepping
# (4 s at tt), and a start from zero with the supply up stopped at ss_hot.
proc blocks::edges {vdd vcm} {
    set body [string map [list @VCM@ $vcm] {
xbias      ibp ibn vcm vdd 0  bias
vvdd       vdd 0 {vdd}
vlp        lp 0 dc @VCM@ sin(@VCM@  0.1 2meg 0 0 90)
vln        ln 0 dc @VCM@ sin(@VCM@ -0.1 2meg 0 0 90)
xlimiter   lp ln fb ibn vdd 0  limiter
xfbin      fb fbn vdd 0  pfd_inv
xwirefb    fb 0 cparasitic c=20f
xshift_vco fb clk_vco vddd 0  lvlshift
vref       refsrc 0 pulse(0 {vdd} 0.2u 5n 5n 245n 500n)
rref       refsrc ref 1k
xrefbuf    ref refb vdd 0  refbuf
xrefin     refb refn vdd 0  pfd_inv
xwireref   refb 0 cparasitic c=20f
xshift_ref refb clk_ref vddd 0  lvlshift
vvddd      vddd 0 {vddd}
.save v(lp) v(ln) v(fb) v(refsrc) v(refb)
.control
}]
    append body [blocks::wrdata_header]
    append body {tran 0.1n 1.5u 0 0.5n
let vd = v(lp) - v(ln)
wrdata edges.dat vd v(fb) v(refsrc) v(refb)
.endc}
    spice::run edges "model: limiter and reference buffer edges" $body {}
    set table [blocks::table edges.dat]
    set times [measure::column $table time]
    set level [expr {$vdd / 2.0}]
    set start 0.55e-6

    set master [measure::column $table vd]
    set causes [concat [measure::crossings $times $master 0.0 rise] [measure::crossings $times $master 0.0 fall]]
    set edges {}
    foreach edge [measure::crossings $times [measure::column $table v(fb)] $level rise] {
        if {$edge > $start} {
            lappend edges $edge
        }
    }
    set limiter [blocks::edge_delay $causes $edges]

    set causes [measure::crossings $times [measure::column $table v(refsrc)] $level rise]
    set edges {}
    foreach edge [measure::crossings $times [measure::column $table v(refb)] $level rise] {
        if {$edge > $start} {
            lappend edges $edge
        }
    }
    set refbuf [blocks::edge_delay $causes $edges]

    set body {
xbias      ibp ibn vcm vdd 0  bias
vvdd       vdd 0 pwl(0 0 20n {vdd})
vref       refsrc 0 pulse(0 {vdd} 0.1u 5n 5n 95n 200n)
rref       refsrc ref 1k
xrefbuf    ref refb vdd 0  refbuf
xpfd       refb refb up upb dn dnb vdd 0  pfd
xcp        up upb dn dnb out ibp ibn vdd 0  cp
vout       out 0 {vdd/2}
xwireref   refb 0 cparasitic c=40f
xwireup    up   0 cparasitic c=20f
xwireupb   upb  0 cparasitic c=20f
xwiredn    dn   0 cparasitic c=20f
xwirednb   dnb  0 cparasitic c=20f
.save v(up) v(dn)
.control
}
    append body [blocks::wrdata_header]
    append body {tran 0.1n 0.6u 0 0.5n
wrdata reset.dat v(up) v(dn)
.endc}
    spice::run reset "model: detector reset with both inputs on one edge" $body {}
    set table [blocks::table reset.dat]
    set times [measure::column $table time]
    set stop [lindex $times end]
    set widths [concat [blocks::pulse_widths $times [measure::column $table v(up)] $level 0.25e-6 $stop] \
                    [blocks::pulse_widths $times [measure::column $table v(dn)] $level 0.25e-6 $stop]]
    return [dict create limiter_delay $limiter refbuf_delay $refbuf pfd_reset [blocks::mean_of $widths]]
}

# ---- pump currents at mid-window, loop filter by AC
# The bias runs the preset's timer to its end at DC, so the preset is off.
proc blocks::pump_filter {vdd} {
    set middle [format %.4f [expr {$vdd / 2.0}]]
    set body [pll::pump_filter_deck $vdd $middle "\n" {
ac dec 20 100 100meg
let z = v(vctl)
meas ac zlow find vm(vctl) at = 100
meas ac zhigh find vm(vctl) at = 50meg
let ctotal = 1 / (2 * pi * 100 * zlow)
let c2 = 1 / (2 * pi * 50e6 * zhigh)
let branch = 1 / z - j(1) * 2 * pi * frequency * c2
let rbranch = real(1 / branch)
meas ac r find rbranch at = 100k
let c1 = ctotal - c2
echo "lf_r = $&r"
echo "lf_c1 = $&c1"
echo "lf_c2 = $&c2"
}]
    set figures [spice::run pump_filter "model: pump currents and loop filter" $body {}]
    set result [dict create]
    foreach {key name} {icp_up i_up icp_dn i_dn lf_r lf_r lf_c1 lf_c1 lf_c2 lf_c2} {
        set value [spice::figure $figures $name]
        if {$value <= 0} {
            error "model: $key reads $value, not a positive value"
        }
        dict set result $key $value
    }
    return $result
}

# ---- master and slave resonator nodes at 50 MHz, every cell live
# As in the nodes bench, a differential probe current reads each node
# pair; a resonator's node is the geometric mean of its two pairs.
proc blocks::node_pair {name body levels first second} {
    lassign $first ap an
    lassign $second bp bn
    append body [string map [list @AP@ $ap @AN@ $an @BP@ $bp @BN@ $bn] {
iprobe_ap  0 @AP@ dc 0 ac 1
iprobe_an  @AN@ 0 dc 0 ac 1
iprobe_bp  0 @BP@ dc 0 ac 0
iprobe_bn  @BN@ 0 dc 0 ac 0
.control
ac lin 1 50meg 50meg
let ca = imag(2 / (v(@AP@) - v(@AN@))) / (2 * pi * 50e6)
echo "c_first = $&ca"
alter @iprobe_ap[acmag] = 0
alter @iprobe_an[acmag] = 0
alter @iprobe_bp[acmag] = 1
alter @iprobe_bn[acmag] = 1
ac lin 1 50meg 50meg
let cb = imag(2 / (v(@BP@) - v(@BN@))) / (2 * pi * 50e6)
echo "c_second = $&cb"
.endc
}]
    set figures [spice::run $name "model: $name resonator nodes" $body $levels]
    set first_c [spice::figure $figures c_first]
    set second_c [spice::figure $figures c_second]
    if {$first_c <= 0 || $second_c <= 0} {
        error "model: $name nodes read $first_c and $second_c F, not capacitances"
    }
    return [expr {sqrt($first_c * $second_c)}]
}

proc blocks::master_body {vctl} {
    return [string map [list @VCTL@ $vctl] {
xbias      ibp ibn vcm vdd 0  bias
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
cflt       vbp_flt 0 1p
xvco       vcop vcon vbp_vco vcm vdd 0  vco
xlimiter   vcop vcon fb ibn vdd 0  limiter
cfb        fb 0 30f
vvdd       vdd 0 {vdd}
vhold      vctl 0 dc @VCTL@
}]
}

proc blocks::master_nodes {vctl} {
    dict create c_master [blocks::node_pair master [blocks::master_body $vctl] {vco} \
                              {xvco.ap xvco.an} {vcop vcon}]
}

proc blocks::slave_nodes {vdd vctl} {
    dict create c_slave [blocks::node_pair slave [slave::body $vctl $vdd 8] {bpf} \
                             {xbpf.r1ap xbpf.r1an} {xbpf.r1bp xbpf.r1bn}]
}

# ---- negres and the slave's scaled cells at the predicted lock
# One mirror biases every cell: negres from vbp_vco, one per amplitude,
# and the slave's cells from vbp_flt. Against a mirror for each amplitude
# the describing function moved by 5e-5 of itself. It is the in-phase
# fundamental of the current negres drives into its nodes over the third
# period.
proc blocks::lock_point {vctl vcm} {
    variable amplitudes
    set body [string map [list @VCTL@ $vctl @VCM@ $vcm] {
vvdd       vdd 0 {vdd}
vhold      vctl 0 dc @VCTL@
vcm        vcm 0 @VCM@
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
.subckt dfcell vbp vdd amp=0.1
vp         p 0 dc @VCM@ sin(@VCM@ {amp/2} 2meg 0 0 0)
vn         n 0 dc @VCM@ sin(@VCM@ {-amp/2} 2meg 0 0 0)
xnegres    p n vbp vdd 0  negres
.ends dfcell
}]
    set index 0
    foreach amplitude $amplitudes {
        append body [format "%-10s vbp_vco vdd dfcell amp=%s\n" xdf$index $amplitude]
        incr index
    }
    foreach {name k} {unit 1 input 0.95 scaled 0.424} {
        append body [string map [list @N@ $name @K@ $k @VCM@ $vcm] {
vs@N@p     s@N@p 0 dc @VCM@ ac  0.5
vs@N@n     s@N@n 0 dc @VCM@ ac -0.5
vo@N@p     o@N@p 0 @VCM@
vo@N@n     o@N@n 0 @VCM@
xk@N@      s@N@p s@N@n o@N@p o@N@n vbp_flt vcm vdd 0  ota k=@K@
}]
    }
    append body ".option method=gear\n.control\nac lin 1 2meg 2meg\n"
    foreach name {unit input scaled} {
        append body "let g$name = real(i(vo${name}p) - i(vo${name}n))\necho \"gm_$name = \$&g$name\"\n"
    }
    append body "tran 2n 1.5u 0 2n\nlet s = sin(2 * pi * 2e6 * time)\n"
    set index 0
    foreach amplitude $amplitudes {
        append body "let w$index = (i(v.xdf$index.vp) - i(v.xdf$index.vn)) * s\n"
        append body "meas tran q$index integ w$index from = 1u to = 1.5u\n"
        append body "let g$index = q$index * 2 / 0.5u / $amplitude\necho \"negres$index = \$&g$index\"\n"
        incr index
    }
    append body ".endc"
    set figures [spice::run lock_point "model: negres and the slave's cells at the predicted lock" $body {}]

    set unit [spice::figure $figures gm_unit]
    if {$unit <= 0} {
        error "model: the unit cell's Gm reads $unit, not positive"
    }
    set result [dict create negres_amp $amplitudes negres_gm {} \
                    slave_k_in [expr {[spice::figure $figures gm_input] / $unit}]]
    dict set result slave_k_damp [expr {[spice::figure $figures gm_scaled] / $unit}]
    dict set result slave_k_couple [dict get $result slave_k_damp]
    for {set index 0} {$index < [llength $amplitudes]} {incr index} {
        dict lappend result negres_gm [spice::figure $figures negres$index]
    }
    return $result
}

# ---- mirror's lag after a 10 mV step of vctl
# Gate loads stand in for the tails that each output drives: the master's
# three transconductors and negres (19 tail units) and the slave's nine
# scaled cells (39.9 units).
proc blocks::mirror_lag {vdd vctl} {
    set body [string map [list @V0@ $vctl @V1@ [expr {$vctl + 0.01}] @DRAIN@ [expr {$vdd - 1.0}]] {
xmirror    vctl vbp_vco vbp_flt vdd 0  mirror
xloadv     dl vbp_vco vdd vdd  sg13_hv_pmos w=380u l=2u
xloadf     dl vbp_flt vdd vdd  sg13_hv_pmos w=797.5u l=2u
vdl        dl 0 @DRAIN@
vvdd       vdd 0 {vdd}
vhold      vctl 0 pwl(0 @V0@ 0.2u @V0@ 0.201u @V1@)
.option method=gear
.save v(vbp_vco) v(vbp_flt)
.control
}]
    append body [blocks::wrdata_header]
    append body {tran 1n 12u 0 20n
wrdata mirror_lag.dat v(vbp_vco) v(vbp_flt)
.endc}
    spice::run mirror_lag "model: mirror after a vctl step" $body {}
    set table [blocks::table mirror_lag.dat]
    set times [measure::column $table time]
    return [dict create \
                mirror_tau_vco [blocks::time_constant $times [measure::column $table v(vbp_vco)] 0.2005e-6] \
                mirror_tau_flt [blocks::time_constant $times [measure::column $table v(vbp_flt)] 0.2005e-6]]
}

# ==========================================================================
# The transistors' master at a held vctl
# ==========================================================================

# A current pulse kicks the master to about its own amplitude from its
# operating point, with the lock bench's seeded noise beside it, so the
# run need not wait for noise to grow. The frequency is read from the
# master's own zero crossings: the limiter's edges, sampled at the 2 ns
# step, scatter 0.03 % a cycle.
proc blocks::master_frequency {name vctl} {
    variable master_run
    variable master_from
    set body [blocks::master_body $vctl]
    append body {
ikick      0 vcop pulse(0 10u 10n 1n 1n 100n 1)
inoise_ap  0 xvco.ap dc 0 trrandom(2 50n 0 8.9n 0)
inoise_an  0 xvco.an dc 0 trrandom(2 50n 0 8.9n 0)
inoise_op  0 vcop    dc 0 trrandom(2 50n 0 8.9n 0)
inoise_on  0 vcon    dc 0 trrandom(2 50n 0 8.9n 0)
.option method=trap
.save v(vcop) v(vcon)
.control
}
    append body [blocks::wrdata_header]
    append body "tran 10n $master_run 0 2n\nlet vd = v(vcop) - v(vcon)\nwrdata $name.dat vd\n.endc"
    spice::run $name "model: master at vctl $vctl V" $body {vco}
    set table [blocks::table $name.dat]
    set times [measure::column $table time]
    set master [measure::column $table vd]
    return [measure::master_frequency $times $master $master 0.0 $master_from [lindex $times end]]
}

# Returns the 2 MHz control voltage, or "" with the reason printed.
proc blocks::master_search {vdd start slope} {
    variable most_runs
    set points {}
    set vctl $start
    for {set run 0} {$run < $most_runs} {incr run} {
        if {$vctl < 0.5 || $vctl > $vdd - 0.5} {
            puts "model: the transistors' search left the control range at [format %.4f $vctl] V"
            return ""
        }
        set vctl [format %.5f $vctl]
        set frequency [blocks::master_frequency master_$run $vctl]
        if {$frequency eq ""} {
            puts "model: the transistors' master does not run at vctl $vctl V"
        } else {
            puts "model: the transistors' master runs at [format %.5f [expr {$frequency / 1e6}]] MHz at vctl $vctl V"
        }
        lappend points [list $vctl $frequency]
        lassign [blocks::next_vctl $points $slope] vctl done
        if {$done} {
            return [format %.5f $vctl]
        }
    }
    puts "model: no 2 MHz point for the transistors' master after $most_runs runs"
    return ""
}

# ==========================================================================
# Main
# ==========================================================================

proc blocks::main {} {
    set vdd [spice::environment SIGNOFF_VDD]
    set directory [spice::environment SIGNOFF_DIR]
    set params [dict create vdd $vdd]

    # ---- block figures
    set power [blocks::power_up $vdd]
    set vcm [dict get $power vcm]
    dict unset power vcm
    set params [dict merge $params $power]
    set params [dict merge $params [blocks::mirror_table $vdd $vcm]]
    set currents [concat [dict get $params mirror_ivco] [dict get $params mirror_iflt]]
    set currents [lsort -real $currents]
    set params [dict merge $params [blocks::ota_table $vcm \
                                        [expr {0.9 * [lindex $currents 0]}] [expr {1.1 * [lindex $currents end]}]]]
    set params [dict merge $params [blocks::trim_bank $vcm]]
    set params [dict merge $params [blocks::edges $vdd $vcm]]
    set params [dict merge $params [blocks::pump_filter $vdd]]

    # The master's nodes are read at a first guess made with the design's
    # 5.8 pF, the slave's at the guess that the master's nodes give, nearer
    # the lock. At the first guess (1.366 V at ss_cold) the slave path's
    # operating point failed every stepping and took 26 s as a transient one.
    lassign [blocks::predicted_point [dict merge $params {c_master 5.8e-12}]] guess
    set params [dict merge $params [blocks::master_nodes [format %.4f $guess]]]
    lassign [blocks::predicted_point $params] predicted slope
    puts "model: block figures put the master at 2 MHz at vctl [format %.4f $predicted] V,\
          [format %.3f [expr {$slope / 1e6}]] MHz/V"
    set params [dict merge $params [blocks::slave_nodes $vdd [format %.4f $predicted]]]
    set params [dict merge $params [blocks::lock_point [format %.4f $predicted] $vcm]]
    set params [dict merge $params [blocks::mirror_lag $vdd [format %.4f $predicted]]]
    model::write_params [file join $directory model_params.txt] $params

    # ---- the transistors' 2 MHz point and their slave there
    set lock [blocks::master_search $vdd $predicted $slope]
    set transistor_fc ""
    if {$lock ne ""} {
        set response [slave::response tran_slave $lock $vdd 8]
        set transistor_fc [dict get $response fc_mhz]
        puts "model: from the schematic transistors (the master's core extracted), vctl of the master at 2 MHz"
        puts "tran_vctl_v = [format %.4f $lock]"
        puts "model: from the schematic transistors, the slave's AC centre at that vctl, code 8"
        puts "tran_fc_mhz = [format %.5f $transistor_fc]"
    }

    # ---- the model from power-up
    set run [model::run $params {code 8} [file join $directory model]]
    puts "model: from the real-number model, locked from power-up with the lock bench's reference, code 8"
    puts "model_vctl_v = [format %.4f [dict get $run vctl_v]]"
    if {[dict exists $run t_lock_us]} {
        puts "model: from the real-number model, lock by the lock bench's edge rule"
        puts "model_t_lock_us = [format %.3f [dict get $run t_lock_us]]"
    } else {
        puts "model: the real-number model does not lock: [dict get $run no_lock]"
    }
    puts "model: from the real-number model, the slave's centre at its held vctl"
    puts "model_fc_mhz = [format %.5f [dict get $run fc_mhz]]"
    puts "model: from the real-number model, the slave's bandwidth at its held vctl"
    puts "model_bw_mhz = [format %.5f [dict get $run bw_mhz]]"
    if {$transistor_fc ne ""} {
        puts "model: from the real-number model against the schematic transistors"
        puts "fc_err_pct = [format %.4f [blocks::fc_error [dict get $run fc_mhz] $transistor_fc]]"
    }

    # ---- the model's slave over the trim codes at its held vctl
    set centres {}
    for {set code 0} {$code < 16} {incr code} {
        set slave [model::slave $params [dict get $run vctl_v] $code 1.0 [file join $directory model_trim]]
        lappend centres [dict get $slave fc_mhz]
    }
    puts "model: the real-number model's centre at codes 0 to 15: [join $centres { }] MHz"
    puts "model: from the real-number model, the trim's worst step against its mean"
    puts "trim_dnl_lsb = [format %.4f [blocks::trim_dnl $centres]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    blocks::main
}
