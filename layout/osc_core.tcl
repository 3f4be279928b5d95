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

# mos NAME nmos|pmos W L NF ROW U NETS
# W is the finger width and U the distance of the inner edge from the axis. NETS gives s, d and g, or
# c (one net for each contact) and g (one net for each finger), both counted from the inner edge.
proc mos {name kind w l nf row u nets} {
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
    set edge [dict get $row edge]
    set y0 [expr {$dir > 0 ? $edge - ($cy - $w / 2.0 - $by1) : $edge - ($cy + $w / 2.0 - $by1)}]
    set x0 [expr {$::side > 0 ? $u : -$u - $width}]
    put $cell $bbox $x0 $y0

    # contacts and gates from the inner edge
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} {
        set v [expr {[lindex $gx 0] + ($k - 0.5) * $pitch}]
        lappend xs [expr {$::side > 0 ? $x0 + $v - $bx1 : $x0 + $bx2 - $v}]
    }
    set gs [lmap v $gx {expr {$::side > 0 ? $x0 + $v - $bx1 : $x0 + $bx2 - $v}}]
    if {$::side < 0} {set xs [lreverse $xs]; set gs [lreverse $gs]}

    # strip and gate pad extents, as the generator draws them
    set cdw [expr {$w - 0.14}]
    set ch [expr {$l < 0.42 && $w >= 0.58 ? $cdw - 0.22 : $cdw - 0.01}]
    set half [expr {max($ch, 0.2) / 2.0 + 0.045}]
    set ymid [expr {$y0 + $cy - $by1}]
    set ygate [expr {$y0 + $gy - $by1}]
    foreach net $cnets x $xs {
        lappend strips [list $net $x [expr {$ymid - $half}] [expr {$ymid + $half}]]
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
# A horizontal rppd hanging from the row edge, with the nets of its inner and outer ends.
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
    return [expr {$u + $length}]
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
        if {$n eq $net && $x >= $lo - 0.01 && $x <= $hi + 0.01 && ($y - $gy) * $dir > 0 && abs($y - $gy) < 8} {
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
array set out {a resetb b setb}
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
    set u [mos Xno nmos 2 0.13 2 $n1 $no($c) "c {vss mid$c $out($c)} g {en y$c}"]
    set edge($c) $u
}
set width [expr {max($edge(a), $edge(b)) + 1.5}]
rail vss 0 -$width $width

# ROW P1: COMPARATOR PMOS AND LOADS
set p1 [dict create edge 13.8 dir -1 rail 14.55 net vdd]
foreach side {-1 1} {
    set c [expr {$side < 0 ? "a" : "b"}]
    set u [res Xr1 1 6 $p1 [expr {$pair($c) - 1.0}] d1$c vdd]
    res Xr2 1 6 $p1 [expr {$u + 1.0}] vdd d2$c

    # each PMOS sits over its NMOS partner with the same contact pitch, so their drops line up
    mos Xp3 pmos 3 0.13 2 $p1 [expr {$m3($c) - 0.31}] "s vdd d y$c g m$c"
    mos Xp4 pmos 2 0.13 2 $p1 [expr {$m4($c) - 0.31}] "s vdd d m$c g m$c"
    set u [mos Xpo pmos 2 0.13 2 $p1 [expr {$no($c) - 0.31}] "c {vdd $out($c) vdd} g {en y$c}"]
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

    # drains of the second stage and the output stack up to the PMOS row
    set yd [lindex [at y$c] 0]
    set md [lindex [at m$c] 0]
    set od [lindex [at $out($c)] 0]
    track y$c 3.6 $yd [expr {$yd + 0.3}]
    track m$c 3.6 $md [expr {$md + 0.3}]
    track $out($c) 1.8 $od [expr {$od + 0.3}]
    track y$c 12.7 [lindex [at y$c] 1] $yd
    track m$c 12.7 [lindex [at m$c] 1] $md
    track $out($c) 12.7 [lindex [at $out($c)] 1] $od
    link $yd 3.6 9.4 12.7
    link $md 3.6 10.0 12.7
    link $od 1.8 12.7

    # loads
    set r1 [lindex [at d1$c] 0]
    set r2 [lindex [at d2$c] end]
    track d1$c 13.3 $r1 [expr {$r1 + 0.3}]
    track d2$c 13.3 $r2 [expr {$r2 - 0.3}]
    link $r1 2.4 8.2 13.3
    link $r2 3.0 8.8 13.3

    # gates
    set cap [expr {$pair($c) + 7.0}]
    track cap$c 7.6 $pair($c) [expr {$pair($c) + 14.4}] 1
    track d1$c 8.2 {*}[span d1$c] 1
    track d2$c 8.8 {*}[span d2$c] 1
    track y$c 9.4 {*}[span y$c] 1
    track m$c 10.0 {*}[span m$c] 1
}
set side 1
track ib_cmp 5.8 -$tail2 $tail2 1
track vc 6.4 -[lindex [at vc gates] end] [lindex [at vc gates] end] 1
track en 7.0 -$edge(b) $edge(b) 1

# OUTPUT
select top cell
gds write build/layout/osc_core.gds
quit -noprompt
