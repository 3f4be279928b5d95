.subckt bias en ib_cmp ib_ota ib_cp ib_reg vdd vss

* ENABLE INVERTER
Xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u     $ logic only, minimum L
Xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u       $ twice the NMOS for equal edges

* OFF STATE
Xoff_pbias pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u    $ holds a gate line, no DC load
Xoff_pcasc pcasc en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u    $ as off_pbias
Xoff_nbias nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u   $ as off_pbias

* The outputs are clamped low while off, so that the receiving mirrors see no current at all and
* the charge that a supply ramp couples onto them is gone within nanoseconds.
Xoff_cmp ib_cmp enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u   $ 0.5 um L keeps its leakage small when on
Xoff_ota ib_ota enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u   $ as off_cmp
Xoff_cp ib_cp enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u     $ as off_cmp
Xoff_reg ib_reg enb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u   $ as off_cmp

* START-UP
* detect is an inverter on nbias supplied from pcasc, which sits only 0.05 to 0.35 V above nbias
* while the core runs, so the sensing draws leakage alone then. Whenever the core current falls far
* below its value, detect rises, release pulls start low and the start leg lifts nbias again.
Xdetect_up detect nbias pcasc pcasc sg13_lv_pmos w=0.15u l=10u ng=1 ad=0.072p as=0.072p pd=1.26u ps=1.26u   $ own n-well at pcasc, 7 nA at ff_cold when running
Xdetect_down detect nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u        $ far stronger than detect_up at nbias
Xrelease start detect vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u           $ switch only
Xstart_enable kick enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u          $ series switch, blocks the leg while off
Xstart nbias start kick vdd sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u               $ kick well above the 5 uA unit
Xstart_sense start pbias vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u            $ a tenth of a core leg, no Vds once start is high

* CONSTANT-GM CORE
Xcore_n1 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u          $ unit, 2 um L against Vds mismatch
Xcore_n2 pbias nbias res_top vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.16p as=2.5p pd=9.16u ps=14.5u     $ K = 4 units
Xcore_r res_top vss vss rppd w=1u l=76u b=0                                                        $ sets the 5 uA unit at tt
Xcore_p1 mirror1 pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u     $ unit mirror, wide for low Vdsat
Xcore_c1 nbias pcasc mirror1 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u $ cascode, short L for low Vdsat
Xcore_p2 mirror2 pbias vdd vdd sg13_lv_pmos w=10u l=2u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u     $ as core_p1
Xcore_c2 pbias pcasc mirror2 vdd sg13_lv_pmos w=10u l=0.5u ng=2 ad=1.45p as=4.8p pd=10.6u ps=21.9u $ as core_c1

* CASCODE BIAS
Xcasc_n pcasc nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u   $ copy of the unit
Xcasc_p pcasc pcasc vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u   $ weak diode, leaves 0.11 to 0.22 V on the mirrors

* OUTPUTS
Xcmp_p cmp_mid pbias vdd vdd sg13_lv_pmos w=60u l=2u ng=12 ad=8.7p as=12.05p pd=63.5u ps=74.8u     $ 6 units, 30 uA, so that the comparators keep up with the bcs RC at -40 C
Xcmp_c ib_cmp pcasc cmp_mid vdd sg13_lv_pmos w=60u l=0.5u ng=12 ad=8.7p as=12.05p pd=63.5u ps=74.8u
Xota_p ota_mid pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=2.9p as=6.25p pd=21.2u ps=32.5u      $ 2 units, 10 uA
Xota_c ib_ota pcasc ota_mid vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=2.9p as=6.25p pd=21.2u ps=32.5u
Xcp_p cp_mid pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=2.9p as=6.25p pd=21.2u ps=32.5u        $ 2 units, 10 uA
Xcp_c ib_cp pcasc cp_mid vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=2.9p as=6.25p pd=21.2u ps=32.5u
Xreg_p reg_mid pbias vdd vdd sg13_lv_pmos w=20u l=2u ng=4 ad=2.9p as=6.25p pd=21.2u ps=32.5u      $ 2 units, 10 uA for the core's regulator
Xreg_c ib_reg pcasc reg_mid vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=2.9p as=6.25p pd=21.2u ps=32.5u

* WIRE LOADS
Xw_enb enb vss cparasitic c=3f
Xw_kick kick vss cparasitic c=1f
Xw_start start vss cparasitic c=1f
Xw_detect detect vss cparasitic c=1f
Xw_nbias nbias vss cparasitic c=5f
Xw_pbias pbias vss cparasitic c=15f     $ runs along every mirror
Xw_pcasc pcasc vss cparasitic c=15f
Xw_res_top res_top vss cparasitic c=2f
Xw_mirror1 mirror1 vss cparasitic c=1f
Xw_mirror2 mirror2 vss cparasitic c=1f
Xw_cmp_mid cmp_mid vss cparasitic c=1f
Xw_ota_mid ota_mid vss cparasitic c=1f
Xw_cp_mid cp_mid vss cparasitic c=1f
Xw_reg_mid reg_mid vss cparasitic c=1f
.ends bias
