# Loop model

The loop model in `model/` is a Python edge-by-edge model of the PLL with its parameters fitted at each corner from
short transistor runs of the blocks. It gives the loop's bandwidth and peaking, runs the control logic in cocotb for
the lock time, and answers the reference step of the loop bench. The figures below come from the blocks' schematics
with the drawn oscillator core extracted, as signoff/pll.toml simulates them.

## Oscillator

Each half-period starts at a phi edge. The new branch stays at 0 V for the ramp delay td_ramp (latch flip to the PMOS
switch conducting), then charges towards its final value through R, with R1 loading it towards vint:

    v(t) = v_final·(1 − exp(−(t − td_ramp)/τ)),  τ = RC/(1 + R/R1),  v_final = (VDD + (R/R1)·vref)/(1 + R/R1)

The comparator trips where v(t) meets vc(t), and phi flips td_comparator later. Between edges vc follows the inverting
integrator, vc(t) = vc0 + (v_held·t − ∫v dt)/τ1, so that in the periodic state the branch mean equals v_held. The
half-period is solved by root finding on v(t) = vc(t) for every half-period, with vref taken from the filter at its
start. With no ramp delay and no loading the periodic state reduces to (1 − α)·x = 1 − exp(−x) with Th = x·RC, as in
"Relaxation Oscillator with Average-Voltage Feedback Explained", section 2. The comparator delay only moves vc. The
ramp delay counts as time at 0 V on vosc and adds 1 + α/(1 − α − exp(−x)) times itself (2.68 at α = 0.5) to the
half-period.

When the loop moves vref within a half-period, the rest of it is solved again from the branch voltage and vc of that
moment, with the mean of vref up to the loop's next event (PFD edge, pump reset, div edge or phi edge). A change after
the trip moves only vc at the half-period's end. The pump's charge lands just after a phi edge, and a core that read
vref only at the start of each half-period would miss part of the step on Cp and put the loop's bandwidth 3 to 9 %
low.

The core holds the branch mean a few millivolts off vref, by an amount that grows with vref, so the model holds the
branch at v_held = vref_offset_v + vref_gain_ratio·vref, fitted from the ramps. The core stops when vc at the trip
leaves the range of the fitted points widened by 0.02·VDD, and then gives no div edges until vref is back inside.

## Loop

| Block | Model |
|---|---|
| PFD | Tri-state, reset after pfd_reset_s, edges during reset lost |
| Pump | Sinks icp_up·gain on up alone, sources icp_down·gain on down alone; during reset the mismatch current and the offset charge |
| Filter | Rz in series with Cz, Cp across, solved exactly between events; the preset ties vout and vz to the divider tap through preset_ohm |
| Divider | One div edge every N rising phi edges, div_delay_s after the phi edge |
| Bias | No half-periods until start_s after en rises |

The rows bandwidth_ratio8, bandwidth_ratio4 and peaking come from the edge model. At each ratio the loop is warmed
up in lock at the preset band and vref for 150 cycles, the reference is delayed by 1 ns, and the phase error of the
next 500 reference cycles, less the static offset, gives the sampled step response. Its discrete-time Fourier
transform is the closed-loop response, whose −3 dB point is the bandwidth and whose highest gain over the
low-frequency value is the peaking. Peaking is the worst of ratios 4 to 8.

`model.linear` holds the s-domain form of the same parameters as a check: PFD gain icp·gain/2π, the filter impedance,
|Kvco|/s from the oscillator equations at the preset band and vref, and the inner-loop pole from the edge model's
response to a small vref step. The pump is an impulse sampler at the reference edge with no hold, so the open loop is
L(z) = T·Σ g(kT)·z^−k, where g is the impulse response of the continuous open loop and T the reference period. A
pytest holds the edge model's bw8_mhz and bw4_mhz within 3 % of this form and its peaking_db within 0.15 dB, at the
tt and ff_cold parameter files of `tests/cases`.

The continuous form with a delay of half a reference period (`Loop.open_loop`) is kept for the jitter bench's noise
transfer. It reads the bandwidth 9 to 13 % above the edge model (tables below).

The model bench also prints first_correction_pct, the share of the 1 ns step that the model corrects in the cycle
after the step's at ratio 8, read as the loop bench reads its short run on transistors.
`model.loop.first_correction_pct` gives it from any parameter set, so that the loop bench can set its own
short_correction against the model fitted at its corner.

## Parameters and their decks

The bench `model` runs three decks at the corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, each from a known
state (en low and discharged, or a DC-free AC analysis). Instances are built from the port lists of the netlist.

| Deck | Circuit | Parameters |
|---|---|---|
| model_core | osc_core, bias, out_buffer, from en low; band 0 and 7 at 0.42 and 0.58·VDD in one run | rc_band0_s, rc_unit_s (frequencies), td_ramp_s, r_over_r1_ratio, vref_gain_ratio, vref_offset_v (branch ramps), td_comparator_s, tau1_s (half-periods after the two vref steps), vc range, start_s |
| model_pump | bias, pfd driven by kit inverters, pump with vout held at 0.5·VDD; a long up, a long down, then phase errors of 0, ±30, ±100 and ±300 ps | icp_a, icp_mismatch_pct, pfd_gain_ratio (charge slope within ±100 ps), pfd_reset_s, pump_offset_c |
| model_filter | loop_filter, AC impedance at vout from 1 kHz to 1 GHz | rz_ohm, cz_f, cp_f |

preset_ohm (1.4 kOhm) and div_delay_s (150 ps) are not extracted. Neither moves bandwidth, peaking or lock time.

## Results

Each corner was run once with `signoff sim signoff/pll.toml model --corner CORNER` at commit a05cb8d, one corner at a
time. The CPU time is the command's own count, with its simulations and the Icarus runs of the lock time.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| bw8_mhz | 1.002 | 1.065 | 1.006 | 0.6 to 1.6 |
| bw4_mhz | 0.993 | 1.074 | 0.994 | at most 2.5 |
| peaking_db (worst of ratios 4 to 8) | 0.824 (ratio 7) | 0.669 (ratio 7) | 0.979 (ratio 4) | at most 2 |
| lock_us (worst of ratios 4 to 8) | 17.35 | 17.35 | 17.35 | at most 30 |
| first_correction_pct | 14.94 | 14.15 | 16.26 | |
| Sampled form, bandwidth at ratio 8 and 4 (MHz) | 1.002, 0.992 | 1.064, 1.073 | 1.006, 0.994 | |
| Sampled form, peaking at ratio 8 and 4 (dB) | 0.812, 0.817 | 0.660, 0.654 | 0.970, 0.977 | |
| CPU time of the bench (s) | 217 | 199 | 265 | |

The edge model and the sampled form agree within 0.2 % in bandwidth and 0.005 dB in peaking at every ratio and
corner. The former readings compare as follows on the parameter files of these runs: the continuous form with the
half-period delay, and the edge model that read vref only at half-period starts. Both were computed from the three
parameter files with the code of commit 84c8179.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bw8_mhz, bw4_mhz, peaking_db from the delayed continuous form | 1.111, 1.095, 0.868 | 1.200, 1.207, 0.704 | 1.102, 1.085, 1.037 |
| The same from the edge model that read vref at half-period starts | 0.971, 0.921, 0.963 | 1.038, 1.010, 0.752 | 0.966, 0.907, 1.194 |

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| rc_band0_s (ns) | 1.399 | 1.677 | 1.212 |
| rc_unit_s (ns) | 0.3227 | 0.4041 | 0.2530 |
| r_over_r1_ratio | 0.0537 | 0.0608 | 0.0544 |
| tau1_s (ns) | 2.21 | 2.15 | 2.35 |
| vref_gain_ratio | 0.925 | 0.894 | 0.981 |
| vref_offset_v (mV) | 40.1 | 58.3 | −0.5 |
| td_comparator_s (ps) | 565 | 821 | 322 |
| td_ramp_s (ps) | 24.4 | 42.5 | 12.5 |
| vc range (V) | 0.656 to 1.032 | 0.596 to 0.975 | 0.731 to 1.089 |
| start_s (ns) | 38.6 | 43.3 | 33.0 |
| icp_a (µA) | 7.510 | 6.344 | 8.869 |
| icp_mismatch_pct | 0.004 | 0.039 | −0.036 |
| pfd_gain_ratio | 1.248 | 1.385 | 1.159 |
| pfd_reset_s (ps) | 246.5 | 349.0 | 171.5 |
| pump_offset_c (fC) | 0.149 | 0.165 | 0.205 |
| rz_ohm (kOhm) | 7.995 | 8.967 | 7.133 |
| cz_f (pF) | 200.3 | 220.4 | 180.3 |
| cp_f (pF) | 3.023 | 3.325 | 2.722 |

The model's frequencies at the four fitted points are within 1.4, 1.9 and 4.0 % of the extracted core's (tt,
ss_hot, ff_cold), the largest gap at band 0 and the bottom of the window. Its half-periods follow the core's after
the vref steps within 2.67, 2.89 and 3.13 % rms. |Kvco| at the 200 MHz setting is 514.6, 515.0 and 523.6 MHz/V.

Lock takes the same 17.35 µs at every ratio and corner but ratio 4 at ff_cold (15.75 µs, where CHECK counts code 7
alone). ACQUIRE passes after its first four windows each time, so the figure is the sequence's own length.

The parameter files `tests/cases/model_tt.toml` and `tests/cases/model_ff_cold.toml` are older, written by the model
bench on the core's schematic (tt at commit fb974dc, ff_cold at 64132db). The pytests use them as fixed inputs.

## Known limits

- The PFD and pump give more charge per picosecond near zero error than for larger errors (at tt 9.37 µA up to
  ±100 ps and 8.07 µA up to ±300 ps, against 7.51 µA held). The model uses the small-error slope, which sets
  bandwidth and peaking in lock, so a large step moves more charge in the model than on transistors.
- For that reason, and since the core answers vref with a lag that the model lacks, the model's first correction of
  the 1 ns step (14.94, 14.15 and 16.26 % at tt, ss_hot and ff_cold) is larger than the transistors'. A scratch run
  of the loop bench at tt on a copy of cbf65b2 with the ratio added to the loop bench (`bench/loop/`) (`signoff sim signoff/pll.toml
  loop --corner tt`, extracted core, 1482 s of CPU) read short_correction 10.33 %, correction_ratio 0.692 and
  model_agreement 15.61 %. The row correction_model bounds the ratio to a factor of 2 either way.
- The pump offset charge (0.15 to 0.2 fC a cycle) leaves a static phase error of 16 to 20 ps in the model.
- The pump deck holds vout at 0.5·VDD, so icp_a and the mismatch are those of the lock point alone.
- The jitter bench still takes its noise transfer from the delayed continuous form.

## Circuit fault

`tests/faults/pump_rp_half.patch` sizes the pump's V/R resistor Rp for twice the current. On a scratch copy of commit
cbf65b2 with the patch applied, `signoff sim signoff/pll.toml model --corner tt` gave icp_a 14.86 µA and bw8_mhz
2.114 (row bandwidth_ratio8 missed), bw4_mhz 2.089, peaking_db 0.500, first_correction_pct 28.34 and lock_us 17.35,
in 232 s of CPU. The patch has no context lines, so that it applies both to this pump and to the pump with the en
port.
