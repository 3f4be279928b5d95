# Typical-corner parameter set for tests (tt, 1.2 V, 27 C).
# Filled by hand from the plan and the block figures of doc/datasheet.md, not from an extraction run.
f_ref_hz = 25000000.0
vdd_v = 1.2
rc_band0_s = 1.2053105111188026e-09
rc_unit_s = 3.281136102618842e-10
r_over_r1_ratio = 0.1
tau1_s = 1.0071510499999999e-08
vref_gain_ratio = 1.0
vref_offset_v = 0.0
td_comparator_s = 2.6e-10
td_ramp_s = 5e-11
vc_min_v = 0.7507780101295927
vc_max_v = 1.0509825402166988
start_s = 4e-08
icp_a = 7.5e-06
icp_mismatch_pct = 0.024
pfd_gain_ratio = 1.16
pfd_reset_s = 2.52e-10
pump_offset_c = 0.0
rz_ohm = 8000.0
cz_f = 2.0003e-10
cp_f = 3.03e-12
preset_v = 0.6
preset_ohm = 1400.0
div_delay_s = 1.5e-10
