Output duty at the 200 MHz setting, oscillator core and output buffer
.param vdd=1.2
.param code=1
.param regulate=0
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
* A divider like the pump's preset holds the filter at 0.5 VDD, the preset of the band search
Xr_top vddc vz 0 rppd w=4u l=41.9u b=0
Xr_bottom vz 0 0 rppd w=4u l=42.2u b=0
Xfilter vref vz vddc 0 loop_filter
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

* OUTPUT BUFFER AND NEXT STAGES
Xrestore phi phib clock vdd 0 level_shifter
Xbuffer clock clk_out vdd 0 out_buffer
Xload_out clk_out 0 cparasitic c=100f
Xload_clock clock_n clock vdd_logic 0 sg13g2_inv_1
Xw_phi phi 0 cparasitic c=2f
Xw_phib phib 0 cparasitic c=2f
Xw_clock clock 0 cparasitic c=6f

.options klu

.control
set num_threads=1
save clk_out vdd
tran 10p 150n 0 50p

* RISING AND FALLING CROSSINGS OF CLK_OUT
* The duty is read from 90 ns on, where it reads 0.01 to 0.05 % above its reading from 140 ns over the 20
* samples at tt, while the frequency still creeps up by some 0.5 % as vref settles.
let t = time
let p = v(clk_out)
let n = length(t)
let half = 0.5*mean(v(vdd))
let ta = t[0,n-2]
let tb = t[1,n-1]
let pa = p[0,n-2]
let pb = p[1,n-1]
let window = ta ge 90e-9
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

* A stopped oscillator prints no figures, so the row fails
if rises > 4.5
  echo "freq_mhz = $&freq_mhz"
  echo "duty_pct = $&duty_pct"
else
  echo "oscillator stopped: $&rises rising edges of clk_out in the window"
end
rusage time
.endc

.end
