# Typical-corner parameter set for tests.
# Extracted by the model bench at tt (signoff sim signoff/pll.toml model --corner tt, commit fb974dc) from the schematic blocks.
f_ref_hz = 25000000.0
vdd_v = 1.2
rc_band0_s = 1.1861215278669543e-09
rc_unit_s = 3.464395315089272e-10
r_over_r1_ratio = 0.0913100952956248
tau1_s = 2.556316311571734e-09
vref_gain_ratio = 0.9153644997695872
vref_offset_v = 0.04661137236978973
td_comparator_s = 5.189117634631523e-10
td_ramp_s = 5.144319512571666e-11
vc_min_v = 0.6596554902519318
vc_max_v = 1.0304439948878001
start_s = 4.317046628688837e-08
icp_a = 7.501499564807994e-06
icp_mismatch_pct = 0.10662377947720453
pfd_gain_ratio = 1.2518978997783698
pfd_reset_s = 2.4677715028275657e-10
pump_offset_c = 1.9676194442027335e-16
rz_ohm = 7995.216597695168
cz_f = 2.0029838802872317e-10
cp_f = 3.0229929013404937e-12
preset_v = 0.6
preset_ohm = 1400.0
div_delay_s = 1.5e-10
