# Datasheet: relaxation-oscillator PLL on IHP SG13G2

The IP multiplies a 25 MHz reference by N = 4 to 8 and gives 100, 125, 150, 175 and 200 MHz on `clk_out` into
100 fF. Every analog block is a hand-written transistor subcircuit on the kit's devices (`ip/`), and the control
logic `pll_ctrl` (`rtl/`) is SystemVerilog clocked by the reference.

## Design

The oscillator is a two-branch RC relaxation oscillator with average-voltage feedback. Each branch capacitor is
reset to ground for one half-period and charged for the next through a PMOS switch and an rppd resistor (1.8 kOhm
and about 100 Ohm of switch). The capacitor is C0 (360 fF) plus a binary cap_cmim bank of 184 fF units, set by the
3-bit band code, so code 0 is the fastest band and code 7 the slowest. The comparator of the active branch trips
where the branch passes the threshold vc, an SR latch swaps the phases, and transmission gates put the active branch
on vosc. An integrator (R1 of 19 kOhm, C1 of 530 fF and a two-stage Miller OTA) moves vc until the mean of vosc
equals vref. With α = vref/VDD the half-period is Th = x·RC, where (1 − α)·x = 1 − exp(−x), so the frequency depends
on α and RC alone and the comparator delay only moves vc. The tuning curve falls with vref, and its gain is
proportional to the frequency, so Kvco/N and the loop bandwidth are the same at every ratio. Each idle bank plate is
shorted to its cap node by a transmission gate, so no plate floats on its switch's leakage.

The loop is a type-2 charge-pump loop:
- a NAND tri-state PFD with an inverter-chain reset delay (about 240 ps at tt);
- a current-steering pump of 7.5 µA with a unity-gain replica buffer. Its reference is a V/R converter that forces a
  fraction of VDD across an rppd resistor, so the loop gain is set by resistor ratios and VDD cancels against Kvco.
  Since the curve falls, the pump sinks on up and sources on down;
- a passive second-order filter, Rz 8 kOhm in series with Cz 200 pF and Cp 3 pF across, with each capacitor split
  equally between vdd and vss so that vref follows half of a supply step;
- a passive preset, an rppd divider at 0.5·VDD (1.4 kOhm Thevenin) switched onto vref and vz, which draws about
  220 µA only while preset is high;
- a TSPC down counter loaded with N − 1, a constant-gm bias with a level-sensing start-up, and an output buffer;
- a core rail, vddc, from a PMOS regulator (`ip/regulator.spice`) at 0.9·VDD, which feeds the oscillator core, the
  filter's upper plates, the preset divider and the top of the pump's V/R divider, so that α = vref/vddc and Icp·Rz
  both follow vddc. With `regulate` low the pass device is fully on and the rail is VDD less a few mV. A level shifter
  restores phi to VDD ahead of the divider and the output buffer.

The logic starts the bias and picks the band with the preset on and the pump off, by a binary search from the MSB
that counts div edges over 32 reference cycles (the bit is kept when the count is at least 32, since a higher code is
slower). ACQUIRE then turns the pump on and judges windows of 32 cycles, and LOCKED sums the count differences from
the moment of lock to catch a lasting frequency error. Lock takes at most 17.35 µs from reset (model around the RTL).

The IP runs from 1.14 to 1.26 V and −40 to 125 C. CI runs tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 125 C, passives
wcs) and ff_cold (ff, 1.26 V, −40 C, passives bcs). Every bench of `signoff/pll.toml` but `jitter` simulates the
drawn core extracted from its layout (capacitance), with the other blocks as schematics with estimated wire loads.
Each figure below names its run and says whether it comes from the schematic, the extracted core, the loop model, a
fitted run or the routed logic. Random jitter and phase noise are estimates and say so.

## Ports

| Pin of `pll` (ip/pll.spice) | Direction | Function |
|---|---|---|
| ref | in | 25 MHz reference |
| ratio0..2 | in | N − 1 in binary, N = 4 to 8 |
| band0..2 | in | Bank code, 0 fastest, 7 slowest |
| en | in | Bias, core, pump reference and divider on. Low is the off state |
| cp_en | in | Pump onto the filter. Low steers both pump currents into the replica |
| preset | in | Preset divider onto vref and vz, and the short across the regulator's target filter |
| regulate | in | Core rail regulated at 0.9·VDD when high, bypassed (pass device fully on) when low. From CTRL.regulate |
| clk_out | out | Output clock, 100 fF load |
| div | out | Divided clock at the PFD input, to div_clk of the logic |
| vdd, vss | supply | Supply and ground |

| Port of `pll_ctrl` (rtl/pll_ctrl.sv) | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 25 MHz reference |
| rst_n | in | 1 | Reset, active low, asserted asynchronously and released on ref_clk |
| div_clk | in | 1 | `div` of `pll` |
| reg_addr | in | 2 | Register address |
| reg_wdata | in | 8 | Write data |
| reg_we | in | 1 | Write strobe, sampled on the rising edge of ref_clk |
| reg_rdata | out | 9 | Read data of the addressed register, combinational |
| en, preset, cp_en, regulate | out | 1 each | To the pins of the same name, straight from flops |
| band, ratio | out | 3 each | To band0..2, and to ratio0..2 as N − 1 |
| status | out | 9 | The STATUS register |

## Registers

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_recal, 2 band_override, 3 regulate | 0 |
| 1 | RATIO | 3:0 N, 4 to 8. Other values are refused, leave RATIO as it was and set STATUS.error | 8 |
| 2 | BAND | 2:0 override code | 0 |
| 3 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 lol, 4 error, 7:5 band pins, 8 regulated (the regulate pin) | 0 |

lol and error are sticky and are cleared by writing 1 to their bit. Writes are lost for two reference cycles after
rst_n rises.

## Modes

| State | en | preset | cp_en | Leaves when |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | CTRL.enable is set |
| BIAS | 1 | 1 | 0 | 50 cycles are over, to SEARCH, or to PRESET with band_override |
| SEARCH | 1 | 1 | 0 | Code 4 and a 50-cycle wait, then three trials of 40 cycles from the MSB, to CHECK |
| CHECK | 1 | 1 | 0 | The count kept is within 26 to 40 (ACQUIRE), else FAIL |
| PRESET | 1 | 1 | 0 | 50 cycles with the pump off, then ACQUIRE |
| ACQUIRE | 1 | 0 | 1 | 4 good windows in a row (LOCKED), 16 windows (FAIL), a window without div edges (PRESET) |
| LOCKED | 1 | 0 | 1 | Loss of lock, to SEARCH with auto_recal set and band_override clear, else to PRESET |
| FAIL | 1 | 0 | 0 | An accepted RATIO write, a BAND write with band_override set, or a CTRL write that keeps enable set |

Clearing CTRL.enable sends every state to OFF at the next edge. In OFF and BIAS a write only updates its register.
From SEARCH on, a write restarts the sequence only when it changes a setting in use (a new N, a new BAND code with
band_override set, or a change of band_override). Every entry to ACQUIRE that does not come from CHECK goes through
PRESET, so the pump never starts from a filter that drifted while the core was stopped. The rules for counting,
writes and special cases are in the control logic notes (`doc/control.md`).

CTRL.regulate selects the core rail's mode and resets to 0, bypass, until the regulated mode holds every locked row.
A write that changes it takes effect at the edge that takes the write, and STATUS.regulated reads the pin back. In
OFF and BIAS only the pin moves. In SEARCH and CHECK the search restarts, and in PRESET, ACQUIRE and LOCKED the loop
goes through the 50-cycle preset step to ACQUIRE with the code it holds, since the core runs about 3.5 % slower in
regulated mode at the same code and α (tt, extracted core) and the loop pulls that back. In FAIL a CTRL write is a
retry, as before. The logic bench's case regulate_in_locked relocks 7.12 µs after the write in either direction
(cocotb with the loop's behavioural plant).

## Specification rows

<!-- rows: written by scripts/rows_table.py -->
Figures from the clean-clone CI run of commit 7cdc979. "schematic" is the transistor schematic, with estimated wire loads on every block but the oscillator core, whose schematic is the netlist that its layout matches, and "extracted core" the oscillator core extracted from its layout (capacitance) with the other blocks as schematics.

| Row | Limit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 100 MHz | 67.47 | 54.39 | 84.47 | extracted core | met |
| range_high | ≥ 200 MHz | 281.1 | 229.8 | 343 | extracted core | met |
| band_overlap | ≥ 15 % | 61.51 | 58.4 | 65.14 | extracted core | met |
| kvco_200_high | ≤ 5000 MHz/V | 497.1 | 490.8 | 499.6 | extracted core | stretch, gates nothing |
| kvco_200_low | ≥ 100 MHz/V | 497.1 | 490.8 | 499.6 | extracted core | stretch, gates nothing |
| duty | ≥ 48 and ≤ 52 % | 50.71 to 51.61 |  |  | extracted core | stretch, gates nothing |
| bandwidth_ratio8 | ≥ 0.6 and ≤ 1.6 MHz | 0.9963 | 1.061 | 0.9493 | model | met |
| bandwidth_ratio4 | ≤ 2.5 MHz | 0.9862 | 1.067 | 0.9417 | model | met |
| peaking | ≤ 2 dB | 0.8289 | 0.6739 | 1.02 | model | met |
| lock_time | ≤ 30 us | 17.35 | 17.35 | 17.35 | model | met |
| random_jitter | ≤ 30 ps | 21.3 |  |  | model estimate from the schematic | met |
| lock_start | ≥ 900 ps | 990.2 | 990.9 | 974.8 | fitted run | met |
| lock_prestep | ≤ 30 ps | 3.275 | 22.94 | 35.12 | extracted core | pending |
| lock_tt | ≤ 100 ps | 10.63 |  |  | fitted run | met |
| lock | ≤ 100 ps | 10.63 | 1.844 | 16.46 | fitted run | met |
| reference_spur | ≤ -32 dBc | -67.48 | -61.36 | -67.67 | extracted core | met |
| power | ≤ 6 mW | 1.616 |  |  | extracted core | met |
| model_agreement | ≤ 20 % | 8.53 |  |  | model and extracted core | met |
| logic_failures | ≤ 0 | 0 |  |  | logic | met |
| logic_cases | ≥ 8 | 35 |  |  | logic | met |
| logic_reset | ≤ 0 | 0 |  |  | logic | met |
| flow_setup_slow | ≥ 0 ns | 4.636 |  |  | routed logic | met |
| flow_hold_slow | ≥ 0 ns | 0.3619 |  |  | routed logic | met |
| flow_setup_fast | ≥ 0 ns | 4.852 |  |  | routed logic | met |
| flow_hold_fast | ≥ 0 ns | 0.095 |  |  | routed logic | met |
| flow_violations | ≤ 0 | 0 |  |  | routed logic | met |
| supply_sensitivity | ≤ 2 ps/mV | 1.873 | 2.363 | 1.358 | extracted core | pending |
| supply_range_high | ≥ 200 MHz | 265.3 | 213.2 | 330.4 | extracted core | met |
| supply_range_low | ≤ 100 MHz | 66.51 | 53.45 | 83.55 | extracted core | met |
| regulator_margin | ≥ 45 deg | 60.17 | 63.21 | 58.59 | extracted core | met |
| regulator_rejection | ≥ 20 dB | 23.97 | 23.24 | 23.91 | extracted core | met |
| preset_settle | ≤ 1 % | 0.1068 | 0.4689 | 0.1841 | schematic | met |
| preset_overshoot | ≤ 0.1 % | 0.003644 | 0.01574 | 0.0005124 | schematic | met |
| divider_counts | ≤ 0 | 0 | 0 | 0 | schematic | met |
| bias_current | ≥ 10 uA | 30.1 | 36.67 | 27.47 | schematic | met |
| start_vref | ≤ 1 % | 0.1972 | 0.3768 | 0.03078 | extracted core | met |
| start_frequency | ≤ 1 % | 0.00388 | 9.85e-05 | 0.02014 | extracted core | met |
| start_cold | ≤ 1 % |  | 0.08276 |  | extracted core | met |
| cold_headroom | ≥ 100 mV |  | 149.4 |  | extracted core | met |
| regulated_headroom | ≥ 100 mV | 164.2 | 108 | 220.8 | extracted core | met |
| short_counts | ≤ 0 | 0 | 0 | 0 | extracted core | met |
| short_correction | ≥ 0 % | 11.54 | 9.338 | 13.41 | extracted core | met |
| correction_model | ≥ 0.5 and ≤ 2 | 0.7803 | 0.6738 | 0.8719 | model and extracted core | met |
| restart_frequency | ≤ 1 % | 0.3902 | 0.4658 | 0.2136 | extracted core | met |
| off_current | ≤ 2 uA | 0.1105 | 0.3033 | 0.212 | extracted core | met |
| off_current_hot | ≤ 5 uA |  |  | 4.64 | extracted core | met |
| replica_up | ≤ 100 mV | 43.97 | 40.78 | 46.17 | schematic | met |
| replica_down | ≥ -100 mV | -29.53 | -28.5 | -28.69 | schematic | met |
| replica_cold_up | ≤ 100 mV |  | 45.34 |  | schematic | met |
| replica_cold_down | ≥ -100 mV |  | -40.42 |  | schematic | met |
<!-- end of rows -->

The goal kvco_spread (greatest over least gain at the 200 MHz setting, at most 2) is 1.018 in the same run, which
ended in SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the loop, open on lock_prestep at ff_cold and
supply_sensitivity at ss_hot. Rows from preset_settle down are the project's own block checks. start_cold and the cold
replica rows run at ss, 1.14 V and −40 C, cold_headroom there at code 0 and 0.42·VDD, and off_current_hot at ff,
1.14 V and 125 C. Bandwidth and peaking come from the edge model's response to a 1 ns reference step.

## Closed loop

The closed-loop rows come from the bench `loop`, which uses the specification's two-run fallback, since the whole
settling run on transistors takes 35 to 38 CPU minutes a corner. The command simulates the model's block decks at
its corner, fits the loop model (`doc/model.md`) and takes the band and vref for 200 MHz from it. Beside the fit, a
start-up run of the whole PLL on transistors goes from off to a running oscillator. Open-loop runs from its end state
then move vref until the oscillator is within 0.25 % of 200 MHz, and the line through the last point, with the
search's own gain where its points span 2.5 mV and the model's otherwise, gives the vref for 200 MHz.
- A lock run on transistors starts at that vref and runs ten reference cycles. Its second half gives the divider's
  rate and the mean vref in lock.
- A short run on transistors goes on from the lock run's end state, every node included, with vref and vz each
  moved by the lock run's frequency error over the gain (design review W3), so that the cycles before the step hold
  still. Its 8 cycles before a 1 ns reference step give lock_prestep, reference_spur (the buffer's edges into
  100 fF) and power, the cycles after it short_counts, short_correction and correction_model, and at tt the 12
  cycles after it model_agreement against the model started from the same phase and frequency error. Its line
  prints the drift over the 8 cycles before the step.
- A settling run with the oscillator and divider fitted at the corner, the PFD, pump, filter, bias and regulator on
  transistors and no level shifter or output buffer, warms up for 25 cycles, takes the same step and runs on to a
  cap of 6.4 µs after it (9.6 µs in regulated mode). It gives lock_start, and lock and lock_tt over the first ten
  cycles, 90 or more after the step, whose straight line moves by less than 2 ps, and prints that window's slope
  (design review W7). The fitted divider takes the delay from phi through the level shifter. The fitted oscillator
  reads α as vref over vddc and draws the core's mean current from vddc through a kit NMOS copy of the comparators'
  bias diode (design review U7). Two align runs at 30 and 20 diode widths, and the line through them, set that load
  so that vddc sits where the transistor core holds it (vref's filter plates are on vddc).

The search, lock and short runs use reltol 1e-4, since at the configuration's 3e-4 the extracted core's phase wanders
by 15 to 25 ps from cycle to cycle. The From column of the row table comes from the run line printed with each figure.
With `PLL_LOOP_MODE=regulated` (`make loop-regulated`) the whole command runs with regulate high: its start-up holds
preset high for 1.2 µs, as BIAS does, and lets it fall 0.8 µs before the search, and the model's vref and gain are
read at vref over 0.9, since the model is fitted on VDD.

| Figure (clean-clone CI run of 7cdc979, extracted core, rail in bypass) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Band at 200 MHz, open-loop runs | 1, 1 | 0, 2 | 2, 1 | search |
| Mean vddc over the last search run (V) | 1.19774 | 1.13691 | 1.25828 | search |
| Fitted oscillator's load on vddc (diode widths of 30 µA at tt) | 23.6 | 21.3 | 26.4 | align runs |
| Divider rate over the second half (MHz) | 200.0121 | 199.9986 | 199.9972 | lock run |
| vref and vz moved by (µV) | +23.7 | −3.0 | −5.6 | short run |
| Greatest error over the 8 cycles before the step (ps), row lock_prestep | 3.3 | 22.9 | 35.1 | short run |
| Drift over those 8 cycles (ps) | +0.9 | −10.7 | −12.7 | short run |
| Lock, fitted run (ps), row lock | 10.6 | 1.8 | 16.5 | fitted run |
| Settled (cycles after the step), slope (ps a cycle) | 101, −0.18 | 140, −0.19 | 115, −0.18 | fitted run |
| CPU time of the command (s) | 2311 | 1974 | 2052 | |

lock_prestep misses at ff_cold and stands in `signoff/pending`: the search stopped after one run 0.23 % under
200 MHz, within its 0.25 % with the model, so the lock run began with a vref step of −0.74 mV and rose to 32.5 ps,
and the short run fell from 35.1 to 24.9 ps. signoff sim of the same bench at d0c3a05 read 12.7, 9.7 and 5.4 ps,
and the reading moves by 8 ps or more with the search's path (`doc/failures.md`, lock_prestep). The pump's charge at
zero phase error (0.14 to 0.20 fC a cycle in the model) leaves a static phase error of some 16 to 20 ps.

In regulated mode the loop bench meets every loop row but lock_prestep at ss_hot, which stands in `signoff/pending`
(regulated_loop) after three attempts (`doc/failures.md`, the loop rows in regulated mode). The search's line gives
an oscillator gain 0.77 to 0.81 of the model's read on the rail (−459.0 MHz/V at tt in the first attempt and
−488.4 at ss_hot, against −599.0 and −599.6), and the pump runs at 0.9 of its bypass current, so
the loop is slower, and at ss_hot the lock run's ten cycles do not take up the frequency step that comes as the pump
turns on. In regulated mode the search takes one more open-loop run at the vref aimed at 200 MHz before the lock run.

| Figure (signoff sim of the loop bench with PLL_LOOP_MODE=regulated at 1c0efbe, extracted core) | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Greatest error over the 8 cycles before the step (ps) | 13.0 | 54.8 | 16.2 | lock_prestep, at most 30 |
| Drift over those 8 cycles (ps) | −0.3 | +19.2 | +8.4 | |
| Lock, fitted run (ps) | 17.4 | 20.7 | 1.3 | lock, at most 100 |
| Settled (cycles after the step), slope (ps a cycle) | 98, −0.10 | 139, −0.20 | 106, −0.19 | |
| Start error, fitted run (ps) | 1013.8 | 1031.0 | 1020.3 | lock_start, at least 900 |
| Reference spur (dBc) | −66.8 | −66.0 | −77.5 | reference_spur, at most −32 |
| Power (mW) | 1.523 | 1.483 | 1.686 | power, at most 6 (tt) |
| First correction against the model's | 0.704 | 0.519 | 0.813 | correction_model, 0.5 to 2 |
| Gap to the model's step response (%) | 18.56 | | | model_agreement, at most 20 (tt) |
| Band, open-loop runs | 1, 4 | 0, 4 | 2, 3 | |
| Oscillator gain at 200 MHz (MHz/V), search or model | −595.4 (model) | −488.4 (search; model −599.6) | −564.1 (model) | |
| Mean vddc over the last search run (V) | 1.07899 | 1.02460 | 1.13362 | |
| Fitted oscillator's load on vddc (diode widths) | 22.6 | 20.3 | 25.1 | |
| CPU time of the command (s) | 3691 | 2989 | 3344 | |

`make loop-full` runs the settling run on transistors alone, with the output buffer, outside CI at reltol 3e-4 (tt and
ss_hot at commit 3bf3679, ff_cold at b05ead8, extracted core). At ss_hot its errors wander numerically by up to
about 30 ps from cycle to cycle, so its ss_hot figures carry error of that size.

| Figure (make loop-full, transistors alone, extracted core) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Greatest error over the 8 cycles before the step (ps) | 27.4 | 70.7 | 7.2 |
| Greatest error over the last 10 cycles (ps) | 5.2 | 52.4 | 7.9 |
| Reference spur (dBc) | −62.2 | −60.5 | −67.5 |
| Gap to the model's step response (%) | 14.88 | 8.44 | 3.69 |
| CPU time (min) | 36.2 | 35.0 | 37.6 |

`make loop-fine` runs the same at reltol 1e-4, search included (bench loop_fine, 150 minutes, design review W4).
At ss_hot on the code of 10b0b58 (extracted core, bypass) it read 17.1 ps over the 8 cycles before the step and
8.5 ps over the last ten, falling smoothly from 7.0 to 2.4 ps, lock_start 1014.5 ps, a first correction of 9.8 % and
a gap of 16.55 % to the model's step response, in 4379 CPU s (3658 of them in the settling run) and 73.4 minutes of
wall time. The wander of the run at 3e-4 was numerical.

## Core rail and supply

The oscillator core, the filter's upper plates, the preset divider and the top of the pump's V/R divider run from
vddc. The regulator (`ip/regulator.spice`) holds vddc at 0.9·VDD with a 1000 µm PMOS pass device whose gate hangs
from a PMOS diode on VDD, so its Vsg holds still under ripple. Its error amplifier compares a filtered 0.4·VDD target
with 4/9 of vddc. The target filter (10 MOhm, 3 pF) keeps the target's own ripple 31 dB down at 200 kHz, and while
preset is high its resistor is shorted, low-ohm strings drive the target and sense taps and a sink pulls vddc down
from VDD, so the rail settles within BIAS. The output capacitor is about 1.6 nF of PMOS in accumulation
(160000 µm²), sized from the pass device's coupling of about 4.7 mS at ss_hot. A small capacitor feeds VDD onto the
sense tap to cancel part of that coupling.

| Mode | regulate | vddc | Core's frequency at a given code and α |
|---|---|---|---|
| Bypass | 0 | VDD less 2.2 to 4.2 mV at 1.5 mA (pass device fully on) | as on VDD |
| Regulated | 1 | 0.9·VDD, within 0.8 % from 0.2 to 1.5 mA | α = vref/vddc, so vref is 0.9 of its bypass value |

The DC figures come from the regulator's AC deck at 0.2 and 1.5 mA of load (bench/supply/regulator.py, schematic,
commit f84bb27). At ff, 1.14 V and 125 C, outside the CI corners, the pass device cannot be turned below about
0.25 mA, so vddc sits 3.6 % high at 0.2 mA there. With en low the pass device is fully on in either mode, so the off
state is that of the core on VDD. Icp follows
vddc, since only the top of the V/R divider is on it: Icp at 0.9·VDD is 0.899 of Icp at VDD at every corner (pump
bench with `--at rail=0.9`, schematic, commit 8329cc2), so Icp·Rz tracks vddc and Kvco tracks 1/vddc.

The bench `supply` runs the extracted core with its regulator, the loop filter, the pump with cp_en low, the bias,
the level shifter and the output buffer at the 200 MHz setting, with vref on the filter's charge and three 5 mV
tones on VDD through 1 Ohm (1.9, 5.3 and 14.1 MHz). It fits 300 output edges to a line and the three tones.

| Figure (supply bench, extracted core, clean-clone CI runs of 988a5da and 7cdc979) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Sensitivity, worst tone (ps/mV), row supply_sensitivity | 1.87 | 2.36 | 1.36 |
| at 1.9 / 5.3 / 14.1 MHz (ps/mV) | 1.87 / 1.57 / 0.58 | 0.56 / 2.36 / 0.75 | 1.36 / 0.84 / 0.48 |
| The same in the clean-clone CI run of fda1eb3 (ps/mV) | 0.99 / 1.48 / 0.57 | 1.37 / 2.73 / 0.83 | 1.65 / 1.04 / 0.43 |
| Drift of the period over the fit window (ppm), the same runs | +130 | +651 | −155 |
| Bypass at 1.9 / 5.3 / 14.1 MHz (ps/mV, the bench with PLL_SUPPLY_MODE=bypass, signoff sim at 10b0b58, ff_cold at ff01691, whose ip/ and bench/ are those of fda1eb3) | 24.4 / 13.5 / 7.04 | 27.7 / 15.2 / 6.59 | 18.0 / 9.85 / 5.96 |
| Fastest, code 0 at 0.42 of vddc (MHz), row supply_range_high | 265.3 | 213.2 | 330.4 |
| Slowest, code 7 at 0.58 of vddc (MHz), row supply_range_low | 66.51 | 53.45 | 83.55 |
| Tails' least drain at the fastest point (mV), row regulated_headroom | 164.2 | 108.0 | 220.8 |
| Regulator phase margin, least of 0.2 and 1.5 mA (deg), row regulator_margin | 60.2 | 63.2 | 58.6 |
| Rejection, least from 200 kHz to 25 MHz (dB), row regulator_rejection | 23.97 | 23.24 | 23.91 |
| Regulator noise at vddc, greatest from 1 to 12.5 MHz (nV/√Hz) | 83.0 | 88.8 | 66.0 |

The core on VDD before the rail (main at 4327a94, schematic, code 1, α 0.5) moved by 13.9, 8.0 and 4.4 ps/mV at 2.5,
10 and 25 MHz at tt. In regulated mode the sensitivity falls by 20 to 24 dB, close to the regulator's rejection, and
meets 2 ps/mV at tt and ff_cold. At ss_hot it reads 2.36 ps/mV at 5.3 MHz, near the regulator's weakest rejection,
and the fit window there drifts by 651 ppm, so the row stands in signoff/pending. The readings moved by up to 0.4
ps/mV from the run of fda1eb3, whose regulator differed only in the sense tap's preset string, which is off in the
tone run; the tone run starts as preset falls, and the drift over its window changed with it. In bypass the
sensitivity is 6.4 to 49 times the regulated one of the run of 7cdc979, and 18 to 28 ps/mV at 1.9 MHz.
`doc/supply.png` plots the tones of both modes at the three corners.

The loop in lock takes the same tone through its closed-loop transfer. The bench `loop_tone` (`make supply-lock`)
runs the lock run on transistors at tt and then 30 reference cycles with 5 mV of 5.3 MHz on VDD, and fits the output
edges after the first 10 to a parabola, the tone and the reference frequency. `scripts/supply_jitter.py --tone-run`
sets the reading against the supply bench's sensitivity at 5.3 MHz times |1/(1 + G)| from the model bench's
parameters at tt.

| Tone in lock, 5 mV of 5.3 MHz on VDD, tt, extracted core | Bypass | Regulated |
|---|---|---|
| Run | signoff sim of loop_tone at af7c7ed | signoff sim of loop_tone with PLL_LOOP_MODE=regulated at fafb9b9 |
| Output deviation on transistors (ps/mV) | 11.70 | 1.213 |
| Output spur at 200 ± 5.3 MHz (dBc) | −28.70 | −48.38 |
| Supply bench at 5.3 MHz, open loop (ps/mV) | 13.53 (signoff sim at 10b0b58) | 1.568 (clean-clone CI runs of 988a5da and 7cdc979) |
| Model: that times the magnitude of 1/(1 + G) at tt, 1.123 (ps/mV) | 15.2 | 1.761 |
| Transistors against the model (dB) | −2.28 | −3.24 |

In bypass the run in lock is within 3 dB of the model. In regulated mode it is 3.24 dB under, for two causes that
the figures show: the loop's transfer is the model's, fitted in bypass, while the regulated loop's oscillator gain
is 0.77 to 0.81 of it and its pump 0.9, which takes |1/(1 + G)| at 5.3 MHz nearer 1; and the supply bench's
regulated reading at 5.3 MHz moves between runs, 1.48 ps/mV in the clean-clone CI run of fda1eb3 (−2.74 dB against
that) and 1.568 in that of 988a5da, whose tone window drifts by +130 ppm at tt. The tone run in regulated mode ran
before the sense tap's preset string was trimmed.


The model (`model/supply.py`, `make supply-jitter`) interpolates the three tones on log-log scales and holds the
frequency pushing of the nearest tone outside them. It integrates s(f)²·S_v·|1/(1 + G)|², with G the open-loop gain
at ratio 8 from the model bench's parameters of the same corner. The measured pushing falls towards dc in both modes,
so below 1.9 MHz the held pushing overstates it and the figures are upper estimates. That span gives about 60 % of
the jitter's power in bypass and 20 to 60 % in regulated mode.

The regulator's own noise is its .noise density at vddc (0.1 to 20 MHz, the greater of the 0.2 and 1.5 mA runs,
rising as flicker below 0.1 MHz) through the bypass sensitivity. The bench tones VDD, and vddc follows VDD in bypass,
so the bypass sensitivity stands for the core's sensitivity to vddc. That term is taken over the random jitter's band,
10 kHz to 12.5 MHz, and added to the typical rj_ps of 21.20 ps at every corner, since the jitter bench runs at tt only.

| Supply jitter in lock (ps rms), estimate from simulated sensitivities and the loop model | tt | ss_hot | ff_cold |
|---|---|---|---|
| 2 µV/√Hz on VDD from 10 kHz to 25 MHz (10 mV rms), regulated | 9.96 | 15.7 | 11.6 |
| The same, bypass | 167 | 186 | 126 |
| Regulator's noise at vddc, regulated | 6.46 | 8.52 | 3.93 |
| rj_ps with the regulator's noise, root sum of squares | 22.2 | 22.9 | 21.6 |

The regulated sensitivities, the regulator's noise and the loop parameters come from the supply and model benches of
the clean-clone CI run of fda1eb3, the bypass sensitivities from the runs in the table above, and rj_ps from the jitter
bench of the same CI run (tt, the core's schematic). The regulator's budget of 100 nV/√Hz from 1 to 12.5 MHz was
worth about 2.7 ps. The estimate is larger because the noise rises to 110 to 143 nV/√Hz at 0.1 MHz and the held
pushing is largest there, so about three quarters of the term's power comes from below 1.9 MHz.

## Random jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter and phase noise are
estimates from simulated sensitivities and device noise. The bench `jitter` takes the core's impulse sensitivity from
charge kicks in transient runs and each device's noise from `.noise` at 16 bias phases of the cycle, and passes each
source through the loop model's transfer at ratio 8 (`doc/jitter.md`). The reference is ideal in the total.

The estimate is 21.30 ps rms from 10 kHz to 12.5 MHz at tt and 200 MHz in the clean-clone CI run of 7cdc979, on the
core's schematic behind the regulator in bypass (21.20 ps in that of fda1eb3, 21.05 ps before the rail). The lines
below are from `signoff sim signoff/pll.toml jitter --corner tt` at 4305d9e, before the rail.

| Source (estimate, tt, core's schematic, commit 4305d9e) | Jitter (ps rms) | L(1 MHz) in lock (dBc/Hz) |
|---|---|---|
| Integrator OTA | 12.99 | −103.2 |
| R1 | 10.60 | −104.6 |
| Output select (transmission gates) | 9.93 | −106.1 |
| Rz | 7.16 | −107.7 |
| Seven smaller sources | each under 2.2 | |
| Total (root sum of squares) | 21.05 | |

## Drawn oscillator core

The core is drawn by `layout/osc_core.tcl` from the kit's device generators (`make layout`), with mirrored phi and
phib halves, the device rows along the bottom, the OTA between the halves and the banks above. `signoff run
signoff/osc_core.toml` at commit cffbd4e passes DRC, LVS and extraction, and LVS catches its layout fault.

| Figure (extracted layout) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Fastest band, code 0 at 0.42·VDD (MHz), row core_range_high | 282.6 | 231.3 | 332.5 | signoff run at cffbd4e |
| Drift over 2 µs after a band change, code 0 / 7 (%, row plate_drift, at most 0.005) | | 0.00019 / 0.0000002 | 0.000006 / 0.00000003 | signoff sim drift at c3745cf |
| Extracted wiring capacitance (fF) | 985.2 | | | signoff run at cffbd4e |

At ss, 1.14 V and −40 C with bcs passives, a crossing outside CI, the extracted core at code 0 and 0.42·VDD ran at
285.1 MHz with 119.7 mV of least tail drain voltage, against cold_headroom's 100 mV (`signoff sim
crossings/crossings.toml osc_run --corner ss_bcs_cold` at b3f1fc2). The other crossings are in `doc/crossings.md`.

![Drawn oscillator core](osc_core_layout.png)

## Area and power

| Block | Area | Run |
|---|---|---|
| Oscillator core | 13382 µm² (161.7 × 82.8 µm) | extracted layout, signoff run of osc_core at cffbd4e |
| Control logic | 17427 µm² of cells (1251 cells) on a 225.5 × 225.5 µm die | routed layout, signoff sim flow at a9c73ff |
| Pump, filter, PFD, divider, bias, buffer | not drawn | |

| Power | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Whole PLL locked at 200 MHz (mW) | 1.616 | 1.563 | 1.820 | loop short run, clean-clone CI runs of fda1eb3 and 7cdc979, extracted core, rail in bypass |
| Core with bias and buffer, 200 MHz code at 0.5·VDD (mW) | 1.226 | 1.148 | 1.448 | osc_run, signoff sim at a6571cd, schematic before the plate gates, 20 µA of comparator bias |
| Pump, sink on, preset off (µW) | 58.09 | 58.84 | 63.49 | pump, CI run of a6571cd, schematic |
| Output buffer at 200 MHz into 100 fF (µW) | 57.45 | 53.70 | 61.33 | out_buffer, signoff sim at daa4be8, schematic |
| Bias cell's own (µW) | 18.42 | 20.99 | 17.99 | bias, signoff sim at daa4be8, schematic, 20 µA of comparator bias |
| Control logic in lock (µW) | 458 | | | flow at a9c73ff, report_power on the routed layout at the typical Liberty, default activity |

The core's line holds the bias and the buffer, so the lines do not add up. With the comparator bias at 30 µA since
those runs, the comparators take half as much again. The preset divider adds about 220 µA while preset is high.

## Blocks

| Figure (schematic) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Icp up / down at 0.5·VDD (µA) | 7.511 / 7.512 | 6.346 / 6.347 | 8.868 / 8.870 | pump, CI run of a6571cd |
| Up/down mismatch over vout 0.4 to 0.75·VDD (%) | 0.0213 | 0.0120 | 0.0297 | pump, CI run of a6571cd |
| PFD reset overlap (ps) | 243.0 | 346.9 | 169.8 | pfd, signoff sim at daa4be8 |
| phi to div delay at N = 8 (ps) | 354.5 | 505.7 | 250.5 | loop search run, CI run of a6571cd |
| Buffer rise / fall into 100 fF (ps) | 61.5 / 55.7 | 90.8 / 83.7 | 41.8 / 39.2 | out_buffer, signoff sim at daa4be8 |
| Comparator bias ib_cmp 2 µs after en (µA) | 30.1 | 36.67 | 27.47 | bias, clean-clone CI run of fda1eb3 |

The first phi edge comes 43.70, 48.70 and 37.34 ns after en at tt, ss_hot and ff_cold, and 56.30 ns at ss, 1.14 V
and −40 C (bench startup, clean-clone CI runs of fda1eb3 and 7cdc979, extracted core behind the regulator in bypass;
39.56, 44.59, 33.19 and 50.71 ns before the rail). With en low at ff, 1.14 V and 125 C (row off_current_hot) the
logic that en does not gate leaks about 1.3 µA (CI run of a6571cd, schematic).

## Plots

- `doc/tuning_curves.png`: frequency against vref/VDD for every code at tt, ss_hot and ff_cold, from the osc bench of
  the CI run of 71a3aa4, on the core's schematic before the plate gates (`make plots`).
- `doc/lock_transient.png`: phase error per reference cycle and vref at tt around the 1 ns reference step, from the
  fitted settling run of the loop bench in the CI run of 71a3aa4, with the oscillator and divider fitted to the
  core's schematic (`make loop` draws it again).
- `doc/phase_noise.png`: phase noise in lock at tt of the seven largest sources and the total, an estimate from
  simulated sensitivities and device noise on the core's schematic, from `signoff sim signoff/pll.toml jitter
  --corner tt` at commit 4305d9e (`make jitter`).
- `doc/osc_core_layout.png`: the drawn core (Drawn oscillator core), written with its GDS by `make layout`.
- `doc/supply.png`: the output's phase deviation per mV of supply tone against the tone's frequency at tt, ss_hot
  and ff_cold in both modes, open loop at 200 MHz, with the model's interpolation as lines, from the regulated supply
  bench of the clean-clone CI run of fda1eb3 and the bypass runs at 10b0b58 and ff01691, extracted core
  (`make supply-jitter`, `scripts/supply_jitter.py`).

## Open items

`signoff/pending` lists what is not met or not built, and no release is cut while any of it stands.
- `jitter_drawn_core`: no estimate on the drawn core is made. `make jitter-drawn` at commit 4305d9e stopped in the
  impulse sensitivity, where vc's 16 kicks left 0.102 of the cycle uncovered against at most 0.1, and the whole
  estimate would take about 37 CPU minutes, so the CI bench stays on the core's schematic.
- `lock_prestep`: 35.1 ps at ff_cold in the clean-clone CI run of 7cdc979 against at most 30, after a one-run
  search that left the lock run a vref step of −0.74 mV (Closed loop); tt and ss_hot meet it.
- `ci_cpu_budget`: the clean-clone CI run of 7cdc979 took 378.6 CPU minutes against 150 (276.8 in that of fda1eb3,
  189.1 before the core rail), on a machine where unchanged benches ran 1.2 to 2.5 times slower
  (`doc/bench_times.md`).
- `supply_sensitivity`: 2.36 ps/mV at ss_hot against at most 2 in the clean-clone CI run of 7cdc979 (2.73 in that
  of fda1eb3), after three recorded attempts (Core rail and supply, `doc/failures.md`); tt and ff_cold meet it. The
  third found the bias cell's output currents moving 0.02 % per mV of VDD at 5.3 MHz, about 1.9 ps/mV through the
  comparators' delay, a path that the regulator does not reach.
- `regulated_loop`: in regulated mode lock_prestep reads 54.8 ps at ss_hot against at most 30 (13.0 and 16.2 ps at
  tt and ff_cold) after three recorded attempts, and every other loop row holds (Closed loop). CTRL.regulate
  therefore resets to 0, and every bench runs in bypass by default.
- The core's comparator delay is 0.80 to 0.84 ns at ss_hot in the model bench's fit, against 0.5 ns aimed at for the
  rail. A redesign for the rail raises the tails' headroom by 30 mV but costs the fitted settling run at tt its
  lock_start, so it is not on the main line (`doc/failures.md`, Core on the regulated rail).

Design failures and the attempts at rows that took several are in the failure notes (`doc/failures.md`).
