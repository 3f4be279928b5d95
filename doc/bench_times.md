# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit 060909f (`bash .ci/run` with an empty
HOME, on an 8-core machine with one thread a core, every bench and corner side by side). The lines are written by
`scripts/bench_times.py` from the run folders: the command benches print the CPU time of their own process and its
simulations, and each deck prints ngspice's analysis time. Both configurations ended in SIGNOFF PASS.

The loop's configuration, `signoff/pll.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| bias | 3 | 0.2 CPU |
| divider | 3 | 0.4 CPU |
| duty | 20 | 9.1 CPU |
| flow | 1 | 6.9 CPU |
| jitter | 1 | 17.4 CPU |
| logic | 1 | 0.6 CPU |
| loop | 3 | 69.6 CPU |
| model | 3 | 6.0 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 19.3 CPU |
| osc_run | 1 | 2.9 CPU |
| preset | 3 | 0.2 CPU |
| pump | 4 | 0.1 CPU |
| restart | 3 | 10.8 CPU |
| startup | 4 | 16.4 CPU |
| fault acquire_window_alone | 1 | 0.8 CPU |
| fault bias_startup_cut | 3 | 0.2 CPU |
| fault divider_ratio_swap | 3 | 0.4 CPU |
| fault lock_window_alone | 1 | 0.7 CPU |
| fault pump_rp_half | 3 | 2.0 CPU |

Total: 164 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The drawn core's configuration, `signoff/osc_core.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| core | 3 | 6.1 CPU |
| drift | 4 | 27.0 CPU |
| fault layout_bank_unit | 1 | 0.0 CPU |

Total: 33 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The whole `.ci/run`, timed with `/usr/bin/time -v`, took 12158 s of user and 65 s of system time (203.7 CPU minutes)
and 39.1 minutes of wall time. That is over the budget of 150 CPU minutes (`signoff/pending`, ci_cpu_budget). The
loop command took 1553, 1240 and 1382 CPU s at tt, ss_hot and ff_cold, over its 25 and 20 minutes at tt and ff_cold,
against 1226, 1099 and 1460 s in runs of the same bench with fewer simulations beside it (commit cd772ac), so CPU
time rises by up to a third when every core is busy. The clean-clone run of 1733479 before it, with the same figures,
took 210.6 CPU minutes and 40.7 minutes of wall time. Wall time of the slowest run folders against their time-outs:

| Bench | Wall time of its slowest run (min) | Time-out (min) |
|---|---|---|
| loop, tt | 23.5 | 45 |
| loop, ff_cold | 21.1 | 45 |
| jitter, tt | 13.7 | 20 |
| osc, ff_cold | 8.3 | 15 |
| startup, ff_cold | 5.5 | 30 |
| restart, tt | 4.1 | 30 |

The loop at tt, the jitter bench and the osc bench at ff_cold run over half their time-outs.

Runs kept outside CI, with their recorded figures in `doc/datasheet.md` and `doc/jitter.md`:
- `make loop-full` on the drawn core, 36.2, 35.0 and 37.6 CPU minutes at tt, ss_hot and ff_cold (commits 3bf3679
  and b05ead8).
- `make jitter-drawn`, the jitter estimate on the drawn core. Its run at 4305d9e was refused in the impulse
  sensitivity stage after about 35 CPU minutes, so no estimate is recorded (`doc/jitter.md`).
