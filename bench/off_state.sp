Off-state supply current of the whole PLL
.param vdd=1.2

* SUPPLIES
* The operating point is the off state long after the supply has come up. Every node that the
* off state leaves floating settles where its leakage balances.
Vsupply vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* OFF STATE
Xdrive_en en vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_preset preset vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_cp_en cp_en vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_ref ref vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_regulate regulate vdd_logic vdd_logic 0 sg13g2_inv_1

* BAND 3
Xdrive_band0 band0 0 vdd_logic 0 sg13g2_inv_1
Xdrive_band1 band1 0 vdd_logic 0 sg13g2_inv_1
Xdrive_band2 band2 vdd_logic vdd_logic 0 sg13g2_inv_1

* RATIO 7, DIVIDE BY 8
Xdrive_ratio0 ratio0 0 vdd_logic 0 sg13g2_inv_1
Xdrive_ratio1 ratio1 0 vdd_logic 0 sg13g2_inv_1
Xdrive_ratio2 ratio2 0 vdd_logic 0 sg13g2_inv_1

* PLL
* Each block has its own sense source on vdd, so that the leakage of every block is printed.
Xpfd ref div up upb dn dnb vdd_pfd 0 pfd
* The core's rail is read with its regulator, whose pass device is fully on with en low.
Xpump up upb dn dnb cp_en preset en ib_cp vref vz vddc vdd_pump 0 pump
Xfilter vref vz vddc 0 loop_filter
Xregulator en regulate preset ib_reg vddc vdd_rail 0 regulator
Xosc vref band0 band1 band2 en ib_cmp ib_ota phi phib vddc 0 osc_core
Xbias en ib_cmp ib_ota ib_cp ib_reg vdd_bias 0 bias
Xrestore phi phib clock vdd_restore 0 level_shifter
Xdivider clock ratio0 ratio1 ratio2 en div vdd_divider 0 divider
Xbuffer clock clk_out vdd_buffer 0 out_buffer
Xload_out clk_out 0 cparasitic c=100f
Vsense_pfd vdd vdd_pfd 0
Vsense_pump vdd vdd_pump 0
Vsense_rail vdd vdd_rail 0
Vsense_restore vdd vdd_restore 0
Vsense_bias vdd vdd_bias 0
Vsense_divider vdd vdd_divider 0
Vsense_buffer vdd vdd_buffer 0

* WIRE LOADS
Xw_up up 0 cparasitic c=4f
Xw_upb upb 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f
Xw_dnb dnb 0 cparasitic c=4f
Xw_vref vref 0 cparasitic c=20f
Xw_vz vz 0 cparasitic c=10f
Xw_phi phi 0 cparasitic c=2f
Xw_phib phib 0 cparasitic c=2f
Xw_clock clock 0 cparasitic c=6f
Xw_div div 0 cparasitic c=8f
Xw_ib_cmp ib_cmp 0 cparasitic c=10f
Xw_ib_ota ib_ota 0 cparasitic c=10f
Xw_ib_cp ib_cp 0 cparasitic c=15f
Xw_ib_reg ib_reg 0 cparasitic c=10f

* OPERATING POINT AIDS
* Nodes that only leakage holds have almost no conductance at ss, -40 C, and the PFD's set latches also have
* a balanced point at mid-rail, which the solver finds there. 1 Tohm to ground on every node adds 1 pA a volt, and
* the nodesets start the latches in the cleared state that the logic leaves them in.
.option rshunt=1e12
.nodeset v(xpfd.up_set)=0 v(xpfd.up_raw_n)={vdd} v(xpfd.dn_set)=0 v(xpfd.dn_raw_n)={vdd}

.control
set num_threads=1
op
let off_current_ua = -i(Vsupply)*1e6
let pfd_na = i(Vsense_pfd)*1e9
let pump_na = i(Vsense_pump)*1e9
let rail_na = i(Vsense_rail)*1e9
let restore_na = i(Vsense_restore)*1e9
let bias_na = i(Vsense_bias)*1e9
let divider_na = i(Vsense_divider)*1e9
let buffer_na = i(Vsense_buffer)*1e9
echo "off_current_ua = $&off_current_ua"
echo "pfd_na = $&pfd_na"
echo "pump_na = $&pump_na"
echo "rail_na = $&rail_na"
echo "restore_na = $&restore_na"
echo "bias_na = $&bias_na"
echo "divider_na = $&divider_na"
echo "buffer_na = $&buffer_na"
rusage time
.endc
.end
