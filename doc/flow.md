# Calibration logic through the stock OpenROAD flow

The SAR logic (rtl/vref_cal.sv) is built by OpenROAD-flow-scripts as installed in $FLOW_HOME,
with the platform ihp-sg13g2: Yosys synthesis (slang front end), floorplan, placement, clock
tree, global and detailed routing, filler cells and the final OpenRCX extraction. The flow's own
settings are in flow/config.mk and its constraints in flow/constraint.sdc. flow/flow.py runs the
flow in a folder of its own, then times the routed block with OpenSTA at the kit's slow and fast
Liberty corners, one corner per session, and prints the figures as `name = number`.

The bench `flow` of signoff/girder_vref.toml runs the script in its run folder, and the locked
rows flow_setup, flow_hold and flow_route judge it. `make flow` runs the same script into
build/flow for work outside CI. Every output of the flow stays under the run folder (in orfs/),
and nothing is written into $FLOW_HOME or the repository.

## Files

| File | Contents |
|---|---|
| flow/flow.py | runs the flow, times both corners, reads the reports, prints the figures |
| flow/config.mk | the design's ORFS configuration (DESIGN_CONFIG) |
| flow/constraint.sdc | clock, derates, input and output constraints |
| flow/make_tracks.tcl | routing tracks on the cells' grid (MAKE_TRACKS) |
| flow/fastroute.tcl | global routing layers and their adjustment (FASTROUTE_TCL) |
| flow/corner_sta.tcl | OpenSTA at one corner on the routed netlist and its SPEF |

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners, not one |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | the kit's Liberty (revision 0.1.4); the platform's copies are 0.1.3 |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | as above |
| LIB_FILES | sg13g2_stdcell_typ_1p20V_25C.lib | synthesis at the typical corner |
| clock clk | 1000 ns | CLK is 1 MHz |
| set_timing_derate | 0.95 early, 1.05 late, cells and nets | the 5 % derate of the specification, in the SDC so that repair sees it |
| inputs rst_n, ok, good | max delay 500 ns without clock latency, no hold check | each is asynchronous and enters through a two-flop synchroniser (rst_n and good through the reset synchroniser too) |
| input cmp | input delay 520 ns (max) and 5 ns (min) | the latch's answer to the logic's own strobe: the strobe's 500 ns output budget, then ls_up, the latch and ls_down; read on the next edge with setup and hold checks |
| outputs | 500 ns before the next edge, 0 ns hold, 10 fF load | the level shifters and the analog blocks act cycles later |
| input drivers | sg13g2_buf_4 | |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with some margin at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 50 %, 0.65 | a die of 105.9 um x 105.9 um, inside the platform's 17.5 um core margin for the power ring |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the decap cells' Metal1 reaches into the cell, and the fill goes in after detailed routing |
| NUM_CORES | 1 (flow.py --jobs) | the flow shares the machine with the simulations of CI |

The port budgets count from the clock's edge at the clk port, not from its mean arrival at the
registers, so the SDC needs no second reading after the clock tree is built, and the flow
repairs timing in its usual step after clock tree synthesis (SKIP_CTS_REPAIR_TIMING is left at
0).

## Figures

| Figure | Meaning |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | OpenSTA's worst setup slack (report_worst_slack -max) at each corner |
| hold_slack_slow_ns, hold_slack_fast_ns | worst hold slack (report_worst_slack -min) at each corner |
| setup_slack_ns, hold_slack_ns | the least of the two corners |
| drc_errors | violations left by the detailed router (its metrics, which must agree with 5_route_drc.rpt) |
| antenna_nets | nets that break the antenna rule after detailed routing |
| route_violations | drc_errors plus antenna_nets |

Each corner is timed on 6_final.v with the flow's 6_final.sdc and 6_final.spef, with propagated
clocks, and only when every driver carries parasitics. The Liberty files of each corner are
the ones that the configuration gives the flow (`make print-SLOW_LIB_FILES print-FAST_LIB_FILES`
of the stock Makefile). The kit's OpenRCX rules have one corner, so both Liberty corners use
the same (nominal) parasitics. The script exits non-zero when a step
of the flow fails, a report or a figure is missing or garbled, or the two counts of the router
differ.

## Results

From `signoff sim signoff/girder_vref.toml flow --samples 0` (routed and extracted layout, about
65 s of CPU on one thread), with the logic of 29 cycles.

| Figure | slow | fast | Limit |
|---|---|---|---|
| setup slack | 479.30 ns | 479.71 ns | >= 0 |
| hold slack | 0.263 ns | 0.109 ns | >= 0 |
| route_violations | 0 | | 0 |

The worst setup path is the input cmp into os[4] against its 520 ns input delay; the worst
register to register path has 998.6 ns of slack at the slow corner. The block has 127 cells (28
flip-flops, 5 clock buffers, 18 buffers from timing repair) with 2253 um2 of cell area on a die
of 99.5 um x 99.5 um.

The stock flow's KLayout check with the platform's minimal deck (`make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=ROOT/flow/config.mk WORK_HOME=. NUM_CORES=1 drc` in build/flow/orfs, where ROOT is
the project's root, outside CI, on the layout of the logic's earlier 64-cycle version, 161 cells) finds 15 markers, every one a
global density rule (Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2), since a block
has no metal fill. It finds no width, spacing or enclosure error. The detailed router skips the
technology LEF's LEF58_ENCLOSURE rules (warning DRT-0349).

![vref_cal after detailed routing](vref_cal_layout.png)

doc/vref_cal_layout.png is drawn by `make doc/vref_cal_layout.png` (layout/plot_layout.py) from
the GDS of `make flow`, of the 64-cycle version of the logic (161 cells); it was not drawn again.
The power ring on TopMetal1 and TopMetal2 is not drawn.

## Not covered

The stock flow's LVS (`make lvs`) fails as installed and is not run. The routed netlist
(6_final.v) is not simulated; the Icarus bench and d_cosim run the RTL.
