.subckt tgate a b on onb vdd vss
Xn a on b vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u  ; passes the low part of the ramp
Xp a onb b vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; 2x nmos for the top near vc
.ends tgate
