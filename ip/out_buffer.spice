.subckt out_buffer in out vdd vss

* TAPER
* Four stages with a fanout near 3.2 each carry the 100 fF load back to about 1 fF at in,
* the least total delay for an even chain, so that out stays in phase with in.
Xstage1_p stage1 in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.288p as=0.288p pd=2.16u ps=2.16u      ; small input load on the latch
Xstage1_n stage1 in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u
Xstage2_p stage2 stage1 vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=1 ad=0.864p as=0.864p pd=4.56u ps=4.56u   ; 3x stage1
Xstage2_n stage2 stage1 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 ad=0.432p as=0.432p pd=2.76u ps=2.76u
Xstage3_p stage3 stage2 vdd vdd sg13_lv_pmos w=5.6u l=0.13u ng=2 ad=0.812p as=2.688p pd=6.18u ps=13.12u   ; 3.1x stage2
Xstage3_n stage3 stage2 vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 ad=0.406p as=1.344p pd=3.38u ps=7.52u
Xout_p out stage3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=5p pd=17.16u ps=26.5u              ; 2.9x stage3, about 3x its own gate load at out
Xout_n out stage3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u

* WIRE LOADS
Xw_stage1 stage1 vss cparasitic c=1f
Xw_stage2 stage2 vss cparasitic c=1f
Xw_stage3 stage3 vss cparasitic c=2f
.ends out_buffer
