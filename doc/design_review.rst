Design review
=============

The plan was reviewed before design work, and a second set of cases came from a later reading of the plan and the
specification. The table keeps each failing case, its severity, what was done, the test or run that covers it and
where it stands. Rows named ``pll:...`` are rows of ``signoff/pll.toml``; benches are under ``bench/`` or are commands
of the ``pll`` package.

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
     - Met at every corner after the third attempt (``doc/failures.md``). Model comparison not built
       (``model_agreement`` pending).
   * - R2
     - Peaking reached 2.1 dB at ff_cold with 0.8 times the gain, since the zero follows the absolute rppd·cmim
       product.
     - serious
     - Icp 7.5 µA, Rz 8 kOhm, Cz 200 pF, Cp 3 pF, as built in ``pump`` and ``loop_filter``.
     - Row ``peaking`` and its pytest; pump-current sweep as a make target.
     - Row ``peaking`` met at tt, ss_hot and ff_cold (0.89, 0.72 and 1.10 dB, model bench runs in ``doc/model.md``).
       The pytest with the filter's RC and the gain at 0.8 gives under 2 dB. Pump-current sweep not made yet.
   * - R3
     - The jitter budget left out R1's noise.
     - serious
     - Oscillator impedance lowered (R near 1.9 kOhm, R1 19 kOhm as built).
     - Jitter bench with a line per source, unit test of a known white source.
     - Not built (``random_jitter`` pending).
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
     - Not built (logic pending).
   * - R7
     - At ff_cold and ratio 4 the check wrapped to band 0 and ACQUIRE could hang.
     - serious
     - Rules in ``doc/control.md``.
     - cocotb cases of the logic bench.
     - Not built (logic pending).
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
     - Split built. Ripple run not made yet.
   * - R10
     - The crossings lacked ss transistors with bcs passives and ff with wcs.
     - minor
     - Both in the crossing set.
     - The osc and divider benches at every crossing, recorded.
     - Bias, pump and start-up crossings run (``doc/crossings.md``); osc and divider crossings not run yet.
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
     - Not built (layout pending).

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
     - Not built (logic pending).
   * - S3
     - The preset reached Cz only through Rz (τ near 2 µs), and a re-entry to SEARCH waited 0.32 µs, so a count
       could pick a code one step fast.
     - serious
     - The pump switches its divider onto vz as well as vref (new port ``vz`` of ``pump`` and ``loop_filter``), and
       every entry to SEARCH waits 50 cycles with preset on (``doc/control.md``).
     - Row ``preset_settle`` from 0 V and from VDD; the wait in the logic bench.
     - Circuit part met at every corner; logic part not built.
   * - S4
     - No run started the bias and oscillator from the off state, so a weak start-up leg could pass every row.
     - serious
     - Bench ``startup``: bias, core, pump, filter, divider and buffer from a discharged state with the supply
       ramping and en low, then en high.
     - Rows ``start_vref``, ``start_frequency`` (every corner) and ``start_cold`` (ss, 1.14 V, −40 C).
     - Met at tt, ss_hot, ff_cold and ss at −40 C with the present core; ff at 125 C and 1.14 V was run with the first
       core.
