.subckt aoi22 a1 a2 b1 b2 y vdd vss
Xp_a1 upper a1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.96p pd=4.58u ps=4.96u   ; 2x unit p for the two-high stack
Xp_a2 upper a2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.96p pd=4.58u ps=4.96u
Xp_b1 y b1 upper vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.58p pd=4.96u ps=4.58u
Xp_b2 y b2 upper vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.58p pd=4.96u ps=4.58u
Xn_a1 y a1 stack_a vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.29p pd=2.96u ps=2.58u   ; 2x unit n for the two-high stack
Xn_a2 stack_a a2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
Xn_b1 y b1 stack_b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.29p pd=2.96u ps=2.58u
Xn_b2 stack_b b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
.ends aoi22
