# Bench times

CPU minutes of every bench run and fault of the clean-clone CI run of commit fda1eb3 (`bash .ci/run` with an empty
HOME, on an 8-core machine with one thread a core, every bench and corner side by side). The lines are written by
`scripts/bench_times.py` from the run folders: the command benches print the CPU time of their own process and its
simulations, and each deck prints ngspice's analysis time. `signoff/osc_core.toml` ended in SIGNOFF PASS and
`signoff/pll.toml` in SIGNOFF OPEN, open only on supply_sensitivity, which stands in `signoff/pending`.

In this run no result is kept between benches: the loop bench fits its model from its own core deck at its corner,
and the fault pump_rp_half reruns the model bench with its core deck at every corner. Every deck that holds the core
holds it behind the regulator (in bypass unless the bench sets the regulated mode) with the level shifter.

The loop's configuration, `signoff/pll.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| bias | 3 | 0.2 CPU |
| divider | 3 | 0.3 CPU |
| duty | 20 | 8.9 CPU |
| flow | 1 | 6.0 CPU |
| jitter | 1 | 24.1 CPU |
| logic | 1 | 0.6 CPU |
| loop | 3 | 71.5 CPU |
| model | 3 | 6.4 CPU |
| off_state | 4 | 0.1 CPU |
| osc | 3 | 20.8 CPU |
| osc_run | 1 | 1.9 CPU |
| preset | 3 | 0.1 CPU |
| pump | 4 | 0.0 CPU |
| restart | 3 | 9.0 CPU |
| startup | 4 | 17.4 CPU |
| supply | 3 | 51.8 CPU |
| fault acquire_window_alone | 1 | 0.7 CPU |
| fault bias_startup_cut | 3 | 0.2 CPU |
| fault divider_ratio_swap | 3 | 0.3 CPU |
| fault lock_window_alone | 1 | 0.7 CPU |
| fault pump_rp_half | 3 | 7.2 CPU |

Total: 228 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The supply bench, new with the core rail, took 16.8, 15.5 and 19.5 CPU minutes at tt, ss_hot and ff_cold, 51.8 in
all. The jitter bench took 24.1 against 16.7 before the rail, and the loop command 1616, 1252 and 1419 CPU s at tt,
ss_hot and ff_cold against 1355, 1061 and 1201.

The drawn core's configuration, `signoff/osc_core.toml`:

| Bench or fault | Runs | Minutes |
|---|---|---|
| core | 3 | 7.6 CPU |
| drift | 4 | 33.0 CPU |
| fault layout_bank_unit | 1 | 0.0 CPU |

Total: 41 CPU minutes (0.0 of them wall time of runs that print no CPU time)

The whole `.ci/run`, timed with `/usr/bin/time -v`, took 16546 s of user and 62 s of system time (276.8 CPU minutes)
and 51.6 minutes of wall time. That is over the budget of 150 CPU minutes (`signoff/pending`, ci_cpu_budget). The
clean-clone run of bcfe2e7, before the core rail and the supply bench, took 189.1 CPU minutes and 38.1 minutes of
wall time, and the run of 9422179, the first with the rail, 399.1 CPU minutes on a machine that was also running
single benches. CPU time moves by several percent with the load beside each bench. Wall time of the slowest run
folders against their time-outs:

| Bench | Wall time of its slowest run (min) | Time-out (min) |
|---|---|---|
| loop, tt | 26.2 | 45 |
| supply, ff_cold | 21.5 | 45 |
| osc, ff_cold | 10.7 | 15 |
| jitter, tt | 9.5 | 20 |
| startup, tt | 5.7 | 30 |

The loop bench at tt and the osc bench at ff_cold run over half their time-outs. The jitter bench now runs its
model decks beside its operating point, its device noise runs beside its kicked runs and four kicked runs at once.

Runs kept outside CI, with their recorded figures in `doc/datasheet.md` and `doc/jitter.md`:
- `make loop-full` on the drawn core, 36.2, 35.0 and 37.6 CPU minutes at tt, ss_hot and ff_cold (commits 3bf3679
  and b05ead8).
- `make jitter-drawn`, the jitter estimate on the drawn core. Its run at 4305d9e was refused in the impulse
  sensitivity stage after about 35 CPU minutes, so no estimate is recorded (`doc/jitter.md`).
- `make loop-fine` at ss_hot (bench loop_fine, reltol 1e-4, code of 10b0b58): 4379 CPU s, 3658 of them in the
  settling run on transistors, and 73.4 minutes of wall time against its 150.
- `make loop-regulated`: the loop bench in regulated mode took 3691, 2989 and 3344 CPU s at tt, ss_hot and ff_cold
  (1c0efbe, three runs side by side), about twice the bypass command, since its search's start-up runs
  2 µs, it takes one more open-loop run and its fitted run goes to 9.6 µs.
- `make supply-lock`: the tone run in lock took 2422 CPU s in regulated mode (fafb9b9, beside three loop runs).
- `make startup-regulated`, `make supply-bypass` and `make supply-jitter`, with the figures of `doc/datasheet.md`
  (Core rail and supply).
