.subckt pump up upb dn dnb cp_en preset en ib vout vz vddc vdd vss

* BIAS INPUT
Xmbias ib ib vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; 10 uA diode, 1 um long for tail matching

* CONTROL INVERTERS
Xmpreset_p presetb preset vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=2.32p as=5p pd=17.16u ps=26.5u ; drives 204 um of preset PMOS gates
Xmpreset_n presetb preset vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u
Xmenable_p cp_enb cp_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; static level, minimum drive
Xmenable_n cp_enb cp_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u

* V/R REFERENCE
* Icp = 0.5*vddc/Rp, with the half-rail tap on two equal resistors. Only the top of the divider is on the core's
* rail, so that Icp*Rz tracks vddc. The amplifier, Xmref and every copy of vpr stay on vdd, since a mirror with
* devices on both rails would move Icp with the difference.
Xrtop vddc vhalf vss rppd w=0.5u l=393.6u b=0 ; 200 kOhm, 3 uA divider
Xrbottom vhalf vfoot vss rppd w=0.5u l=393.45u b=0 ; 200 kOhm less the enable switch
Xmdivider_en vfoot en vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; divider off with en low
Xrp vr vss vss rppd w=0.5u l=155.3u b=0 ; 79 kOhm, 7.5 uA at 1.2 V after the mirror loss
Xmref vr vpr vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u ; 2 um long, same as every source it mirrors to
Xmref_tail tref ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; quarter of ib, 2.5 uA
Xmref_a dref vr tref vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; weak inversion pair for 0.57 V common mode
Xmref_b vpr vhalf tref vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xmref_la dref dref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xmref_lb vpr dref vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xcref vpr vr cap_cmim w=18u l=18u ; 0.5 pF Miller, splits the Rp pole from the amplifier pole
Xmref_off vpr en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; holds every copy of mref off with en low

* CURRENT SOURCE AND SINK
Xmsource ps vpr vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u ; copy of mref
Xmsink ns vn vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u ; wide for 0.15 V saturation at 0.4 VDD

* STEERING SWITCHES
* Enables sit on the source side of each output switch so that the node between them stays held.
* With cp_en low both currents go to vrep and none reaches vout.
Xmsource_en psx cp_enb ps vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; series drop under 20 mV at 0.75 VDD
Xmsource_out vout dnb psx vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; with the 0.5 um sink switch, least net charge at zero phase error
Xmsource_rep vrep dn ps vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; same as the output switch
Xmsource_off vrep cp_en ps vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; static path, minimum size
Xmsink_en nsx cp_en ns vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xmsink_out vout up nsx vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; a wider sink switch adds net source charge every cycle, 0.11 fC per um at tt
Xmsink_rep vrep upb ns vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; same as the output switch
Xmsink_off vrep cp_enb ns vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; static path, minimum size

* MATCHING LEG
* The sink gate vn is servoed so that this leg balances with its middle at vout, which makes the sink
* equal the source at the present vout. The series devices copy the drops of the output path.
Xmleg_p pm vpr vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u ; copy of msource
Xmleg_pen pm1 vss pm vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; copy of msource_en
Xmleg_psw m vss pm1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; copy of msource_out
Xmleg_nsw m vdd nm1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u ; copy of msink_out
Xmleg_nen nm1 vdd nm vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; copy of msink_en
Xmleg_n nm vn vss vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u ; copy of msink

* MATCHING AMPLIFIER
* Followers shift m and vout down by one Vgs so that a PMOS pair covers 0.4 to 0.75 VDD at 1.14 V.
Xmshift_m vdd m ms vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; matched follower pair
Xmshift_m_tail ms ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; 2.5 uA
Xmshift_v vdd vout vs vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xmshift_v_tail vs ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; 2.5 uA
Xmpbias_n pbias ib vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; 2.5 uA into the PMOS bias diode
Xmpbias_p pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xmmatch_tail tmatch pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; 2.5 uA
Xmmatch_a dmatch ms tmatch tmatch sg13_lv_pmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u ; well tied to source for headroom
Xmmatch_b vn vs tmatch tmatch sg13_lv_pmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xmmatch_la dmatch dmatch vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xmmatch_lb vn dmatch vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xcmatch vn m cap_cmim w=14u l=14u ; 0.3 pF Miller across the leg

* REPLICA BUFFER
Xmrep_tail trep ib vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u ; 20 uA, twice ib, so that it still carries the whole pump current where ib_cp runs low (6.4 uA at ss, -40 C)
Xmrep_a drep vout trep vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.45p as=4.8p pd=10.58u ps=21.92u ; weak inversion, low Vgs for 0.4 VDD
Xmrep_b vrep vrep trep vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.45p as=4.8p pd=10.58u ps=21.92u
Xmrep_la drep drep vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u ; low Vsg for 0.75 VDD
Xmrep_lb vrep drep vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.16p as=3.84p pd=8.58u ps=17.92u
Xcrep vrep vss cap_cmim w=18u l=18u ; 0.5 pF holds vrep through the steering edges

* PRESET DIVIDER
* On the core's rail, so that the preset is alpha0 of vddc. Thevenin 1.4 kOhm and wide gates so that Cz settles to
* 1 % within 2 us at ss_hot with wcs passives
Xmpreset_top ptop presetb vddc vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=5.8p as=9.15p pd=42.32u ps=53.66u ; about 20 Ohm, small next to 3 kOhm
Xrpreset_top ptop ptap vss rppd w=4u l=41.9u b=0 ; 2.75 kOhm less the PMOS switch and substrate bias offsets, 4 um wide for 220 uA
Xrpreset_bottom ptap pbottom vss rppd w=4u l=42.2u b=0 ; 2.75 kOhm
Xmpreset_bottom pbottom preset vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=2.9p as=6.25p pd=21.16u ps=32.5u ; about 20 Ohm
Xmtz_n vz preset ptap vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=11.6p as=14.95p pd=84.64u ps=95.98u ; about 200 Ohm at mid rail, 1.14 V and -40 C
Xmtz_p vz presetb ptap tz_well sg13_lv_pmos w=160u l=0.13u ng=32 ad=23.2p as=26.55p pd=169.3u ps=180.6u ; own n-well, see the guard below
Xmtout_n vout preset ptap vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u ; Cp is only 3 pF
Xmtout_p vout presetb ptap vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u

* PRESET GUARD
* With preset off the drain junctions of the wide vz gate leak about 10 nA into vz at ss_hot, which
* the loop cancels with some 60 ps of static phase error. Its n-well and the divider tap are held
* at vrep while preset is off, so that no junction or channel of the open gate sees a voltage.
Xmwell_on tz_well presetb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; well to vdd during preset, charges the well in a few ns
Xmwell_off tz_well presetb vrep vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; well to vrep otherwise, carries only leakage
Xmguard_n ptap presetb vrep vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u ; carries only the divider leakage
Xmguard_p ptap preset vrep vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u

* WIRE LOADS
Xw_ib ib vss cparasitic c=5f
Xw_presetb presetb vss cparasitic c=5f
Xw_cp_enb cp_enb vss cparasitic c=3f
Xw_vhalf vhalf vss cparasitic c=2f
Xw_vfoot vfoot vss cparasitic c=1f
Xw_vr vr vss cparasitic c=3f
Xw_vpr vpr vss cparasitic c=5f
Xw_tref tref vss cparasitic c=1f
Xw_dref dref vss cparasitic c=1f
Xw_vn vn vss cparasitic c=5f
Xw_ps ps vss cparasitic c=2f
Xw_ns ns vss cparasitic c=2f
Xw_psx psx vss cparasitic c=1f
Xw_nsx nsx vss cparasitic c=1f
Xw_vrep vrep vss cparasitic c=3f
Xw_pm pm vss cparasitic c=1f
Xw_pm1 pm1 vss cparasitic c=1f
Xw_m m vss cparasitic c=2f
Xw_nm1 nm1 vss cparasitic c=1f
Xw_nm nm vss cparasitic c=1f
Xw_ms ms vss cparasitic c=1f
Xw_vs vs vss cparasitic c=2f
Xw_pbias pbias vss cparasitic c=2f
Xw_tmatch tmatch vss cparasitic c=1f
Xw_dmatch dmatch vss cparasitic c=1f
Xw_trep trep vss cparasitic c=1f
Xw_drep drep vss cparasitic c=1f
Xw_ptop ptop vss cparasitic c=3f
Xw_ptap ptap vss cparasitic c=10f
Xw_pbottom pbottom vss cparasitic c=3f
Xw_tz_well tz_well vss cparasitic c=5f

.ends pump
