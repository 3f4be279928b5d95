.subckt ota_miller inp inn ib out vdd vss

* BIAS
Xdiode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; takes the 10 uA input, long L for matching
Xtail tail ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; 1:1, 10 uA
Xw_ib ib vss cparasitic c=3f
Xw_tail tail vss cparasitic c=2f

* INPUT STAGE
* inn is on the diode side, so out rises with inp
Xma da inn tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u  ; weak inversion for gm at 5 uA, 4x min L for flicker
Xmb o1 inp tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u  ; matches Xma
Xla da da vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; long L, low load noise
Xlb o1 da vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; matches Xla
Xw_da da vss cparasitic c=2f
Xw_o1 o1 vss cparasitic c=2f

* OUTPUT STAGE
Xp2 out o1 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; about 30 uA at the first stage's balance
Xn2 out ib vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=1.74p as=5.76p pd=12.6u ps=25.9u  ; 3x the diode, 30 uA
Xw_out out vss cparasitic c=3f

* MILLER COMPENSATION
Xrz o1 zc vss rppd w=0.5u l=7u b=0  ; 3.7 kohm, about 1/gm of Xp2, puts the zero in the left half-plane
Xcc zc out cap_cmim w=10u l=10u  ; 150 fF, GBW near 120 MHz
Xw_zc zc vss cparasitic c=1f
.ends ota_miller
