.subckt nand3 a b c y vdd vss
Xp_a y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u      ; one leg pulls up alone
Xp_b y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
Xp_c y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
Xn_a y a stack1 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.672p as=0.406p pd=3.76u ps=3.38u    ; under 3x unit n, keeps input load down
Xn_b stack1 b stack2 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.406p pd=3.38u ps=3.38u
Xn_c stack2 c vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.672p pd=3.38u ps=3.76u
.ends nand3
