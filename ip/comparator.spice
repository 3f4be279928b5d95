.subckt comparator inp inn nbias en outb vdd vss

* PREAMPLIFIER
* vc runs from 0.53 VDD (code 0, 0.42 VDD, slow corners) to 0.85 VDD (code 7, 0.58 VDD). The pair and its tail
* are wide, so that the tail keeps its saturation voltage below vc less Vgs at the low end, and the loads drop
* only 0.16 V at balance, so that the pair stays saturated at the high end with the low Vth of hot, fast corners.
Xtail tail nbias foot vss sg13_lv_nmos w=96u l=0.5u ng=24 ad=13.9p as=16.6p pd=103u ps=112u  ; 6x the bias diode in 4 um fingers like it, 180 uA at a low saturation voltage
Xm1 d1 inp tail vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=4.64p as=7.32p pd=34.3u ps=43.7u  ; low Vgs, L=0.5u sits below the reverse short-channel Vth bump
Xm2 d2 inn tail vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=4.64p as=7.32p pd=34.3u ps=43.7u  ; matches Xm1
Xr1 vdd d1 vss rppd w=1u l=6u b=0  ; 1.8 kohm, 0.16 V at 90 uA
Xr2 vdd d2 vss rppd w=1u l=6u b=0  ; matches Xr1

* SECOND STAGE
* y rises when inp passes inn. Xp3 is 1.5x its mirror diode, so y trips a few mV before balance and the
* integrator takes up the offset in vc
Xtail2 tail2 nbias foot vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=6.96p as=9.64p pd=51.5u ps=60.8u  ; 3x the bias diode in 4 um fingers, 90 uA
Xm3 y d1 tail2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; min L, low Vgs keeps tail2 saturated
Xm4 m d2 tail2 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; matches Xm3
Xp3 y m vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; 1.5x Xp4
Xp4 m m vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.92p pd=4.58u ps=9.92u  ; mirror diode, 45 uA at balance

* FOOTER
* With en low the tails see no gate drive but the whole supply across them, and their width leaks 17 uA at ff,
* 1.14 V, 125 C. The footer stacks an off device under them. The bias diode in osc_core has a footer of a ninth of
* this width for a ninth of the current, so the mirror sees the same drop on both sides.
Xfoot foot en vss vss sg13_lv_nmos w=36u l=0.13u ng=9 ad=6.56p as=6.56p pd=43.3u ps=43.3u  ; about 5 mV at 270 uA, leaks only through the stack when off

* GATED OUTPUT
* outb stays high while en is low, when the bias is off and y is undefined
Xpo1 outb y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; equal rise and fall with the stacked pull-down
Xpo2 outb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xpo1
Xno1 outb y mid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; stacked pair, fast fall sets the latch
Xno2 mid en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xno1
.ends comparator
