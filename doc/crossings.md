# Crossing corners

Each block's shortest bench ran once at the crossings of the specification's ranges, outside CI, with `make crossings`
(`signoff sim crossings/crossings.toml BENCH --corner CORNER` for every bench and corner). Every bench ran again at
commit 66493ec, which added the en-gated footers under the comparator and OTA tails. The bias, pump, preset, PFD,
divider and buffer figures came out as at commit e1c6416. All figures are from the schematic.

| Corner | Transistors | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 C | wcs |
| ff_hot_low | ff | 1.14 V | 125 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |
| ss_bcs | ss | 1.14 V | 125 C | bcs |
| ff_wcs | ff | 1.26 V | −40 C | wcs |

Every bench ran to the end at every crossing, and every figure that a CI row bounds holds there too. The pump's
replica tail was widened after an earlier run at ss, 1.14 V, −40 C, which the rows replica_cold_up and
replica_cold_down now keep (`doc/failures.md`).

## Oscillator (bench osc)

| Corner | Code 7 at 0.58·VDD (MHz) | Code 0 at 0.42·VDD (MHz) | Overlap (%) | Gain at 200 MHz (MHz/V) | vc (V) |
|---|---|---|---|---|---|
| ss_cold | 55.4 | 236.4 | 47.5 | 431 | 0.637 to 0.946 |
| ff_hot_low | 79.9 | 370.6 | 60.3 | 565 | 0.619 to 0.982 |
| tt_wcs | 55.6 | 262.7 | 57.4 | 510 | 0.685 to 1.029 |
| tt_bcs | 80.4 | 364.6 | 57.8 | 509 | 0.645 to 1.015 |
| ss_bcs | 76.7 | 333.6 | 56.0 | 504 | 0.567 to 0.954 |
| ff_wcs | 57.4 | 277.7 | 58.8 | 504 | 0.773 to 1.096 |

The range holds at every crossing. The least margin at the top is ss_cold (236 MHz against 200), and at the bottom
ff_hot_low (79.9 MHz against 100). The gain at the 200 MHz setting spreads 1.31 to 1 over the crossings. ss
transistors with bcs passives put vc lowest (0.567 V), since the comparator delay is longest against the shortest RC,
as the design review expected there. The comparator and OTA tail margins were not printed by this bench, so row
cold_headroom covers only ss at −40 C.

## Start from off (bench startup)

| Corner | vref error at 2 µs (%) | Frequency error at 2 µs (%) | First phi edge after en (ns) |
|---|---|---|---|
| ss_cold | 0.099 | 0.000 | 57.6 |
| ff_hot_low | 0.290 | 0.018 | 31.1 |
| tt_wcs | 0.005 | 0.007 | 39.5 |
| tt_bcs | 0.018 | 0.000 | 35.6 |
| ss_bcs | 0.193 | 0.005 | 38.9 |
| ff_wcs | 0.201 | 0.003 | 35.1 |

## Bias (bench bias)

| Corner | ib_cmp (µA) | ib_cp (µA) | Start from en (ns) | Off-state supply (nA) |
|---|---|---|---|---|
| ss_cold | 12.77 | 6.39 | 35.5 | 0.7 |
| ff_hot_low | 33.37 | 16.68 | 127.2 | 386.7 |
| tt_wcs | 17.57 | 8.79 | 32.1 | 5.1 |
| tt_bcs | 23.30 | 11.65 | 31.4 | 5.0 |
| ss_bcs | 32.78 | 16.40 | 137.8 | 65.8 |
| ff_wcs | 13.88 | 6.94 | 22.2 | 2.6 |

The bias currents spread 2.6 to 1, mostly with temperature. The pump current does not follow them, since it comes
from the V/R reference.

## Pump and preset (benches pump, preset)

| Corner | Icp (µA) | Up/down mismatch (%) | Replica offset, up / down held (mV) | Preset error at 2 µs (%) | Preset overshoot (%) |
|---|---|---|---|---|---|
| ss_cold | 6.52 | 0.027 | +45 / −40 | 0.598 | 0.024 |
| ff_hot_low | 7.78 | 0.029 | +43 / −20 | 0.259 | 0.0007 |
| tt_wcs | 6.83 | 0.023 | +44 / −29 | 0.372 | 0.013 |
| tt_bcs | 8.34 | 0.019 | +43 / −30 | 0.063 | 0.0007 |
| ss_bcs | 7.75 | 0.007 | +39 / −30 | 0.184 | 0.001 |
| ff_wcs | 7.26 | 0.031 | +47 / −28 | 0.498 | 0.011 |

## PFD, divider and output buffer (benches pfd, divider, out_buffer)

| Corner | PFD reset (ps) | PFD gain | up/upb skew (ps) | Divider counts wrong | Buffer rise / fall (ps) | Buffer power (µW) |
|---|---|---|---|---|---|---|
| ss_cold | 336 | 1.16 | 6.7 | 0 | 79 / 73 | 53.9 |
| ff_hot_low | 214 | 1.18 | 9.5 | 0 | 56 / 55 | 50.7 |
| tt_wcs | 246 | 1.16 | 8.9 | 0 | 65 / 59 | 60.5 |
| tt_bcs | 240 | 1.17 | 9.0 | 0 | 57 / 53 | 54.4 |
| ss_bcs | 338 | 1.17 | 11.8 | 0 | 80 / 74 | 48.2 |
| ff_wcs | 174 | 1.17 | 6.4 | 0 | 47 / 45 | 68.1 |

The divider counted N = 4 to 8 at 100 and 450 MHz correctly at every crossing. The PFD's reset width moves two to one
with the gate delays, and the loop model takes the width measured at each CI corner.

## Slow transistors, fast passives, cold (drawn core)

ss transistors at 1.14 V and −40 C with bcs passives is the corner where the comparator delay is longest against the
shortest RC, so vc and with it the comparator and integrator tails sit lowest. It ran on the extracted core
(`signoff sim crossings/crossings.toml osc_run --corner ss_bcs_cold --at code=0 --at alpha=0.42` and `startup
--corner ss_bcs_cold`, corner ss_bcs_cold of `crossings/crossings.toml`), first at commit fe76f6b and again at commit
b3f1fc2, which raised the bias's comparator output from 4 to 6 units (20 to 30 µA at tt).

| Bench | Case | Commit fe76f6b | Commit b3f1fc2 |
|---|---|---|---|
| osc_run | code 0, vref 0.42·VDD | 245.9 MHz, vc 0.468 V, duty 38.0 %, 1.06 mW, least tail drain voltage 52.0 mV | 285.1 MHz, vc 0.586 V, duty 48.1 %, 1.24 mW, least tail drain voltage 119.7 mV |
| startup | from off, 2 µs after en | vref 0.20 % from its preset, frequency 0.038 % from its settled value, first phi edge 47.7 ns after en | vref 0.13 %, frequency 0.053 %, first phi edge 45.3 ns after en |

At fe76f6b the first-stage comparator tails were lowest (52.0 and 53.8 mV) and the OTA tail held 143 mV (scratch
copy of the same deck). The comparators lagged the short RC, the integrator took vc down to hold the mean of vosc,
and the tails went into triode, which cut their current and slowed the comparators further. Less comparator current
makes this worse and more makes it better (doc/failures.md). With 30 µA at tt the crossing holds 119.7 mV against the
100 mV of row cold_headroom. The bias, oscillator, pump and off-state tables above predate b3f1fc2, and ib_cmp is
now half as large again at every corner.

## Not run

The closed loop and the model bench were not run at these crossings, apart from the loop and model benches at ss,
1.14 V, −40 C (`signoff sim signoff/pll.toml loop --corner ss_hot --at temp=-40` and the same for `model`), which met
every loop row (pre-step error 28.2 ps against 30) and gave a loop bandwidth of 0.77 MHz at ratio 8. Those two runs
were made on the loop and model branches before the blocks of e1c6416 were merged.

## Off-state current (bench off_state)

| Corner | Whole IP (µA) | Oscillator core (nA) | Pump (nA) | PFD, divider, buffer and bias (nA) |
|---|---|---|---|---|
| ss_cold | 0.0013 | 0.42 | 0.14 | 0.74 |
| ff_hot_low | 3.37 | 1148 | 935 | 1290 |
| tt_wcs | 0.025 | 7.0 | 7.5 | 10.3 |
| tt_bcs | 0.025 | 7.0 | 7.5 | 10.3 |
| ss_bcs | 0.218 | 42.7 | 88.2 | 87.1 |
| ff_wcs | 0.022 | 8.7 | 2.1 | 11.6 |

The first run of this bench, at commit 1ae5937, found two faults. At ff, 1.14 V, 125 C the comparator tails, sized for
headroom at the cold end, leaked 17 µA with en low (19.3 µA for the whole IP). The comparator and OTA tails now sit
on en-gated footers, which cut that to 3.37 µA, and row off_current_hot (at most 5 µA, ff_cold with 125 C and 1.14 V,
the same passives) keeps the case in CI. About 1.3 µA of it is the leakage of the logic that en does not gate. At ss,
1.14 V, −40 C the operating point did not converge, and with a shunt on every node it settled on the balanced point
of a PFD set latch (18 µA). The bench now starts those latches in their cleared state, and gives 1.3 nA there.
