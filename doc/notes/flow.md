# Controller through the stock flow

The controller (rtl/qpll_ctrl.sv and the modules it instantiates) goes through the kit's stock OpenROAD-flow-scripts flow for sky130hd: yosys synthesis with the slang front end, floorplan, placement, clock tree, global and detailed routing and the flow's final step, which writes the routed database and its OpenRCX extraction. `flow/run.sh DIR` runs it in a folder outside the repository and then times the routed database at each Liberty corner alone with flow/report.tcl. `make flow` runs it in build/flow and draws doc/plots/layout_ctrl.png. The flow bench (`python3 -m pirouette.flowbench`) runs the same script in its own $SIGNOFF_DIR, reads the reports and prints the figures of the rows logic_setup_slow, logic_hold_slow, logic_setup_fast, logic_hold_fast and logic_route.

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
| PLACE_PINS_ARGS | -exclude right:* | no pins on the right edge, where the met3 pins made spacing markers against the power grid's VSS met3 (see Design failures) |
| FASTROUTE_TCL | flow/fastroute.tcl | met1 capacity adjusted to 0.9 in global routing, for fewer met1 shorts and for antenna ratios that the detailed routes keep (see CPU time below) |
| POST_GLOBAL_ROUTE_TCL | flow/post_grt.tcl | after the flow's own antenna repair, diodes on every net within 20% of an antenna limit, so that the detailed router runs once |
| PRE_DETAIL_ROUTE_TCL | flow/pre_route.tcl | the first pass of the detailed router takes its pin access from global routing |
| HOLD_SLACK_MARGIN | 0.1 ns | hold is repaired with a margin at both corners |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again after the tree, so that port delays count from the mean clock arrival, and then timing is repaired |
| OR_SEED | 7 | fixed seed of the detailed router |
| SKIP_REPORT_METRICS, PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | 1, empty, empty | the flow's timing reports and IR drop analysis are left out, because flow/report.tcl gives the bench's figures |
| NUM_CORES | 2 | set by the script |

TMPDIR is set to /tmp because yosys's abc hangs on a long TMPDIR.

The flow's routing script passes the same arguments to every pass of the detailed router, and a pass with `-no_pin_access` that follows the router's own antenna repair aborts on the new diode, which has no access points. flow/pre_route.tcl therefore renames detailed_route and adds `-no_pin_access` to its first call only, so that a second pass, if one is ever needed, finds pin access again.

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

The flow repairs both corners in one session. The bench's slack comes from a separate OpenROAD session for each corner (flow/report.tcl), with only that corner's Liberty file loaded: 6_final.odb, the flow's OpenRCX extraction 6_final.spef, the SDC read again with the tree built and every clock propagated, then `report_worst_slack -max` and `-min`. These are the reports qpll_slow.rpt and qpll_fast.rpt in the flow's reports folder. The routing violations are the last count of the detailed router in 5_2_route.log, which must agree with the entries of 5_route_drc.rpt. The last antenna check in that log (check_antennas on the final routes) must find no net and no pin violation, or logic_route fails.

## Results

The figures come from `signoff sim signoff/qpll.toml flow --out /tmp/s2/flow2` on the controller of the relock change with the release flop of Design failures below (2026-12-23, flow on the RTL, extracted routed layout for the slack), beside other benches at a load average of about 7. All five rows are met.

| Figure | Value | Row |
|---|---|---|
| setup slack, slow corner | 0.363 ns | logic_setup_slow, at least 0 |
| hold slack, slow corner | 0.295 ns | logic_hold_slow, at least 0 |
| setup slack, fast corner | 1.372 ns | logic_setup_fast, at least 0 |
| hold slack, fast corner | 0.114 ns | logic_hold_fast, at least 0 |
| routing violations | 0 | logic_route, at most 0 |
| logic cells (no fill, tap or antenna cells) | 5,658 | |
| cell area | 58,936 µm² | |
| core area | 176,690 µm² | |
| die area | 180,020 µm² (about 424 µm square) | |
| utilisation (cell area over core area) | 33.4% | |
| wall time | 617 s | |
| CPU time, user and system of the whole process tree | 1,085.5 s (18.1 min) | |

The detailed router's own antenna repair found one violation after its first pass and inserted a diode, so pin access and a second pass ran again (about 350 s of the CPU above), and check_antennas finds no violation in the final layout. The run before it on the same RTL, with pins on all four edges, took 1,367.6 s, and the clean-clone CI run of commit 99ecfcf took 1,976.6 s (below).

The 2026-12-21 run of the controller before the relock change (`signoff sim signoff/qpll.toml flow --out build/signoff/flow2_final1`) gave 0.532, 0.281, 5.309 and 0.101 ns with 5,683 cells and took 394.5 s of CPU, with the router running once. check_setup reports no unclocked register and no unconstrained endpoint at either corner, and no pin breaks a slew, capacitance or fanout limit.

## CPU time

The bench has 10 CPU minutes (600 s). Its CPU is the user and system time of the whole process tree with NUM_CORES = 2, and it depends on the load of the machine. The table compares the 2026-12-21 run named under Results with a run of the previous configuration (commit 1077964, `python3 -m pirouette.flowbench` in a scratch folder) made side by side with it, 2026-12-21, while other jobs kept the load average of the 8 cores at 6 to 7.5. Stage figures are the CPU that each stage's log gives. The rest is the two corner reports of flow/report.tcl and the flow's make and copy steps.

| Stage | Before (s) | After (s) |
|---|---|---|
| synthesis | 15.9 | 16.3 |
| floorplan | 9.4 | 6.9 |
| placement | 39.9 | 28.6 |
| clock tree | 11.7 | 7.1 |
| global routing (70 s of it pin access in both) | 113.6 | 121.7 |
| detailed routing | 421.6 | 177.3 |
| fill and final report | 20.9 | 12.1 |
| rest | 25.9 | 24.5 |
| total | 658.8 | 394.5 |

Before, the detailed routing stage ran pin access (79 s), a first pass (188 s), then the router's antenna repair inserted 3 diodes, and a second pass ran pin access again (84 s) and routed once more (50 s). After, the first pass takes the access points from global routing and routes in 160 s, and no second pass is needed. A second pair gave the same picture: `make flow` took 401.9 s (with the layout drawing) while a run of commit 1077964 beside it took 677.0 s, at a load average of 3 to 8.5. Runs of commit 1077964 took 659 to 811 s, so the same configuration varies by a fifth with the load.

The attempts below were made with `python3 -m pirouette.flowbench` in scratch folders (2026-12-21, flow on the RTL), two flows side by side at a load average of 5 to 9. Each pair of runs shares a load, and runs of different pairs compare only roughly.

| Run | Change from commit 1077964 | Diodes before routing | Router passes | CPU (s) |
|---|---|---|---|---|
| A | none | 0 | 2 | 782.4 |
| B | flow reports left out, margin of 20% (jumpers and diodes) | 6 | 2 | 751.7 |
| C | as B with a margin of 50%, and `-no_pin_access` for every pass | 17 | aborted in the second | |
| D | as B with a margin of 50% | 17 | 2 | 664.6 |
| E | as D with diodes only, pin access reused by the first pass | 61 | 2 | 562.6 |
| G | met1 adjustment 0.9, no margin, reports left out, pin access reused by the first pass | 0 | 2 | 454.7 |
| F | as G with a margin of 20%, diodes only (the final configuration) | 14 | 1 | 398.2 |

- **Flow reports.** Leaving out the flow's metric reports and IR drop analysis cut placement, clock tree and the final step from 101 s to 65 s (A against B).
- **Antenna margin alone.** Margins of 20% and 50% did not spare the second pass. In D the router's repair put its diode on net _3740_ (an or3_4 driving 42 inputs). A first pass on D's global-routing database in a scratch OpenROAD session (`detailed_route -no_pin_access`, then `check_antennas -verbose`) showed the violation at place358/A, a met1 side-area ratio of 473 against a limit of 400 on a partial net without diffusion. check_antennas on the global routes had given that pin 157 against 2,956, the limit with the driver's diffusion, so only a margin of 95% would have caught it.
- **Pin access for every pass.** With `-no_pin_access` in DETAILED_ROUTE_ARGS (C), the second pass aborted on an assertion in the router's guide processing (a pin with no access points, signal 6). Reusing pin access in the first pass only (E) saved about 100 s and kept the second pass working.
- **met1 adjustment.** With met1 at 0.9 the router began with 877 violations in place of 1,252, and its first pass took 138 s in place of 192 s (G against A). One antenna violation still called for a second pass, which cost 102 s with its pin access.
- **Both.** With met1 at 0.9 and the margin of 20% (F), the router's own repair found nothing after the first pass, and the router ran once. F and the final run gave the same figures.
- **Spin waits.** Pin access alone on D's global-routing database took 80.8 s with OpenMP's default waiting and 90.8 s with OMP_WAIT_POLICY=passive, so spin waits cost nothing measurable and the setting is not used.

Placement settings and an iteration limit were not tried. The router reaches no violation in 4 to 6 iterations of its first pass, so a limit by count would save nothing.

## Design failures

The figures below are from design runs of the same script (`flow/run.sh build/flow_NAME`, 2026-12-21, flow on the RTL). Slacks measured inside the flow have both corners loaded and estimated or global-route parasitics, so they differ from the final figures.

- **Lock point solver too slow.** The first run's placed design, timed at the slow corner alone, showed −19.66 ns of setup slack into lock_point.point (29.16 ns from the trim counts through the range checks, the 9-bit square and the two products). The solver now registers the count differences every cycle and loads its operands one cycle after start, and finds each bit by additions, because the excess at p + m is the excess at p plus m (128 a + 2 b′p + b′m). The residual is doubled every bit to keep the comparison aligned, and the sums are registered halfway, so that a bit takes two cycles. An Icarus comparison with the earlier module on 40,000 random count sets (about 13,000 of them valid) gave the same point, slope, valid and above in every case, with done 8 cycles later. SOLVE now lasts 21 cycles in place of 11.
- **Band choice and pump code too slow.** The next placement showed −8.69 ns into band_select and icp_select (18.19 ns from point through the nearer-band choice, the nine products of the slope and the step count). With the choice registered and the products compared in the cycle after, the flow's repair stopped at −0.42 ns after global routing, although the routed layout gave +0.16 ns at the slow corner alone. Registering the products of the unregistered choice instead gave −1.61 ns after the tree. The choice, the products and their comparisons are now registered in turn, and SOLVE waits two cycles after done.
- **Lock detector.** Two subtractions in series (ref_count − fb_count, then the drift from the baseline) gave −1.19 ns at placement. Registering ref_count − fb_count a cycle late made the logic bench fail slip_after_wake with three checks (lock held 4,098 cycles while the loop slipped, lol never rose, lock high at the fallback). The register now takes ref_count + 1 − fb_binary, which is the same value in the same cycle, and the bench passes.
- **Gray decode chain.** At 30% utilisation fb_count[0] showed −0.75 ns after global routing, at the end of a 16-stage XOR chain. Each binary bit is now its own XOR reduction of the Gray bits above it, which gives the same value for all 65,536 codes.
- **Hold through ref_lost.** With ref_lost timed in step with ref_clk, pfd_rst missed hold by 0.214 ns (slow) and 0.138 ns (fast), and lock's clear missed removal by 0.638 ns, which the flow's hold repair could not mend. Both are dropped with the reasons given under Constraints, and their setup and recovery are still timed.
- **Routing time.** At 40% utilisation and a placement density of 0.6, the detailed router began with 2,222 violations (1,101 met1 shorts) and the whole run took 954 CPU seconds. At 30% and 0.45 it began with 1,954 and took 832 s. The met1 adjustment of 0.6 gave 1,443 and 808 s, and one site of cell padding gave 1,252 and 728 s. The met1 adjustment of 0.9 later brought the start down to 916 (see CPU time).
- **Pins against the power grid.** With the relock change's seven level outputs the pins reached the right edge of the die, and every met3 pin there made a spacing marker against the power grid's VSS met3 at x = 422.8 µm. The detailed router worked 9 such markers for 60 iterations, and the flow took 1,976.6 CPU seconds in the clean-clone CI run of commit 99ecfcf (2026-12-22), 1,502 of them in detailed routing. The next run, on the RTL with the release flop below, kept one such marker on ref_lost for 30 iterations and took 1,367.6 s. The pins now keep off the right edge (PLACE_PINS_ARGS), and the router ended its first pass with no violation (1,085.5 s, Results).
- **Half-cycle recovery path.** The detector-release flop of the relock change, on the falling reference edge, took its asynchronous clear from the reset synchroniser, whose output on the rising edge fans out through the whole reset tree. At the slow corner that recovery check missed by 0.0342 ns in the clean-clone CI run of commit 99ecfcf (2026-12-22). The flop has no clear now, because loop_closed is cleared by the reset and holds the detector in reset through the AND, and the flop follows it on the next falling edge. Setup slack at the slow corner is 0.423 ns with pins on all edges (`signoff sim signoff/qpll.toml flow`, 2026-12-23) and 0.363 ns in the run of Results. The logic bench passes with it (29 scenarios, no failure, `signoff sim signoff/qpll.toml logic`, 2026-12-23).
- **Pin access reused.** Routing with `-no_pin_access`, which takes the access points from global routing, saved 170 CPU seconds. When the router was run again after antenna diodes were inserted, it stopped with DRT-0218 (guide not connected) on the nets of the new diodes. It is now used on the first pass only (see CPU time).

After the RTL changes the logic bench passes (`signoff sim signoff/qpll.toml logic --out build/signoff/logic_flow`, 2026-12-21, 25 scenarios, no failure, no unknown bit after reset).

## Open points

- The margin of 20% spared the second pass of the detailed router on the netlist of 2026-12-21 only. The relock change's netlist leaves one antenna violation after the first pass, and the second pass costs about 350 s of CPU on this machine today. Which net it is was not traced, because drt_antennas.log is written empty.
- The controller note still gives 11 cycles for SOLVE and 12 cycles for the lock point and choice in the cold lock, which are now 21 and 22. The logic bench's cold lock at tt grew from 15,698 to 15,718 cycles, and at ss and ff from 9,044 to 9,054.
