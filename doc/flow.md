# Search logic through the OpenROAD flow

The successive-approximation search (rtl/sar_search.sv) is taken through the stock OpenROAD flow scripts on sky130hd by `flow/run.py`, which `make flow` and the `flow` bench of the sign-off configuration both call. The script runs the flow from the project's own configuration (flow/config.mk) into a work folder of its own, `$SIGNOFF_DIR/flow` under signoff and `build/flow` otherwise, so nothing is written under `$FLOW_HOME`. It then runs the flow's KLayout DRC target on the final GDS and times the routed design once at each corner in a separate OpenROAD session. The flow's `lvs` target fails as installed and is not called.

The block synthesises to 54 cells (19 flip-flops, 798 um2) and finishes as 98 placed instances, taps and buffers included, on a die of 53.6 x 53.6 um. One run takes about 1.5 minutes on two cores (`FLOW_CORES`, default 2).

## Constraints

The clock is 20 MHz (50 ns) with 0.25 ns setup and 0.05 ns hold uncertainty. Every port is driven by a sky130_fd_sc_hd__buf_2, and every output carries 20 fF. The SDC holds the 5 % derate (0.95 early, 1.05 late), so the flow repairs against the same derate that the final timing uses. Port delays count from the mean clock arrival at the registers (`at_mean_arrival` in the SDC), so once the tree is built they follow it.

| Port | Direction | Max delay | Min delay | Why |
|---|---|---|---|---|
| clk | in | | | 20 MHz clock |
| cmp | in | 25 ns | 1 ns | The comparator fires on strobe and decides in a few ns. Its reset after strobe falls is the hold side |
| rst_n | in | 10 ns bound | no hold check | Asynchronous, into the two-flop synchroniser's clears only |
| code[5:0], strobe, done | out | 10 ns | 0 ns | Into the DAC switches and the comparator's clock, which have the rest of the cycle |

rst_n gets a zero input delay only so that check_setup does not count it as unconstrained. Its release is bounded by `set_max_delay -ignore_clock_latency` and has its hold check removed, because the synchroniser, not the port timing, takes care of metastability.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | The flow repairs both corners in one session |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60 | Slowest library at the nominal 1.6 V of the ss files |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95 | Fastest library |
| CORE_UTILIZATION | 30 % | Thirteen pins around a core this small crowd the router. The placed utilisation ends at 39 % with taps and buffers |
| HOLD_SLACK_MARGIN | 0.15 ns | The repair at CTS sees placement parasitics only. The margin covers the change to the extracted routing, and the fast corner's hold still ends at 0.163 ns |
| SETUP_SLACK_MARGIN | 0.5 ns | No setup pressure at 50 ns, so the margin costs nothing |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | The repair waits until the SDC has been read again with the tree built, so that port budgets count from the tree |
| PRE_DETAIL_PLACE_TCL and the other legalising steps | flow/padding.tcl | One clear site beside each conb_1, which can otherwise break npc.2 |
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog |

ORFS unsets `SDC_FILE` by the CTS step, so post_cts.tcl reads the SDC from `PRASUBHARMONIC_SDC`.

## Final timing and violations

After the flow, each corner is timed in its own session (flow/timing.tcl): its Liberty alone, 6_final.odb, the flow's extracted 6_final.spef, the project SDC read with the tree built, propagated clocks and `set_timing_derate -early 0.95 -late 1.05`. The script fails, and prints no figure, if the flow or a session fails, a report is missing or cannot be read, check_setup is not clean, or nothing is timed.

`violations` is the sum of the detailed router's DRC violations (its report, checked against its log and metrics), antenna pin violations after detailed routing, global routing overflow, markers of the flow's KLayout DRC on the final GDS, and max slew, capacitance and fanout violations at both corners. Each part is also printed on its own.

| Figure | Value |
|---|---|
| violations | 0 |
| setup_slack_slow_ns | 9.47 |
| hold_slack_slow_ns | 0.643 |
| setup_slack_fast_ns | 9.77 |
| hold_slack_fast_ns | 0.163 |

These come from `signoff sim signoff/prasubharmonic.toml flow --corner tt`. The worst setup slack at both corners is the 10 ns bound on rst_n, and the worst hold slack at the fast corner is the synchroniser's second flop. The cmp paths have 23 to 24 ns of setup slack.

The routed block is not checked by LVS, and signoff does not time it itself (the configuration is of kind models), so these slacks rest on the script's own sessions.
