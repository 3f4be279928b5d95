filter preset from both rails

.param vdd=1.2

* SUPPLY
Vsupply vdd 0 {vdd}

* CONTROL DRIVERS
Vhigh drive_high 0 {vdd}
Vlow drive_low 0 0
Vpreset preset_in 0 PWL(0 {vdd} 10p {vdd} 90p 0) ; preset rises at 0.1 ns through the inverter
Xup up drive_high vdd 0 sg13g2_inv_1
Xupb upb drive_low vdd 0 sg13g2_inv_1
Xdn dn drive_high vdd 0 sg13g2_inv_1
Xdnb dnb drive_low vdd 0 sg13g2_inv_1
Xenable cp_en drive_high vdd 0 sg13g2_inv_1
Xpreset_low preset_low preset_in vdd 0 sg13g2_inv_1
Xpreset_high preset_high preset_in vdd 0 sg13g2_inv_1
Xen en drive_low vdd 0 sg13g2_inv_1

* BIAS CELLS
* Each pump takes ib_cp from its own bias cell, started in an operating point with en high. The
* other two outputs feed diodes like the oscillator's comparator and integrator inputs.
Xbias_low en ib_cmp_low ib_ota_low ib_low ib_reg_low vdd 0 bias
Xload_reg_low ib_reg_low ib_reg_low 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xbias_high en ib_cmp_high ib_ota_high ib_high ib_reg_high vdd 0 bias
Xload_reg_high ib_reg_high ib_reg_high 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_cmp_low ib_cmp_low ib_cmp_low 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_ota_low ib_ota_low ib_ota_low 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_cmp_high ib_cmp_high ib_cmp_high 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_ota_high ib_ota_high ib_ota_high 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xw_ib_low ib_low 0 cparasitic c=15f
Xw_ib_high ib_high 0 cparasitic c=15f

* FILTER STARTING DISCHARGED
Xpump_low up upb dn dnb cp_en preset_low en ib_low vout_low vz_low vdd vdd 0 pump
Xfilter_low vout_low vz_low vdd 0 loop_filter

* FILTER STARTING AT VDD
Xpump_high up upb dn dnb cp_en preset_high en ib_high vout_high vz_high vdd vdd 0 pump
Xfilter_high vout_high vz_high vdd 0 loop_filter

.ic v(vout_low)=0 v(vz_low)=0 v(vout_high)={vdd} v(vz_high)={vdd}
.tran 2n 2.5u

.control
set num_threads=1
run
let target = 0.5 * v(vdd)[0]

* settling error at 2 us, worst of the four filter nodes
meas tran vout_low_end find v(vout_low) at=2u
meas tran vz_low_end find v(vz_low) at=2u
meas tran vout_high_end find v(vout_high) at=2u
meas tran vz_high_end find v(vz_high) at=2u
let low_error = abs(vout_low_end - target)
let low_error_z = abs(vz_low_end - target)
let high_error = abs(vout_high_end - target)
let high_error_z = abs(vz_high_end - target)
let low_worst = 0.5 * (low_error + low_error_z + abs(low_error - low_error_z))
let high_worst = 0.5 * (high_error + high_error_z + abs(high_error - high_error_z))
let worst = 0.5 * (low_worst + high_worst + abs(low_worst - high_worst))
let preset_error_pct = 100 * worst / target

* overshoot past each node's own settled level, upward from 0 and downward from VDD
meas tran vout_low_final find v(vout_low) at=2.45u
meas tran vz_low_final find v(vz_low) at=2.45u
meas tran vout_high_final find v(vout_high) at=2.45u
meas tran vz_high_final find v(vz_high) at=2.45u
let past = vecmax(v(vout_low)) - vout_low_final
let past = 0.5 * (past + vecmax(v(vz_low)) - vz_low_final + abs(past - vecmax(v(vz_low)) + vz_low_final))
let past = 0.5 * (past + vout_high_final - vecmin(v(vout_high)) + abs(past - vout_high_final + vecmin(v(vout_high))))
let past = 0.5 * (past + vz_high_final - vecmin(v(vz_high)) + abs(past - vz_high_final + vecmin(v(vz_high))))
let past = 0.5 * (past + abs(past))
let preset_overshoot_pct = 100 * past / target

print preset_error_pct preset_overshoot_pct
rusage time
.endc

.end
