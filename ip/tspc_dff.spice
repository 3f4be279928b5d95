.subckt tspc_dff d clk q en vdd vss

* INPUT LATCH, OPEN WHILE CLK IS LOW
Xp_data first_top d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.48p pd=2.58u ps=2.96u      ; 2x n, two-high p stack
Xp_clock1 first clk first_top vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.29p pd=2.96u ps=2.58u
Xn_data first d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.24p as=0.24p pd=1.96u ps=1.96u        ; unit n

* PRECHARGED STAGE
Xp_clock2 second clk vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.3552p as=0.3552p pd=2.44u ps=2.44u   ; precharge has the whole low phase
Xn_first second first second_stack vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.672p as=0.406p pd=3.76u ps=3.38u   ; fast discharge keeps the output dip short
Xn_clock2 second_stack clk vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.406p as=0.672p pd=3.38u ps=3.76u

* OUTPUT LATCH, HOLDS WHILE CLK IS LOW
Xp_second state second vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.48p as=0.48p pd=2.96u ps=2.96u
Xn_clock3 state clk third_stack vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.3552p as=0.2146p pd=2.44u ps=2.06u   ; weaker than the precharged stage
Xn_second third_stack second vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2146p as=0.3552p pd=2.06u ps=2.44u

* OFF STATE
* With en low the clock is held low and state would float near mid-rail, so it is pulled
* high, the level that the cleared input gives, to keep the output inverter off.
Xp_clear state en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.144p as=0.144p pd=1.56u ps=1.56u   ; only beats leakage, small load on state

* STATIC OUTPUT
Xp_out q state vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 ad=0.3552p as=0.3552p pd=2.44u ps=2.44u   ; low threshold rides out the dip of state
Xn_out q state vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.3552p as=0.3552p pd=2.44u ps=2.44u

Xw_first first vss cparasitic c=1f
Xw_second second vss cparasitic c=1f
Xw_state state vss cparasitic c=1f
.ends tspc_dff
