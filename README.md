# Relaxation-oscillator PLL on IHP SG13G2

An integer-N charge-pump PLL that makes 100, 125, 150, 175 and 200 MHz from a 25 MHz reference (divide ratios 4 to 8),
for a low-power SoC on IHP SG13G2 1.2 V CMOS, from 1.14 to 1.26 V and −40 to 125 C. Its oscillator is a two-branch
RC relaxation oscillator with average-voltage feedback: each branch charges a cap_cmim bank through a PMOS switch and
an rppd resistor, two comparators and an SR latch swap the branches, and an integrator holds the mean of the active
branch at vref by moving the comparator threshold vc, which cancels the comparator delay. Every analog block is a
hand-written SPICE subcircuit on the kit's devices in `ip/`.

```
 ref 25 MHz --> PFD --up/dn--> pump --icp--> loop filter --vref--> relaxation oscillator --phi--> out_buffer --> clk_out (100 fF)
                 ^              ^ preset, cp_en                      |  (branches with 3-bit banks, comparators,
                 |              |                                    |   SR latch, TGs, integrator -> vc)
                 +--- div <--- divider N = 4..8 (TSPC) <-------------+
 bias (constant-gm) --> comparators, integrator OTA, pump amplifiers
 control logic (ref clock) --> en, band[2:0], ratio[2:0] = N-1, preset, cp_en ; <-- div
```

## Results

<!-- rows: written by scripts/rows_table.py -->
Figures from the full CI run of this change (`signoff run signoff/pll.toml`). "schematic" is the transistor schematic with estimated wire loads.

| Row | Limit | tt | ss_hot | ff_cold | From | Status |
|---|---|---|---|---|---|---|
| range_low | ≤ 100 MHz | 68.2 | 55.44 | 85.94 | schematic | met |
| range_high | ≥ 200 MHz | 319.7 | 252.9 | 407.3 | schematic | met |
| band_overlap | ≥ 15 % | 55.27 | 52.74 | 57.09 | schematic | met |
| kvco_200_high | ≤ 5000 MHz/V | 503.1 | 490.8 | 498.3 | schematic | stretch, gates nothing |
| kvco_200_low | ≥ 100 MHz/V | 503.1 | 490.8 | 498.3 | schematic | stretch, gates nothing |
| duty | ≥ 48 and ≤ 52 % | 49.33 to 51.04 |  |  | schematic | stretch, gates nothing |
| bandwidth_ratio8 | ≥ 0.6 and ≤ 1.6 MHz |  |  |  | model | pending |
| bandwidth_ratio4 | ≤ 2.5 MHz |  |  |  | model | pending |
| peaking | ≤ 2 dB |  |  |  | model | pending |
| lock_time | ≤ 30 us |  |  |  | model | pending |
| random_jitter | ≤ 30 ps |  |  |  | model | pending |
| lock_start | ≥ 900 ps | 1013 | 992.8 | 984.3 | schematic | met |
| lock_prestep | ≤ 30 ps | 16.04 | 27.38 | 8.937 | schematic | met |
| lock_tt | ≤ 100 ps | 18.54 |  |  | schematic | met |
| lock | ≤ 100 ps | 18.54 | 17.55 | 21.26 | schematic | met |
| reference_spur | ≤ -32 dBc | -59.22 | -67.49 | -66.39 | schematic | met |
| power | ≤ 6 mW | 1.259 |  |  | schematic | met |
| model_agreement | ≤ 20 % |  |  |  | model and schematic | pending |
| logic_failures | ≤ 0 |  |  |  | logic | pending |
| logic_cases | ≥ 8 |  |  |  | logic | pending |
| logic_reset | ≤ 0 |  |  |  | logic | pending |
| flow_setup_slow | ≥ 0 ns |  |  |  | logic | pending |
| flow_hold_slow | ≥ 0 ns |  |  |  | logic | pending |
| flow_setup_fast | ≥ 0 ns |  |  |  | logic | pending |
| flow_hold_fast | ≥ 0 ns |  |  |  | logic | pending |
| flow_violations | ≤ 0 |  |  |  | logic | pending |
| preset_settle | ≤ 1 % | 0.1068 | 0.4688 | 0.1841 | schematic | met |
| preset_overshoot | ≤ 0.1 % | 0.003647 | 0.01574 | 0.0005122 | schematic | met |
| divider_counts | ≤ 0 | 0 | 0 | 0 | schematic | met |
| start_vref | ≤ 1 % | 0.01576 | 0.06189 | 0.1353 | schematic | met |
| start_frequency | ≤ 1 % | 0.006502 | 0.01248 | 0.002049 | schematic | met |
| start_cold | ≤ 1 % |  | 0.00421 |  | schematic | met |
<!-- end of rows -->

The goal kvco_spread (greatest over least oscillator gain at the 200 MHz setting, at most 2) was 1.007 in the CI run of commit 5bae2ba.

The closed-loop rows come from the bench `loop`, which uses the specification's two-run fallback because the whole
transistor settling run costs 25 to 27 CPU minutes a corner here. The command fits the loop model at its corner, takes
the band and vref for 200 MHz from the model, and confirms them with three short open-loop runs of the whole PLL on
transistors. Two runs then start from the state of the last one:
- ten reference cycles on transistors alone, in lock for eight cycles and then with the reference delayed by 1 ns,
  which give lock_prestep, lock_start, power, the divider count of every cycle and the sign of the first correction;
- a settling run with the oscillator and divider fitted to those transistor runs and the PFD, pump, filter and bias
  on transistors, which warms up for 25 cycles, takes the same 1 ns step and runs on for 3.6 µs. It gives lock,
  lock_tt, reference_spur and model_agreement (`doc/lock_transient.png`).

`make loop-full` runs the settling run on transistors alone at each corner, and its recorded figures are in
`doc/datasheet.md`. The control logic (`rtl/`) runs around the loop model in the cocotb bench `logic`, and the model
bench gives the bandwidth, peaking and lock-time rows. The list of rows not met yet, with reasons, is
`signoff/pending`. The datasheet is `doc/datasheet.md`, design failures are in `doc/failures.md`, the design review
is `doc/design_review.rst` and the model is described in `doc/model.md`.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the
IHP SG13G2 kit under `PDK_ROOT`. Only a run of `signoff run` that ends in `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | Main job: the closed-loop bench at typical (`signoff sim signoff/pll.toml loop --corner tt`), then the lock-transient plot `doc/lock_transient.png` |
| `make check` | Tests: creates `.venv` from `requirements.txt`, runs pytest, builds the oscillator core's GDS, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` installs the system packages that it finds missing and calls `make check`. Longer runs stay outside CI:

| Command | What it does |
|---|---|
| `make loop-full` | The transistor settling run at tt, ss_hot and ff_cold, about 25 CPU minutes each |
| `make crossings` | Each block's shortest bench at the crossing corners of `crossings/crossings.toml`, logs in `build/crossings` |
| `make icp-sweep` | The model's loop figures with the pump current at 0.7 to 1.3 times, from the parameter files in `tests/cases` |
| `make plots` | The tuning curves from the last oscillator bench run |
| `make layout` | The oscillator core's GDS from `layout/osc_core.tcl` in `build/layout/`, and its picture `doc/osc_core_layout.png` |

`python -m model tests/cases/model_tt.toml` prints the loop figures of a parameter file without the kit.

## Layout of the tree

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a file; `ip/pll.spice` is the top level |
| `bench/` | ngspice decks of the block benches; `bench/behavioural/` holds the bring-up stand-ins, which no signoff row uses |
| `pll/` | Python package: closed-loop and oscillator bench commands, measurements |
| `rtl/` | SystemVerilog control logic: sequencer, band search, lock detection, registers (`doc/control.md`) |
| `tb/` | cocotb bench of the logic around the loop model (bench `logic`) and the lock-time runs of the model bench |
| `crossings/` | Configuration of the crossing corners, outside CI |
| `model/` | Python loop model: oscillator, pump, filter and divider edge by edge, s-domain form, parameter extraction (bench `model`, `python -m model PARAMS.toml`); described in `doc/model.md` |
| `layout/` | Magic script of the oscillator core on the kit's device generators, and the KLayout steps that add EXTBlock to its GDS and draw its picture |
| `signoff/` | `pll.toml`, the locked limits copy `pll.limits.toml`, and `pending` |
| `doc/` | Datasheet, design review, failures, crossings, bench times, control logic rules, plots |
| `tests/` | pytest tests; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere |
