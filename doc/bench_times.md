# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit bcfe2e7 (`bash .ci/run` with an empty
HOME, on an 8-core machine with one thread a core, every bench and corner side by side). The lines are written by
`scripts/bench_times.py` from the run folders: the command benches print the CPU time of their own process and its
simulations, and each deck prints ngspice's analysis time. `signoff/osc_core.toml` ended in SIGNOFF PASS and
`signoff/pll.toml` in SIGNOFF OPEN, open only on the five rows of the regulated mode, whose bench is not built.

In this run no result is kept between benches: the loop bench fits its model from its own core deck at its corner
(110, 104 and 144 CPU s at tt, ss_hot and ff_cold), and the fault pump_rp_half reruns the model bench with its core
deck at every corner (5.7 CPU minutes, against 2.0 when it took the core's readings kept by the model bench).

The loop's configuration, `signoff/pll.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| bias | 3 | 0.2 CPU |
| divider | 3 | 0.3 CPU |
| duty | 20 | 8.4 CPU |
| flow | 1 | 6.7 CPU |
| jitter | 1 | 16.7 CPU |
| logic | 1 | 0.6 CPU |
| loop | 3 | 60.3 CPU |
| model | 3 | 6.2 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 18.6 CPU |
| osc_run | 1 | 2.4 CPU |
| preset | 3 | 0.1 CPU |
| pump | 4 | 0.1 CPU |
| restart | 3 | 9.9 CPU |
| startup | 4 | 14.3 CPU |
| fault acquire_window_alone | 1 | 0.6 CPU |
| fault bias_startup_cut | 3 | 0.1 CPU |
| fault divider_ratio_swap | 3 | 0.3 CPU |
| fault lock_window_alone | 1 | 0.6 CPU |
| fault pump_rp_half | 3 | 5.7 CPU |

Total: 152 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The drawn core's configuration, `signoff/osc_core.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| core | 3 | 5.8 CPU |
| drift | 4 | 25.7 CPU |
| fault layout_bank_unit | 1 | 0.0 CPU |

Total: 32 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The whole `.ci/run`, timed with `/usr/bin/time -v`, took 11293 s of user and 55 s of system time (189.1 CPU minutes)
and 38.1 minutes of wall time. That is over the budget of 150 CPU minutes (`signoff/pending`, ci_cpu_budget). The
loop command took 1355, 1061 and 1201 CPU s at tt, ss_hot and ff_cold. The clean-clone run of 060909f before it, with
the core's readings kept by the model bench and the same figures but for the start-up rows, took 203.7 CPU minutes
and 39.1 minutes of wall time, so CPU time moves by several percent with the load beside each bench. Wall time of
the slowest run folders against their time-outs:

| Bench | Wall time of its slowest run (min) | Time-out (min) |
|---|---|---|
| loop, tt | 20.8 | 45 |
| loop, ff_cold | 18.2 | 45 |
| jitter, tt | 13.5 | 20 |
| osc, ff_cold | 7.8 | 15 |
| startup, ff_cold | 4.8 | 30 |
| restart, tt | 3.5 | 30 |

The jitter bench and the osc bench at ff_cold run over half their time-outs.

Runs kept outside CI, with their recorded figures in `doc/datasheet.md` and `doc/jitter.md`:
- `make loop-full` on the drawn core, 36.2, 35.0 and 37.6 CPU minutes at tt, ss_hot and ff_cold (commits 3bf3679
  and b05ead8).
- `make jitter-drawn`, the jitter estimate on the drawn core. Its run at 4305d9e was refused in the impulse
  sensitivity stage after about 35 CPU minutes, so no estimate is recorded (`doc/jitter.md`).
