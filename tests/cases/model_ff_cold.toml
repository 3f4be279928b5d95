# Fast-cold parameter set for tests (ff, 1.26 V, -40 C, passives bcs).
# Filled by hand from the plan and the block figures of doc/datasheet.md, not from an extraction run.
# The filter's RC product is 0.8 of typical, as the plan gives for bcs passives.
f_ref_hz = 25000000.0
vdd_v = 1.26
rc_band0_s = 9.241484383593334e-10
rc_unit_s = 2.63009514060595e-10
r_over_r1_ratio = 0.1
tau1_s = 8.049513765978e-09
vref_gain_ratio = 1.0
vref_offset_v = 0.0
td_comparator_s = 2e-10
td_ramp_s = 5e-11
vc_min_v = 0.7955493149417917
vc_max_v = 1.1049446735995576
start_s = 4e-08
icp_a = 8.86e-06
icp_mismatch_pct = 0.025
pfd_gain_ratio = 1.17
pfd_reset_s = 1.77e-10
pump_offset_c = 0.0
rz_ohm = 7152.0
cz_f = 1.7882682000000002e-10
cp_f = 2.7088199999999998e-12
preset_v = 0.63
preset_ohm = 1400.0
div_delay_s = 1.5e-10
