.subckt inverter a y vdd vss
Xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u      ; 2x n for about equal edges
Xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u    ; unit n
.ends inverter
