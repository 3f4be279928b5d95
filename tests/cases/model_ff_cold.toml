# Fast-cold parameter set for tests (ff, 1.26 V, -40 C, passives bcs).
# Extracted by the model bench at ff_cold (signoff sim signoff/pll.toml model --corner ff_cold, commit 64132db) from the schematic blocks.
f_ref_hz = 25000000.0
vdd_v = 1.26
rc_band0_s = 9.486094437931908e-10
rc_unit_s = 2.7492965268515487e-10
r_over_r1_ratio = 0.09313308930734872
tau1_s = 2.4127640284472366e-09
vref_gain_ratio = 0.9359358667187775
vref_offset_v = 0.03429128578905483
td_comparator_s = 3.894318061748269e-10
td_ramp_s = 3.7832199929451204e-11
vc_min_v = 0.6967263486460594
vc_max_v = 1.0830314266613459
start_s = 5.199651037390388e-08
icp_a = 8.857384430583294e-06
icp_mismatch_pct = 0.07795809798971902
pfd_gain_ratio = 1.1605162505555169
pfd_reset_s = 1.7230207259595811e-10
pump_offset_c = 2.291125083346652e-16
rz_ohm = 7132.684105104573
cz_f = 1.8025832965424325e-10
cp_f = 2.7217904169755674e-12
preset_v = 0.63
preset_ohm = 1400.0
div_delay_s = 1.5e-10
