# Logic flow

The control logic (`rtl/pll_ctrl.sv` with `reset_sync.sv` and `div_edge_counter.sv`) goes through the stock
OpenROAD-flow-scripts flow of the ihp-sg13g2 platform, from synthesis to the routed, filled and streamed design
(`6_final.odb`, `6_final.gds`). `flow/run.sh` calls the flow where it is installed (`$FLOW_HOME`) with
`flow/config.mk` as the design configuration, and the whole run stays in `build/flow`. Nothing of the flow is copied
into the project. `make flow` runs the script alone.

The bench `flow` (`.venv/bin/python -m flow.bench`) runs the same script in its own folder, then times the routed
netlist with OpenSTA at the slow and the fast Liberty, one corner a session, with the flow's final SPEF and
`flow/constraint.sdc`. A third session, in OpenROAD on `6_final.odb` with the same SPEF and constraints, reports the
logic's power at the typical Liberty. Last, KLayout checks the final GDS with the platform's minimal DRC deck.

Every session runs check_setup and the parasitic annotation report (`flow/checks.tcl`) before anything else. The
bench fails on any check_setup warning, such as unclocked registers, unconstrained endpoints or ports without a
delay, and on any driver whose net is not annotated or only partly annotated. The clock tree adds seven clkload
inverters as dummy loads, and their outputs have no net. OpenSTA lists them as unannotated drivers, so each session
also lists the outputs without a net, and only those are left out of the count.

The figure `violations` is the sum of:
- the detailed router's DRC report (`5_route_drc.rpt`);
- the antenna check after routing;
- the unrouted nets (`5_route_unrouted.rpt`);
- the max slew, max capacitance and max fanout violation counts of the final report (`6_finish.rpt`);
- the KLayout DRC of the filled GDS (`6_final.gds`).

A missing report, a missing or repeated section, a count that disagrees with its list and an unreadable line each
stop the bench with an error.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog read by Yosys's read_slang |
| ABC_CLOCK_PERIOD_IN_PS | 8889 | ABC maps for the faster clock, div_clk |
| CORNERS | slow fast | Timing repair sees both Liberty corners of the platform |
| HOLD_SLACK_MARGIN | 0.1 ns | Hold repair aims above zero |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.6 | Small die with an easy route; the platform's 17.5 µm core margin holds the rings |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | Tracks on the cells' site grid |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 holds on the clock tree |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | Room for the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | The fill follows detailed routing, and decap cells carry Metal1 inside the row |
| POST_DETAIL_ROUTE_TCL | `flow/unrouted.tcl` | Writes `5_route_unrouted.rpt`, the count of nets without wires |
| NUM_CORES | 2 | A CI machine may have only two cores |

The slow Liberty is 1.08 V and 125 C and the fast one 1.32 V and −40 C, so both lie outside the specification's
1.14 to 1.26 V. The SPEF comes from the flow's one extraction with the platform's RC rules and serves both corners.
The flow repairs timing after the clock tree itself. The port budgets count from the ideal clock edge, so the
SKIP_CTS_REPAIR_TIMING recipe is not needed.

## Clocks and budgets

| Clock | Period | Setup uncertainty | Hold uncertainty |
|---|---|---|---|
| ref_clk | 40 ns (25 MHz) | 0.5 ns | 0.1 ns |
| div_clk | 8.889 ns (450 MHz / 4) | 0.2 ns | 0.1 ns |

div_clk runs at the highest rate that the band search can meet, band 0 at 450 MHz divided by 4. The setup
uncertainty of ref_clk covers the reference's jitter and the skew of its distribution outside the block. Hold
compares an edge with itself, so jitter drops out and 0.1 ns is left for skew. The clocks are asynchronous. The
Gray count crosses into ref_clk through the two-flop synchroniser, and reset_n reaches the div_clk side through that
side's own reset synchroniser. Each crossing is held to one div_clk period of data path (set_max_delay
-ignore_clock_latency 8.889 ns, with no hold check), so that the Gray bits reach the synchroniser within one count
of each other. We did not use set_clock_groups, since OpenSTA lets clock groups win over a set_max_delay on the
same paths and the Gray bits would go unchecked. In the run of the routed design the worst crossing had 8.31 ns of
slack at the slow corner (div_clk to the synchroniser's first stage) and 8.29 ns from ref_clk to the div_clk reset
synchroniser.

Every cell and net delay carries a 5 % derate, 0.95 early and 1.05 late, at both corners. Inputs are driven by
sg13g2_buf_4 and outputs load 10 fF.

| Ports | Budget against ref_clk |
|---|---|
| reg_addr, reg_wdata, reg_we | Arrive from 1 ns to 10 ns after the edge |
| reg_rdata, status | Leave 10 ns before the next edge, hold from the edge on |
| en, band, ratio, preset, cp_en | As the register outputs; the analog blocks take them as levels |
| rst_n | Reaches the reset synchroniser within 5 ns, with no removal check |

## Fill and DRC

The flow's fill is the filler cells placed after detailed routing (`5_3_fillcell`, FILL_CELLS). Its metal density
fill (`6_1_fill`) is off, since USE_FILL keeps the flow's default of 0, and that step only copies the routed
database. The GDS that KLayout reads holds the filler cells, so the DRC runs after fill.

The deck's density rules (global Activ, GatPoly, Metal1 to Metal5 and TopMetal densities, and coverage in 800 µm
windows) hold for a whole chip with its fill, so the bench runs `sg13g2_minimal.lydrc` with densityRules=false.
Two runs by hand on the GDS of `signoff sim signoff/pll.toml flow` at commit 84c8179, whose DEF is the same as the
one at a9c73ff, show what is left out and what a wider deck finds:

| Deck (klayout -b on 6_final.gds) | Errors | CPU time |
|---|---|---|
| sg13g2_minimal.lydrc with density rules | 15, every one a density or coverage rule over the whole block | 10 s |
| sg13g2_maximal.lydrc, densityRules=false | 0 | 136 s |

The maximal deck is too slow for the CI's budget, so the bench runs the minimal one.

## Power

OpenROAD's report_power at the typical Liberty (1.2 V, 25 C) gives two figures. `logic_power_uw` keeps the clocks of
the constraints, with div_clk at 112.5 MHz, the band search's fastest rate. `logic_power_lock_uw` sets div_clk to
40 ns, since in lock the divided clock runs at the reference rate. No simulated activity is read. Inputs keep
OpenSTA's default activity of 0.1, so both figures are estimates.

## Results

From `signoff sim signoff/pll.toml flow` at commit a9c73ff (routed layout, OpenSTA and OpenROAD on the flow's
extraction). The two lines by clock domain are from the run at commit 4a321aa, before the crossings were bounded,
and were not read again.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | 4.642 ns | 4.854 ns |
| Worst hold slack | 0.364 ns | 0.096 ns |
| Worst setup slack, div_clk registers (4a321aa) | 6.31 ns | 7.70 ns |
| Worst setup slack, ref_clk paths (4a321aa) | 18.30 ns | 19.00 ns |

The worst setup slack at both corners is the 5 ns bound on rst_n less the recovery time of the synchroniser's
flops. At the fast corner the register paths of both clocks hold by 0.10 ns and the removal check of the
synchronised reset by 0.12 ns, close to the 0.1 ns margin of the flow's hold repair.

| Item | Value |
|---|---|
| check_setup at the slow, fast and typical Liberty | No warning; the only unannotated drivers are the 7 clkload outputs |
| Routing DRC, antenna and unrouted nets | 0, 0, 0 |
| Slew, capacitance and fanout violations of the final report | 0, 0, 0 |
| KLayout DRC of the filled GDS (minimal deck, no density rules) | 0 |
| violations | 0 |
| Logic power, typical Liberty, clocks of the constraints | 529 µW |
| Logic power, typical Liberty, div_clk at 25 MHz as in lock | 458 µW |
| Cells in the routed design, without fill | 1251 |
| Cell area | 17427 µm² |
| Die | 225.5 µm × 225.5 µm (50837 µm²), core 35925 µm² |
| CPU time of the bench | 314 s |
| Wall time, two threads on a shared machine | 318 s |

Detailed routing takes 176 of the 314 CPU seconds. In runs by hand the KLayout DRC took 8 to 10 CPU seconds and the
OpenROAD session about 1. At the constraint clocks the power splits into 42 % sequential, 34 % combinational
and 24 % clock network, and leakage is 0.2 µW.
