.subckt regulator en regulate preset ib vddc vdd vss

* CONTROL
* on is en and regulate. With on low the pull-downs hold the pass gate at vss, so the core sits on VDD less the pass
* device's drop, and the amplifier, its bias and both dividers draw nothing.
Xnand_pa on_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xnand_pb on_b regulate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xnand_na on_b en nand_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xnand_nb nand_mid regulate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xon_p on on_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xon_n on on_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xpresetb_p presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xpresetb_n presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u

* BIAS
Xbias_diode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u             $ takes the 10 uA from the bias
Xbias_copy bias_mid ib vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u       $ 1.25 uA
Xbias_switch pb on bias_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xbias_pdiode pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xbias_off pb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u          $ shuts the tail

* TARGET
* 0.4 VDD from ten equal rppd units, low-passed by filter_r and filter_c, 31 dB down at 200 kHz. While preset is
* high the preset gate shorts filter_r.
Xtarget_r1 vdd t1 vss rppd w=0.5u l=163.2u b=0                                     $ 84 kOhm units, 1.35 uA
Xtarget_r2 t1 t2 vss rppd w=0.5u l=163.2u b=0
Xtarget_r3 t2 t3 vss rppd w=0.5u l=163.2u b=0
Xtarget_r4 t3 t4 vss rppd w=0.5u l=163.2u b=0
Xtarget_r5 t4 t5 vss rppd w=0.5u l=163.2u b=0
Xtarget_r6 t5 tap vss rppd w=0.5u l=163.2u b=0
Xtarget_r7 tap t7 vss rppd w=0.5u l=163.2u b=0
Xtarget_r8 t7 t8 vss rppd w=0.5u l=163.2u b=0
Xtarget_r9 t8 t9 vss rppd w=0.5u l=163.2u b=0
Xtarget_r10 t9 tfoot vss rppd w=0.5u l=163.2u b=0
Xtarget_foot tfoot on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u   $ same as sense_foot, so both ratios shift alike
Xfilter_r tap target vss rhigh w=0.5u l=3380u b=0                                 $ 10 MOhm
Xfilter_c target vss cap_cmim w=44.7u l=44.7u                                     $ 3 pF, corner near 5 kHz
Xpreset_n target preset tap vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xpreset_p target presetb tap tap sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u     $ own n-well on tap, so no junction leaks into filter_r

* TARGET PRESET
* The target starts at VDD, above the pair's input range, and the divider alone would take some 3 us to bring
* filter_c into it. While preset is high a string of the same ratio, 24 uA from VDD, drives the tap.
Xfast_r1 vdd f1 vss rppd w=1u l=18.9u b=0                                         $ 4.96 kOhm units
Xfast_r2 f1 f2 vss rppd w=1u l=18.9u b=0
Xfast_r3 f2 f3 vss rppd w=1u l=18.9u b=0
Xfast_r4 f3 f4 vss rppd w=1u l=18.9u b=0
Xfast_r5 f4 f5 vss rppd w=1u l=18.9u b=0
Xfast_r6 f5 fast vss rppd w=1u l=18.9u b=0
Xfast_r7 fast f7 vss rppd w=1u l=18.9u b=0
Xfast_r8 f7 f8 vss rppd w=1u l=18.9u b=0
Xfast_r9 f8 f9 vss rppd w=1u l=18.9u b=0
Xfast_r10 f9 ffoot vss rppd w=1u l=18.9u b=0
Xfast_foot ffoot preset fmid vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=3.48p as=7.5p pd=25.16u ps=38.5u    $ 0.2 % on the ratio at ss_hot
Xfast_on fmid on vss vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=3.48p as=7.5p pd=25.16u ps=38.5u
Xfast_n tap preset fast vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xfast_p tap presetb fast vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u

* SENSE
* 4/9 of vddc from nine rppd units. The plates make the divider flat above 60 kHz, so that its 190 kOhm source adds
* no pole inside the loop, and they shunt the resistors' noise.
Xsense_r1 vddc s1 vss rppd w=0.5u l=163.2u b=0                                    $ 84 kOhm units, 1.35 uA
Xsense_r2 s1 s2 vss rppd w=0.5u l=163.2u b=0
Xsense_r3 s2 s3 vss rppd w=0.5u l=163.2u b=0
Xsense_r4 s3 s4 vss rppd w=0.5u l=163.2u b=0
Xsense_r5 s4 sense vss rppd w=0.5u l=163.2u b=0
Xsense_r6 sense s6 vss rppd w=0.5u l=163.2u b=0
Xsense_r7 s6 s7 vss rppd w=0.5u l=163.2u b=0
Xsense_r8 s7 s8 vss rppd w=0.5u l=163.2u b=0
Xsense_r9 s8 sfoot vss rppd w=0.5u l=163.2u b=0
Xsense_foot sfoot on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xsense_ct1 vddc sense cap_cmim w=32.7u l=32.7u                                    $ 1.6 pF units, 4 over 5
Xsense_ct2 vddc sense cap_cmim w=32.7u l=32.7u
Xsense_ct3 vddc sense cap_cmim w=32.7u l=32.7u
Xsense_ct4 vddc sense cap_cmim w=32.7u l=32.7u
Xsense_cb1 sense vss cap_cmim w=32.7u l=32.7u
Xsense_cb2 sense vss cap_cmim w=32.7u l=32.7u
Xsense_cb3 sense vss cap_cmim w=32.7u l=32.7u
Xsense_cb4 sense vss cap_cmim w=32.7u l=32.7u
Xsense_cb5 sense vss cap_cmim w=32.7u l=32.7u

* SENSE PRESET
* The plates hold the sense tap at vddc while en is low, and the 190 kOhm units alone would take 3 us to bring it
* down. While preset is high a string of the same ratio, 90 uA from vddc, is switched onto the tap, and a sink of
* 15 times ib discharges the output capacitor from VDD to its target, which the pass device cannot do. The bottom
* unit gives back the foot's resistance: with the string 0.25 % off the sense ratio, vddc crept by 1.1 to 1.6 mV over
* the plates' 3 us after preset fell, and with it trimmed by less than 0.3 mV.
Xquick_r1 vddc q1 vss rppd w=1u l=4.7u b=0                                         $ 1.29 kOhm units
Xquick_r2 q1 q2 vss rppd w=1u l=4.7u b=0
Xquick_r3 q2 q3 vss rppd w=1u l=4.7u b=0
Xquick_r4 q3 q4 vss rppd w=1u l=4.7u b=0
Xquick_r5 q4 quick vss rppd w=1u l=4.7u b=0
Xquick_r6 quick q6 vss rppd w=1u l=4.7u b=0
Xquick_r7 q6 q7 vss rppd w=1u l=4.7u b=0
Xquick_r8 q7 q8 vss rppd w=1u l=4.7u b=0
Xquick_r9 q8 qfoot vss rppd w=1u l=4.64u b=0                                        $ shorter by about the foot's 25 Ohm, so the rail holds at preset's fall
Xquick_foot qfoot preset qmid vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=6.96p as=12.32p pd=49.74u ps=67.08u  $ about 25 Ohm, which quick_r9 gives back; no wider for the leakage at ff and 125 C
Xquick_on qmid on vss vss sg13_lv_nmos w=48u l=0.13u ng=6 ad=6.96p as=12.32p pd=49.74u ps=67.08u
Xquick_n sense preset quick vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u      $ with the string, charges the 14 pF of plates in 60 ns
Xbleed_preset vddc preset bleed_top vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u    $ switches above the mirror, which the full PLL's operating point needs at ff_cold
Xbleed_on bleed_top on bleed_mid vss sg13_lv_nmos w=10u l=0.13u ng=1 ad=4.8p as=4.8p pd=20.96u ps=20.96u
Xbleed bleed_mid ib vss vss sg13_lv_nmos w=60u l=1u ng=6 ad=8.7p as=15.4p pd=61.74u ps=83.08u          $ 150 uA
Xquick_p sense presetb quick vdd sg13_lv_pmos w=20u l=0.13u ng=2 ad=2.9p as=9.6p pd=20.58u ps=41.92u

* RIPPLE FEED
* 0.4 pF from VDD onto the sense tap puts about 2.7 % of the ripple into the loop with the sign that cancels the pass
* device's output conductance, which the loop's mid-band gain alone would leave near 20 dB.
Xfeed vdd sense cap_cmim w=16.3u l=16.3u

* ERROR AMPLIFIER
* A PMOS pair, since the inputs sit at 0.4 VDD. sense is on the output side, so o1 falls as vddc rises.
Xtail tail pb vdd vdd sg13_lv_pmos w=24u l=2u ng=2 ad=3.48p as=11.52p pd=24.58u ps=49.92u             $ 7.5 uA
Xpair_a d1 target tail tail sg13_lv_pmos w=40u l=1u ng=4 ad=5.8p as=12.5p pd=41.16u ps=62.5u        $ weak inversion, large area against flicker
Xpair_b o1 sense tail tail sg13_lv_pmos w=40u l=1u ng=4 ad=5.8p as=12.5p pd=41.16u ps=62.5u
Xload_a d1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u                 $ small, so the mirror's pole sits far above the loop
Xload_b o1 d1 vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xo1_off o1 on_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u

* LAG COMPENSATION
* Above the zero of lag_r and lag_c the amplifier's gain falls to its transconductance times lag_r, near 10, and
* the output capacitor sets the crossing. A larger lag_c leaves a slow tail in the start-up.
Xlag_r o1 lag vss rppd w=0.5u l=261.9u b=0                                        $ 135 kOhm
Xlag_c lag vss cap_cmim w=31.6u l=31.6u                                           $ 1.5 pF, zero near 800 kHz

* GATE DRIVER
* The pass device's gate hangs from a PMOS diode on VDD, so it follows VDD above the loop's bandwidth and its Vsg
* holds still under ripple. The driver's current is the gate drive, about 16 uA at 1.5 mA of load and 2 uA at
* 0.2 mA, over half of the regulator's 28 to 29 uA at full load.
Xdriver pg o1 vss vss sg13_lv_nmos w=5.2u l=0.5u ng=1 ad=2.496p as=2.496p pd=11.36u ps=11.36u        $ o1 stays near d1 from 2 to 20 uA
Xgate_diode pg pg diode_top vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=3.84p as=3.84p pd=16.96u ps=16.96u    $ 1/125 of the pass device
Xgate_switch diode_top on_b vdd vdd sg13_lv_pmos w=20u l=0.26u ng=2 ad=2.9p as=9.6p pd=20.58u ps=41.92u       $ long against its leakage in the off state
Xgate_off pg on_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u             $ bypass and off, pass fully on

* PASS DEVICE
* At ss_hot, 1.5 mA and 0.1 VDD its output conductance is 4.4 mS, and through Cgd and the gate diode it couples
* about 4.7 mS of ripple at 8 MHz. Wider or longer devices lower the first and raise the second as much. Fully on
* in bypass it drops 4.2 mV at 1.5 mA at ss_hot.
Xpass vddc pg vdd vdd sg13_lv_pmos w=1000u l=0.13u ng=100 ad=145p as=151.7p pd=1029u ps=1050u

* OUTPUT CAPACITOR
* PMOS plates in accumulation, gate on vddc and the n-well at vss, about 1.6 nF. In inversion the thin oxide would
* leak some 18 uA at ff_cold; in accumulation it leaks 0.6 uA at ff and 125 C and far less elsewhere.
Xcout1 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u    $ 8000 um2, 80 pF each
Xcout2 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout3 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout4 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout5 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout6 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout7 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout8 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout9 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout10 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout11 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout12 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout13 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout14 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout15 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout16 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout17 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout18 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout19 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u
Xcout20 vss vddc vss vss sg13_lv_pmos w=1600u l=5u ng=160 ad=232p as=238.7p pd=1646u ps=1668u

* WIRE LOADS
* Between string units. They also give each of these nodes a matrix entry of its own, which an .ic on it needs
* under KLU.
Xw_t1 t1 vss cparasitic c=1f
Xw_t2 t2 vss cparasitic c=1f
Xw_t3 t3 vss cparasitic c=1f
Xw_t4 t4 vss cparasitic c=1f
Xw_t5 t5 vss cparasitic c=1f
Xw_t7 t7 vss cparasitic c=1f
Xw_t8 t8 vss cparasitic c=1f
Xw_t9 t9 vss cparasitic c=1f
Xw_f1 f1 vss cparasitic c=1f
Xw_f2 f2 vss cparasitic c=1f
Xw_f3 f3 vss cparasitic c=1f
Xw_f4 f4 vss cparasitic c=1f
Xw_f5 f5 vss cparasitic c=1f
Xw_f7 f7 vss cparasitic c=1f
Xw_f8 f8 vss cparasitic c=1f
Xw_f9 f9 vss cparasitic c=1f
Xw_s1 s1 vss cparasitic c=1f
Xw_s2 s2 vss cparasitic c=1f
Xw_s3 s3 vss cparasitic c=1f
Xw_s4 s4 vss cparasitic c=1f
Xw_s6 s6 vss cparasitic c=1f
Xw_s7 s7 vss cparasitic c=1f
Xw_s8 s8 vss cparasitic c=1f
Xw_q1 q1 vss cparasitic c=1f
Xw_q2 q2 vss cparasitic c=1f
Xw_q3 q3 vss cparasitic c=1f
Xw_q4 q4 vss cparasitic c=1f
Xw_q6 q6 vss cparasitic c=1f
Xw_q7 q7 vss cparasitic c=1f
Xw_q8 q8 vss cparasitic c=1f

.ends regulator
