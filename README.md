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
<!-- end of rows -->

The whole list of rows not met yet, with reasons, is `signoff/pending`. The datasheet is `doc/datasheet.md`.

## Set-up and use

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice 45 and the
IHP SG13G2 kit under `PDK_ROOT`. Only a run of `signoff run` that ends in `SIGNOFF PASS` is signed off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make loop` | Main job: the closed loop at typical on transistors (`signoff sim signoff/pll.toml loop --corner tt`), then the lock-transient plot `doc/lock_transient.png` |
| `make check` | Tests: creates `.venv` from `requirements.txt`, runs pytest, then `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` calls `make check`. `make plots` redraws the tuning curves from the last oscillator bench run.

## Layout of the tree

| Path | Contents |
|---|---|
| `ip/` | One subcircuit a file; `ip/pll.spice` is the top level |
| `bench/` | ngspice decks of the block benches; `bench/behavioural/` holds the bring-up stand-ins, which no signoff row uses |
| `pll/` | Python package: closed-loop and oscillator bench commands, measurements |
| `signoff/` | `pll.toml`, the locked limits copy `pll.limits.toml`, and `pending` |
| `doc/` | Datasheet, design review, failures, crossings, bench times, control logic rules, plots |
| `tests/` | pytest tests; `tests/cases/` for inputs written here, `tests/fixtures/` for files from elsewhere |
