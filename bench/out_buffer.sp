Output buffer edges, delay and power at 200 MHz into 100 fF

.param vdd=1.2
.param period=5n

Vsupply vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}

* LATCH-LIKE DRIVER
Vin_source in_source 0 PULSE({vdd} 0 1n 100p 100p {period/2-100p} {period})
Xin_driver in in_source vdd 0 sg13g2_inv_1

Xdut in out vdd_buffer 0 out_buffer
Xw_clk_out out 0 cparasitic c=100f

.control
set num_threads=1
option method=trap
tran 2p 41n 0 10p

meas tran supply find v(vdd) at=1n
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply

* EDGES AND DELAY, NINTH CYCLE
meas tran rise_time trig v(out) val=$&low rise=8 targ v(out) val=$&high rise=8
meas tran fall_time trig v(out) val=$&high fall=8 targ v(out) val=$&low fall=8
meas tran delay_rise trig v(in) val=$&half rise=8 targ v(out) val=$&half rise=8
meas tran delay_fall trig v(in) val=$&half fall=8 targ v(out) val=$&half fall=8

* POWER OVER FOUR CYCLES
meas tran current avg i(Vbuffer) from=21n to=41n
let rise_ps = rise_time*1e12
let fall_ps = fall_time*1e12
let delay_ps = (delay_rise + delay_fall)*0.5e12
let power_uw = -current*supply*1e6
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "delay_ps = $&delay_ps"
echo "power_uw = $&power_uw"
rusage time
.endc

.end
