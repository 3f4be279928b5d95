Design review
=============

The plan was reviewed before design work, and a second set of cases came from a later reading of the plan and the
specification. The table keeps each failing case, its severity, what was done, the test or run that covers it and
where it stands. Rows named ``pll:...`` are rows of ``signoff/pll.toml``. Benches are ngspice decks or command
benches under ``bench/`` (``python -m bench.NAME``).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - R1
     - The loop bench started from an open-loop band and vref with a short warm-up, so a small vref or vc error left
       150 to 400 ps at the step and the model comparison could not agree.
     - serious
     - The loop bench finds the band and vref to 100 kHz, starts from the whole oscillator state of its last search
       run (vc, vosc, integrator, latch and branch nodes) with the filter at that vref, and warms up in lock for 25
       reference cycles.
     - Row ``lock_prestep`` (every corner).
     - Met at every corner after the third attempt (``doc/failures.md``). Row ``model_agreement`` met at tt
       (6.44 % in the CI run of 5443e1c).
   * - R2
     - Peaking reached 2.1 dB at ff_cold with 0.8 times the gain, since the zero follows the absolute rppd·cmim
       product.
     - serious
     - Icp 7.5 µA, Rz 8 kOhm, Cz 200 pF, Cp 3 pF, as built in ``pump`` and ``loop_filter``.
     - Row ``peaking`` and its pytest; pump-current sweep as a make target.
     - Row ``peaking`` met at tt, ss_hot and ff_cold (0.82, 0.67 and 0.98 dB from the edge model, bench ``model`` at
       a05cb8d, ``doc/model.md``). The pytest with the filter's RC and the gain at 0.8 gives 1.71 dB at most, on the
       edge model. The sweep of ``make icp-sweep`` at 0.7 to 1.3 times the pump current (edge model of a05cb8d,
       parameter files of tt and ff_cold in ``tests/cases``) gives 0.66 to 1.27 MHz at ratio 8 and at most 1.36 dB
       of peaking (ff_cold, 0.7 times).
   * - R3
     - The jitter budget left out R1's noise.
     - serious
     - Oscillator impedance lowered (R near 1.9 kOhm, R1 19 kOhm as built).
     - Jitter bench with a line per source, unit test of a known white source.
     - Met at tt: 22.26 ps against 30, R1 at 10.87 ps (bench ``jitter``, commit a9de3e1, schematic core,
       ``doc/jitter.md``). ``tests/test_jitter.py`` integrates 17.7 nV/√Hz at vref through the loop of
       ``tests/cases/model_tt.toml`` against a quadrature of the loop's s-domain form, and white noise through a
       first-order loop against its closed form.
   * - R4
     - A signed oscillator gain made the spread goal pass any spread.
     - serious
     - The osc bench prints \|df/dvref\| and refuses a rising, non-monotonic or incomplete curve.
     - ``tests/test_tuning.py``: a falling 560 MHz/V curve gives +560 MHz/V in either order; flat, rising and bent-back
       curves and a missing band fail.
     - Done.
   * - R5
     - One Miller OTA as both integrator and preset driver had 13 to 22° of phase margin, and the filter could not
       reach the preset in time.
     - serious
     - Passive preset: a switched rppd divider at 0.5·VDD, 1.4 kOhm Thevenin, onto vref and directly onto vz.
     - Bench ``preset`` with the real filter, rows ``preset_settle`` (1 % at 2 µs) and ``preset_overshoot``, every
       corner.
     - Met at tt, ss_hot and ff_cold (preset runs of this change).
   * - R6
     - Register writes before enable, a stuck enable and a lost lock flag without auto_recal.
     - serious
     - Rules in ``doc/control.md``.
     - cocotb cases of the logic bench.
     - Met. Cases writes_before_search, enable_cleared and lol_frequency_low pass (row ``logic_failures``, CI run
       of 5443e1c).
   * - R7
     - At ff_cold and ratio 4 the check wrapped to band 0 and ACQUIRE could hang.
     - serious
     - Rules in ``doc/control.md``.
     - cocotb cases of the logic bench.
     - Met. Case ff_cold_ratio_4 passes (row ``logic_failures``, CI run of 5443e1c).
   * - R8
     - The lock time counted four searches where there are five.
     - minor
     - Restated near 20 µs.
     - Row ``lock_time``.
     - Met at tt, ss_hot and ff_cold, 17.35 µs worst over ratios 4 to 8 (model bench runs in ``doc/model.md``).
   * - R9
     - With the filter on ground, 5 mV of supply ripple gave a −31 dBc spur.
     - minor
     - Cz and Cp are split equally between vdd and vss in ``loop_filter``.
     - A loop run with 5 mV of 25 MHz ripple, as a make target.
     - Split built. ``make ripple`` (full transistor settling run at tt, schematic core, commit e44ce0f):
       reference spur −36.1 dBc with 5 mV of 25 MHz on vdd against −59.8 dBc in the same run without it, and
       31.2 against 20.8 ps over the last ten cycles. The comparators' supply regulation is still to come.
   * - R10
     - The crossings lacked ss transistors with bcs passives and ff with wcs.
     - minor
     - Both in the crossing set.
     - The osc and divider benches at every crossing, recorded.
     - Met. Every block's bench, osc and divider included, ran at every crossing at commit 66493ec
       (``doc/crossings.md``).
   * - R11
     - The loop command also runs its search decks, and the default time-out of a run is 30 minutes.
     - minor
     - The loop bench has ``minutes = 45``.
     - Bench times of the full CI run in ``doc/bench_times.md``.
     - Recorded in ``doc/bench_times.md`` from the full CI run of this change.
   * - R12
     - A drawn core's configuration of kind analog was thought to fail the lock check.
     - none
     - None needed.
     - Lock check of ``signoff/osc_core.toml`` when the layout lands.
     - Met. ``signoff run signoff/osc_core.toml`` passes lock, DRC, LVS, pex, core_range_high and its layout fault
       at commit 474ea94.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - S1
     - Only the loop run held the transistor divider, at N = 8. A dead load path or swapped ratio bits still divide by
       8, so ratios 4 to 7 and the 450 MHz search speed were never shown.
     - serious
     - A divider bench counting clk edges per div period for N = 4 to 8 at 100 and 450 MHz.
     - Row ``divider_counts`` (no wrong count), every corner.
     - Met at tt, ss_hot and ff_cold.
   * - S2
     - LOCKED judged each 32-cycle window alone, so a lasting 2 % frequency error never set lol.
     - serious
     - LOCKED accumulates the count difference from the moment of lock and sets lol at ±2 (``doc/control.md``).
     - A cocotb case with the oscillator 2 % low in LOCKED.
     - Met. Case lol_frequency_low passes (CI run of 5443e1c).
   * - S3
     - The preset reached Cz only through Rz (τ near 2 µs), and a re-entry to SEARCH waited 0.32 µs, so a count
       could pick a code one step fast.
     - serious
     - The pump switches its divider onto vz as well as vref (new port ``vz`` of ``pump`` and ``loop_filter``), and
       every entry to SEARCH waits 50 cycles with preset on (``doc/control.md``).
     - Row ``preset_settle`` from 0 V and from VDD; the wait in the logic bench.
     - Met. Circuit part at every corner; case recal_search passes (CI run of 5443e1c).
   * - S4
     - No run started the bias and oscillator from the off state, so a weak start-up leg could pass every row.
     - serious
     - Bench ``startup``: bias, core, pump, filter, divider and buffer from a discharged state with the supply
       ramping and en low, then en high.
     - Rows ``start_vref``, ``start_frequency`` (every corner) and ``start_cold`` (ss, 1.14 V, −40 C).
     - Met at tt, ss_hot, ff_cold and ss at −40 C with the present core; ff at 125 C and 1.14 V was run with the first
       core.

Review of the first loop
------------------------

The first transistor loop was read as a design review: netlists, benches, measurement code, the loop's waveforms at
three corners and a clean-clone CI run. The figures of the status column come from the full CI run named in
``doc/bench_times.md`` unless the column names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - F0
     - A clean-clone CI run took 72 min and 362 CPU-min on an 8-core machine and ended in SIGNOFF FAIL, with the loop
       bench timed out at 45 min at every corner. A 2-core machine could not finish inside 120 min.
     - serious
     - Every first run starts from the discharged supply with uic and later runs from the last state, with no gmin
       stepping. Runs write only their probes and the end state. The osc bench runs the core with its bias and
       buffer in one transient. The model predicts band and vref, so the loop search takes three runs. The
       start-up, duty and divider benches are shorter. The loop bench uses the specification's two-run fallback,
       since the full transistor settling run costs 25 to 27 CPU-min a corner here (``make loop-full``).
     - The CPU sum of the CI run in ``doc/bench_times.md``.
     - Met. The clean-clone CI run of commit a6571cd took 102 CPU minutes and 22 minutes of wall time on 8 cores.
   * - F1
     - bench/startup.sp gave freq_error_pct = 0 when phi never toggled, so a bias stuck at zero passed start_frequency
       and start_cold.
     - serious
     - A window with too few edges gives 0 MHz and a frequency error that fails the row.
     - ``tests/faults/bias_startup_cut.patch`` run once on a copy (``doc/failures.md``); pytest of the start-up
       measurement on synthetic signals.
     - Done.
   * - F2
     - At ss, 1.14 V, −40 C, code 0 and 0.42·VDD the OTA tail had 8 mV of saturation margin and the comparator tail was
       32 mV in triode. A dead OTA pulls vc to 0 and the loop sticks with no div edges.
     - serious
     - Comparator input pair 32 µm at L = 0.5 µm with 1.8 kOhm loads and wider tails, OTA input pair, tail and load
       resized. The logic treats a window with no div edges in ACQUIRE or LOCKED as a loss of lock, and the model
       gives no edges when vc leaves its fitted range.
     - Row ``cold_headroom`` (least tail drain voltage at ss, −40 C, code 0, 0.42·VDD, at least 100 mV); a scratch run
       with 1.5 times the wire loads on comparator, latch and switch-driver nodes (comparator tail margin 108 to
       88 mV, OTA 58 mV); cocotb cases of div edges stopping in ACQUIRE and LOCKED.
     - Met. The idle comparator's vc-side input sits 28 mV in triode at ff, 125 C, 1.14 V, code 7, 0.58·VDD, with
       86 mV of margin at the trip (``doc/failures.md``). With the extracted core in every bench (``signoff run
       signoff/pll.toml`` at commit 474ea94) ``cold_headroom`` reads 149.7 mV.
   * - F3
     - The latch-to-ramp delay is not cancelled by the integrator and adds about 2.7 times itself to the half-period.
     - medium
     - Switch-driver pull-down widened (phi to switch gate 46 to 32 ps at tt, 63 to 45 ps at ss_hot). The model takes
       the delay (td_ramp_s) into each half-period.
     - The model bench's fitted td_ramp_s at each corner, and its tuning curve against the core runs (within 0.7 %).
     - Done. On the extracted core (run of commit 474ea94) the fitted td_ramp_s is 36.3, 56.6 and 23.5 ps at tt,
       ss_hot and ff_cold, against 38.4 ps at tt on the schematic (CI run of 5443e1c).
   * - F4
     - Preset on in OFF and FAIL drew 217 µA with nothing running, and the pump's V/R divider was never gated.
     - medium
     - The logic asserts preset only in BIAS, SEARCH, CHECK and the 50-cycle preset step. The pump has an en port
       that gates its V/R divider and reference. The divider's flip-flops hold their state nodes while en is low.
     - Row ``off_current`` (bench off_state, at most 2 µA, every corner); cocotb case enable_cleared (en, preset and pump off in OFF).
       At the crossings the comparator and OTA tails leaked 19.3 µA at ff, 1.14 V, 125 C. They now sit on
       en-gated footers, and row ``off_current_hot`` (at most 5 µA) keeps that case.
     - Met.
   * - F5
     - The bias start-up was reset only by en, so a core that dropped to zero current with en high never restarted.
     - medium
     - Level-sensing start-up leg in ``bias``.
     - Row ``restart_frequency`` (bench restart, supply dip from 1.14 V to 0.5 V and back with en high, every
       corner).
     - Met.
   * - F6
     - Pump and preset benches used an ideal 10 µA bias, the PFD bench loaded its outputs with inverters, and the duty
       bench fed vref from an ideal source.
     - medium
     - Pump and preset benches take ib_cp from a bias cell; the PFD drives a pump; the duty bench feeds vref through
       the loop filter from a preset-like divider.
     - Benches pump, preset, pfd and duty, rerun at every corner.
     - Done.
   * - F7
     - scripts/rows_table.py judged rows itself and passed a missing corner or a negative figure under a lone max.
     - medium
     - The table copies each verdict from signoff's report.json and fails on a missing item.
     - ``tests/test_rows_table.py``.
     - Done.
   * - F8
     - mean_power's trapezoid and the pre-step window could be broken without a failing test.
     - medium
     - Tests with a clustered, unevenly sampled current and with an error placed just before the pre-step window.
     - ``tests/test_measure.py``, ``tests/test_loop_figures.py``.
     - Done.
   * - F9
     - Extra divider edges, a touched level and a short record passed, and start_error_ps had no sign.
     - medium
     - A crossing needs a pass through a band around the level, each reference cycle needs exactly one divider edge,
       a record must reach its planned end, and start_error_ps is signed along the step.
     - pytest cases for each in ``tests/test_measure.py`` and ``tests/test_loop_figures.py``; rows ``short_counts``
       and ``short_correction`` on the ten-cycle transistor run.
     - Done.
   * - F10
     - Figures that named no commit, and figures from uncommitted scratch decks.
     - minor
     - Figures name their command and commit. The PFD and pump transfer deck is the model's ``model_pump`` deck.
       The crossing runs come from ``crossings/crossings.toml`` behind ``make crossings``.
     - Reading ``doc/``.
     - Done for the documents written with this change.
   * - F11
     - .ci/run installed nothing.
     - minor
     - .ci/run installs make, iverilog, ngspice, patch and python3-venv with apt-get where missing.
     - The clean-clone CI run with an empty HOME.
     - Done.
   * - F12
     - With preset gated and band_override skipping SEARCH, an unreachable override held up until the core stopped,
       and FAIL kept pump and preset off, so a good override went to ACQUIRE with the core dead. Div edges stopping in
       LOCKED without auto_recal did the same.
     - serious
     - 50 cycles with pump off and preset on before every entry to ACQUIRE that does not come from CHECK. A window
       with no div edges goes there whatever auto_recal is. The model gives no edges outside the fitted vc range.
     - cocotb cases: unreachable override, FAIL, good override reaching LOCKED; div edges stopping in LOCKED with
       auto_recal clear.
     - Met (rows ``logic_failures``, ``logic_cases``).

Review of the landed specification
----------------------------------

Main at 12c4504 was read as a design review, with a clean-clone CI run on a slower 8-core machine and runs of its
own. The findings on the oscillator core, the loop bench, the figures and the cost are below. The status column
names the run behind each figure, and the clean-clone CI run is the one of ``doc/bench_times.md``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - V1
     - The idle bank plates had no DC path but their off switch. At 125 C leakage walked them into the drain
       junction's forward region, and the drawn core drifted 53 kHz in 1.6 µs at ss_hot. PMOS keepers fixed ss_hot
       but left a 30 to 120 ns memory that broke ff_cold.
     - serious
     - A transmission gate per bank bit shorts each idle plate to its cap node, PMOS on the bit and NMOS on its
       inverse, sized at ss, 1.14 V, −40 C (0.67 ns with its capacitor). Its channel loads the cap node, so C0 went
       from 542 to 360 fF. The 1 Cu gate gives 72.5 ps with its plate against the 50 ps aimed at.
     - Row ``osc_core:spec:plate_drift`` (bench ``drift``, extracted core, 2 µs after a band change, codes 0 and 7,
       ss_hot and ff_cold).
     - Met. At most 0.00049 % at the four points, after the drift bench started from a settled search state and
       read its windows at tight tolerances (``signoff run signoff/osc_core.toml`` at cffbd4e). The old bench's
       0.0075 and 0.0163 % came from the bias's start-up and the time step, not from the plates. With the
       comparator bias of 6 units the four points read at most 0.00018 % (``signoff sim`` at merge 6ac8356).
   * - V2
     - ``signoff/pll.toml`` simulated the core's schematic, so no loop row ran on the drawn core.
     - serious
     - The core's layout key is in ``signoff/pll.toml``, and every bench but ``jitter`` simulates the extracted
       core. The 200 MHz setting sits at 0.468, 0.472 and 0.481 of VDD (tt, ss_hot, ff_cold, bench ``loop`` at
       ae593f4), so the bank was not re-centred.
     - The clean-clone CI run; ``make loop-full`` at three corners.
     - Done in ``signoff/pll.toml``. The full runs' figures are in ``doc/datasheet.md`` (Closed loop).
   * - V3
     - lock_prestep was read from a run whose reference was aligned to extrapolated divider edges at a tuned vref.
     - serious
     - A ten-cycle lock run on transistors starts from the confirmed search state at the vref where the search's
       line gives 200 MHz, with the reference aligned to the divider edge at that rate. The short run starts from
       its end state, every node included, with only vref and vz set to its mean, and the reference going on in its
       phase.
     - Bench ``loop`` at three corners.
     - Built. 19.6, 27.7 and 35.9 ps (tt, ss_hot, ff_cold, bench ``loop`` at ae593f4, extracted core), missed at
       ff_cold and in ``signoff/pending`` (``doc/failures.md``, attempts 8 to 10).
   * - V4
     - The settling run put a B-source follower in place of out_buffer, and reference_spur came from a behavioural
       oscillator.
     - serious
     - The spur comes from the transistor buffer's edges into 100 fF in the short run's eight cycles before the
       step. The fitted run has no output buffer and nothing in its place, and its oscillator's d_osc takes vref
       directly, with kit transistors as the bias load.
     - Bench ``loop`` at three corners.
     - Done. −68.0, −66.3 and −68.6 dBc (bench ``loop`` at ae593f4, extracted core).
   * - V5
     - model_agreement compared the model with the fitted run, whose oscillator has the model's own gain.
     - serious
     - At tt the short run on transistors goes on for 16 cycles after the step, and the model, started from the
       phase and frequency error of the eight cycles before it, is compared with those cycles.
     - Bench ``loop`` at tt; the full runs' own figure.
     - Done. 14.50 % at tt (bench ``loop`` at ae593f4, extracted core).
   * - V6
     - The From column called every loop row schematic, pending lacked items, and the README said that any pending
       row gives SIGNOFF OPEN.
     - medium
     - The loop command prints a run line before each figure, and ``scripts/rows_table.py`` takes the From column
       from it and fails on a figure without one. ``signoff/pending`` lists the drift row, the jitter estimate on
       the drawn core and the crossing below. The README says which pending rows signoff judges.
     - ``tests/test_rows_table.py``; reading README, datasheet and pending.
     - Done.
   * - V7
     - The bandwidth and peaking rows came from an s-domain form with a half-period delay, which read about 13 %
       above the edge model.
     - medium
     - The rows come from the edge model's response to a 1 ns reference step. The edge model also read vref only at
       the start of each half-period, which missed part of the pump's charge on Cp, and now solves a half-period
       again when vref moves within it. The s-domain form with the pump as an impulse sampler and no hold is the
       check.
     - A pytest holds the edge model's bw8_mhz and bw4_mhz within 3 % and peaking_db within 0.15 dB of the sampled
       form at the tt and ff_cold parameter files; bench ``model`` at three corners.
     - Done. 1.002, 1.065 and 1.006 MHz at ratio 8 (tt, ss_hot, ff_cold), peaking at most 0.979 dB, within 0.2 %
       and 0.005 dB of the sampled form (bench ``model`` at a05cb8d, extracted core, ``doc/model.md``).
   * - V8
     - Comparator noise was put on the branch through its Γ, although the integrator takes back a threshold error,
       and the flicker of R1 and the output gates was weighted by the mean of abs(I), where their current turns
       over each half-period.
     - medium
     - Each comparator's response to a threshold error of one trip is measured by 4 mV pulses from a bench-only
       source in series with its threshold input, and its input noise goes through that response. The flicker
       parts of R1 and the gates, read apart from their thermal parts, take the sign of the current through R1
       at each bias phase.
     - ``tests/test_isf.py`` and ``tests/test_jitter.py`` (threshold response, flicker sign); the jitter bench.
     - Done. The comparators give 2.24 ps (5.7 ps as a charge at commit a9de3e1), and R1 and the gates 10.54 and
       9.83 ps with their flicker signed (10.55 and 10.33 unsigned), rj_ps 21.06 ps in ``signoff sim
       signoff/pll.toml jitter --corner tt`` at 713aa92, estimate on the core's schematic.
   * - V9
     - No known-answer test covered the jitter path, so 1/(1+G/2) in place of 1/(1+G) went unnoticed.
     - medium
     - A white-FM core source through a first-order loop against its closed form (0.0771 ps), and a synthetic
       total through the loop at tt against the loop written out in the test (16.10 ps).
     - pytest. The mutation, applied to a scratch copy of ``model/jitter.py``, fails both tests (0.1101 against
       0.0771 ps, and 20.73 against 16.10 ps).
     - Done.
   * - V10
     - The impulse sensitivity of the extracted core was refused for 3 to 5 ps of numerical noise per kick, so the
       jitter row stayed on the core's schematic.
     - medium
     - The floor of a kick is read from two runs with no charge that differ only in their sources' breakpoints,
       the kicked runs use reltol 1e-5, and a node whose kicks stand less than ten times above the floor or
       their own scatter is kicked again harder, up to 20 % of its q_max.
     - The jitter bench on the extracted core.
     - Open. On the extracted core the floor is 0.151 ps and every node passes (capa 16.0, capb 17.4 and vint
       22.0 ps rms), in ``signoff sim signoff/pll.toml jitter --corner tt`` at 8057214 with osc_core in the
       bench's cells. The device noise runs now place every drawn device on the schematic's and pass on the
       drawn core, but ``make jitter-drawn`` (bench ``jitter_drawn``) at 4305d9e stopped in the impulse
       sensitivity, where vc's 16 kicks drifted out of the coverage check. The estimate would take about 37 CPU
       minutes, over the CI budget, so the CI bench stays on the core's schematic and ``jitter_drawn_core``
       stays in ``signoff/pending``.
   * - V11
     - The ACQUIRE lock rule was never exercised: without the test of the run sum every case ran as before.
     - serious
     - Case acquire_one_fast gives div edges one count fast in every window from the entry to ACQUIRE, which must end
       in FAIL after 16 windows without LOCKED. The lock cases check that ACQUIRE lasts its four windows. Fault
       ``tests/faults/acquire_window_alone.patch`` drops the run sum from the lock rule.
     - Case acquire_one_fast; the fault, which must fail ``pll:spec:logic_failures``.
     - Done. The case passes (``signoff sim signoff/pll.toml logic`` at 0daa793). With the fault planted in a copy,
       the same run gives failures 1 (acquire_one_fast), the clock reaching LOCKED after four windows.
   * - V12
     - The reset test's result was left out of the bench's failures, so a reset that left en or preset high gave
       failures 0.
     - medium
     - ``tb/logic.py`` counts the reset test among the failures and the cases.
     - ``tests/test_logic_bench.py``: a copy of ``rtl/`` with en reset to 1 fails the reset test with no unknown bit,
       and the count gives one failure.
     - Done (pytest at 0daa793).
   * - V13
     - A BAND write with band_override clear restarted a locked loop, 14 µs with locked low and no lol. Override
       changes were made only from OFF, RATIO was never written in LOCKED, and reset never came with div running.
     - medium
     - From SEARCH on a write restarts only when it changes a setting in use: a new N, a new BAND code with the
       override set, or a change of band_override. FAIL takes those writes as a retry. With the override set a loss
       of lock keeps the code and goes through PRESET even with auto_recal set. Rules in ``doc/control.md``.
     - Cases override_in_locked, override_recal, ratio_write_locked, fail_writes and reset_in_search;
       writes_before_search now expects no restart from BAND in SEARCH.
     - Done. Every case passes (``signoff sim signoff/pll.toml logic`` at 0daa793). On the RTL before the change the
       first four and writes_before_search fail (the RTL of 84c8179 with the new cases).
   * - V14
     - The flow bench ignored check_setup (unannotated drivers, unclocked registers, unconstrained endpoints), the
       slew, capacitance and fanout violation counts of the final report, and DRC after fill.
     - medium
     - Every timing session (OpenSTA at the slow and fast Liberty, OpenROAD at the typical one) runs check_setup and
       the annotation report, and the bench fails on any warning or unannotated driver but the clock tree's seven
       dummy loads, whose outputs have no net. The final report's three counts and KLayout's minimal deck on the
       filled GDS, without density rules, count in ``violations``. The flow's fill is filler cells; its metal
       density fill is off (``doc/flow.md``). The logic's power at the typical Liberty is printed and is in the
       datasheet's power table.
     - ``tests/test_flow_bench.py`` on real reports in ``tests/cases/flow_*``: each check_setup finding, an
       unannotated and a partly annotated driver, each final count alone, a DRC marker in the GDS, and a missing
       or garbled section of each report. Bench ``flow`` (``signoff sim signoff/pll.toml flow``, commit a9c73ff).
     - Done. check_setup clean at all three Liberty files, ``violations`` 0 (slew, capacitance and fanout 0 and
       0 KLayout errors), 458 µW in lock and 529 µW at the constraint clocks, 314 CPU seconds (routed layout).
   * - V15
     - ss transistors at 1.14 V and −40 C with bcs passives had never run on the extracted core.
     - medium
     - Run. At code 0 and 0.42·VDD the least tail drain voltage was 52.0 mV, under row cold_headroom's 100 mV. The
       comparators were too slow for the short bcs RC, so the integrator pulled vc down to 0.468 V and the tails
       into triode. A current that does not rise with low resistance made it worse (26 mV at half the current), so
       the bias gives the comparators 6 units (30 µA at tt) in place of 4.
     - ``signoff sim crossings/crossings.toml osc_run --corner ss_bcs_cold --at code=0 --at alpha=0.42`` and
       ``startup`` (commits fe76f6b and b3f1fc2, ``doc/crossings.md``).
     - Done. 119.7 mV at the crossing (vc 0.586 V), 149.1 mV at row cold_headroom's own point, start-up met.
   * - V16
     - short_correction's bound of 0 passed a pump at a tenth of its current, and bias_startup_cut.patch stood in
       no fault entry.
     - minor
     - Row ``correction_model`` bounds the short run's first correction to between 0.5 and 2 times the model's for
       the same step, the model fitted at the corner (``model.loop.first_correction_pct``). Row ``bias_current``
       (comparator bias at least 10 µA) fails the cut start-up leg, which the fault entry names.
     - signoff's fault stage; ``tests/test_model.py``.
     - Done. ``signoff sim signoff/pll.toml loop`` at commit 91cd576 (extracted core) reads 0.769, 0.668 and 0.885
       at tt, ss_hot and ff_cold. The model is fitted from the same pump, so a pump at a tenth of its current moves
       both and this row alone does not catch it; bandwidth_ratio8 does (about 0.15 MHz). Before the loop printed
       the figure, a scratch run with the ratio added gave 0.692 at tt
       (bench ``loop`` on a copy of cbf65b2, extracted core). From the model's 14.15 and 16.26 % (bench ``model`` at
       a05cb8d) and the short runs' 8.33 and 13.51 % (bench ``loop`` at ae593f4) it reads 0.59 at ss_hot and 0.83 at
       ff_cold. With the cut leg ``ib_cmp_ua`` reads −9.7e-5, 0.012 and −1.1e-5 µA at tt, ss_hot and ff_cold
       (bench ``bias`` on a patched copy of 84c8179), against 20.07, 24.46 and 18.32 µA without it.
   * - V17
     - CI took 231 CPU-min on a slower machine, and the loop command 30.7 to 33.1 min of wall time a corner against
       its 45-minute time-out.
     - medium
     - The search takes as many open-loop runs as it needs to reach 0.05 % from the model's vref, the fitted run goes
       side by side with the transistor runs, and every run prints its CPU time.
     - ``doc/bench_times.md`` from the clean-clone run.
     - Open. The clean-clone run of 09bae5e took 260 CPU minutes (15514 s user, 60 s system) and 49.5 minutes
       of wall time, with the loop command at 22 to 25 CPU minutes a corner, over the budget of 150 and 20. After
       the cuts of ``doc/failures.md`` (ci_cpu_budget, attempt 3) the clean-clone runs of 1733479 and 060909f took 210.6
       and 203.7 CPU minutes and 40.7 and 39.1 minutes of wall time, the loop command 25.9, 20.7 and 23.0 CPU
       minutes a corner in the second, and the run of bcfe2e7, with no result kept between benches, 189.1.
       Still over, in ``signoff/pending``.

Review of the drawn loop
------------------------

Main at 4327a94 was read as a design review: the loop bench's logs at three corners, the core's netlists, the model
bench's code, the datasheet and a clean-clone CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - W1
     - The comparator delay that the model bench fits is 0.59 to 0.62 ns at tt and 0.80 to 0.84 ns at ss_hot. At
       ss_hot that puts vc near the top of the tuning window, and a rail 0.1·VDD lower takes it towards the
       comparator pair's Vgs plus its tail's saturation voltage.
     - serious
     - Comparator delay at most 0.5 ns at ss_hot on the regulated rail, a faster latch, a comparator input pair with
       a lower Vgs.
     - The model bench's fitted delays and the supply bench's fmax at ss_hot, both in regulated mode.
     - Open. The main line keeps the core's comparator and latch. A redesign for the rail (commit 22055c2, off the
       main line) reads 0.70 to 0.75 ns from trip to phi at ss_hot on 1.026 V (schematic) and 0.91 to 0.94 ns
       extracted, and fails lock_start at tt. supply_range_high holds at ss_hot with the present core: 212.8 MHz in
       regulated mode (CI run of 9422179, extracted core).
   * - W2
     - The model bench kept the core deck's readings under ``build/model_core``, keyed by a hash of the deck and the
       kit's files, and the loop bench and the pump fault read them back, a result shared between benches.
     - serious
     - Removed. Every bench that needs the core's readings simulates the core deck at its own corner, and nothing
       writes a cache.
     - The clean-clone CI run without ``build/model_core``; ``tests/test_imports.py``, which fails on an import that
       runs from ``model/`` to the benches or closes a circle.
     - Removed at d504a96. The clean-clone CI run of bcfe2e7 ran without ``build/model_core`` and ended in SIGNOFF
       PASS for the drawn core and SIGNOFF OPEN, open only on the regulated mode's rows, for the loop.
   * - W3
     - lock_prestep is read in a short run that starts from a lock run still drifting (+6.1 kHz at tt, +13.1 kHz at
       ss_hot), and moves by about 8 ps with the search's path.
     - medium
     - The short run starts with vref and vz each moved from the lock run's end state by its measured frequency
       error over the search's gain, and its line prints the drift over the 8 cycles before the step.
     - The loop bench at three corners.
     - Built. signoff sim of the loop bench at d0c3a05 (extracted core, bypass) moved vref and vz by +20.2, +31.6
       and +28.4 µV at tt, ss_hot and ff_cold and read lock_prestep 12.7, 9.7 and 5.4 ps with 3.8, 9.4 and 5.8 ps of
       drift over the 8 cycles. The lock run itself still drifts (+10 to +16 kHz), and its last phase error carries
       into the short run. The clean-clone CI run of 7cdc979 read 3.3, 22.9 and 35.1 ps with +0.9, −10.7 and −12.7 ps
       of drift; at ff_cold the lock run took up a vref step of −0.74 mV from a one-run search, and the row stands in
       ``signoff/pending``. In regulated mode one more open-loop run at the aimed vref took tt and ff_cold from 18.9
       and 26.3 to 13.0 and 16.2 ps (``doc/failures.md``).
   * - W4
     - The whole transistor settling run at ss_hot read 70.7 ps before the step and 52.4 ps over its last ten cycles
       at reltol 3e-4, with some 30 ps of wander put down to numerical error, and had never run at 1e-4.
     - medium
     - Run once at 1e-4 outside CI with its own time-out (bench ``loop_fine``, 150 minutes, ``make loop-fine``).
     - The recorded run.
     - Run at ss_hot on the code of 10b0b58: 17.1 ps before the step, 8.5 ps over the last ten cycles (falling
       smoothly, 7.0 to 2.4 ps), lock_start 1014.5 ps, a first correction of 9.8 %, 4379 CPU s (3658 in the settling
       run) and 73.4 minutes of wall time. The wander at 3e-4 was numerical.
   * - W5
     - The output moves 13.9, 8.0 and 4.4 ps per mV of supply tone at 2.5, 10 and 25 MHz at tt, with vref
       following half of the ripple as the split plates make it. 5 mV near 3 MHz gives about 60 ps peak.
     - serious
     - The whole core, the filter's upper plates, the preset divider and the top of the pump's V/R divider on one
       regulated rail, vddc, with rows for its sensitivity, range, margin and rejection.
     - The supply bench at three corners in regulated mode, and `make supply-bypass` in bypass.
     - Built. supply_sensitivity reads 1.48, 2.73 and 1.65 ps/mV at tt, ss_hot and ff_cold in regulated mode,
       against 24.4, 27.7 and 17.9 in bypass, and stands in ``signoff/pending`` at ss_hot after two attempts. Range,
       margin and rejection are met (CI run of 9422179, extracted core).
   * - W6
     - The datasheet's supply ripple section reported runs on the core's schematic before the plate gates, never
       repeated.
     - minor
     - Replaced by the supply bench's figures.
     - Reading the datasheet (Supply).
     - Replaced. The datasheet's supply section gives the supply bench's runs in both modes.
   * - W7
     - In every fitted settling run the last ten cycles still fell by 0.5 to 0.8 ps a cycle, the tail of the
       0.1 MHz zero, so lock was read before the loop had settled.
     - medium
     - The fitted run goes on to a cap of 6.4 µs after the step, and lock is read at the first ten cycles, 90 or
       more after the step, whose line moves by less than 2 ps. The run prints that window and its slope
       (settled_cycles, tail_slope_ps). The fitted oscillator's state cannot be handed to a later run, so the run
       always goes to the cap.
     - The loop bench at three corners; tests of the window in ``tests/test_loop_figures.py``.
     - Built. signoff sim of the loop bench at d0c3a05 read lock 11.2, 1.9 and 16.1 ps at tt, ss_hot and ff_cold,
       settled 99, 139 and 115 cycles after the step with slopes of -0.14, -0.19 and -0.19 ps a cycle, against
       26.1, 21.2 and 25.2 ps over the last ten of 90 cycles before (CI run of fda1eb3).

Review of the regulated-rail plan
---------------------------------

The plan's Supply section was read by one reviewer against the specification, the plan, the locked rows and the
netlists, with small calculations and no simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 18 12

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - U1
     - cold_headroom (ss, 1.14 V, −40 C, code 0, α 0.42) keeps 149 mV on VDD. On vddc = 1.026 V the tails keep
       about 82 mV by hand, and the schematic then read 105.6 mV at −40 C and 125.1 mV at 125 C.
     - serious
     - Comparator input stage and integrator input pair for the rail, a faster latch, tails at 100 mV or more on
       vddc, and CTRL.regulate resetting to 0 until the regulated mode holds every locked row.
     - Row ``regulated_headroom`` (supply bench, every corner) and the supply bench at ss, −40 C.
     - regulated_headroom reads 164.1, 107.8 and 220.7 mV at tt, ss_hot and ff_cold (CI run of 9422179, extracted
       core, present comparator). At ss and −40 C with the whole core bench at 1.026 V the extracted core keeps
       106.8 mV (osc_run at 360512c), and the redesign off the main line 136.7 mV. CTRL.regulate belongs to the
       logic's regulated mode, not built yet.
   * - U2
     - A 20 kHz target filter has τ = 8 µs, so vddc would be at 22 % of its target at the end of BIAS.
     - serious
     - The filter's resistor is shorted while preset is high, through transmission gates, with low-ohm strings of
       the target's and the sense tap's ratios and a sink on vddc, all on only while preset is high. Rejection is
       budgeted from 200 kHz.
     - The regulator's start-up run (bench/supply/regulator.py) and the supply bench's rail start.
     - vddc within 0.37, 0.45 and 0.20 % of its target 1 µs after en at tt, ss_hot and ff_cold (regulator's start-up
       runs on the schematic). The start-up bench in regulated mode (``make startup-regulated`` at ef90c62,
       schematic blocks, extracted core) reads vddc within 1 % of its target 731, 941 and 547 ns after en at tt,
       ss_hot and ff_cold and 1164 ns at ss, 1.14 V and −40 C, all inside BIAS's 2 µs, with every start row met
       (129.50, 104.34 and 161.25 MHz at tt, ss_hot and ff_cold against 132.72, 107.77 and 164.07 in bypass). vddc
       first falls 6.7 to 12.4 % under its target, and at −40 C it misses the plan's 1 µs (``doc/failures.md``).
   * - U3
     - At 0.1·VDD and 125 C the pass device is not saturated, and the filter plates give the rail only 50 pF in
       series through vz, so 45° of margin leaves about 7 dB of rejection.
     - medium
     - The pass device's coupling budgeted, and the output capacitor sized from it: about 1.6 nF of PMOS in
       accumulation, a feed of VDD onto the sense tap and a sense divider flat above 60 kHz.
     - Rows ``regulator_margin`` and ``regulator_rejection`` (supply bench, every corner).
     - Met. Margin 60.2, 63.2 and 58.6° and rejection 23.97, 23.24 and 23.91 dB at tt, ss_hot and ff_cold (CI run
       of 9422179, schematic regulator). The capacitor is about 1.6 nF, not the 0.3 to 0.6 nF planned
       (``doc/failures.md``).
   * - U4
     - A regulate write in BIAS was to take effect from the next BIAS, which the normal path never reaches, so the
       rail would stay regulated while CTRL read 0.
     - medium
     - CTRL.regulate is the regulate pin, so a write applies at the edge that takes it, and STATUS.regulated reads
       the pin back. SEARCH and CHECK restart, PRESET, ACQUIRE and LOCKED go through the 50-cycle preset step with
       the code they hold, OFF and BIAS move only the pin, and in FAIL any CTRL write that keeps enable set is a
       retry (``doc/control.md``, Regulated mode).
     - Eleven cocotb cases of the logic bench (regulate_reset, regulate_in_off, _in_bias, _in_search, _in_check,
       _in_acquire, _in_locked, _same_value, _with_override, _in_preset, _in_fail) around the loop's behavioural
       plant, whose core runs 3.5 % slower while the pin is high (the shift between the modes at tt, extracted
       core); rows ``logic_cases`` and ``logic_failures``; bench ``flow``.
     - Done. signoff sim of the logic bench at 8d70176: 35 cases, 0 failures; regulate_in_locked relocks 7.12 µs
       after the write in either direction. The flow bench at the same commit holds its rows: setup slack 4.636 and
       4.852 ns, hold slack 0.362 and 0.095 ns, 0 violations, 1247 cells (``doc/control.md``).
   * - U5
     - Moving the pump's whole V/R reference to vddc would put Xmref on vddc with its copies on VDD, raising Icp two
       to three times.
     - medium
     - Only the top of the V/R divider moves to vddc. The amplifier, Xmref and every copy of vpr stay on VDD.
     - The pump bench with its divider's top at VDD and at 0.9·VDD (``--at rail=0.9``), three corners.
     - Icp up at 0.9·VDD over Icp at VDD: 0.8986 at tt, 0.8992 at ss_hot, 0.8981 at ff_cold (6.749, 5.707 and
       7.964 µA against 7.511, 6.346 and 8.868), so Icp·Rz follows vddc (``signoff sim`` of the pump bench at
       8329cc2, schematic).
   * - U6
     - The planned supply and regulator benches would add about 21 CPU minutes to a CI at 203.7 against 150, and a
       3 mV tone at 1.4 ps/mV is near the loop runs' numerical wander.
     - medium
     - One supply bench in regulated mode at every corner, reltol 1e-4, three 5 mV tones on 300 edges. Bypass runs
       and other sweeps are make targets.
     - ``doc/bench_times.md`` from the clean-clone CI run.
     - The supply bench takes 16 to 21 CPU minutes a corner, three times the 7 planned, two thirds of it in the
       tone run on the extracted core. ``ci_cpu_budget`` stays pending (``doc/bench_times.md``).
   * - U7
     - The fitted settling run's behavioural core drew nothing from vddc, so the regulator there saw 3 µA.
     - minor
     - In either mode the fitted oscillator draws its mean current from vddc through a kit NMOS copy of the
       comparators' bias diode and reads α as vref over vddc. Two align runs at 30 and 20 diode widths, and the line
       through them, set that load so that vddc sits where the transistor core holds it, since in regulated mode the
       drop is the regulator's and not the pass device's.
     - The loop bench in regulated mode (``make loop-regulated``), whose align line prints both rails.
     - Done. signoff sim of the loop bench with ``PLL_LOOP_MODE=regulated`` at fafb9b9 (extracted core) set 22.6,
       20.1 and 25.2 diode widths at tt, ss_hot and ff_cold and held vddc 0.16, 0.03 and 0.18 mV under the
       transistor core's (1.07717, 1.02337 and 1.13156 V).
   * - U8
     - In regulated mode the error amplifier's noise sets vddc's noise, which reaches the output through the core's
       8 to 14 ps/mV. 100 nV/√Hz from 1 to 12.5 MHz is about 2.7 ps rms, and the jitter estimate had no such source.
     - medium
     - The regulator's noise at vddc budgeted at 100 nV/√Hz or less from 1 to 12.5 MHz. The model
       (``model/supply.py``, ``make supply-jitter``) takes its .noise density at vddc (0.1 to 20 MHz, the greater of
       the 0.2 and 1.5 mA runs, rising as flicker below 0.1 MHz) through the supply bench's bypass sensitivity and
       the loop's 1/(1 + G) over 10 kHz to 12.5 MHz, and adds it to rj_ps as a root sum of squares.
     - ``tests/test_supply_jitter.py`` (a flat and a 1/f sensitivity against their closed forms, the loop's shaping
       against quadrature, the log reader); ``make supply-jitter`` on the clean-clone CI run of fda1eb3 and the
       bypass supply runs at 10b0b58.
     - Estimate from simulated sensitivities and device noise, not a jitter bench run in regulated mode. The noise at
       vddc is 83.0, 88.8 and 66.0 nV/√Hz at most from 1 to 12.5 MHz at tt, ss_hot and ff_cold, inside the budget,
       but it rises to 110 to 143 nV/√Hz at 0.1 MHz, where the held pushing is largest, so the term is 6.46, 8.52
       and 3.93 ps rms against the 2.7 planned (``doc/failures.md``). random_jitter holds with it: 22.2, 22.9 and
       21.6 ps against at most 30, with the typical rj_ps of 21.20 ps at every corner.
