# Crossing corners

Each block's shortest bench runs once, outside CI, at the crossings of the specification's ranges. The table lists
what has been run so far and what has not. All figures are from the schematic. Runs marked "scratch" used a copy of
the bench deck with the kit's model sections set by hand; the others used `signoff sim ... --at`.

## Bias (bench bias)

| Crossing | ib_cmp (µA) | start (ns) | Run |
|---|---|---|---|
| ss, wcs, 1.14 V, −40 C | 12.77 | 151 | signoff sim, ss_hot with temp −40 |
| ff, bcs, 1.14 V, 125 C | 33.37 | 195 | signoff sim, ff_cold with temp 125 and vdd 1.14 |
| tt, wcs passives | 17.57 | 180 | scratch |
| tt, bcs passives | 23.30 | 184 | scratch |
| ss, bcs passives, 1.14 V, 125 C | 32.77 | 215 | scratch |
| ff, wcs passives, 1.26 V, −40 C | 13.88 | 100 | scratch |
| sf and fs, typical passives | 19.9 to 20.3 | 175 to 188 | scratch |

The output current spreads 2.6 to 1 over all of these, mostly with temperature. Every start succeeded.

## Pump and preset (benches pump, preset)

Run with the pump as it was before its steering switches were resized and the vz preset gate got its own n-well.

| Crossing | Up/down mismatch (%) | Preset error at 2 µs (%) | Run |
|---|---|---|---|
| ss, 1.14 V, −40 C | 0.017 | 0.60 | scratch |
| ff, 1.14 V, 125 C | 0.069 | 0.26 | scratch |

## Start from off (bench startup)

Run with the first oscillator core and the first pump; the full signoff run repeats the ss, 1.14 V, −40 C case with the
present blocks (row start_cold).

| Crossing | vref error (%) | Frequency error (%) | First edge (ns) | Run |
|---|---|---|---|---|
| ss, wcs, 1.14 V, −40 C | 0.096 | 0.028 | 66.0 | signoff sim, ss_hot with temp −40 |
| ff, bcs, 1.14 V, 125 C | 0.219 | 0.070 | 27.2 | signoff sim, ff_cold with temp 125 and vdd 1.14 |

## Oscillator core (scratch deck of the core with its bias and output buffer)

The deck is the one used for the saturation margins in the datasheet: the core with its bias, the output buffer into
100 fF and a kit inverter on phi, vref from a source through an rppd, 300 ns from en. ff at 125 C and 1.14 V keeps the
bcs passives of ff_cold. The margin is the least drain voltage over saturation voltage of the comparator and OTA tails.

| Crossing | Code, vref | Frequency (MHz) | vc lowest to mean (V) | Least tail margin (mV) |
|---|---|---|---|---|
| ss, wcs, 1.14 V, −40 C | 0, 0.42·VDD | 238.8 | 0.616 to 0.656 | 58 (OTA) |
| ss, wcs, 1.14 V, −40 C | 7, 0.58·VDD | 55.5 | 0.835 to 0.900 | 207 (OTA) |
| ff, bcs, 1.14 V, 125 C | 0, 0.42·VDD | 370.7 | 0.620 to 0.661 | 103 (comparator) |
| ff, bcs, 1.14 V, 125 C | 7, 0.58·VDD | 79.8 | 0.861 to 0.935 | 177 (second stage) |

The project row cold_headroom repeats the first line on osc_run at every CI run.

## Not run yet

The oscillator bench (osc) and the divider and PFD benches at the crossings, and every block with ss transistors and
bcs passives or ff transistors and wcs passives, except the bias.
