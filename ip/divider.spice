.include tspc_dff.spice
.include inverter.spice
.include nand2.spice
.include nand3.spice
.include nor2.spice
.include aoi22.spice

.subckt divider clk ratio0 ratio1 ratio2 en div vdd vss

* CLOCK AND CONTROL INPUTS
Xclk_in clk clk_n vdd vss inverter
Xclk_out clk_n clk_buf vdd vss inverter
Xclk_out2 clk_n clk_buf vdd vss inverter        ; second leg, drives the clocks of four flip-flops
Xratio0_in ratio0 ratio0_n vdd vss inverter
Xratio1_in ratio1 ratio1_n vdd vss inverter
Xratio2_in ratio2 ratio2_n vdd vss inverter

* STATE
Xbit0 next0 clk_buf count0 en vdd vss tspc_dff
Xbit1 next1 clk_buf count1 en vdd vss tspc_dff
Xbit2 next2 clk_buf count2 en vdd vss tspc_dff
Xcount0_inv count0 count0_n vdd vss inverter
Xcount1_inv count1 count1_n vdd vss inverter
Xcount2_inv count2 count2_n vdd vss inverter

* TERMINAL COUNT
Xlow_zero count1 count0 low_zero vdd vss nor2
Xlow_zero_inv low_zero low_busy vdd vss inverter
Xterminal count2 low_busy terminal vdd vss nor2

* LOAD MASKS
* A mask is low only on terminal count with its ratio bit low, so that the all-ones
* value that the decrement gives from zero is replaced by ratio.
Xkeep0 terminal ratio0_n keep0 vdd vss nand2
Xkeep1 terminal ratio1_n keep1 vdd vss nand2
Xkeep2 terminal ratio2_n keep2 vdd vss nand2

* DECREMENT
Xdecrement1 count1 count0_n count1_n count0 decrement1 vdd vss aoi22
Xdecrement2 count2 low_zero count2_n low_busy decrement2 vdd vss aoi22

* NEXT STATE, CLEARED WHILE EN IS LOW
Xnext0_nand count0_n keep0 en next0_n vdd vss nand3
Xnext1_nand decrement1 keep1 en next1_n vdd vss nand3
Xnext2_nand decrement2 keep2 en next2_n vdd vss nand3
Xnext0_inv next0_n next0 vdd vss inverter
Xnext1_inv next1_n next1 vdd vss inverter
Xnext2_inv next2_n next2 vdd vss inverter

* OUTPUT
* div is registered from counts 1 and 0, so it is high for two clk periods and has
* no decode glitch. The gate with en pulls it low at once when en falls.
Xhigh_zero count2 count1 high_zero vdd vss nor2
Xnext_div_nand high_zero en next_div_n vdd vss nand2
Xnext_div_inv next_div_n next_div vdd vss inverter
Xbit_div next_div clk_buf div_state en vdd vss tspc_dff
Xdiv_gate div_state en div_n vdd vss nand2
Xdiv_out div_n div vdd vss inverter

* WIRE LOADS
Xw_clk_n clk_n vss cparasitic c=1f
Xw_clk_buf clk_buf vss cparasitic c=5f         ; runs past four flip-flops
Xw_en en vss cparasitic c=4f                  ; runs past four flip-flops and the next-state gates
Xw_ratio0_n ratio0_n vss cparasitic c=1f
Xw_ratio1_n ratio1_n vss cparasitic c=1f
Xw_ratio2_n ratio2_n vss cparasitic c=1f
Xw_count0 count0 vss cparasitic c=2f
Xw_count1 count1 vss cparasitic c=2f
Xw_count2 count2 vss cparasitic c=2f
Xw_count0_n count0_n vss cparasitic c=2f
Xw_count1_n count1_n vss cparasitic c=2f
Xw_count2_n count2_n vss cparasitic c=2f
Xw_low_zero low_zero vss cparasitic c=2f
Xw_low_busy low_busy vss cparasitic c=2f
Xw_terminal terminal vss cparasitic c=2f
Xw_keep0 keep0 vss cparasitic c=1f
Xw_keep1 keep1 vss cparasitic c=1f
Xw_keep2 keep2 vss cparasitic c=1f
Xw_decrement1 decrement1 vss cparasitic c=1f
Xw_decrement2 decrement2 vss cparasitic c=1f
Xw_next0_n next0_n vss cparasitic c=1f
Xw_next1_n next1_n vss cparasitic c=1f
Xw_next2_n next2_n vss cparasitic c=1f
Xw_next0 next0 vss cparasitic c=1f
Xw_next1 next1 vss cparasitic c=1f
Xw_next2 next2 vss cparasitic c=1f
Xw_high_zero high_zero vss cparasitic c=1f
Xw_next_div_n next_div_n vss cparasitic c=1f
Xw_next_div next_div vss cparasitic c=1f
Xw_div_state div_state vss cparasitic c=1f
Xw_div_n div_n vss cparasitic c=1f
.ends divider
