# Design failures

Each note gives what failed and in which run, the cause, and the fix. Runs are on the schematic unless they say
otherwise. The attempts at rows that took several tries are at the end.

## Oscillator core

- Band 0 centred at 215 MHz against 240 (osc_run, tt, code 0, vref 0.6 V). R1 draws up to 10 % of the branch current
  near the top of the ramp, and node parasitics added about 100 fF to C0. C0 went from 637 to 542 fF and Cu from 164
  to 172 fF (246 MHz at code 0).
- The first comparator took 0.50 ns at tt and 0.62 ns at ss_hot, since its mirror node slewed from near vdd. Diode
  loads and one PMOS gain stage against a fixed sink gave 0.37 and 0.49 ns, still above the 0.35 ns target.
- A half-size cross-coupled pair on the diode loads made the comparator slower (0.57 against 0.33 ns at tt), since the
  idle side's load went to vdd. Not kept.
- The tuning curve flattened near 0.58·VDD at the slow codes (ss_hot code 7, 72.4 MHz at 0.50·VDD, 70.6 at 0.58). The
  diode loads sat a Vsg below vdd, so the pair left saturation above about 0.9·VDD. The pair now has 4.5 kOhm rppd
  loads and a second NMOS pair with a PMOS mirror (slope at 0.58·VDD 0.78 to 0.84 of that at 0.5·VDD).
- With a 1:1 second-stage mirror the comparator took 0.33 ns at ss_hot and 0.53 ns on the slow code 7 ramp. The
  mirror output is now 1.5 times its diode, so the comparator trips a few mV early and the integrator takes the
  offset up in vc (at most 0.33 ns at ss_hot).
- Band 7 ended at 89 MHz at ff_cold and 0.58·VDD. Cu went from 172 to 184 fF (86 MHz).
- Duty was 47 to 48 % at every corner, since phi rose three gate delays after a set trip and fell two after a reset
  trip. Each output is driven by two shorted half drivers, one from each side of the latch (50.2 to 51.2 % at tt).
- That output stage locked up at ff_cold, code 7, 0.58·VDD (0 MHz, 3.1 mW). vc fell to the floor at start-up, both
  comparators tripped and the output halves fought at mid rail. The inner latch nodes are NAND gates with delayed
  copies of resetb and setb, which force phi and phib low in that state (86.0 MHz).
- At ss, 1.14 V, −40 C, code 0 and 0.42·VDD the comparator tail sat 32 mV inside triode and the OTA tail 8 mV from it
  (scratch deck, PSP operating point), and a dead OTA stops the loop. The inputs at L = 0.26 µm sat on the reverse
  short-channel Vth bump and the 4.5 kOhm loads dropped 0.54 V. Wide pairs at L = 0.5 µm, tails four times wider,
  1.8 kOhm loads and a wider OTA give 108 and 58 mV of margin. Row cold_headroom keeps the case.
- The widened comparator tails in 6 µm fingers against the bias diode's 4 µm drew 152 and 78 µA for 120 and 60, and
  the OTA's output sink 48 µA for 30 (scratch deck, tt). In 4 µm fingers they draw 131, 68 and 41 µA.
- The idle comparator's vc-side input sits 28 mV inside triode at ff, 1.14 V, 125 C, code 7, 0.58·VDD (86 mV inside
  saturation at the trip). 1.4 kOhm loads mended it but made the period wander at ff_cold code 0 (324 against
  391 MHz). Not kept, and the idle case stays open.
- A latch 1.5 times larger with drivers twice as large moved trip to phi only from 371 to 366 ps (ss_hot, scratch
  deck), since the shorted output halves set that delay. Not kept.
- The lag from phi to the charge switch, which the integrator does not cancel, was 46 ps at tt and 63 ps at ss_hot.
  A wider stacked pull-down in the switch driver gives 32 and 45 ps.
- With en low the comparator tails and the OTA's output sink leaked 19.3 µA for the whole IP at ff, 1.14 V, 125 C
  (`make crossings`, bench off_state). En-gated footers under the tails and the sink, each bias diode with its own,
  give 3.37 µA there (row off_current_hot). A first OTA footer shared with its diode leaked back through the bias.
- The duty under mismatch read 49.684 to 52.012 % after the footers, one sample over (20 samples at tt). phi fell
  501 ps after its own trip and rose 465 ps after the other's. The output pull-downs went from half to three quarters
  of their PMOS (49.08 to 51.41 %, `signoff sim signoff/pll.toml duty --corner tt`).
- The idle bank plates floated on their off switches, and at 125 C leakage walked them into the drain junction's
  forward region (lock_prestep, attempt 7). A transmission gate per bank bit now shorts each idle plate to its cap
  node, NMOS three times the PMOS width. With the extracted plate capacitance the 1 Cu gate gives 72.5 ps against the
  50 ps aimed at.
- The gates' channels load the cap node, and the fastest band at ss_hot fell from 253.5 to 200.0 MHz (`signoff sim
  signoff/osc_core.toml core --schematic` at 12c4504 and ccb449a). C0 went from 542 to 360 fF (231.3 MHz on the
  extracted core, row core_range_high, b5b1659).
- Row plate_drift missed on the old drift bench, and the misses were the bench's (plate_drift, attempts 1 to 3).
- At ss, 1.14 V, −40 C with bcs passives the extracted core's comparator tails kept 52.0 mV against cold_headroom's
  100 mV, vc at 0.468 V (`signoff sim crossings/crossings.toml osc_run --corner ss_bcs_cold` at fe76f6b). The slow
  comparators let the integrator pull vc down into triode. Less current was worse (26 mV at 2 units), so the bias's
  comparator output went from 4 to 6 units (119.7 mV at the crossing, b3f1fc2). The loop was not run again.

### Core on the regulated rail

A redesign of the comparator, latch and integrator pair for the 0.9·VDD rail (commit 22055c2, drawn and signed off
alone with SIGNOFF PASS, not on the main line yet) raised the least tail drain at ss, 1.026 V, code 0 and 0.42 of
the rail from 106.8 to 136.7 mV at −40 C and to 149.8 mV at 125 C on the extracted core. These attempts missed:
- A comparator whose second-stage mirror is three times its diode trips ahead of balance, and a two-gate latch, gave
  0.45 ns from trip to phi at ss_hot and 70 mV more vc. On the slow code 7 ramp at 0.58 of the rail phi then fell
  before the branch reached vc at tt and ff_cold, so the model's core reading found no ramp. The mirror went back
  near 1:1, and trip to phi is 0.70 to 0.75 ns at ss_hot on 1.026 V (0.91 to 0.94 ns extracted), against the 0.5 ns
  aimed at.
- Mirror ratios from 1.0 to 1.4 each left the restart deck (which starts from the operating point with en high)
  without a solution at some corner, on the schematic or the extracted core. 1.08 solves at the three corners on the
  extracted core, and fails at ff_cold on the schematic. That deck needs a start from a known state.
- A PMOS integrator pair keeps about 0.17 V on its tail at 0.42 of a 1.026 V rail but none at 0.58 and −40 C. The
  pair stays NMOS, at 2.5 µA a side and L = 1 µm. A 64u/1u pair at 10 µA does not fit its layout row.
- Equal strong phi drivers put the duty near 47 %, since phi rises three gates after its trip and falls two after.
  The phi pull-downs are weak.
- The redesign costs about 3 % of frequency (223.1 MHz extracted at ss_hot on 1.14 V against 231.3, and 209.3 MHz on
  1.026 V), and random_jitter at tt rose from 21.05 to 24.6 ps, with the integrator OTA's line from 12.99 to 18.3 ps
  at half its current.
- The loop bench at tt with it (signoff sim on the extracted core, merged with the rail at f35b4a8) missed lock_start
  (484 ps against at least 900) and read 74.8 ps over the fitted run's last ten cycles against 15.6 ps before the
  rail, while lock_prestep read 11.4 ps. The clean-clone CI run of 9422179 shows the same miss with the present core
  (Closed loop), so the cause is the rail's wiring of the fitted run, not this redesign, which stays off the main
  line for its delay, jitter and restart findings above.

## Charge pump and loop filter

- The preset was 0.97 % off at 2 µs (ss_hot), τ = 0.43 µs. The divider went to 2.75 plus 2.75 kOhm and the vz gate
  was doubled (0.47 %).
- The settled preset tap sat 0.33 % low (tt), since the PMOS series switch drops more. The upper resistor was
  shortened by 0.3 µm.
- The preset was 0.98 % off at ss, wcs, 1.14 V, −40 C (scratch deck). The vz gate went to 80 µm NMOS and 160 µm PMOS
  (0.60 %).
- The preset overshoot counted the divider's static offset (0.164 % at ff_cold). It is read past each node's settled
  level now.
- The loop settled 44 ps behind at tt and near +100 ps after a step at ss_hot. The vz preset gate's PMOS leaked about
  10 nA into the filter through its drain junctions. It has its own switched n-well now (0.61 nA at ss_hot).
- Equal up and dn pulses left +0.14 fC a cycle of source charge (scratch pulse bench, tt). Narrower sink and wider
  source switches halved it (0.107 fC), and dummy switches or series switches in the replica paths did not help.
- The replica buffer's tail of one ib_cp left the replica +245 and −354 mV from vout at ss, 1.14 V, −40 C, where ib_cp
  is 6.39 µA. The tail is twice ib_cp (+45 and −40 mV). Rows replica_up, replica_down and their cold twins keep it.
- With en low the pump's V/R divider and a floating vpr still drew 3 and 7.6 µA. The divider has a foot switch and
  vpr is held at vdd.

## PFD, divider and output buffer

- The PFD reset overlap was 792 ps at tt with a four-stage long-channel chain. Two minimum-length stages remain.
- The PFD gain was 1.3 near zero error with 26 ps between up and dn widths, since the reset stack put the divider near
  the bottom. Two mirrored half stacks give 1.16 with equal widths.
- up against upb skewed 19.5 ps at ss_hot. The pass gate is 0.4/0.8 µm now, under 10 ps into inverters (11.5 ps into
  the pump at ss_hot, `signoff sim signoff/pll.toml pfd` at daa4be8).
- The reset overlap moves two to one between corners (243, 347 and 170 ps into the pump), as gate delays do. The
  model takes the width measured at each corner.
- The pump deck's charge at zero error, 0.15 to 0.21 fC a cycle (`signoff sim signoff/pll.toml model` at fdd5f97),
  comes from the PFD's output skew. A steering pulse runs from its replica switch opening to its output switch
  opening, and the pass gate's lead shortens the sink's pulse. A trial PFD with both replica switches on the pass-gate
  path gave −0.01 to +0.06 fC (cce1a45) but worse lock_prestep (attempt 13). Not in the design.
- Trims of that trial did not bring every corner under 0.03 fC, since each moved ss_hot and ff_cold together, and
  source switches of 2 or 3 µm broke the model deck's settling bound of 0.1 fC.
- With en low the TSPC state nodes floated near 0.83 V and drew 9.8 µA at ff_cold (bench off_state). An en-gated PMOS
  holds each node cleared (3.3 nA).
- The off-state operating point at ss, 1.14 V, −40 C did not converge, and with rshunt it settled on a PFD set latch's
  balanced point (18 µA). The bench starts those latches cleared (1.3 nA).

## Bias

- A core forced to zero with en high never restarted, since start-up was reset only by en (scratch run). The
  start-up senses the core's level and kicks whenever nbias collapses.
- The first core gave a 10 µA unit for 5 µA, running in moderate inversion. The rppd is 76 µm long now.
- Outputs held 7.7 nA with en low at tt, from supply-ramp charge on the PMOS drains. NMOS clamps on enb hold them.
- Sizing notes after a device line with `*` were read as part of the line. Inline notes use `$`.

## Closed loop

- The bring-up loop's behavioural PFD never converged, with the flip-flops' set tied high. Set is tied low.
- The first search runs sat four minutes in the operating point with en high, since a running oscillator has no DC
  solution. The first run starts from off with en low and raises en at 2 ns, with 400 ns for the bias.
- The vref search spread ±0.25 % between blocks, since the running reference kicked vref through the pump's switches.
  The reference is held low during the search.
- The search kept the slowest code reaching 200 MHz, so the loop locked at α = 0.57. It takes the next slower code
  when that comes nearer, as CHECK does (code 1 at tt).
- Noiseless runs at reltol 1e-3 spread periods by 19 ps rms at tt. reltol 3e-4 gives 2.7 ps for 1.5 times the time,
  and every bench runs at 3e-4.
- A restart with uic gave the PSP devices no charge, drew 0.5 A and moved vref by 13 mV. Later runs put `.ic` on every
  node without uic.
- KLU refuses `.ic` on XSPICE bridge nodes, so the fitted settling deck runs on the default solver.
- The fitted deck with the buffer on transistors cost as much as the whole PLL. It has no output buffer now, and
  nothing in its place (design review V4).
- The fitted divider with 60 ps edges left a 64 ps offset at ss_hot. Its edges match the transistor divider's (12 ps).
- vref drifted 0.1 mV a search run with the pump off, which pushed the pre-step error to 53 ps at ss_hot. The runs in
  lock start at the vref where the search's line gives 200 MHz.
- The clean-clone CI run of 717b7b7, on a machine shared with other runs, ended in SIGNOFF ERROR, with the osc bench
  over its 15 minutes and the loop stopped at 45. The osc bench reads the window's middle only for codes 0 to 2.
- In the clean-clone CI run of 9422179, the first with the core rail, the fitted settling run missed lock_start at
  ss_hot (170.5 ps against at least 900) and at ff_cold (652.0 ps), and read 143.5 ps over its last ten cycles at
  ss_hot against 100, still falling by some 3.5 ps a cycle. The transistor runs of the same bench met lock_prestep
  (7.1 and 10.8 ps). Cause: the core's current, some 1 mA, had gone from vddc with the transistor core, so the rail
  rose by the pass device's drop (3.1 mV at ss_hot) and took vref, whose filter plates sit on it, up by 1.5 mV in the
  first 115 ns, 0.37 % of frequency at -498 MHz/V; the run's first cycles gained 160 ps each. The fitted oscillator
  now draws its mean current from vddc through a kit NMOS copy of the comparators' bias diode, scaled from a first
  align run so that vddc matches the search's mean (1.13691 V both at ss_hot, 21.3 diode widths), and the fitted run
  leaves out the level shifter, whose delay the fitted divider takes, as it took the buffer's. signoff sim of the
  loop bench at ss_hot then read lock_start 998.0 ps, lock 21.2 ps and lock_prestep 9.0 ps, and the fitted run took
  340 CPU s against 703. The clean-clone CI run of fda1eb3 read lock_start 997.5, 998.0 and 1001.0 ps and lock 26.1,
  21.2 and 25.2 ps at tt, ss_hot and ff_cold.
- In the same run the jitter bench passed its 20-minute time-out at tt and gave no random_jitter, on a machine with
  the three supply runs and the three loop runs beside it. Its noise runs now hold the regulator and the level
  shifter, and the loop command took 2567, 2099 and 2324 CPU s against 1355, 1061 and 1201 before. The model's
  decks now run beside the operating point's runs, the device noise runs beside the kicked runs, and four kicked runs
  go at once, so signoff sim of the jitter bench at tt took 8.6 minutes of wall time on a machine with one loop
  run beside it (1685 CPU s, rj_ps 21.20). That run also found the filter-side noise deck still instancing the bias
  and pump cells with their ports before the rail (no ib_reg, no vddc), which the time-out had hidden; a test now
  builds that deck from the cells in ip/. The numerical floor of a kick rose from 0.032 to 0.382 ps with the
  regulator and level shifter in the core's decks, against capa's and vint's kicks at 16.1 and 20.8 ps rms. In the
  clean-clone CI run of fda1eb3 the bench took 9.5 minutes of wall time and read 21.20 ps.
- The project's CI run of 0d10dc2 ended in SIGNOFF FAIL: the osc bench gave no figure (range, band_overlap, the
  Kvco rows and their goal kvco_spread), most likely over its 15-minute time-out on a slower machine, where it had
  taken 10.7 minutes here. The osc bench now runs its codes in four chains side by side from one start-up (codes 0,
  1 and 2, 3 and 4, 5 to 7), each chain's first point settling twice as long after its code step. At ff_cold it
  took 5.5 minutes of wall time on a loaded machine, with every frequency within 0.07 % of the single chain's
  (signoff sim at 03406ce). The loop bench, 26.2 of its 45 minutes at tt, now runs the search's start-up beside the
  model fit and the model's pump and filter decks beside its core deck, and takes one search run where the model's
  aim lands within 0.25 %, since the runs in lock start where the line through that point gives 200 MHz.
- The loop bench's first regulated run (PLL_LOOP_MODE=regulated at fb33037's parent) read 91.4 MHz where 200 were
  aimed: its start-up held preset low, so the regulator's 10 MOhm target filter was not shorted and the rail was far
  from its target. The regulated start-up holds preset high for 1.2 µs, as BIAS does, and the model's bypass vref
  and gain are read on the regulated rail (vref over 0.9).
- In the same run the fitted oscillator's load, scaled from one align run by the pass device's drop, came out at
  28.8 diode widths and left vddc 4.5 mV under the transistor core's, since in regulated mode the drop is the
  regulator's 0.1·VDD and not the load's. The load now comes from two align runs (30 and 20 widths) and the line
  through them, which holds in both modes.
- With the search's one run the lock run at tt ended at -15.2 ps and still drifting (+10.3 kHz). Moving vref and vz
  by the frequency error over the gain (design review W3) holds the short run's cycles before the step: -12.0 to
  -3.3 ps, 3.8 ps of drift over the 8 cycles, against 8.6 ps when both were set to the mean vref, which kicked the
  phase by 11 ps in the first cycle.

## Core rail and regulator

The notes come from the regulator's AC runs at the three corners (bench/supply/regulator.py, schematic) and from
copies of the whole tree with the regulator in place.
- A first regulator with a 0.3 to 0.6 nF output capacitor, as planned, stopped at 15 to 17 dB of rejection. The pass
  device couples about 4.7 mS from VDD at ss_hot, and a wider or longer device cuts its output conductance but adds
  as much through its gate-drain capacitance. A feed of VDD onto the sense tap, a sense divider made flat by plates
  above 60 kHz, small mirror loads and an output capacitor of about 1.6 nF give 23.3 to 24.0 dB.
- Mirror loads of 16/4 put a pole near 5 MHz in the error amplifier, which let the tail's ripple onto its output. The
  loads are 4/1.
- A 1 pF target filter held the rejection at 200 kHz near 21 dB. It is 3 pF.
- The output capacitor in inversion leaked 0.11 µA per 1000 µm² of thin oxide at ff_cold, so off_current failed, and
  a floating plate leaked more through its switch at ff and 125 C. The capacitor works in accumulation (about 4 nA per
  1000 µm² at ff and 125 C).
- The sense plates charged to VDD with en low, so the rail took 3 µs to settle, and a 12 pF lag capacitor left a slow
  tail. Low-ohm strings of the target's and the sense tap's ratios, transmission gates for the target's short and a
  150 µA sink from vddc, all on only while preset is high, and a 1.5 pF lag capacitor settle it within 0.45 % 1 µs
  after en.
- The target switch's PMOS junction leaked into the 10 MOhm filter and moved vddc by 0.2 %. Its n-well is on the tap.
- Longer footers on the preset strings leaked more at ff and 125 C than minimum-length ones, since the lv NMOS leaks
  most near L = 0.26 to 0.5 µm there. Reverted.
- The whole PLL's operating point at ff_cold did not converge in regulated mode with the preset sink's mirror above
  its switches. The switches are above the mirror.
- The first whole-PLL start-up deck with the regulator stopped in KLU with an `.ic` on nodes that join only rppd
  units. Those nodes carry 1 fF wire loads.
- In regulated start-up runs (start-up bench, PLL_STARTUP_MODE=regulated, schematic blocks and extracted core, at
  ef90c62) vddc first falls below its target after en, to 1.008 V at tt (6.7 % under), 0.943 V at ss_hot and
  0.899 V at ss, 1.14 V, -40 C (12.4 % under), before it rises. It settles within 1 % 731, 941 and 1164 ns after en,
  so at ss and -40 C it misses the plan's 1 µs, though it settles well inside BIAS and every start row holds. The
  likely cause, not yet confirmed, is the 150 µA preset sink and the starting core drawing the output capacitor down
  faster than the gate driver turns the pass device back on. Next: save the pass device's gate in that run, then a
  smaller sink or one released near the target.
- The regulator's own noise through the bypass sensitivity adds 6.5, 8.5 and 3.9 ps rms at tt, ss_hot and ff_cold
  (scripts/supply_jitter.py on the clean-clone CI run of fda1eb3 and the bypass supply runs at 10b0b58), against the
  2.7 ps that the plan budgeted. Its noise at vddc rises to 110 to 143 nV/√Hz at 0.1 MHz, where the pushing held
  below the 1.9 MHz tone is largest, and about 77 % of the term's power lies below 1.9 MHz. A tone below 1.9 MHz in
  the supply bench would replace that extrapolation with a reading. random_jitter still holds with it (22.2 ps).

- The loop bench's first regulated runs (Attempts at rows, the loop rows in regulated mode) started their lock runs
  some 130 kHz off at ss_hot. The sense tap's preset string carried its two-switch foot, about 25 Ohm under 5.2
  kOhm, so with preset high it held the tap 0.25 % above 4/9 of vddc and the rail that much low. When preset fell
  the plates kept that charge and let it go through the 187 kOhm divider, so vddc crept by 1.1 to 1.6 mV over some
  10 µs (time constant about 3 µs), on top of a 3.3 to 6.4 mV step from the load that preset takes off. Scratch runs
  of the regulator alone at 1 mA, preset falling 4 µs after en, with the string's bottom unit at 4.7, 4.64, 4.6 and
  4.55 µm and with the foot 100 times wider: at 4.64 µm the creep is +0.16, -0.28 and +0.11 mV at tt, ss_hot and
  ff_cold, and the step dies within 0.3 mV 0.6 µs after the fall. The unit is 4.64 µm (f2495ba). The rest comes from
  the switches' charge onto the tap and, at ss_hot, their leakage.

## Supply bench

- The first search run stopped in KLU ("doAnalyses: out of memory") on a start state with an `.ic` on the regulator's
  divider nodes, which join only kit resistors. The bench drops such nodes from its start states, and the regulator's
  string nodes carry 1 fF wire loads.
- A regulated cold start at tt was still rising 2.4 µs after en (1.040 V against 1.080 V). The bench starts the core
  in bypass, hands the rail to the regulator with vddc held at its target for the operating point, and requires vddc
  within 1 % of its target 1 µs later.
- A fourfold step of the core's load (code 7 to code 0) moved the frequency by 1 % within 55 ns at ss_hot. The search
  runs from the slow codes upward with 100 ns more settling after its one large step.
- At ss_hot code 3 gave only three edges in a 35 ns reading. Each reading lengthens with the code.
- The tone run's end check compared the run's end with an unrounded stop time and failed a finished run. Fixed.
- With the first regulator (rejection 12.5 to 17.5 dB) the tone run gave 4.83, 10.36 and 2.08 ps/mV at tt, ss_hot
  and ff_cold, and at ss_hot vddc was still settling in the fit window (17.8 ps residual). That regulator was
  replaced (Core rail and regulator).
- The tails' probes named the schematic's hierarchy (xosc.xcomp_a.tail), which the flat extracted core does not have
  (xosc.xcomp_a_tail), so the search run wrote no vector. The probes are named from the netlist that is simulated.


## Simulation cost

These cuts failed, on the extracted core at tt unless named (CI run of 09bae5e at 260 CPU minutes and after).
- reltol 1e-3 on runs that read the core scattered the trip instants (osc drift check, start-up, second search run).
  Only runs read for their end state use it.
- A 100 ps step for the whole osc sweep scattered code 0 by 0.3 % at ff_cold. Code 0 runs at 50 ps on its own.
- KLU on the model's pump deck took 63 % more Newton iterations, so that deck stays on the default solver.
- A 500 ps step in the fitted run glitched every third or fourth settled cycle at ff_cold by about 33 ps.
- A 200 ps step in the start-up deck saved 7 %, trtol 14 on the duty deck 12 %. Neither was kept.
- The core's fingers merged into 121 devices halved the CPU but read 302.98 against 281.86 MHz, with a merged drain
  24 % lower in capacitance. The benches keep Magic's netlist.
- trtol 14 in the start-up deck saved a quarter but read 0.180 % against 0.003 % (c9ab4fd).
- The osc bench and osc_run from the operating point with en high failed at ff_cold (singular matrix, bbde49c). Both
  start from off, and the restart deck keeps its operating point.
- Cheaper fitted settling runs (a 200 ps step, xtrtol 7, reltol 1e-3, a divided-clock oscillator model) each glitched
  or scattered the settled tail (decks of 91cd576). The run keeps the 100 ps step.
- The start-up deck split into a loose start and tight windows (62cf8cf) cost about 60 to 80 % of the whole deck,
  not half, with figures within 0.04 points of the deck's.
- Larger steps or reltol 3e-3 in the loose start stopped on the time step or cost more, and a 200 ps step stopped the
  drift bench at ff_cold. The start keeps 100 ps.

## Control logic

- The first logic bench wrote RATIO inside the reset synchroniser's two cycles, and the write was lost. The bench
  waits three cycles.
- Case recal_search's re-entry chose code 2 where the first search chose 3, a tie that the rule keeps. The case accepts
  one code of difference.
- The first flow run's 0.5 ns uncertainty on ref_clk also applied to hold, and the flow stopped on its buffer limit
  after 169 hold misses. Setup and hold uncertainty are set apart.
- rst_n as a plain false path had no input delay in check_setup. It has a delay of 0 and a 5 ns bound.
- set_clock_groups on the crossings overrode their set_max_delay, leaving the Gray bits' skew unchecked. Each crossing
  is bounded to one div_clk period.
- The clock tree's seven clkload inverters show as unannotated drivers. The flow bench leaves out only outputs
  without a net.
- The platform's minimal DRC deck gave 15 density errors on the unfilled block. The bench runs it without density
  rules, which belong to the chip's fill.
- A BAND write restarted a locked loop whatever band_override was (14 µs with locked low). A write restarts only when
  it changes a setting in use, and FAIL takes writes as a retry (design review V13).
- With band_override and auto_recal set, a loss of lock replaced the override code by a search. It goes through
  PRESET with the code kept.
- ACQUIRE could lose its run sum with no case noticing. Case acquire_one_fast now needs it (design review V11).
- The reset test was left out of the bench's failures. It counts now (design review V12).
- Case div_stops_acquire restarted with RATIO 8, the N in use, which no longer restarts. It writes RATIO 7.

## Jitter estimate

- At 50 ps steps and reltol 3e-4 two unkicked runs drifted 3 ps apart. Kicked runs are read against a run with the
  same sources at zero charge, at 20 ps and reltol 1e-4.
- Kicks placed from a 10 ps run drifted 14 % of a cycle in a 20 ps run. Every run of a measurement uses one step.
- vint was still 5 % short of its recovery after 12 periods. The recovery is fitted over every edge.
- Five core copies in one netlist drifted with the kick size and were dropped. vc takes 5 % of its q_max.
- The extracted core's kicks carried 3 to 5 ps of numerical noise and were refused (jitter_drawn_core, attempt 0).
- Holding vint and vc for .noise drove the OTA's first stage to a rail. That node is held at its bias through a choke.
- The OTA and bias noise into vc read 20 times high at low frequency, since the OTA input's imbalance reverses along
  the cycle. Their low-frequency part comes from the integrator at its mean bias.
- Comparator noise read at its internal node saw a gain of 2.7. It is read at the output (45).
- In the clean-clone CI run of 717b7b7 the gated core's vint kicks stood only 7.3 times over the floor. vint takes 2 %
  of its q_max. vc then settled by only 0.925 a period (4288dc6).
- That slow settling was numerical (periods differing by 6e-5 for tens of periods at reltol 1e-4). Kicked runs use
  reltol 1e-5, at 1.5 times the CPU.
- At 1e-5 the bench took 22 to 24 CPU minutes (be12b32, 713aa92). Its cuts are under the jitter bench cost below.
- On the drawn core the device noise stage failed, since the flat netlist has no `xosc.xota.o1` and no block names.
  The node is `xosc.xota_o1` there, and every drawn device is placed on a schematic device (jitter_drawn_core,
  attempt 2).
- The core noise run kept all 160 plots in memory and was killed at 19 GB on the drawn core. Each plot is destroyed
  once written.
- 8 bias phases gave 23.9 ps against 21.07 at 16, and 32 gave 20.24 against 21.05. The bench keeps 16, which reads
  about 0.8 ps high. Not fixed.

## Loop model

- The model's tuning curve was 6 % steeper, since the core holds the branch mean off vref. The branch is held at a
  fitted gain and offset on vref (within 0.7 %).
- An early ss_hot run saw only 3 edges in the band 7 window. The windows are longer.
- The held pump currents read 300 ns after en were still moving. They are read at 620 ns with settling checks.
- The bandwidth rows came from a continuous form with a half-period delay, 14 to 16 % above the edge model. They come
  from the edge model now (design review V7).
- The edge model read vref only at half-period starts and missed part of the pump's charge (3 to 9 % low in
  bandwidth). A half-period is solved again when vref moves (within 0.2 % of the sampled form, a05cb8d).

## Oscillator core layout

- LVS refused the schematic's estimated wire loads. They are gone from osc_core, and benches read the extraction.
- The FET generator's gate-via metal2 at L = 0.5 and 1 µm broke M2.b (81 errors). The script asks for 0.35 µm.
- At L = 0.13 µm the gate-via pads broke M1.b. The script draws its own risers and via1.
- Drain and source strips of 0.5 µm devices missed M2.d. They are extended.
- Magic writes rppd without EXTBlock. `layout/extblock.py` adds it, and resistors sit 1.0 µm apart for EXTB.b.
- The bank2 plate bar ran 0.39 µm from C4 (M5.f). The row gap is 1.9 µm.
- DRC or LVS caught slips in the script: a misnamed reset net, overlapping devices, a misplaced link, a reversed
  contact order and a metal5 stack that shorted phi to phib.
- phi, phib, q and qb first ran side by side, 18.7 fF from phi to phib. They cross the OTA on metal5 and metal3
  alternates switching and static lines.
- The clean-clone CI run of 71a3aa4 judged the core with no GDS, since the Makefile used the GDS variable before
  defining it. It is defined first now.
- The bank keepers of attempt 7 (branch `keeper`) broke M1.d, M2.d, M2.b and V2.b until their links and pads were
  moved (ca49505).
- The plate gates' first inverters broke M2.b (24 errors) and a TopMetal1 notch broke TM1.b. Wider NMOS and a level
  bar mended both (2bee61e).

## Attempts at rows

### lock_prestep (at most 30 ps over the 8 cycles before the step)

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | first closed loop | 47.7 | 7.4 | 24.0 | `signoff sim signoff/pll.toml loop`, schematic |
| 2 | second core | 12.9 | 75.3 | 52.6 | the same |
| 3 | own n-well on the vz preset gate, resized steering switches | 16.0 | 27.4 | 8.9 | the same |
| 4 | drawn core in every bench | 43.4 | 34.9 | 32.3 | `signoff run` at 474ea94, extracted |
| 5 | short run at the mean vref of a lock run | 9.6 | 59.6 | not run | ac7b7bd, extracted |
| 6 | short run at the lock run's 200 MHz vref | 23.5 | 46.2 | 10.2 | 28002d7, extracted |
| 7 | PMOS keepers on the idle plates (not merged) | 28.8 | 10.7 | 51.3 | e44ce0f with 331382e, extracted |
| 8 | short run continues the lock run | 46.2 | 18.5 | 23.2 | 0f688e3, schematic |
| 8 | the same with the plate gates | 39.0 | 18.0 | 38.5 | e9ac7c6, extracted |
| 9 | lock run at the search line's 200 MHz vref | 11.8 | 54.7 | 25.5 | c1af5dc, extracted |
| 10 | reference aligned at that vref's rate | 19.6 | 27.7 | 35.9 | ae593f4, extracted |
| 11 | 6 units of comparator bias, own start-up run | not run | 42.6 | 15.4 | 6d14861, extracted |
| 12 | search, lock and short runs at reltol 1e-4 | 22.3 | 31.2 | 8.9 | 91cd576, extracted |
| 13 | trial PFD (not merged) | not run | 80.7 | not run | cce1a45, extracted |
| 14 | search from the model's vref, model's core deck at 100 ps | 27.5 | 28.5 | 9.1 | clean-clone CI run of 1733479, extracted |

Runs 2 to 13 but 4 are the same command at the commit named.

- In attempts 1 to 3 the loop settled with a static offset that moved between corners. The larger part was the vz
  preset gate's leakage, which attempt 3 removed, and the row was met on the schematic.
- In attempts 4 to 6 the extracted core added a drift at ss_hot that the start vref did not explain, so the loop rows
  went back to the core's schematic.
- The cause was the idle bank plates. A core-alone run at ss_hot (scratch, extracted) fell 53 kHz in 1.6 µs while only
  the plates moved, and a 1 MOhm probe from each plate to its node held it within 3 kHz.
- Attempt 7's keepers mended ss_hot, but their 30 to 120 ns memory broke ff_cold. The plate gates replaced them.
- Attempt 8 read the short run that continues a lock run, and tt missed while the loop took up the search's offset.
  A repeat with the reference delay moved by 0.03 ps read 53.4 ps, a few ps of numerical spread.
- Attempts 9 and 10 start the lock run at the search line's vref and align the reference at its rate. ff_cold then
  read 25.5 and 35.9 ps on a 6 ps shift, so the pump's charge at zero error was taken as the next step.
- Attempt 11 jumped by up to 25 ps a cycle at ss_hot. At reltol 3e-4 the extracted core's phase wanders, so attempt 12
  runs at 1e-4, smooth at every corner but 1.2 ps over at ss_hot.
- Attempt 13's trial PFD removed the pump's charge and moved ss_hot down by some 25 ps, so the drift, not the pump,
  missed there.
- Attempt 14 meets the row, with 1.5 ps to spare at ss_hot. The same bench with the fit's core deck at 50 ps
  (cd772ac) read 13.7, 36.0 and 7.0 ps, so the reading moves by about 8 ps with the search's path.
- The clean-clone CI run of 988a5da read 3.3, 22.9 and 35.1 ps at tt, ss_hot and ff_cold, where signoff sim of the
  loop bench at d0c3a05 had read 12.7, 9.7 and 5.4 ps and the CI run of fda1eb3 had met the row. At ff_cold the
  search now stops after one run within its 0.25 % with the model (199.537 MHz), so the lock run began with a vref
  step of -0.74 mV, rose to 32.5 ps and held, and the short run fell from 35.1 to 24.9 ps. The row stands in
  `signoff/pending` with both figures. In regulated mode one more open-loop run at the aimed vref before the lock run
  took ff_cold from 26.3 to 16.2 ps (the loop rows in regulated mode, attempt 3); in bypass it was not run.

### plate_drift (at most 0.005 % over 2 µs at 0.5·VDD after a band change)

| Attempt | Bench | ss_hot 0 | ss_hot 7 | ff_cold 0 | ff_cold 7 | Run |
|---|---|---|---|---|---|---|
| 1 | change 60 ns after start-up, 250 ns windows at 3e-4, floating plates | 0.0060 | | | | bench of b5b1659 on 12c4504 |
| 2 | the same, plate gates | 0.0017 | 0.0075 | 0.0163 | 0.0003 | `signoff run` at b5b1659 |
| 3 | the same, code 7 after code 7 | | 0.0046 | | | 84c8179 |
| 4 | 1 µs search run, 100 ns windows at 1e-4 | 0.0108 | 0.0003 | 0.0008 | | uncommitted bench on 84c8179 |
| 5 | tight tolerances throughout | 0.0061 | 0.0005 | | | scratch runs |
| 6 | 0.7 µs search run, first window 320 ns after the change | 0.00049 | 0.00038 | 0.00047 | 0.000001 | `signoff run` at cffbd4e |
| 7 | loose runs at 1e-3 and trtol 100, 32 tight periods before each window | 0.00019 | 0.0000002 | 0.000006 | 0.00000003 | `signoff sim` at c3745cf |

All on the extracted core, and blank cells were not run. Attempts 1 to 3 read the bias's start-up, still settling 460
ns after en, and jumps of the time-step pattern (a 0.017 % step at ff_cold with every node still). Attempts 4 and 5
read the integrator's settling in a first window 100 ns after the change. Attempt 6 waits the search's 8 cycles and
meets the row. Attempt 7 cheapens the loose runs, 24.5 CPU minutes for the four points against 29.6. A 200 ps loose
step stopped ff_cold code 0 on a singular matrix (5b3391a), a 30 ps tight step saved nothing, and Gear took 1.4 times
trap.

### jitter_drawn_core (the estimate on the drawn core)

| Attempt | Kicked runs | Result | Run |
|---|---|---|---|
| 0 | reltol 1e-4, 20 ps largest step | refused, 3 to 5 ps of scatter a kick | the impulse sensitivity under a temporary bench at 091ecc9 |
| 1 | reltol 1e-5, 20 kicks a node | floor 0.151 ps and every node passed, then the device noise runs failed on the flat netlist | `signoff sim signoff/pll.toml jitter` with osc_core in its cells at 8057214, 51 CPU minutes |
| 2 | reltol 1e-5, 16 kicks a node, drawn devices placed on the schematic's | refused, vc's kicks left 0.102 of the cycle uncovered against 0.1 | `signoff sim signoff/pll.toml jitter_drawn` at 4305d9e |

In attempt 2 the kicks fell 0.04 of a cycle early by the last one against the period of the run that placed them,
and the whole estimate would take about 37 CPU minutes. The next step is to place the kicks from a run with the kick
sources in it, or to give the drawn core 20 kicks. The bench `jitter` with the drawn core in its cells had run into
its 20-minute time-out (21a015c), so the drawn core has a bench of its own with 45 minutes.

### jitter bench cost (within about 12 CPU minutes)

| Attempt | Change | rj_ps | CPU (s) | Result |
|---|---|---|---|---|
| 0 | 20 kicks and 2 linearity kicks a node, 8 threshold pulses (c9ab4fd) | 21.07 | 1344 | over by 10 minutes |
| 1 | 16 kicks, capb from capa, 4 pulses, plots destroyed once written | 21.05 | 906 | kept, over by 3.1 minutes |
| 2 | attempt 1 with a 40 ps largest step | 21.10 | 859 | dropped, the floor of a kick rose from 0.032 to 0.242 ps |
| 3 | attempt 1 at 4305d9e | 21.05 | 1113 | the same figures on a busier machine |

12 kicks a node would fail capa's scatter check, and 8 bias phases moved the estimate to 23.9 ps.

### ci_cpu_budget (a clean-clone CI run within 150 CPU minutes)

| Attempt | Cuts | CPU minutes | Run |
|---|---|---|---|
| 1 | drawn core in every bench, osc window's middle for codes 0 to 2 alone | 260 | clean-clone CI run of 09bae5e |
| 2 | loose start-up runs, KLU in the core decks, the search's own start-up, model core deck at 50 ps | about 207, estimated | single benches at 91cd576 |
| 3 | search from the model's vref, shorter osc windows, restart from its operating point, cheaper drift and start-up runs, 16 kicks and 2 runs at once in the jitter bench | 210.6, 203.7 | clean-clone CI runs of 1733479 and 060909f |

In attempt 3 the loop command took 69.6 and the drift bench 27.0 of the 203.7 minutes. Runs at reltol 1e-4 on the
extracted core cost about 0.5 CPU s a simulated ns, and the loop's transistor runs simulate some 1600 ns a corner.
With every core busy the same run takes up to a third more CPU. Since those runs every bench that needs the core's
readings simulates the core deck at its own corner (design review W2). The clean-clone CI run of bcfe2e7 timed that
layout at 189.1 CPU minutes, the loop command at 60.3 and the fault pump_rp_half at 5.7, within the spread of load
between runs of the same benches. It is a change of layout, not an attempt at the budget. The core rail then put
the regulator and level shifter in every deck that holds the core and added the supply bench: the clean-clone CI run
of fda1eb3 took 276.8 CPU minutes, the supply bench 51.8 of them. The regulator alone costs about a fifth of a core
deck (a 170 ns core deck at tt: 72 CPU s, 56 with vddc shorted to VDD); its twenty output-capacitor devices merged
into one, or its rppd strings as plain resistors, each saved only 4 to 5 %. Not an attempt at the budget either.

The clean-clone CI run of 988a5da took 383.7 CPU minutes (22933 s user, 90 s system) and 65.3 minutes of wall time.
Benches whose code had not changed since fda1eb3 took 1.2 to 2.4 times their CPU there (duty 21.4 against 8.9,
restart 10.9 against 9.0, drift 43.0 against 33.0), so the machine ran slower; the loop command took 107.2 against
71.5. The run of 7cdc979, the same code but for signoff/pending, took 378.6. Not an attempt at the budget.

### supply_sensitivity (at most 2 ps/mV of supply tone, regulated mode)

| Attempt | Regulator | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | 0.6 nF output capacitor, rejection 15.6, 12.5 and 17.5 dB | 4.83 | 10.36 | 2.08 | signoff sim of the supply bench on the first regulator (6b7e6eb), extracted core |
| 2 | 1.6 nF, feed of VDD onto the sense tap, rejection 24.0, 23.2 and 23.9 dB | 1.48 | 2.73 | 1.65 | signoff sim of the supply bench at f35b4a8, extracted core |
| 3 | attempt 2, with the bias cell's output mirrors taking pbias and pcasc through 35 kOhm and 4 pF to VDD | | not read | | signoff sim of the supply bench at ss_hot on a copy of 2a00d58, extracted core |

In bypass the same tone run reads 24.4, 27.7 and 17.9 ps/mV, worst at 1.9 MHz, so the regulator cuts the sensitivity
by about as much as it rejects. At ss_hot the second attempt is worst at 5.3 MHz, near the regulator's weakest
rejection, and its fit window still drifts by 434 ppm, so part of the figure may be the rail's settling.

The third attempt came from an AC run of the bias cell alone at ss_hot, its outputs into copies of their loads: the
output currents move by 0.032 % per mV of VDD at 10 kHz and 0.023, 0.020 and 0.033 % per mV at 1.9, 5.3 and
14.1 MHz, since the constant-gm loop lets pbias and pcasc move against VDD. The comparators' delay, 0.81 ns at ss_hot,
follows their tail current, and at 0.020 % per mV two trips a period give about 1.9 ps/mV of phase at 5.3 MHz, most of
the 2.73 of attempt 2; the regulator's rejection does not reach this path. With both gate lines filtered against
VDD the AC run read 0.011, 0.0070 and 0.0071 % per mV at the three tones. The bench's first check stopped it: the
filter's 140 ns settle after a bias start-up of up to 220 ns left pbias_f 28 mV above pbias at the end of the
bench's start-up run, and vddc 1 us later was 5.6 % below its target. The tone run was not reached. A gate filter
whose resistor is shorted while preset is high, as the regulator's target filter is, would keep the benches'
start-ups; it needs a preset port on the bias cell and a loop bench whose search holds preset low, and was not built.

The clean-clone CI run of 988a5da, with the sense tap's preset string trimmed (Core rail and regulator) and no change
aimed at this row, read 1.87, 2.36 and 1.36 ps/mV at tt, ss_hot and ff_cold (1.57, 2.36 and 0.84 at 5.3 MHz), with
the period drifting by +130, +651 and -155 ppm over the fit window. The supply bench's search runs hold preset high
and its tone run holds it low, so each tone run starts as preset falls; the row's reading moves with that fall.

### The loop rows in regulated mode

The loop bench with `PLL_LOOP_MODE=regulated` (`signoff sim signoff/pll.toml loop --corner C`, extracted core), one
run a corner. lock_prestep is at most 30 ps; the other loop rows are named where they miss.

| Attempt | Change | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| 1 | the regulated mode as first built: start-up with preset high for 1.2 µs, two align runs | 25.9 | 65.6, and no lock or lock_start | 10.5 | fafb9b9 |
| 2 | the sense tap's preset string trimmed for its foot, preset falling 0.8 µs before the search, settling cap 9.6 µs | 18.9 | 54.2 | 26.3 | f2495ba |
| 3 | one more open-loop run at the vref aimed at 200 MHz before the lock run | 13.0 | 54.8 | 16.2 | 1c0efbe |

- In attempt 1 the rail crept after preset fell at the end of the search's start-up (Core rail and regulator), and the
  search and the lock run sat within the first µs of it. At ss_hot the lock run began some 130 kHz off and rose to
  66.5 ps, and the short run fell from 65.6 to 45.1 ps. At tt the lock run held at 24 to 30 ps and the short run
  drifted by -52.0 ps over its 8 cycles. The fitted settling run at ss_hot still moved by 2.5 ps over the last ten
  of its 160 cycles, so the bench stopped without lock and lock_start: the regulated loop's gain is lower (the
  search's line gave -411.6 MHz/V at ss_hot and -459.0 at tt, against the model's -600.3 and -599.0 read on the
  rail), and its zero's tail slower. tt and ff_cold met every other row (lock 19.0 and 2.3 ps, lock_start 988.6 and
  985.7 ps, correction_ratio 0.707 and 0.762, model_agreement 16.43 % at tt). CPU 2716 and 2477 s.
- In attempt 2 the rail held within 0.1 mV through the search, and tt met the row with -11.7 ps of drift. At ss_hot
  the lock run now started on frequency but fell to -56.0 ps at +27.6 kHz: after each vref step of the search the
  core's frequency kept creeping up (+55 kHz over the last 80 ns of the run after a 12.7 mV step), and the slower
  loop took that ramp up as a standing error. The short run, moved by +56.9 µV, read -54.2 to -38.6 ps. ff_cold met
  it with 26.3 ps after a search that ended 0.22 % off, which left the lock run's first cycle 45.8 ps out. Every other
  row was met at every corner: lock 9.0, 20.7 and 1.4 ps, lock_start 1007.0, 1036.6 and 1000.1 ps, reference spur
  -75.4, -79.3 and -65.0 dBc, power 1.523, 1.483 and 1.686 mW, correction_ratio 0.704, 0.534 and 0.811, and
  model_agreement 19.27 % at tt against at most 20. The fitted runs settled 93, 139 and 107 cycles after the step.
  CPU 3581, 2834 and 3235 s.
- Attempt 3 takes one more open-loop run at the vref that the search's line aims at 200 MHz, so that the lock run
  starts with a vref step of a few µV. tt and ff_cold gained (13.0 and 16.2 ps), but at ss_hot the run at the aimed
  vref read 200.0098 MHz after a step of 0.03 mV, and the lock run still went from +9.5 to -50.0 ps at +19.1 kHz, so
  the creep of attempt 2 was not the search's step. The frequency rose by some 60 kHz over the lock run's first three
  cycles, as the pump came on; the model's pump deck at vout 0.46 V with its V/R divider's top at 0.9·VDD (scratch,
  ss_hot) puts -0.074 fC a cycle at zero error, about -13 ps, so the pump's own offset is not most of it. The
  regulated loop, with the oscillator's gain 0.8 of the model's at ss_hot (-488.4 MHz/V) and the pump at 0.9, has
  not taken that step up within the lock run's ten cycles, and the short run read -54.8 to -36.6 ps. Every other row
  was met: lock 17.4, 20.7 and 1.3 ps, lock_start 1013.8, 1031.0 and 1020.3 ps, reference spur -66.8, -66.0 and
  -77.5 dBc, power 1.523, 1.483 and 1.686 mW, correction_ratio 0.704, 0.519 and 0.813, model_agreement 18.56 % at tt.
  CPU 3691, 2989 and 3344 s.
- After three attempts lock_prestep at ss_hot stays open in `signoff/pending` (regulated_loop), CTRL.regulate resets
  to 0 and every bench runs in bypass by default. A lock run long enough for the regulated loop at ss_hot (some 1 µs,
  its zero's time constant being 1.6 µs) would cost some 1000 CPU s more a corner.
