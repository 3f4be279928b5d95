Bias cell start-up, off state and output currents
.param vdd=1.2

* SUPPLIES
* The supply ramps from zero with en held low, so the cell powers up into its off state and
* en rises from there 80 ns later.
Vsupply vdd 0 PWL(0 0 20n {vdd})
Vlogic vdd_logic 0 PWL(0 0 20n {vdd})

* ENABLE DRIVER
Vstim stim 0 PWL(0 0 20n {vdd} 100n {vdd} 100.07n 0)
Xdriver en stim vdd_logic 0 sg13g2_inv_1

* CELL
Xdut en ib_cmp ib_ota ib_cp ib_reg vdd 0 bias

* NEXT-STAGE DIODES
Vsense_cmp ib_cmp load_cmp 0
Vsense_ota ib_ota load_ota 0
Vsense_cp ib_cp load_cp 0
Vsense_reg ib_reg load_reg 0
Xload_cmp load_cmp load_cmp 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_ota load_ota load_ota 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_cp load_cp load_cp 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u
Xload_reg load_reg load_reg 0 0 sg13_lv_nmos w=4u l=1u ad=1.92p as=1.92p pd=8.96u ps=8.96u

* DISCHARGED START
.ic v(en)=0 v(ib_cmp)=0 v(ib_ota)=0 v(ib_cp)=0 v(ib_reg)=0 v(load_cmp)=0 v(load_ota)=0 v(load_cp)=0 v(load_reg)=0
+ v(xdut.enb)=0 v(xdut.kick)=0 v(xdut.start)=0 v(xdut.nbias)=0 v(xdut.pbias)=0 v(xdut.pcasc)=0
+ v(xdut.res_top)=0 v(xdut.mirror1)=0 v(xdut.mirror2)=0 v(xdut.cmp_mid)=0 v(xdut.ota_mid)=0 v(xdut.cp_mid)=0
+ v(xdut.reg_mid)=0

.control
set num_threads=1
tran 0.2n 2u

* FINAL CURRENTS
meas tran cmp_end avg i(vsense_cmp) from=1.9u to=2u
meas tran ota_end avg i(vsense_ota) from=1.9u to=2u
meas tran cp_end avg i(vsense_cp) from=1.9u to=2u
meas tran reg_end avg i(vsense_reg) from=1.9u to=2u
let ib_cmp_ua = cmp_end*1e6
let ib_ota_ua = ota_end*1e6
let ib_cp_ua = cp_end*1e6
let ib_reg_ua = reg_end*1e6

* START TIME
meas tran vdd_end find v(vdd) at=2u
let en_half = vdd_end/2
let cmp_90 = 0.9*cmp_end
meas tran en_rise when v(en)=$&en_half rise=1
meas tran cmp_rise when i(vsense_cmp)=$&cmp_90 rise=1 td=100n
let start_ns = (cmp_rise - en_rise)*1e9

* OFF LEAKAGE
meas tran cmp_off avg i(vsense_cmp) from=80n to=95n
let off_na = cmp_off*1e9
meas tran supply_off avg i(vsupply) from=80n to=95n
let off_supply_na = -supply_off*1e9

* OWN POWER
meas tran supply_end avg i(vsupply) from=1.9u to=2u
let power_uw = vdd_end*(-supply_end - cmp_end - ota_end - cp_end - reg_end)*1e6

echo "ib_cmp_ua = $&ib_cmp_ua"
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_reg_ua = $&ib_reg_ua"
echo "start_ns = $&start_ns"
echo "off_na = $&off_na"
echo "off_supply_na = $&off_supply_na"
echo "power_uw = $&power_uw"
rusage time
.endc
.end
