.subckt ota_miller inp inn ib en out vdd vss

* BIAS
Xdiode ib ib dfoot vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; takes the 10 uA input, long L for matching
Xtail tail ib foot vss sg13_lv_nmos w=16u l=1u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; 1:1, 10 uA, wide for a low saturation voltage

* INPUT STAGE
* inn is on the diode side, so out rises with inp. The inputs sit at 0.42 to 0.58 VDD. The wide pair keeps the
* tail saturated at 0.42 VDD when cold, and the wide loads keep da and o1 high enough for the pair at 0.58 VDD when hot.
Xma da inn tail vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=4.64p as=7.32p pd=34.3u ps=43.7u  ; weak inversion at 5 uA, 4x min L for flicker
Xmb o1 inp tail vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=4.64p as=7.32p pd=34.3u ps=43.7u  ; matches Xma
Xla da da vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; long L, low load noise, low Vsg
Xlb o1 da vdd vdd sg13_lv_pmos w=16u l=1u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; matches Xla

* OUTPUT STAGE
Xp2 out o1 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8 ad=6.96p as=11p pd=50.3u ps=63.7u  ; 6x the W/L of Xla, carries what Xn2 sinks
Xn2 out ib foot vss sg13_lv_nmos w=48u l=1u ng=12 ad=6.96p as=9.64p pd=51.5u ps=60.8u  ; 3x the diode in 4 um fingers like it, about 40 uA with its drain at vc

* FOOTERS
* With en low, vc is held at vdd and the output device and the tail leak 2.5 uA at ff, 1.14 V, 125 C. The footers
* stack an off device under them. The diode has its own, a fifth of the width for a fifth of the current, since a
* shared source node would lift and leak back through the diode into the bias's pull-down on ib.
Xfoot foot en vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.24p as=4.24p pd=26.1u ps=26.1u  ; about 2 mV at 50 uA
Xdfoot dfoot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; the diode's 10 uA at the same drop

* MILLER COMPENSATION
Xrz o1 zc vss rppd w=0.5u l=7u b=0  ; 3.7 kohm, above 1/gm of Xp2, so the zero sits in the left half-plane
Xcc zc out cap_cmim w=10u l=10u  ; 150 fF, GBW near 120 MHz
.ends ota_miller
