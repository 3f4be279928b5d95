# Random jitter

The integrated random jitter of the clock at typical and 200 MHz (row random_jitter, at most 30 ps rms from 10 kHz to
12.5 MHz) is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its
devices are silent in transient, so no figure here comes from a noiseless run. The bench `jitter`
(`.venv/bin/python -m model.jitter`, tt only) joins three parts:
- the impulse sensitivity function (ISF) of the core's state nodes capa, capb, vint and vc, from charge kicks in one
  transient (`pll/isf.py`);
- the device noise of every source, from `.noise` at bias points of the cycle (`pll/device_noise.py`);
- the loop model's transfer at ratio 8 with the parameters that `model.extract` fits at the corner (`model/jitter.py`).

## Result at typical

`signoff sim signoff/pll.toml jitter --corner tt` at commit a9de3e1, on the core's schematic (the loop's
configuration has no layout key for the core yet), gave rj_ps = 22.26 ps against the specification's 30 ps. Every
figure below is an estimate from simulated sensitivities and device noise. The core ran at band 1 and vref
0.59388 V (200.010 MHz), and the loop model at ratio 8 had |Kvco| 502.8 MHz/V, an inner-loop time constant of
2.85 ns and a bandwidth of 1.077 MHz. The run took 830 CPU seconds.

| Source | Route | Jitter (ps rms) | Share of the variance | L(1 MHz) in lock (dBc/Hz) |
|---|---|---|---|---|
| Integrator OTA | input noise at vref (dc), ISF at vc above dc | 12.96 | 33.9 % | −103.3 |
| R1 | ISF at vint and the active branch | 10.87 | 23.9 % | −104.4 |
| Output select (transmission gates) | ISF at vint and the active branch | 10.71 | 23.1 % | −105.6 |
| Rz | current into vref through the filter | 7.09 | 10.1 % | −107.9 |
| Comparators | trip noise through the ISF at capa and capb | 5.69 | 6.5 % | −111.2 |
| Branch rppd | ISF at capa and capb | 2.22 | 1.0 % | −118.3 |
| Branch PMOS switch | ISF at capa and capb | 2.00 | 0.8 % | −121.2 |
| Pump | current into vref through the filter | 1.19 | 0.3 % | −124.9 |
| Bias | input noise at vref (dc), ISF at vc above dc | 1.16 | 0.3 % | −123.9 |
| Branch reset, bank switches and drivers | ISF at capa and capb | 0.29 | 0.0 % | −136.0 |
| Other core devices | ISF | 0.01 | 0.0 % | −162.3 |
| Total (root sum of squares) | | 22.26 | | |

The reference is ideal in this total. `doc/phase_noise.png` shows the seven largest sources and the total in lock,
drawn by `scripts/plot_phase_noise.py` from the `phase_noise.csv` of the jitter bench in the clean-clone CI run of
commit 19e4891, which gave the same rj_ps of 22.26 ps (`make jitter` runs both).

The ISF of that run (20 kicks a node, `pll/isf.py`):

| Node | C_node (fF) | Swing (V) | q_max (fC) | Γ_rms | Γ_dc |
|---|---|---|---|---|---|
| capa | 826 | 0.955 | 788.6 | 2.044 | 1.398 |
| capb | 827 | 0.956 | 791.0 | 2.102 | 1.426 |
| vint | 190 | 0.093 | 17.6 | 1.256 | 1.256 |
| vc | 238 | 0.082 | 19.6 | 0.022 | −0.002 |

As a check, vint's Γ_dc stands for 21.0 kOhm from the active branch to vint, since a dc current into vint must
return through that path and the integrator moves the branch mean by its drop. R1 is 19 kOhm and the conducting
transmission gate makes up the rest, so the kicks and the loop model's |Kvco| agree. The sum on 10 points a
decade was 22.22 ps.

Two lines are larger than the design's jitter budget expected:
- The integrator's OTA showed 18.6 nV/√Hz of input noise at 1 MHz and 65.0 nV/√Hz at 10 kHz at its mean bias,
  where the budget assumed 12 nV/√Hz of white noise.
- The transmission gates carry R1's current, and their channel noise and flicker add about as much as R1 itself.
  The budget had no line for them.

## Device noise at the core's state nodes

We hold capa, capb, vint and vc, and phi and phib, with sources at their voltages at one phase of the cycle from
`pll.isf.cycle`, at 16 evenly spaced phases. The operating point is then the bias of that phase, and each held node
is an AC ground. The noise current that a device drives into a held node is its short-circuit (Norton) current
there, which is the charge per unit time that Hajimiri and Lee's S_i stands for. Any linear network is reproduced at
the held nodes by these currents, so injecting them into the free core moves the phase as the devices themselves do.
Each current passes through a noiseless current-controlled source to become the output of `.noise`, and ngspice's
per-device contributions (`pts_per_summary` of 1, `sqrnoise`) split it by device. The runs use ngspice's default
sparse solver, since KLU breaks `.noise`.

Two refinements were needed:
- The OTA's first-stage output (o1) is held at its bias through a 1 GH choke, so that it stays free for the noise.
  Held only by the operating point, o1 went to a rail because vint sits some 50 mV off vref at the ends of its swing and the
  first stage has a large DC gain. Its bias is where the output stage sources what its sink takes at vc's mean,
  since vc's load takes no mean current. The bench holds it at 0.7510 V. A scratch transient of the core at tt
  and vref 0.597 V, from `pll.core`'s deck and not kept, gave 0.7514 V as o1's mean over the cycle, against
  0.7508 V from this rule at that vref.
- A device that meets two nodes (R1 between vint and the active branch, the transmission gates) drives correlated
  currents into both. Each phase has one run per node and one per pair of nodes summed, which gives the real part of
  every cross spectrum, so the phase it moves adds coherently, (Γ_a/q_a − Γ_b/q_b)²·S for R1.

## From device noise to phase noise

For each device and bias phase φ the weighted current Σ Γ_n(φ)/q_max,n · i_n is the rate of phase change that it
drives. Its density w'Rw (R the cross spectra, w the ISF weights) gives
- the white part, the mean of w'Rw over the cycle at the carrier, which is Γ_rms²·S_i/q_max² for one node and
  stationary noise;
- the part at dc, the square of the mean of its signed amplitude over the cycle at each offset, which is
  Γ_dc²·S_i/q_max² for one node and carries the flicker.

The sign is taken against the device's current into its main node, whose direction holds along the cycle for the
branch devices, R1 and the gates. The frequency noise S_φ̇ is the white part less its dc share at the carrier, plus
the dc part at the offset, and L(Δf) = S_φ̇/(2·(2πΔf)²). We pass it to `model.noise.phase_noise_dbc_hz` as
Hajimiri and Lee's relation (A. Hajimiri and T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
eq. 21 in its single-sided form) with Γ_eff,rms² = S_φ̇·q_max²/S_i at the source's main node, which folds the
cycle, the other nodes and the flicker into an effective ISF.

Sources at vc (the OTA and the bias that feeds its output sink) cross the cycle with vint swinging by 93 mV
about vref at the OTA's input, and the sign of their current into vc turns over with it. Below the cycle rate the integrator cancels a
slow current into vc by an offset at its input, so their dc part goes in as noise at vref from a run of the
integrator at its mean bias (vint held at vref, o1 at its bias): the current noise into vc over the gain from vref,
which is the OTA's input-referred noise. Only the part above dc goes through the ISF of vc.

The comparators act at their trips. For each comparator the held branch is swept to find where its output crosses
VDD/2, a few tens of millivolts below vc, and `.noise` at that point gives its output noise over its low-frequency gain as the
input noise that moves the trip. Its white variance over the comparator's own band, σ_v², becomes a charge
C_node·v_n once a period at the phase where the branch passes vc plus that offset, through Γ there:
S_φ̇ = 2·f0·(Γ/V_swing)²·σ_v², with the flicker excess added as f0²·(Γ/V_swing)²·S_v at the offset. Their small
kickback currents into the held nodes join the same line.

## Sources at vref

The pump and the loop filter are held at vref's lock voltage, and their short-circuit current into it is taken with
both steering switches on, as in the PFD's reset overlap, and with both off. The pump conducts for pfd_reset_s of
each reference period, so its density is weighted by pfd_reset_s·f_ref (0.6 % at tt) and the off state by the rest.
Rz's noise is the same in both. The current becomes a voltage at vref through the filter impedance Z(s), and every
noise voltage at vref reaches the output phase through |Kvco|, the inner loop's pole and 1/s, closed by the loop:

    φ_out = 2π·|Kvco| / ((1 + s·τ_inner)·s) / (1 + G(s)) · v_vref

The core's own sources are high-passed by 1/(1 + G(s)). G(s) is the open loop of `model.linear` at ratio 8 with
the measured oscillator gain.

The reference is left ideal in rj_ps. Its phase noise is the customer's, and it reaches the output through
N·G(s)/(1 + G(s)), flat at N = 8 (18 dB) inside the loop bandwidth.

## Integration

rj_ps = sqrt(2·∫L df)/(2π·200 MHz) from 10 kHz to 12.5 MHz, on 40 points a decade (125 points), with L taken as a
power law between points. The bench repeats the sum on 10 points a decade to show that it has converged.

## Known limits

- Signs of the currents along the cycle are not observable in `.noise`. The dc part assumes that each device's
  current into its main node keeps its direction, which holds for the branch devices, R1 and the gates. Sources at
  vc, where it does not hold, take their dc part from the integrator at its mean bias instead.
- In the cycle vint swings by 93 mV about vref at the OTA's input. Its input noise is taken at its balanced bias,
  where its gain is highest, so its line may read low by a dB or two.
- The comparators' trip phase is where the branch passes vc plus the static offset found in the held sweep (0.376).
  Γ of the branch falls from 2.5 to 0.7 between phases 0.32 and 0.47, so at the crossing of vc itself (0.414) the
  comparators would give about 4.3 ps instead of 5.7 ps.
- The latch, the switch drivers' edges, the output buffer, the PFD and the divider are not counted as edge noise:
  their currents end in the held phi and phib. The OTA's part above dc is taken at the carrier for every harmonic,
  which overstates it, since its gain falls above the carrier.
- Γ is taken as linear between 20 kicks a node and the device noise at 16 phases.
- The figures are those of the core's schematic. The whole bench has not run on the extracted core. The impulse
  sensitivity alone (`python -m pll.isf` under a temporary bench, commit 091ecc9 with the layout key added, tt) took
  about 22 CPU minutes there and refused the extracted core: its numerical noise per kick was 3 to 5 ps, ten times
  the schematic's, against a 21.9 ps rms movement at capa. The extracted netlist has 314 devices and 725 capacitors.
- The bench took 830 CPU seconds at tt, of which the kicked runs of the ISF take most, against a target of
  10 minutes. The model's block decks take about 90 seconds and the noise runs about 75.
