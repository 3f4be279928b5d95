# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit 5443e1c (`bash .ci/run` with an empty
HOME, on an 8-core machine, every bench and corner side by side). The lines are written by `scripts/bench_times.py`
from the run folders: the command benches print the CPU time of their own process and its simulations, and each deck
prints ngspice's analysis time, which leaves out the few seconds that ngspice takes to read the kit's models.

| Bench or fault | Runs | Minutes |
|---|---|---|
| divider | 3 | 0.3 CPU |
| duty | 20 | 4.2 CPU |
| logic | 1 | 0.4 CPU |
| loop | 3 | 32.6 CPU |
| model | 3 | 4.3 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 11.6 CPU |
| osc_run | 1 | 0.5 CPU |
| preset | 3 | 0.2 CPU |
| pump | 4 | 0.0 CPU |
| restart | 3 | 3.7 CPU |
| startup | 4 | 10.6 CPU |
| fault divider_ratio_swap | 3 | 0.3 CPU |
| fault lock_window_alone | 1 | 0.4 CPU |
| fault pump_rp_half | 3 | 4.4 CPU |

The run folders add up to 74 CPU minutes. The whole `.ci/run`, timed with `/usr/bin/time -v`, took 4743 s of user
and 26 s of system time, and 17 minutes of wall time. That sum covers the virtual environment, pytest, both signoff
runs with their faults, and the kit's model loading in every deck.

Total: 80 CPU minutes

At that sum a 2-core machine needs about 40 minutes of wall time, against CI's limit of 120. The closed-loop bench is
the largest part (about 11 CPU minutes a corner). It uses the specification's two-run fallback, and the full
transistor settling run (`make loop-full`, 25 to 27 CPU minutes a corner) stays outside CI.
