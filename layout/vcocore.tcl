# ==========================================================================
# vcocore.tcl  master resonator layout from the kit's generators
# ==========================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/vcocore.tcl

# Generated cells are saved beside the layout so that their labels can be
# read back, and Magic finds them again in its working folder.
file mkdir build/layout build/gds
cd build/layout

# --------------------------------------------------------------------------
# Drawing helpers, all in um
# --------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# One generated cell for each size; its labels give the pin places.
proc device {type params} {
    global cells
    set params [dict merge [sg13g2::${type}_defaults] $params]
    set key [list $type $params]
    if {[info exists cells($key)]} {return $cells($key)}
    set name ${type}_[llength [array names cells]]
    cellname create $name
    pushstack $name
    sg13g2::${type}_draw $params
    property library sg13g2
    property gencell $type
    property parameters $params
    select top cell
    set bbox [box values]
    save $name
    popstack

    set file [open $name.mag]
    set scale 0.01
    set labels {}
    foreach line [split [read $file] \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> a b]} {set scale [expr {0.01 * $a / $b}]}
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y text]} {
            dict set labels $text [list [expr {$x * $scale}] [expr {$y * $scale}]]
        }
    }
    close $file
    set cells($key) [list $name $labels $bbox]
    return $cells($key)
}

# --------------------------------------------------------------------------
# Devices of one transconductor and of negres
# --------------------------------------------------------------------------
# name  kind  w  l  nf  terminals (D G S B, or R1 R2)
set ota {
    Tp1 p 20    2   1  {sp   vbp  vdd  vdd}
    Tp2 p 20    2   1  {sp   vbp  vdd  vdd}
    Tn1 p 20    2   1  {sn   vbp  vdd  vdd}
    Tn2 p 20    2   1  {sn   vbp  vdd  vdd}
    Tc1 p 20    2   1  {ca   vbp  vdd  vdd}
    Tc2 p 20    2   1  {cb   vbp  vdd  vdd}
    M1p p 3.75  0.7 4  {outn inp  sp   sp}
    M2p p 3     1.1 1  {sp   inp  sn   sp}
    M2n p 3     1.1 1  {sn   inn  sp   sn}
    M1n p 3.75  0.7 4  {outp inn  sn   sn}
    Sa1 p 8     1   1  {cmfb vcm  sa1  ca}
    Sa2 p 8     1   1  {vss  outp sa2  ca}
    Sb1 p 8     1   1  {cmfb vcm  sb1  cb}
    Sb2 p 8     1   1  {vss  outn sb2  cb}
    Lp1 n 8     4   1  {outp cmfb lp1  vss}
    Lp2 n 8     4   1  {outp cmfb lp2  vss}
    Ln1 n 8     4   1  {outn cmfb ln1  vss}
    Ln2 n 8     4   1  {outn cmfb ln2  vss}
    D   n 8     4   1  {cmfb cmfb dd   vss}
    Rp1 r 1     70  1  {lp1  vss}
    Rp2 r 1     70  1  {lp2  vss}
    Rn1 r 1     70  1  {ln1  vss}
    Rn2 r 1     70  1  {ln2  vss}
    Rd  r 1     70  1  {dd   vss}
    Ra1 r 1     58  1  {ca   sa1}
    Ra2 r 1     58  1  {ca   sa2}
    Rb1 r 1     58  1  {cb   sb1}
    Rb2 r 1     58  1  {cb   sb2}
}
set negres {
    Tp  p 10    2   1  {tp   vbp  vdd  vdd}
    Tr  p 10    2   1  {mr   vbp  vdd  vdd}
    Pp  p 11.25 1   4  {p    n    tp   tp}
    Pn  p 11.25 1   4  {n    p    tp   tp}
    Md  n 10    4   1  {mr   mr   vss  vss}
    Mt  n 10    4   1  {tn   mr   vss  vss}
    Np  n 10    2   2  {p    n    tn   vss}
    Nn  n 10    2   2  {n    p    tn   vss}
}

# Instances and their port nets, as in the schematic
set blocks {
    xint_a ota    {inp op  inn on  outp ap outn an}
    xint_b ota    {inp ap  inn an  outp on outn op}
    xgm2   ota    {inp an  inn ap  outp ap outn an}
    xgm1   negres {p ap n an}
}
set globals {op on ap an vbp vcm vdd vss}

# Each row takes the devices whose names match its pattern, block by block.
set rows {T* {M1* M2* S* P*} {L* D M? N?} R*}

# --------------------------------------------------------------------------
# Node capacitors, common centroid
# --------------------------------------------------------------------------
# Every row and every column holds each node once, and each node's four
# equal plates are point-symmetric about the array's centre, so every
# node's centroid is the array's centre. A ring of narrow dummy strips on
# vss gives the outer plates the same edge as the inner ones.
set plan {
    {-   vss vss vss vss -  }
    {vss ap  an  op  on  vss}
    {vss op  on  ap  an  vss}
    {vss an  ap  on  op  vss}
    {vss on  op  an  ap  vss}
    {-   vss vss vss vss -  }
}
# plate sides in um, as in cells/vcocore.spice
set plate {ap 27.38 an 27.38 op 28.40 on 28.40}
set pitch 32.0
set strip 6.0
set strip_side 28.84
set strip_gap 3.6

# --------------------------------------------------------------------------
# Pins of every placed device: {net x y direction layer}
# --------------------------------------------------------------------------
proc net_of {block net} {
    global blocks globals
    foreach {name type map} $blocks {
        if {$name eq $block && [dict exists $map $net]} {return [dict get $map $net]}
    }
    if {$net in $globals} {return $net}
    return ${block}_$net
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

proc mos_pins {labels nf nets x y} {
    lassign $nets d g s b
    if {$nf == 1} {
        set x0 [lindex [dict get $labels D] 0]
        set step [expr {[lindex [dict get $labels S] 0] - $x0}]
    } else {
        set x0 [lindex [dict get $labels D0] 0]
        set step [expr {[lindex [dict get $labels S1] 0] - $x0}]
    }
    set pins {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend pins [list [expr {$i % 2 ? $s : $d}] [expr {$x + $x0 + $i * $step}] $y up]
    }
    set gy [lindex [dict get $labels [expr {[dict exists $labels G] ? "G" : "G0"}]] 1]
    lappend pins [list $g [expr {$x + $x0 + $step / 2.0}] [expr {$y + $gy}] up]
    lappend pins [list $b [expr {$x + $x0}] [expr {$y + [lindex [dict get $labels B] 1]}] down]
    return $pins
}

proc generate {kind w l nf} {
    set mos [list w $w l $l nf $nf guard 1 conn_gates [expr {$nf > 1}] \
                 viasrc 0 viadrn 0 viagate 0]
    switch $kind {
        p {return [device sg13_hv_pmos $mos]}
        n {return [device sg13_hv_nmos $mos]}
        r {return [device rppd [list w $w l $l guard 1 bar 0 vias 0]]}
        c {return [device cap_cmim [list w $w l $l]]}
    }
}

# --------------------------------------------------------------------------
# Rows, top to bottom: {cell x pins} for every device, pins relative to the
# row's centre line
# --------------------------------------------------------------------------
cellname create vcocore
load vcocore
set gap 2.5
set layoutrows {}
foreach patterns $rows {
    set row {}
    set x 0.0
    foreach {block type map} $blocks {
        foreach {name kind w l nf terms} [set $type] {
            set match 0
            foreach pattern $patterns {if {[string match $pattern $name]} {set match 1}}
            if {!$match} continue
            lassign [generate $kind $w $l $nf] cell labels bbox
            set nets {}
            foreach term $terms {lappend nets [net_of $block $term]}
            set x [expr {$x - [lindex $bbox 0]}]
            if {$kind eq "r"} {
                set pins [list [list [lindex $nets 0] $x [lindex [dict get $labels R1] 1] up] \
                               [list [lindex $nets 1] $x [lindex [dict get $labels R2] 1] down] \
                               [list vss [expr {$x - 0.65}] [lindex [dict get $labels B] 1] down]]
            } else {
                set pins [mos_pins $labels $nf $nets $x 0.0]
            }
            lappend row [list $cell $x $bbox $pins]
            set x [expr {$x + [lindex $bbox 2] + $gap}]
        }
    }
    lappend layoutrows $row
}

# Capacitor rows: the top plate leaves upwards on TopMetal1, the bottom
# plate downwards on Metal5.
set widest [tcl::mathfunc::max {*}[dict values $plate]]
set rowcount [llength $plan]
set rowindex 0
foreach entries $plan {
    incr rowindex
    set row {}
    set column 0
    foreach node $entries {
        incr column
        if {$node eq "-"} continue
        set x [expr {($column - 0.5) * $pitch}]
        set edge_row [expr {$rowindex == 1 || $rowindex == $rowcount}]
        if {[dict exists $plate $node]} {
            set w [dict get $plate $node]
            set l $w
            set offset 6.0
        } elseif {$edge_row} {
            set w $strip_side
            set l $strip
            set offset 6.0
        } else {
            set w $strip
            set l $strip_side
            set offset 1.5
            set shift [expr {$pitch - $widest / 2.0 - $strip_gap - $strip / 2.0}]
            set x [expr {$column == 1 ? $x + $shift : $x - $shift}]
        }
        lassign [generate c $w $l 1] cell labels bbox
        set half [expr {$l / 2.0}]
        set pins [list [list $node [expr {$x - $offset}] [expr {$half - 1.0}] up m6] \
                       [list vss [expr {$x + $offset}] [expr {-$half - 0.1}] down m5]]
        lappend row [list $cell $x $bbox $pins]
    }
    lappend layoutrows $row
}

# --------------------------------------------------------------------------
# Channels: between two rows, an upper group of tracks for the pins that
# leave the row above downwards and a lower group for the pins that leave
# the row below upwards, so stubs of the two rows never share a height.
# --------------------------------------------------------------------------
set track 0.7
# Resonator nodes get three pitches of track and spine, to keep their
# coupling to each other small against the node capacitance.
set nodes {ap an op on}
proc pitch {net} {
    global track nodes
    return [expr {$net in $nodes ? 3 * $track : $track}]
}
set margin 2.0
set nrows [llength $layoutrows]
for {set k 0} {$k <= $nrows} {incr k} {set upper($k) {}; set lower($k) {}}
for {set r 0} {$r < $nrows} {incr r} {
    foreach device [lindex $layoutrows $r] {
        foreach pin [lindex $device 3] {
            set net [lindex $pin 0]
            if {[lindex $pin 3] eq "up"} {
                if {$net ni $lower($r)} {lappend lower($r) $net}
            } else {
                set k [expr {$r + 1}]
                if {$net ni $upper($k)} {lappend upper($k) $net}
            }
        }
    }
}

# Heights, from the top down
set y 0.0
for {set r 0} {$r <= $nrows} {incr r} {
    set y [expr {$y - $margin}]
    foreach net [lsort $upper($r)] {
        set y [expr {$y - ([pitch $net] - $track) / 2.0}]
        set trackY($r,upper,$net) $y
        set y [expr {$y - ([pitch $net] + $track) / 2.0}]
    }
    set y [expr {$y - $margin}]
    foreach net [lsort $lower($r)] {
        set y [expr {$y - ([pitch $net] - $track) / 2.0}]
        set trackY($r,lower,$net) $y
        set y [expr {$y - ([pitch $net] + $track) / 2.0}]
    }
    set y [expr {$y - $margin}]
    if {$r == $nrows} break
    set top 0.0
    set bottom 0.0
    foreach device [lindex $layoutrows $r] {
        set top    [expr {max($top, [lindex $device 2 3])}]
        set bottom [expr {min($bottom, [lindex $device 2 1])}]
    }
    set centre($r) [expr {$y - $top}]
    set y [expr {$centre($r) + $bottom}]
}

# Spines on Metal4, left of the devices: every port, and every net with
# more than one track
foreach name [array names trackY] {
    lassign [split $name ,] r group net
    lappend tracks($net) $trackY($name)
}
set spines $globals
foreach net [lsort [array names tracks]] {
    if {$net ni $spines && [llength $tracks($net)] > 1} {lappend spines $net}
}
set x -1.5
foreach net $spines {
    set x [expr {$x - 9 * ([pitch $net] - $track) / 14.0}]
    set spineX($net) $x
    set x [expr {$x - 9 * ([pitch $net] + $track) / 14.0}]
}

# --------------------------------------------------------------------------
# Devices and stubs
# --------------------------------------------------------------------------
for {set r 0} {$r < $nrows} {incr r} {
    foreach device [lindex $layoutrows $r] {
        lassign $device cell x bbox pins
        place $cell $x $centre($r)
        foreach pin $pins {
            lassign $pin net px py direction layer
            set py [expr {$py + $centre($r)}]
            if {$direction eq "up"} {
                set ty $trackY($r,lower,$net)
            } else {
                set ty $trackY([expr {$r + 1}],upper,$net)
            }
            lappend span($net,$ty) $px
            switch $layer {
                m6 {
                    rect m6 [expr {$px - 1.0}] $py [expr {$px + 1.0}] [expr {$ty + 1.0}]
                    square via5 $px $ty 1.0
                    square via4 $px $ty 0.4
                    square via3 $px $ty 0.4
                }
                m5 {
                    rect m5 [expr {$px - 0.5}] [expr {$ty - 0.5}] [expr {$px + 0.5}] $py
                    square via4 $px $ty 0.4
                    square via3 $px $ty 0.4
                }
                default {
                    rect via1 [expr {$px - 0.15}] [expr {$py - 0.105}] [expr {$px + 0.15}] [expr {$py + 0.105}]
                    rect m2 [expr {$px - 0.15}] [expr {min($py, $ty)}] [expr {$px + 0.15}] [expr {max($py, $ty)}]
                    square via2 $px $ty 0.3
                }
            }
        }
    }
}

# --------------------------------------------------------------------------
# Tracks on Metal3 and spines on Metal4
# --------------------------------------------------------------------------
foreach name [array names span] {
    lassign [split $name ,] net ty
    set xs [lsort -real $span($name)]
    set left [lindex $xs 0]
    if {[info exists spineX($net)]} {
        set left $spineX($net)
        square via3 $left $ty 0.4
    }
    set right [expr {max([lindex $xs end], $left + 1.0)}]
    rect m3 [expr {$left - 0.15}] [expr {$ty - 0.15}] [expr {$right + 0.15}] [expr {$ty + 0.15}]
}
foreach net $spines {
    set ys [lsort -real $tracks($net)]
    rect m4 [expr {$spineX($net) - 0.2}] [expr {[lindex $ys 0] - 0.2}] \
            [expr {$spineX($net) + 0.2}] [expr {[lindex $ys end] + 0.2}]
}

# --------------------------------------------------------------------------
# Ports, in the schematic's order, on the spines' top ends
# --------------------------------------------------------------------------
set index 0
foreach net $globals {
    set top [lindex [lsort -real $tracks($net)] end]
    box values $spineX($net)um ${top}um $spineX($net)um ${top}um
    label $net c metal4
    port make [incr index]
}

save vcocore
gds write ../gds/vcocore.gds
quit -noprompt
