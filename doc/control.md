# Control logic

The control logic is SystemVerilog clocked by the 25 MHz reference. It is not built yet. This note holds the rules that
it must follow, including two that came out of the second review of the plan. The logic bench and the flow rows stay
on the pending list until it lands.

## States

| State | Outputs | Leaves when |
|---|---|---|
| OFF | en low, preset on, pump off | CTRL.enable is set |
| BIAS | en high, preset on, wait 50 cycles | the wait is over |
| SEARCH | preset on, pump off. Wait 50 cycles with preset on on every entry, then a binary search from the MSB of band: set the bit, wait 8 cycles, count div edges over 32 cycles, keep the bit when the count is at least 32 | three bits are decided |
| CHECK | count the chosen code and, below code 7, the next slower one, and keep the count nearer 32 | FAIL when that count is outside 26 to 40, else ACQUIRE |
| ACQUIRE | preset off, pump on | LOCKED when the running count difference stays within ±1 over 4 windows of 32 cycles, FAIL after 16 windows |
| LOCKED | locked high. The difference between div and reference counts is accumulated from the moment of lock, across windows | the accumulated difference reaches ±2, or one window is off by 2 or more: lol is set, and the logic goes to SEARCH if auto_recal, else to ACQUIRE |
| FAIL | cal_fail high, pump off, preset on | a write to RATIO, BAND or CTRL |

Clearing CTRL.enable sends every state to OFF. In OFF and BIAS a write to RATIO or BAND only updates the register.
From SEARCH on, such a write restarts at SEARCH. With band_override the sequence skips SEARCH and CHECK and goes to
ACQUIRE with the override code.

## Why the two added rules

- The 50-cycle wait applies on every entry to SEARCH, not only after BIAS. The preset reaches Cz directly now (the pump
  switches its divider onto both vref and vz), and the filter then settles within 1 % in 2 µs at every corner
  (bench preset). A re-entry from LOCKED with vref far from the preset would otherwise count 0.32 µs after the preset
  is applied and can choose a code one step too fast.
- LOCKED accumulates the count difference because a lasting frequency error of 2 % reads 31 or 32 in every window and
  is never off by 2 in one window, although the PFD slips one cycle every 50 reference cycles.

## Registers

| Address | Register | Fields |
|---|---|---|
| 0 | CTRL | enable, auto_recal, band_override |
| 1 | RATIO | N, 4 to 8, reset 8. Other values are refused and set STATUS.error. The divider gets N−1 |
| 2 | BAND | override code |
| 3 | STATUS | locked, cal_done, cal_fail, lol (sticky, write 1 to clear), error, band[2:0] |
