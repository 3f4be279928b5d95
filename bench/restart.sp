Restart of the bias and oscillator after a supply dip with en high
.param vdd=1.2

* SUPPLIES
* The run starts from the operating point with en and preset high, and once the oscillator has settled
* the supply of the PLL dips to 0.5 V for 100 ns. The control logic stays on its own supply, so en
* and preset stay high through the dip.
Vsupply vdd 0 PWL(0 {vdd} 200n {vdd} 250n 0.5 350n 0.5 400n {vdd})
Vlogic vdd_logic 0 {vdd}

* CONTROL DRIVERS
Vstim_en stim_en 0 0
Xdrive_en en stim_en vdd_logic 0 sg13g2_inv_1
Xdrive_preset preset 0 vdd_logic 0 sg13g2_inv_1
Xdrive_cp_en cp_en vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_regulate regulate vdd_logic vdd_logic 0 sg13g2_inv_1

* BAND 3
Xdrive_band0 band0 0 vdd_logic 0 sg13g2_inv_1
Xdrive_band1 band1 0 vdd_logic 0 sg13g2_inv_1
Xdrive_band2 band2 vdd_logic vdd_logic 0 sg13g2_inv_1

* QUIET PHASE DETECTOR
* Kit inverters hold the pump switches at the PFD's reset levels.
Xdrive_up up vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_upb upb 0 vdd_logic 0 sg13g2_inv_1
Xdrive_dn dn vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_dnb dnb 0 vdd_logic 0 sg13g2_inv_1

* LOOP
Xpump up upb dn dnb cp_en preset en ib_cp vref vz vddc vdd 0 pump
Xfilter vref vz vddc 0 loop_filter
Xregulator en regulate preset ib_reg vddc vdd 0 regulator
Xosc vref band0 band1 band2 en ib_cmp ib_ota phi phib vddc 0 osc_core
Xbias en ib_cmp ib_ota ib_cp ib_reg vdd 0 bias

* OUTPUT
* A kit inverter stands for the divider's clock inverter.
Xrestore phi phib clock vdd 0 level_shifter
Xload_divider divider_load clock vdd 0 sg13g2_inv_1
Xbuffer clock clk_out vdd 0 out_buffer
Xload_out clk_out 0 cparasitic c=100f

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
Xw_ib_cmp ib_cmp 0 cparasitic c=10f
Xw_ib_ota ib_ota 0 cparasitic c=10f
Xw_ib_reg ib_reg 0 cparasitic c=10f
Xw_ib_cp ib_cp 0 cparasitic c=15f

.options klu

.control
set num_threads=1
save vdd en phi vref
tran 100p 950n 0 100p

let vdd_end = vecmax(v(vdd))
let half = vdd_end/2
let t = time
let n = length(t)
let ta = t[0,n-2]
let tb = t[1,n-1]

* RISING EDGES OF PHI
let p = v(phi)
let pa = p[0,n-2]
let pb = p[1,n-1]
let rise = (pa lt half) and (pb ge half)
let tx = ta + (half - pa)/(pb - pa + 1e-12)*(tb - ta)

* FREQUENCY BEFORE THE DIP AND 0.5 US AFTER THE SUPPLY IS BACK
* Each window must hold at least 8 rising edges of phi (about 14 at tt); one with fewer gives
* an error of 100 %, so that a bias or oscillator that does not restart fails the row.
let min_edges = 8

let settled = rise and (ta ge 100e-9) and (tb le 200e-9)
let settled_edges = mean(settled)*length(settled)
let settled_first = vecmin(tx*settled + 1 - settled)
let settled_last = vecmax(tx*settled)
let settled_mhz = (settled_edges ge min_edges)*(settled_edges - 1)/(settled_last - settled_first + 1e-15)*1e-6

let restart = rise and (ta ge 850e-9) and (tb le 950e-9)
let restart_edges = mean(restart)*length(restart)
let restart_first = vecmin(tx*restart + 1 - restart)
let restart_last = vecmax(tx*restart)
let restart_mhz = (restart_edges ge min_edges)*(restart_edges - 1)/(restart_last - restart_first + 1e-15)*1e-6

let counted = (settled_edges ge min_edges) and (restart_edges ge min_edges)
let restart_error_pct = counted*100*abs(restart_mhz - settled_mhz)/(settled_mhz + 1 - counted) + 100*(1 - counted)

* STOP DURING THE DIP
let low = rise and (ta ge 270e-9) and (tb le 350e-9)
let dip_edges = mean(low)*length(low)

echo "settled_mhz = $&settled_mhz"
echo "restart_mhz = $&restart_mhz"
echo "settled_edges = $&settled_edges"
echo "restart_edges = $&restart_edges"
echo "dip_edges = $&dip_edges"
echo "restart_error_pct = $&restart_error_pct"
rusage time
.endc
.end
