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
Xw_q q vss cparasitic c=2f
Xw_qb qb vss cparasitic c=2f
Xw_nq1 nq1 vss cparasitic c=1f
Xw_nq2 nq2 vss cparasitic c=1f
Xw_nb1 nb1 vss cparasitic c=1f
Xw_nb2 nb2 vss cparasitic c=1f

* OUTPUT BUFFERS
Xpphi phi qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; drives two switch drivers, two TGs and 15 fF outside
Xnphi phi qb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; half the pmos
Xpphib phib q vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; same as Xpphi
Xnphib phib q vss vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.44p as=1.44p pd=6.96u ps=6.96u  ; same as Xnphi
.ends sr_latch
