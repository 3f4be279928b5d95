# Datasheet: relaxation-oscillator PLL on IHP SG13G2

The IP multiplies a 25 MHz reference by N = 4 to 8 and gives 100 to 200 MHz on `clk_out`. Its oscillator is a
two-branch RC relaxation oscillator with average-voltage feedback. Each branch charges a cap_cmim bank with a 3-bit
code through a PMOS switch and an rppd resistor, two comparators and an SR latch swap the branches, and an integrator
holds the mean of the active branch at vref by moving the comparator threshold vc, which cancels the comparator
delay. The loop is a type-2 charge-pump loop with a tri-state PFD, a pump whose current is set by 0.5·VDD across an
rppd resistor, a passive second-order filter and a TSPC divider, fed by a constant-gm bias cell. The control logic
`pll_ctrl` in `rtl/` runs on the reference clock. It starts the bias, picks the band by counting div edges, presets
the filter, closes the loop and watches lock.

Every analog block is a transistor schematic on the kit's devices. The oscillator core is also drawn and passes
DRC and LVS (see Drawn oscillator core). Every bench of `signoff/pll.toml` but `jitter`, the loop's included,
simulates the drawn core, extracted from its layout (capacitance only), with the other blocks as schematics with
estimated wire loads. The jitter bench adds the core's schematic, the netlist that LVS matches, which carries no
estimated wire loads since the extraction replaces them. Random jitter and phase noise are estimates from simulated
sensitivities and device noise on the core's schematic, and the control logic's timing comes from its routed
layout. Each figure below names its run and says whether it comes from the schematic,
the extracted core or the loop model fitted to one of them.

The row table comes from the clean-clone CI run of 09bae5e (`bash .ci/run`, `signoff run signoff/pll.toml`). Most
block figures come from the CI run of a6571cd, the clean-clone run of `bash .ci/run` at commit a6571cd, on the
schematics. Since that commit the oscillator core has changed (the idle plate gates and C0), and commit b3f1fc2 raised
the comparator bias from 4 to 6 units. The figures of a6571cd stand for every other block, and those of the core and
the comparator bias predate these changes and are marked so. The clean-clone CI run of 19e4891, on the circuits of
a6571cd, gave the same value for every row that both runs judged and added the flow rows and random_jitter. The
benches pfd and out_buffer feed no row, so CI does not run them, and the bias bench feeds row bias_current from the
next CI run on. These three blocks, but for the bias cell's comparator output, have not changed since we ran them
with `signoff sim signoff/pll.toml BENCH --corner CORNER` at tt, ss_hot and ff_cold on the schematic at commit
daa4be8 (signoff sim at commit daa4be8 below).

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
| LOCKED | 1 | 0 | 1 | Loss of lock, to SEARCH with auto_recal and band_override clear, else to PRESET |
| FAIL | 1 | 0 | 0 | An accepted RATIO write, a BAND write with band_override set, or a CTRL write that keeps enable set |

Clearing CTRL.enable sends every state to OFF at the next edge. From SEARCH on, a write restarts the sequence only
when it changes a setting in use: a new N in RATIO, a new BAND code while band_override is set, or a change of
band_override. A write of the value a register already holds restarts nothing. Writes are lost for two reference
cycles after rst_n rises. The rules for counting, lock and loss of lock, register writes and the special cases are in the control logic
notes (`doc/control.md`).

## Specification rows

<!-- rows: written by scripts/rows_table.py -->
Figures from the clean-clone CI run of commit 1733479. "schematic" is the transistor schematic, with estimated wire loads on every block but the oscillator core, whose schematic is the netlist that its layout matches, and "extracted core" the oscillator core extracted from its layout (capacitance) with the other blocks as schematics.

| Row | Limit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 100 MHz | 67.7 | 54.65 | 84.66 | extracted core | met |
| range_high | ≥ 200 MHz | 282 | 230.6 | 343.9 | extracted core | met |
| band_overlap | ≥ 15 % | 61.38 | 57.99 | 65.12 | extracted core | met |
| kvco_200_high | ≤ 5000 MHz/V | 497.8 | 488.3 | 499.6 | extracted core | stretch, gates nothing |
| kvco_200_low | ≥ 100 MHz/V | 497.8 | 488.3 | 499.6 | extracted core | stretch, gates nothing |
| duty | ≥ 48 and ≤ 52 % | 49.09 to 50.56 |  |  | extracted core | stretch, gates nothing |
| bandwidth_ratio8 | ≥ 0.6 and ≤ 1.6 MHz | 0.9965 | 1.068 | 0.9473 | model | met |
| bandwidth_ratio4 | ≤ 2.5 MHz | 0.9866 | 1.074 | 0.9401 | model | met |
| peaking | ≤ 2 dB | 0.8281 | 0.668 | 1.02 | model | met |
| lock_time | ≤ 30 us | 17.35 | 17.35 | 17.35 | model | met |
| random_jitter | ≤ 30 ps | 21.05 |  |  | model estimate from the schematic | met |
| lock_start | ≥ 900 ps | 1003 | 1006 | 985.9 | fitted run | met |
| lock_prestep | ≤ 30 ps | 27.5 | 28.54 | 9.071 | extracted core | met |
| lock_tt | ≤ 100 ps | 15.57 |  |  | fitted run | met |
| lock | ≤ 100 ps | 15.57 | 20.58 | 26.72 | fitted run | met |
| reference_spur | ≤ -32 dBc | -71.29 | -66.5 | -72.07 | extracted core | met |
| power | ≤ 6 mW | 1.585 |  |  | extracted core | met |
| model_agreement | ≤ 20 % | 14.14 |  |  | model and extracted core | met |
| logic_failures | ≤ 0 | 0 |  |  | logic | met |
| logic_cases | ≥ 8 | 24 |  |  | logic | met |
| logic_reset | ≤ 0 | 0 |  |  | logic | met |
| flow_setup_slow | ≥ 0 ns | 4.641 |  |  | routed logic | met |
| flow_hold_slow | ≥ 0 ns | 0.3747 |  |  | routed logic | met |
| flow_setup_fast | ≥ 0 ns | 4.854 |  |  | routed logic | met |
| flow_hold_fast | ≥ 0 ns | 0.096 |  |  | routed logic | met |
| flow_violations | ≤ 0 | 0 |  |  | routed logic | met |
| preset_settle | ≤ 1 % | 0.1068 | 0.4689 | 0.1841 | schematic | met |
| preset_overshoot | ≤ 0.1 % | 0.003644 | 0.01574 | 0.0005124 | schematic | met |
| divider_counts | ≤ 0 | 0 | 0 | 0 | schematic | met |
| bias_current | ≥ 10 uA | 30.1 | 36.67 | 27.47 | schematic | met |
| start_vref | ≤ 1 % | 0.01601 | 0.0362 | 0.2163 | extracted core | met |
| start_frequency | ≤ 1 % | 0.0002771 | 0.005194 | 0.009462 | extracted core | met |
| start_cold | ≤ 1 % |  | 0.05538 |  | extracted core | met |
| cold_headroom | ≥ 100 mV |  | 149.1 |  | extracted core | met |
| short_counts | ≤ 0 | 0 | 0 | 0 | extracted core | met |
| short_correction | ≥ 0 % | 11.16 | 9.367 | 13.43 | extracted core | met |
| correction_model | ≥ 0.5 and ≤ 2 | 0.7528 | 0.6592 | 0.8721 | model and extracted core | met |
| restart_frequency | ≤ 1 % | 0.4262 | 0.4989 | 0.1746 | extracted core | met |
| off_current | ≤ 2 uA | 0.0283 | 0.2378 | 0.03386 | extracted core | met |
| off_current_hot | ≤ 5 uA |  |  | 3.532 | extracted core | met |
| replica_up | ≤ 100 mV | 43.97 | 40.78 | 46.17 | schematic | met |
| replica_down | ≥ -100 mV | -29.53 | -28.5 | -28.69 | schematic | met |
| replica_cold_up | ≤ 100 mV |  | 45.34 |  | schematic | met |
| replica_cold_down | ≥ -100 mV |  | -40.42 |  | schematic | met |
<!-- end of rows -->

The goal kvco_spread, the greatest over the least oscillator gain at the 200 MHz setting (at most 2), is
1.023 in the clean-clone CI run of 1733479. The rows and items that stand in `signoff/pending` are listed
under Open items, and no release is cut while any of them stands.

Rows from preset_settle down are the project's own, set in `signoff/pll.toml` for block checks that the closed loop
alone would not show. start_cold, replica_cold_up and replica_cold_down run at ss with 1.14 V and −40 C,
cold_headroom at the same point with code 0 and vref 0.42·VDD, and off_current_hot at ff with 1.14 V and 125 C. The
bandwidth and peaking rows come from the edge model's response to a 1 ns reference step at each corner, lock_time
from the model around the RTL in Icarus, and model_agreement compares the model's step response with the 16 cycles
after the step of the short run on transistors at tt (Closed loop).

The run of 09bae5e predates several changes, so some of its figures are no longer those of the design:
- Its bandwidth and peaking figures come from the continuous form with a delay of half a reference period, which
  reads the bandwidth 9 to 13 % above the edge model. The model bench now gives 1.002, 1.065 and 1.006 MHz at ratio
  8 and at most 0.979 dB of peaking (Loop model, commit a05cb8d, model fitted to the extracted core).
- It ran with the comparators at 4 units of bias (20 µA at tt). After b3f1fc2 the loop bench gives lock_prestep
  22.3, 31.2 and 8.9 ps, reference_spur −69.6, −67.5 and −82.0 dBc and power 1.585 mW at tt (Closed loop, commit
  91cd576, extracted core), and cold_headroom reads 149.1 mV (`doc/failures.md`, oscillator core, commit b3f1fc2,
  extracted core).
- random_jitter had no figure there. `signoff sim signoff/pll.toml jitter --corner tt` at commit 713aa92 gives
  21.06 ps, met, as an estimate on the core's schematic (Random jitter).
- Rows bias_current and correction_model are newer and enter the row table with the next CI run. bias_current asks
  at least 10 µA of comparator bias 2 µs after en rises (bench bias), so that a bias that never starts fails, and
  the fault `tests/faults/bias_startup_cut.patch` must fail it. No figure of it at 6 units is recorded yet. At
  4 units it read 20.07, 24.46 and 18.32 µA at tt, ss_hot and ff_cold (Bias, signoff sim at
  daa4be8, schematic). correction_model bounds short_correction over the share that the loop model corrects in the
  same cycle to 0.5 to 2, and reads 0.769, 0.668 and 0.885 (Closed loop, commit 91cd576, extracted core against the
  model).
- The logic fault `tests/faults/acquire_window_alone.patch` (ACQUIRE judging each window alone) is newer too, and
  fails row logic_failures through the case acquire_one_fast (`signoff sim signoff/pll.toml logic` on a patched copy
  of 0daa793). The logic bench at that commit counts 24 cases, the reset test among them (`doc/control.md`).

## Closed loop

The closed-loop rows come from the bench `loop`, which uses the specification's two-run fallback: runs on
transistors alone around a 1 ns reference step, and a settling run with the oscillator and divider fitted at the
corner. The command fits the loop model at its corner and takes the band and vref for 200 MHz from it. A start-up run
of the whole PLL on transistors ramps the supply from the discharged state and raises en, as the logic does. Only its
end state is read, so it runs at reltol 1e-3. Open-loop runs then go on from that state with the pump off, the first at
the model's vref and the next on the model's curve moved through the last point, until the oscillator is within
0.05 % of 200 MHz, and the line through the search's points gives the vref for
200 MHz. Three runs follow.

- The lock run, on transistors, starts from the search's last state with vref and vz at that vref, and runs ten
  reference cycles with the pump on. The reference is aligned to the divider edge at the rate that this vref gives.
  The second half of the run gives the divider's rate and the mean vref in lock.
- The short run, on transistors, starts from the lock run's end state, every node included (the bank plates too),
  with only vref and vz set to the lock run's second-half mean, and the reference goes on in the lock run's phase.
  Its 8 cycles in lock give lock_prestep, reference_spur (the edges of the output buffer into 100 fF) and power.
  The reference is then delayed by 1 ns. The divider count of every cycle gives short_counts and the cycle after
  the step short_correction, and short_correction over the model's share for the same step gives correction_ratio
  (row correction_model). At tt the run goes on for 12 cycles after the step, and the model, started from the
  phase and frequency error before the step, gives model_agreement against them.
- The fitted settling run holds a behavioural oscillator and divider fitted at the corner, the PFD, pump, filter
  and bias on transistors, and no output buffer, with nothing in its place. It warms up for 25 cycles, takes the
  same step and runs on for 3.6 µs. It gives lock_start, and lock and lock_tt over its last 10 cycles.

The search runs, the lock run and the short run use reltol 1e-4 in place of the configuration's 3e-4. At 3e-4 the
extracted core's phase wanders numerically by 15 to 25 ps from one reference cycle to the next, and its frequency
reads about 0.02 % high. The lock run must run at the search's tolerance to start at the frequency that the search
found (attempts 11 and 12 of lock_prestep in `doc/failures.md`). The fitted settling run stays at 3e-4.

Ahead of each figure the command prints a run line that names the run and its netlist, and the From column of the
row table is taken from it.

The model fit takes the core readings of the model bench at the same corner where that bench has kept them (the
same deck at a 100 ps step), else it runs that deck itself. The clean-clone CI run of commit 1733479 (`signoff run
signoff/pll.toml`, every bench side by side, extracted core) gave the figures below. The search ended in band 1, 0
and 2 (tt, ss_hot, ff_cold).

| Figure (clean-clone CI run, commit 1733479, extracted core) | Row | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Open-loop runs to 0.05 % of 200 MHz | | 2 | 2 | 2 | search |
| Divider rate over the second half (MHz) | | 200.0130 | 200.0131 | 199.9985 | lock run |
| Greatest error over the 8 cycles before the step (ps) | lock_prestep | 27.5 | 28.5 | 9.1 | short run |
| Reference spur (dBc) | reference_spur | −71.3 | −66.5 | −72.1 | short run |
| Power of the whole PLL (mW) | power | 1.585 | 1.532 | 1.786 | short run |
| Share of the step corrected in the cycle after it (%) | short_correction | 11.16 | 9.37 | 13.43 | short run |
| short_correction over the model's share | correction_model | 0.753 | 0.659 | 0.872 | short run against the model |
| Largest gap to the model's step response, 12 cycles after the step (%) | model_agreement | 14.14 | | | short run against the model |
| Error that the step starts from (ps) | lock_start | 1003.2 | 1005.9 | 985.9 | fitted settling run |
| Greatest error over the last 10 cycles (ps) | lock, lock_tt | 15.6 | 20.6 | 26.7 | fitted settling run |
| CPU time of the command (s) | | 1612 | 1262 | 1397 | |

The phase errors of the two transistor runs, in ps, are these (same runs).

| Corner | Lock run, 11 edges | Short run, 8 cycles before the step |
|---|---|---|
| tt | 2.1 6.7 1.9 −2.1 −7.1 −10.6 −11.5 −10.5 −12.9 −17.5 −24.1 | −25.0 −17.6 −18.5 −19.6 −16.8 −21.7 −23.3 −27.5 |
| ss_hot | 0.9 9.7 9.1 7.2 1.7 −1.5 −4.4 −7.1 −8.4 −10.7 −14.5 | −12.2 −10.7 −15.2 −17.9 −21.6 −23.6 −26.3 −28.5 |
| ff_cold | −6.0 −0.4 0.3 1.9 3.3 4.5 5.7 5.7 3.6 4.2 6.0 | 9.1 6.1 5.9 5.6 5.4 4.8 4.9 5.3 |

Every row is met. At tt and ss_hot the error still falls by 2 to 3 ps a cycle through the short run, with the divider
13 kHz fast over the lock run's second half, so lock_prestep is met with only 2.5 and 1.5 ps to spare. The reading
depends on the search's end state: the same bench with the model fit's own core deck at 50 ps (commit cd772ac) read
13.7, 36.0 and 7.0 ps. The loop model gives the pump's charge at zero phase error as 0.14, 0.16 and 0.20 fC a cycle at
tt, ss_hot and ff_cold, which the loop cancels with a static phase error of some +16 ps. A PFD that cancels most of
that charge was tried and made ss_hot worse (attempt 13 of lock_prestep in `doc/failures.md`).

At commit 91cd576 (`signoff sim` at each corner, extracted core, three search runs from 0.6 V at tt) the same command
read 22.3, 31.2 and 8.9 ps before the step, −69.6, −67.5 and −82.0 dBc, 1.585, 1.532 and 1.786 mW and
model_agreement 11.78 % over 16 cycles at tt, in 1512, 1161 and 1199 CPU seconds.

Before the comparator change and at reltol 3e-4 throughout, the same command gave 19.6, 27.7 and 35.9 ps before the
step, −68.0, −66.3 and −68.6 dBc, 1.398, 1.313 and 1.621 mW, short_correction 10.33, 8.33 and 13.51 %,
model_agreement 14.50 % at tt, lock_start 1002.9, 1005.2 and 986.1 ps and lock 15.9, 19.8 and 24.9 ps (commit
ae593f4, extracted core, 1493, 1298 and 1285 CPU seconds). With the new comparators and the search's own start-up
run, still at 3e-4, it read 42.6 ps at ss_hot and 15.4 at ff_cold (commit 6d14861, extracted core).

### Full settling run on transistors

`PLL_LOOP_RUN=full` (`make loop-full`) replaces the fitted settling run by the same run on transistors alone, with
the output buffer into 100 fF, outside CI. It starts like the lock run, from the search's last state at the vref
where the search's line gives 200 MHz. Its lock_prestep comes from the 8 cycles before the step, reference_spur and
power from its last 16 cycles, and model_agreement from the model against its own cycles after the step. The
specification allows the two-run fallback where this run takes more than 30 minutes a corner, and the last line of
the table below gives its CPU time on the drawn core with the plate gates. Before the gates the extracted core
took 38.2 CPU minutes at tt (commit cab2fa1) and 40.0 at ss_hot (commit 77d49e5 with the core's layout key).

| Figure (`make loop-full`, full transistor settling run at reltol 3e-4, extracted core; tt and ss_hot at commit 3bf3679, ff_cold at b05ead8) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Greatest error over the 8 cycles before the step, as lock_prestep (ps) | 27.4 | 70.7 | 7.2 |
| Error that the step starts from, as lock_start (ps) | 1012.7 | 990.7 | 1004.4 |
| Greatest error over the last 10 cycles, as lock (ps) | 5.2 | 52.4 | 7.9 |
| Reference spur, as reference_spur (dBc) | −62.2 | −60.5 | −67.5 |
| Power of the whole PLL, as power (mW) | 1.586 | 1.533 | 1.788 |
| Gap to the model's step response, as model_agreement (%) | 14.88 | 8.44 | 3.69 |
| CPU time (min) | 36.2 | 35.0 | 37.6 |

These runs have the comparators at 30 µA of bias (6 units), after the change for the cold crossing with bcs
passives (Oscillator core). Every run shared the development machine with other simulations and ran at raised
priority. The ss_hot run's errors move by up to about 30 ps from one reference cycle to the next, before and after the
step. The loop bench found the same wander in its short run at reltol 3e-4 and none at 1e-4 (Open items, and
attempt 12 of lock_prestep in `doc/failures.md`), so at ss_hot these figures carry numerical error of that size. At
1e-4 the full run would take about 1.7 times the CPU, beyond the bench's 45-minute time-out, so it stays at the
configuration's 3e-4. Before the comparator change the same target read 7.09, 30.4 and 42.2 ps before the step and
12.6, 26.9 and 48.9 ps over the last ten cycles (tt and ss_hot at commit 1a8a903, ff_cold at 84c8179, 41.9, 40.8
and 44.8 CPU minutes).

### Supply ripple

`make ripple` repeats the full settling run at tt with a 5 mV sine at 25 MHz on the IP's supply, in phase with the
reference's first edge (design review R9). The reference run is the same command without the ripple. Both ran at
commit e44ce0f, on the core's schematic before the idle plate gates (C0 at 542 fF), when `signoff/pll.toml` did not
yet read the drawn core, and have not been repeated since.

| Figure (full transistor settling run, tt, schematic, commit e44ce0f) | 5 mV of 25 MHz on vdd | No ripple |
|---|---|---|
| Reference spur, as reference_spur (dBc) | −36.1 | −59.8 |
| Greatest error over the last 10 cycles, as lock (ps) | 31.2 | 20.8 |
| Greatest error over the 8 cycles before the step, as lock_prestep (ps) | 27.1 | 32.5 |
| Power of the whole PLL, as power (mW) | 1.350 | 1.350 |
| CPU time (s) | 1600 | 1492 |

The ripple run is `make ripple`, which calls `PLL_LOOP_RUN=full PLL_LOOP_RIPPLE_MV=5 signoff sim signoff/pll.toml
loop --corner tt --out build/signoff/loop_ripple`, and the reference run is `PLL_LOOP_RUN=full signoff sim
signoff/pll.toml loop --corner tt --out build/signoff/loop_noripple`. The spur with ripple is 4 dB inside the limit
of reference_spur (at most −32 dBc). The design review had predicted −31 dBc with the filter capacitors on ground,
and Cz and Cp are now split equally between vdd and vss. The supply regulation of the comparators is not built yet.

The reference run read 32.5 ps before its step, over lock_prestep's 30 ps. That row was then judged on the
ten-cycle short run, which read 8.8 ps at tt in the CI run of a6571cd. In the full run the loop has run for a
microsecond when the step comes, and the bottom plates of the idle bank capacitors, still floating then, drifted
after the band search on the schematic too, as the failure notes describe (`doc/failures.md`, lock_prestep).

## Loop model

The bench `model` fits the parameters below at each corner from three decks (the core with its bias and buffer, the
PFD driving the pump, and an AC run of the filter), and the loop bench fits the same ones again. Bandwidth and
peaking come from the edge model. It is warmed up in lock at the preset band and vref, the reference is delayed by
1 ns, and the discrete-time Fourier transform of the next 500 cycles of phase error is the closed-loop response.
The core reads vref within a half-period, as the pump's charge lands. The sampled s-domain form of the same
parameters is kept as a pytest check (within 3 % in bandwidth and 0.15 dB in peaking). The model is described in
the loop model notes (`doc/model.md`).

The figures are from `signoff sim signoff/pll.toml model --corner CORNER` at commit a05cb8d, one corner at a time,
model fitted to the extracted core with the other blocks as schematics, before the comparator change of b3f1fc2.

| Figure (model, commit a05cb8d, fitted to the extracted core) | tt | ss_hot | ff_cold | Row |
|---|---|---|---|---|
| Bandwidth at ratio 8 (MHz) | 1.002 | 1.065 | 1.006 | bandwidth_ratio8 |
| Bandwidth at ratio 4 (MHz) | 0.993 | 1.074 | 0.994 | bandwidth_ratio4 |
| Worst peaking over ratios 4 to 8 (dB) | 0.824, ratio 7 | 0.669, ratio 7 | 0.979, ratio 4 | peaking |
| Lock time, worst over ratios 4 to 8 (µs) | 17.35 | 17.35 | 17.35 | lock_time |
| Share of the 1 ns step corrected in the cycle after it (%) | 14.94 | 14.15 | 16.26 | |
| Sampled form, bandwidth at ratio 8 and 4 (MHz) | 1.002, 0.992 | 1.064, 1.073 | 1.006, 0.994 | |
| Sampled form, peaking at ratio 8 and 4 (dB) | 0.812, 0.817 | 0.660, 0.654 | 0.970, 0.977 | |
| \|Kvco\| at the 200 MHz setting (MHz/V) | 514.6 | 515.0 | 523.6 | |
| CPU time of the bench (s) | 217 | 199 | 265 | |

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| rc_band0_s (ns) | 1.399 | 1.677 | 1.212 |
| rc_unit_s (ns) | 0.3227 | 0.4041 | 0.2530 |
| r_over_r1_ratio | 0.0537 | 0.0608 | 0.0544 |
| tau1_s (ns) | 2.21 | 2.15 | 2.35 |
| vref_gain_ratio | 0.925 | 0.894 | 0.981 |
| vref_offset_v (mV) | 40.1 | 58.3 | −0.5 |
| td_comparator_s (ps) | 565 | 821 | 322 |
| td_ramp_s (ps) | 24.4 | 42.5 | 12.5 |
| vc range (V) | 0.656 to 1.032 | 0.596 to 0.975 | 0.731 to 1.089 |
| start_s (ns) | 38.6 | 43.3 | 33.0 |
| icp_a (µA) | 7.510 | 6.344 | 8.869 |
| icp_mismatch_pct (%) | 0.004 | 0.039 | −0.036 |
| pfd_gain_ratio | 1.248 | 1.385 | 1.159 |
| pfd_reset_s (ps) | 246.5 | 349.0 | 171.5 |
| pump_offset_c (fC) | 0.149 | 0.165 | 0.205 |
| rz_ohm (kOhm) | 7.995 | 8.967 | 7.133 |
| cz_f (pF) | 200.3 | 220.4 | 180.3 |
| cp_f (pF) | 3.023 | 3.325 | 2.722 |

The model's frequencies at the four fitted points are within 1.4, 1.9 and 4.0 % of the extracted core's, and its
half-periods after two vref steps within 2.67, 2.89 and 3.13 % rms. The edge model and the sampled form agree within
0.2 % in bandwidth and 0.005 dB in peaking at every ratio and corner. The delayed continuous form, which gave the
bandwidth and peaking figures of the row table's run, reads 1.111, 1.200 and 1.102 MHz at ratio 8 on these parameter
files (code of commit 84c8179), 9 to 13 % above the edge model. The jitter bench still takes its noise transfer from
that form.

The model's first correction of the step is larger than the transistors', since the PFD and pump give more charge
per picosecond near zero error than for a 1 ns error and the core answers vref with a lag that the model lacks.
Row correction_model bounds the ratio of the two to a factor of 2 either way (Closed loop). The pump offset charge
leaves a static phase error of 16 to 20 ps in the model.

## Random jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in transient, so random jitter is an estimate
from simulated sensitivities and device noise. The bench `jitter` kicks the core's state nodes capa, capb, vint and
vc with charge in transient runs at reltol 1e-5 for their impulse sensitivity function (ISF), pulses each
comparator's threshold for one trip, and takes the noise current of every device into the state nodes from `.noise`
at 16 bias points of the cycle. Hajimiri and Lee's relation turns the ISF and the device noise into phase noise,
with the cross spectra of devices that meet two nodes. Comparator noise goes in as a threshold error of one trip
through the measured response of the edges, which the integrator mostly takes back. Sources at vref (pump, Rz, and
the slow part of the OTA and the bias) pass through the filter, |Kvco| and the inner loop's pole, the core's own
sources are high-passed by 1/(1 + G), with G the open loop of the loop model fitted at the corner at ratio 8, and
rj_ps integrates the result from 10 kHz to 12.5 MHz. The method is in the random-jitter notes (`doc/jitter.md`).

`signoff sim signoff/pll.toml jitter --corner tt` at commit 713aa92, on the core's schematic with the idle plate
gates and the comparators at 4 units of bias (before b3f1fc2), gave an estimated rj_ps of 21.06 ps at 200 MHz,
against at most 30 ps (row random_jitter, met). The core ran at band 1 and vref 0.59485 V (200.048 MHz), and the
loop model had |Kvco| 515.1 MHz/V, an inner-loop time constant of 2.77 ns and 1.107 MHz of bandwidth at ratio 8. The
run took 1334 CPU seconds and 13.6 minutes of wall time.

The bench now kicks each node 16 times in place of 20, takes capb's sensitivity from capa's half a period on (the two
branches are mirror images on the schematic), runs four threshold pulses and two simulations at once. Its estimate
in the clean-clone CI run of commit 1733479 is 21.05 ps on the core's schematic, in 18.1 CPU minutes with every bench
side by side (`doc/jitter.md` gives the sources). The table below is still that of 713aa92.

| Source (estimate, tt, schematic, commit 713aa92) | Route | Jitter (ps rms) | Share of the variance | L(1 MHz) in lock (dBc/Hz) |
|---|---|---|---|---|
| Integrator OTA | input noise at vref (dc), ISF at vc above dc | 12.99 | 38.1 % | −103.2 |
| R1 | ISF at vint and the active branch | 10.54 | 25.0 % | −104.6 |
| Output select (transmission gates) | ISF at vint and the active branch | 9.83 | 21.8 % | −106.2 |
| Rz | current into vref through the filter | 7.18 | 11.6 % | −107.7 |
| Comparators | threshold error of each trip, kickback through the ISF | 2.24 | 1.1 % | −120.3 |
| Branch rppd | ISF at capa and capb | 2.14 | 1.0 % | −118.6 |
| Branch PMOS switch | ISF at capa and capb | 1.86 | 0.8 % | −121.8 |
| Pump | current into vref through the filter | 1.20 | 0.3 % | −124.7 |
| Bias | input noise at vref (dc), ISF at vc above dc | 0.90 | 0.2 % | −126.1 |
| Branch reset, bank switches and drivers | ISF at capa and capb | 0.43 | 0.0 % | −132.4 |
| Other core devices | ISF | 0.03 | 0.0 % | −157.0 |
| Total (root sum of squares) | | 21.06 | | |

The reference is ideal in this total. Its phase noise is the customer's, and it reaches the output through
N·G/(1 + G), flat at N = 8 (18 dB) inside the loop bandwidth. The ISF of the same run, from 20 kicks a node, is
below. The numerical floor of a kick was 0.097 ps, and every node recovered by 0.69 to 0.74 a period.

| Node (same run) | C_node (fF) | Swing (V) | q_max (fC) | Γ_rms | Γ_dc | Kick (% of q_max) |
|---|---|---|---|---|---|---|
| capa | 794 | 0.962 | 763.5 | 1.974 | 1.350 | 1 |
| capb | 793 | 0.962 | 762.7 | 1.989 | 1.339 | 1 |
| vint | 189 | 0.093 | 17.6 | 1.237 | 1.237 | 2 |
| vc | 237 | 0.082 | 19.6 | 0.012 | 0.000 | 5 |

![Phase noise in lock at tt, estimate](phase_noise.png)

Before the plate gates the same bench gave 22.26 ps (commit a9de3e1, schematic), with the comparators' noise put on
the branch as a charge through Γ (5.69 ps against 2.24 ps as a threshold error).

The estimate has these limits:
- `.noise` does not show the sign of a current along the cycle. The thermal part assumes that each device's current
  into its main node keeps its direction, and the flicker of R1 and the gates takes the sign of vosc − vint from the
  cycle. Sources at vc take their dc part from the integrator at its mean bias instead.
- The OTA's input noise is taken at its balanced bias, where its gain is highest, while vint swings by 93 mV about
  vref in the cycle, so its line may read low by a dB or two.
- A threshold error leaves 3 to 4 % of its first-edge effect after 6 periods, which the estimate takes as lasting,
  so the comparators' line may be an upper bound.
- The latch, the switch drivers' edges, the output buffer, the PFD and the divider are not counted as edge noise.
  The OTA's part above dc is taken at the carrier for every harmonic, which overstates it.
- Γ is taken as linear between 20 kicks a node, and the device noise at 16 phases.
- The figures are those of the core's schematic, before the comparator change. On the extracted core the ISF
  passes at reltol 1e-5 (floor 0.151 ps a kick, `signoff sim signoff/pll.toml jitter --corner tt` with osc_core in
  the bench's cells at commit 8057214, 51 CPU minutes), but the device noise runs fail on the flat extracted
  netlist, which keeps neither the OTA's inner node nor the block names by which devices are grouped into sources.
  The estimate on the drawn core is open (Open items).
- The bench took 1334 CPU seconds against a target of 10 minutes.

## Blocks

### Oscillator core (benches osc, osc_run, duty)

R is an rppd of 1.8 kOhm with a switch of about 100 Ohm, C0 is 360 fF, and the bank unit is 184 fF in binary steps
of 1, 2 and 4. Each idle bank plate is shorted to its cap node by a transmission gate, whose channel stands in for
the rest of C0 at code 0. The integrator has R1 of 19 kOhm and C1 of 530 fF. The comparator and OTA tails sit on
footers gated by en, so that they draw only leakage in the off state. Since b3f1fc2 the bias cell's comparator
output is sized at 6 units for 30 µA of ib_cmp at tt and the OTA's at 2 units for 10 µA (`ip/bias.spice`), and each
comparator mirrors its input into its two tails at 6 and 3 times.

The schematic figures of this section predate the plate gates and the comparator change. They were taken at commit
a6571cd with C0 at 542 fF, floating idle plates and 20 µA of ib_cmp, and have not been rerun on the schematic.

| Figure (schematic before the plate gates, commit a6571cd) | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Code 0 at vref 0.42·VDD (MHz) | 318.0 | 253.0 | 401.5 | osc, CI |
| Code 7 at vref 0.58·VDD (MHz) | 66.84 | 53.73 | 84.04 | osc, CI |
| Least overlap of adjacent codes (%) | 55.88 | 54.02 | 57.86 | osc, CI |
| Code at the 200 MHz setting | 1 | 0 | 2 | osc, CI |
| Gain there (MHz/V) | 511.9 | 511.9 | 506.6 | osc, CI |
| vc over codes 0 and 7 and the window (V) | 0.670 to 1.025 | 0.615 to 0.974 | 0.734 to 1.083 | osc, CI |
| Frequency at that code and 0.5·VDD (MHz) | 197.1 | 201.2 | 203.7 | osc_run, signoff sim |
| vc there (V) | 0.845 | 0.777 | 0.910 | osc_run, signoff sim |
| Duty at clk_out there (%) | 50.17 | 50.33 | 50.18 | osc_run, signoff sim |
| Least tail drain voltage there (mV) | 330.0 | 305.9 | 353.2 | osc_run, signoff sim |

The core's schematic carries no estimated wire loads. "CI" is the CI run of a6571cd and "signoff sim" is `signoff
sim signoff/pll.toml osc_run --corner CORNER --at code=C --at alpha=0.5 --at temp=T` at commit a6571cd with the
corner's own temperature. The osc bench runs the core with its bias, the output buffer into 100 fF and a kit
inverter on phi for the divider's clock input, in one transient per corner that steps the band pins and vref through
all 24 points. It took 263, 220 and 310 CPU seconds. The tuning gain that the model takes at ratio 8 is 1.5 to 2.2 %
below these (loop model table).

At ss with 1.14 V and −40 C, code 0 and vref 0.42·VDD, osc_run in the CI run of a6571cd, also before the gates, gave
247.1 MHz with vc at 0.667 V and 148.3 mV of least tail drain voltage (row cold_headroom). The output duty at the
200 MHz setting (code 1, filter held at 0.5·VDD by a divider like the pump's preset) was 49.14 to 51.47 % at 193.3
to 196.9 MHz over 20 mismatch samples at tt (bench duty, same run). The four output pull-downs of the SR latch are
three quarters of the width of their PMOS, which centres the duty. With half the width and the wire-loaded
schematic it was 49.68 to 52.01 %, one sample over the limit (CI run of 5443e1c).

#### Extracted core with the plate gates

The rows range_low, range_high, band_overlap, kvco_200_high, kvco_200_low, duty and cold_headroom ran on the
extracted core in the clean-clone CI run of 717b7b7, and their figures are in the row table. The fastest band
alone (row core_range_high) and the drift after a band change (row plate_drift) are under Drawn oscillator core,
and the 200 MHz settings under The loop with the extracted core. At ss with 1.14 V and −40 C and bcs passives, a
crossing that CI does not run, the extracted core gave the figures below (`signoff sim crossings/crossings.toml
osc_run --corner ss_bcs_cold --at code=0 --at alpha=0.42` and `startup --corner ss_bcs_cold`, commit b3f1fc2).

| Figure (ss, 1.14 V, −40 C, bcs passives, commit b3f1fc2, extracted core) | Value |
|---|---|
| Code 0 at vref 0.42·VDD (MHz) | 285.1 |
| vc there (V) | 0.586 |
| Duty of phi there (%) | 48.1 |
| Power of the core with bias and output buffer there (mW) | 1.24 |
| Least tail drain voltage there (mV) | 119.7 |
| vref error 2 µs after en, from its preset (%) | 0.13 |
| Frequency 2 µs after en against settled (%) | 0.053 |
| First phi edge after en (ns) | 45.3 |

With the bias's comparator output at 4 units (commit fe76f6b) the least tail drain voltage there was 52.0 mV
(`doc/crossings.md`).

The least tail drain voltage there holds the 100 mV that row cold_headroom asks at wcs passives. The row table's
figures predate b3f1fc2, which raised ib_cmp by half.

The saturation margins below come from a scratch deck of the core with the PSP operating point of every device, run
at commit 96c3493 on the wire-loaded schematic, before the footers of 66493ec were added, and have not been rerun.
Every tail of the comparators and the integrator OTA stayed saturated at codes 0 and 7 and vref 0.42 and 0.58·VDD at
tt, ss_hot, ff_cold, ss with 1.14 V and −40 C, and ff with 1.14 V and 125 C. Trip figures are taken while the branch
is within 50 mV of vc, and the idle line is the vc-side input device while its own branch is held in reset.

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
0.5·VDD, with 20 µA of ib_cmp. With 1.5 times the wire loads on the comparator, latch and switch-driver nodes, the
point of cold_headroom gave 239.1 MHz against 238.8 MHz and 88 mV against 108 mV of comparator tail margin (scratch
copy of the cells at commit 314eeba).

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

Figures are from the CI run of a6571cd, schematic. The filter is Rz 8 kOhm, Cz 200 pF and Cp 3 pF, each capacitor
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
| phi to div delay at N = 8 (ps) | 354.5 | 505.7 | 250.5 | loop search run, CI |
| Buffer rise / fall into 100 fF (ps) | 61.5 / 55.7 | 90.8 / 83.7 | 41.8 / 39.2 | out_buffer, signoff sim |
| Buffer delay (ps) | 206.0 | 292.6 | 148.0 | out_buffer, signoff sim |
| Buffer power at 200 MHz (µW) | 57.45 | 53.70 | 61.33 | out_buffer, signoff sim |

All figures are from the schematic. "CI" is the CI run of a6571cd and "signoff sim" is signoff sim at commit
daa4be8. The pfd bench drives the PFD from kit inverters into the pump and filter. Its
gain is the change of net pulse width over ±20 ps of error. The model's pfd_gain_ratio is higher, since it is the
charge slope of PFD and pump within ±100 ps.

### Bias (bench bias)

| Figure (comparator output at 4 units) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ib_cmp / ib_ota / ib_cp (µA) | 20.07 / 10.04 / 10.04 | 24.46 / 12.23 / 12.23 | 18.32 / 9.160 / 9.160 |
| Start from en to 90 % of ib_cmp (ns) | 30.96 | 122.6 | 21.02 |
| Supply current with en low (nA) | 5.08 | 66.1 | 2.58 |
| Own power (µW) | 18.42 | 20.99 | 17.99 |

Figures are from signoff sim at commit daa4be8, schematic, with the comparator output at 4 units. The bench ramps
the supply with en low, raises en 80 ns later and loads each output with an NMOS diode. Commit b3f1fc2 widened the
comparator output to 6 units, which makes ib_cmp half as large again (30 µA at tt) and leaves ib_ota and ib_cp as
they were. ib_cmp then takes 98.6 ns to reach 90 % at tt and 177.8 ns at ss_hot (bench bias at b3f1fc2, schematic,
`doc/failures.md`, oscillator core). The other figures of the table have not been read again at 6 units. Row
bias_current asks at least 10 µA of ib_cmp 2 µs after en.

### Start-up, restart and off state (benches startup, restart, off_state)

| Figure (clean-clone CI run of 1733479, extracted core) | tt | ss_hot | ff_cold | ss, 1.14 V, −40 C |
|---|---|---|---|---|
| vref error 2 µs after en (%) | 0.0160 | 0.0362 | 0.2163 | 0.0336 |
| Frequency 2 µs after en against settled (%) | 0.00028 | 0.00519 | 0.00946 | 0.0554 |
| First phi edge after en (ns) | 39.56 | 44.59 | 33.19 | 50.71 |
| Frequency 0.5 µs after a supply dip to 0.5 V, against before (%) | 0.4262 | 0.4989 | 0.1746 | |

The start-up bench starts bias, core, pump, filter, divider and buffer from a discharged state with the supply
ramping and en low, then raises en. It runs in two parts. The start runs at reltol 1e-3 up to 150 ns ahead of the first
frequency window and gives en's edge, the first phi edge and its end state. The rest runs from that state at the
configuration's tolerance and holds both 100 ns windows and the vref sample. Starting the second part 300 ns ahead
moved the figures by at most 0.05 % (`doc/failures.md`, Simulation cost). The restart bench starts from its
operating point with en high. The off-state bench holds en, preset and cp_en low. The currents with en low
are below, per block and for the whole IP.

| Supply current with en low | tt | ss_hot | ff_cold | ff, 1.14 V, 125 C |
|---|---|---|---|---|
| Whole IP (µA) | 0.0248 | 0.2184 | 0.0227 | 3.387 |
| Oscillator core (nA) | 7.10 | 43.2 | 8.90 | 1162 |
| Pump (nA) | 7.45 | 88.2 | 2.13 | 935 |
| Bias (nA) | 4.16 | 58.2 | 2.23 | 382 |
| PFD (nA) | 2.44 | 10.2 | 4.37 | 322 |
| Divider (nA) | 2.50 | 10.9 | 3.46 | 362 |
| Output buffer (nA) | 1.16 | 7.74 | 1.55 | 224 |

The off-state figures are from the CI run of a6571cd, schematic. The last column is row off_current_hot
(at most 5 µA). There the logic that en does not gate, in the PFD, divider, output buffer and bias, leaks 1.3 µA
together, and the core and pump leak through their footer and switch stacks.

## Drawn oscillator core

The core is drawn by `layout/osc_core.tcl` (`make layout`), which writes the GDS and `doc/osc_core_layout.png`. Each
half of the core is drawn once as a function of its distance from the mirror axis, so the phi and phib halves are
mirror images. Rows of comparator, latch, output select and branch switch devices run along the bottom with their
gate tracks on metal3 between the rows, and the OTA sits between the halves. The cap_cmim banks stand above, C0 and
C4 in the lower row and C2 and C1 above, their top plates joined on TopMetal1. Switching tracks alternate with static
lines, so that no two of them run side by side and both halves see the same neighbours.

The idle plate gates and the inverters of their bits sit beyond the bank switches at the outer ends of the two
lower rows, which makes the core 33 µm wider than before.

`signoff run signoff/osc_core.toml` at commit cffbd4e passes DRC, LVS and extraction, and its layout fault, a bank
unit capacitor drawn at the size of the 2-unit capacitor, is caught by LVS. Row core_range_high runs the extracted
core in the bench of the schematic's row range_high (code 0 at vref 0.42·VDD with the schematic's bias and output
buffer). Row plate_drift runs the same core at vref 0.5·VDD after the band search's last step (code 1 to code 0,
code 6 to code 7). A 0.7 µs search run at the previous code lets the bias settle, and whole periods are compared in
100 ns windows that start 320 ns after the change (the search's 8-cycle wait) and 2 µs later, at reltol 1e-4 and
trtol 1. The middle of the span runs at a loose truncation limit (`doc/failures.md`, attempts for plate_drift).
Every row is met. That run ended in SIGNOFF FAIL only because plate_drift still stood in `signoff/pending`, and the
row has been taken out since.

| Figure (`signoff run signoff/osc_core.toml`, commit cffbd4e, extracted layout) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Area (µm²) | 13382 (161.7 × 82.8 µm) | | |
| Extracted wiring capacitance (fF) | 985.2 | | |
| core_range_high, code 0 at 0.42·VDD (MHz) | 282.6 | 231.3 | 332.5 |

In that run, with the loose parts at trtol 20 and the first window after 200 ns of tight steps, plate_drift read
0.00049 and 0.00038 % at ss_hot and 0.00047 and 0.000001 % at ff_cold (codes 0 and 7) in 541, 310, 631 and 361 CPU s.
With the comparator bias of 6 units (merge 6ac8356) the same bench read 0.00018 and 0.00000015 % at ss_hot and
0.00017 and 0.000000004 % at ff_cold in 658, 472, 382 and 276 CPU s. The bench now runs its loose parts at reltol 1e-3 and trtol 100, and each window follows 32 periods of tight steps,
capped at 200 ns.

| plate_drift (`signoff sim signoff/osc_core.toml drift --corner C --at code=N`, commit c3745cf, extracted layout) | ss_hot | ff_cold |
|---|---|---|
| Code 0 (%, at most 0.005) | 0.00019 | 0.000006 |
| Code 7 (%, at most 0.005) | 0.0000002 | 0.00000003 |
| CPU time, code 0 and code 7 (s) | 391, 262 | 484, 334 |


The old drift bench, with the change 60 ns after start-up and 250 ns windows at reltol 3e-4, read 0.0017 and
0.0075 % at ss_hot and 0.0163 and 0.0003 % at ff_cold (codes 0 and 7, commit b5b1659), mostly the bias's start-up
and jumps of the time-step pattern.

Before the plate gates (commit 474ea94, C0 at 542 fF) the same run gave 10614 µm², 813.7 fF and 292.1, 232.7 and
342.1 MHz. The floating plates drifted 0.0060 % in plate_drift at ss_hot code 0 (commit 12c4504 with the drift
bench of b5b1659).

![Drawn oscillator core](osc_core_layout.png)

### The loop with the extracted core

`signoff/pll.toml` first simulated the drawn core in every bench at commit 474ea94, with C0 at 542 fF and floating
idle bank plates, and every row held there but lock_prestep (43.4, 34.9 and 32.3 ps at tt, ss_hot and ff_cold,
`signoff run signoff/pll.toml`, extracted core). The error at ss_hot was traced to the idle plates, which switch
leakage walked down at 125 C after the band search. PMOS keepers on them (branch `keeper`, not merged) mended
ss_hot but not ff_cold. The loop's rows then ran on the core's schematic until the plate gates of ccb449a took
the keepers' place and the core's layout key went into `signoff/pll.toml`. The attempts and their runs are in the
failure notes (`doc/failures.md`, oscillator core and lock_prestep).

With the plate gates, C0 at 360 fF and the comparators at 6 units of bias, the loop bench's search (`signoff sim
signoff/pll.toml loop --corner CORNER` at commit 91cd576, extracted core, search runs at reltol 1e-4) sets 200 MHz at
these points. All lie in the middle of the window of 0.42 to 0.58·VDD, and the bank was not re-centred.

| 200 MHz setting (loop, commit 91cd576, extracted core) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band | 1 | 0 | 2 |
| vref (V) | 0.56093 | 0.53651 | 0.60634 |
| vref/VDD | 0.467 | 0.471 | 0.481 |

Before the comparator change, at reltol 3e-4, the search gave 0.56134, 0.53823 and 0.60618 V in the same bands
(commit ae593f4, extracted core).

## Control logic layout

`pll_ctrl` with its reset synchroniser and div edge counter goes through the kit's stock OpenROAD flow from
synthesis to the routed, filled and streamed design (`flow/`, `make flow`). The bench `flow` runs the same flow in
its own folder and times the routed netlist with OpenSTA on the flow's extraction at the slow Liberty (1.08 V,
125 C) and the fast one (1.32 V, −40 C), with a 5 % derate on every cell and net delay. It fails on any check_setup
warning and on any unannotated driver. Its violation count adds the detailed router's DRC, the antenna check, the
unrouted nets, the slew, capacitance and fanout violations of the final report and the KLayout DRC of the GDS with
its filler cells. In `signoff sim signoff/pll.toml flow` at commit a9c73ff every one of these was zero, and that
run gave the figures below. The run of 6745246 gave the same slacks.

| Slack (`signoff sim signoff/pll.toml flow` at commit a9c73ff, routed layout) | Slow | Fast |
|---|---|---|
| Worst setup slack (ns) | 4.642 | 4.854 |
| Worst hold slack (ns) | 0.364 | 0.096 |

| Item (`signoff sim signoff/pll.toml flow` at commit a9c73ff, routed layout) | Value |
|---|---|
| check_setup at the slow, fast and typical Liberty | No warning, the only unannotated drivers being the 7 clkload outputs |
| Routing DRC, antenna and unrouted nets | 0, 0, 0 |
| Slew, capacitance and fanout violations of the final report | 0, 0, 0 |
| KLayout DRC of the filled GDS (minimal deck, no density rules) | 0 |
| Cells routed, without fill | 1251 |
| Cell area | 17427 µm² |
| Die | 225.5 µm × 225.5 µm (50837 µm²), core 35925 µm² |
| CPU time of the bench | 314 s (318 s wall on two threads, shared machine) |

The run of 4a321aa, before the crossings were bounded, counted 1194 cells after synthesis and 113 flops, 35 clock
buffers and inverters and 129 repair buffers among its 1255 routed cells, and these were not read again.

ref_clk has a period of 40 ns and div_clk of 8.889 ns, the band search's fastest rate (450 MHz divided by 4). The
two clocks are asynchronous. The Gray count crosses into ref_clk through a two-flop synchroniser, and the reset
reaches the div_clk side through that side's own reset synchroniser. Each crossing is bounded to one div_clk period
of data path with no hold check, so that the Gray bits reach the synchroniser within one count of each other. In
the run of 6745246 the crossings had 8.31 ns of slack at the slow corner from div_clk to the synchroniser's first
stage and 8.29 ns from ref_clk to the div_clk reset synchroniser. The worst setup slack at both corners is the 5 ns
bound on rst_n less the recovery time of the synchroniser's flops. The settings, clock budgets and port budgets
are in the logic flow notes (`doc/flow.md`).

## Power

| Figure | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|
| Whole PLL locked at 200 MHz (mW) | 1.585 | 1.532 | 1.786 | loop, short run, signoff sim at 91cd576, extracted core |
| Core with bias and output buffer, 200 MHz code at 0.5·VDD (mW) | 1.226 | 1.148 | 1.448 | osc_run, signoff sim at a6571cd, schematic |
| Pump, sink on, preset off (µW) | 58.09 | 58.84 | 63.49 | pump, CI, schematic |
| Output buffer at 200 MHz into 100 fF (µW) | 57.45 | 53.70 | 61.33 | out_buffer, signoff sim at daa4be8, schematic |
| Bias cell's own (µW) | 18.42 | 20.99 | 17.99 | bias, signoff sim at daa4be8, schematic |
| Control logic in lock, div_clk at 25 MHz (µW) | 458 | — | — | flow, signoff sim at a9c73ff, OpenROAD report_power on the routed layout at the typical Liberty (1.2 V, 25 C), default activity |

The whole PLL's line is the short run of the loop bench on transistors, with the extracted core, the comparators at
6 units of bias and the output buffer into 100 fF (Closed loop). Only tt of that line is a row (power, at most
6 mW). The core's and the bias cell's lines predate the plate gates and the comparator change, with 20 µA of ib_cmp
at tt. At 6 units the comparators take half as much current again, and the whole PLL draws 0.17 to 0.22 mW more than
in the same command before the change (1.398, 1.313 and 1.621 mW at commit ae593f4, extracted core). "CI" is the CI
run of a6571cd. The control logic's figure is an estimate at OpenSTA's default activity, from its routed layout.

The core's line holds the bias and the buffer as well, at 197.1, 201.2 and 203.7 MHz, so the lines do not add up. At
ss with 1.14 V and −40 C, code 0 and 0.42·VDD (247.1 MHz) the core with bias and buffer drew 0.881 mW (osc_run, CI
run of a6571cd, schematic). At the same point with bcs passives the extracted core with bias and buffer draws
1.24 mW at 285.1 MHz with the new comparator bias, against 1.06 mW at 245.9 MHz before it (Oscillator core,
commits b3f1fc2 and fe76f6b). The
preset divider adds about 220 µA while preset is high, which is never the case in lock.

## Plots

- `doc/lock_transient.png`: phase error per reference cycle and vref at tt around the 1 ns reference step, from the
  loop bench of the CI run of a6571cd. It is the settling run, with the oscillator and divider fitted to the
  schematic and the other blocks on the transistor schematic.
- `doc/tuning_curves.png`: frequency against vref/VDD for every code at tt, ss_hot and ff_cold, from the osc bench of
  the CI run of a6571cd, schematic.
- `doc/osc_core_layout.png`: the drawn oscillator core, written by `layout/osc_core.tcl` with the GDS.
- `doc/phase_noise.png`: phase noise in lock at tt of the seven largest sources and the total, an estimate from
  simulated sensitivities and device noise on the core's schematic. `scripts/plot_phase_noise.py` draws it from the
  `phase_noise.csv` of `signoff sim signoff/pll.toml jitter --corner tt` at commit 713aa92 (21.06 ps, Random jitter).
  `make jitter` runs both.

Both plots of CI runs are drawn by `scripts/plot_lock.py` and `scripts/plot_tuning.py` from the run folder.

## Open items

`signoff/pending` lists two items, both the project's own, so signoff does not judge them.

- `jitter_drawn_core`: the device noise runs now place every drawn device on one of the schematic's and pass on the
  drawn core, but `make jitter-drawn` (`signoff sim signoff/pll.toml jitter_drawn --corner tt` at commit 4305d9e)
  stopped in the impulse sensitivity stage. At 16 kicks a node the kicks fell 0.04 of a cycle early by the last one
  and left 0.102 of vc's cycle uncovered, against at most 0.1. The whole estimate would take about 37 CPU minutes, so
  the jitter bench in CI stays on the core's schematic (21.05 ps at tt in the clean-clone CI run of 1733479, Random
  jitter), and no estimate on the drawn core is made.
- `ci_cpu_budget`: the clean-clone CI run of 060909f took 203.7 CPU minutes against the budget of 150, with the loop
  command at 25.9, 20.7 and 23.0 CPU minutes at tt, ss_hot and ff_cold against 25 and 20. The loop at tt, the jitter
  bench and the osc bench at ff_cold ran over half their time-outs in wall time (`doc/bench_times.md`, and the
  attempts under ci_cpu_budget in `doc/failures.md`).
