charge pump currents and matching

.param vdd=1.2

* SUPPLIES
Vsupply vdd 0 {vdd}
Vpump_up vdd_up 0 {vdd} ; pump supplies apart so that their power can be read
Vpump_dn vdd_dn 0 {vdd}

* CONTROL DRIVERS
Vhigh drive_high 0 {vdd}
Vlow drive_low 0 0
Xup_up up_up drive_low vdd 0 sg13g2_inv_1
Xup_upb upb_up drive_high vdd 0 sg13g2_inv_1
Xup_dn dn_up drive_high vdd 0 sg13g2_inv_1
Xup_dnb dnb_up drive_low vdd 0 sg13g2_inv_1
Xdn_up up_dn drive_high vdd 0 sg13g2_inv_1
Xdn_upb upb_dn drive_low vdd 0 sg13g2_inv_1
Xdn_dn dn_dn drive_low vdd 0 sg13g2_inv_1
Xdn_dnb dnb_dn drive_high vdd 0 sg13g2_inv_1
Xenable cp_en drive_low vdd 0 sg13g2_inv_1
Xpreset preset drive_high vdd 0 sg13g2_inv_1
Xen en drive_low vdd 0 sg13g2_inv_1

* BIAS CELLS
* Each pump takes ib_cp from its own bias cell. The other two outputs feed diodes like the
* oscillator's comparator and integrator inputs.
Xbias_up en ib_cmp_up ib_ota_up ib_cp_up ib_reg_up vdd 0 bias
Xload_reg_up ib_reg_up ib_reg_up 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Vsense_ib ib_cp_up ib_up 0
Xbias_dn en ib_cmp_dn ib_ota_dn ib_dn ib_reg_dn vdd 0 bias
Xload_reg_dn ib_reg_dn ib_reg_dn 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_cmp_up ib_cmp_up ib_cmp_up 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_ota_up ib_ota_up ib_ota_up 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_cmp_dn ib_cmp_dn ib_cmp_dn 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_ota_dn ib_ota_dn ib_ota_dn 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xw_ib_up ib_up 0 cparasitic c=15f
Xw_ib_dn ib_dn 0 cparasitic c=15f

* PUMPS WITH UP AND WITH DN HELD ON
Xpump_up up_up upb_up dn_up dnb_up cp_en preset en ib_up out_up out vdd_up vdd_up 0 pump
Xpump_dn up_dn upb_dn dn_dn dnb_dn cp_en preset en ib_dn out_dn out vdd_dn vdd_dn 0 pump
Vhold out 0 {0.5*vdd} ; stiff filter, Cz node included
Vsense_up out out_up 0
Vsense_dn out out_dn 0

.control
set num_threads=1

* held output from 0.4 to 0.75 VDD
op
let ib_cp_ua = 1e6 * i(Vsense_ib)
print ib_cp_ua
let start = 0.4 * v(vdd)
* stop just past 0.75 VDD so that rounding of the step keeps the last point
let stop = 0.751 * v(vdd)
let step = 0.05 * v(vdd)
set start = "$&start"
set stop = "$&stop"
set step = "$&step"
dc Vhold $start $stop $step

let sink = i(Vsense_up)
let source = -i(Vsense_dn)

* figures at 0.5 VDD, mismatch over the sweep
let mismatch = 100 * abs(sink - source) / (0.5 * (sink + source))
print v(out) sink source mismatch i(Vpump_up) i(Vpump_dn)
let icp_up_ua = 1e6 * sink[2]
let icp_dn_ua = 1e6 * source[2]
let mismatch_pct = vecmax(mismatch)
let power_uw = 1e6 * v(vdd)[2] * (-i(Vpump_up)[2])

* replica level against vout, which the held current pulls away from it
let replica_up_mv = 1e3 * (v(xpump_up.vrep)[2] - v(out)[2])
let replica_dn_mv = 1e3 * (v(xpump_dn.vrep)[2] - v(out)[2])
print icp_up_ua icp_dn_ua mismatch_pct power_uw replica_up_mv replica_dn_mv
rusage time
.endc

.end
