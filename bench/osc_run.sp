Relaxation oscillator core, free running from enable
.param vdd=1.2
.param code=0
.param alpha=0.5
.param regulate=0
* alpha is vref over the core's rail, 0.9 VDD when regulated
.param vref={alpha*vdd*(1-0.1*regulate)}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)}

* SUPPLIES
Vcore vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}

* CONTROL DRIVERS
Vstim_en stim_en 0 PWL(0 {vdd} 5n {vdd} 5.07n 0)
Xdrive_en en stim_en vdd_logic 0 sg13g2_inv_1
Vstim_b0 stim_b0 0 {vdd*(1-bit0)}
Vstim_b1 stim_b1 0 {vdd*(1-bit1)}
Vstim_b2 stim_b2 0 {vdd*(1-bit2)}
Xdrive_b0 band0 stim_b0 vdd_logic 0 sg13g2_inv_1
Xdrive_b1 band1 stim_b1 vdd_logic 0 sg13g2_inv_1
Xdrive_b2 band2 stim_b2 vdd_logic 0 sg13g2_inv_1

* TUNING VOLTAGE
Vtune tune 0 {vref}
Xrtune tune vref 0 rppd w=1u l=2u b=0
Xw_vref vref 0 cparasitic c=20f

* CORE RAIL
* regulate 0 is the bypass mode, in which the pass device is fully on. preset is high, as in the band search,
* so that the regulator's target filter is shorted and the rail settles within the run.
Vstim_regulate stim_regulate 0 {vdd*(1-regulate)}
Xdrive_regulate regulate stim_regulate vdd_logic 0 sg13g2_inv_1
Xdrive_preset preset 0 vdd_logic 0 sg13g2_inv_1
Xregulator en regulate preset ib_reg vddc vdd 0 regulator
Xw_ib_reg ib_reg 0 cparasitic c=10f

* BIAS
Xbias en ib_cmp ib_ota ib_cp ib_reg vdd 0 bias
Xload_cp ib_cp ib_cp 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xw_ib_cmp ib_cmp 0 cparasitic c=10f
Xw_ib_ota ib_ota 0 cparasitic c=10f

* CORE
Xosc vref band0 band1 band2 en ib_cmp ib_ota phi phib vddc 0 osc_core

* NEXT STAGES
* phi and phib drive the level shifter, whose output carries the output buffer and the divider's clock input
Xrestore phi phib clock vdd 0 level_shifter
Xbuffer clock clk_out vdd 0 out_buffer
Xload_out clk_out 0 cparasitic c=100f
Xload_clock clock_n clock vdd_logic 0 sg13g2_inv_1
Xw_phi phi 0 cparasitic c=2f
Xw_phib phib 0 cparasitic c=2f
Xw_clock clock 0 cparasitic c=6f

.control
set num_threads=1
save phi xosc.vc xosc.xcomp_a.tail xosc.xcomp_b.tail xosc.xota.tail xosc.xcomp_a.foot xosc.xcomp_b.foot xosc.xota.foot vcore#branch vdd
tran 10p 305n 0 20p

* RISING AND FALLING CROSSINGS OF PHI
let t = time
let p = v(phi)
let n = length(t)
let half = 0.5*mean(v(vdd))
let ta = t[0,n-2]
let tb = t[1,n-1]
let pa = p[0,n-2]
let pb = p[1,n-1]
let window = ta ge 205e-9
let rise = (pa lt half) and (pb ge half) and window
let fall = (pa ge half) and (pb lt half) and window
let slope = pb - pa + 1e-12
let tx = ta + (half - pa)/slope*(tb - ta)
let rises = mean(rise)*length(rise)
let tfirst = vecmin(tx*rise + 1 - rise)
let tlast = vecmax(tx*rise)

* FREQUENCY AND DUTY OVER WHOLE CYCLES
* high time is the sum of falls between the first and last rise less the sum of the rises before the last
let span = tlast - tfirst + 1e-15
let inside = (tx gt tfirst) and (tx lt tlast)
let high = mean(tx*fall*inside)*length(tx) - mean(tx*rise)*length(tx) + tlast
let freq_mhz = (rises - 1)/span*1e-6
let duty_pct = 100*high/span

* LEVELS, TAIL HEADROOM AND POWER OVER THE WINDOW
* The tails' least drain voltage is read where the window holds, and 1 V elsewhere so that it drops out of the minimum
let weight = (tb - ta)*window
let vc_all = v(xosc.vc)
let vc_v = mean(vc_all[1,n-1]*weight)/mean(weight)
let tail_a = v(xosc.xcomp_a.tail) - v(xosc.xcomp_a.foot)
let tail_b = v(xosc.xcomp_b.tail) - v(xosc.xcomp_b.foot)
let tail_ota = v(xosc.xota.tail) - v(xosc.xota.foot)
let tails = (tail_a lt tail_b)*tail_a + (tail_a ge tail_b)*tail_b
let tails = (tails lt tail_ota)*tails + (tails ge tail_ota)*tail_ota
let tail_vds_mv = vecmin(tails[1,n-1]*window + 1 - window)*1e3
let supply_all = i(vcore)
let power_mw = -mean(supply_all[1,n-1]*weight)/mean(weight)*mean(v(vdd))*1e3

* A stopped oscillator prints no figures, so every row on this deck fails
if rises > 4.5
  echo "freq_mhz = $&freq_mhz"
  echo "vc_v = $&vc_v"
  echo "duty_pct = $&duty_pct"
  echo "power_mw = $&power_mw"
  echo "tail_vds_mv = $&tail_vds_mv"
else
  echo "oscillator stopped: $&rises rising edges of phi in the window"
end
rusage time
.endc

.end
