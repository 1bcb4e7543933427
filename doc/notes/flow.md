# Logic: orit_pair through the stock OpenROAD flow

orit_pair, the I/Q pair's logic with one orit_cal for each channel, goes from rtl/orit_pair.sv
and rtl/orit_cal.sv to a routed layout in the kit's stock OpenROAD flow
(ORFS at $FLOW_HOME, platform ihp-sg13g2) with a 1 MHz clock and a 5% derate, early and late.
The flow's files are in flow/, and its work and results go to build/flow, so nothing is written
under $FLOW_HOME or the source tree.

## Running it

| command | what it does |
| --- | --- |
| `sh flow/run.sh` | clears build/flow and runs the flow up to the final odb, SPEF and GDS |
| `sh benches/flow.sh` | runs flow/run.sh, times the result and prints the three figures |
| `signoff sim signoff/orit.toml flow --out build/flow-check -j 2` | the same bench through signoff, judged against the locked rows |

The bench times the final odb in one openroad session per corner (flow/slack.tcl), with only
that corner's Liberty, the flow's SDC and the flow's extracted SPEF, and takes the worse of the
worst setup and worst hold slack. The flow's own final report is not used, because it times both
corners in one session and prints a single worst slack. The violation count is the detailed
router's final count from its metrics, and the bench fails unless the router's violation report
lists the same number. A failed flow, a missing file, incomplete parasitics, a check_setup
warning or an unparsed slack makes the bench exit non-zero.

## What the flow sets

| setting | value | why |
| --- | --- | --- |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog; read_slang is built into Yosys |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow (1.08 V, 125 C), fast (1.32 V, -40 C) | the stock flow repairs one corner unless given both |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is the only binding check at 1 MHz |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again on the built tree before timing repair |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_ARGS | the flow's own arguments with the two above, and -dont_use_dummy_load | a dummy load's output floats, which the slack bench reads as incomplete parasitics |
| MAKE_TRACKS | flow/tracks.tcl | tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | fill goes in after detailed routing, where a decap's inner Metal1 would short the routes |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.6 | |
| NUM_CORES | 2 | |

POST_CTS_TCL runs after the flow has unset SDC_FILE, so config.mk passes the SDC's path again as
ORIT_SDC_FILE. The clock is bit 0 of orit_pair's input vector, inputs[0], and post_cts.tcl renames
the clock tree's buffers and nets, which CTS names after it, with underscores in place of the
brackets. The SDC sets the clock propagated once `::clock_tree_built` is 1. Inputs get a
set_input_delay and outputs a set_output_delay of 20% of the period against clk, each input is
driven by sg13g2_buf_4 and each output carries 10 fF. The derate (set_timing_derate -early 0.95
and -late 1.05) is in the SDC, so the flow and the bench time with it.

## Results

The figures come from `signoff sim signoff/orit.toml flow --out build/flow-check -j 2` at commit
8a74eb8, on the extracted layout of the routed block (the flow's OpenRCX SPEF), with the slack of
each corner from its own session.

| figure | value | binding path |
| --- | --- | --- |
| worst_slack_slow_ns | 0.2665 | hold, en_meta to en_sync |
| worst_slack_fast_ns | 0.1127 | hold, en_meta to en_sync |
| drc_violations | 0 | |

Setup slack is 799 ns at both corners, set by the 200 ns output delay. The block has 159 cells
(30 flip-flops, 9 clock buffers) at 34% utilisation (2,605 um² of cells) in a 124 by 124 um die.
Yosys merges the two channels' en synchronisers, which see the same en and clock, so the pair
has 30 flip-flops rather than 32. Clock skew is 30 ps at slow and 10 ps at fast, and neither
corner has a slew, capacitance or fanout violation. The detailed router went from 39 violations
to 0 in four iterations. The bench, flow included, takes about 50 s on two cores.

The routed netlist (6_final.v) also passed the pair's RTL testbench with the kit's cell models,
with failures = 0 and reset_unknowns = 0:
`iverilog -g2012 -DFUNCTIONAL -o build/flow-gls/gls_pair.vvp $FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v build/flow/results/ihp-sg13g2/orit_pair/base/6_final.v tests/rtl/orit_pair_tb.sv`
followed by `vvp -n build/flow-gls/gls_pair.vvp`.

## Failures met

orit_cal alone met all three rows at its first complete run (0.2988 ns at slow, 0.1261 ns at
fast, 0 violations), and adding the input drive and output load to the SDC moved its slacks to
0.2959 and 0.1252 ns.

The first run with orit_pair as the top failed the bench with "parasitics incomplete at the slow
corner". CTS names its buffers and nets after the clock net, here clkbuf_0_inputs[0] and
clknet_0_inputs[0], and read_spef found none of the nine buffers' names in the final SPEF, where
they are written with escaped brackets. post_cts.tcl now renames them with underscores before
routing. The next run still left two unannotated drivers, clkload0 and clkload1, dummy loads
that CTS adds to balance the larger tree and whose outputs float. CTS_ARGS now leaves dummy
loads out, and the run after it gave the figures above.
