.subckt comparator inp inn nbias en outb vdd vss

* PREAMPLIFIER
* Resistor loads drop only about 0.3 V, so the input pair stays saturated with inn close to vdd
Xtail tail nbias vss vss sg13_lv_nmos w=24u l=1u ng=4 ad=3.48p as=7.5p pd=25.2u ps=38.5u  ; 6x the 4u/1u bias diode, 120 uA
Xm1 d1 inp tail vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; 2x min L for flicker
Xm2 d2 inn tail vss sg13_lv_nmos w=8u l=0.26u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; matches Xm1
Xr1 vdd d1 vss rppd w=1u l=15u b=0  ; 4.5 kohm, 0.27 V at 60 uA, gain near 4
Xr2 vdd d2 vss rppd w=1u l=15u b=0  ; matches Xr1
Xw_tail tail vss cparasitic c=2f
Xw_d1 d1 vss cparasitic c=2f
Xw_d2 d2 vss cparasitic c=2f

* SECOND STAGE
* y rises when inp passes inn. Xp3 is 1.5x its mirror diode, so y trips a few mV before balance and the
* integrator takes up the offset in vc
Xtail2 tail2 nbias vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=1.74p as=5.76p pd=12.6u ps=25.9u  ; 3x the bias diode, 60 uA
Xm3 y d1 tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u  ; min L, gates load d1 lightly
Xm4 m d2 tail2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u  ; matches Xm3
Xp3 y m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; 1.5x Xp4
Xp4 m m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u  ; mirror diode, 30 uA at balance
Xw_tail2 tail2 vss cparasitic c=1f
Xw_m m vss cparasitic c=1f
Xw_y y vss cparasitic c=2f

* GATED OUTPUT
* outb stays high while en is low, when the bias is off and y is undefined
Xpo1 outb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; equal rise and fall with the stacked pull-down
Xpo2 outb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xpo1
Xno1 outb y mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; stacked pair, fast fall sets the latch
Xno2 mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xno1
Xw_mid mid vss cparasitic c=1f
.ends comparator
