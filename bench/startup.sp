Start-up from the off state, bias to oscillator with pump and filter
.param vdd=1.2

* SUPPLIES
Vsupply vdd 0 PWL(0 0 20n {vdd})
Vlogic vdd_logic 0 PWL(0 0 20n {vdd})

* CONTROL DRIVERS
* Static levels come from inverters with their inputs on a rail. en falls at the source
* 100 ns after the ramp starts and rises through its driver.
Vstim_en stim_en 0 PWL(0 0 20n {vdd} 100n {vdd} 100.07n 0)
Xdrive_en en stim_en vdd_logic 0 sg13g2_inv_1
Xdrive_preset preset 0 vdd_logic 0 sg13g2_inv_1
Xdrive_cp_en cp_en vdd_logic vdd_logic 0 sg13g2_inv_1

* BAND 3
Xdrive_band0 band0 0 vdd_logic 0 sg13g2_inv_1
Xdrive_band1 band1 0 vdd_logic 0 sg13g2_inv_1
Xdrive_band2 band2 vdd_logic vdd_logic 0 sg13g2_inv_1

* RATIO 7, DIVIDE BY 8
Xdrive_ratio0 ratio0 0 vdd_logic 0 sg13g2_inv_1
Xdrive_ratio1 ratio1 0 vdd_logic 0 sg13g2_inv_1
Xdrive_ratio2 ratio2 0 vdd_logic 0 sg13g2_inv_1

* QUIET PHASE DETECTOR
* Both PFD inputs are held low, so up and dn stay at their reset level.
Xdrive_ref ref vdd_logic vdd_logic 0 sg13g2_inv_1
Xdrive_div div_quiet vdd_logic vdd_logic 0 sg13g2_inv_1
Xpfd ref div_quiet up upb dn dnb vdd 0 pfd

* LOOP
Xpump up upb dn dnb cp_en preset ib_cp vref vz vdd 0 pump
Xfilter vref vz vdd 0 loop_filter
Xosc vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd 0 osc_core
Xbias en ib_cmp ib_ota ib_cp vdd 0 bias

* FEEDBACK AND OUTPUT
Xdivider phi ratio0 ratio1 ratio2 en div vdd 0 divider
Xload_div div_load div vdd 0 sg13g2_inv_1        $ stands for the PFD input inverter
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
Xw_div div 0 cparasitic c=8f
Xw_ib_cmp ib_cmp 0 cparasitic c=10f
Xw_ib_ota ib_ota 0 cparasitic c=10f
Xw_ib_cp ib_cp 0 cparasitic c=15f

* DISCHARGED START
.ic v(vref)=0 v(vz)=0 v(ib_cmp)=0 v(ib_ota)=0 v(ib_cp)=0 v(phi)=0 v(phib)=0
+ v(xbias.enb)=0 v(xbias.kick)=0 v(xbias.start)=0 v(xbias.nbias)=0 v(xbias.pbias)=0
+ v(xbias.pcasc)=0 v(xbias.res_top)=0 v(xbias.mirror1)=0 v(xbias.mirror2)=0
+ v(xbias.cmp_mid)=0 v(xbias.ota_mid)=0 v(xbias.cp_mid)=0
+ v(xosc.vc)=0 v(xosc.vint)=0 v(xosc.vosc)=0 v(xosc.capa)=0 v(xosc.capb)=0
+ v(xosc.setb)=0 v(xosc.resetb)=0

.control
set num_threads=1
save vdd en phi vref vz xosc.vc ib_cmp ib_ota ib_cp
tran 100p 3.1u 0 100p

* SUPPLY AND ENABLE
let vdd_end = vecmax(v(vdd))
let half = vdd_end/2
let t = time
let n = length(t)
let ta = t[0,n-2]
let tb = t[1,n-1]

let e = v(en)
let ea = e[0,n-2]
let eb = e[1,n-1]
let en_rise = (ea lt half) and (eb ge half) and (ta ge 50e-9)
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

* FREQUENCY 2 US AFTER ENABLE
let check_time = en_time + 2e-6
let early = rise and (ta ge check_time - 100e-9) and (tb le check_time)
let early_count = mean(early)*length(early)
let early_first = vecmin(tx*early + 1 - early)
let early_last = vecmax(tx*early)
let freq_mhz = (early_count gt 1.5)*(early_count - 1)/(early_last - early_first + 1e-15)*1e-6

* SETTLED FREQUENCY, LAST 100 NS
let late = rise and (ta ge 3.0e-6)
let late_count = mean(late)*length(late)
let late_first = vecmin(tx*late + 1 - late)
let late_last = vecmax(tx*late)
let settled_mhz = (late_count gt 1.5)*(late_count - 1)/(late_last - late_first + 1e-15)*1e-6
let freq_error_pct = 100*abs(freq_mhz - settled_mhz)/(settled_mhz + (settled_mhz lt 1e-3))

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
echo "freq_error_pct = $&freq_error_pct"
echo "first_edge_ns = $&first_edge_ns"
rusage time
.endc
.end
