.subckt osc_branch phase en band0 band1 band2 cap vdd vss

* SWITCH DRIVE
* reset is high unless phase and en are both high
Xpd1 reset phase vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; drives 30 fF of switch gates in 40 ps
Xpd2 reset en vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 ad=0.87p as=2.88p pd=6.58u ps=13.9u  ; same as Xpd1
Xnd1 reset phase stack vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u  ; switch-on edge, the time from phi to the ramp is not cancelled
Xnd2 stack en vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=6.25p pd=21.2u ps=32.5u  ; 2x Xnd1, en is static so its gate load costs no delay

* CHARGE PATH
Xps top reset vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; about 100 ohm, small share of R so corners move R little
Xr top cap vss rppd w=2u l=13.6u b=0  ; 1.8 kohm, with the switch R = 1.9 kohm

* RESET
Xnr cap reset vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; 60 ohm, empties the code 7 bank well inside a half-period

* CAPACITOR AND BANK
Xc0 cap vss cap_cmim w=15.5u l=15.5u  ; 360 fF, the channels of the idle plate shorts add some 180 fF at code 0
Xc1 cap bank1 cap_cmim w=11.07u l=11.07u  ; Cu = 184 fF, band 7 low end 15 % under 100 MHz at ff_cold
Xc2 cap bank2 cap_cmim w=15.65u l=15.65u  ; 2 Cu
Xc4 cap bank4 cap_cmim w=22.13u l=22.13u  ; 4 Cu
Xs1 bank1 band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; 125 ohm, 20 ps with Cu
Xs2 bank2 band1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; scaled with the capacitor
Xs4 bank4 band2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; scaled with the capacitor

* IDLE PLATE SHORTS
* Each idle plate is shorted to the cap node, so no plate floats on the off switch's leakage. The PMOS takes the
* bit itself, so the short closes as the bank switch opens. Sized at ss, 1.14 V, -40 C with the node at mid-rail,
* where the NMOS does most of the work: Ron times the bit's capacitor 0.67 ns.
Xi0p band0b band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; static, 2x n as in ip/inverter
Xi0n band0b band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u  ; static, 1 um keeps its gate drop clear of its strips
Xi1p band1b band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xi0p
Xi1n band1b band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u  ; same as Xi0n
Xi2p band2b band2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u  ; same as Xi0p
Xi2n band2b band2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u  ; same as Xi0n
Xt1n bank1 band0b cap vss sg13_lv_nmos w=12u l=0.13u ng=3 ad=3.08p as=3.08p pd=17.5u ps=17.5u  ; 3.7 kohm with Xt1p, 0.67 ns with Cu
Xt1p bank1 band0 cap vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; a third of Xt1n, for the top of the ramp
Xt2n bank2 band1b cap vss sg13_lv_nmos w=24u l=0.13u ng=6 ad=3.48p as=6.16p pd=25.7u ps=35.1u  ; 2x Xt1n for 2 Cu
Xt2p bank2 band1 cap vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; 2x Xt1p
Xt4n bank4 band2b cap vss sg13_lv_nmos w=48u l=0.13u ng=12 ad=6.96p as=9.64p pd=51.5u ps=60.8u  ; 4x Xt1n for 4 Cu
Xt4p bank4 band2 cap vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; 4x Xt1p
.ends osc_branch
