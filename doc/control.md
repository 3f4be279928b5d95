# Control logic

The control logic in `rtl/` is synthesisable SystemVerilog clocked by the 25 MHz reference. It starts the bias,
picks a band by counting div edges against the reference, closes the loop, watches lock and holds four registers.
Every flop is on ref_clk except one 8-bit Gray-coded counter of div edges on div_clk, which ref_clk reads through a
two-flop synchroniser. Reset is asserted asynchronously and released through two flops on ref_clk. The div-side
counter gets its own two-flop release on div_clk, so the first two div edges after reset are not counted.

| File | Contents |
|---|---|
| `rtl/pll_ctrl.sv` | Top level: sequencer, band search, lock detector, registers |
| `rtl/div_edge_counter.sv` | Gray counter on div_clk, synchroniser and conversion to binary on ref_clk |
| `rtl/reset_sync.sv` | Asynchronous assertion, release on the second clock edge |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | 25 MHz reference |
| rst_n | in | 1 | Reset, active low, asynchronous assertion |
| div_clk | in | 1 | Divider output |
| reg_addr | in | 2 | Register address |
| reg_wdata | in | 8 | Write data |
| reg_we | in | 1 | Write strobe, sampled on the rising edge of ref_clk |
| reg_rdata | out | 9 | Read data of the addressed register (combinational) |
| en | out | 1 | Bias and core enable |
| band | out | 3 | Bank code, 0 is the fastest band |
| ratio | out | 3 | Divide ratio N − 1 |
| preset | out | 1 | Switches the preset divider onto vref and vz |
| cp_en | out | 1 | Pump enable |
| regulate | out | 1 | Core rail regulated when high, regulator in bypass when low |
| status | out | 9 | The STATUS register |

STATUS holds nine fields, so the read data is one bit wider than the write data. No register takes a write to bit 8.
en, preset, cp_en and regulate come straight from flops, so they do not glitch when the state changes. Writes are lost until
the reset synchroniser has released the registers, which takes two reference cycles after rst_n rises.

## States

| State | en | preset | cp_en | Action | Leaves when |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | Nothing runs | CTRL.enable is set |
| BIAS | 1 | 1 | 0 | Waits 50 cycles | The wait is over, to SEARCH, or to the preset step with band_override |
| SEARCH | 1 | 1 | 0 | On every entry puts code 4 on the pins and waits 50 cycles, then makes three trials from the MSB | The third trial is decided |
| CHECK | 1 | 1 | 0 | Counts the chosen code and, below code 7, code + 1 | The count kept is outside 26 to 40 (FAIL), else ACQUIRE |
| PRESET | 1 | 1 | 0 | The preset step, 50 cycles with the pump off | The step is over, to ACQUIRE |
| ACQUIRE | 1 | 0 | 1 | Judges back-to-back windows of 32 cycles | 4 good windows in a row (LOCKED), 16 windows (FAIL), a window without edges (PRESET) |
| LOCKED | 1 | 0 | 1 | STATUS.locked, accumulates the window differences from the moment of lock | Loss of lock, to SEARCH with auto_recal and the override clear, else to PRESET. A window without edges always goes to PRESET |
| FAIL | 1 | 0 | 0 | STATUS.cal_fail | An accepted RATIO write, a BAND write with band_override set, or a CTRL write that keeps enable set |

The preset is on only while the oscillator runs unlocked, so OFF and FAIL draw no preset current. en stays high in
FAIL so that a write that leaves FAIL finds the core biased. Every entry to ACQUIRE that does not come from CHECK goes
through PRESET first, so the pump never starts from a filter that has drifted with the core stopped.

## Counting

Every count is the difference of two samples of the synchronised counter, so the three-cycle lag of the crossing
cancels. A div edge that falls on a sampling edge moves one count from one window to the next, which is why the
acquisition and lock rules work on sums over windows rather than on single counts.

- A search trial sets the bit under test, waits 8 cycles and counts over 32 cycles (40 cycles a trial). The bit is
  kept when the count is at least 32, since a higher code is a slower band.
- CHECK counts the chosen code and, below code 7, the next slower one, and keeps the count nearer 32. On a tie it keeps
  the chosen code. Code 7 is never followed by code 0.
- In ACQUIRE a window is good when it is off by at most 1 and the sum of the current run of good windows stays within
  ±1. A bad window starts the run again. The window count towards FAIL is cleared on entry from CHECK, on a restart
  and on a loss of lock in LOCKED. A window without edges does not clear it, so a core that never restarts ends in
  FAIL after 16 windows in all.
- In LOCKED the differences are summed from the moment of lock. lol is set when the sum reaches ±2 or one window is
  off by 2 or more. A lasting 2 % error gives 31 or 32 in every window and is only caught by the sum.

## Register writes

Clearing CTRL.enable sends every state to OFF at the next edge. In OFF and BIAS a write to RATIO or BAND only updates
the register. From SEARCH on, a write restarts the sequence only when it changes a setting in use:

- a RATIO write of a new N
- a BAND write of a new code while band_override is set
- a CTRL write that sets or clears band_override

The restart goes to SEARCH, or to PRESET with the BAND code when band_override is set. A restart by a write leaves
lol clear, although STATUS.locked falls. In FAIL an accepted RATIO write, a BAND write with the override set and a
CTRL write that keeps enable set are each taken as a retry. A RATIO value outside 4 to 8 is refused, leaves RATIO and
the ratio pins as they were, sets STATUS.error and restarts nothing.

The architecture leaves some of these cases open, and the logic does what an integrator would expect there:

- With band_override clear the BAND register is not in use, so writing it never disturbs the loop, in FAIL too.
- A write of the value a register already holds changes nothing outside FAIL, so software may rewrite its settings.
- With band_override set, a loss of lock goes through PRESET even when auto_recal is set, because a search would
  replace the override code.
- Outside FAIL a CTRL write that only changes auto_recal restarts nothing.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_recal, 2 band_override, 3 regulate | 0 |
| 1 | RATIO | 3:0 N, 4 to 8 | 8 |
| 2 | BAND | 2:0 override code | 0 |
| 3 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 lol, 4 error, 7:5 band pins, 8 regulated | 0 |

lol and error are sticky and are cleared by writing 1 to their bit of STATUS. A new event in the same cycle wins over
the clear. lol is set only from LOCKED. cal_done is set on every entry to ACQUIRE and cleared in OFF, SEARCH and FAIL.

## Regulated mode

CTRL.regulate is the regulate pin itself, so a write applies the mode at the edge that takes it, and
STATUS.regulated reads the pin back. It resets to 0 (bypass) because the regulated mode does not yet hold every
locked row. A CTRL write that changes regulate acts in each state as follows:

- In OFF and BIAS only the pin moves. BIAS keeps its 50 cycles, and the 50-cycle wait at the entry to SEARCH gives
  the rail time to settle after a late write.
- In SEARCH and CHECK the search restarts at SEARCH, as for a new ratio, because the counts so far were made on the
  other rail.
- In ACQUIRE and LOCKED the loop takes the preset step to ACQUIRE at the code in use, as after a window without
  edges. The core moves by about 3.5 % between the modes at the same α, well inside its tuning window, so no new
  search is needed. lol stays clear, STATUS.locked falls and the window count towards FAIL is cleared.
- In PRESET the preset step starts again, so that 50 cycles of preset follow the change.
- In FAIL every CTRL write that keeps enable set is a retry, with or without a change of regulate. The write goes to
  SEARCH, or to PRESET with band_override set, and the pin takes the new mode at the same edge.

A CTRL write that leaves regulate as it is starts nothing on its account. When the same write also sets or clears
band_override, only the override's rule applies (the preset step at the BAND code, or SEARCH). Clearing enable goes
to OFF whatever regulate does, and the pin keeps the register's value in OFF, where the regulator is off with en.

## Special cases

- A stopped oscillator counts zero, so the search walks to code 0 and CHECK ends in FAIL rather than hanging.
- A core that stops in the middle of a LOCKED window gives a short window first, which is an ordinary loss of lock.
  With auto_recal set it goes to SEARCH, whose 50-cycle wait presets the filter in the same way as PRESET. A core that
  stays stopped then fails at CHECK.
- With band_override set the sequence is BIAS, PRESET, ACQUIRE. An override that cannot reach the target ends in FAIL
  through the 16-window limit, and a good code written next starts again from PRESET.
- Reset clears en and preset at once through the asynchronous path and returns every register to its reset value.
  Div edges that go on during reset or after its release start nothing while CTRL.enable is clear.

## Testbench

The testbench (`tb/`) runs the RTL in Icarus Verilog 13 under cocotb 2.1 around the loop model `model.plant.Plant`.
At every rising reference edge it reads en, band, ratio, preset, cp_en and regulate, advances the model by one
reference period and drives div_clk high at the edge times that the model returns, for 2 ns each. Every cycle of every
case is checked against the state table above (en, preset and cp_en for the state, STATUS.locked and cal_fail, the
band field, the ratio pins against the last accepted write, the regulate pin against the last CTRL write and
STATUS.regulated against the pin, no wrap in CHECK, no unknown output).

The regulated cases run the model's core 3.5 % slower while the regulate pin is high (`Plant` with
`regulated_scale` 0.965). That is the shift between the modes at the same band and α at tt on the extracted core in
the clean-clone CI run of commit fda1eb3: 214.19 and 174.75 MHz at codes 0 and 1 (supply bench, regulated) against
222.92 and 180.79 MHz (osc bench, bypass), with α 0.5. The regulated code that these cases expect is
`model.predict.search_band` at N times 25 MHz over 0.965, which differs from the bypass code at ratios 4, 6 and 7.

| Case | Stimulus | Passes when |
|---|---|---|
| lock_ratio_4 to lock_ratio_8 | Cold start with the typical parameters at each ratio | LOCKED through BIAS, SEARCH, CHECK and ACQUIRE (four windows, 128 cycles) at the code that `model.predict.search_band` gives, held for 20 windows, cal_done set and lol clear |
| target_above_bands | The model scaled so that 200 MHz is 1.35 times the centre of band 0 | FAIL from CHECK at code 0, cal_fail set and cal_done clear |
| target_below_bands | The model scaled so that 100 MHz is the centre of band 7 over 1.35 | FAIL from CHECK at code 7 after one count |
| lol_frequency_low | Once locked, div edges from a clock 2 % low replace the model's edges | lol within 6 windows, PRESET (auto_recal clear), LOCKED again on the model, lol sticky and cleared by writing 1 |
| recal_search | As above with auto_recal set | SEARCH again, code 4 and preset held through the 50-cycle wait, CHECK 170 cycles after entry, LOCKED again within one code of the first lock |
| writes_before_search | RATIO before enable, RATIO and BAND in BIAS, BAND in SEARCH with the override clear, a new RATIO in ACQUIRE | OFF, BIAS and SEARCH are not disturbed (BIAS lasts 50 cycles, CHECK comes 170 cycles after SEARCH began), the RATIO write restarts SEARCH, LOCKED at the new ratio |
| enable_cleared | enable cleared in BIAS, SEARCH, CHECK, ACQUIRE, LOCKED, PRESET and FAIL | OFF at the next edge, no div edges in the next 10 cycles |
| band_override | Override with the searched code, then code 7 at ratio 8, then the searched code again | BIAS, PRESET (50 cycles), ACQUIRE, LOCKED, then FAIL after 16 windows, then PRESET and LOCKED |
| ratio_refused | RATIO 3, 9, 0, 255 in OFF and 12 in SEARCH | RATIO and pins unchanged, STATUS.error set and cleared by writing 1, SEARCH not restarted |
| ff_cold_ratio_4 | Cold start at ratio 4 with the ff_cold parameters | Code 7 (as `model.predict.search_band` gives), a single CHECK count, four windows of ACQUIRE, LOCKED held for 20 windows |
| div_stops_acquire | The model's core held off for 60 cycles in ACQUIRE, with auto_recal clear, then set with RATIO 7 written to restart | PRESET for 50 cycles after the first window without edges, then LOCKED, lol clear |
| div_stops_locked | The same in LOCKED with auto_recal clear | lol, PRESET for 50 cycles, LOCKED again |
| div_stops_for_good | The core held off from the start of ACQUIRE | FAIL after exactly 16 windows of ACQUIRE between the preset steps |
| acquire_one_fast | From the entry to ACQUIRE, div edges 1/32 fast replace the model's (33 in every window after the first) | FAIL after 16 windows without LOCKED, since the run sum reaches 2 before any run has three good windows |
| override_in_locked | In LOCKED at ratio 8: BAND written with the override clear, the override set, BAND rewritten with the same code, a new code and the locked code again in the preset step, the override cleared | BAND alone moves no pin and holds the lock, setting the override gives a 50-cycle PRESET at the BAND code, the same code holds the lock, the second code restarts the preset step, clearing the override gives SEARCH (170 cycles), lol stays clear |
| override_recal | Override and auto_recal set at the searched code, then div edges 2 % low | lol, PRESET rather than SEARCH, LOCKED again with the override code on the pins throughout |
| ratio_write_locked | In LOCKED at ratio 8, RATIO 8 and then RATIO 5 | The same ratio holds the lock for 4 windows, the new one restarts SEARCH and locks within one code of the model's, lol clear |
| fail_writes | The model scaled by 0.6 so that CHECK fails, then RATIO 8 rewritten, BAND 3 with the override clear, and CTRL enable with the typical model | The RATIO write retries and fails again, the BAND write leaves FAIL for 64 cycles, the CTRL write searches and locks at the model's code |
| reset_in_search | Reset asserted 75 cycles into SEARCH at ratio 6, with div edges 5 % fast going on through reset, its release and the register reads after it | en, preset and cp_en low and the state OFF 1 ns after rst_n falls, OFF held with div running, CTRL, RATIO, BAND and STATUS at 0, 8, 0, 0, then a new start locks at the model's code after four windows |
| regulate_reset | Reset released, then enable and regulate set together, then reset asserted in SEARCH | regulate low and STATUS.regulated clear after reset, both high in SEARCH, both low 1 ns after rst_n falls, CTRL and STATUS at 0 after the release |
| regulate_in_off | regulate set, cleared and set in OFF, then enable, then enable cleared | OFF held with the pin following each write and no div edges, then LOCKED in regulated mode at the regulated code after four windows, then OFF with the pin still high |
| regulate_in_bias | regulate set, cleared and set again 10 cycles into BIAS | The pin follows each write in BIAS, BIAS lasts 50 cycles, LOCKED at the regulated code |
| regulate_in_search | regulate set in the second trial at ratio 6 | SEARCH restarts at code 4 at the write, CHECK 170 cycles later, LOCKED at the regulated code (2, against 3 in bypass), lol clear |
| regulate_in_check | regulate cleared in CHECK after a regulated search | SEARCH restarts, CHECK 170 cycles later, LOCKED at the bypass code |
| regulate_in_acquire | regulate set 40 cycles into ACQUIRE | PRESET for 50 cycles at the same code, then ACQUIRE and LOCKED, cal_done set and lol clear |
| regulate_in_locked | regulate set in LOCKED at ratio 8, and cleared after 20 windows of lock | Each change gives PRESET for 50 cycles at the same code and LOCKED again within 750 cycles (30 µs) of the write, held for 20 windows, lol clear |
| regulate_same_value | In LOCKED in each mode, CTRL written with the regulate in use, once with auto_recal set | Every cycle LOCKED with STATUS.locked high |
| regulate_with_override | In LOCKED, band_override and regulate set in one write, then both cleared in one write | One PRESET of 50 cycles and LOCKED, then SEARCH (170 cycles) and LOCKED |
| regulate_in_preset | regulate cleared 20 cycles into the override's preset step | ACQUIRE 50 cycles after the write, LOCKED at the override code |
| regulate_in_fail | The model scaled by 0.6 so that CHECK fails, regulate set in FAIL, then the same CTRL written again with the typical model | The first write retries (SEARCH, CHECK, FAIL) with the pin high through FAIL, the second searches and locks at the regulated code |

Stimulus that the model cannot give comes from a steady edge source at a fixed offset from the reference rate, which
replaces the model's edges while the model goes on running underneath. The core is held off by giving the model en low
while the logic keeps en high. The model then returns no edges, its PFD sees only reference edges and the pump pulls
vref down for as long as the core is off, which is the drift that the preset step must undo.

A reset test holds rst_n low with div_clk idle, releases it, and counts x and z bits on every output and every
register address. It then asserts reset again in BIAS, half a cycle from any clock edge, where en and preset must fall
at once. The reset test counts among the failures like any case, and its count of unknown bits is printed as well.

`.venv/bin/python -m tb.logic` builds once, runs each case and the reset test in its own folder under $SIGNOFF_DIR
(build/logic by hand), two simulations at a time, and prints `failures` and `cases` over all of them, and
`unknown_outputs`. It exits non-zero when a simulation cannot run or the reset test leaves no result. `tb.lock.lock_time_us` runs the same testbench
from reset through the RATIO and CTRL writes to STATUS.locked and gives the time from the release of reset.

## Results

All figures come from the loop model around the RTL. The parameter files `tests/cases/model_tt.toml` and
`tests/cases/model_ff_cold.toml` were extracted from the schematic blocks by the model bench
(`signoff sim signoff/pll.toml model`, at tt at commit fb974dc and at ff_cold at commit 64132db), as their first lines
record.

| Run | Commit | Result |
|---|---|---|
| `signoff sim signoff/pll.toml logic` | 8d70176 | failures 0, cases 35 (the reset test among them), unknown_outputs 0, rows logic_failures, logic_cases and logic_reset met, 144 CPU s |
| `signoff sim signoff/pll.toml logic` | 0daa793 | failures 0, cases 24, unknown_outputs 0, 72 CPU s and 42 s wall |
| `tb.lock.lock_time_us`, typical, ratios 4 to 8 | 0daa793 | 17.35 µs at every ratio |
| `tb.lock.lock_time_us`, ff_cold, ratios 4 to 8 | 0daa793 | 15.75 µs at ratio 4 (code 7, one CHECK count), 17.35 µs at the others |
| regulate_in_locked, ratio 8 | 8d70176 | LOCKED 7.12 µs after the write in both directions (50 cycles of PRESET and four windows of ACQUIRE) |

Every lock took the shortest acquisition, four windows, because the preset leaves the loop within one count of the
target. Lock time is then BIAS (2 µs), SEARCH (6.8 µs), CHECK (3.2 µs, 1.6 µs at code 7) and 5.12 µs of ACQUIRE after
the two register writes.

Each logic fault was planted with `patch -p1` in a copy of `rtl/`, `tb/`, `model/`, `tests/`, `signoff/` and `ip/` at
0daa793 and run with `signoff sim signoff/pll.toml logic`:

| Fault | failures | Cases that fail |
|---|---|---|
| `tests/faults/lock_window_alone.patch` (LOCKED judges each window alone) | 3 | lol_frequency_low, recal_search, override_recal |
| `tests/faults/acquire_window_alone.patch` (ACQUIRE judges each window alone) | 1 | acquire_one_fast |

With the second fault the clock one count fast locks after four windows, loses lock two windows later when the lock
sum reaches 2, and goes round PRESET, ACQUIRE and LOCKED again. A reset value of 1 on en, planted in a copy of `rtl/` by
`tests/test_logic_bench.py`, fails the reset test with no unknown output bit and counts as one failure.

`yosys -p "read_slang rtl/*.sv; synth -top pll_ctrl"` at 0daa793 maps the RTL to 113 flops and no latches. The flow
bench at the same commit (`signoff sim signoff/pll.toml flow`, routed layout) gives 1206 cells without fill and
17034 µm² of cells on a 49916 µm² die, setup slack 4.641 ns (slow) and 4.854 ns (fast), hold slack 0.375 ns and
0.096 ns, no routing, antenna or unrouted-net violation, in 422 CPU s. With the regulate output at 8d70176 it gives
1247 cells and 17431 µm² of cells on a 51502 µm² die, setup slack 4.636 ns (slow) and 4.852 ns (fast), hold slack
0.3619 ns and 0.095 ns, no violation, logic power 533 µW at the constraint clocks and 461 µW in lock, in 367 CPU s.
