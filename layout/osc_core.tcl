# HELPERS
# Coordinates are in um. Each half of the core is drawn once as a function of u, the distance from the
# vertical mirror axis at x = 0, and X turns u into x for the half being drawn (side -1 is the phi half).

set side 1
proc X {u} {expr {$::side * $u}}
proc snap {v} {expr {round($v / 0.005) * 0.005}}

proc area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
}
proc rect {layer x1 y1 x2 y2} {area $x1 $y1 $x2 $y2; paint $layer}
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# cut only, the wires around it give the enclosure
proc cut {n x y} {
    if {$n == 5} {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    } else {
        rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# stacked vias from metal a up to metal b, with pads large enough for the minimum area
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        cut $n $x $y
        if {$n > $a} {rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    }
}

proc pin {name layer x y} {
    area $x $y $x $y
    label $name c $layer
    port make
}

# DEVICES
# Rows are dicts: edge is the diffusion edge on the rail side, dir is +1 when the gates face up.
# Every device records its source/drain strips {net x ylo yhi} and gate pads {net x y dir}.

set strips {}
set gates {}
set devices {}

proc kitcell {gen params} {
    set cell [magic::gencell_makecell sg13g2::$gen {*}$params]
    load $cell
    select top cell
    set bbox [box values]
    select area label
    set labels [lmap t [setlabel text] b [setlabel box] {list $t [lindex $b 0] [lindex $b 1]}]
    load $::top
    return [list $cell $bbox $labels]
}

# place a kit cell with its lower left corner at x y, mirrored on side -1
proc put {cell bbox x y} {
    area $x $y $x $y
    if {$::side < 0} {getcell $cell h} else {getcell $cell}
}

# mos NAME nmos|pmos W L NF ROW U NETS ?centred?
# W is the finger width and U the distance of the inner edge, or with centred = 1 of the centre, from the
# axis. NETS gives s, d and g, or c (one net for each contact) and g (one net for each finger), both
# counted from the inner edge.
proc mos {name kind w l nf row u nets {centred 0}} {
    global strips gates
    set dir [dict get $row dir]
    if {[dict exists $nets c]} {
        set cnets [dict get $nets c]
    } else {
        set cnets {}
        for {set k 0} {$k <= $nf} {incr k} {lappend cnets [dict get $nets [expr {$k % 2 ? "d" : "s"}]]}
    }
    set gnets [dict get $nets g]
    if {[llength $gnets] == 1} {set gnets [lrepeat $nf $gnets]}
    set shared [expr {$nf > 1 && [llength [lsort -unique $gnets]] == 1}]
    set params [list w $w l $l nf $nf guard 0 topc [expr {$dir > 0}] botc [expr {$dir < 0}] conn_gates $shared]
    # The kit's gate via sits too close to the strips under a shared gate bar at long L, and at short L
    # separate gate vias crowd metal1. Those gates get a longer contact or a metal1 riser instead.
    if {$l >= 0.3} {lappend params gate_to_polycont 0.35}
    set riser [expr {$l < 0.3 && $nf > 1 && !$shared}]
    if {$riser} {lappend params viagate 0}
    lassign [kitcell sg13_lv_$kind $params] cell bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set gx {}
    set cx {}
    foreach label $labels {
        lassign $label text lx ly
        if {[string match G* $text]} {lappend gx $lx; set gy $ly} else {lappend cx $lx; set cy $ly}
    }
    set gx [lsort -real -unique $gx]
    set pitch [expr {2.0 * ([lindex $gx 0] - [lindex [lsort -real $cx] 0])}]

    # place with the diffusion edge on the row edge
    set width [expr {$bx2 - $bx1}]
    if {$centred} {set u [expr {$u - $width / 2.0}]}
    set edge [dict get $row edge]
    set y0 [expr {$dir > 0 ? $edge - ($cy - $w / 2.0 - $by1) : $edge - ($cy + $w / 2.0 - $by1)}]
    set x0 [expr {$::side > 0 ? $u : -$u - $width}]
    put $cell $bbox $x0 $y0

    # contacts and gates from the inner edge, where the mirrored cell has its left edge
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set v [expr {[lindex $gx 0] + ($k - 0.5) * $pitch}]
        lappend xs [expr {$::side > 0 ? $x0 + $v - $bx1 : $x0 + $bx2 - $v}]
    }
    set gs [lmap v $gx {expr {$::side > 0 ? $x0 + $v - $bx1 : $x0 + $bx2 - $v}}]

    # strip and gate pad extents, as the generator draws them
    set cdw [expr {$w - 0.14}]
    set ch [expr {$l < 0.42 && $w >= 0.58 ? $cdw - 0.22 : $cdw - 0.01}]
    set half [expr {max($ch, 0.2) / 2.0 + 0.045}]
    set ymid [expr {$y0 + $cy - $by1}]
    set ygate [expr {$y0 + $gy - $by1}]
    foreach net $cnets x $xs {
        lappend strips [list $net $x [expr {$ymid - $half}] [expr {$ymid + $half}]]
        # short strips grow toward the rail to reach the minimum metal2 area
        if {$half < 0.36} {rect m2 [expr {$x - 0.1}] $ymid [expr {$x + 0.1}] [expr {$ymid - ($half + 0.3) * $dir}]}
    }
    if {$shared} {
        lappend gates [list [lindex $gnets 0] [lindex $gs [expr {($nf - 1) / 2}]] $ygate $dir]
    } elseif {$riser} {
        set yvia [expr {$ygate + 0.45 * $dir}]
        foreach net $gnets x $gs {
            rect m1 [expr {$x - 0.13}] [expr {$ygate - 0.08 * $dir}] [expr {$x + 0.13}] [expr {$yvia + 0.15 * $dir}]
            cut 1 $x $yvia
            lappend gates [list $net $x $yvia $dir]
        }
    } else {
        foreach net $gnets x $gs {lappend gates [list $net $x $ygate $dir]}
    }

    # contacts on the rail net reach the rail on metal1
    if {[dict exists $row rail]} {
        foreach net $cnets x $xs {
            if {$net eq [dict get $row net]} {
                rect m1 [expr {$x - 0.13}] [dict get $row rail] [expr {$x + 0.13}] $ymid
            }
        }
    }
    return [expr {$u + $width}]
}

# contact and gate nets of an interdigitated pair, one letter a or b for each finger pair
proc pairnets {pattern s da db ga gb} {
    set c [list $s]
    set g {}
    foreach letter [split $pattern ""] {
        lappend c [set d$letter] $s
        lappend g [set g$letter] [set g$letter]
    }
    return [list c $c g $g]
}

# res NAME W L ROW U INNER OUTER
# A horizontal rppd hanging from the row edge, with the nets of its inner and outer ends, which it
# returns the positions of.
proc res {name w l row u inner outer} {
    lassign [kitcell rppd [list w $w l $l bar 0 guard 0]] cell bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set length [expr {$by2 - $by1}]
    set height [expr {$bx2 - $bx1}]
    set reach [tcl::mathfunc::max {*}[lmap label $labels {expr {abs([lindex $label 2])}}]]
    set edge [dict get $row edge]
    set y0 [expr {[dict get $row dir] > 0 ? $edge : $edge - $height}]
    set x0 [expr {$::side > 0 ? $u : -$u - $length}]
    area $x0 $y0 $x0 $y0
    getcell $cell 90
    set y [expr {$y0 + $height / 2.0}]
    set half [expr {($w - 0.14) / 2.0 + 0.045}]
    foreach net [list $inner $outer] e [list [expr {$u + $length / 2.0 - $reach}] [expr {$u + $length / 2.0 + $reach}]] {
        set x [X $e]
        rect m2 [expr {$x - 0.2}] [expr {$y - max($half, 0.2)}] [expr {$x + 0.2}] [expr {$y + max($half, 0.2)}]
        lappend ::strips [list $net $x [expr {$y - max($half, 0.2)}] [expr {$y + max($half, 0.2)}]]
        if {[dict exists $row rail] && $net eq [dict get $row net]} {
            rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [dict get $row rail]
        }
    }
    list [expr {$u + $length / 2.0 - $reach}] [expr {$u + $length / 2.0 + $reach}]
}

# vres NAME W L X Y BOTTOM TOP
# A vertical rppd at x whose lower terminal pad is centred at y. Returns the height of the upper pad.
proc vres {name w l x y bottom top} {
    lassign [kitcell rppd [list w $w l $l bar 0 guard 0]] cell bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set reach [tcl::mathfunc::max {*}[lmap label $labels {expr {abs([lindex $label 2])}}]]
    set y0 [expr {$y + $reach - ($by2 - $by1) / 2.0}]
    area [expr {$x - ($bx2 - $bx1) / 2.0}] $y0 [expr {$x - ($bx2 - $bx1) / 2.0}] $y0
    getcell $cell
    set ytop [expr {$y + 2.0 * $reach}]
    foreach net [list $bottom $top] yp [list $y $ytop] {
        rect m2 [expr {$x - 0.2}] [expr {$yp - 0.2}] [expr {$x + 0.2}] [expr {$yp + 0.2}]
        lappend ::strips [list $net $x [expr {$yp - 0.145}] [expr {$yp + 0.145}]]
    }
    return $ytop
}

# mim NAME SIDE U Y: a cap_cmim of side SIDE with its inner edge at u and its lower edge at y.
# Returns the plate box {x1 y1 x2 y2}, metal5 bottom plate included.
proc mim {name size u y} {
    lassign [kitcell cap_cmim [list w $size l $size]] cell bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1}]
    set x0 [expr {$::side > 0 ? $u : -$u - $width}]
    area $x0 $y $x0 $y
    getcell $cell
    list $x0 $y [expr {$x0 + $width}] [expr {$y + $width}]
}

# metal5 pad, TopVia1 and a TopMetal1 pad
proc topvia {x y} {
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    cut 5 $x $y
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
}

# WIRING
# A track is a metal3 line. It takes a via2 on every strip of its net that it crosses, and with
# gates = 1 a metal2 drop from every gate pad of its net within its span that faces it.
proc track {net y u1 u2 {gates 0}} {
    if {abs($u2 - $u1) < 0.5} {set u2 [expr {$u2 >= $u1 ? $u1 + 0.5 : $u1 - 0.5}]}
    set x1 [X $u1]
    set x2 [X $u2]
    set lo [expr {min($x1, $x2)}]
    set hi [expr {max($x1, $x2)}]
    hwire m3 $lo $hi $y
    foreach s $::strips {
        lassign $s n x ylo yhi
        if {$n eq $net && $x >= $lo - 0.01 && $x <= $hi + 0.01 && $y >= $ylo + 0.145 && $y <= $yhi - 0.145} {
            cut 2 $x $y
        }
    }
    if {!$gates} return
    foreach g $::gates {
        lassign $g n x gy dir
        if {$n eq $net && $x >= $lo - 0.01 && $x <= $hi + 0.01 && ($y - $gy) * $dir > 0 && abs($y - $gy) < 14.5} {
            vwire m2 $x [expr {$gy - 0.05 * $dir}] [expr {$y + 0.05 * $dir}] 0.2
            cut 2 $x $y
        }
    }
}

# metal4 link between tracks, with a via3 at each listed height
proc link {u args} {
    set x [X $u]
    vwire m4 $x [tcl::mathfunc::min {*}$args] [tcl::mathfunc::max {*}$args]
    foreach y $args {cut 3 $x $y}
}

# distances from the axis of the strips or gate pads of a net on this side, nearest first
proc at {net {kind strips}} {
    set us {}
    foreach item [set ::$kind] {
        if {[lindex $item 0] eq $net && [lindex $item 1] * $::side >= 0} {lappend us [expr {abs([lindex $item 1])}]}
    }
    lsort -real $us
}

# the same within one row, by the height of the strips or pads
proc near {net row {kind strips}} {
    set edge [dict get $row edge]
    set lo [expr {[dict get $row dir] > 0 ? $edge - 0.5 : $edge - 7.0}]
    set hi [expr {[dict get $row dir] > 0 ? $edge + 7.0 : $edge + 0.5}]
    set us {}
    foreach item [set ::$kind] {
        lassign $item n x y
        if {$n eq $net && $x * $::side >= 0 && $y >= $lo && $y <= $hi} {lappend us [expr {abs($x)}]}
    }
    lsort -real $us
}

# leftmost and rightmost strip or gate pad of a net in one row, on both sides
proc extent {net row {kinds {strips gates}}} {
    set xs {}
    set current $::side
    foreach ::side {-1 1} {
        foreach kind $kinds {lappend xs {*}[lmap u [near $net $row $kind] {expr {$::side * $u}}]}
    }
    set ::side $current
    set xs [lsort -real $xs]
    list [lindex $xs 0] [lindex $xs end]
}

proc ends {values} {list [lindex $values 0] [lindex $values end]}

# nearest and farthest strip or gate pad of a net on this side
proc span {net} {
    set us [lsort -real [concat [at $net] [at $net gates]]]
    list [lindex $us 0] [lindex $us end]
}

# power rail on metal1 over a row of substrate or well taps
proc rail {net y x1 x2} {
    hwire m1 $x1 $x2 $y 0.6
    if {$net eq "vss"} {set tap psc; set diff psd} else {set tap nsc; set diff nsd}
    rect $tap [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect $diff [expr {$x1}] [expr {$y - 0.17}] [expr {$x2}] [expr {$y + 0.17}]
}

# START
set top osc_core
load $top -force
drc off

# ROW N1: COMPARATOR NMOS AND THE BIAS DIODE
array set trip {a resetb b setb}
set n1 [dict create edge 0.75 dir 1 rail 0 net vss]
set side 1
mos Xdiode nmos 4 0.5 4 $n1 -1.91 {s dfoot d ib_cmp g ib_cmp}
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    set u [mos Xtail nmos 4 0.5 24 $n1 2.5 "s foot$c d tail$c g ib_cmp"]
    set pair($c) [expr {$u + 0.5}]
    set u [mos Xm1m2 nmos 4 0.5 16 $n1 $pair($c) [pairnets abbaabba tail$c d1$c d2$c cap$c vc]]
    set m3($c) [expr {$u + 0.5}]
    set u [mos Xm3 nmos 4 0.13 2 $n1 $m3($c) "s tail2$c d y$c g d1$c"]
    set m4($c) [expr {$u + 0.8}]
    set u [mos Xm4 nmos 4 0.13 2 $n1 $m4($c) "s tail2$c d m$c g d2$c"]
    set u [mos Xtail2 nmos 4 0.5 12 $n1 [expr {$u + 0.5}] "s foot$c d tail2$c g ib_cmp"]
    set u [mos Xfoot nmos 4 0.13 9 $n1 [expr {$u + 0.5}] "s vss d foot$c g en"]
    set no($c) [expr {$u + 0.5}]
    set u [mos Xno nmos 2 0.13 2 $n1 $no($c) "c {vss mid$c $trip($c)} g {en y$c}"]
    set edge($c) $u
}
set width [expr {max($edge(a), $edge(b)) + 2.5}]
rail vss 0 -$width $width

# ROW P1: COMPARATOR PMOS AND LOADS
set p1 [dict create edge 13.8 dir -1 rail 14.55 net vdd]
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    res Xr1 1 6 $p1 [expr {$pair($c) - 1.0}] d1$c vdd
    res Xr2 1 6 $p1 [expr {$pair($c) + 6.86}] vdd d2$c

    # each PMOS sits over its NMOS partner with the same contact pitch, so their drops line up
    mos Xp3 pmos 3 0.13 2 $p1 [expr {$m3($c) - 0.31}] "s vdd d y$c g m$c"
    mos Xp4 pmos 2 0.13 2 $p1 [expr {$m4($c) - 0.31}] "s vdd d m$c g m$c"
    set u [mos Xpo pmos 2 0.13 2 $p1 [expr {$no($c) - 0.31}] "c {vdd $trip($c) vdd} g {en y$c}"]
    rect nwell [X [expr {$m3($c) - 0.31}]] 10.49 [X $u] 14.55
}
rail vdd 14.55 -$width $width
rect nwell [expr {-$width - 0.3}] 14.1 [expr {$width + 0.3}] 15.0

# COMPARATOR WIRING
set side 1
track dfoot 1.2 -1.8 1.8
track ib_cmp 2.4 -0.9 0.9
link -0.88 2.4 5.8
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    set tail2 [lindex [at tail2$c] end]
    track foot$c 1.2 {*}[span foot$c]
    track tail$c 1.8 {*}[span tail$c]
    track tail2$c 1.8 {*}[span tail2$c]
    track d1$c 2.4 {*}[span d1$c]
    track d2$c 3.0 {*}[span d2$c]

    # drains of the second stage and the output stack up to the PMOS row; the output goes on to the latch
    foreach net [list y$c m$c $trip($c)] y [list 3.6 3.6 1.8] gate [list 9.4 10.0 27.1] {
        set n [lindex [near $net $n1] end]
        track $net $y $n [expr {$n + 0.3}]
        track $net 12.7 [lindex [near $net $p1] 0] $n
        link $n $y $gate 12.7
    }

    # loads
    set r1 [lindex [at d1$c] 0]
    set r2 [lindex [at d2$c] end]
    track d1$c 13.3 $r1 [expr {$r1 + 0.3}]
    track d2$c 13.3 $r2 [expr {$r2 - 0.3}]
    link $r1 2.4 8.2 13.3
    link $r2 3.0 8.8 13.3

    # gates
    track cap$c 7.6 $pair($c) [expr {$pair($c) + 14.4}] 1
    track d1$c 8.2 {*}[span d1$c] 1
    track d2$c 8.8 {*}[span d2$c] 1
    track y$c 9.4 {*}[span y$c] 1
    track m$c 10.0 {*}[span m$c] 1
}
set side 1
track ib_cmp 5.8 [expr {-$width + 0.3}] $tail2 1
track vc 6.4 -[lindex [at vc gates] end] [lindex [at vc gates] end] 1
track en 7.0 [expr {-$width + 0.3}] [expr {$width - 0.3}] 1

# ROW P2: LATCH, OUTPUT SELECT AND BRANCH PMOS
# ROW N2: LATCH, OUTPUT SELECT AND BRANCH NMOS
# Both halves of the latch, the output select and the branches are mirror images. Each PMOS is centred
# over its NMOS partner and takes its gate order, so the drops of a pair land on one track.
set p2 [dict create edge 15.3 dir 1 rail 14.55 net vdd]
set n2 [dict create edge 36.0 dir -1 rail 36.75 net vss]
array set half {
    a {in resetb self qb other q third en inner qi phase phi delayed resetd mid resetm on phi off phib}
    b {in setb self q other qb third vdd inner qbi phase phib delayed setd mid setm on phib off phi}
}
proc cellwidth {kind w l nf} {
    lassign [lindex [kitcell sg13_lv_$kind [list w $w l $l nf $nf guard 0]] 1] x1 y1 x2 y2
    expr {$x2 - $x1}
}
proc pair {name l w nf wp nfp u nets pnets} {
    set wn [cellwidth nmos $w $l $nf]
    set overhang [expr {max(0.0, ([cellwidth pmos $wp $l $nfp] - $wn) / 2.0)}]
    mos ${name}n nmos $w $l $nf $::n2 [expr {$u + $overhang}] $nets
    mos ${name}p pmos $wp $l $nfp $::p2 [expr {$u + $overhang + $wn / 2.0}] $pnets 1
    return [expr {$u + 2.0 * $overhang + $wn}]
}
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    dict with half($c) {
        set u 29.8
        set tg($c) $u
        set u [mos Xtgn nmos 1 0.13 1 $n2 $u "s cap$c d vosc g $on"]
        mos Xtgp pmos 2 0.13 1 $p2 [expr {$tg($c) + 0.3}] "s cap$c d vosc g $off"
        set u [expr {$u + 1.4}]
        set u [pair Xdrv 0.13 1.5 2 3 2 $u "c {vss $phase vss} g {$self $inner}" "c {vdd $phase vdd} g {$self $inner}"]
        set u [pair Xnand2 0.13 2 2 2 2 [expr {$u + 0.6}] "c {vss n$inner $inner} g {$delayed $other}" \
            "c {vdd $inner vdd} g {$delayed $other}"]
        set u [pair Xnand3 0.13 3 3 2 3 [expr {$u + 0.6}] "c {vss n2$self n1$self $self} g {$third $other $in}" \
            "c {vdd $self vdd $self} g {$third $other $in}"]
        set u [pair Xdelay 0.5 0.5 2 0.5 2 [expr {$u + 0.6}] "c {$mid vss $delayed} g {$in $mid}" \
            "c {$mid vdd $delayed} g {$in $mid}"]
        set branch($c) [expr {$u + 1.0}]
        set u [pair Xreset 0.13 4 2 4 4 $branch($c) "s vss d cap$c g rst$c" "s vdd d top$c g rst$c"]
        set u [pair Xnd1 0.13 5 2 3 2 [expr {$u + 0.6}] "s stack$c d rst$c g $on" "s vdd d rst$c g $on"]
        set u [pair Xnd2 0.13 5 4 3 2 [expr {$u + 0.6}] "s vss d stack$c g en" "s vdd d rst$c g en"]
        set u [mos Xs2 nmos 4 0.13 2 $n2 [expr {$u + 0.6}] "s vss d bank2$c g band1"]
        set u [mos Xs1 nmos 4 0.13 1 $n2 [expr {$u + 0.6}] "s vss d bank1$c g band0"]
        set u [mos Xs4 nmos 4 0.13 4 $n2 [expr {$u + 0.6}] "s vss d bank4$c g band2"]
        set edge2($c) $u
    }
}

# OTA AND ITS BIAS, INTEGRATOR HOLD AND COMPARATOR BIAS FOOTER
set side 1
set u [mos Xpair nmos 4 0.5 16 $n2 0 [pairnets abbaabba otail da o1 vint vref] 1]
set u [mos Xofoot nmos 4 0.13 5 $n2 [expr {$u + 0.5}] "s vss d ofoot g en"]
set u [mos Xn2 nmos 4 1 12 $n2 [expr {$u + 0.5}] "s ofoot d vc g ib_ota"]
mos Xdfoot nmos 4 0.13 1 $n2 [expr {$u + 0.5}] "s vss d dfoot g en"
set side -1
set u [mos Xotail nmos 4 1 4 $n2 7.69 "s ofoot d otail g ib_ota"]
set u [mos Xodiode nmos 4 1 4 $n2 [expr {$u + 0.5}] "s odfoot d ib_ota g ib_ota"]
mos Xodfoot nmos 4 0.13 1 $n2 [expr {$u + 0.5}] "s vss d odfoot g en"
set side 1
set u [mos Xload pmos 4 1 8 $p2 0 [pairnets abba vdd da o1 da da] 1]
set u [mos Xp2 pmos 6 0.5 8 $p2 [expr {$u + 0.5}] "s vdd d vc g o1"]
mos Xpvc pmos 1 0.13 1 $p2 [expr {$u + 0.5}] "s vdd d vc g en"

set width2 [expr {max($edge2(a), $edge2(b)) + 1.5}]
rail vss 36.75 -$width $width
rect nwell [expr {-$width2 - 0.3}] 14.1 [expr {$width2 + 0.3}] 21.7

# LATCH, OUTPUT SELECT AND BRANCH WIRING
# Gate tracks between the rows P2 and N2, lowest first. The first eight run the whole width, the
# others serve one half, or the OTA between the halves.
set g2 {en 22.3 band0 22.9 band1 23.5 band2 24.1 phi 24.7 phib 25.3 q 25.9 qb 26.5}
set g2half {in 27.1 delayed 27.7 mid 28.3 inner 28.9 rst 29.5 vdd 30.1}
set side 1
dict for {net y} $g2 {track $net $y [expr {-$width + 0.3}] [expr {$width - 0.3}] 1}
link [expr {$width - 0.6}] 7.0 22.3

foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    dict with half($c) {
        # output select, with the capacitor node and vosc taken up to the capacitor channel
        lassign [near cap$c $n2] tgn reset
        set tgp [lindex [near cap$c $p2] 0]
        lassign [near vosc $n2] von
        lassign [near vosc $p2] vop
        track cap$c 35.7 $tgn [expr {$tgn - 0.5}]
        track cap$c 15.6 $tgn $tgp
        track cap$c 33.9 $tgn $reset
        track vosc 35.7 $von [expr {$von + 0.5}]
        track vosc 16.2 $von $vop
        link $tgn 7.6 15.6 33.9 35.7
        link $von 16.2 35.7

        # latch half: phase output, inner NAND, state NAND and the delay pair
        set x [lindex [near $phase $n2] 0]
        track $phase 35.7 $x [expr {$x + 0.5}]
        track $phase 15.6 $x [expr {$x + 0.5}]
        link $x 15.6 [dict get $g2 $phase] 35.7
        set x [lindex [near $inner $n2] 0]
        track $inner 35.7 $x [expr {$x + 0.5}]
        track $inner 15.6 [lindex [near $inner $p2] 0] $x
        link $x 15.6 [dict get $g2half inner] 35.7
        set x [lindex [near $self $n2] 0]
        track $self 35.7 $x [expr {$x + 0.5}]
        track $self 15.6 {*}[ends [near $self $p2]]
        link $x 15.6 [dict get $g2 $self] 35.7
        set x [lindex [near $mid $n2] 0]
        track $mid 35.7 $x [expr {$x - 0.5}]
        track $mid 15.6 $x [expr {$x - 0.5}]
        link $x 15.6 [dict get $g2half mid] 35.7
        set x [lindex [near $delayed $n2] 0]
        track $delayed 35.7 $x [expr {$x + 0.5}]
        track $delayed 15.6 $x [expr {$x + 0.5}]
        link $x 15.6 [dict get $g2half delayed] 35.7

        # branch switch drive and the charge switch drain, which goes up to its resistor
        set x [lindex [near rst$c $n2] 0]
        track rst$c 35.7 $x [expr {$x + 0.5}]
        track rst$c 15.6 {*}[ends [near rst$c $p2]]
        link $x 15.6 [dict get $g2half rst] 35.7
        track stack$c 35.1 {*}[ends [near stack$c $n2]]
        track top$c 15.6 {*}[ends [near top$c $p2]]
        link [lindex [near top$c $p2] end] 15.6

        # bank switch drains go up to their capacitors
        track bank1$c 35.7 {*}[near bank1$c $n2] [expr {[near bank1$c $n2] + 0.5}]
        track bank2$c 35.7 {*}[near bank2$c $n2] [expr {[near bank2$c $n2] + 0.5}]
        track bank4$c 35.7 {*}[ends [near bank4$c $n2]]

        # gate tracks of this half
        track $in [dict get $g2half in] [lindex [near $in $n2 gates] 0] [lindex [near $in $n1] end] 1
        dict for {key y} $g2half {
            if {$key in {in vdd}} continue
            set net [expr {$key eq "rst" ? "rst$c" : [set $key]}]
            track $net $y {*}[span $net] 1
        }
        if {$third eq "vdd"} {
            set x [lindex [near vdd $n2 gates] 0]
            track vdd [dict get $g2half vdd] $x [expr {$x - 0.6}] 1
            link [expr {$x - 0.6}] 14.55 [dict get $g2half vdd]
            stack 1 4 [X [expr {$x - 0.6}]] 14.55
        }
    }
}

# OTA WIRING
set side 1
track otail 35.7 {*}[extent otail $n2]
track odfoot 35.7 {*}[extent odfoot $n2]
track da 35.1 {*}[extent da $n2]
track ib_ota 35.1 {*}[extent ib_ota $n2 strips]
track o1 34.5 {*}[extent o1 $n2]
track ofoot 33.9 {*}[extent ofoot $n2]
track vc 33.3 7.82 [lindex [extent vc $n2] 1]
track dfoot 32.7 1.76 [lindex [extent dfoot $n2] 1]
track da 15.6 {*}[extent da $p2]
track o1 16.2 [lindex [extent o1 $p2] 0] 2.64
track vc 15.6 7.82 [lindex [extent vc $p2] 1]
link -0.88 15.6 27.1 35.1
link 2.64 16.2 27.7 34.5
link 7.82 6.4 15.6 33.3
link 1.76 1.2 32.7
link [lindex [extent ib_ota $n2 strips] 1] 28.3 35.1
link -2.64 28.9
track da 27.1 -0.88 {*}[lindex [extent da $p2 gates] 1] 1
track o1 27.7 2.64 [lindex [extent o1 $p2 gates] 1] 1
track ib_ota 28.3 {*}[extent ib_ota $n2 gates] 1
track vint 28.9 {*}[extent vint $n2 gates] 1
track vref 29.5 {*}[extent vref $n2 gates] 1

# CAPACITOR CHANNEL
# Above the rail of row N2: the charge resistors, vosc, the integrator resistor and the Miller zero
# resistor, with their metal3 tracks, and the drops from the links to the plates.
set side 1
set r1top [vres Xr1 0.5 36 12.0 37.7 vosc vint]
set rztop [vres Xrz 0.5 7 -12.0 38.6 o1 zc]
track vosc 37.7 -[lindex [at vosc] end] [lindex [at vosc] end]
track o1 38.6 -12.0 2.64
link 2.64 34.5 38.6
link 30.46 35.7 37.7
set side -1
link 30.46 35.7 37.7
set side 1
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    set drain [lindex [near top$c $p2] end]
    lassign [res Xr 2 13.6 [dict create edge 37.6 dir 1] [expr {$drain - 14.27}] cap$c top$c] rcap rtop
    track cap$c 38.6 [lindex [near cap$c $n2] 0] $rcap
    track top$c 38.6 $rtop [expr {$rtop + 0.5}]
    link $drain 15.6 38.6
    set x [X [lindex [near cap$c $n2] 0]]
    link [lindex [near cap$c $n2] 0] 35.7 38.6
    vwire m4 $x 38.6 39.4
    cut 4 $x 39.4
    topvia $x 39.4
}

# BANKS
# Per half: C0 and C4 in the lower row, C2 and C1 above, top plates joined on TopMetal1.
set ylow 40.4
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    set c0 [mim Xc0 19 14.0 $ylow]
    set c4 [mim Xc4 22.13 35.7 $ylow]
    set yhigh [expr {[lindex $c4 3] + 1.9}]
    set c2 [mim Xc2 15.65 14.0 $yhigh]
    set c1 [mim Xc1 11.07 [expr {59.03 - 12.27}] $yhigh]

    # top plates and their drop from the capacitor node
    set x [X [lindex [near cap$c $n2] 0]]
    vwire m6 $x 39.4 [expr {$ylow + 2.0}] 1.7
    hwire m6 [X 33.0] [X 37.2] [expr {$ylow + 5.0}] 1.7
    vwire m6 [X 21.0] [expr {[lindex $c0 3] - 1.5}] [expr {$yhigh + 1.5}] 1.7
    vwire m6 [X 51.0] [expr {[lindex $c4 3] - 1.5}] [expr {$yhigh + 1.5}] 1.7

    # bottom plates: C0 to the rail, the others to their switches
    set x [X 16.0]
    stack 1 5 $x 36.75
    vwire m5 $x 36.75 $ylow 0.8
    set x [X [lindex [near bank4$c $n2] end]]
    link [lindex [near bank4$c $n2] end] 35.7
    vwire m4 $x 35.7 39.9
    cut 4 $x 39.9
    vwire m5 $x 39.9 $ylow 0.8
    set u1 [lindex [near bank1$c $n2] 0]
    link $u1 35.7
    vwire m4 [X $u1] 35.7 [expr {$yhigh - 0.3}]
    cut 4 [X $u1] [expr {$yhigh - 0.3}]
    vwire m5 [X $u1] [expr {$yhigh - 0.3}] $yhigh 0.8
    set u2 [lindex [near bank2$c $n2] 0]
    set ybar [expr {$yhigh - 1.05}]
    link $u2 35.7
    vwire m4 [X $u2] 35.7 $ybar
    cut 4 [X $u2] $ybar
    hwire m5 [X $u2] [X 21.0] $ybar 0.4
    vwire m5 [X 21.0] $ybar $yhigh 0.8
}

# INTEGRATOR
set side 1
set cint [mim Xc1int 18.8 -10.0 $ylow]
set cc [mim Xcc 10 -5.6 [expr {[lindex $cint 3] + 1.6}]]
rect m5 -2.0 [lindex $cint 3] 2.0 [lindex $cc 1]
link 7.82 33.3
vwire m4 7.82 33.3 39.6
cut 4 7.82 39.6
vwire m5 7.82 39.6 $ylow 0.8
link -2.64 28.9
vwire m4 -2.64 28.9 39.4
cut 4 -2.64 39.4
topvia -2.64 39.4
vwire m6 -2.64 39.4 [expr {$ylow + 2.0}] 1.7
stack 2 5 12.0 $r1top
topvia 12.0 $r1top
vwire m6 12.0 [expr {[lindex $cint 3] - 2.0}] $r1top 1.7
hwire m6 9.0 12.0 [expr {[lindex $cint 3] - 2.0}] 1.7
stack 2 5 -12.0 $rztop
topvia -12.0 $rztop
set yzc [expr {([lindex $cc 1] + [lindex $cc 3]) / 2.0}]
vwire m6 -12.0 $rztop $yzc 1.7
hwire m6 -12.0 -4.0 $yzc 1.7

# SUPPLY TIES
# The two ground rails meet at both ends, so the substrate is not their only path.
foreach side {-1 1} {
    set x [X [expr {$width - 1.3}]]
    stack 1 4 $x 0
    stack 1 4 $x 36.75
    vwire m4 $x 0 36.75
}

# PORTS
set side 1
set left [expr {-$width + 0.3}]
foreach net {en band0 band1 band2 phi phib} {pin $net metal3 $left [dict get $g2 $net]}
pin ib_cmp metal3 $left 5.8
pin ib_ota metal3 0 28.3
pin vref metal3 0 29.5
pin vdd metal1 $left 14.55
pin vss metal1 $left 0

# OUTPUT
select top cell
gds write build/layout/osc_core.gds
quit -noprompt
