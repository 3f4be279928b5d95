# GEOMETRY
# Coordinates are in um. Each half of the core is drawn once as a function of u, the distance from the
# mirror axis at x = 0, and X turns u into x for the half being drawn. Side -1 is the phi half (a).

set side 1
set half ""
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

# via cut alone; the wires through it give the enclosure
proc cut {n x y} {
    set h [expr {$n == 5 ? 0.31 : 0.1}]
    rect via$n [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# vias from metal a up to metal b, with pads of the minimum area between
proc stack {a b x y} {
    for {set n $a} {$n < $b} {incr n} {
        cut $n $x $y
        if {$n > $a} {rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
    }
}

# metal5 pad, TopVia1 and TopMetal1 pad
proc topvia {x y} {
    rect m5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    cut 5 $x $y
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
}

proc pin {name layer x y} {
    area $x $y $x $y
    label $name c $layer
    port make
}

# KIT CELLS
# Rows are dicts: edge is the diffusion edge on the rail side, dir is +1 where the gates face up.
# Every device records its source and drain strips {net x ylo yhi} and its gate pads {net x y dir}.

set strips {}
set gates {}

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

# a kit cell with its lower left corner at x y, mirrored in half a and named with its half
proc put {name cell x y {orient 0}} {
    area $x $y $x $y
    getcell $cell [expr {$::side < 0 && $orient == 0 ? "h" : $orient}]
    identify [expr {$::half eq "" ? $name : "${name}_$::half"}]
}

proc cellwidth {kind w l nf} {
    lassign [lindex [kitcell sg13_lv_$kind [list w $w l $l nf $nf guard 0]] 1] x1 y1 x2 y2
    expr {$x2 - $x1}
}

# mos NAME nmos|pmos W L NF ROW U NETS ?centred?
# W is the finger width, U the distance of the inner edge (or with centred = 1, of the centre) from the
# axis. NETS gives s, d and g, or c (a net for each contact) and g (a net for each finger), counted
# from the inner edge.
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
    # separate gate vias crowd metal1, so those gates get a longer contact or a metal1 riser instead.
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

    # placement on the row edge
    set width [expr {$bx2 - $bx1}]
    if {$centred} {set u [expr {$u - $width / 2.0}]}
    set edge [dict get $row edge]
    set y0 [expr {$dir > 0 ? $edge - ($cy - $w / 2.0 - $by1) : $edge - ($cy + $w / 2.0 - $by1)}]
    set x0 [expr {$::side > 0 ? $u : -$u - $width}]
    put $name $cell $x0 $y0

    # contacts and gates from the inner edge, which is the left edge of the cell in both halves
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set v [expr {[lindex $gx 0] + ($k - 0.5) * $pitch}]
        lappend xs [expr {$::side > 0 ? $x0 + $v - $bx1 : $x0 + $bx2 - $v}]
    }
    set gs [lmap v $gx {expr {$::side > 0 ? $x0 + $v - $bx1 : $x0 + $bx2 - $v}}]

    # strips as the generator draws them
    set cdw [expr {$w - 0.14}]
    set ch [expr {$l < 0.42 && $w >= 0.58 ? $cdw - 0.22 : $cdw - 0.01}]
    set reach [expr {max($ch, 0.2) / 2.0 + 0.045}]
    set ymid [expr {$y0 + $cy - $by1}]
    set ygate [expr {$y0 + $gy - $by1}]
    foreach net $cnets x $xs {
        lappend strips [list $net $x [expr {$ymid - $reach}] [expr {$ymid + $reach}]]
        # short strips grow toward the rail to the minimum metal2 area
        if {$reach < 0.36} {rect m2 [expr {$x - 0.1}] $ymid [expr {$x + 0.1}] [expr {$ymid - ($reach + 0.3) * $dir}]}
    }

    # gates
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

    # contacts of the rail net reach the rail on metal1
    if {[dict exists $row rail]} {
        foreach net $cnets x $xs {
            if {$net eq [dict get $row net]} {
                rect m1 [expr {$x - 0.13}] [dict get $row rail] [expr {$x + 0.13}] $ymid
            }
        }
    }
    return [expr {$u + $width}]
}

# contact and gate nets of an interdigitated pair, a letter a or b for each pair of fingers
proc pairnets {pattern s da db ga gb} {
    set c [list $s]
    set g {}
    foreach letter [split $pattern ""] {
        lappend c [set d$letter] $s
        lappend g [set g$letter] [set g$letter]
    }
    return [list c $c g $g]
}

# an NMOS in row N2 and a PMOS centred over it in row P2, their drops on one line
proc stacked {name l w nf wp nfp u nets pnets} {
    set wn [cellwidth nmos $w $l $nf]
    set overhang [expr {max(0.0, ([cellwidth pmos $wp $l $nfp] - $wn) / 2.0)}]
    mos ${name}n nmos $w $l $nf $::n2 [expr {$u + $overhang}] $nets
    mos ${name}p pmos $wp $l $nfp $::p2 [expr {$u + $overhang + $wn / 2.0}] $pnets 1
    return [expr {$u + 2.0 * $overhang + $wn}]
}

# res NAME W L ROW U INNER OUTER
# A horizontal rppd hanging from the row edge. Returns where its inner and outer ends are.
proc res {name w l row u inner outer} {
    lassign [kitcell rppd [list w $w l $l bar 0 guard 0]] cell bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set length [expr {$by2 - $by1}]
    set height [expr {$bx2 - $bx1}]
    set reach [tcl::mathfunc::max {*}[lmap label $labels {expr {abs([lindex $label 2])}}]]
    set edge [dict get $row edge]
    set y0 [expr {[dict get $row dir] > 0 ? $edge : $edge - $height}]
    put $name $cell [expr {$::side > 0 ? $u : -$u - $length}] $y0 90
    set y [expr {$y0 + $height / 2.0}]
    set half [expr {max(($w - 0.14) / 2.0 + 0.045, 0.2)}]
    set ends [list [expr {$u + $length / 2.0 - $reach}] [expr {$u + $length / 2.0 + $reach}]]
    foreach net [list $inner $outer] e $ends {
        set x [X $e]
        rect m2 [expr {$x - 0.2}] [expr {$y - $half}] [expr {$x + 0.2}] [expr {$y + $half}]
        lappend ::strips [list $net $x [expr {$y - $half}] [expr {$y + $half}]]
        if {[dict exists $row rail] && $net eq [dict get $row net]} {
            rect m1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [dict get $row rail]
        }
    }
    return $ends
}

# vres NAME W L X Y BOTTOM TOP
# A vertical rppd at x with its lower end at y. Returns the height of its upper end.
proc vres {name w l x y bottom top} {
    lassign [kitcell rppd [list w $w l $l bar 0 guard 0]] cell bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set reach [tcl::mathfunc::max {*}[lmap label $labels {expr {abs([lindex $label 2])}}]]
    put $name $cell [expr {$x - ($bx2 - $bx1) / 2.0}] [expr {$y + $reach - ($by2 - $by1) / 2.0}]
    set ytop [expr {$y + 2.0 * $reach}]
    foreach net [list $bottom $top] yp [list $y $ytop] {
        rect m2 [expr {$x - 0.2}] [expr {$yp - 0.2}] [expr {$x + 0.2}] [expr {$yp + 0.2}]
        lappend ::strips [list $net $x [expr {$yp - 0.145}] [expr {$yp + 0.145}]]
    }
    return $ytop
}

# mim NAME SIZE U Y
# A cap_cmim with its inner edge at u and its lower edge at y. Returns its box, bottom plate included.
proc mim {name size u y} {
    lassign [kitcell cap_cmim [list w $size l $size]] cell bbox labels
    lassign $bbox bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1}]
    set x0 [expr {$::side > 0 ? $u : -$u - $width}]
    put $name $cell $x0 $y
    list $x0 $y [expr {$x0 + $width}] [expr {$y + $width}]
}

# WIRING
# A track is a metal3 line. It takes a via2 on every strip of its net that it crosses and, with
# gates = 1, a metal2 drop from every gate pad of its net in its span that faces it.
proc track {net y u1 u2 {gates 0}} {
    if {abs($u2 - $u1) < 0.5} {set u2 [expr {$u2 >= $u1 ? $u1 + 0.5 : $u1 - 0.5}]}
    set lo [expr {min([X $u1], [X $u2])}]
    set hi [expr {max([X $u1], [X $u2])}]
    hwire m3 $lo $hi $y
    foreach strip $::strips {
        lassign $strip n x ylo yhi
        if {$n eq $net && $x >= $lo - 0.01 && $x <= $hi + 0.01 && $y >= $ylo + 0.145 && $y <= $yhi - 0.145} {
            cut 2 $x $y
        }
    }
    if {!$gates} return
    foreach gate $::gates {
        lassign $gate n x gy dir
        if {$n eq $net && $x >= $lo - 0.01 && $x <= $hi + 0.01 && ($y - $gy) * $dir > 0 && abs($y - $gy) < 14.5} {
            vwire m2 $x [expr {$gy - 0.05 * $dir}] [expr {$y + 0.05 * $dir}] 0.2
            cut 2 $x $y
        }
    }
}

# metal4 link between tracks, with a via3 at each listed height
set links {}
proc link {u args} {
    set x [X $u]
    set lo [tcl::mathfunc::min {*}$args]
    set hi [tcl::mathfunc::max {*}$args]
    vwire m4 $x $lo $hi
    foreach y $args {cut 3 $x $y}
    lappend ::links [list $x $lo $hi]
}

# metal4 from a track up to a via4 at y
proc rise {u from y} {
    cut 3 [X $u] $from
    vwire m4 [X $u] $from $y
    cut 4 [X $u] $y
    lappend ::links [list [X $u] $from $y]
}

# the first of the distances us whose metal4 link from y1 to y2 keeps the metal4 spacing to every link so far
proc clear {us y1 y2} {
    foreach u $us {
        set free 1
        foreach item $::links {
            lassign $item x lo hi
            if {abs([X $u] - $x) < 0.6 && $lo < max($y1, $y2) + 0.5 && $hi > min($y1, $y2) - 0.5} {set free 0}
        }
        if {$free} {return $u}
    }
    error "no place clear of the metal4 links for a link from $y1 to $y2 among $us"
}

# distances from the axis of the strips or gate pads of a net in this half, nearest first
proc at {net {kind strips}} {
    set us {}
    foreach item [set ::$kind] {
        if {[lindex $item 0] eq $net && [lindex $item 1] * $::side >= 0} {lappend us [expr {abs([lindex $item 1])}]}
    }
    lsort -real $us
}

# the same within one row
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

# leftmost and rightmost strip or gate pad of a net in one row, both halves
proc extent {net row {kinds {strips gates}}} {
    set xs {}
    set current $::side
    foreach ::side {-1 1} {
        foreach kind $kinds {lappend xs {*}[lmap u [near $net $row $kind] {expr {$::side * $u}}]}
    }
    set ::side $current
    ends [lsort -real $xs]
}

proc ends {values} {list [lindex $values 0] [lindex $values end]}

# nearest and farthest strip or gate pad of a net in this half
proc span {net} {ends [lsort -real [concat [at $net] [at $net gates]]]}

# metal1 rail over a row of substrate or well taps
proc rail {net y x1 x2} {
    hwire m1 $x1 $x2 $y 0.6
    if {$net eq "vss"} {set tap psc; set diff psd} else {set tap nsc; set diff nsd}
    rect $tap [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    rect $diff $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}

# START
set top osc_core
load $top -force
drc off

# ROW N1: COMPARATOR NMOS AND BIAS DIODE
array set trip {a resetb b setb}
set n1 [dict create edge 0.75 dir 1 rail 0 net vss]
mos Xdiode nmos 4 0.5 4 $n1 -1.91 {s dfoot d ib_cmp g ib_cmp}
foreach side {-1 1} {
    set c [set half [expr {$side < 0 ? "a" : "b"}]]
    set u [mos Xtail nmos 4 0.5 24 $n1 2.5 "s foot$c d tail$c g ib_cmp"]
    set pair($c) [expr {$u + 0.5}]
    set u [mos Xm1m2 nmos 4 0.5 16 $n1 $pair($c) [pairnets abbaabba tail$c d1$c d2$c cap$c vc]]
    set m3($c) [expr {$u + 0.5}]
    set u [mos Xm3 nmos 4 0.13 2 $n1 $m3($c) "s tail2$c d y$c g d1$c"]
    set m4($c) [expr {$u + 0.8}]
    set u [mos Xm4 nmos 4 0.13 2 $n1 $m4($c) "s tail2$c d m$c g d2$c"]
    set u [mos Xtail2 nmos 4 0.5 12 $n1 [expr {$u + 0.5}] "s foot$c d tail2$c g ib_cmp"]
    set tail2 [lindex [at tail2$c] end]
    set u [mos Xfoot nmos 4 0.13 9 $n1 [expr {$u + 0.5}] "s vss d foot$c g en"]
    set no($c) [expr {$u + 0.5}]
    set edge($c) [mos Xno nmos 2 0.13 2 $n1 $no($c) "c {vss mid$c $trip($c)} g {en y$c}"]
}
set half ""
set width [expr {max($edge(a), $edge(b)) + 2.5}]
set left [expr {-$width + 0.3}]
set right [expr {$width - 0.3}]
rail vss 0 -$width $width

# ROW P1: COMPARATOR PMOS AND LOADS
# Each PMOS sits over its NMOS with the same contact pitch, so that the drops of a pair line up.
set p1 [dict create edge 13.8 dir -1 rail 14.55 net vdd]
foreach side {-1 1} {
    set c [set half [expr {$side < 0 ? "a" : "b"}]]
    res Xr1 1 6 $p1 [expr {$pair($c) - 1.0}] d1$c vdd
    res Xr2 1 6 $p1 [expr {$pair($c) + 6.86}] vdd d2$c
    mos Xp3 pmos 3 0.13 2 $p1 [expr {$m3($c) - 0.31}] "s vdd d y$c g m$c"
    mos Xp4 pmos 2 0.13 2 $p1 [expr {$m4($c) - 0.31}] "s vdd d m$c g m$c"
    set u [mos Xpo pmos 2 0.13 2 $p1 [expr {$no($c) - 0.31}] "c {vdd $trip($c) vdd} g {en y$c}"]
    rect nwell [X [expr {$m3($c) - 0.31}]] 10.49 [X $u] 14.55
}
set half ""
rail vdd 14.55 -$width $width
rect nwell [expr {-$width - 0.3}] 14.1 [expr {$width + 0.3}] 15.0

# COMPARATOR WIRING
# Gate tracks between rows N1 and P1: ib_cmp 5.8, en 6.4, vc 7.0, then per half cap, d1, d2, y, m.
track dfoot 1.2 -1.8 1.8
track ib_cmp 2.4 -0.9 0.9
link -0.88 2.4 5.8
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    track foot$c 1.2 {*}[span foot$c]
    track tail$c 1.8 {*}[span tail$c]
    track tail2$c 1.8 {*}[span tail2$c]
    track d1$c 2.4 {*}[span d1$c]
    track d2$c 3.0 {*}[span d2$c]

    # second stage and output drains up to row P1, the output on to the latch
    foreach net [list y$c m$c $trip($c)] y {3.6 3.6 1.8} gate {9.4 10.0 27.1} {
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
track ib_cmp 5.8 $left $tail2 1
track en 6.4 $left $right 1
track vc 7.0 -[lindex [at vc gates] end] [lindex [at vc gates] end] 1

# ROWS P2 AND N2: OUTPUT SELECT, LATCH AND BRANCH SWITCHES
# The latch halves, output selects and branches of both halves are mirror images. Each PMOS of a
# stacked pair takes the gate order of its NMOS, so both drops land on one track.
set p2 [dict create edge 15.3 dir 1 rail 14.55 net vdd]
set n2 [dict create edge 36.0 dir -1 rail 36.75 net vss]
array set latch {
    a {in resetb self qb other q third en inner qi phase phi delayed resetd mid resetm on phi off phib}
    b {in setb self q other qb third vdd inner qbi phase phib delayed setd mid setm on phib off phi}
}
foreach side {-1 1} {
    set c [set half [expr {$side < 0 ? "a" : "b"}]]
    dict with latch($c) {
        set u [mos Xtgn nmos 1 0.13 1 $n2 29.8 "s cap$c d vosc g $on"]
        mos Xtgp pmos 2 0.13 1 $p2 30.1 "s cap$c d vosc g $off"
        set u [stacked Xphase 0.13 2.25 2 3 2 [expr {$u + 1.4}] "c {vss $phase vss} g {$self $inner}" \
            "c {vdd $phase vdd} g {$self $inner}"]
        set u [stacked Xnand2 0.13 2 2 2 2 [expr {$u + 0.6}] "c {vss n$inner $inner} g {$delayed $other}" \
            "c {vdd $inner vdd} g {$delayed $other}"]
        set u [stacked Xnand3 0.13 3 3 2 3 [expr {$u + 0.6}] "c {vss n2$self n1$self $self} g {$third $other $in}" \
            "c {vdd $self vdd $self} g {$third $other $in}"]
        set u [stacked Xdelay 0.5 0.5 2 0.5 2 [expr {$u + 0.6}] "c {$mid vss $delayed} g {$in $mid}" \
            "c {$mid vdd $delayed} g {$in $mid}"]
        set u [stacked Xreset 0.13 4 2 4 4 [expr {$u + 1.0}] "s vss d cap$c g rst$c" "s vdd d top$c g rst$c"]
        set u [stacked Xd1 0.13 5 2 3 2 [expr {$u + 0.6}] "s stack$c d rst$c g $on" "s vdd d rst$c g $on"]
        set u [stacked Xd2 0.13 5 4 3 2 [expr {$u + 0.6}] "s vss d stack$c g en" "s vdd d rst$c g en"]
        set u [mos Xs2 nmos 4 0.13 2 $n2 [expr {$u + 0.6}] "s vss d bank2$c g band1"]
        set u [mos Xs1 nmos 4 0.13 1 $n2 [expr {$u + 0.6}] "s vss d bank1$c g band0"]
        set u [mos Xs4 nmos 4 0.13 4 $n2 [expr {$u + 0.6}] "s vss d bank4$c g band2"]
        set drop4($c) [lindex [near bank4$c $n2] end]

        # Idle plate shorts and the inverters of their bits. The NMOS gates take the inverted bits on tracks
        # above the band tracks, so no drop of a PMOS gate meets one of an NMOS gate in the same column.
        set u [stacked Xt4 0.13 4 12 4 4 [expr {$u + 0.6}] "s cap$c d bank4$c g band2b$c" "s cap$c d bank4$c g band2"]
        set u [stacked Xt2 0.13 4 6 4 2 [expr {$u + 0.6}] "s cap$c d bank2$c g band1b$c" "s cap$c d bank2$c g band1"]
        set u [stacked Xt1 0.13 4 3 4 1 [expr {$u + 0.6}] "s cap$c d bank1$c g band0b$c" "s cap$c d bank1$c g band0"]
        foreach bit {2 1 0} {
            set u [stacked Xi$bit 0.13 1 1 2 1 [expr {$u + 0.6}] "s vss d band${bit}b$c g band$bit" \
                "s vdd d band${bit}b$c g band$bit"]
        }
        set edge2($c) $u
    }
}
set half ""

# OTA, INTEGRATOR HOLD AND COMPARATOR BIAS FOOTER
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

set width2 [expr {max($edge2(a), $edge2(b)) + 1.8}]
set wide [expr {max($width, $width2 + 0.7)}]
set left2 [expr {-$wide + 0.3}]
set right2 [expr {$wide - 0.3}]
rail vss 36.75 -$wide $wide
rect nwell -$width2 14.1 $width2 21.7

# rows N1 and P1 are narrower, so their rails are carried out to the edge of rows P2 and N2
rail vss 0 -$wide $wide
rail vdd 14.55 -$wide $wide
rect nwell [expr {-$wide - 0.3}] 14.1 [expr {$wide + 0.3}] 15.0

# LATCH, OUTPUT SELECT AND BRANCH WIRING
# Gate tracks between rows P2 and N2, lowest first. The first eight cross the axis, the others serve
# one half, or the OTA between the halves. The phases and latch states alternate with static lines,
# so that no two switching tracks run side by side and each pair sees the same neighbours.
set g2 {q 22.3 band0 22.9 phi 23.5 band1 24.1 phib 24.7 band2 25.3 en 25.9 qb 26.5}
set g2half {in 27.1 delayed 27.7 mid 28.3 inner 28.9 rst 29.5 vdd 30.1}
foreach net {band0 band1 band2 en} {track $net [dict get $g2 $net] $left2 $right2 1}
link [expr {$width - 0.6}] 6.4 [dict get $g2 en]

# The phases and latch states cross the OTA on metal5 and keep metal3 beside it, where their gates
# and drains are.
foreach net {phi phib q qb} {
    set y [dict get $g2 $net]
    foreach side {-1 1} {
        set u [lindex [lsort -real [concat [near $net $n2] [near $net $p2] [near $net $n2 gates] [near $net $p2 gates]]] end]
        if {($net eq "phi" && $side < 0) || ($net eq "phib" && $side > 0)} {set u $right2}
        track $net $y 28.5 $u 1
        stack 3 5 [X 28.5] $y
    }
    set side 1
    hwire m5 -28.5 28.5 $y 0.36
}

foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    dict with latch($c) {
        # output select, the capacitor node down to the comparator and vosc up to the channel
        lassign [near cap$c $n2] tgn reset
        set tgp [lindex [near cap$c $p2] 0]
        set von [lindex [near vosc $n2] 0]
        set vop [lindex [near vosc $p2] 0]
        track cap$c 35.7 $tgn [expr {$tgn - 0.5}]
        track cap$c 15.6 $tgn $tgp
        track cap$c 33.9 $tgn $reset
        track vosc 35.7 $von $vop
        track vosc 16.2 $von $vop
        link $tgn 7.6 15.6 33.9 35.7
        link $vop 16.2 35.7 37.7

        # latch half
        foreach {net y} [list $phase [dict get $g2 $phase] $self [dict get $g2 $self] $inner \
                [dict get $g2half inner] $mid [dict get $g2half mid] $delayed [dict get $g2half delayed]] {
            set x [lindex [near $net $n2] 0]
            set stub [expr {$net eq $mid ? $x - 0.5 : $x + 0.5}]
            track $net 35.7 $x $stub
            if {$net eq $inner} {
                track $net 15.6 [lindex [near $net $p2] 0] $x
            } elseif {$net eq $self} {
                track $net 15.6 {*}[ends [near $net $p2]]
            } else {
                track $net 15.6 $x $stub
            }
            link $x 15.6 $y 35.7
        }

        # branch switch drive
        set x [lindex [near rst$c $n2] 0]
        track rst$c 35.7 $x [expr {$x + 0.5}]
        track rst$c 15.6 {*}[ends [near rst$c $p2]]
        link $x 15.6 [dict get $g2half rst] 35.7
        track stack$c 35.1 {*}[ends [near stack$c $n2]]
        track top$c 15.6 {*}[ends [near top$c $p2]]

        # bank switch drains
        foreach bank {bank1 bank2} {
            set x [lindex [near $bank$c $n2] 0]
            track $bank$c 35.7 $x [expr {$x + 0.5}]
        }
        track bank4$c 35.7 {*}[ends [near bank4$c $n2]]

        # idle plate shorts, each net on a track in both rows and a link between them
        track bank2$c 35.1 {*}[ends [near bank2$c $n2]]
        track bank1$c 34.5 {*}[ends [near bank1$c $n2]]
        track cap$c 33.9 $reset [lindex [near cap$c $n2] end]
        foreach {net y} [list bank4$c 15.6 bank2$c 16.2 bank1$c 16.8 cap$c 17.4] n {35.7 35.1 34.5 33.9} {
            set us [lmap u [lsort -real [concat [near $net $p2] [near $net $n2]]] {
                if {$u < $drop4($c) + 1.0} continue
                set u
            }]
            set u [clear $us $y $n]
            track $net $y {*}[ends [lsort -real [concat [near $net $p2] $u]]]
            link $u $y $n
        }
        foreach bit {0 1 2} y {28.3 28.9 29.5} {
            set x [lindex [near band${bit}b$c $n2] 0]
            track band${bit}b$c 35.7 $x [expr {$x - 0.5}]
            track band${bit}b$c 15.6 $x [expr {$x - 0.5}]
            link [clear [list $x] 15.6 35.7] 15.6 $y 35.7
            track band${bit}b$c $y {*}[span band${bit}b$c] 1
        }

        # gate tracks of this half
        track $in [dict get $g2half in] [lindex [near $in $n2 gates] 0] [lindex [near $in $n1] end] 1
        foreach key {delayed mid inner} {track [set $key] [dict get $g2half $key] {*}[span [set $key]] 1}
        track rst$c [dict get $g2half rst] {*}[span rst$c] 1
        if {$third eq "vdd"} {
            set x [expr {[lindex [near vdd $n2 gates] 0] - 0.6}]
            track vdd [dict get $g2half vdd] [expr {$x + 0.6}] $x 1
            link $x 14.55 [dict get $g2half vdd]
            stack 1 4 [X $x] 14.55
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
link 7.82 7.0 15.6 33.3
link 1.76 1.2 32.7
link [lindex [extent ib_ota $n2 strips] 1] 28.3 35.1
track da 27.1 -0.88 [lindex [extent da $p2 gates] 1] 1
track o1 27.7 2.64 [lindex [extent o1 $p2 gates] 1] 1
track ib_ota 28.3 {*}[extent ib_ota $n2 gates] 1
track vint 28.9 {*}[extent vint $n2 gates] 1
track vref 29.5 {*}[extent vref $n2 gates] 1

# CHANNEL
# Above the rail of row N2: the charge resistors, the integrator and Miller zero resistors and vosc
# on metal3, and the links that go on to the capacitor plates.
set r1top [vres Xr1 0.5 36 12.0 37.7 vosc vint]
set rztop [vres Xrz 0.5 7 -12.0 38.6 o1 zc]
track vosc 37.7 -[lindex [at vosc] end] [lindex [at vosc] end]
track o1 38.6 -12.0 2.64
link 2.64 16.2 27.7 34.5 38.6
foreach side {-1 1} {
    set c [set half [expr {$side < 0 ? "a" : "b"}]]
    set drain [lindex [near top$c $p2] end]
    lassign [res Xr 2 13.6 [dict create edge 37.6 dir 1] [expr {$drain - 14.27}] cap$c top$c] rcap rtop
    track cap$c 38.6 [lindex [near cap$c $n2] 0] $rcap
    track top$c 38.6 $rtop [expr {$rtop + 0.5}]
    link $drain 15.6 38.6
    set u [lindex [near cap$c $n2] 0]
    link $u 35.7 38.6
    rise $u 38.6 39.4
    topvia [X $u] 39.4
}
set half ""

# BANKS
# Per half, C0 and C4 in the lower row and C2 and C1 above, their top plates joined on TopMetal1
set ylow 40.4
foreach side {-1 1} {
    set c [set half [expr {$side < 0 ? "a" : "b"}]]
    set c0 [mim Xc0 15.5 14.0 $ylow]
    set c4 [mim Xc4 22.13 35.7 $ylow]
    set yhigh [expr {[lindex $c4 3] + 1.9}]
    mim Xc2 15.65 14.0 $yhigh
    mim Xc1 11.07 46.76 $yhigh

    # top plates
    vwire m6 [X [lindex [near cap$c $n2] 0]] 39.4 [expr {$ylow + 2.0}] 1.7
    hwire m6 [X 28.0] [X 37.2] [expr {$ylow + 2.0}] 1.7
    vwire m6 [X 21.0] [expr {[lindex $c0 3] - 1.5}] [expr {$yhigh + 1.5}] 1.7
    vwire m6 [X 51.0] [expr {[lindex $c4 3] - 1.5}] [expr {$yhigh + 1.5}] 1.7

    # bottom plates, C0 to the rail and the others to their switches
    stack 1 5 [X 16.0] 36.75
    vwire m5 [X 16.0] 36.75 $ylow 0.8
    set u $drop4($c)
    rise $u 35.7 39.9
    vwire m5 [X $u] 39.9 $ylow 0.8
    set u [lindex [near bank1$c $n2] 0]
    rise $u 35.7 [expr {$yhigh - 0.3}]
    vwire m5 [X $u] [expr {$yhigh - 0.3}] $yhigh 0.8
    set u [lindex [near bank2$c $n2] 0]
    set ybar [expr {$yhigh - 1.05}]
    rise $u 35.7 $ybar
    hwire m5 [X $u] [X 21.0] $ybar 0.4
    vwire m5 [X 21.0] $ybar $yhigh 0.8
}
set half ""

# INTEGRATOR
set side 1
set cint [mim Xc1int 18.8 -10.0 $ylow]
set cc [mim Xcc 10 -5.6 [expr {[lindex $cint 3] + 1.6}]]
rect m5 -2.0 [lindex $cint 3] 2.0 [lindex $cc 1]
rise 7.82 33.3 39.6
vwire m5 7.82 39.6 $ylow 0.8
rise -2.64 28.9 39.4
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
# The ground rails meet at both ends, so the substrate is not their only path.
foreach side {-1 1} {
    set x [X [expr {$wide - 1.3}]]
    stack 1 4 $x 0
    stack 1 4 $x 36.75
    vwire m4 $x 0 36.75
}

# PORTS
# In the order of the subcircuit; the tracks that reach an edge are labelled there.
set side 1
set ports [dict create vref {metal3 0 29.5}]
foreach net {band0 band1 band2 en} {dict set ports $net [list metal3 $left2 [dict get $g2 $net]]}
dict set ports ib_cmp [list metal3 $left 5.8]
dict set ports ib_ota {metal3 0 28.3}
dict set ports phi [list metal3 $left2 [dict get $g2 phi]]
dict set ports phib [list metal3 $right2 [dict get $g2 phib]]
dict set ports vdd [list metal1 $left2 14.55]
dict set ports vss [list metal1 $left2 0]
dict for {net place} $ports {pin $net {*}$place}

# OUTPUT
select top cell
gds write build/layout/osc_core.gds
quit -noprompt
