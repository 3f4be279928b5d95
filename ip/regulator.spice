.subckt regulator en regulate preset ib vddc vdd vss

* CONTROL
* on is en and regulate. With on low every pull-down below holds the pass gate at vss, so the core sits on VDD less
* the pass device's drop, and the amplifier, its bias and both dividers draw nothing.
Xnand_pa on_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xnand_pb on_b regulate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xnand_na on_b en nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xnand_nb nand_mid regulate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xon_p on on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xon_n on on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xenb_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xenb_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u
Xplate_on_p plate_on enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u    $ drives the plate switch's 0.4 pF
Xplate_on_n plate_on enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u

* BIAS
Xbias_diode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u             $ takes the 10 uA from the bias
Xbias_copy bias_mid ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u         $ 2.5 uA
Xbias_switch pb on bias_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xbias_pdiode pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xbias_off pb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u          $ shuts the tail

* TARGET
* 0.4 VDD from ten equal rppd units, low-passed by filter_r and filter_c near 10 kHz. While preset is high the
* preset switch shorts filter_r and the divider's 100 kOhm Thevenin resistance alone charges filter_c.
Xtarget_r1 vdd t1 vss rppd w=0.5u l=81.5u b=0                                     $ 42 kOhm units, 2.7 uA
Xtarget_r2 t1 t2 vss rppd w=0.5u l=81.5u b=0
Xtarget_r3 t2 t3 vss rppd w=0.5u l=81.5u b=0
Xtarget_r4 t3 t4 vss rppd w=0.5u l=81.5u b=0
Xtarget_r5 t4 t5 vss rppd w=0.5u l=81.5u b=0
Xtarget_r6 t5 tap vss rppd w=0.5u l=81.5u b=0
Xtarget_r7 tap t7 vss rppd w=0.5u l=81.5u b=0
Xtarget_r8 t7 t8 vss rppd w=0.5u l=81.5u b=0
Xtarget_r9 t8 t9 vss rppd w=0.5u l=81.5u b=0
Xtarget_r10 t9 tfoot vss rppd w=0.5u l=81.5u b=0
Xtarget_foot tfoot on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u   $ same as sense_foot, so the two ratios shift alike
Xfilter_r tap target vss rhigh w=0.5u l=3380u b=0                                 $ 10 MOhm
Xfilter_c target vss cap_cmim w=31.6u l=31.6u                                     $ 1.5 pF
Xpreset target preset tap vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* SENSE
* 4/9 of vddc from nine units of the target's kind. The plates make the divider flat, so that the 93 kOhm source
* adds no pole inside the loop, and they shunt the resistors' noise above 1 MHz.
Xsense_r1 vddc s1 vss rppd w=0.5u l=81.5u b=0
Xsense_r2 s1 s2 vss rppd w=0.5u l=81.5u b=0
Xsense_r3 s2 s3 vss rppd w=0.5u l=81.5u b=0
Xsense_r4 s3 s4 vss rppd w=0.5u l=81.5u b=0
Xsense_r5 s4 sense vss rppd w=0.5u l=81.5u b=0
Xsense_r6 sense s6 vss rppd w=0.5u l=81.5u b=0
Xsense_r7 s6 s7 vss rppd w=0.5u l=81.5u b=0
Xsense_r8 s7 s8 vss rppd w=0.5u l=81.5u b=0
Xsense_r9 s8 sfoot vss rppd w=0.5u l=81.5u b=0
Xsense_foot sfoot on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xsense_ct1 vddc sense cap_cmim w=23.1u l=23.1u                                    $ 0.8 pF units, 4 over 5
Xsense_ct2 vddc sense cap_cmim w=23.1u l=23.1u
Xsense_ct3 vddc sense cap_cmim w=23.1u l=23.1u
Xsense_ct4 vddc sense cap_cmim w=23.1u l=23.1u
Xsense_cb1 sense vss cap_cmim w=23.1u l=23.1u
Xsense_cb2 sense vss cap_cmim w=23.1u l=23.1u
Xsense_cb3 sense vss cap_cmim w=23.1u l=23.1u
Xsense_cb4 sense vss cap_cmim w=23.1u l=23.1u
Xsense_cb5 sense vss cap_cmim w=23.1u l=23.1u

* ERROR AMPLIFIER
* A PMOS pair, since the inputs sit at 0.4 VDD. sense is on the output side, so o1 falls as vddc rises.
Xtail tail pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 ad=1.45p as=4.8p pd=10.58u ps=21.92u               $ 6 uA
Xpair_a d1 target tail tail sg13_lv_pmos w=20u l=1u ng=2 ad=2.9p as=9.6p pd=20.58u ps=41.92u        $ weak inversion, large area against flicker
Xpair_b o1 sense tail tail sg13_lv_pmos w=20u l=1u ng=2 ad=2.9p as=9.6p pd=20.58u ps=41.92u
Xload_a d1 d1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xload_b o1 d1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xo1_off o1 on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u

* LAG COMPENSATION
* Above the zero of lag_r and lag_c the amplifier's gain falls to gm times lag_r, near 4, and the output
* capacitor sets the crossing.
Xlag_r o1 lag vss rppd w=0.5u l=87.3u b=0                                         $ 45 kOhm
Xlag_c lag vss cap_cmim w=51.6u l=51.6u                                           $ 4 pF, zero near 0.9 MHz

* GATE DRIVER
* The pass device's gate hangs from a PMOS diode on VDD, so it follows VDD above the loop's bandwidth and only
* the pass device's output conductance couples VDD to vddc. The driver's current is the gate drive, 18 uA at
* 1.5 mA of load.
Xdriver pg o1 vss vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
Xgate_diode pg pg diode_top vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=1.74p as=5.76p pd=12.58u ps=25.92u   $ 1/83 of the pass device
Xgate_switch diode_top on_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
Xgate_off pg on_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u             $ bypass and off, pass fully on

* PASS DEVICE
Xpass vddc pg vdd vdd sg13_lv_pmos w=1000u l=0.13u ng=100 ad=145p as=151.7p pd=1029u ps=1050u

* OUTPUT CAPACITOR
* PMOS plates in their own n-well on vddc. The gate plate goes to vss through plate_switch while en is high and
* floats while en is low, so the oxide does not leak in the off state.
Xcout1 vddc plate vddc vddc sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout2 vddc plate vddc vddc sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout3 vddc plate vddc vddc sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout4 vddc plate vddc vddc sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xplate_switch plate plate_on vss vss sg13_lv_nmos w=200u l=0.13u ng=20 ad=29p as=35.7p pd=205.8u ps=227.1u

.ends regulator
