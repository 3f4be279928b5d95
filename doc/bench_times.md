# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit 7cdc979 (`bash .ci/run` with an empty
HOME, on an 8-core machine with one thread a core, every bench and corner side by side). The lines are written by
`scripts/bench_times.py` from the run folders: the command benches print the CPU time of their own process and its
simulations, and each deck prints ngspice's analysis time. `signoff/osc_core.toml` ended in SIGNOFF PASS and
`signoff/pll.toml` in SIGNOFF OPEN, open on lock_prestep at ff_cold and supply_sensitivity at ss_hot, which stand
in `signoff/pending`.

In this run no result is kept between benches: the loop bench fits its model from its own core deck at its corner,
and the fault pump_rp_half reruns the model bench with its core deck at every corner. Every deck that holds the core
holds it behind the regulator (in bypass unless the bench sets the regulated mode) with the level shifter.

The loop's configuration, `signoff/pll.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| bias | 3 | 0.5 CPU |
| divider | 3 | 0.6 CPU |
| duty | 20 | 22.5 CPU |
| flow | 1 | 5.8 CPU |
| jitter | 1 | 33.5 CPU |
| logic | 1 | 1.1 CPU |
| loop | 3 | 105.6 CPU |
| model | 3 | 8.8 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 34.0 CPU |
| osc_run | 1 | 2.6 CPU |
| preset | 3 | 0.3 CPU |
| pump | 4 | 0.1 CPU |
| restart | 3 | 11.4 CPU |
| startup | 4 | 22.9 CPU |
| supply | 3 | 69.9 CPU |
| fault acquire_window_alone | 1 | 1.1 CPU |
| fault bias_startup_cut | 3 | 0.2 CPU |
| fault divider_ratio_swap | 3 | 0.3 CPU |
| fault lock_window_alone | 1 | 1.0 CPU |
| fault pump_rp_half | 3 | 8.6 CPU |

Total: 331 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The loop command took 2311, 1974 and 2052 CPU s at tt, ss_hot and ff_cold, against 1616, 1252 and 1419 in the clean-
clone CI run of fda1eb3, and the supply bench 69.9 CPU minutes against 51.8. Benches whose code did not change took
1.2 to 2.5 times their CPU in that run (duty 22.5 against 8.9 minutes), so the machine ran slower.

The drawn core's configuration, `signoff/osc_core.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| core | 3 | 8.4 CPU |
| drift | 4 | 38.6 CPU |
| fault layout_bank_unit | 1 | 0.0 CPU |

Total: 47 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The whole `.ci/run`, timed with `/usr/bin/time -v`, took 22633 s of user and 85 s of system time (378.6 CPU minutes)
and 63.8 minutes of wall time. That is over the budget of 150 CPU minutes (`signoff/pending`, ci_cpu_budget). The
clean-clone run of 988a5da, the same code but for `signoff/pending`, took 383.7 CPU minutes and 65.3 minutes of wall
time, that of fda1eb3 276.8 and 51.6, and that of bcfe2e7, before the core rail and the supply bench, 189.1 and 38.1.
CPU time moves by several percent with the load beside each bench. Wall time of the slowest run folders against
their time-outs:

| Bench | Wall time of its slowest run (min) | Time-out (min) |
|---|---|---|
| loop, tt | 34.2 | 45 |
| supply, ff_cold | 32.1 | 45 |
| jitter, tt | 16.3 | 20 |
| osc, ff_cold | 9.4 | 15 |
| startup, tt | 7.8 | 30 |

The loop, supply and jitter benches and the osc bench at ff_cold run over half their time-outs, and on a machine
twice as slow the loop at tt and the jitter bench would pass theirs.

Runs kept outside CI, with their recorded figures in `doc/datasheet.md` and `doc/jitter.md`:
- `make loop-full` on the drawn core, 36.2, 35.0 and 37.6 CPU minutes at tt, ss_hot and ff_cold (commits 3bf3679
  and b05ead8).
- `make jitter-drawn`, the jitter estimate on the drawn core. Its run at 4305d9e was refused in the impulse
  sensitivity stage after about 35 CPU minutes, so no estimate is recorded (`doc/jitter.md`).
- `make loop-fine` at ss_hot (bench loop_fine, reltol 1e-4, code of 10b0b58): 4379 CPU s, 3658 of them in the
  settling run on transistors, and 73.4 minutes of wall time against its 150.
- `make loop-regulated`: the loop bench in regulated mode took 3691, 2989 and 3344 CPU s at tt, ss_hot and ff_cold
  (1c0efbe, three runs side by side), about twice the bypass command, since its search's start-up runs 2 µs, it
  takes one more open-loop run and its fitted run goes to 9.6 µs.
- `make supply-lock`: the tone run in lock took 2422 CPU s in regulated mode (fafb9b9, beside three loop runs).
- `make startup-regulated`, `make supply-bypass` and `make supply-jitter`, with the figures of `doc/datasheet.md`
  (Core rail and supply).
