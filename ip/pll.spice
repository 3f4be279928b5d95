* Relaxation-oscillator PLL, top level
.include pfd.spice
.include pump.spice
.include loop_filter.spice
.include osc_core.spice
.include regulator.spice
.include level_shifter.spice
.include divider.spice
.include bias.spice
.include out_buffer.spice

.subckt pll ref ratio0 ratio1 ratio2 band0 band1 band2 en cp_en preset regulate clk_out div vdd vss

* PHASE DETECTOR AND PUMP
Xpfd ref div up upb dn dnb vdd vss pfd
Xpump up upb dn dnb cp_en preset en ib_cp vref vz vddc vdd vss pump
Xfilter vref vz vddc vss loop_filter

* CORE RAIL
* The core, the filter's upper plates, the preset divider and the top of the pump's V/R divider are on vddc
Xregulator en regulate preset ib_reg vddc vdd vss regulator
Xbias en ib_cmp ib_ota ib_cp ib_reg vdd vss bias

* OSCILLATOR
Xosc vref band0 band1 band2 en ib_cmp ib_ota phi phib vddc vss osc_core

* FEEDBACK AND OUTPUT
* phi swings to vddc, so it is restored to vdd ahead of the divider's TSPC clock and the output buffer
Xrestore phi phib clock vdd vss level_shifter
Xdivider clock ratio0 ratio1 ratio2 en div vdd vss divider
Xbuffer clock clk_out vdd vss out_buffer

* WIRE LOADS
* Estimated from a floorplan with the filter capacitors beside the pump and the
* divider, PFD and buffer in one row next to the oscillator core.
Xw_up up vss cparasitic c=4f
Xw_upb upb vss cparasitic c=4f
Xw_dn dn vss cparasitic c=4f
Xw_dnb dnb vss cparasitic c=4f
Xw_vref vref vss cparasitic c=20f   $ runs from the filter to the core
Xw_vz vz vss cparasitic c=10f
Xw_phi phi vss cparasitic c=2f    $ to the level shifter beside the core
Xw_phib phib vss cparasitic c=2f
Xw_clock clock vss cparasitic c=6f
Xw_div div vss cparasitic c=8f
Xw_ib_cmp ib_cmp vss cparasitic c=10f
Xw_ib_ota ib_ota vss cparasitic c=10f
Xw_ib_cp ib_cp vss cparasitic c=15f
Xw_ib_reg ib_reg vss cparasitic c=10f
.ends pll
