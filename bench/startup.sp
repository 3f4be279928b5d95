Start-up from the off state, bias to oscillator with preset and filter
.param vdd=1.2

* SUPPLIES
* The supply ramps up with en low, and en and preset rise 20 ns later, as in the BIAS state.
Vsupply vdd 0 PWL(0 0 20n {vdd})
Vlogic vdd_logic 0 PWL(0 0 20n {vdd})

* CONTROL DRIVERS
Vstim_en stim_en 0 PWL(0 0 20n {vdd} 40n {vdd} 40.07n 0)
Xdrive_en en stim_en vdd_logic 0 sg13g2_inv_1
Xdrive_preset preset stim_en vdd_logic 0 sg13g2_inv_1
Xdrive_cp_en cp_en vdd_logic vdd_logic 0 sg13g2_inv_1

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
Xpump up upb dn dnb cp_en preset en ib_cp vref vz vdd 0 pump
Xfilter vref vz vdd 0 loop_filter
Xosc vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd 0 osc_core
Xbias en ib_cmp ib_ota ib_cp vdd 0 bias

* OUTPUT
* A kit inverter stands for the divider's clock inverter.
Xload_divider divider_load phi vdd 0 sg13g2_inv_1
Xbuffer phi clk_out vdd 0 out_buffer
Xload_out clk_out 0 cparasitic c=100f

* WIRE LOADS
Xw_up up 0 cparasitic c=4f
Xw_upb upb 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f
Xw_dnb dnb 0 cparasitic c=4f
Xw_vref vref 0 cparasitic c=20f
Xw_vz vz 0 cparasitic c=10f
Xw_phi phi 0 cparasitic c=6f
Xw_ib_cmp ib_cmp 0 cparasitic c=10f
Xw_ib_ota ib_ota 0 cparasitic c=10f
Xw_ib_cp ib_cp 0 cparasitic c=15f

* DISCHARGED START
.ic v(vref)=0 v(vz)=0 v(ib_cmp)=0 v(ib_ota)=0 v(ib_cp)=0 v(phi)=0 v(phib)=0
+ v(xbias.enb)=0 v(xbias.kick)=0 v(xbias.start)=0 v(xbias.detect)=0 v(xbias.nbias)=0 v(xbias.pbias)=0
+ v(xbias.pcasc)=0 v(xbias.res_top)=0 v(xbias.mirror1)=0 v(xbias.mirror2)=0
+ v(xbias.cmp_mid)=0 v(xbias.ota_mid)=0 v(xbias.cp_mid)=0
+ v(xosc.vc)=0 v(xosc.vint)=0 v(xosc.vosc)=0 v(xosc.capa)=0 v(xosc.capb)=0
+ v(xosc.setb)=0 v(xosc.resetb)=0

.options klu

.control
set num_threads=1
save vdd en phi vref
tran 100p 2.15u 0 100p

let vdd_end = vecmax(v(vdd))
let half = vdd_end/2
let t = time
let n = length(t)
let ta = t[0,n-2]
let tb = t[1,n-1]

* EN RISING EDGE
let e = v(en)
let ea = e[0,n-2]
let eb = e[1,n-1]
let en_rise = (ea lt half) and (eb ge half) and (ta ge 30e-9)
let en_x = ta + (half - ea)/(eb - ea + 1e-12)*(tb - ta)
let en_time = vecmin(en_x*en_rise + 1 - en_rise)

* RISING EDGES OF PHI
let p = v(phi)
let pa = p[0,n-2]
let pb = p[1,n-1]
let rise = (pa lt half) and (pb ge half)
let tx = ta + (half - pa)/(pb - pa + 1e-12)*(tb - ta)
let first = rise and (ta ge en_time)
let first_edge_ns = (vecmin(tx*first + 1 - first) - en_time)*1e9

* FREQUENCY 2 US AFTER EN AND SETTLED
* The frequency settles a few hundred ns after en, long before the check, so the settled value
* is read in the 100 ns after it. Each window must hold at least 8 rising edges of phi (about 14
* at tt); one with fewer gives an error of 100 %, so that a stopped oscillator fails its rows.
let min_edges = 8
let check_time = en_time + 2e-6

let early = rise and (ta ge check_time - 100e-9) and (tb le check_time)
let early_edges = mean(early)*length(early)
let early_first = vecmin(tx*early + 1 - early)
let early_last = vecmax(tx*early)
let freq_mhz = (early_edges ge min_edges)*(early_edges - 1)/(early_last - early_first + 1e-15)*1e-6

let settled = rise and (ta ge check_time) and (tb le check_time + 100e-9)
let settled_edges = mean(settled)*length(settled)
let settled_first = vecmin(tx*settled + 1 - settled)
let settled_last = vecmax(tx*settled)
let settled_mhz = (settled_edges ge min_edges)*(settled_edges - 1)/(settled_last - settled_first + 1e-15)*1e-6

let counted = (early_edges ge min_edges) and (settled_edges ge min_edges)
let freq_error_pct = counted*100*abs(freq_mhz - settled_mhz)/(settled_mhz + 1 - counted) + 100*(1 - counted)

* PRESET ACCURACY
let r = v(vref)
let ra = r[0,n-2]
let rb = r[1,n-1]
let at_check = (ta lt check_time) and (tb ge check_time)
let vref_sample = mean((ra + (check_time - ta)/(tb - ta + 1e-18)*(rb - ra))*at_check)*length(at_check)
let vref_error_pct = 100*abs(vref_sample - half)/half

echo "vref_error_pct = $&vref_error_pct"
echo "freq_mhz = $&freq_mhz"
echo "settled_mhz = $&settled_mhz"
echo "early_edges = $&early_edges"
echo "settled_edges = $&settled_edges"
echo "freq_error_pct = $&freq_error_pct"
echo "first_edge_ns = $&first_edge_ns"
rusage time
.endc
.end
