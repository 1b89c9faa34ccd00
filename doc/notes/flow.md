# Controller through the stock flow

The controller (rtl/qpll_ctrl.sv and the modules it instantiates) goes through the kit's stock OpenROAD-flow-scripts flow for sky130hd: yosys synthesis with the slang front end, floorplan, placement, clock tree, global and detailed routing and the flow's final report. `flow/run.sh DIR` runs it in a folder outside the repository and then times the routed database at each Liberty corner alone with flow/report.tcl. `make flow` runs it in build/flow and draws doc/plots/layout_ctrl.png. The flow bench (`python3 -m pirouette.flowbench`) runs the same script in its own $SIGNOFF_DIR, reads the reports and prints the figures of the rows logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast and logic_route.

The flow's own `make lvs` fails as installed, so the script never runs it.

![Routed controller](../plots/layout_ctrl.png)

## Flow settings

flow/config.mk is the design configuration. The flow's scripts and platform files are used as installed.

| Variable | Value | Why |
|---|---|---|
| CORNERS | slow fast | the flow repairs only the corners it is given, and setup binds at the slow one and hold at the fast one |
| SLOW_LIB_FILES | sky130_fd_sc_hd__ss_100C_1v60.lib | the kit library nearest the ss corner (1.71 V, 105 °C), at 0.11 V lower supply and 5 °C cooler |
| FAST_LIB_FILES | sky130_fd_sc_hd__ff_n40C_1v95.lib | the kit library nearest the ff corner (1.89 V, −40 °C) on its fast side, at 0.06 V higher supply |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| SYNTH_ARGS | -noabc | yosys's own abc step is left out, and the flow still maps with its abc script afterwards |
| CORE_UTILIZATION, PLACE_DENSITY | 30, 0.45 | fewer shorts for the detailed router (see Routing time below) |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | one free site beside each cell, for the same reason |
| FASTROUTE_TCL | flow/fastroute.tcl | met1 capacity adjusted to 0.6 in global routing |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with a margin at both corners |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again after the tree, so that port delays count from the mean clock arrival, and then timing is repaired |
| OR_SEED | 7 | fixed seed of the detailed router |
| NUM_CORES | 2 | set by the script |

TMPDIR is set to /tmp because yosys's abc hangs on a long TMPDIR.

## Constraints

flow/qpll_ctrl.sdc holds the constraints. Every exception has its reason written above it.

| Clock | Port | Period | Reason |
|---|---|---|---|
| ref_clk | ref_clk | 10 ns | the 100 MHz reference |
| fb | fb | 8.5 ns | 100 MHz in lock, up to 3.59 GHz / 32 (top of band 7 at ff) during the search, plus 5% |
| ref_lost | ref_lost | 10 ns, rising at 0, falling at 1 ns | refmon raises it only while the reference is stopped and drops it about 1 ns after the first edge back |

ref_lost clocks the gap flag and the ref_lost half of lol. Timing it in step with ref_clk gives its paths into the reference domain (the gap flag into lock's D input, ref_lost into lock's clear) and out of it (clear_lol and gap_seen into the two clears) a bound of one reference period.

Cell and net delays are derated by 5% early and late. The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. Inputs are driven by buf_2 (buf_4 for the clocks) and every output carries 20 fF.

| Ports | Delay | Reason |
|---|---|---|
| reg_addr, reg_wdata, reg_we | 3.0 ns max, 0.1 ns min | the register bus comes from logic on the same reference, which keeps 30% of the period for its flops and wiring |
| all outputs | 3.0 ns max, 0 min | the analog blocks' code and enable inputs and the chip's status logic get 30% of the period, and no hold requirement |
| en, standby | as the register bus | asynchronous, so the delays only give their paths a start point |

The delays count from the mean clock arrival at the registers (at_mean_arrival of /opt/signoff/sdc.tcl), which becomes a reference pin once the tree is built.

Crossings are declared asynchronous only where the RTL synchronises them. There a bound on the data path replaces setup (set_max_delay -ignore_clock_latency) and hold is not checked:

- the Gray-coded fb count into fb_sync_stage, bounded by one fb period (8.5 ns) so that its bits arrive within one count of each other,
- the gap flag into gap_sync_stage, and standby into standby_sync_stage (10 ns),
- en into the reset synchroniser and into the clears of the two flops clocked by ref_lost (10 ns).

Three more exceptions follow from the design:

- The fb counter shares the synchronised reset, which is released while div_rst_n holds the divider, so fb has no edge near the release. Its recovery check against fb is replaced by a 10 ns bound.
- lock is cleared by ref_lost, which falls about 1 ns after a reference edge and can land inside the flop's removal window. The flop's D input is low then, because the gap flag is still set, so only that removal check is dropped.
- ref_lost reaches pfd_rst through one gate. Its hold check against a reference edge is dropped, because it rises only while the reference is stopped. Its setup is still timed.

## Timing at sign-off

The flow repairs both corners in one session. The bench's slack comes from a separate OpenROAD session for each corner (flow/report.tcl), with only that corner's Liberty file loaded: 6_final.odb, the flow's OpenRCX extraction 6_final.spef, the SDC read again with the tree built and every clock propagated, then `report_worst_slack -max` and `-min`. These are the reports qpll_slow.rpt and qpll_fast.rpt in the flow's reports folder. The routing violations are the last count of the detailed router in 5_2_route.log, which must agree with the entries of 5_route_drc.rpt.

## Results

The figures come from `signoff sim signoff/qpll.toml flow --out build/signoff/flow` (2026-12-21, flow on the RTL, extracted routed layout for the slack). All five rows are met.

| Figure | Value | Row |
|---|---|---|
| setup slack, slow corner | 0.514 ns (fits to icp_select) | logic_setup_slow, at least 0 |
| hold slack, slow corner | 0.294 ns (removal of slipped) | logic_hold_slow, at least 0 |
| setup slack, fast corner | 5.283 ns | logic_setup_fast, at least 0 |
| hold slack, fast corner | 0.108 ns (removal of slipped) | logic_hold_fast, at least 0 |
| routing violations | 0 | logic_route, at most 0 |
| logic cells (no fill, tap or antenna cells) | 5,682, of which 834 flops | |
| cell area | 58,446 µm² | |
| core area | 176,114 µm² | |
| die area | 178,916 µm² (about 423 µm square) | |
| utilisation (cell area over core area) | 33.2% | |
| wall time | 477 s | |
| CPU time, user and system of the whole process tree | 810.6 s (13.5 min) | |

The flow inserted 3 antenna diodes during routing, and check_antennas finds no violation in the final layout. check_setup reports no unclocked register and no unconstrained endpoint at either corner, and no pin breaks a slew, capacitance or fanout limit.

The CPU time is over the 10 minutes that CI keeps for this bench. It was measured with NUM_CORES = 2 while 4 to 7 other processes ran on the 8 cores, and it depends on that load. Two earlier runs of the same commit gave the same slacks, areas and routing with 727.5 s and 429 s (`signoff sim`) and 696 s and 411 s (`make flow`). In the 727.5 s run the detailed router took 472 s, and pin access runs three times (once in global routing, once in each pass of the detailed router). The synthesis, placement and clock tree take about 85 s together.

## Design failures

The figures below are from design runs of the same script (`flow/run.sh build/flow_NAME`, 2026-12-21, flow on the RTL). Slacks measured inside the flow have both corners loaded and estimated or global-route parasitics, so they differ from the final figures.

- **Lock point solver too slow.** The first run's placed design, timed at the slow corner alone, showed −19.66 ns of setup slack into lock_point.point (29.16 ns from the trim counts through the range checks, the 9-bit square and the two products). The solver now registers the count differences every cycle and loads its operands one cycle after start, and finds each bit by additions, because the excess at p + m is the excess at p plus m (128 a + 2 b′p + b′m). The residual is doubled every bit to keep the comparison aligned, and the sums are registered halfway, so that a bit takes two cycles. An Icarus comparison with the earlier module on 40,000 random count sets (about 13,000 of them valid) gave the same point, slope, valid and above in every case, with done 8 cycles later. SOLVE now lasts 21 cycles in place of 11.
- **Band choice and pump code too slow.** The next placement showed −8.69 ns into band_select and icp_select (18.19 ns from point through the nearer-band choice, the nine products of the slope and the step count). With the choice registered and the products compared in the cycle after, the flow's repair stopped at −0.42 ns after global routing, although the routed layout gave +0.16 ns at the slow corner alone. Registering the products of the unregistered choice instead gave −1.61 ns after the tree. The choice, the products and their comparisons are now registered in turn, and SOLVE waits two cycles after done.
- **Lock detector.** Two subtractions in series (ref_count − fb_count, then the drift from the baseline) gave −1.19 ns at placement. Registering ref_count − fb_count a cycle late made the logic bench fail slip_after_wake with three checks (lock held 4,098 cycles while the loop slipped, lol never rose, lock high at the fallback). The register now takes ref_count + 1 − fb_binary, which is the same value in the same cycle, and the bench passes.
- **Gray decode chain.** At 30% utilisation fb_count[0] showed −0.75 ns after global routing, at the end of a 16-stage XOR chain. Each binary bit is now its own XOR reduction of the Gray bits above it, which gives the same value for all 65,536 codes.
- **Hold through ref_lost.** With ref_lost timed in step with ref_clk, pfd_rst missed hold by 0.214 ns (slow) and 0.138 ns (fast), and lock's clear missed removal by 0.638 ns, which the flow's hold repair could not mend. Both are dropped with the reasons given under Constraints, and their setup and recovery are still timed.
- **Routing time.** At 40% utilisation and a placement density of 0.6, the detailed router began with 2,222 violations (1,101 met1 shorts) and the whole run took 954 CPU seconds. At 30% and 0.45 it began with 1,954 and took 832 s. The met1 adjustment of 0.6 gave 1,443 and 808 s, and one site of cell padding gave 1,252 and 728 s.
- **Pin access reused.** Routing with `-no_pin_access`, which takes the access points from global routing, saved 170 CPU seconds. When the router was run again after antenna diodes were inserted, it stopped with DRT-0218 (guide not connected) on the nets of the new diodes. It is not used.

After the RTL changes the logic bench passes (`signoff sim signoff/qpll.toml logic --out build/signoff/logic_flow`, 2026-12-21, 25 scenarios, no failure, no unknown bit after reset).

## Open points

- The flow bench is over its CPU budget (696 to 811 s against 600 s), see Results. In the 810.6 s run the second pass of the detailed router, after the 3 antenna diodes, took 146 s with its own pin access. Two remedies are untried: a ratio margin for the antenna repair after global routing, so that the detailed router needs no second pass, and then `-no_pin_access`, which is safe only without that pass.
- The controller note still gives 11 cycles for SOLVE and 12 cycles for the lock point and choice in the cold lock, which are now 21 and 22. The logic bench's cold lock at tt grew from 15,698 to 15,718 cycles, and at ss and ff from 9,044 to 9,054.
