# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit 09bae5e (`bash .ci/run` with an empty
HOME, on an 8-core machine, every bench and corner side by side). The lines are written by `scripts/bench_times.py`
from the run folders: the command benches print the CPU time of their own process and its simulations, and each deck
prints ngspice's analysis time. The jitter bench failed in this run (`signoff/pending`), so its line is the wall
time of its folder.

The loop's configuration, `signoff/pll.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| divider | 3 | 0.4 CPU |
| duty | 20 | 15.2 CPU |
| flow | 1 | 4.7 CPU |
| jitter | 1 | 7.2 wall |
| logic | 1 | 0.5 CPU |
| loop | 3 | 70.7 CPU |
| model | 3 | 12.7 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 34.2 CPU |
| osc_run | 1 | 1.9 CPU |
| preset | 3 | 0.2 CPU |
| pump | 4 | 0.0 CPU |
| restart | 3 | 10.6 CPU |
| startup | 4 | 29.8 CPU |
| fault divider_ratio_swap | 3 | 0.4 CPU |
| fault lock_window_alone | 1 | 0.6 CPU |
| fault pump_rp_half | 3 | 12.2 CPU |

Total: 201 CPU minutes (7.2 of them wall time of runs that print no CPU time)

The drawn core's configuration, `signoff/osc_core.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| core | 3 | 5.5 CPU |
| drift | 4 | 38.4 CPU |
| fault layout_bank_unit | 1 | 0.0 CPU |

Total: 44 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The whole `.ci/run`, timed with `/usr/bin/time -v`, took 15514 s of user and 60 s of system time (260 CPU minutes)
and 49.5 minutes of wall time. That is over the budget of 150 CPU minutes. With the drawn core in every bench the core's
runs are about 2.5 times slower than on its schematic (Magic extracts each finger as its own device, 364 transistors
against the schematic's 121 with fingers), and the drift bench adds 38 CPU minutes. The loop command took 22 to 25
CPU minutes a corner, over its 20 at ss_hot and ff_cold. The osc bench reads the middle of the window only for codes 0
to 2 now, after a loaded run passed its 15-minute time-out. Cutting the CI back to its budget is open.

Runs kept outside CI, with their recorded figures in `doc/datasheet.md`:
- `make loop-full` on the drawn core, 41.9 CPU minutes at tt and 40.8 at ss_hot (commit 1a8a903). The ff_cold run
  was not finished.
