.subckt comparator inp inn nbias en outb vdd vss

* PREAMPLIFIER
* Diode loads hold d1 and d2 near their balance level, so the input ramp only has to move them a little
Xtail tail nbias vss vss sg13_lv_nmos w=24u l=1u ng=4 ad=3.48p as=7.5p pd=25.2u ps=38.5u  ; 6x the 4u/1u bias diode, 120 uA
Xm1 d1 inp tail vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; 2x min L for flicker
Xm2 d2 inn tail vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; matches Xm1
Xl1 d1 d1 vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; Vsg near 0.6 V leaves Xm1 headroom at vc = 0.9 VDD
Xl2 d2 d2 vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; matches Xl1
Xw_tail tail vss cparasitic c=2f
Xw_d1 d1 vss cparasitic c=2f
Xw_d2 d2 vss cparasitic c=2f

* GAIN STAGE
* y rises when inp passes inn. Xp2a is wider than its mirror share, so y trips shortly before balance and
* the integrator takes up the offset in vc
Xp2a y d1 vdd vdd sg13_lv_pmos w=9u l=0.26u ng=2 ad=1.3p as=4.32p pd=9.58u ps=19.9u  ; 1.5x Xl1, 90 uA at balance against a 50 uA sink
Xn4 y nbias vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u  ; 2.5x the bias diode, 50 uA
Xw_y y vss cparasitic c=2f

* GATED OUTPUT
* outb stays high while en is low, when the bias is off and y is undefined
Xpo1 outb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; equal rise and fall with the stacked pull-down
Xpo2 outb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xpo1
Xno1 outb y mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; stacked pair, fast fall sets the latch
Xno2 mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xno1
Xw_mid mid vss cparasitic c=1f
.ends comparator
