.subckt level_shifter in inb out vdd vss

* CROSS-COUPLED STAGE
* in and inb swing to the core's rail, which sits up to 0.12 V under vdd in regulated mode. A vdd-referenced
* inverter would leave its PMOS partly on at the high input, so the pull-downs take the full-rail gates and the
* PMOS pair restores the level.
Xn_set x in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u    ; about 4x the PMOS it overcomes
Xn_reset xb inb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u   ; same as Xn_set, equal load on phi and phib
Xp_set x xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u     ; weak keeper
Xp_reset xb x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u   ; same as Xp_set

* OUTPUT
* x falls with in, so the inverter on x gives out in phase with in. The dummy on xb keeps both nodes equally loaded.
Xp_out out x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u    ; drives the divider's clock input and the output buffer
Xn_out out x vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xp_dummy outb xb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u
Xn_dummy outb xb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* WIRE LOADS
Xw_x x vss cparasitic c=1f
Xw_xb xb vss cparasitic c=1f
Xw_outb outb vss cparasitic c=1f
.ends level_shifter
