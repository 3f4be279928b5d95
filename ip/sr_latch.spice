.subckt sr_latch setb resetb en phi phib vdd vss

* CROSS-COUPLED NAND3 PAIR
* q has a third input tied high so that both halves see the same stack
Xpq1 q setb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; 2x nmos mobility ratio
Xpq2 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xpq1
Xpq3 q vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; off, matches the en device of qb
Xnq1 q setb nq1 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; stack of 3, 1.5x a single pull-down
Xnq2 nq1 qb nq2 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; same as Xnq1
Xnq3 nq2 vdd vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; same as Xnq1
Xpb1 qb resetb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; mirror of Xpq1
Xpb2 qb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; mirror of Xpq2
Xpb3 qb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; holds qb high and phi low while en is low
Xnb1 qb resetb nb1 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; mirror of Xnq1
Xnb2 nb1 q nb2 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; mirror of Xnq2
Xnb3 nb2 en vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; mirror of Xnq3

* OUTPUT BUFFERS
* Each output is driven by two shorted halves, one from each side of the latch. A set trip reaches
* both halves of phi after three gates and a reset trip after two and four, so both edges of phi and
* phib land three gates after their trip. With half-size pull-downs phi still fell 36 ps later after its trip
* than it rose, and phi and phib overlapped, which put the duty at 50.7 %.
Xpqi1 qi q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; drives one half driver
Xpqi2 qi resetd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xpqi1
Xnqi1 qi q nqi vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; stack of 2, as fast as a 1u inverter
Xnqi2 nqi resetd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xnqi1
Xpqbi1 qbi qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xpqi1
Xpqbi2 qbi setd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xpqi1
Xnqbi1 qbi qb nqbi vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xnqi1
Xnqbi2 nqbi setd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xnqi1
Xpphi1 phi qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; half of 6u, phi drives two switch drivers, two TGs and 15 fF outside
Xnphi1 phi qb vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=1.08p as=1.08p pd=5.46u ps=5.46u  ; 3/4 of the pmos, so phi falls as soon after its trip as it rises
Xpphi2 phi qi vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; same as Xpphi1
Xnphi2 phi qi vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=1.08p as=1.08p pd=5.46u ps=5.46u  ; same as Xnphi1
Xpphib1 phib q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; same as Xpphi1
Xnphib1 phib q vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=1.08p as=1.08p pd=5.46u ps=5.46u  ; same as Xnphi1
Xpphib2 phib qbi vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; same as Xpphi1
Xnphib2 phib qbi vss vss sg13_lv_nmos w=2.25u l=0.13u ng=1 ad=1.08p as=1.08p pd=5.46u ps=5.46u  ; same as Xnphi1

* STUCK-STATE RELEASE
* With both comparators tripped (vc pulled to the floor at start-up) q and qb are both high and the two
* halves of each output would fight at mid-rail, with both branches half charged. Delayed copies of
* setb and resetb then force qi and qbi high, so phi and phib go low and both branches are emptied.
* The delay keeps the normal reset edge on q, since the copies arrive after q has already switched.
Xprd1 resetm resetb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; long L, slow on purpose
Xnrd1 resetm resetb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; same as Xprd1
Xprd2 resetd resetm vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; same as Xprd1
Xnrd2 resetd resetm vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; same as Xprd1
Xpsd1 setm setb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; same as Xprd1
Xnsd1 setm setb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; same as Xprd1
Xpsd2 setd setm vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; same as Xprd1
Xnsd2 setd setm vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u  ; same as Xprd1
.ends sr_latch
