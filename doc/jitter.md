# Random jitter

The integrated random jitter of the clock at typical and 200 MHz (row random_jitter, at most 30 ps rms from 10 kHz to
12.5 MHz) is an estimate from simulated sensitivities and device noise. ngspice has no periodic noise analysis and its
devices are silent in transient, so no figure here comes from a noiseless run. The bench `jitter`
(`.venv/bin/python -m bench.jitter`, tt only, in the package `bench/jitter/`) joins four parts:
- the impulse sensitivity function (ISF) of the core's state nodes capa, capb, vint and vc, from charge kicks in
  transient runs (`bench/jitter/kicks.py`, fitted in `bench/jitter/isf.py`);
- the response of the edges to a threshold error of one comparator trip, from voltage pulses in the same way;
- the device noise of every source, from `.noise` at bias points of the cycle (`bench/jitter/device_noise.py`);
- the loop model's transfer at ratio 8 with the parameters that `spice/extract.py` fits at the corner, and the
  jitter arithmetic of `model/jitter.py`.

## Result at typical

`signoff sim signoff/pll.toml jitter --corner tt` at commit 4305d9e, on the core's schematic (the bench adds it to its
cells), gave rj_ps = 21.05 ps against the specification's 30 ps. Every figure in this section is an estimate from
simulated sensitivities and device noise on the core's schematic with its idle-plate gates. The core ran at band 1
and vref 0.59425 V (200.029 MHz), and the loop model at ratio 8 had |Kvco| 512.1 MHz/V, an inner-loop time constant
of 3.05 ns and a bandwidth of 1.102 MHz. The run took 1113 CPU seconds and 13.0 minutes of wall time, two runs at a time on a busy machine. The same
run on the code of 21a015c gave the same figures in 906 CPU seconds.

| Source | Route | Jitter (ps rms) | Share of the variance | L(1 MHz) in lock (dBc/Hz) |
|---|---|---|---|---|
| Integrator OTA | input noise at vref (dc), ISF at vc above dc | 12.99 | 38.1 % | −103.2 |
| R1 | ISF at vint and the active branch | 10.60 | 25.4 % | −104.6 |
| Output select (transmission gates) | ISF at vint and the active branch | 9.93 | 22.2 % | −106.1 |
| Rz | current into vref through the filter | 7.16 | 11.6 % | −107.7 |
| Branch rppd | ISF at capa and capb | 2.13 | 1.0 % | −118.6 |
| Branch PMOS switch | ISF at capa and capb | 1.84 | 0.8 % | −121.9 |
| Comparators | threshold error of each trip, kickback through the ISF | 1.32 | 0.4 % | −125.5 |
| Pump | current into vref through the filter | 1.20 | 0.3 % | −124.8 |
| Bias | input noise at vref (dc), ISF at vc above dc | 0.91 | 0.2 % | −126.0 |
| Branch reset, bank switches and drivers | ISF at capa and capb | 0.47 | 0.0 % | −131.8 |
| Other core devices | ISF | 0.02 | 0.0 % | −157.4 |
| Total (root sum of squares) | | 21.05 | | |

The reference is ideal in this total. `doc/phase_noise.png` shows the seven largest sources and the total in lock,
drawn by `scripts/plot_phase_noise.py` from the `phase_noise.csv` of that run.

The ISF of that run (16 kicks a node and two linearity kicks, capb from capa):

| Node | C_node (fF) | Swing (V) | q_max (fC) | Γ_rms | Γ_dc | Kick (% of q_max) | Movement (ps rms) | Scatter of a kick (ps) |
|---|---|---|---|---|---|---|---|---|
| capa | 802 | 0.959 | 769.2 | 1.972 | 1.347 | 1 | 15.92 | 0.483 |
| capb | 802 | 0.960 | 769.5 | 1.973 | 1.347 | capa's | | |
| vint | 194 | 0.097 | 18.8 | 1.324 | 1.324 | 2 | 21.06 | 0.174 |
| vc | 248 | 0.088 | 21.9 | 0.016 | −0.002 | 5 | 0.69 | 0.473 |

The numerical floor of a kick was 0.032 ps, and every node recovered by 0.68 to 0.71 a period. vc's movement is its
settled advance, and its checks take its excursion as the scale. capa's scatter is its kicks' spread about the line
through their neighbours, which at 16 kicks holds some of the bend of its Γ. A threshold error of one trip moved the
next edge by −5.20 and −5.93 ps/mV (comparators on capa and capb) and left −0.14 and −0.17 ps/mV after the
integrator's recovery of 0.700 a period. The comparators' input noise was 126 µV rms over their band.

As checks, vint's Γ_dc stands for 20.4 kOhm from the active branch to vint, since a dc current into vint must return
through that path and the integrator moves the branch mean by its drop. R1 is 19 kOhm and the conducting gate makes up
the rest. With their flicker unsigned, as if their current kept its direction, R1 would give 10.61 ps and the gates
10.42 ps, so both lines are mostly thermal. The sum on 10 points a decade was 21.02 ps.

The integrator's OTA showed 18.6 nV/√Hz of input noise at 1 MHz and 65.0 nV/√Hz at 10 kHz at its mean bias, where
the design's budget assumed 12 nV/√Hz of white noise, and the budget had no line for the gates.

## Estimate on the drawn core

The bench `jitter_drawn` runs the same command with osc_core in its cells, so that signoff simulates the drawn
core's extracted netlist, and no row reads it, so CI leaves it out. `make jitter-drawn` runs it
(`signoff sim signoff/pll.toml jitter_drawn --corner tt`, 45-minute time-out). Its device noise stage reads the flat
netlist by the placement below. Run alone on the drawn core at the schematic's operating point (band 1, 0.59425 V),
that stage placed every device, held the OTA's first stage at 0.7518 V and found both trips.

No estimate on the drawn core was made. At 4305d9e the bench stopped in the impulse sensitivity, since vc's 16
kicks left 0.102 of the cycle uncovered against at most 0.1. The core ran at band 1 and vref 0.56082 V
(199.990 MHz). On the drawn core the kicks fell 0.04 of a cycle early by the last one, against the period of the
short run that placed them, where on the schematic they fell 0.006 late. With kicks 0.0625 apart that left vc at
0.102 and vint at 0.098. The runs up to that point took some 2080 CPU seconds (the four kicked runs and their
reference 360 to 375 s each), so the whole estimate would take about 37 CPU minutes, three times what CI allows
the bench.

An earlier run with osc_core in the bench's cells (`signoff sim signoff/pll.toml jitter --corner tt` at 8057214,
20 kicks a node) measured the drawn core's impulse sensitivity at band 1 and vref 0.56131 V (200.144 MHz), with a
floor of 0.151 ps a kick, and then stopped in the device noise runs. These are measurements of sensitivity on the
extracted layout, not a jitter estimate:

| Node | C_node (fF) | Swing (V) | q_max (fC) | Γ_rms | Γ_dc | Movement (ps rms) | Scatter of a kick (ps) | Recovery a period |
|---|---|---|---|---|---|---|---|---|
| capa | 857 | 0.921 | 789.3 | 1.995 | 1.375 | 16.02 | 0.147 | 0.730 |
| capb | 859 | 0.918 | 788.9 | 2.127 | 1.440 | 17.35 | 0.440 | 0.810 |
| vint | 245 | 0.078 | 19.2 | 1.384 | 1.384 | 22.04 | 0.072 | 0.750 |
| vc | 322 | 0.068 | 21.8 | 0.016 | 0.000 | 0.66 | 0.222 | 0.760 |

## Impulse sensitivity

Each node takes 16 kicks of alternating sign spread over the cycle, plus two kicks of twice the charge at the phases
of kicks 4 and 12 to check linearity. A kick is a 10 ps current pulse of 1 % of q_max on capa and capb, 2 % on vint
and 5 % on vc, whose settled advance is a tenth of its excursion. Kicks are 6 periods apart after a first window of
16. The advance of each kick is read against a run with the same sources at zero charge, from one least-squares fit
over every edge, in which each kick leaves a level and a tail that decays by one common ratio a period.

On the core's schematic the two branches are the same circuit, so capb is not kicked. Its Γ is capa's half a period
later, scaled by the ratio of their q_max, so that equal charges move the phase equally. The kicked branch and its
twin differed by 0.2 % in Γ_rms when both were kicked (1.9922 and 1.9969 at c9ab4fd), and the estimate did not move
in its fourth digit when capb's measured Γ was replaced by capa's. The drawn core kicks both branches.

Every kicked run uses reltol 1e-5 and a largest step of 20 ps. At reltol 1e-4 a kicked run and its reference fall
into periods that differ by up to 6e-5 for tens of periods and then back, about 0.3 ps a period, which the fit on
vc took for a recovery of 0.925 a period on the core with the idle-plate gates. At 1e-5 every node recovers by
0.69 to 0.74 a period, the inner loop's own rate, and MOST_RATIO stays at 0.9.

The numerical floor of a kick comes from two runs with no charge whose sources differ only in their breakpoints,
the kicks' reference and the threshold run below at zero volts. The fit reads their difference at the kick times,
and its rms is the floor. A node's kicks must move the phase ten times the larger of that floor and their own
scatter about Γ. A node that falls short is kicked once more, harder by the missing factor and half as much again,
up to 20 % of its q_max, and must then pass the same checks.

The comparators' thresholds are pulsed the same way. A bench-only source in series with one comparator's threshold
input, between vc and that comparator's pair, steps by ±4 mV for one trip, rising and falling while the branch is in
reset. Four pulses alternate between the comparators, each sign once, and the response of each comparator is read
per volt at every edge after its trip, with the fitted recovery beyond its window.

## Device noise at the core's state nodes

We hold capa, capb, vint and vc, and phi and phib, with sources at their voltages at one phase of the cycle from the
cycle run of the impulse sensitivity (`bench/jitter/`), at 16 evenly spaced phases. The operating point is then the
bias of that phase, and each held node is an AC ground. The noise current that a device drives into a held node is
its short-circuit (Norton) current there, which is the charge per unit time that Hajimiri and Lee's S_i stands for.
Any linear network is reproduced at the held nodes by these currents, so injecting them into the free core moves the
phase as the devices themselves do. Each current passes through a noiseless current-controlled source to become the
output of `.noise`, and ngspice's per-device contributions (`pts_per_summary` of 1, `sqrnoise`) split it by device.
The runs use ngspice's default sparse solver, since KLU breaks `.noise`. ngspice keeps every plot of a run, 3.7 GB
for the 160 noise analyses on the schematic and more than 19 GB on the drawn core, so each plot is written and then
destroyed.

On the drawn core the netlist is flat. Its devices are X0 to X381, and its inner nets carry the schematic's names
with the instance path joined by underscores (`xota_o1` for `xota.o1`). Each drawn device is placed on the
schematic device with the same model, gate, drain and source pair, bulk and length (resistors: ends, substrate and
width, capacitors: plates), and the drawn widths of every schematic device (resistors: lengths, capacitors: areas)
must add up to its own within 1 %. The extraction's resistors from a floating piece of wire to ground go to "other
core devices". A drawn device that matches no schematic device, a schematic device drawn short, two schematic
devices on the same nets, or any other element stops the bench. The noise of a drawn device is then named with its
place, `n.xosc.xota.xmb.x17.nsg13_lv_nmos`, and goes to that device's source. On the drawn core of 21a015c all 382
devices and the 8 floating-wire resistors were placed on the schematic's 139 devices.

Two refinements were needed:
- The OTA's first-stage output (o1) is held at its bias through a 1 GH choke, so that it stays free for the noise.
  Held only by the operating point, o1 went to a rail because vint sits some 50 mV off vref at the ends of its swing and the
  first stage has a large DC gain. Its bias is where the output stage sources what its sink takes at vc's mean,
  since vc's load takes no mean current. The bench holds it at 0.7510 V. A scratch transient of the core at tt
  and vref 0.597 V, from the core deck of `spice/core.py` and not kept, gave 0.7514 V as o1's mean over the
  cycle, against 0.7508 V from this rule at that vref.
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

The thermal part's sign is taken against the device's current into its main node. The flicker part, read apart
from ngspice's per-device parts (`flicker` in PSP, `body 1/f noise` in rppd), is a slow change of the device's
conductance, so the noise current that it drives at each phase follows the device's bias current. The current of R1
and of the conducting gate turns over with vosc about vint in every half-period, so their flicker takes that sign
at each bias phase, and a flicker that the cycle averages to zero leaves no dc part. Every other device's bias
current keeps its direction. The frequency noise S_φ̇ is the white part less its dc share at the carrier, plus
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
VDD/2, and `.noise` at that point gives its output noise over its low-frequency gain as the input noise that moves
the trip, a white variance σ_v² over the comparator's own band and a flicker excess S_v. That noise is a threshold
error of one trip, which the integrator mostly takes back, so it goes through the measured response h[m] of the
edges to a threshold error, once a period T:

    H(f) = Σ (h[m] − h_settled)·z^m + h_settled/(1 − z),   z = exp(−j2πfT)
    L(f) = (2π·f0)²·(2·T·σ_v² + S_v(f))·|H(f)|² / 2

Below the recovery's corner the transient part is white phase noise, and only h_settled adds frequency noise. The
comparators' small kickback currents into the held nodes still go through the ISF.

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

- Signs of the currents along the cycle are not observable in `.noise`. The thermal part assumes that each device's
  current into its main node keeps its direction, and the flicker of R1 and the gates takes the sign of vosc − vint
  from the cycle. Sources at vc take their dc part from the integrator at its mean bias instead.
- In the cycle vint swings by 93 mV about vref at the OTA's input. Its input noise is taken at its balanced bias,
  where its gain is highest, so its line may read low by a dB or two.
- A threshold error leaves 3 to 4 % of its first-edge effect after 6 periods (h_settled), which the estimate
  takes as lasting. If it decays over longer times, the comparators' line is an upper bound.
- The latch, the switch drivers' edges, the output buffer, the PFD and the divider are not counted as edge noise:
  their currents end in the held phi and phib. The OTA's part above dc is taken at the carrier for every harmonic,
  which overstates it, since its gain falls above the carrier.
- Γ is taken as linear between 16 kicks a node and the device noise at 16 phases. The estimate has not converged in
  the phases. With the noise runs made again on kept kicked runs, 8 phases gave 23.9 ps against 21.07 at 16 (kicks
  at c9ab4fd), and 32 phases gave 20.24 ps against 21.05 (kicks at 21a015c), where the output select line fell from
  9.93 to 7.55 ps. At 16 phases the estimate reads about 0.8 ps high.
- The bench's figure is that of the core's schematic. The estimate on the drawn core (`make jitter-drawn`) would
  take three times the bench's CPU time, and at 16 kicks its kicks drift out of the coverage check (above).

## Bench cost

The bench runs two simulations at a time (RUNS_AT_ONCE in `bench/jitter/kicks.py`, in CI as well), and its CPU time is that
of every ngspice run and of Python. These were its runs at c9ab4fd and at 21a015c,
on the core's schematic at tt:

| Part | At c9ab4fd | CPU (s) | At 21a015c | CPU (s) |
|---|---|---|---|---|
| Loop model (`spice/extract.py`) | 3 runs | 71 | 3 runs | 66 |
| Operating point | 7 runs | 67 | 7 runs | 63 |
| Node sizing | 2 runs | 17 | 2 runs | 18 |
| Kicks and their reference | 5 runs of 144.5 periods, 20 + 2 kicks | 932 | 4 runs of 120.5 periods, 16 + 2 kicks | 606 |
| Threshold pulses and their reference | 2 runs of 67 periods, 8 pulses | 156 | 2 runs of 43 periods, 4 pulses | 94 |
| Cycle | 1 run | 6 | 1 run | 5 |
| Core noise (16 phases, 10 outputs) | 1 run | 80 | 1 run | 40 |
| Other noise runs | 6 runs | 9 | 6 runs | 8 |
| Whole bench, Python included | | 1344 | | 906 |

Every kicked period costs about 1.25 CPU seconds at reltol 1e-5, some 440 time points. The estimate moved by
−0.02 ps with the cuts (21.07 to 21.05 ps), within the 0.05 ps by which it moved when every other kick of the
20-kick run was left out. What remains is over the 12 CPU minutes that the CI budget allows the bench:
- 12 kicks a node fail capa's check against its own scatter, and shorter windows fail the check on
  what a kick's slow part still moves in the last period of its window;
- a 40 ps largest step saved 5 % but raised the floor of a kick from 0.032 to 0.242 ps;
- the model fit, the operating point and the noise runs take 3.3 minutes whatever the kicks.
