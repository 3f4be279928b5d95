.include inverter.spice
.include nand2.spice
.include nand3.spice

.subckt pfd ref div up upb dn dnb vdd vss

* INPUTS
* The gates below act on a falling input, so each input is inverted first.
Xref_in ref ref_n vdd vss inverter
Xdiv_in div div_n vdd vss inverter

* REFERENCE SIDE
Xup_set ref_n up_raw_n up_set vdd vss nand2
Xup_set2 ref_n up_raw_n up_set vdd vss nand2      ; second leg, a fast edge into the reset gate
Xup_latch up_set up_clear up_latch vdd vss nand2
Xup_clear up_latch reset_late up_clear vdd vss nand2
Xup_out up_set up_latch reset_late up_raw_n vdd vss nand3
Xup_out2 up_set up_latch reset_late up_raw_n vdd vss nand3      ; second leg, drives the output pair

* DIVIDER SIDE
Xdn_set div_n dn_raw_n dn_set vdd vss nand2
Xdn_set2 div_n dn_raw_n dn_set vdd vss nand2      ; second leg, a fast edge into the reset gate
Xdn_latch dn_set dn_clear dn_latch vdd vss nand2
Xdn_clear dn_latch reset_late dn_clear vdd vss nand2
Xdn_out dn_set dn_latch reset_late dn_raw_n vdd vss nand3
Xdn_out2 dn_set dn_latch reset_late dn_raw_n vdd vss nand3      ; second leg, drives the output pair

* RESET
* reset_n falls once both sides are set. Its pull-down is two half stacks with the
* set inputs in swapped order, so that it falls equally fast whichever side is last.
Xreset_p1 reset_n up_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u      ; one leg pulls up alone
Xreset_p2 reset_n up_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
Xreset_p3 reset_n dn_set vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
Xreset_p4 reset_n dn_latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u
Xreset_a1 reset_n up_set reset_a1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.384p as=0.232p pd=2.56u ps=2.18u    ; half of a 1.6u four-high stack
Xreset_a2 reset_a1 dn_set reset_a2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
Xreset_a3 reset_a2 up_latch reset_a3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
Xreset_a4 reset_a3 dn_latch vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.384p pd=2.18u ps=2.56u
Xreset_b1 reset_n dn_set reset_b1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.384p as=0.232p pd=2.56u ps=2.18u    ; mirror of the a stack
Xreset_b2 reset_b1 up_set reset_b2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
Xreset_b3 reset_b2 dn_latch reset_b3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.232p pd=2.18u ps=2.18u
Xreset_b4 reset_b3 up_latch vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.232p as=0.384p pd=2.18u ps=2.56u

* RESET DELAY
* The two stages and the reset gates hold both outputs on for about 250 ps at tt, so
* that the pump switches open fully at zero phase error.
Xdelay_p delay reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u      ; 2x n, equal edges
Xdelay_n delay reset_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u    ; unit n, first of the two chain stages
Xlate_p reset_late delay vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u     ; fanout 2, drives six gate inputs
Xlate_n reset_late delay vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* UP OUTPUTS
* upb goes through two inverters and up through a pass gate and one inverter. The
* always-on pass gate stands in for the first inverter, which keeps the skew small.
Xup_mid up_raw_n up_mid vdd vss inverter
Xup_pass_n up_raw_n vdd up_pass vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.192p as=0.192p pd=1.76u ps=1.76u   ; sized to match the delay of up_mid
Xup_pass_p up_raw_n vss up_pass vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.384p as=0.384p pd=2.56u ps=2.56u
Xupb_p upb up_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u     ; about 10 fF of switch gates and wire
Xupb_n upb up_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xup_p up up_pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u       ; same as the upb driver
Xup_n up up_pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* DOWN OUTPUTS
Xdn_mid dn_raw_n dn_mid vdd vss inverter
Xdn_pass_n dn_raw_n vdd dn_pass vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.192p as=0.192p pd=1.76u ps=1.76u   ; sized to match the delay of dn_mid
Xdn_pass_p dn_raw_n vss dn_pass vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ad=0.384p as=0.384p pd=2.56u ps=2.56u
Xdnb_p dnb dn_mid vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u     ; about 10 fF of switch gates and wire
Xdnb_n dnb dn_mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xdn_p dn dn_pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.96p as=0.96p pd=4.96u ps=4.96u       ; same as the dnb driver
Xdn_n dn dn_pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u

* WIRE LOADS
Xw_ref_n ref_n vss cparasitic c=1f
Xw_div_n div_n vss cparasitic c=1f
Xw_up_set up_set vss cparasitic c=2f
Xw_up_latch up_latch vss cparasitic c=2f
Xw_up_clear up_clear vss cparasitic c=1f
Xw_up_raw_n up_raw_n vss cparasitic c=2f
Xw_dn_set dn_set vss cparasitic c=2f
Xw_dn_latch dn_latch vss cparasitic c=2f
Xw_dn_clear dn_clear vss cparasitic c=1f
Xw_dn_raw_n dn_raw_n vss cparasitic c=2f
Xw_reset_n reset_n vss cparasitic c=2f
Xw_delay delay vss cparasitic c=1f
Xw_reset_late reset_late vss cparasitic c=3f      ; spans both sides
Xw_up_mid up_mid vss cparasitic c=1f
Xw_up_pass up_pass vss cparasitic c=1f
Xw_dn_mid dn_mid vss cparasitic c=1f
Xw_dn_pass dn_pass vss cparasitic c=1f
.ends pfd
