# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit a6571cd (`bash .ci/run` with an empty
HOME, on an 8-core machine, every bench and corner side by side). The lines are written by `scripts/bench_times.py`
from the run folders: the command benches print the CPU time of their own process and its simulations, and each deck
prints ngspice's analysis time, which leaves out the few seconds that ngspice takes to read the kit's models.

The loop's configuration, `signoff/pll.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| divider | 3 | 0.3 CPU |
| duty | 20 | 4.7 CPU |
| logic | 1 | 0.5 CPU |
| loop | 3 | 43.6 CPU |
| model | 3 | 5.1 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 13.3 CPU |
| osc_run | 1 | 0.9 CPU |
| preset | 3 | 0.2 CPU |
| pump | 4 | 0.0 CPU |
| restart | 3 | 4.9 CPU |
| startup | 4 | 14.3 CPU |
| fault divider_ratio_swap | 3 | 0.3 CPU |
| fault lock_window_alone | 1 | 0.5 CPU |
| fault pump_rp_half | 3 | 4.3 CPU |

The drawn core's configuration, `signoff/osc_core.toml` (its DRC, LVS and extraction take about 15 CPU seconds, and
the layout fault is caught by LVS without a simulation):

| Bench or fault | Runs | Minutes |
|---|---|---|
| core | 3 | 3.1 CPU |
| fault layout_bank_unit | 1 | 0.0 CPU |

The run folders add up to 96 CPU minutes. The whole `.ci/run`, timed with `/usr/bin/time -v`, took 6077 s of user
and 32 s of system time, and 22 minutes of wall time. That sum covers the virtual environment, pytest, Magic and
KLayout for the core's GDS, both signoff runs with their faults, and the kit's model loading in every deck.

Total: 102 CPU minutes

The run of 5443e1c, before the drawn core and the loop bench's lock run, took 80 CPU minutes. The loop bench went
from 32.6 to 43.6 CPU minutes for the three corners, of which the lock runs take 6.1 (110 to 131 s a corner); the
oscillator core's schematic also changed (no wire loads, wider latch pull-downs). The core's configuration adds
about 3 minutes. At 102 CPU minutes a 2-core machine needs about 51
minutes of wall time, against CI's limit of 120. The full transistor settling run stays outside CI (`make
loop-full`, 25 to 27 CPU minutes a corner on the schematic, 38.2 minutes at tt with the extracted core).
