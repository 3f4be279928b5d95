.subckt nand2 a b y vdd vss
Xp_a y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u      ; drain shared with p_b
Xp_b y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u      ; one leg pulls up alone, matches the unit inverter
Xn_a y a stack vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.29p pd=2.96u ps=2.58u    ; 2x unit n for the two-high stack
Xn_b stack b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
.ends nand2
