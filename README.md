# Relaxation-oscillator PLL on IHP SG13G2

An integer-N charge-pump PLL that makes 100, 125, 150, 175 and 200 MHz from a 25 MHz reference (divide ratios 4 to 8),
for a low-power SoC on IHP SG13G2 1.2 V CMOS, from 1.14 to 1.26 V and −40 to 125 C. Its oscillator is a two-branch
RC relaxation oscillator with average-voltage feedback: each branch charges a cap_cmim bank through a PMOS switch and
an rppd resistor, two comparators and an SR latch swap the branches, and an integrator holds the mean of the active
branch at vref by moving the comparator threshold vc, which cancels the comparator delay. Every analog block is a
hand-written SPICE subcircuit on the kit's devices in `ip/`.

```
 ref 25 MHz --> PFD --up/dn--> pump --icp--> loop filter --vref--> relaxation oscillator --phi--> level shifter --> out_buffer --> clk_out (100 fF)
                 ^              ^ preset, cp_en                      (branches with 3-bit banks,              |
                 |              |                                     comparators, SR latch, TGs,             |
                 |              |                                     integrator -> vc)                       |
                 +--- div <--- divider N = 4..8 (TSPC) <------------------------------------------------------+
 bias (constant-gm) --> comparators, integrator OTA, pump amplifiers, regulator
 regulator --vddc--> oscillator core, upper filter plates, preset divider, top of the pump's V/R divider
 control logic (ref clock) --> en, band[2:0], ratio[2:0] = N-1, preset, cp_en ; <-- div
 control logic --> regulate (CTRL.regulate, reset 0: the regulator is bypassed)
```

## Results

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

The goal kvco_spread (greatest over least oscillator gain at the 200 MHz setting, at most 2) was 1.018 in the same run.

The clean-clone CI run of commit 7cdc979 (`bash .ci/run` with an empty HOME) ended in SIGNOFF PASS for
`signoff/osc_core.toml` and SIGNOFF OPEN for `signoff/pll.toml`, open on lock_prestep at ff_cold and
supply_sensitivity at ss_hot. It took 378.6 CPU minutes (`doc/bench_times.md`). `signoff/pending` lists those rows and
three items of the project's own: the jitter estimate on the drawn core, the CI's CPU budget of 150 minutes and the
loop rows in regulated mode, which keep CTRL.regulate at its reset value 0 (bypass).

The datasheet (`doc/datasheet.md`) describes the design, its ports, registers and modes, and gives every row with
its run. The closed-loop rows come from the bench `loop`, which uses the specification's two-run fallback around a
1 ns reference step (datasheet, Closed loop). The oscillator core is drawn in `layout/osc_core.tcl` and signed off
alone by `signoff/osc_core.toml`. The model is described in `doc/model.md`, the jitter estimate in `doc/jitter.md`,
the control logic in `doc/control.md`, design failures in `doc/failures.md` and the design review in
`doc/design_review.rst`.

## Set-up and tests

| Command | What it does |
|---|---|
| `make loop` | Main job: the closed-loop bench at typical (`signoff sim signoff/pll.toml loop --corner tt`), then the lock-transient plot `doc/lock_transient.png` |
| `make check` | Tests: creates `.venv` from `requirements.txt`, runs pytest, builds the oscillator core's GDS, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs make, iverilog, ngspice, patch and python3-venv with apt-get where they are missing, checks that
the other tools are there, and calls `make check`.

## Tools

- `signoff`, the sign-off command installed on this machine (`signoff help`). The last line of `signoff run` is its
  verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on the pending list,
  `signoff/pending`, and `SIGNOFF FAIL` or `SIGNOFF ERROR` that something failed or could not be read. signoff judges
  the pending rows whose key names a configuration (`pll:spec:supply_sensitivity`). A key with no colon is the
  project's own item, which signoff does not judge. No release is cut while any row of `signoff/pending` stands.
- ngspice 45.
- The IHP SG13G2 kit under `PDK_ROOT`.
- OpenROAD-flow-scripts under `FLOW_HOME`, with `openroad`, `yosys` and `sta` on the path.
- Icarus Verilog for the logic bench, and Magic and KLayout for the core's layout.
- Python 3 with venv. numpy, scipy, matplotlib, pytest and cocotb come from PyPI through `requirements.txt`.

Longer runs stay outside CI:

| Command | What it does |
|---|---|
| `make loop-full` | The transistor settling run at tt, ss_hot and ff_cold on the drawn core, 35 to 38 CPU minutes each, within the bench's 45-minute time-out on an idle machine |
| `make loop-fine` | The transistor settling run at ss_hot and reltol 1e-4 (bench `loop_fine`, 150-minute time-out), about 73 CPU minutes |
| `make loop-regulated` | The loop bench with the core rail regulated (PLL_LOOP_MODE=regulated) at tt, ss_hot and ff_cold, outside CI |
| `make startup-regulated` | The start-up bench with the rail regulated (PLL_STARTUP_MODE=regulated) at tt, ss_hot and ff_cold |
| `make supply-bypass` | The supply bench's tone runs and range with the pass device fully on, at every corner |
| `make supply-lock` | The loop in lock at tt with 5 mV of 5.3 MHz on the supply, in each mode (bench `loop_tone`) |
| `make supply-jitter` | The model's supply jitter in both modes and `doc/supply.png`, from a CI run's supply and model runs and the runs of `make supply-bypass` |
| `make ripple` | The transistor settling run at tt with 5 mV of 25 MHz ripple on vdd, for its spur (design review R9), about 27 CPU minutes |
| `make crossings` | Each block's shortest bench at the crossing corners of `crossings/crossings.toml`, logs in `build/crossings` |
| `make jitter` | The random-jitter estimate at typical (`signoff sim signoff/pll.toml jitter --corner tt`, about 15 to 18 CPU minutes), then `doc/phase_noise.png` |
| `make jitter-drawn` | The same estimate on the drawn core (bench `jitter_drawn`, about 37 CPU minutes, outside CI; its last run stopped in the impulse sensitivity, `signoff/pending`) |
| `make icp-sweep` | The model's loop figures with the pump current at 0.7 to 1.3 times, from the parameter files in `tests/cases` |
| `make plots` | The tuning curves from the last oscillator bench run |
| `make layout` | The oscillator core's GDS from `layout/osc_core.tcl` in `build/layout/`, and its picture `doc/osc_core_layout.png` |
| `make flow` | The control logic through the kit's OpenROAD flow to the routed design in `build/flow` (`doc/flow.md`), about 4 CPU minutes |

`.venv/bin/python -m model tests/cases/model_tt.toml` prints the loop figures of a parameter file without the kit,
and `signoff sim signoff/pll.toml BENCH --corner CORNER` runs one bench at one corner.

## Layout of the tree

| Path | Contents |
|---|---|
| `model/` | The loop model's equations: oscillator, plant, filter, loop, linear form, noise and jitter arithmetic, parameters and their checks, phase errors of edges. It imports no other part of the project (`doc/model.md`) |
| `spice/` | The library of the benches: the ngspice runner, corners, measurements, the decks of the core with its neighbours, the whole-PLL deck, the tuning-curve reading and the model's parameter extraction |
| `bench/` | ngspice decks of the block benches, and the command benches `loop`, `model`, `jitter`, `startup`, `drift`, `osc` and `fmax`, one file or package a bench (`python -m bench.NAME`); `bench/behavioural/` holds the bring-up stand-ins, which no row uses |
| `tb/` | cocotb bench of the logic around the loop model (bench `logic`) and the lock-time runs of the model bench |
| `flow/` | Configuration, constraints and run script of the logic's OpenROAD flow, and the bench `flow` (`doc/flow.md`) |
| `rtl/` | SystemVerilog control logic: sequencer, band search, lock detection, registers (`doc/control.md`) |
| `ip/` | One subcircuit a file; `ip/pll.spice` is the top level |
| `layout/` | Magic script of the oscillator core, and the KLayout steps that add EXTBlock to its GDS and draw its picture |
| `signoff/` | `pll.toml`, `osc_core.toml`, the locked limits copies `*.limits.toml`, and `pending` |
| `crossings/` | Configuration of the crossing corners, outside CI |
| `scripts/` | The row tables, the bench times and the plots, from a run folder |
| `doc/` | Datasheet, design review, failures, model, jitter, control logic, flow, crossings, bench times, plots |
| `tests/` | pytest tests; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere |
