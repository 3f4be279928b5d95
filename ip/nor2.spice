.subckt nor2 a b y vdd vss
Xp_a stack a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.96p pd=4.58u ps=4.96u    ; 2x unit p for the two-high stack
Xp_b y b stack vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.58p pd=4.96u ps=4.58u
Xn_a y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.24p pd=1.58u ps=1.96u   ; unit n, drain shared with n_b
Xn_b y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.24p pd=1.58u ps=1.96u
.ends nor2
