* Behavioural stand-in for bring-up only, never in a signoff row
.subckt osc_core vref band0 band1 band2 en ib_cmp ib_ota phi phib vdd vss

* f = fc(code) * exp(-3.36*(alpha - 0.5)), fc = 240 MHz * C0/(C0 + code*Cu)
Bctl ctl 0 V = 1 + 240*690/(690 + 164*((v(band0) > 0.6) + 2*(v(band1) > 0.6) + 4*(v(band2) > 0.6))) * exp(-3.36*(v(vref)/v(vdd) - 0.5))
Rctl ctl 0 1meg
Aosc ctl phi_d osc
.model osc d_osc(cntl_array=[0 1000] freq_array=[0 1e9] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)
Ainv phi_d phib_d inv
.model inv d_inverter(rise_delay=1p fall_delay=1p)
Adac [phi_d phib_d] [phi phib] dac
.model dac dac_bridge(out_low=0 out_high=1.2 t_rise=60p t_fall=60p)

Rib1 ib_cmp vss 30k
Rib2 ib_ota vss 60k
.ends osc_core
