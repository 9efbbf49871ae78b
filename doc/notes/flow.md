# Controller flow

The controller (logic/sabuf_ctrl.sv, 34 flops with the two reset synchronisers and the share phase's two) goes through the stock OpenROAD flow (ORFS in $FLOW_HOME, platform ihp-sg13g2) by one script, flow/run.sh. The script synthesises, places, builds the clock tree, routes and finishes the block, then times the routed design once at the kit's slow corner and once at its fast corner, each with a 5% derate, and prints the slack and routing figures of the bench flow.

| File | Function |
|---|---|
| flow/run.sh | runs the stock flow stage by stage, then the timing, then prints the figures |
| flow/config.mk | the flow's design configuration |
| flow/constraint.sdc | clock, port budgets, drivers and loads |
| flow/tracks.tcl | routing tracks on the cell grid (MAKE_TRACKS) |
| flow/fastroute.tcl | global-routing layer adjustment (FASTROUTE_TCL) |
| flow/timing.tcl | routed timing at one corner, one corner a session |
| flow/figures.py | reads the timing reports and the route metrics, prints the figures |

## Running the flow

You run `flow/run.sh` from anywhere in the work tree; it needs the venv (`make venv`). It works in build/flow, or in $SIGNOFF_DIR/flow when signoff runs it, and empties that folder first, because make does not notice a change of flow/config.mk. It prints one line as each stage starts, and each stage's log goes to the work folder (synth.log to finish.log; the flow's own logs are under logs/ and reports/). Every tool runs on one thread (NUM_CORES=1).

Within signoff the bench is called flow, a command bench without corners:

    signoff sim signoff/sabuf.toml flow --corner tt --out build/exp/flow/run1

The corner given is ignored, because the script times its own Liberty corners. It prints these figures:

| Figure | Meaning | Limit |
|---|---|---|
| setup_slow_ns | worst max-path slack (setup, recovery, output) at slow, 1.08 V, 125 C | at least 0 |
| hold_slow_ns | worst min-path slack (hold, removal, output) at slow | at least 0 |
| setup_fast_ns | worst max-path slack at fast, 1.32 V, -40 C | at least 0 |
| hold_fast_ns | worst min-path slack at fast | at least 0 |
| route_violations | detailed-route DRC violations of the final route (metric detailedroute__route__drc_errors) | 0 |

The script exits non-zero when a stage fails, a report or the SPEF is missing, a driver's net has no parasitics, check_setup finds an unconstrained endpoint or a missing port delay, or any figure can't be read. tests/test_flow_figures.py tests the parser on report excerpts in tests/cases/flow/.

## Settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the source is SystemVerilog; read_slang is built into Yosys |
| SLOW_LIB_FILES, FAST_LIB_FILES, LIB_FILES | the kit's Liberty under $PDK_ROOT | the platform's copies are an older revision (0.1.3 against the kit's 0.1.4) |
| CORNERS | slow fast | without it the flow repairs the typical view only |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair with some room for the derate |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | a small die that routes cleanly |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um by 0.42 um on Metal1 to Metal5 | the platform's tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 | spare tracks for the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | fill goes in after detailed routing, so no decap cells with metal of their own |
| clock | 100 ns | the fastest clock of the channel, 10 MHz |
| input delay | 20 ns max, 5 ns min | 5 to 20% of the period |
| output delay | 20 ns max, 0 min | 20% of the period for the level shifters |
| driver, load | sg13g2_buf_4, 15 fF | a level shifter's input pair at the end of a 100 um wire |

The timing reads 6_final.odb, the flow's SPEF 6_final.spef, the committed flow/constraint.sdc and one corner's Liberty, propagates the clock, and sets `set_timing_derate` 0.95 early and 1.05 late on cells and nets.

Before timing, flow/timing.tcl lists the unannotated drivers. A driver pin with no net at all, such as the output of a dummy load that clock-tree synthesis adds to balance a leaf (clkload0 and on), has no wire to annotate and drives no path; it is printed as an open output and left out. Any other unannotated or partly annotated driver stops the run. With share_en's net taken out of a copy of the SPEF, the slow-corner timing stopped and listed share_en beside the six dummy loads.

## Results

From `signoff sim signoff/sabuf.toml flow --corner tt`, the command bench that runs flow/run.sh, at commit 3cdc84c on the controller with the line precharge (drive raised with cal_done), the routed layout with the flow's extracted parasitics. The last column gives the same run on the controller with the share phase but without the precharge, as the README gives it.

| Figure | Value | Worst path | Before the precharge |
|---|---|---|---|
| setup_slow_ns | 78.943 | start port to the share flop, against the 20 ns input delay | 78.848 (start port to the p1_high flop) |
| hold_slow_ns | 0.294 | reset_sync[0] to reset_sync[1], flop to flop | 0.268 (the same path) |
| setup_fast_ns | 79.566 | start port to the share flop | 79.514 (start port to the p1_high flop) |
| hold_fast_ns | 0.124 | reset_sync[0] to reset_sync[1] | 0.113 (the same path) |
| route_violations | 0 | 53 after the first router iteration, 0 after the fourth | 0 (176 after the first) |

| Layout | Value | Before the precharge |
|---|---|---|
| die | 138.5 um by 138.5 um, 17.5 um margin for the supply ring | 139.7 um by 139.7 um |
| core | 10533 um2 | 10631 um2 |
| cells | 3476 um2 (33% of the core): 34 flops, 9 clock buffers, 6 dummy loads of the clock tree, 34 buffers of the flow and 142 other cells, besides 1988 fill cells | 3505 um2 (33%): 34 flops, 9 clock buffers, 6 dummy loads, 38 buffers and 147 other cells, 2015 fill cells |

The precharge adds no flop, since drive was a flop already. The run took 2 min 58 s of wall time and 182 s of CPU (159 s user, 22 s system, `time` around the signoff sim above) while a channel run shared the machine; the run before the precharge cost 100.3 s of CPU with /usr/bin/time -v, so the two CPU figures are not a like-for-like comparison.

## Limits of this check

- The flow's SPEF comes from one set of extraction rules, so both corners use the same parasitics, not max RC at slow and min RC at fast.
- route_violations is the detailed router's own count. The GDS is not checked with the kit's KLayout deck, and LVS is not run (the flow's `make lvs` fails as installed).
- The block is not judged by signoff's timing check of a digital block; this bench only prints the five figures above.

## Design failures

**Dummy loads read as nets without parasitics.** The first flow run with the share phase routed cleanly but stopped at the slow-corner timing with six unannotated drivers, clkload0/Y to clkload5/Y. With 34 flops, clock-tree synthesis balanced the leaves with six inverters whose outputs connect to nothing, so the SPEF has no net for them. The annotation check now leaves out a driver pin with no net and still stops on every other one (Settings above).

**Bench refused with the controller's cell.** With cell = "controller" in the [[bench]] entry, signoff gave no figures, because the command never reads $SIGNOFF_NETLIST (the controller's SPICE netlist). The flow works from the RTL, so the entry has no cell.
