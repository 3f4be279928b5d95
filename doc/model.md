# Loop model

The loop model in `model/` is a Python edge-by-edge model of the PLL with its parameters fitted at each corner from
short transistor runs of the blocks. It gives the loop's bandwidth and peaking, runs the control logic in cocotb for
the lock time, and answers the reference step of the loop bench. The figures below come from the schematic blocks.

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

The core runs showed the branch mean held about 10 mV off vref, by an amount that grows with vref, so the model holds
the branch at v_held = vref_offset_v + vref_gain_ratio·vref, fitted from the ramps. Without it the model's tuning
curve was 6 % steeper than the core's. The core stops when vc at the trip leaves the range of the fitted points
widened by 0.02·VDD, and then gives no div edges until vref is back inside.

## Loop

| Block | Model |
|---|---|
| PFD | Tri-state, reset after pfd_reset_s, edges during reset lost |
| Pump | Sinks icp_up·gain on up alone, sources icp_down·gain on down alone; during reset the mismatch current and the offset charge |
| Filter | Rz in series with Cz, Cp across, solved exactly between events; the preset ties vout and vz to the divider tap through preset_ohm |
| Divider | One div edge every N rising phi edges, div_delay_s after the phi edge |
| Bias | No half-periods until start_s after en rises |

`model.linear` is the s-domain form of the same parameters: PFD gain icp·gain/2π, the filter impedance, |Kvco|/s from
the oscillator equations at the preset band and vref, the inner-loop pole from the edge model's response to a small
vref step, and a delay of half a reference period. Bandwidth and peaking of the bench rows come from this form. The
edge model's response to a 1 ns reference step gives them again as a check.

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

Each corner was run once with `signoff sim signoff/pll.toml model --corner CORNER` on the schematic blocks, tt at
commit fb974dc and ss_hot and ff_cold at commit 64132db (the same model code). The CPU time is the command's own
count, with its simulations and the Icarus runs of the lock time.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| bw8_mhz | 1.055 | 1.152 | 1.003 | 0.6 to 1.6 |
| bw4_mhz | 1.080 | 1.189 | 1.012 | at most 2.5 |
| peaking_db (worst of ratios 4 to 8, at ratio 8) | 0.891 | 0.719 | 1.096 | at most 2 |
| lock_us (worst of ratios 4 to 8) | 17.35 | 17.35 | 17.35 | at most 30 |
| Edge model, bandwidth at ratio 8 (MHz) | 0.927 | 1.000 | 0.889 | |
| Edge model, peaking at ratio 8 (dB) | 0.907 | 0.724 | 1.132 | |
| CPU time of the bench (s) | 83 | 78 | 97 | |

| Parameter | tt | ss_hot | ff_cold |
|---|---|---|---|
| rc_band0_s (ns) | 1.186 | 1.477 | 0.949 |
| rc_unit_s (ns) | 0.3464 | 0.4295 | 0.2749 |
| r_over_r1_ratio | 0.0913 | 0.0900 | 0.0931 |
| tau1_s (ns) | 2.56 | 2.64 | 2.41 |
| vref_gain_ratio | 0.915 | 0.872 | 0.936 |
| vref_offset_v (mV) | 46.6 | 68.2 | 34.3 |
| td_comparator_s (ps) | 519 | 682 | 389 |
| td_ramp_s (ps) | 51.4 | 70.6 | 37.8 |
| vc range (V) | 0.660 to 1.030 | 0.624 to 0.974 | 0.697 to 1.083 |
| start_s (ns) | 43.2 | 46.5 | 52.0 |
| icp_a (µA) | 7.502 | 6.337 | 8.857 |
| icp_mismatch_pct | 0.107 | 0.120 | 0.078 |
| pfd_gain_ratio | 1.252 | 1.425 | 1.161 |
| pfd_reset_s (ps) | 246.8 | 349.0 | 172.3 |
| pump_offset_c (fC) | 0.197 | 0.228 | 0.229 |
| rz_ohm (kOhm) | 7.995 | 8.968 | 7.133 |
| cz_f (pF) | 200.3 | 220.4 | 180.3 |
| cp_f (pF) | 3.023 | 3.325 | 2.722 |

The model's frequencies at the four fitted points are within 0.7 % of the core's at every corner, and its
half-periods follow the core's after the vref steps within 2.4 % rms. |Kvco| at the 200 MHz setting is 490.8, 483.7
and 481.4 MHz/V (tt, ss_hot, ff_cold), against 503, 491 and 498 MHz/V from the osc bench.

Lock takes the same 17.35 µs at every ratio and corner but ratio 4 at ff_cold (15.75 µs, where CHECK counts code 7
alone). ACQUIRE passes after its first four windows each time, so the figure is the sequence's own length.

At the crossing ss, 1.14 V, −40 C with wcs passives (`signoff sim signoff/pll.toml model --corner ss_hot --at
temp=-40`, commit 3956d10) the bench gave bw8_mhz 0.774, bw4_mhz 0.797, peaking_db 0.944 and lock_us 17.35, with
|Kvco| 431.3 MHz/V at the 200 MHz setting, icp_a 6.51 µA and the edge model's bandwidth at 0.701 MHz. This is the
corner nearest the lower bandwidth limit.

The parameter files `tests/cases/model_tt.toml` and `tests/cases/model_ff_cold.toml` are the files written by the
tt and ff_cold runs above.

## Known limits

- The edge model's bandwidth at ratio 8 is 11 to 13 % under the s-domain figure at every corner, with peaking within
  0.05 dB of it. The two step responses differ most in the first cycles (at tt the edge model has moved 13 % of the
  step after one cycle, the s-domain form 2 %), which points at the half-period delay standing in for the sampling of
  the PFD. Both sets of figures sit inside the limits at every corner.
- The PFD and pump give more charge per picosecond near zero error (1.25 times icp at tt up to ±100 ps) than at
  ±300 ps (1.08 times). The model uses the small-error slope, which sets bandwidth and peaking in lock. Large steps
  in the edge model move slightly more charge than the transistors.
- The pump offset charge (0.2 fC a cycle) leaves a static phase error of about 21 ps in the model at tt.
- The pump deck holds vout at 0.5·VDD, so icp_a and the mismatch are those of the lock point alone.

## Circuit fault

`tests/faults/pump_rp_half.patch` sizes the pump's V/R resistor Rp for twice the current. On a scratch copy of commit
89d8d48 with the patch applied, `signoff sim signoff/pll.toml model --corner tt` gave icp_a 14.82 µA and bw8_mhz 2.438
(row bandwidth_ratio8 missed), bw4_mhz 2.499, peaking_db 0.569 and lock_us 17.35. The patch has no context lines, so
that it applies both to this pump and to the pump with the en port.
