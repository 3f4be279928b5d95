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
Xc0 cap vss cap_cmim w=19u l=19u  ; 542 fF, about 700 fF with the node and the idle bank
Xc1 cap bank1 cap_cmim w=11.07u l=11.07u  ; Cu = 184 fF, band 7 low end 15 % under 100 MHz at ff_cold
Xc2 cap bank2 cap_cmim w=15.65u l=15.65u  ; 2 Cu
Xc4 cap bank4 cap_cmim w=22.13u l=22.13u  ; 4 Cu
Xs1 bank1 band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u  ; 125 ohm, 20 ps with Cu
Xs2 bank2 band1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.9u  ; scaled with the capacitor
Xs4 bank4 band2 vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=2.32p as=5p pd=17.2u ps=26.5u  ; scaled with the capacitor
.ends osc_branch
