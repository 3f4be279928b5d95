# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit 19e4891 (`bash .ci/run` with an empty
HOME, on an 8-core machine, every bench and corner side by side). The lines are written by `scripts/bench_times.py`
from the run folders: the command benches print the CPU time of their own process and its simulations (the flow
bench that of OpenROAD, Yosys and OpenSTA with both of OpenROAD's threads), and each deck prints ngspice's analysis
time, which leaves out the few seconds that ngspice takes to read the kit's models.

The loop's configuration, `signoff/pll.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| divider | 3 | 0.8 CPU |
| duty | 20 | 4.7 CPU |
| flow | 1 | 4.4 CPU |
| jitter | 1 | 14.1 CPU |
| logic | 1 | 0.4 CPU |
| loop | 3 | 44.9 CPU |
| model | 3 | 4.3 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 12.3 CPU |
| osc_run | 1 | 0.6 CPU |
| preset | 3 | 0.1 CPU |
| pump | 4 | 0.0 CPU |
| restart | 3 | 4.1 CPU |
| startup | 4 | 13.0 CPU |
| fault divider_ratio_swap | 3 | 0.3 CPU |
| fault lock_window_alone | 1 | 0.5 CPU |
| fault pump_rp_half | 3 | 4.8 CPU |

The drawn core's configuration, `signoff/osc_core.toml` (its DRC, LVS and extraction take about 15 CPU seconds, and
the layout fault is caught by LVS without a simulation):

| Bench or fault | Runs | Minutes |
|---|---|---|
| core | 3 | 3.1 CPU |
| fault layout_bank_unit | 1 | 0.0 CPU |

The run folders add up to 113 CPU minutes. The whole `.ci/run`, timed with `/usr/bin/time -v`, took 7035 s of user
and 60 s of system time, and 25 minutes of wall time. That sum covers the virtual environment, pytest, Magic and
KLayout for the core's GDS, both signoff runs with their faults, and the kit's model loading in every deck.

Total: 118 CPU minutes

The run of a6571cd took 102 CPU minutes. This run adds the logic flow (4.4 CPU minutes for synthesis, placement,
routing and the two timing runs) and the random-jitter estimate at tt (14.1 CPU minutes, of which the impulse
sensitivity's kicked runs take about 9.5). Nothing was cut to pay for them, since the total stays under the budget
of 150. At 118 CPU minutes a 2-core machine needs about 60 minutes of wall time, against CI's limit of 120.

Runs kept outside CI, with their recorded figures in `doc/datasheet.md`:
- `make loop-full`, the full transistor settling run, 25 to 27 CPU minutes a corner on the schematic (24.9 at tt,
  commit e44ce0f), 38.2 minutes at tt and 40.0 at ss_hot with the extracted core.
- `make ripple`, the same run at tt with 5 mV of 25 MHz on vdd, 26.7 CPU minutes (commit e44ce0f).
- The impulse sensitivity alone on the extracted core, about 22 CPU minutes at tt before it refused the extracted
  netlist for numerical noise (commit 091ecc9 with the layout key added, `doc/jitter.md`).
