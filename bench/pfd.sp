PFD reset width, gain and output skew

.param vdd=1.2
.param skew=0

Vsupply vdd 0 {vdd}

* INPUT DRIVERS
* Each source falls at the edge time and the kit inverter turns it into a rising
* edge, so both inputs see the same real driver. div trails ref by skew.
Vref_source ref_source 0 PULSE({vdd} 0 10n 80p 80p 19.92n 40n)
Vdiv_source div_source 0 PULSE({vdd} 0 {10n+skew} 80p 80p 19.92n 40n)
Xref_driver ref ref_source vdd 0 sg13g2_inv_1
Xdiv_driver div div_source vdd 0 sg13g2_inv_1

Xdut ref div up upb dn dnb vdd 0 pfd

* PUMP AND FILTER
* The outputs drive the pump's steering switches, with the pump running from its own bias cell into
* the loop filter at mid rail.
Vhigh drive_high 0 {vdd}
Vlow drive_low 0 0
Xenable cp_en drive_low vdd 0 sg13g2_inv_1
Xpreset preset drive_high vdd 0 sg13g2_inv_1
Xen en drive_low vdd 0 sg13g2_inv_1
Xbias en ib_cmp ib_ota ib_cp ib_reg vdd 0 bias
Xload_reg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_cmp ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_ota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xpump up upb dn dnb cp_en preset en ib_cp vout vz vdd vdd 0 pump
Xfilter vout vz vdd 0 loop_filter
Xw_up up 0 cparasitic c=4f
Xw_upb upb 0 cparasitic c=4f
Xw_dn dn 0 cparasitic c=4f
Xw_dnb dnb 0 cparasitic c=4f
Xw_ib_cp ib_cp 0 cparasitic c=15f
.ic v(vout)={0.5*vdd} v(vz)={0.5*vdd}

.control
set num_threads=1
option method=trap

* PULSE WIDTHS AT EACH PHASE ERROR, SECOND REFERENCE CYCLE
let up_width = vector(5)
let dn_width = vector(5)
let overlap = vector(5)
let skew_worst = 0
let failed = 0

let k = 0
foreach error 0 200e-12 -200e-12 20e-12 -20e-12
  alterparam skew = $error
  reset
  tran 2p 56n 0 5p
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  let upb_fall = -1
  let upb_rise = -1
  let dnb_fall = -1
  let dnb_rise = -1
  meas tran up_rise when v(up)=$&half rise=1 from=49n
  meas tran up_fall when v(up)=$&half fall=1 from=49n
  meas tran dn_rise when v(dn)=$&half rise=1 from=49n
  meas tran dn_fall when v(dn)=$&half fall=1 from=49n
  meas tran upb_fall when v(upb)=$&half fall=1 from=49n
  meas tran upb_rise when v(upb)=$&half rise=1 from=49n
  meas tran dnb_fall when v(dnb)=$&half fall=1 from=49n
  meas tran dnb_rise when v(dnb)=$&half rise=1 from=49n
  let times = vector(8)
  let times[0] = up_rise
  let times[1] = up_fall
  let times[2] = dn_rise
  let times[3] = dn_fall
  let times[4] = upb_fall
  let times[5] = upb_rise
  let times[6] = dnb_fall
  let times[7] = dnb_rise
  if vecmin(times) < 0
    let failed = failed + 1
  end
  let up_width[k] = (up_fall - up_rise)*1e12
  let dn_width[k] = (dn_fall - dn_rise)*1e12
  let late_rise = up_rise
  if dn_rise > up_rise
    let late_rise = dn_rise
  end
  let early_fall = up_fall
  if dn_fall < up_fall
    let early_fall = dn_fall
  end
  let overlap[k] = (early_fall - late_rise)*1e12
  let skews = vector(5)
  let skews[0] = skew_worst
  let skews[1] = abs(upb_fall - up_rise)*1e12
  let skews[2] = abs(upb_rise - up_fall)*1e12
  let skews[3] = abs(dnb_fall - dn_rise)*1e12
  let skews[4] = abs(dnb_rise - dn_fall)*1e12
  let skew_worst = vecmax(skews)
  let k = k + 1
end

* FIGURES
let reset_ps = overlap[0]
let up_ps = up_width[1] - overlap[0]
let dn_ps = dn_width[2] - overlap[0]
let net_p20_ps = up_width[3] - dn_width[3]
let net_m20_ps = up_width[4] - dn_width[4]
let gain_small = (net_p20_ps - net_m20_ps)/40
echo "reset_ps = $&reset_ps"
echo "up_ps = $&up_ps"
echo "dn_ps = $&dn_ps"
echo "net_p20_ps = $&net_p20_ps"
echo "net_m20_ps = $&net_m20_ps"
echo "gain_small = $&gain_small"
echo "skew_ps = $&skew_worst"
echo "failed_measures = $&failed"
rusage time
.endc

.end
