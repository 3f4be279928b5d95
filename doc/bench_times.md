# Bench times

Times of every bench run in the full CI run of this change (`bash .ci/run` in a fresh clone on this 8-core machine,
every bench and corner side by side, written by `scripts/bench_times.py` from the run folders). The closed-loop and
oscillator commands print their own CPU time, their simulations included. For the decks the table gives the wall time
of the run folder, which is near the CPU time of the single ngspice thread. The spec check took 2099 s of wall time
and the divider fault 181 s; the whole `.ci/run` took about 40 minutes.

| Bench | Run | Minutes |
|---|---|---|
| divider | ff_cold | 4.08 wall |
| divider | ss_hot | 3.97 wall |
| divider | tt | 4.17 wall |
| duty | tt_sample_1 | 0.76 wall |
| duty | tt_sample_10 | 0.61 wall |
| duty | tt_sample_11 | 0.60 wall |
| duty | tt_sample_12 | 0.59 wall |
| duty | tt_sample_13 | 0.59 wall |
| duty | tt_sample_14 | 0.75 wall |
| duty | tt_sample_15 | 0.65 wall |
| duty | tt_sample_16 | 0.62 wall |
| duty | tt_sample_17 | 0.61 wall |
| duty | tt_sample_18 | 0.67 wall |
| duty | tt_sample_19 | 0.70 wall |
| duty | tt_sample_2 | 0.60 wall |
| duty | tt_sample_20 | 0.65 wall |
| duty | tt_sample_3 | 0.61 wall |
| duty | tt_sample_4 | 0.74 wall |
| duty | tt_sample_5 | 0.59 wall |
| duty | tt_sample_6 | 0.62 wall |
| duty | tt_sample_7 | 0.60 wall |
| duty | tt_sample_8 | 0.67 wall |
| duty | tt_sample_9 | 0.72 wall |
| loop | ff_cold | 30.1 CPU |
| loop | ss_hot | 24.7 CPU |
| loop | tt | 28.5 CPU |
| osc | ff_cold | 20.8 CPU |
| osc | ss_hot | 14.1 CPU |
| osc | tt | 17.2 CPU |
| preset | ff_cold | 0.08 wall |
| preset | ss_hot | 0.04 wall |
| preset | tt | 0.05 wall |
| startup | ff_cold | 11.47 wall |
| startup | ss_hot | 7.83 wall |
| startup | ss_hot_temp_-40 | 7.65 wall |
| startup | tt | 10.48 wall |

The closed-loop command takes 25 to 30 CPU minutes a corner here, against 24.5 minutes for the tt command run alone,
so it is near the 30 minutes after which the specification allows the two-run fallback. A machine with two
cores would need well over an hour for this CI run.
