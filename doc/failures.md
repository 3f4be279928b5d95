# Design failures

Each entry says what failed, in which run, why, and what was changed. All runs are schematic unless they say
otherwise. Attempts at a missed limit are listed under their row at the end.

## Oscillator core

- Band 0 centred at 215 MHz instead of 240 MHz (osc_run, tt, code 0, vref 0.6 V). R1 draws up to 10 % of the branch
  current near the top of the ramp, and node parasitics with the idle bank capacitors added about 100 fF to C0.
  C0 was cut from 637 fF to 542 fF and Cu raised from 164 fF to 172 fF, giving 246 MHz at code 0 and 90 MHz at code 7.
- The first comparator (mirror-loaded pair into a PMOS gain stage) took 0.50 ns at tt and 0.62 ns at ss_hot from the
  branch crossing vc to its output. The mirror node had to slew from near vdd with the input ramping at about
  0.3 V/ns. Diode loads on the pair and one PMOS gain stage against a fixed sink brought it to 0.37 ns at tt and
  0.49 ns at ss_hot, still above the 0.35 ns design target.
- A half-size cross-coupled PMOS pair on the diode loads made the comparator slower (0.57 ns against 0.33 ns alone,
  tt), since the idle side's load node was pulled to vdd and the swing grew. Not kept.
- The tuning curve flattened at the slow codes near vref = 0.58·VDD (ss_hot code 7: 72.4 MHz at 0.50·VDD, 70.6 MHz at
  0.58·VDD). The PMOS diode loads of the comparator pair sit a Vsg below vdd, so the pair left saturation once vc
  passed about 0.9·VDD. The pair now has 4.5 kOhm rppd loads (0.27 V drop) and a second NMOS pair with a PMOS mirror
  follows it. The slope at 0.58·VDD is now 0.78 to 0.84 of the slope at 0.5·VDD at every corner.
- With a 1:1 mirror in the second stage the comparator took 0.33 ns at ss_hot, and 0.53 ns with the slow code 7
  ramp. The first stage lags the ramp by its load time constant and the output still had to slew after the inputs
  balanced; a larger second-stage tail gained only 20 ps. The mirror output is now 1.5 times its diode, so the
  comparator trips a few mV early and the integrator takes the offset up in vc (at most 0.33 ns at ss_hot).
- Band 7 ended at 89 MHz at ff_cold and 0.58·VDD, 11 % under 100 MHz. Cu was raised from 172 fF to 184 fF (86 MHz).
- Duty was 47 to 48 % at every corner. In the NAND latch, phi rose three gate delays after a set trip and fell two
  after a reset trip. Each output is now driven by two shorted half drivers, one from each side of the latch (50.2 to
  51.2 % at tt).
- The first version of that output stage locked up at ff_cold, code 7, 0.58·VDD (0 MHz, 3.1 mW). vc fell to the floor
  during start-up, both comparators tripped, q and qb were both high and the two halves of each output fought at mid
  rail. The inner latch nodes are now NAND gates with delayed copies of resetb and setb, which force phi and phib low
  in that state (86.0 MHz in the same run).
- At ss, 1.14 V and −40 C (passives wcs), code 0 and vref 0.42·VDD the core ran at 244 MHz with vc at 0.674 V
  (0.622 V at its lowest). The comparator tail sat 32 mV inside triode (drain 103 mV against a saturation voltage of
  138 mV) and the integrator OTA's tail 8 mV from it, before any layout (scratch deck of the core with its bias and
  buffer, saturation voltage from the PSP operating point). At ss_hot, code 1, 0.5·VDD the comparator tail was 80 mV
  and the second-stage tail 192 mV inside triode. A longer comparator delay after layout lowers vc further, and a
  dead OTA pulls vc to 0 and stops the loop. The input devices at L = 0.26 µm sit on the reverse short-channel Vth
  bump (about 40 mV above L = 0.5 µm), the 4.5 kOhm loads dropped 0.54 V at full current, and the tails were
  narrow. The pairs are now wide at L = 0.5 µm, the tails four times wider at half the length, the comparator loads
  1.8 kOhm, the second-stage pair twice as wide, and the OTA's loads and output PMOS wider so that the pair keeps its
  drain voltage at 0.58·VDD when hot. The same run gives 239 MHz, vc 0.656 V (0.616 V lowest), 108 mV of margin on
  the comparator tail and 58 mV on the OTA tail. The project row cold_headroom now holds the least tail drain voltage
  there above 100 mV.
- The widened comparator tails, in 6 µm fingers against the bias diode's 4 µm, drew 152 and 78 µA instead of 120 and
  60 µA (tt, code 1, 0.5·VDD, scratch deck), which put the two comparators 0.07 mW over their budget. In 4 µm
  fingers like the diode they draw 131 and 68 µA. The rest of the excess comes from the tails' higher drain voltage.
  The OTA's output sink had the same fault (48 µA for 30 µA). In 4 µm fingers it carries 41 µA with its drain at vc,
  and the OTA stays within its 0.1 mW.
- The vc-side input device of the idle comparator (its own branch in reset, the whole tail current on that side)
  sits 28 mV inside triode at ff, 1.14 V, 125 C, code 7, 0.58·VDD, and 86 mV inside saturation at the trip (scratch
  deck). Loads of 1.4 kOhm gave it 35 mV of margin, but at ff_cold, code 0, 0.42·VDD the comparator outputs no longer
  swung to the rails and the period wandered from 2.7 to 3.8 ns (324 MHz against 391 MHz). Not kept, and the idle
  case stays open.
- Upsizing the latch by 1.5 times and its output drivers by 2 times moved the trip-to-phi delay only from 371 to
  366 ps (ss_hot, code 0, 0.42·VDD, scratch deck). The two shorted output halves, which keep the duty at 50 %, set
  most of that delay. Not kept.
- The lag from a phi edge to the branch's charge switch turning on is not cancelled by the integrator, since it
  passes at 0 V on vosc. It was 46 ps at tt and 63 ps at ss_hot (phi at VDD/2 to the switch gate at VDD/2, code 1,
  0.5·VDD, scratch deck). The stacked pull-down of the switch driver is now 10 µm on phi and 20 µm on the static en,
  which gives 32 ps at tt and 45 ps at ss_hot. The branch now reaches 50 mV 102 ps (tt) and 136 ps (ss_hot) after
  phi, against 115 and 155 ps before.
- With en low the comparator tails (144 µm each at a gate of 0 V with the whole supply across them) and the OTA's
  output sink leaked 17.1 µA and 2.2 µA at ff, 1.14 V, 125 C (`make crossings`, bench off_state, 19.3 µA for the
  whole IP against the 2 µA bound of row off_current). Each comparator now has an en-gated footer under both tails,
  and the OTA one under its tail and output sink, with a footer of a ninth (fifth) of the width under each bias
  diode for equal drops. A first OTA footer shared with its diode leaked back through the diode into the bias's
  pull-down on ib_ota; the diode has its own now. The whole IP draws 3.37 µA there (row off_current_hot), 0.218 µA
  at ss_hot and 0.025 µA at tt (`signoff sim signoff/pll.toml off_state`, schematic). The least tail drain-source
  voltage at ss, 1.14 V, −40 C moved from 149.8 to 148.8 mV (row cold_headroom).
- The output duty under mismatch (stretch row duty, 20 samples at tt) read 49.684 to 52.012 % after the footers,
  one sample 0.012 % over, against 49.611 to 51.797 % before. The footers add devices to the netlist, which may
  change each sample's draw; that was not checked. The nominal duty is 50.61 % at clk_out and 50.75 % at phi; loading phib like phi (buffer and inverter)
  moved one sample by only 0.1 %, so the offset is not the outside load. A probe run at tt showed each phase's ramp
  and comparator delay within 7 ps of the other's, but phi fell 501 ps after its own trip and rose 465 ps after the
  other's, and phi and phib overlapped by 74 ps a period. The pull-downs of the four output drivers went from half
  to three quarters of their PMOS, which gives 49.995 % nominal and 49.08 to 51.41 % over the 20 samples
  (`signoff sim signoff/pll.toml duty --corner tt`, schematic).

- The idle bank plates floated on their off switches, and at 125 C the leakage walked them into the drain
  junction's forward region (lock_prestep, attempt 7). The keepers of that attempt are replaced by a transmission gate
  per bank bit from the plate to the cap node, its PMOS on the bit and its NMOS on the bit's inverse from a small
  inverter in each branch. At ss, 1.14 V, −40 C and mid-rail a 4 µm PMOS alone gives 47 kOhm against 11.8 kOhm for
  the NMOS, so the NMOS is three times wider. The gates give 3.66, 1.83 and 0.92 kOhm, 0.67 ns with 1, 2 and 4 Cu
  (scratch DC deck). With the plate's extracted wiring and the junctions of the switch and the gate (19.8, 23.9 and
  31.9 fF), Ron times the plate capacitance is 72.5, 43.9 and 29.2 ps, so the 1 Cu gate misses its 50 ps.
- The gates' channels load the cap node while they are on. The fastest band at ss_hot on the schematic fell from
  253.5 to 200.0 MHz (`signoff sim signoff/osc_core.toml core --corner ss_hot --schematic` at 12c4504 and with the
  gates of ccb449a at the old C0). C0 was cut from 542 to 360 fF (255.6 MHz), and the extracted core gives
  231.3 MHz against 232.7 MHz before (row core_range_high, `signoff run signoff/osc_core.toml` at b5b1659).
- With the gates an idle plate follows its cap node within −6 to +31 mV over a cycle (mean within 1.5 mV), and an
  active plate averages 0.1 mV at ss_hot and −6.3 mV at ff_cold, down to −111 mV for a moment at the reset edge
  (scratch deck of the schematic core, code 2, 0.5·VDD, ss_hot and ff_cold).
- Row plate_drift (2 µs at 0.5·VDD after the change from code 1 to code 0, extracted core) read 0.0060 % at ss_hot on
  the floating plates (12c4504 with the bench of b5b1659) and 0.0017 % with the gates. At the other points of the
  row the gates give 0.0075 % at ss_hot code 7 and 0.0163 % at ff_cold code 0, both over the 0.005 % limit (`signoff
  run signoff/osc_core.toml` at b5b1659). No plate floats at code 7, so that drift is not the plates'. Started from
  code 7 instead of code 1, ss_hot code 0 drifted 0.0295 % on the floating plates and 0.0189 % with the gates
  (bench of ee576d2), and the schematic core's bias nodes still moved by 20 µV over those 2 µs. The cause of the
  remaining drift is not isolated. On the schematic at ss_hot, block means of 50 periods scatter by about 0.3 ps at
  reltol 3e-4, some 0.006 % of a period, which is as large as the limit. The row stands in signoff/pending.
- The misses of plate_drift were the bench's, not the core's. Probe runs of the old bench (`signoff sim
  signoff/osc_core.toml drift` at 84c8179, extracted core, with vc, vint, ib_cmp, ib_ota, the bias nodes and the
  plates of branch a saved) found the bias still settling when the first window began 460 ns after en (nbias 36 µV
  under its end level at ss_hot, with a time constant near 70 ns) and no node moving after it. At ff_cold code 0 the
  frequency fell by 0.017 % in one step near 1.0 µs, where the count of time steps per 100 ns fell from about 3050
  to 3000 while every probed node held still. At ss_hot code 7 the same bench with no band change (code 7 after
  code 7) read 0.0046 %. From one saved state (scratch runs of 400 ns, ss_hot code 7) the period at reltol 3e-4 was
  8.5 ps (6e-4) shorter than at reltol 1e-4 with trtol 1, and at the latter every settled period held within
  0.001 ps. The readings were the bias's start-up and jumps of the time-step pattern.
- One run at the tight tolerances over the whole span (scratch, ss_hot code 0, extracted core, 16 CPU minutes) read
  0.0061 % with the first window 100 ns after the change. At code 0 the integrator takes up a step by a factor of
  about 0.75 a period, against 0.42 at code 7, and the first 100 ns window sat 0.005 % under the level that holds
  from about 200 ns on. From there the 100 ns means held within 0.0006 % rms over 1.8 µs. The band search counts
  only 8 reference cycles after a change, so that tail never reaches a count.
- The bench now starts from a 0.7 µs search run at the previous code, in which the bias settles, and reads 100 ns
  windows 320 ns (the search's 8-cycle wait) and 2.32 µs after the change at reltol 1e-4 and trtol 1. The search
  and the middle of the span, which only carry the slow nodes, run at trtol 20 (about 1 % off in frequency), and
  each window follows 200 ns or 35 periods of tight steps. The row is met at its four points with at most
  0.0005 % (`signoff run signoff/osc_core.toml` at cffbd4e). The runs take 5.2 to 10.5 CPU minutes against 6.2 to
  10.7 for the old bench. At code 0 the core's switching events cost about 0.14 CPU s a period even at trtol 20,
  so 2 µs there cannot come under some 4 CPU minutes.

- At ss, 1.14 V, −40 C with bcs passives, code 0 and vref 0.42·VDD, the extracted core's comparator tails held only
  52.0 mV of drain voltage against the 100 mV of row cold_headroom, with vc at 0.468 V and phi at 38 % duty (`signoff
  sim crossings/crossings.toml osc_run --corner ss_bcs_cold --at code=0 --at alpha=0.42`, commit fe76f6b). The OTA
  tail kept 143 mV. The comparators were slow against the short bcs RC, so the integrator pulled vc down, the tails
  went into triode and the comparators slowed further. A comparator current that falls with low resistance would not
  help: scratch copies of the deck with the bias's comparator output at 2, 3, 5, 6 and 8 units (10 to 40 µA at tt)
  gave 26, 19, 105, 120 and 129 mV, and vc of 0.386, 0.387, 0.552, 0.586 and 0.622 V. The output is now 6 units,
  30 µA at tt, which gives 119.7 mV at the crossing and 149.1 mV at the row's own point (ss_hot at −40 C, wcs
  passives) on the extracted core at b3f1fc2. The comparators draw half as much again, and ib_cmp takes longer to
  reach 90 % of its end value after en (98.6 ns against 31.0 ns at tt, 177.8 against 122.6 ns at ss_hot, bench bias).
  The range, start, restart, off-state and duty rows still hold (`signoff sim` of osc at tt, ss_hot and ff_cold, core
  at ss_hot, startup at ss_hot and −40 C, restart at ss_hot, off_state at ff_cold, 125 C and 1.14 V, duty at tt, all
  at b3f1fc2). The loop was not run again.

## Charge pump and loop filter

- Preset 0.97 % from 0.5·VDD at 2 µs (preset, ss_hot, first cut). A 1.5 kOhm Thevenin divider with wcs passives and
  about 250 Ohm of mid-rail transmission gate gave τ = 0.43 µs. The divider was cut to 2.75 k + 2.75 k and the vz gate
  doubled (0.47 %).
- Settled preset tap 0.33 % low (preset, tt). The PMOS series switch drops more than the NMOS one, and the upper
  rppd sits higher above its substrate. The upper resistor was shortened by 0.3 µm.
- Preset 0.98 % at ss, wcs passives, 1.14 V, −40 C (scratch deck). The mid-rail gate is weakest cold. The vz gate was
  widened to 80 µm NMOS and 160 µm PMOS (0.60 %).
- The preset overshoot figure counted the divider's own static offset (0.164 % at ff_cold) as overshoot. It is now
  measured past each node's settled level (0.0005 %).

- The loop settled with the divider 44 ps behind the reference at tt and moved to about +100 ps after a step at
  ss_hot. With preset off, the 160 µm PMOS of the vz preset gate leaked about 10 nA into the filter at ss_hot through
  its drain junctions against an n-well at vdd, which needs 0.4 fC a cycle from the pump (about 60 ps of static error).
  That device now has its own n-well, switched to vdd during preset and to vrep otherwise, and the divider tap is held
  at vrep (0.61 nA at ss_hot).
- Equal 250 ps up and dn pulses left +0.14 fC a cycle of source charge at tt (scratch pulse bench). The excess grows
  with the sink switch width and falls with a wider source switch; dummy switches on vout moved it by only 0.012 fC. The
  sink switches were cut to 0.5 µm and the source switches widened to 4 µm, halving the charge (0.107 fC). The
  mechanism was not isolated. An always-on series switch in each replica path, tried first, changed the charge by
  5 % and was taken out.

- The pump's replica buffer had a 10 µA tail, one times ib_cp. At ss, 1.14 V and −40 C ib_cp is 6.39 µA against an Icp
  of 6.52 µA (bench pump, fed from the bias cell), so with a current held on vrep sat +245 and −354 mV from vout. The
  tail is now twice ib_cp (+45 and −40 mV there, +44 and −30 mV at tt, 58 µW at tt). Rows replica_up, replica_down
  and their cold twins keep the case.
- With en gating the pump, its 400 kOhm V/R divider (3 µA) and a floating vpr (7.6 µA at tt) still drew current with
  en low. The divider has a switch at its foot and vpr is held at vdd while en is low.

## PFD, divider and output buffer

- PFD reset overlap of 792 ps at tt. The four-stage long-channel reset chain was far too slow on top of the NAND
  latches. Two minimum-length stages remain.
- PFD gain of 1.3 near zero error and 26 ps between up and dn widths. The reset stack had the reference at the top and
  the divider near the bottom, and the output NAND3 fell too slowly. The pull-down was split into two mirrored half
  stacks with second NAND3 and set legs. Gain is now 1.16 with equal up and dn widths.
- up against upb skew of 19.5 ps at ss_hot. The pass gate was faster than the inverter that it balances; it is now
  0.4/0.8 µm, with skew under 10 ps at every corner into kit inverters. Into the pump's switches it reads 11.5 ps at
  ss_hot (`signoff sim signoff/pll.toml pfd` at commit daa4be8).
- The reset overlap is 252 ps at tt but 359 ps at ss_hot and 177 ps at ff_cold, since gate delays move two to one
  between those corners (243, 347 and 170 ps into the pump's switches). An RC delay would move the same way. The
  loop model takes the width measured at each corner.
- The pump deck's net charge at zero phase error, 0.15, 0.17 and 0.21 fC a cycle at tt, ss_hot and ff_cold
  (`signoff sim signoff/pll.toml model` at fdd5f97), came from the PFD's output skew. With a drain probe on each
  output switch (scratch copy of the deck), the pulse widths at half supply account for under 0.05 fC. Each output
  switch carries less than its current times its width, the sink 0.39 to 0.44 fC and the source 0.16 to 0.27 fC
  less: a steering switch conducts only within a few hundred mV of its on level, and in the gap after the output
  switch opens the current source charges its own node, which the replica path empties later. A pulse therefore
  runs from its replica switch opening to its output switch opening. The sink's replica switch (upb) came from the
  two-inverter path and its output switch (up) from the pass gate, and the source the other way round, so the pass
  gate's lead of some 8 to 15 ps shortened the sink's pulse and lengthened the source's. A trial PFD inverted the up
  side once more, taking up from the two inverters and upb from the pass gate, so that both replica switches follow
  the pass gate. The charge was −0.01, −0.08 and +0.06 fC (`signoff sim signoff/pll.toml model` at cce1a45) and the reset
  overlap fell to 197, 280 and 140 ps (pfd bench, same commit), since up came one inverter later. The trial made
  lock_prestep worse (attempt 13) and is not in the design.
- Trims of that design in the same scratch deck did not bring every corner under 0.03 fC. Over twelve cycles at zero
  error and reltol 1e-5 it gives −0.16 fC at ss_hot and +0.01 fC at ff_cold, and every trim moved the two corners
  together. A source switch of 3 or 2 µm gave −0.11 and −0.05 fC at ss_hot against +0.04 and +0.06 fC at ff_cold,
  but made the deck's first and last zero-error cycles differ by more than its settling bound of 0.1 fC (3 µm at tt,
  2 µm at ss_hot), so the model bench fails. A wider source or sink switch, a smaller pass gate, weaker middle or
  stronger output inverters on the dn side, and the extra inversion on the dn side instead of the up side did no
  better. At the deck's reltol of 3e-4 the charge of one zero-error cycle scatters by up to 0.05 fC between
  time-step patterns.

- With en low the oscillator holds phi low, and the state node of each TSPC flip-flop floated, since its precharged
  stage is high and the clocked NMOS is off (bench off_state, ff_cold). Each node settled near 0.83 V and drew about
  2.4 µA through its output inverter, 9.8 µA in all against the 2 µA bound of row off_current. An en-gated PMOS now
  holds each state node at the cleared level while en is low (3.3 nA at ff_cold, about 3 ps more clk-to-div delay).
- The off-state operating point did not converge at ss, 1.14 V, −40 C (gmin and source stepping failed, "trouble
  with node en"). With 1 TOhm from every node to ground (rshunt) it converged, but to 18 µA in the PFD: the set
  latch of the divider side sat at its balanced point, 0.55 V on both nodes. The off_state bench now starts the
  PFD's set latches at the cleared state the logic leaves them in (nodesets), with rshunt kept; ss, −40 C gives
  1.3 nA and the CI corners are unchanged.

## Bias

- A bias core forced to zero with en high never restarted, since start was reset only while en was low (scratch run
  with the core's gates held at their off levels for 50 ns). The start-up now senses the core's level and kicks
  whenever nbias collapses.
- The first core cut gave a 10 µA unit instead of 5 µA and left 0.47 V on the mirror devices. The core runs in
  moderate inversion, where the current falls more like 1/R than 1/R². rppd was lengthened to 76 µm and the cascode
  diode widened.
- 7.7 nA of output current with en low at tt. The supply ramp couples charge onto each output through the PMOS drain
  junctions and the load diode bleeds it slowly. NMOS clamps gated by enb hold the outputs at vss while off.
- Sizing notes after a device line with `*` were read as part of the device line. Inline notes use `$`.

## Closed loop

- The behavioural PFD of the bring-up loop never converged at its operating point. Its flip-flops had the set input
  tied high. Set is now tied low.
- The first search runs of the transistor loop sat more than four minutes in the operating point with en high
  (loop, tt, code 0, vref 0.6 V). A running oscillator has no DC solution, and its latch sat at the metastable point.
  The first run then preset the latch and both branch capacitors, and later runs started from the previous run's
  state. With the second comparator and latch this preset no longer converged at ff_cold (the bias mirror went to
  nan in the operating point). The first run now starts from the off state with en low and raises en at 2 ns, as the
  control logic does, with 400 ns for the bias to start.
- The vref search read the frequency with a spread of about ±0.25 % between 8-cycle blocks and could not settle to
  100 kHz. The reference kept running during the search with the pump off, and the PFD's edges, beating with the
  divider, kicked vref through the pump's switches. The reference is now held low during the search.
- The search kept the slowest code that reaches 200 MHz at α0 (code 0 at tt), and the loop locked at α = 0.57, at the
  edge of the window. The control logic's CHECK state takes the next slower code when it comes nearer, and the search
  of the loop bench now does the same (code 1, α near 0.5 at tt).
- Noiseless search runs at tt gave oscillator periods spreading 19 ps rms from cycle to cycle (5 ns period), which
  would have shown in the loop as about 50 ps of wander inside the loop bandwidth. ngspice's default reltol of 1e-3
  lets the comparator trip instants move by that much from step to step on a ramp of 0.3 V/ns. With reltol 3e-4 the
  spread is 2.7 ps rms, mostly the integrator's remaining drift, for 1.5 times the run time; a 20 ps step limit gave
  2.6 ps for 2 times. Every bench now runs with reltol 3e-4.

- Restarting a search run from a saved state with uic gave the PSP devices no charge. The first step drew 0.5 A and
  moved vref by 13 mV, so the search never settled. Later runs now put `.ic` on every node without uic, and only the
  first run starts from the discharged supply with uic.
- KLU refuses `.ic` on the nodes of XSPICE bridges ("needed element doesn't exist in the matrix"), so the fitted
  settling deck runs on the default solver. The transistor decks use KLU (about 9 % faster on a 640 ns search run,
  frequency within 7 ppm).
- The fitted settling deck with the output buffer on transistors cost 0.21 CPU s a simulated ns, about as much as
  the whole PLL, since the buffer's 100 fF edges set the time step. A follower stands for the buffer there, whose
  output feeds only the spur reading.
- With 60 ps edges the fitted divider gave a 64 ps static offset at ss_hot. Its edge time now matches the transistor
  divider's (150 ps at ss_hot), which brought the offset to 12 ps.
- vref drifts about 0.1 mV per 200 ns search run with the pump off (50 to 70 kHz), which pushed the pre-step error of
  the ten-cycle transistor run to 53 ps at ss_hot. The runs in lock now start from the vref at which the line fitted
  through the search points gives 200 MHz.

- A clean-clone CI run of 717b7b7, made while three full settling runs and two loop runs of our own shared the
  machine (about 14 ngspice processes on 8 cores), ended in SIGNOFF ERROR. The osc bench passed its 15-minute
  time-out at tt and ff_cold (it took 12.7 CPU minutes at ss_hot on the extracted core, against 4 on the schematic
  before the plate gates), and the loop command at tt and ss_hot was stopped at its 45 minutes. The osc bench now
  reads the middle of the window only for codes 0 to 2, where the 200 MHz setting lies at every corner, and fails if
  it falls elsewhere. The later clean-clone run had the machine to itself (`doc/bench_times.md`).

## Simulation cost

With the drawn core in every bench the CI run of 09bae5e took 260 CPU minutes. These trials to cut it failed. They
ran at tt on the extracted core, as ngspice decks copied from that CI run or as `signoff sim signoff/pll.toml osc`
on trial edits of the osc bench:

- reltol 1e-3 on runs that read the core. The osc bench failed its drift check (0.56 % within the reading at code 6,
  0.504 V), the startup deck read a 0.33 % frequency error where reltol 3e-4 reads 0.001 %, and the second search run
  of the loop read 201.26 MHz with halves 1.2 MHz apart, where reltol 3e-4 reads 199.45 MHz. The trip instants
  scatter, as in the search runs above. Only the start-up runs of the osc bench and of the loop's search, which are
  read for nothing but their end state, now run at 1e-3.
- A 100 ps step for the whole osc sweep scattered code 0's periods by 0.3 % at ff_cold, and the first point read a
  drift of 0.38 % against the 0.5 % check. Code 0 runs at 50 ps in a run of its own and hands its state on.
- KLU on the model's pump deck took 48230 Newton iterations where the default solver takes 29489 for the same 12640
  time points, so that deck stays on the default solver. On the core decks KLU took 13 % less CPU.
- A 500 ps step in the loop's fitted settling run kept its phase errors within 0.4 ps at tt, but at ff_cold every
  third or fourth cycle of the settled tail read about 33 ps below its neighbours (28.4 ps worst against 24.8 at
  100 ps from the same state). The run keeps the 100 ps step.
- A 200 ps step in the startup deck saved only 7 % of its Newton iterations and was dropped, and trtol 14 saved 12 %
  on the duty deck for a 0.025 % shift of its duty. At reltol 3e-4 every deck that runs the core costs about 500
  Newton iterations an oscillator period, whatever its step limit.
- The drawn core's 364 fingers merged into its 121 devices (each group of parallel fingers as one device with
  ng fingers, the junction areas and Magic's capacitors kept) halved the core bench's CPU (51 against 106 s at tt)
  but read 302.98 MHz where Magic's netlist reads 281.86. A single check showed why: four 4 µm fingers and one
  16 µm device with ng=4 carry the same current, but the merged device's drain reads 24 % less capacitance at 1 GHz
  (7.8 against 10.2 fF), with the same total junction areas given. The cause inside the kit's model was not traced.
  The merge is not the drawn core, so the benches keep Magic's netlist.
- trtol 14 in the startup deck took a quarter less CPU (253 and 266 s against 337 and 359 s at tt and at tt with
  −40 C, `signoff sim signoff/pll.toml startup --corner tt` on a trial edit of c9ab4fd), but its frequency 2 µs after
  en read 0.180 % and 0.096 % from the settled value, where the default trtol reads 0.003 % and 0.007 %. The periods
  scatter from window to window as at reltol 1e-3, so the deck keeps the default.
- The osc bench's start-up run and the osc_run deck from the operating point with en high, where the bias needs
  no start-up. The start-up run took 45 % less CPU at tt and ss_hot with the bench's figures within 0.3 %, and
  osc_run 30 % less at ss, −40 C (148.98 against 149.10 mV of tail drain voltage). At ff_cold the operating point of
  the core with its bias and buffer failed (gmin and source stepping, a singular matrix inside the core;
  `signoff sim signoff/pll.toml osc --corner ff_cold` at bbde49c). osc_run holds the same circuit, so both start from
  the off state again. The restart deck, whose operating point holds vref at the preset through the pump, converged
  at tt, ss_hot and ff_cold and keeps it.
- Cheaper settling runs with the fitted oscillator and divider failed. They ran as ngspice decks copied from the
  loop runs of 91cd576 on the extracted core, from the same search state, against 214 s CPU, 16.9 ps phase_error_ps and
  1002.4 ps start_error_ps at tt (ff_cold: 26.9 and 985.7 ps):
  - A 200 ps step took 182 s and read 16.8 and 1002.8 ps at tt, but at ff_cold every fifth cycle of the settled
    tail read about 32 ps below its neighbours and start_error_ps moved to 1006.9 ps.
  - `set xtrtol=7` undoes the trtol of 1 that ngspice sets for a deck with XSPICE devices. It took 147 s, but the
    settled tail lost its smooth decay and read 15.9 ps with steps of 1 to 2 ps between cycles.
  - reltol 1e-3 took 176 s and read 14.7 and 1000.3 ps.
  - An oscillator model that gives the divided clock (d_osc at 25 MHz, the divider a buffer with its delay)
    took 150 s, but its settled tail scattered by up to 14 ps from one cycle to the next (19.9 ps worst).
  The run keeps the 100 ps step and the 200 MHz oscillator model.
- The startup deck's 2.15 µs at reltol 3e-4 was split in two runs, as the osc bench's start-up: the start from the off
  state at reltol 1e-3 and trtol 100 up to 150 ns ahead of the first window, then both windows and the vref sample at
  the configuration's tolerance from its end state (`pll/startup.py`). The loose start did not cost half. Its step
  stays at the 100 ps limit, 10000 points a µs against 16400 at reltol 3e-4, and a point costs about the same CPU, so
  the start took 55 to 60 % of the tight run's CPU per µs. The bench took 217 against 306 CPU s at ss_hot and −40 C
  and 299 and 287 against 364 and 381 s at tt and at tt with −40 C (`signoff sim signoff/pll.toml startup` at 62cf8cf
  and at 76a7692, extracted core), but 318 against 518 s (61 %) when the two ran side by side at tt. The same deck's
  CPU time moved by 40 % between those occasions on the shared machine, so only runs side by side compare well. No
  figure moved from the deck's by more than 0.04 percentage points. A split 300 ns ahead of the first window read
  0.082 % for vref and 0.071 % for the frequency at ss_hot and −40 C, against 0.034 and 0.055 % at 150 ns (0.030 and
  0.0056 % against 0.016 and 0.0003 % at tt), so the loose start's end state moves them by at most 5 % of their
  limits.
- Cheaper start runs that failed, in scratch runs of the bench's decks at tt: a largest step of 500 ps or 1 ns stopped
  on its time step during the bias start (at 105 and 274 ns), and reltol 3e-3 with trtol 100 took 197 against 145 CPU
  s for the same 16419 points. A 200 ps step with trtol 100 saved 13 % of the start run, but the drift bench's ff_cold
  run stopped at that step, so the start keeps 100 ps.

## Control logic

- The first logic bench wrote RATIO right after rst_n rose, inside the two cycles of the reset synchroniser. The write
  was lost and the ratio pins stayed at 7, which the per-cycle ratio check caught. The bench now waits three cycles,
  and doc/control.md states that writes are lost for two reference cycles after rst_n rises.
- The re-entry search of case recal_search at ratio 6 chose code 2 where the first search chose 3. The counts of the
  two codes were 35 and 29 against 35 and 30, a tie that the rule keeps. The case now accepts a band within one code
  of the first lock.
- The first flow run (`make flow`) gave ref_clk a plain 0.5 ns uncertainty, which applies to hold too. At the clock
  tree step the flow found 169 hold misses (worst −0.386 ns), added 247 hold buffers and stopped on its buffer
  limit (RSZ-0060). Uncertainty is now set apart for setup and hold (ref_clk 0.5 and 0.1 ns, div_clk 0.2 and 0.1 ns).
- rst_n first went in as a plain false path, and OpenSTA's check_setup found it with no input delay. It has an input
  delay of 0, a 5 ns bound on the wire and no hold check now.
- The clock crossings were first declared with set_clock_groups, which in OpenSTA wins over a set_max_delay on the
  same paths, so the skew between the Gray bits went unchecked. Each crossing is bounded to one div_clk period of
  data path now, with no hold check (8.31 ns of slack at the slow corner).
- The annotation check of the routed design lists seven unannotated drivers, the clkload inverters that the clock
  tree adds as dummy loads. Their outputs have no net, so nothing is missing from the SPEF. The flow bench lists
  outputs without a net and leaves only those out, and any other unannotated driver fails it.
- The platform's minimal DRC deck gives 15 errors on the filled block, every one a global density or coverage rule
  over the block's outline, since the block has no metal fill and no TopMetal. The flow bench runs the deck without
  density rules, which belong to the chip's fill.
- A BAND write restarted the sequence from SEARCH on whatever band_override was, so writing the unused BAND
  register took a locked loop down for 14 µs with locked low and no lol. Any accepted RATIO write restarted too,
  even of the N in use. A write now restarts only when it changes a setting in use. In FAIL an accepted RATIO
  write, a BAND write with the override set and a CTRL write are each a retry.
- With band_override and auto_recal set, a loss of lock went to SEARCH and replaced the override code. It now goes
  through PRESET with the code kept.
- The lock rule of ACQUIRE could lose its run sum without any case noticing, because no case gave windows within 1
  of 32 whose sum drifted further. Case acquire_one_fast now needs the run sum to reach FAIL.
- The bench left the reset test out of its failures, so a reset that left en high passed the logic_failures row.
  It counts now.
- Case div_stops_acquire restarted its second run by writing RATIO 8, the N already in use, which no longer restarts.
  It writes RATIO 7 now.

## Jitter estimate

- With 50 ps steps and reltol 3e-4 two runs of the core with no kick drifted about 3 ps apart, and the kick sources'
  breakpoints alone moved the phase by 0.2 to 2 ps. Every kicked run is now read against a run with the same
  sources at zero charge, 20 ps steps and reltol 1e-4.
- Kicks placed from the period of a 10 ps run drifted 14 % of a cycle by the end of a 20 ps run, since the time step
  moves the period by parts in 10^4. Every run of one measurement uses the same step.
- The integrator's recovery leaves 0.7 of itself each period, so vint was still 5 % short after 12 periods. The
  recovery is fitted over all edges, with a first window of 16 periods as its check.
- Five copies of the core in one netlist, to share time steps, drifted in proportion to the kick size, and were
  dropped. vc kicked at 2 % of its q_max sat at the noise floor and at 10 % failed its linearity pairs; 5 % is used.
- The extracted core gave ten times the schematic's numerical noise per kick (3 to 5 ps), and its impulse
  sensitivity is refused. At reltol 1e-5 it passes (jitter_drawn_core, attempt 1).
- Holding vint and vc for .noise drove the OTA's first-stage output to a rail, since vint sits up to 50 mV off vref
  within the cycle. That node is held at its bias through a choke in the noise bench, so it stays free for the noise.
- The OTA and bias noise into vc read about 20 times too high at low frequency, because the OTA input's imbalance
  reverses along the cycle and .noise cannot show it. Their low-frequency part is taken from the integrator at its
  mean bias.
- Comparator noise read at its internal node y saw a gain of only 2.7. It is read at the comparator output (gain 45).

- In the same CI run the jitter bench refused the core's schematic with the plate gates: the kicks on vint moved the
  phase by 12.4 ps rms, only 7.3 times the numerical noise of a kick, against the ten times that the bench asks.
  The smaller C0 and the gates' load change the branch, and vint's kick at 1 % of its q_max no longer stood clear.
  vint now takes 2 % of its q_max. The bench then passed vint but refused vc, whose phase settled by only 0.925 a
  period against at most 0.9 (`signoff sim signoff/pll.toml jitter --corner tt` at 4288dc6). The ISF on the gated
  core is not repaired yet, and random_jitter stands in `signoff/pending` with its figure from before the gates.

- vc's slow settling on the gated core was numerical. At reltol 1e-4 a kicked run and its reference fell into
  periods that differed by up to 6e-5 (0.3 ps a period) for tens of periods and then back, and vc's settled advance,
  a tenth of its excursion, let the fit read these stretches as a recovery of 0.925 (0.950 over 40-period windows).
  In scratch runs of four vc kicks 40 periods apart (core's schematic, tt) the drift was gone at reltol 1e-5, where
  vc recovers by 0.695 a period like the other nodes. Every kicked run now uses reltol 1e-5, at 1.5 times the CPU
  time, and MOST_RATIO stays at 0.9. At 1e-4 with trtol 1000 the drift went, but each kick kept about 1 ps of error.
- At reltol 1e-5 the bench takes 22 to 24 CPU minutes on the core's schematic and 13.6 to 16.6 minutes of wall time
  against its 20-minute time-out, where it should take 10 CPU minutes. The kicked and threshold runs take about 20
  (commits be12b32 and 713aa92). Cut to 15.1 CPU minutes, still over the 12 that CI allows (jitter bench cost below).
- With the drawn core in the bench's cells the impulse sensitivity passed every check (attempt 1 for
  jitter_drawn_core below), but the device noise stage failed: the flat extracted netlist has no `xosc.xota.o1` for
  the OTA's bias choke, and its devices (X0 to X368) carry no block names for the sources. The bench went back to the
  core's schematic. Fixed since: the node is `xosc.xota_o1` there, and every drawn device is placed on the schematic
  device with the same model, nets and length, whose widths must add up (jitter_drawn_core, attempt 2).
- The core noise run kept all 160 of its noise plots in memory, 3.7 GB on the schematic. On the drawn core it
  reached 19 GB after 113 plots and was killed. Each plot is now destroyed once written (0.23 GB on the drawn core).
- Eight bias phases in place of 16 raised the estimate from 21.07 to 23.9 ps, and 32 lowered it from 21.05 to
  20.24 ps (noise runs made again on kept kicked runs of the schematic, jitter bench cost below). The output select
  line moves most, 9.93 ps at 16 phases and 7.55 at 32. The bench keeps 16, which reads about 0.8 ps high. Not fixed.

## Loop model

- The model's tuning curve was 6 % steeper than the core's. The core holds the branch mean 5 to 12 mV away from
  vref, by an amount that grows with vref. The model now holds the branch at a gain and offset on vref fitted from
  the ramps, and model and core frequencies agree within 0.7 %.
- An early model bench run at ss_hot failed because the band 7 window held only 3 output edges. The band 7 windows
  are longer now.
- With the pump gated by en, the held-pulse currents read 300 ns after en were still moving (sink 6.40 µA against
  source 7.77 µA). The held pulses now come after the phase-error cycles, at 620 ns, with settling and drift checks
  (7.499 and 7.507 µA at tt).
- The bandwidth and peaking rows came from the continuous s-domain form with a delay of half a reference period,
  which read the bandwidth at ratio 8 14 to 16 % above the edge model of the time (1.111 against 0.971 MHz at tt,
  on the parameters of the model bench at a05cb8d). The rows now come from the edge model's step response, and the
  check is the s-domain form with the pump as an impulse sampler and no hold.
- The edge model read vref only at the start of each half-period. The pump's charge lands just after a phi edge, so
  the core missed the first half-period of the step on Cp. Charge put on vout moved the later div edges 2.6 % (ratio
  8) to 5.1 % (ratio 4) less than |Kvco| times the area under vout (tt file of tests/cases), and the bandwidth read
  3 to 9 % under the sampled form. The core now solves the rest of a half-period again when vref moves, on the mean
  vref up to the loop's next event, and the two agree within 0.2 % (pytest and the model bench at a05cb8d).

## Oscillator core layout

- LVS refused the schematic's estimated wire loads as ideal elements that cannot be drawn. They were removed from
  osc_core and its sub-blocks, and every bench now reads the capacitance extracted from the layout instead.
- The kit's FET generator at L = 0.5 and 1 µm with a shared gate bar put the gate-via metal2 0.15 µm from the
  drain and source strips (M2.b, 81 errors). The script now asks for 0.35 µm from gate to poly contact there.
- At L = 0.13 µm with separate gates the generator's minimum gate-via pads broke M1.b. The script draws those
  devices without gate vias and adds its own metal1 risers and via1.
- Drain and source strips of the 0.5 µm devices were below the metal2 minimum area (M2.d). They are extended
  towards the rail.
- Magic writes rppd without EXTBlock (111/0), and its bounding box of the resistor is 0.18 µm smaller than the GDS,
  so two resistors 0.6 µm apart broke EXTB.b once the layer was added. `layout/extblock.py` copies each resistor's
  pSD outline to EXTBlock, and the resistors sit 1.0 µm apart.
- The bank2 bottom-plate bar ran 0.39 µm from the plate of C4 (M5.f, wide metal). The row gap is 1.9 µm now.
- Slips in the script that DRC or LVS caught before sign-off: the branch's reset net on side b named like the
  latch input resetb, a wide PMOS centred over a narrow NMOS that overlapped its neighbour, the comparator output
  link landing on the PMOS strip, the contact order reversed on the mirrored half, and a metal5 crossing stack that
  shorted phi to phib through the capacitor-node link.
- The first routing ran phi, phib, q and qb side by side over full width, with 18.7 fF from phi to phib, 18.8 fF from
  q to qb and unequal loads on phi and phib. They now cross the OTA on metal5, and metal3 alternates switching and
  static lines. Extraction gives capa 35.0 and capb 34.9 fF, phi 30.1 and phib 29.0 fF, q 29.4 and qb 28.3 fF, and
  vc 61.6 fF (the OTA output), against 10 fF estimated for vc in the schematic.
- The clean-clone CI run of 71a3aa4 judged the core with no GDS (DRC, LVS, pex and core_range_high gave no
  value, and the layout fault caught nothing). The Makefile named the GDS as a prerequisite of signoff before it
  defined the variable, so the prerequisite was empty. The variable is defined at the top now.

- Drawing the bank keepers (branch `keeper`, attempt 7 below): the outer bank4 keeper's metal4 link first ran 0.10 µm
  from the comparator output's link, seen in the metal4 layer before DRC, so the keepers start at the last PMOS of
  row P2. The kit's contacts on a 0.15 µm finger broke M1.d and M2.d (10 each), so `mos` grows their metal1 and
  metal2 pads. A keeper's band1 gate drop landed 0.315 µm beside the bank switch's drop to the same track (M2.b,
  V2.b), so the two-finger keeper takes its band0 finger first. `signoff run signoff/osc_core.toml` passes on that
  branch (commit ca49505).

- Drawing the plate gates (the layout of 2bee61e): the first inverters had 0.5 µm NMOS, whose gate drops ended
  0.1 µm from their own strips (M2.b, 24 errors), and are 1 µm now. The smaller C0 left a TopMetal1 notch between
  the cap node's riser and the C0 to C4 bar (TM1.b, 2), and the bar now runs level with the riser's top.

## Attempts at missed limits

### lock_prestep (at most 30 ps over the 8 cycles before the step)

| Attempt | Design | tt | ss_hot | ff_cold | Runs |
|---|---|---|---|---|---|
| 1 | first closed loop, first oscillator core | 47.7 | 7.4 | 24.0 | `signoff sim signoff/pll.toml loop` at each corner, schematic |
| 2 | second oscillator core (rppd-loaded comparator, balanced latch outputs) | 12.9 | 75.3 | 52.6 | the same |
| 3 | pump with its own n-well on the vz preset gate and resized steering switches | 16.0 | 27.4 | 8.9 | the same |
| 4 | drawn oscillator core, extracted, in every bench | 43.4 | 34.9 | 32.3 | `signoff run signoff/pll.toml` at commit 474ea94, extracted core |
| 5 | short run started at the mean vref of a ten-cycle lock run on transistors | 9.6 | 59.6 | not run | `signoff sim signoff/pll.toml loop` at commit ac7b7bd, extracted core |
| 6 | short run started at the vref where the lock run's divider rate gives 200 MHz | 23.5 | 46.2 | 10.2 | the same at commit 28002d7, extracted core |
| 7 | PMOS keepers from each idle bank plate to its cap node (branch `keeper`, not merged) | 28.8 | 10.7 | 51.3 | `signoff sim signoff/pll.toml loop` at each corner, commit e44ce0f with the keeper branch at 331382e merged, extracted core |
| 8 | no design change, the bench reads the short run that continues a ten-cycle lock run on transistors, with no re-alignment | 46.2 | 18.5 | 23.2 | `signoff sim signoff/pll.toml loop` at each corner, commit 0f688e3, schematic |
| 8, drawn core | the reading of attempt 8 on the core with the idle plate gates | 39.0 | 18.0 | 38.5 | the same at commit e9ac7c6 with the core's layout key, extracted core |
| 9 | the lock run starts at the vref where the search's line gives 200 MHz, not at the search's end state | 11.8 | 54.7 | 25.5 | the same at commit c1af5dc, extracted core |
| 10 | the lock run's reference is aligned to the divider edge at the rate of that vref | 19.6 | 27.7 | 35.9 | the same at commit ae593f4, extracted core |
| 11 | comparators at 30 µA of bias for the cold crossing; the search settles from a start-up run of its own | not run | 42.6 | 15.4 | the same at commit 6d14861, extracted core |
| 12 | search, lock and short runs at reltol 1e-4 in place of the configuration's 3e-4 | 22.3 | 31.2 | 8.9 | the same at commit 91cd576, extracted core |
| 13 | trial PFD (not merged) with both replica switches on the pass-gate path, pump charge at zero error −0.01, −0.08 and +0.06 fC | not run | 80.7 | not run | `signoff sim signoff/pll.toml loop --corner ss_hot` at commit cce1a45, extracted core |
| 14 | search from the model's vref with the model bench's core step, 12 cycles after the step at tt, comparator bias of 6 units, pump and PFD of attempt 12 | 27.5 | 28.5 | 9.1 | clean-clone CI run of commit 1733479, extracted core |

The loop settles with a static phase offset that differs between corners and between the two cores: the divider
edge sits about +44 ps after the reference at tt in attempt 1, and about +70 ps at ss_hot and −50 ps at ff_cold in
attempt 2. A bench of the PFD, pump and filter at tt (scratch, schematic) found the up pulse 20.6 ps wider than dn at
zero error and about +0.37 fC of net source charge a cycle from the pump at equal widths, with the pump's steering
nodes 40 and 85 mV away from the replica level. After the 1 ns step the error also returns to its offset more slowly
than the linear loop does. The larger part was leakage: with preset off, the vz preset gate's PMOS leaked about 10 nA
into the filter at ss_hot through its drain junctions. Attempt 3 gives that device its own switched n-well and
resizes the steering switches (see the pump entries above), and the row is met at every corner. The same change
brought the last-10-cycle error (row lock) from 90 to 103 ps at ss_hot down to 18 to 21 ps at every corner.

With the extracted core the short run started 0.2 mV off the vref at which the transistor loop holds lock, which is
0.03 to 0.05 % in frequency. The open-loop search reads frequency and vref with the pump off, and the pump's edges
shift the mean of vref in lock. Such an error grows into 24 to 43 ps over the eight cycles, and the filter's zero
(Rz·Cz = 1.6 µs) takes some 40 cycles to absorb it. Attempt 5 adds a ten-cycle run in lock on transistors, with no
step, and starts the short run with vref and vz at the mean vref of its second half.

The lock run showed that the start vref was not the cause at ss_hot: its divider ran at 200.0074 MHz over the second
half of its ten cycles, yet the short run's error fell by about 10 ps a cycle to −46 ps. With the schematic core the
same corner settled at −16 to −19 ps. The extracted core therefore adds a phase offset or a slow drift at ss_hot that
these runs do not explain. After three attempts the drawn core stays out of signoff/pll.toml (listed in
signoff/pending), and the loop's rows run on the core's schematic, which is the netlist that LVS matches to the
layout and carries no wire loads.

Runs made after attempt 6 found the cause at ss_hot. Read over its whole settling run on transistors (`PLL_LOOP_RUN=full`,
commit 77d49e5 with the layout key added, extracted core), the loop at ss_hot sat 41 to 67 ps off in the eight cycles before the step, but
settled to within 19.5 ps (mean about −7 ps) over its last ten cycles, 3.6 µs after the step. The lock run's phase
error moved the same way as the short run's, so the start vref was not the cause. A run of the core alone at ss_hot,
code 0 and a fixed vref (scratch bench, extracted core) showed the frequency falling by 53 kHz in 1.6 µs (0.03 %),
while the only nodes that moved were the bottom plates of the idle bank capacitors: switch leakage at 125 °C walks
them down by about 4 mV in 1.6 µs, and their troughs sit in the switch drain's forward region. The same run with a
1 MΩ bench resistor from each plate to its cap node (a probe, not a design) held the frequency to within 3 kHz. On
the schematic the plates walk the same way but the frequency moved by only 10 kHz in 3.4 µs. The full settling run
at tt on the schematic also read 32.5 ps before its step (commit e44ce0f, `make ripple`'s reference run), against
8.8 ps in the short run of CI, so the drift after the band search shows on the schematic too once the loop has run
for a microsecond.

Attempt 7 adds a keeper per bank bit, a 0.15 µm by 2 µm PMOS from the plate to the cap node gated by the same band
bit, and draws the six of them under the bank switches. It brings ss_hot to 10.7 ps, but ff_cold to 51.3 ps, where
the error rises to +51 ps in the first three cycles and then decays (29.6, 47.9, 51.3, 42.7, 27.8, 21.5, 17.1 and 14.2
ps). At ff_cold and −40 °C the keepers are at their strongest (about 0.15 MΩ) and their time constant with Cu falls to
some 30 ns. We suspect that the start state, which the search sets with the pump off, is what the first cycles now
answer, but no run has shown it yet. After four attempts on the drawn core the loop rows stay on the core's schematic, listed in signoff/pending, and the
keepers stay on their branch until the start state at ff_cold is understood.

Attempt 8 changes the reading, not the design. The short run now goes on from the end state of the lock run, whose
reference is aligned once to the divider of the last search run, and only vref and vz are set to the lock run's mean.
The lock run starts from the search's end state, where vref has drifted for a whole run with the pump off, and the
search's line puts the oscillator there 109 kHz fast at tt, 131 kHz slow at ss_hot and 72 kHz slow at ff_cold. In the ten cycles the
error moves from its aligned start towards the sign of that offset, and the second half still runs 11.3, 4.2 and 1.0
kHz fast. The short run's first eight cycles then read (ps):

| Corner | Lock run, 11 edges | Short run, 8 cycles before the step |
|---|---|---|
| tt | 6.8 −4.7 −9.6 −14.7 −26.7 −36.5 −41.4 −47.9 −42.1 −41.5 −48.0 | −46.2 −38.6 −40.8 −35.6 −29.5 −26.7 −29.8 −27.9 |
| ss_hot | 7.6 20.7 29.2 26.8 22.5 23.5 24.5 23.2 25.5 18.8 19.2 | 18.5 18.2 9.8 2.8 −0.4 −3.4 −4.5 −7.7 |
| ff_cold | 8.5 16.4 20.6 25.3 24.5 25.6 26.5 26.3 24.7 24.8 24.5 | 23.2 16.8 14.6 13.9 9.8 8.0 6.9 5.2 |

At tt the loop is still taking up the search's frequency offset when the step comes, so lock_prestep is missed there.
A repeat of the tt lock and short runs from the same search state, with the reference path delay rounded by 0.03 ps,
moved single cycles by up to 7 ps and read 53.4 ps, so the reading also carries a few picoseconds of numerical spread.

With the plate gates in the drawn core and the layout key in `signoff/pll.toml`, attempt 8's reading gave 39.0, 18.0
and 38.5 ps on the extracted core. On the gated core's schematic the same bench gave 79.9 ps at tt and 26.2 at
ff_cold, where the search ended 197 kHz slow by its own line and the lock run walked from 16 to 81 ps. The lock run
started from the search's end state, whose oscillator is up to 0.1 % off 200 MHz, so attempt 9 starts it with vref
and vz at the vref where the search's line gives 200 MHz, as the fitted settling run already did. The first cycle of
the lock run then read −25 ps at ss_hot, where that vref moved the oscillator by 100 kHz: the divider edge that the
reference is aligned to was extrapolated at the search's rate. Attempt 10 scales the time to that edge by the ratio of
the two rates. It moved the first error of the lock run by +35, +8 and −6 ps (ss_hot, tt, ff_cold), as expected
from the rate change within a few picoseconds.

What is left is the loop's own static phase error and the tail of the lock run's start. At ff_cold the short run's
errors climb from 6 to 36 ps over the eight cycles (attempt 10), towards the +20 to +25 ps at which the fitted
settling run sits 3.6 µs after its step. The model's pump deck gives 0.20 fC a cycle at zero phase error there
(0.14 fC at tt), which the loop must cancel with about 19 ps of phase error. Attempts 9 and 10 differ only in a
6 ps shift of the reference at ff_cold and read 25.5 and 35.9 ps, so a reading within 10 ps of the limit is not
settled either way. The next step is a design change, the pump's charge at zero phase error (up pulse about 20 ps
wider than dn, attempt 3's bench), not the bench. The row stands in `signoff/pending`.

Attempt 11 followed the comparator change and the cheaper search (a start-up run of its own at reltol 1e-3). It read
19.7 ps at ff_cold with the old comparators and 15.4 with the new, but 42.6 at ss_hot, where the lock run's errors
(24.5 38.4 38.6 44.6 31.5 42.7 37.6 31.9 20.8 5.6 1.0 ps) and the short run's (−8.8 −31.9 −38.2 ... −36.1 ps) jump
by up to 25 ps from one cycle to the next. The same lock run at reltol 1e-4 and 1e-5 (scratch copies of the bench
at that commit, ss_hot) moved smoothly, by at most 40 ps a cycle in one direction and never back, and its divider
ran 31.7 and 46.9 kHz slow of the rate that the search had found at 3e-4. So at 3e-4 the extracted core's phase
wanders numerically by tens of picoseconds in a few cycles, and its frequency reads about 0.02 % high. Attempt 12
runs the search, the lock run and the short run at 1e-4, so that the lock run starts at the search's own frequency.
The errors then move smoothly at every corner (tt short run −11.4 to −22.3 ps, ss_hot −4.8 to −31.2, ff_cold 8.9 to
−5.0), the spur reads −69.6, −67.5 and −82.0 dBc where it read −65 to −59, and the loop command takes 25.2, 19.4
and 20.0 CPU minutes. At ss_hot the error still falls by about 5 ps a cycle through the short run, 25 kHz fast of
lock, and the row is missed by 1.2 ps there. The pump's charge at zero error remains the design step to take.

Attempt 13 took that step on a trial PFD (the entry under PFD, divider and output buffer), which is not merged. The pump deck's charge at zero
error fell from 0.15, 0.17 and 0.21 fC to −0.01, −0.08 and +0.06 fC (tt, ss_hot, ff_cold), but ss_hot read
80.7 ps. Its lock run went from 13.2 to −56.9 ps over its eleven edges with the divider 37.1 kHz fast, and the
short run went on from −54.3 to −80.7 ps before the step. The pump's positive offset (about +19 ps at ss_hot) had
held the error up against a drift of the opposite sign, which attempt 12 already showed (−4.8 to −31.2 ps, falling
by about 5 ps a cycle). Removing it moved the whole run down by some 25 ps, so the drift, not the pump, is what
misses the row at ss_hot. tt and ff_cold were not run on the loop. The model rows still hold at all three corners
(bandwidth_ratio8 0.942, 0.910 and 0.971 MHz, peaking 0.86, 0.75 and 1.00 dB, lock_time 17.35 µs).

Attempt 14 meets the row at every corner, with 1.5 ps to spare at ss_hot. Its search starts from the model's vref,
and the model fit now takes the model bench's core readings at 100 ps. The same bench with the fit's own core deck at
50 ps (commit cd772ac) read 13.7, 36.0 and 7.0 ps, since the lock run then starts from another search end state. So
the reading still moves by about 8 ps with the search's path, and at ss_hot it sits within that of the limit.

### plate_drift (at most 0.005 % over 2 µs at 0.5·VDD after a band change)

| Attempt | Bench | ss_hot code 0 | ss_hot code 7 | ff_cold code 0 | ff_cold code 7 | CPU a run (min) | Runs |
|---|---|---|---|---|---|---|---|
| 1 | change 60 ns after start-up, 250 ns windows at reltol 3e-4, floating plates | 0.0060 | | | | | the bench of b5b1659 on 12c4504, extracted core |
| 2 | the same bench, plate gates | 0.0017 | 0.0075 | 0.0163 | 0.0003 | 6.2 to 10.7 | `signoff run signoff/osc_core.toml` at b5b1659, extracted core |
| 3 | the same bench, code 7 after code 7 | | 0.0046 | | | 7.3 | `signoff sim signoff/osc_core.toml drift` at 84c8179 with the previous code set by hand, extracted core |
| 4 | 1 µs search run, 100 ns windows 100 ns and 2.1 µs after the change at reltol 1e-4 and trtol 1, middle at trtol 20 | 0.0108 | 0.0003 | 0.0008 | not run | 3.9 to 10.7 | `signoff sim` at each point, uncommitted bench on 84c8179, extracted core |
| 5 | tight tolerances over the whole span, first window 100 ns after the change | 0.0061 | 0.0005 | | | 16, 6.8 | scratch runs of attempt 4's bench, extracted core |
| 6 | 0.7 µs search run, first window 320 ns after the change | 0.00049 | 0.00038 | 0.00047 | 0.000001 | 5.2 to 10.5 | `signoff run signoff/osc_core.toml` at cffbd4e, extracted core |
| 6, main's bias | attempt 6's bench with the comparator bias of 6 units | 0.00018 | 0.00000015 | 0.00017 | 0.000000004 | 4.6 to 11.0 | `signoff sim signoff/osc_core.toml drift` at each point, merge 6ac8356, extracted core |
| 6, no change | code 0 after code 0 | 0.00062 | | 0.00010 | | 8.4, 11.4 | scratch runs of the bench of cffbd4e, extracted core |
| 7 | loose runs at reltol 1e-3 and trtol 100, 32 periods of tight steps ahead of both windows | 0.00019 | 0.0000002 | 0.000006 | 0.00000003 | 4.4 to 8.1 | `signoff sim signoff/osc_core.toml drift` at each point at c3745cf, extracted core |

Attempt 4 missed at ss_hot code 0 because its first window still held the integrator's settling after the change
(attempt 5 and the note under Oscillator core). In attempt 5 the 100 ns means of the span scatter by 0.0006 % rms at
ss_hot code 0 and by 2e-7 % at ss_hot code 7. Attempt 6's last window at ss_hot code 0 (184.8053 MHz) lies within
the spread of those means (184.8042 to 184.8079 MHz), while attempt 4's, after only 15 periods of tight steps, lay
0.005 % above them.

Attempt 7 makes the loose runs cheaper. At reltol 1e-3 and trtol 100 their step stays at its 100 ps limit with fewer
Newton iterations, so the search and the middle take 0.6 to 0.75 of their former CPU time at code 0 and 0.9 at
code 7. The core runs about 3 % fast there, and with a 200 ps step the first tight period after the hand-over was
3.8 % short at ss_hot code 0, against 0.5 % before. Both windows of a run start from the same hand-over, and in trial runs at ss_hot and ff_cold code 0 (scratch,
5b3391a's numerics with 45 periods of tight steps) the drift read with 25 to 40 periods ahead of the windows moved by
at most 0.0008 %, the scatter of the 100 ns means. Each window now follows 32 periods at the search's rate, capped at
200 ns, so the first window of code 0 no longer waits the whole 200 ns at tight steps.

These cuts failed or saved nothing:

- A 200 ps step in the loose runs stopped ff_cold code 0 with a time step too small, 537 ns into the middle, at a
  singular matrix on an internal node of the extracted core (`signoff sim` at 5b3391a). The step went back to 100 ps.
- A 30 ps largest step in the tight runs, in place of 200 ps, took 37.7 against 38.3 CPU s per 100 ns (scratch,
  ss_hot code 0), since the rejected steps come from the truncation limit at the edges.
- Gear integration in the loose runs took 1.4 times as long as trap.

The tight runs now take two thirds of a run at code 0, where the core's edges hold the step near 20 ps. The windows
and the 32 periods ahead of them keep the four points at 24.5 CPU minutes together, against 29.6 for attempt 6's
bench on the same design.

### jitter_drawn_core (impulse sensitivity of the extracted core at least ten times its numerical floor)

| Attempt | Kicked runs | Floor of a kick | Kicks over the floor and their scatter | Runs |
|---|---|---|---|---|
| 0 | reltol 1e-4, 20 ps largest step | not measured, 3 to 5 ps of scatter a kick | refused (capa's 21.9 ps rms movement) | `python -m pll.isf` under a temporary bench at 091ecc9, extracted core |
| 1 | reltol 1e-5, 20 ps largest step, kicks of 1 % (capa, capb), 2 % (vint) and 5 % (vc) of q_max | 0.151 ps | capa 16.0 ps rms (scatter 0.15 ps), capb 17.4 (0.44), vint 22.0 (0.07), vc 0.66 ps advance with its excursion as the scale (0.22); every settling and linearity check passed | scratch pair of runs with no charge, then `signoff sim signoff/pll.toml jitter --corner tt` at 8057214, extracted core |
| 2 | reltol 1e-5, 20 ps largest step, 16 kicks | not reached | refused: vc's kicks leave 0.102 of the cycle uncovered | `signoff sim signoff/pll.toml jitter_drawn --corner tt` at 4305d9e, extracted core |

The floor came down in the first attempt. The estimate on the drawn core was not made there, since the device noise
runs could not read the flat extracted netlist (see Jitter estimate above), and that run took 51 CPU minutes.

In attempt 2 every drawn device was placed on a schematic device by its model, nets and size (382 devices and 8
floating-wire resistors on the schematic's 139 devices), the OTA's first stage found as `xosc.xota_o1`, and each
noise plot destroyed once written. Run alone at the schematic's operating point, the device noise stage then passed
on the drawn core. The whole bench (`signoff sim signoff/pll.toml jitter_drawn --corner tt` at 4305d9e, 16 kicks a
node) stopped before it: vc's kicks left 0.102 of the cycle uncovered against at most 0.1, since on the drawn core
the kicks fell 0.04 of a cycle early by the last one against the period of the short run that placed them (vint
0.098). The runs up to there took some 2080 CPU seconds, about 37 minutes for the whole estimate. The next step is
to place the kicks from the period of a run with the kick sources in it, or to give the drawn core 20 kicks, and to
run `make jitter-drawn` again. Before it, the bench `jitter` at 21a015c with the drawn netlist added to its cells by
`model.jitter` ran into its 20-minute time-out in the kicked runs, so the drawn core got a bench of its own with 45
minutes.

### jitter bench cost (the bench in CI within about 12 CPU minutes)

Each attempt ran `signoff sim signoff/pll.toml jitter --corner tt` on the core's schematic, two runs at a time.

| Attempt | Change | rj_ps | CPU | Result |
|---|---|---|---|---|
| 0 | as at c9ab4fd: 20 kicks and 2 linearity kicks on each of four nodes, 8 threshold pulses | 21.07 ps | 1344 s | over by 10 minutes |
| 1 | 16 kicks, capb from capa's Γ half a period on, 4 threshold pulses, each noise plot destroyed once written | 21.05 ps | 906 s | kept, over by 3.1 minutes |
| 2 | attempt 1 with a 40 ps largest step | 21.10 ps | 859 s | dropped: the floor of a kick rose from 0.032 to 0.242 ps for 5 % less CPU |
| 3 | attempt 1 again at 4305d9e | 21.05 ps | 1113 s | the same figures, on a busier machine |

Two more cuts were judged on the kept runs of attempt 0 with its noise runs made again. Γ taken at 12 or 8 phases
from its 20 kicks moved the estimate by at most 0.02 ps, and capb taken from capa by less than 0.0001 ps, but 12
real kicks would fail capa's check: the spread of its Γ about the line through neighbouring kicks reaches a tenth of
its movement there. Eight bias phases for the device noise moved it to 23.9 ps and were dropped.

### ci_cpu_budget (a clean-clone CI run within 150 CPU minutes)

| Attempt | Cuts | CPU minutes | Runs |
|---|---|---|---|
| 1 | the drawn core in every bench, osc reads the middle of the window only for codes 0 to 2 | 260 | clean-clone CI run of 09bae5e |
| 2 | osc start-up at reltol 1e-3, KLU in the core, duty, start-up and restart decks, the search's own start-up run, model core deck at 50 ps | not run whole (estimate 207, with the loop's runs at reltol 1e-4 and the jitter kicks at 1e-5 adding some 25) | single benches at 91cd576 |
| 3 | search from the model's vref, shorter osc windows, restart from its operating point, model core readings kept for the fault and the loop, drift loose runs at reltol 1e-3, start-up as a loose start and tight windows, 16 kicks and 2 runs at once in the jitter bench | 210.6, and 203.7 | clean-clone CI runs of 1733479 and 060909f |

In attempt 3 the loop command took 71.2 of the 210.6 minutes and the drift bench 28.9 (69.6 and 27.0 of 203.7 in
the second run). Runs at reltol 1e-4 on the
extracted core cost about 0.5 CPU s a simulated ns, and the loop's search, lock and short runs simulate some 1600 ns
a corner. With every core busy, the same loop run takes up to a third more CPU than beside one or two others.

