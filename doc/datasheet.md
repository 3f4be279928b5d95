# Datasheet: relaxation-oscillator PLL on IHP SG13G2

The IP multiplies a 25 MHz reference by N = 4 to 8 and gives 100 to 200 MHz on `clk_out`. Its oscillator is a
two-branch RC relaxation oscillator with average-voltage feedback. Each branch charges a cap_cmim bank with a 3-bit
code through a PMOS switch and an rppd resistor, two comparators and an SR latch swap the branches, and an integrator
holds the mean of the active branch at vref by moving the comparator threshold vc, which cancels the comparator
delay. The loop is a type-2 charge-pump loop with a tri-state PFD, a pump whose current is set by 0.5·VDD across an
rppd resistor, a passive second-order filter and a TSPC divider, fed by a constant-gm bias cell. The control logic
`pll_ctrl` in `rtl/` runs on the reference clock. It starts the bias, picks the band by counting div edges, presets
the filter, closes the loop and watches lock.

Every analog block is a transistor schematic on the kit's devices with estimated wire loads. Nothing is drawn yet,
so each figure below is from the schematic or from the loop model fitted to it, and each names its run. Most come
from the CI run of 5443e1c, the clean-clone run of `bash .ci/run` at commit 5443e1c, whose circuits and benches are
those of daa4be8. The benches pfd, bias and out_buffer feed no row, so CI does not run them. We ran them with
`signoff sim signoff/pll.toml BENCH --corner CORNER` at tt, ss_hot and ff_cold, and osc_run at the 200 MHz code of
each corner, on the schematic at commit daa4be8 (signoff sim at commit daa4be8 below).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.14 to 1.26 V |
| Temperature | −40 to 125 C |
| Reference | 25 MHz, CMOS levels |
| Output | 100, 125, 150, 175 and 200 MHz (N = 4 to 8) into 100 fF |
| Corners run in CI | tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 125 C, passives wcs), ff_cold (ff, 1.26 V, −40 C, passives bcs) |

## Pins

### Analog top `pll` (ip/pll.spice)

| Pin | Direction | Function |
|---|---|---|
| ref | in | 25 MHz reference |
| ratio0..2 | in | N − 1 in binary, N = 4 to 8 |
| band0..2 | in | Oscillator bank code, 0 fastest, 7 slowest |
| en | in | Bias, oscillator core, pump reference and divider on. Low is the off state |
| cp_en | in | Pump onto the filter. Low steers both pump currents into the replica |
| preset | in | Switches the passive preset divider (0.5·VDD) onto vref and vz |
| clk_out | out | Output clock, 100 fF load |
| div | out | Divided clock at the PFD input, to div_clk of the logic |
| vdd, vss | supply | Supply and ground |

### Control logic top `pll_ctrl` (rtl/pll_ctrl.sv)

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 25 MHz reference |
| rst_n | in | 1 | Reset, active low, asserted asynchronously |
| div_clk | in | 1 | Divider output `div` |
| reg_addr | in | 2 | Register address |
| reg_wdata | in | 8 | Write data |
| reg_we | in | 1 | Write strobe, sampled on the rising edge of ref_clk |
| reg_rdata | out | 8 | Read data of the addressed register, combinational |
| en | out | 1 | To `en` of `pll` |
| band | out | 3 | To band0..2 |
| ratio | out | 3 | To ratio0..2, N − 1 |
| preset | out | 1 | To `preset` |
| cp_en | out | 1 | To `cp_en` |
| status | out | 8 | The STATUS register |

## Registers and control sequence

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_recal, 2 band_override | 0 |
| 1 | RATIO | 3:0 N, 4 to 8, other values refused with STATUS.error | 8 |
| 2 | BAND | 2:0 override code | 0 |
| 3 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 lol, 4 error, 7:5 band pins | 0 |

| State | en | preset | cp_en | Leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | CTRL.enable is set |
| BIAS | 1 | 1 | 0 | 50 cycles are over, to SEARCH or with band_override to PRESET |
| SEARCH | 1 | 1 | 0 | Code 4 and a 50-cycle wait, then three trials of 40 cycles from the MSB |
| CHECK | 1 | 1 | 0 | The count kept is within 26 to 40 (ACQUIRE), else FAIL |
| PRESET | 1 | 1 | 0 | 50 cycles with the pump off, then ACQUIRE |
| ACQUIRE | 1 | 0 | 1 | 4 good 32-cycle windows in a row (LOCKED), 16 windows (FAIL), a window without div edges (PRESET) |
| LOCKED | 1 | 0 | 1 | Loss of lock, to SEARCH with auto_recal or else to PRESET |
| FAIL | 1 | 0 | 0 | A write to RATIO, BAND or CTRL |

Clearing CTRL.enable sends every state to OFF at the next edge. Writes are lost for two reference cycles after rst_n
rises. The rules for counting, lock and loss of lock, register writes and the special cases are in the control logic
notes (`doc/control.md`).

## Specification rows

<!-- rows: written by scripts/rows_table.py -->
Figures from the clean-clone CI run of commit 5443e1c (`bash .ci/run`, `signoff run signoff/pll.toml`). "schematic" is the transistor schematic with estimated wire loads.

| Row | Limit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 100 MHz | 66.32 | 53.3 | 83.42 | schematic | met |
| range_high | ≥ 200 MHz | 307.7 | 244.2 | 389.8 | schematic | met |
| band_overlap | ≥ 15 % | 57.62 | 55.77 | 59.53 | schematic | met |
| kvco_200_high | ≤ 5000 MHz/V | 510.2 | 506.9 | 507.3 | schematic | stretch, gates nothing |
| kvco_200_low | ≥ 100 MHz/V | 510.2 | 506.9 | 507.3 | schematic | stretch, gates nothing |
| duty | ≥ 48 and ≤ 52 % | 49.68 to 52.01 |  |  | schematic | stretch, gates nothing |
| bandwidth_ratio8 | ≥ 0.6 and ≤ 1.6 MHz | 1.068 | 1.152 | 1.017 | model | met |
| bandwidth_ratio4 | ≤ 2.5 MHz | 1.072 | 1.18 | 1.022 | model | met |
| peaking | ≤ 2 dB | 0.8832 | 0.7158 | 1.079 | model | met |
| lock_time | ≤ 30 us | 17.35 | 17.35 | 17.35 | model | met |
| random_jitter | ≤ 30 ps |  |  |  | model | pending |
| lock_start | ≥ 900 ps | 1009 | 1016 | 971.9 | schematic | met |
| lock_prestep | ≤ 30 ps | 14.38 | 19.63 | 24.49 | schematic | met |
| lock_tt | ≤ 100 ps | 22.82 |  |  | schematic | met |
| lock | ≤ 100 ps | 22.82 | 24.23 | 30.34 | schematic | met |
| reference_spur | ≤ -32 dBc | -75.02 | -73.66 | -76.61 | schematic | met |
| power | ≤ 6 mW | 1.356 |  |  | schematic | met |
| model_agreement | ≤ 20 % | 6.443 |  |  | model and schematic | met |
| logic_failures | ≤ 0 | 0 |  |  | logic | met |
| logic_cases | ≥ 8 | 17 |  |  | logic | met |
| logic_reset | ≤ 0 | 0 |  |  | logic | met |
| flow_setup_slow | ≥ 0 ns |  |  |  | logic | pending |
| flow_hold_slow | ≥ 0 ns |  |  |  | logic | pending |
| flow_setup_fast | ≥ 0 ns |  |  |  | logic | pending |
| flow_hold_fast | ≥ 0 ns |  |  |  | logic | pending |
| flow_violations | ≤ 0 |  |  |  | logic | pending |
| preset_settle | ≤ 1 % | 0.1068 | 0.4689 | 0.1841 | schematic | met |
| preset_overshoot | ≤ 0.1 % | 0.003644 | 0.01574 | 0.0005124 | schematic | met |
| divider_counts | ≤ 0 | 0 | 0 | 0 | schematic | met |
| start_vref | ≤ 1 % | 0.02609 | 0.05977 | 0.1368 | schematic | met |
| start_frequency | ≤ 1 % | 0.001995 | 0.001571 | 0.005912 | schematic | met |
| start_cold | ≤ 1 % |  | 0.0001384 |  | schematic | met |
| cold_headroom | ≥ 100 mV |  | 148.8 |  | schematic | met |
| short_counts | ≤ 0 | 0 | 0 | 0 | schematic | met |
| short_correction | ≥ 0 % | 11.12 | 8.768 | 13.97 | schematic | met |
| restart_frequency | ≤ 1 % | 0.3745 | 0.4449 | 0.2047 | schematic | met |
| off_current | ≤ 2 uA | 0.02471 | 0.2179 | 0.02245 | schematic | met |
| off_current_hot | ≤ 5 uA |  |  | 3.373 | schematic | met |
| replica_up | ≤ 100 mV | 43.97 | 40.78 | 46.17 | schematic | met |
| replica_down | ≥ -100 mV | -29.53 | -28.5 | -28.69 | schematic | met |
| replica_cold_up | ≤ 100 mV |  | 45.34 |  | schematic | met |
| replica_cold_down | ≥ -100 mV |  | -40.42 |  | schematic | met |
<!-- end of rows -->

The goal kvco_spread, the greatest over the least oscillator gain at the 200 MHz setting (at most 2), is 1.006 in the
CI run of 5443e1c. That run ended SIGNOFF OPEN, with every row met but those listed under Open items.

Rows from preset_settle down are the project's own, set in `signoff/pll.toml` for block checks that the closed loop
alone would not show. start_cold, replica_cold_up and replica_cold_down run at ss with 1.14 V and −40 C, cold_headroom
at the same point with code 0 and vref 0.42·VDD, and off_current_hot at ff with 1.14 V and 125 C. The bandwidth and
peaking rows come from the loop model fitted at each corner, lock_time from the model around the RTL in Icarus, and
model_agreement compares the model's step response with the settling run.

## Closed loop

The closed-loop rows come from the bench `loop`, which uses the specification's two-run fallback. The command fits
the loop model at its corner, takes the band and vref for 200 MHz from it, and confirms them with three short
open-loop runs of the whole PLL on transistors. In the CI run of 5443e1c these gave band 1, 0 and 2 with the runs in
lock starting at vref 0.5846, 0.5582 and 0.6301 V (tt, ss_hot, ff_cold). Ten reference cycles on transistors alone
follow, eight in lock and two after the reference is delayed by 1 ns, which give lock_prestep, lock_start, power,
short_counts and short_correction. A settling run then holds the oscillator and divider fitted to those transistor
runs, a follower in place of the output buffer, and the PFD, pump, filter and bias on transistors. It warms up for 25
cycles, takes the same 1 ns step and runs on for 3.6 µs, and gives lock, lock_tt, reference_spur and model_agreement.
The command took 653, 630 and 674 CPU seconds at tt, ss_hot and ff_cold.

`make loop-full` runs the settling run on transistors alone, 25 to 27 CPU minutes a corner, outside CI. Its figures
below were recorded before commit 66493ec. They predate the en-gated footers of the comparator and OTA tails, and
the full run has not been repeated since.

| Figure (full transistor settling run, schematic) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Greatest error over the 8 cycles before the step, as lock_prestep (ps) | 14.5 | 20.5 | 24.7 |
| Error that the step starts from, as lock_start (ps) | 1002 | 986 | 972 |
| Greatest error over the last 10 cycles, as lock (ps) | 25.6 | 47.1 | 24.6 |
| Reference spur, as reference_spur (dBc) | −66.4 | −68.9 | −72.2 |
| Power of the whole PLL, as power (mW) | 1.259 | 1.154 | 1.40 |
| Gap to the model's step response, as model_agreement (%) | 10.6 | not recorded | 3.53 |

## Loop model

The bench `model` fits the parameters below at each corner from three decks on the schematic (the core with its
bias and buffer, the PFD driving the pump, and an AC run of the filter), and the loop bench fits the same ones again.
Figures are from the model command log of each corner in the CI run of 5443e1c, model fitted to the schematic. The
model's frequencies at the four fitted points are within 1.0 % of the core's, and its half-periods after two vref
steps within 2.8 % rms.

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| rc_band0_s (ns) | 1.251 | 1.551 | 1.004 |
| rc_unit_s (ns) | 0.3472 | 0.4316 | 0.2754 |
| tau1_s (ns) | 2.237 | 2.216 | 1.963 |
| td_comparator_s (ps) | 460.4 | 680.2 | 251.0 |
| td_ramp_s (ps) | 38.43 | 54.45 | 27.98 |
| icp_a (µA) | 7.510 | 6.344 | 8.869 |
| icp_mismatch_pct (%) | 0.0039 | 0.0389 | −0.0356 |
| pfd_gain_ratio | 1.248 | 1.385 | 1.159 |
| pfd_reset_s (ps) | 246.5 | 349.0 | 171.5 |
| rz_ohm (kOhm) | 7.995 | 8.968 | 7.133 |
| cz_f (pF) | 200.3 | 220.4 | 180.3 |
| cp_f (pF) | 3.023 | 3.325 | 2.722 |
| Band and \|Kvco\| at ratio 8 (MHz/V) | 1, 498.3 | 0, 499.0 | 2, 489.6 |
| Bandwidth at ratio 4 (MHz) | 1.072 | 1.180 | 1.022 |
| Peaking at ratio 4 (dB) | 0.875 | 0.702 | 1.074 |
| Bandwidth at ratio 8 (MHz) | 1.068 | 1.152 | 1.017 |
| Peaking at ratio 8 (dB) | 0.880 | 0.715 | 1.079 |
| Worst peaking over ratios 4 to 8 (dB) | 0.883, ratio 7 | 0.716, ratio 7 | 1.079, ratio 8 |
| Edge model at ratio 8, bandwidth (MHz) and peaking (dB) | 0.938, 0.896 | 1.002, 0.720 | 0.902, 1.114 |

Bandwidth and peaking come from the s-domain form of the model, and the edge model's response to a 1 ns step gives
them again as a check. The model is described in the loop model notes (`doc/model.md`).

## Blocks

### Oscillator core (benches osc, osc_run, duty)

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Code 0 at vref 0.42·VDD (MHz) | 307.7 | 244.2 | 389.8 | osc, CI |
| Code 7 at vref 0.58·VDD (MHz) | 66.32 | 53.30 | 83.42 | osc, CI |
| Least overlap of adjacent codes (%) | 57.62 | 55.77 | 59.53 | osc, CI |
| Code at the 200 MHz setting | 1 | 0 | 2 | osc, CI |
| Gain there (MHz/V) | 510.2 | 506.9 | 507.3 | osc, CI |
| vc over codes 0 and 7 and the window (V) | 0.668 to 1.022 | 0.613 to 0.970 | 0.724 to 1.080 | osc, CI |
| Frequency at that code and 0.5·VDD (MHz) | 192.5 | 194.5 | 200.1 | osc_run, signoff sim |
| vc there (V) | 0.843 | 0.774 | 0.908 | osc_run, signoff sim |
| Duty at clk_out there (%) | 50.77 | 51.15 | 50.68 | osc_run, signoff sim |
| Least tail drain voltage there (mV) | 330.4 | 306.0 | 353.5 | osc_run, signoff sim |

All figures are from the schematic. "CI" is the CI run of 5443e1c and "signoff sim" is signoff sim at commit daa4be8
with `--at code=C --at alpha=0.5` and the corner's own temperature. The osc bench runs the core with its bias, the
output buffer into 100 fF and a kit inverter on phi for the divider's clock input, in one transient per corner that
steps the band pins and vref through all 24 points. It took 231, 196 and 268 CPU seconds. The tuning gain that the
model takes at ratio 8 is 1.6 to 3.5 % below these (loop model table).

At ss with 1.14 V and −40 C, code 0 and vref 0.42·VDD, osc_run in the CI run of 5443e1c gave 236.6 MHz with vc at
0.665 V and 148.8 mV of least tail drain voltage (row cold_headroom). The output duty at the 200 MHz setting (code 1,
filter held at 0.5·VDD by a divider like the pump's preset) is 49.68 to 52.01 % at 188.8 to 192.3 MHz over 20
mismatch samples at tt (bench duty, CI run of 5443e1c).

R is an rppd of 1.8 kOhm with a switch of about 100 Ohm, C0 is 542 fF, and the bank unit is 184 fF in binary steps
of 1, 2 and 4. The integrator has R1 of 19 kOhm and C1 of 530 fF. The comparator and OTA tails sit on footers gated
by en, so that they draw only leakage in the off state.

The saturation margins below come from a scratch deck of the core with the PSP operating point of every device, run
at commit 96c3493 before the footers of 66493ec were added, and have not been rerun. Every tail of the comparators
and the integrator OTA stayed saturated at codes 0 and 7 and vref 0.42 and 0.58·VDD at tt, ss_hot, ff_cold, ss with
1.14 V and −40 C, and ff with 1.14 V and 125 C. Trip figures are taken while the branch is within 50 mV of vc, and the
idle line is the vc-side input device while its own branch is held in reset.

| Device (scratch deck, commit 96c3493) | Least margin of drain over saturation voltage (mV) | Where |
|---|---|---|
| Comparator tail, at all times | 63 | ss_hot, code 0, 0.42·VDD |
| Comparator tail, at the trip | 125 | ss_hot, code 0, 0.42·VDD |
| Comparator second-stage tail | 164 | ss_hot, code 0, 0.58·VDD |
| Comparator input pair, at the trip | 86 | ff, 1.14 V, 125 C, code 7, 0.58·VDD |
| Comparator vc-side input, idle | −28 | ff, 1.14 V, 125 C, code 7, 0.58·VDD |
| OTA tail | 55 | ss, 1.14 V, −40 C, code 7, 0.42·VDD |
| OTA input pair | 86 | ff, 1.14 V, 125 C, code 7, 0.58·VDD |

The same deck gave 131 and 68 µA in the comparator tails and 41 µA in the OTA's output stage at tt, code 1 and
0.5·VDD. With 1.5 times the wire loads on the comparator, latch and switch-driver nodes, the point of cold_headroom
gave 239.1 MHz against 238.8 MHz and 88 mV against 108 mV of comparator tail margin (scratch copy of the cells at
commit 314eeba).

### Charge pump and loop filter (benches pump, preset)

| Figure | tt | ss_hot | ff_cold | ss, 1.14 V, −40 C |
|---|---|---|---|---|
| Icp up (sink) / down (source) at 0.5·VDD (µA) | 7.511 / 7.512 | 6.346 / 6.347 | 8.868 / 8.870 | 6.521 / 6.522 |
| Up/down mismatch, worst over vout 0.4 to 0.75·VDD (%) | 0.0213 | 0.0120 | 0.0297 | 0.0270 |
| Replica against vout, sink / source held on (mV) | +43.97 / −29.53 | +40.78 / −28.50 | +46.17 / −28.69 | +45.34 / −40.42 |
| ib_cp from the bias cell (µA) | 10.04 | 12.23 | 9.160 | 6.389 |
| Pump power, sink on, preset off (µW) | 58.09 | 58.84 | 63.49 | 36.59 |
| Preset error at 2 µs, from 0 V and from VDD (%) | 0.1068 | 0.4689 | 0.1841 | |
| Preset overshoot past the settled level (%) | 0.00364 | 0.0157 | 0.000512 | |

Figures are from the CI run of 5443e1c, schematic. The filter is Rz 8 kOhm, Cz 200 pF and Cp 3 pF, each capacitor
split equally between vdd and vss, and the model's AC fit finds them within 0.05 % of the impedance (loop model
table). The preset divider is 2.75 plus 2.75 kOhm (1.4 kOhm Thevenin), switched onto vref and directly onto vz, so it
draws about 220 µA while preset is high. The PMOS of the vz preset gate sits in its own n-well, which is held at vrep
with the divider tap while preset is off, so that its drain junctions do not leak into the filter.

### PFD, divider and output buffer (benches pfd, divider, out_buffer)

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| PFD reset overlap (ps) | 243.0 | 346.9 | 169.8 | pfd, signoff sim |
| PFD gain over ±20 ps, against ideal | 1.165 | 1.159 | 1.172 | pfd, signoff sim |
| Worst skew of up/upb and dn/dnb (ps) | 8.95 | 11.53 | 6.51 | pfd, signoff sim |
| Divider counts wrong, N = 4 to 8 at 100 and 450 MHz | 0 | 0 | 0 | divider, CI |
| phi to div delay at N = 8 (ps) | 355.9 | 509.0 | 251.8 | loop search run, CI |
| Buffer rise / fall into 100 fF (ps) | 61.5 / 55.7 | 90.8 / 83.7 | 41.8 / 39.2 | out_buffer, signoff sim |
| Buffer delay (ps) | 206.0 | 292.6 | 148.0 | out_buffer, signoff sim |
| Buffer power at 200 MHz (µW) | 57.45 | 53.70 | 61.33 | out_buffer, signoff sim |

All figures are from the schematic. The pfd bench drives the PFD from kit inverters into the pump and filter. Its
gain is the change of net pulse width over ±20 ps of error. The model's pfd_gain_ratio is higher, since it is the
charge slope of PFD and pump within ±100 ps.

### Bias (bench bias)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ib_cmp / ib_ota / ib_cp (µA) | 20.07 / 10.04 / 10.04 | 24.46 / 12.23 / 12.23 | 18.32 / 9.160 / 9.160 |
| Start from en to 90 % of ib_cmp (ns) | 30.96 | 122.6 | 21.02 |
| Supply current with en low (nA) | 5.08 | 66.1 | 2.58 |
| Own power (µW) | 18.42 | 20.99 | 17.99 |

Figures are from signoff sim at commit daa4be8, schematic. The bench ramps the supply with en low, raises en 80 ns
later and loads each output with an NMOS diode.

### Start-up, restart and off state (benches startup, restart, off_state)

| Figure | tt | ss_hot | ff_cold | ss, 1.14 V, −40 C |
|---|---|---|---|---|
| vref error 2 µs after en (%) | 0.0261 | 0.0598 | 0.1368 | 0.0985 |
| Frequency 2 µs after en against settled (%) | 0.00200 | 0.00157 | 0.00591 | 0.000138 |
| First phi edge after en (ns) | 37.52 | 42.59 | 44.47 | 57.61 |
| Frequency 0.5 µs after a supply dip to 0.5 V, against before (%) | 0.3745 | 0.4449 | 0.2047 | |

The start-up bench starts bias, core, pump, filter, divider and buffer from a discharged state with the supply
ramping and en low, then raises en. The off-state bench holds en, preset and cp_en low. The currents with en low
are below, per block and for the whole IP.

| Supply current with en low | tt | ss_hot | ff_cold | ff, 1.14 V, 125 C |
|---|---|---|---|---|
| Whole IP (µA) | 0.0247 | 0.2179 | 0.0224 | 3.373 |
| Oscillator core (nA) | 6.98 | 42.7 | 8.70 | 1148 |
| Pump (nA) | 7.45 | 88.2 | 2.13 | 935 |
| Bias (nA) | 4.16 | 58.2 | 2.23 | 382 |
| PFD (nA) | 2.44 | 10.2 | 4.37 | 322 |
| Divider (nA) | 2.50 | 10.9 | 3.46 | 362 |
| Output buffer (nA) | 1.16 | 7.74 | 1.55 | 224 |

All figures in this section are from the CI run of 5443e1c, schematic. The last column is row off_current_hot
(at most 5 µA). There the logic that en does not gate, in the PFD, divider, output buffer and bias, leaks 1.3 µA
together, and the core and pump leak through their footer and switch stacks.

## Power

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Whole PLL locked at 200 MHz (mW) | 1.356 | 1.281 | 1.572 | loop, ten-cycle transistor run, CI |
| Core with bias and output buffer, 200 MHz code at 0.5·VDD (mW) | 1.217 | 1.143 | 1.440 | osc_run, signoff sim |
| Pump, sink on, preset off (µW) | 58.09 | 58.84 | 63.49 | pump, CI |
| Output buffer at 200 MHz into 100 fF (µW) | 57.45 | 53.70 | 61.33 | out_buffer, signoff sim |
| Bias cell's own (µW) | 18.42 | 20.99 | 17.99 | bias, signoff sim |

All figures are from the schematic. Only tt of the first line is a row (power, at most 6 mW). The second line holds
the bias and the buffer as well, at 192.5, 194.5 and 200.1 MHz, so the lines do not add up. At ss with 1.14 V and
−40 C, code 0 and 0.42·VDD (236.6 MHz) the core with bias and buffer draws 0.876 mW (osc_run, CI run of 5443e1c).
The preset divider adds about 220 µA while preset is high, which is never the case in lock.

## Plots

- `doc/lock_transient.png`: phase error per reference cycle and vref at tt around the 1 ns reference step, from the
  loop bench of the CI run of 5443e1c. It is the settling run, with the oscillator and divider fitted to the
  schematic and the other blocks on the transistor schematic.
- `doc/tuning_curves.png`: frequency against vref/VDD for every code at tt, ss_hot and ff_cold, from the osc bench of
  the CI run of 5443e1c, schematic.

## Open items

- random_jitter is pending. The jitter estimate (impulse sensitivity and noise through the loop model) is not built.
- flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast and flow_violations are pending. The flow that
  takes the control logic through the kit's OpenROAD flow is not built.
- The oscillator core is not drawn. Row core_range_high of `signoff/osc_core.toml`, the extracted core in the loop
  and the layout fault are pending.
- The stretch row duty misses in one of 20 mismatch samples at tt, 52.012 % against at most 52 %. The nominal duty
  at tt is 50.77 % (osc_run, signoff sim at commit daa4be8). The row gates nothing.
- The idle comparator's vc-side input device sits 28 mV inside triode at ff, 1.14 V, 125 C, code 7 and 0.58·VDD in the
  scratch deck above, with 86 mV of margin at the trip.
- The full transistor settling run has not been repeated since the footers of 66493ec.
