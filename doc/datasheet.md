# Datasheet: relaxation-oscillator PLL on IHP SG13G2

The IP multiplies a 25 MHz reference by N = 4 to 8 and gives 100 to 200 MHz on `clk_out`. The oscillator is a
two-branch RC relaxation oscillator with average-voltage feedback and a 3-bit capacitor bank in each branch, the loop is
a type-2 charge-pump loop with a passive second-order filter, and every block is a transistor schematic on the kit's
devices. The control logic and the loop model are not built yet, so the band and ratio pins are driven directly.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.14 to 1.26 V |
| Temperature | −40 to 125 C |
| Reference | 25 MHz, CMOS levels |
| Output load | 100 fF |
| Corners run in CI | tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 125 C, passives wcs), ff_cold (ff, 1.26 V, −40 C, passives bcs) |

## Pins of `pll` (ip/pll.spice)

| Pin | Direction | Function |
|---|---|---|
| ref | in | 25 MHz reference |
| ratio0..2 | in | N − 1 in binary (N = 4 to 8) |
| band0..2 | in | oscillator band code, 0 fastest, 7 slowest |
| en | in | enables the bias and the oscillator |
| cp_en | in | enables the charge pump |
| preset | in | switches the passive preset divider (0.5·VDD) onto vref and vz |
| clk_out | out | output clock, 100 fF load |
| div | out | divided clock at the PFD input |
| vdd, vss | supply | 1.2 V supply and ground |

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

The goal kvco_spread (greatest over least oscillator gain at the 200 MHz setting, at most 2) is 1.025 in the same
run. start_cold runs at ss with 1.14 V and −40 C.

## Blocks

Figures in this section come from `signoff sim signoff/pll.toml BENCH --corner CORNER` on the schematic, run while
the blocks were designed, unless a line names the full signoff run of this change; the bench is named in each table.

### Oscillator core (bench osc, command `pll.osc`; benches osc_run, duty)

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Code 0 at vref 0.42·VDD (MHz) | 307.6 | 244.2 | 389.8 | osc |
| Code 7 at vref 0.58·VDD (MHz) | 66.3 | 53.3 | 83.4 | osc |
| Least overlap of adjacent codes (%) | 57.6 | 55.7 | 59.5 | osc |
| Gain at the 200 MHz setting (MHz/V) | 510 (code 1) | 507 (code 0) | 507 (code 2) | osc |
| vc over codes 0 and 7 and the window (V) | 0.668 to 1.021 | 0.613 to 0.970 | 0.725 to 1.079 | osc |
| Branch crossing vc to phi, code 0 at 0.42·VDD (ns) | 0.50 | 0.69 | 0.36 | scratch deck |
| phi to charge switch on, code 0 at 0.42·VDD (ps) | 32 | 45 | 25 | scratch deck |

The osc rows come from `signoff sim signoff/pll.toml osc --corner CORNER` on this change. The bench runs the core with
its bias, the output buffer into 100 fF and a kit inverter as the divider's clock input, in one transient per corner
that steps the band pins and vref through all 24 points. The gain spread over the three corners is 1.006. The runs took 232, 199 and 271 CPU
seconds at tt, ss_hot and ff_cold. The
scratch deck is the same core with the PSP operating point of each device saved. The switch lag is taken from phi at
VDD/2 to the switch gate at VDD/2. It passes with the selected branch still at 0 V, so the integrator does not cancel
it.

Every tail of the comparators and the integrator OTA stays saturated at codes 0 and 7 and vref 0.42 and 0.58·VDD at
tt, ss_hot, ff_cold, ss with 1.14 V and −40 C, and ff with 1.14 V and 125 C (scratch deck). The least margins of
drain voltage over saturation voltage are listed below. Trip figures are taken while the branch is within 50 mV of vc,
and the idle line is the vc-side input device while its own branch is held in reset.

| Device | Least margin (mV) | Where |
|---|---|---|
| Comparator tail, at all times | 63 | ss_hot, code 0, 0.42·VDD |
| Comparator tail, at the trip | 125 | ss_hot, code 0, 0.42·VDD |
| Comparator second-stage tail | 164 | ss_hot, code 0, 0.58·VDD |
| Comparator input pair, at the trip | 86 | ff, 1.14 V, 125 C, code 7, 0.58·VDD |
| Comparator vc-side input, idle | −28 | ff, 1.14 V, 125 C, code 7, 0.58·VDD |
| OTA tail | 55 | ss, 1.14 V, −40 C, code 7, 0.42·VDD |
| OTA input pair | 86 | ff, 1.14 V, 125 C, code 7, 0.58·VDD |

R is an rppd of about 1.9 kOhm with its switch, C0 542 fF with parasitics, the bank unit 184 fF (binary 1:2:4), R1
19 kOhm and C1 530 fF. At tt, code 1 and 0.5·VDD (192.5 MHz) the comparator tails carry 131 and 68 µA, the OTA's output
stage 41 µA, and the core with the bias and the output buffer draws 1.31 mW (scratch deck). The row cold_headroom reads the least tail drain
voltage at ss, 1.14 V, −40 C, code 0 and 0.42·VDD from osc_run (150.6 mV, `signoff sim signoff/pll.toml osc_run`).
With 1.5 times the wire loads on the comparator, latch and switch-driver nodes, that case gives 239.1 MHz against
238.8 MHz, vc 0.632 V against 0.656 V, and 88 mV against 108 mV of comparator tail margin (scratch copy of the cells).
The output duty at the 200 MHz setting (code 1, filter held at 0.5·VDD by a divider like the pump's preset,
188 to 193 MHz) is 49.4 to 51.4 % over 20 mismatch samples, 0.3 CPU minutes a sample (`signoff sim signoff/pll.toml duty`, tt).

### Charge pump and loop filter (benches pump, preset)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp up / down (µA) | 7.50 / 7.50 | 6.33 / 6.33 | 8.86 / 8.86 |
| Up/down mismatch, vout 0.4 to 0.75·VDD (%) | 0.024 | 0.030 | 0.025 |
| Pump power, preset off (µW) | 46.6 | 40.8 | 54.4 |
| Preset error at 2 µs, from 0 V and from VDD (%) | 0.107 | 0.469 | 0.184 |

The filter is Rz 8 kOhm, Cz 200 pF and Cp 3 pF, each capacitor split equally between vdd and vss. The preset divider
(1.4 kOhm Thevenin) is switched onto vref and directly onto vz, and draws about 220 µA while preset is high. The
PMOS of the vz preset gate sits in its own n-well, held at vrep while preset is off, so that its drain junctions do
not leak into the filter (10 nA at ss_hot before, 0.6 nA after, scratch leakage deck). The table was measured before
that change and before the steering switches were resized; the pump was rechecked afterwards with the same Icp and
matching to the figures shown.

### PFD, divider and output buffer (benches pfd, divider, out_buffer)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| PFD reset overlap (ps) | 252 | 359 | 177 |
| PFD gain near zero error, against ideal | 1.16 | 1.16 | 1.17 |
| up/upb and dn/dnb skew (ps) | 7.6 | 9.0 | 5.3 |
| Divider counts wrong, N = 4 to 8 at 100 and 450 MHz | 0 | 0 | 0 |
| Buffer rise / fall into 100 fF (ps) | 61 / 56 | 91 / 84 | 42 / 39 |
| Buffer power at 200 MHz (µW) | 57.4 | 53.7 | 61.3 |

### Bias (bench bias)

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ib_cmp / ib_ota / ib_cp (µA) | 20.1 / 10.0 / 10.0 | 24.5 / 12.2 / 12.2 | 18.3 / 9.2 / 9.2 |
| Start from en (ns) | 183 | 220 | 119 |
| Own power (µW) | 18.4 | 21.0 | 18.0 |

### Start from off (bench startup, full signoff run)

| Figure | tt | ss_hot | ff_cold | ss, 1.14 V, −40 C |
|---|---|---|---|---|
| vref error 2 µs after en (%) | 0.016 | 0.062 | 0.135 | 0.078 |
| Frequency 2 µs after en against settled (%) | 0.007 | 0.012 | 0.002 | 0.004 |
| First phi edge after en (ns) | 47.0 | 51.3 | 40.5 | 83.2 |

## Plots

- `doc/lock_transient.png`: phase error per reference cycle and vref in the closed loop at tt, schematic, from the
  full signoff run.
- `doc/tuning_curves.png`: frequency against vref/VDD for every code at the three corners, schematic, from the full
  signoff run.
