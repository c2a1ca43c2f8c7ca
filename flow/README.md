# aaf_ctrl through the stock flow

The control logic (rtl/aaf_ctrl.sv) is placed and routed by the kit's stock OpenROAD flow, OpenROAD-flow-scripts on the ihp-sg13g2 platform. The flow does its own synthesis with the slang frontend, so its netlist is not the one that `make ctrl` writes for the transistor-level simulation. The block is the sequencer and the self-trim. It holds 66 flops and comes to about 390 cells after synthesis and 490 with the clock tree and the repair buffers, which fill about three quarters of a 100 um core inside the platform's power ring.

`make flow` runs flow/run.sh, which starts the flow from synthesis every time and prints three figures. The work, results, logs and reports go to build/flow, or to $SIGNOFF_DIR/flow when signoff runs the script, and the flow's own output is kept in flow.log there. A run takes about 2.5 minutes on one thread.

## Figures

All three are read from the flow's metrics in logs/ihp-sg13g2/aaf_ctrl/base under the work folder.

| Figure | Metric | File |
|---|---|---|
| route_violations | detailedroute__route__drc_errors | 5_2_route.json |
| setup_slack_ns | finish__timing__setup__ws | 6_report.json |
| hold_slack_ns | finish__timing__hold__ws | 6_report.json |

The slacks come from the finish step, on the parasitics that OpenRCX extracts from the routed layout. Both Liberty corners are loaded in that session, slow (1.08 V, 125 C) and fast (1.32 V, -40 C), and OpenSTA's worst slack is taken over both. Note that the slow Liberty is hot, while the project's slow SPICE corner is cold.

The script exits non-zero when a step of the flow fails. It also exits non-zero, and leaves the figure out, when a metric is missing or can't be read, or when a slack is the 1e30 that OpenSTA gives where nothing is constrained.

## Constraints

The SDC (aaf_ctrl.sdc) times the block at 50 MHz, the highest clock in the datasheet. A derate of 0.95 early and 1.05 late applies to every cell and net.

| Ports | Constraint | Reason |
|---|---|---|
| clk | 20 ns period, uncertainty 0.2 ns for setup and 0.05 ns for hold | 50 MHz is the datasheet's highest clock |
| rst_n, test | max delay of 20 ns, no hold check | asynchronous clears whose release is synchronised, and only the first flop of a synchroniser can see at D a value other than its cleared one when they are released |
| cal, osc | max delay of 20 ns, no hold check | asynchronous, each entering through two flops |
| bw[1:0] | max delay of 20 ns, no hold check | static band setting, changed only while the filter is idle, which selects the band and the code without a clock |
| every input | driven by sg13g2_buf_4 | |
| every output | 4 ns output delay (0 ns for hold), 50 fF load | the level shifter's input is about 6 um2 of thick-oxide gate (some 30 fF), plus the wire to the analog top, and nothing behind it samples the output (trimmed leaves the filter as a pin, with the same load) |

## Settings beyond the stock defaults

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog, and read_slang is built into Yosys |
| CORNERS | slow fast | the stock flow repairs timing at one corner only |
| SLOW_LIB_FILES, FAST_LIB_FILES | the platform's slow and fast standard-cell Liberty | the two corners above |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired to 0.1 ns rather than to zero, so that a slightly different extraction does not turn it negative |
| DIE_AREA, CORE_AREA | 141.12 by 147.42 um die, 100.8 by 102.06 um core | the power ring needs 20 um around the core, and the core's corners sit on the site and row grid (0.48 by 3.78 um) |
| MAKE_TRACKS | tracks.tcl, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid, and on these routing takes about a third of the time |
| FASTROUTE_TCL | fastroute.tcl, layer adjustment 0.3 | goes with the tracks above |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the clock tree too |
| CTS_BUF_DISTANCE | 20 um | every level of the clock's H-tree gets its own buffer, so the root stays within the same fanout limit (at 100 um it drove 16 leaf buffers) |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, post_cts.tcl | the constraints are read again on the built tree before timing repair |
| AAF_CTRL_SDC | aaf_ctrl.sdc | the flow unsets SDC_FILE before the clock tree step, so post_cts.tcl finds the SDC under this name |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | the decap cells break M1.b |
| NUM_CORES | 1 | benches run beside the flow |
| TMPDIR | /tmp | Yosys's abc hangs where TMPDIR is long |

## What is not checked

The flow's `make lvs` fails as installed, so the script stops at the finish step, which writes 6_final.gds. Neither LVS nor the flow's KLayout DRC is run, and the antenna report (drt_antennas.log) is written but not judged. Only the three figures above are held to limits.
