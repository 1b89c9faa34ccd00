# Front end: detector, pump, filter, bias and reference monitor

The five schematics are written by the scripts in `tools/schematics/frontend/` (one a block, with shared helpers in `leaf.py`). Edit a script and run it, never the .sch, and then run `make netlists`.

Every figure below comes from the schematic (xschem leaves netlisted by `make netlists`), simulated in ngspice with the block decks in `benches/blocks/` on 2026-12-20. The corners are the sign-off ones (tt, ss, ff) and the two crossings: slow and cold (ss models, 1.71 V, -40 C, named sscold below) and fast and hot at low supply (ff models, 1.71 V, 105 C, named ffhot). No block deck is a sign-off row yet, and none has been run on an extracted netlist.

## Phase-frequency detector (pfd)

Two kit flip-flops (dfrtp_1) are clocked by buffered ref and fb, with D tied high. Their outputs are ANDed, delayed by four kit inverters and fed to a NOR3 with rst and inverted en, whose output is the flip-flops' RESET_B. So rst high or en low holds up and dn low, and the cell draws no static current.

Each flip-flop output is buffered once and then split into an inverting branch (our own ratioed inverter) and a non-inverting branch (an always-on transmission gate). A weak cross-coupled pair between the two branches pulls their crossings together, and two kit inv_2 cells drive the pump switches. The buffer is needed because the latch would otherwise load the flip-flop output directly.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | low holds the detector idle |
| rst | in | high holds the detector idle |
| ref | in | reference, 50 ohm source with 100 ps edges in the decks |
| fb | in | divided clock, CMOS |
| up, upb | out | up is set by a rising ref edge, upb is its complement |
| dn, dnb | out | dn is set by a rising fb edge, dnb is its complement |

Results from `benches/blocks/pfd.sp`, loaded with one pump-switch gate (nfet W=8 L=0.15) on each output:

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| minimum pulse width (ps) | 309 | 433 | 211 | 401 | 280 |
| reset delay, AND output to RESET_B (ps) | 144 | 193 | 115 | 191 | 145 |
| transfer slope at +/-5 ps | 1.01 | 1.01 | 1.03 | 1.01 | 1.01 |
| transfer slope at +/-500 ps | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| worst up/upb or dn/dnb crossing skew (ps) | 5.0 | 4.5 | 2.0 | 11.1 | 1.4 |

The transfer is linear down to 5 ps of offset, so there is no dead zone. The deck adds about 35 ps of its own skew because fb passes a kit inverter standing for the divider stage, so the widths at nominal zero offset differ by that amount. At sscold the skew is 11 ps, 1 ps over the target, and it is in the make-before-break direction (up rises before upb falls), which keeps the tail node of the pump conducting.

## Charge pump (cp)

The pump is fully differential. Two NMOS tails of (code + 1) x 50 uA are each steered by an NMOS switch pair: the up tail draws from vctp while idle and from vctn during up, and the dn tail draws from vctn while idle and from vctp during dn. So an up pulse raises vctp and lowers vctn by Icp each, and the control difference receives 2 Icp. Two LVT PMOS sources with regulated cascodes supply 7/8 of the tail current from a quarter-scale replica of the tails. A triode-sense CMFB supplies the remaining 1/8 through small trim devices.

The tails are 2 um finger units at L = 1 um, switched at their sources by the code bits (gated with en by kit and2 cells) and cascoded at their drains. The 50 uA input from ib_cp enters a diode that has the same cascode, so the tail current does not depend on the drain voltage of the mirror. Each PMOS cascode gate is driven by its own LVT PMOS amplifier (W = 16 um, L = 0.5 um, 6 uA from an ib_cp mirror) whose gate is the cascode source. This holds top_p and top_n 0.38 V (ss) to 0.46 V (ff) below vdd whatever the line voltage, so neither the top source nor the trim device sees the line. The CMFB amplifier compares two LVT triode devices driven by vctp and vctn with two driven by vcm, in a degenerated pair with its own replica bias, and is compensated by a 4 pF MIM at its output.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | low turns every current off, lines float |
| up, upb, dn, dnb | in | from the detector |
| icp0, icp1, icp2 | in | code, Icp = (code + 1) x 50 uA |
| ib_cp | in | 50 uA sourced into the pin, about 0.75 V |
| vcm | in | common-mode target, gates only |
| vctp, vctn | out | control lines |

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| current error, all codes, lines at vcm +/-0.35 V (%) | 3.7 | 4.7 | 3.9 | 3.5 | 5.2 |
| up/dn mismatch, same conditions (%) | 1.1 | 3.2 | 0.3 | 0.5 | 2.9 |
| line leak at the held vd, code 4 (uA) | 0.17 | 0.28 | 0.11 | 0.58 | 0.27 |
| vd at which the leak was read (V) | 0.32 | 0.37 | 0.10 | 0.32 | 0.11 |
| common-mode error, settled (mV) | -23 | -3 | -62 | 4 | -33 |
| vd drift with aligned 300 ps up and dn pulses (mV/us) | -66 | -67 | -60 | -71 | -45 |
| vd at which the pulse drift was read (V) | 0.18 | 0.20 | 0.11 | 0.27 | 0.10 |
| output capacitance per line, idle, code 4 (fF) | 97 | 106 | 105 | 73 | 122 |

The current figures come from `cp_current.sp`, where the lines are forced and each state is averaged over 8 ns. The leak and common-mode figures come from `cp_leak.sp`, where the pump drives the filter with the detector idle, and the pulse drift from `cp_share.sp`, where both switch pairs get aligned 300 ps pulses. The capacitance comes from `cp_cap.sp` at 100 MHz. The supply current at tt is 0.68 mA at code 4 and 1.00 mA at code 7. The current rows at tt and ss and the leak and common-mode rows at tt, ss and ff were rerun with the regulated cascodes. The other cells, the pulse drift and the capacitance are from the pump before that change.

With the detector in the loop (`cp_loop.sp`, code 4), ten cycles with fb 1 ns late raise vd and ten cycles with fb 1 ns early lower it, read after the R1-C2 pole has settled. The static current and the filter capacitance a line (with the port load and the pump) predict the step in the table below, so the pump delivers only 65 to 80% of its static charge in these pulses. The loop model should take the gain from this bench, not from the static current, until it is characterised against pulse width.

| Figure | tt | ss |
|---|---|---|
| vd step a cycle, fb 1 ns late (mV) | 15.2 | 11.6 |
| vd step a cycle, fb 1 ns early (mV) | -15.9 | -12.5 |
| step predicted from 250 uA and the filter capacitance (mV) | 20.1 | 17.9 |

Note the following when the pump is used in a larger run:
- With en low the ib_cp pin has no path to vss. An ideal 50 uA source in a bench then drives it to hundreds of volts, so such benches keep en high.
- The CMFB output (net cmfb) floats while en is low, so that the pump restarts near its operating point. The node slews at about 1 V/us, so a run started from preset voltages should also preset it. Settled values at code 4 are 0.84 V (tt), 0.52 V (ss) and 1.03 V (ff).
- The loop settles with a static phase offset that grows with vd (table below). Most of the slope now comes from charge sharing on the steered tail nodes, not from the idle leak.

Static phase offset from `cp_offset.sp` (schematic, 2026-12-20). A positive offset means fb must arrive late for the lines to hold. The earlier pump had plain PMOS cascodes.

| vd (V) | code | earlier pump, tt (ps) | tt (ps) | ss (ps) | ff (ps) |
|---|---|---|---|---|---|
| -0.3 | 4 | -30.2 | -16.9 | -20.3 | -7.5 |
| 0 | 4 | +18.8 | +18.7 | | |
| +0.3 | 4 | +58.5 | +46.2 | +27.9 | +17.0 |
| -0.3 | 3 | -40.3 | -34.8 | | |
| -0.16 | 3 | -9.8 | -4.0 | | |
| 0 | 3 | | +18.7 | | |
| +0.3 | 3 | +34.7 | +35.4 | | |

The bench finds the offset from two runs at skews of about -16 and +22 ps. The drift is not linear in skew (the two-point gain ranges from 1.05 to 4.4 mV/us a ps, against 1.6 and 2.0 expected at codes 3 and 4), so values that lie far outside that window, such as those at vd = +/-0.3 V and code 3, are uncertain by several picoseconds.

## Loop filter (lf)

Each half is R1 in series with C1 to vss, with C2 from the line to vss. R1 is four res_high_po units (W = 1.41 um, L = 11.9 um), C1 is eight MIM units of 38.5 x 38.5 um and C2 is one MIM unit of 7 x 7 um (about 0.1 pF). The varactor ports load each line with about 1.0 pF, so the total C2 a line is about 1.2 pF with the pump's 0.1 pF. Each value changes with the unit count in the schematic. The hold code is decoded with kit gates into LVT transmission gates: 00 leaves the lines free, 01 ties both to vcm, 10 ties vctp to vhi and vctn to vlo, and 11 ties vctp to vlo and vctn to vhi.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | for the decoder and switches |
| vctp, vctn | inout | control lines |
| vcm, vhi, vlo | in | hold levels from the bias cell |
| hold0, hold1 | in | hold code |

Results from `benches/blocks/lf.sp` with the earlier C2 of three 10 x 10 um units and 0.25 pF standing for the varactor port. The deck now loads each line with 1.0 pF, and it has not been rerun since C2 was cut, so the C2 and pole rows below are out of date.

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| R1 (kohm) | 12.07 | 14.21 | 10.11 | 13.26 | 10.84 |
| C1 + C2 with port (pF) | 24.8 | 27.8 | 22.0 | 27.8 | 22.0 |
| C2 with port (pF) | 0.89 | 1.01 | 0.78 | 1.01 | 0.78 |
| zero (MHz) | 0.55 | 0.42 | 0.74 | 0.45 | 0.69 |
| pole (MHz) | 15.4 | 11.5 | 21.0 | 12.4 | 19.6 |
| vd held by code 10 (mV) | 299 | 284 | 315 | 284 | 284 |
| vd held by code 11 (mV) | -299 | -284 | -315 | -284 | -284 |
| settling of vd to 98% after 01 to 10 (us) | 0.97 | 1.33 | 0.68 | 1.34 | 0.77 |

The held vd follows vdd because vhi and vlo are ratios of the supply. The droop of vd with the hold open was below 1 uV over 2.7 us at every corner.

## Bias cell (bias)

A Vgs/R cell sets the reference current. An NMOS's gate-source voltage appears across four res_high_po units of the same geometry as the R1 unit, and a PMOS mirror closes the loop. A weak PMOS pull-up and a kick device start the cell, and the kick turns off once the cell conducts. Eleven PMOS outputs (L = 1 um) each source about 50 uA. A ladder of twelve equal res_high_po units gives vcm at vdd/2 and vhi and vlo one unit either side, with 1.8 pF of MIM on each tap. en low opens the ladder, pulls the mirror gate to vdd and turns the start-up off.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | low turns every current off |
| ib_cp, ib_vco_i, ib_vco_q, ib_buf_i, ib_buf_q, ib_dbuf_i, ib_dbuf_q, ib_div1, ib_div2, ib_div3, ib_c2c | out | 50 uA each into a diode-connected NMOS |
| vcm, vhi, vlo | out | vdd/2 and vcm +/- vdd/12 |

Results from `benches/blocks/bias.sp` (supply ramped from 0 over 2 us, ten outputs into NMOS diodes, one into a source stepped from 0.5 to 0.9 V):

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| output current (uA) | 51.7 | 43.7 | 63.2 | 35.8 | 55.9 |
| output resistance, 0.5 to 0.9 V (kohm) | 712 | 765 | 617 | 959 | 577 |
| total supply with all outputs loaded (mA) | 0.66 | 0.56 | 0.81 | 0.47 | 0.72 |
| supply with en low (nA) | 1.2 | 1.8 | 0.9 | 1.0 | 1.7 |
| vhi - vcm and vcm - vlo (mV) | 150 | 142 | 157 | 142 | 142 |
| vcm - vdd/2 (mV) | 1.4 | 1.6 | 1.1 | 1.2 | 1.8 |

The cell restarted after en was low for 2 us at every corner. The output current moves from -31% (sscold) to +22% (ff) around 50 uA, because the Vgs of the reference device moves with process and temperature as well as the resistor. The pump's Icp R1 product follows only that Vgs, not the resistor corner. The blocks that take ib_* must tolerate this range.

## Reference monitor (refmon)

Two RC timers (five res_high_po units of W = 0.35 um and L = 26 um, about 180 kohm, into 0.25 pF of MIM) charge from vdd. One is emptied while ref is high and the other while ref is low, so a reference stuck at either level is caught. A kit OR2 trips when either timer passes about half the supply and drives ref_lost. en low opens the timer supply and holds both timers empty, so ref_lost stays low.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | low holds ref_lost low, no current |
| ref | in | reference |
| ref_lost | out | high after the reference has stopped |

Results from `benches/blocks/refmon.sp` (100 MHz reference through 50 ohm, stopped low, restarted, then stopped high):

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| ref_lost after the last rising edge, stopped low (ns) | 26.8 | 34.9 | 20.7 | 35.5 | 22.7 |
| ref_lost after the last rising edge, stopped high (ns) | 21.5 | 29.5 | 15.5 | 30.3 | 17.1 |
| ref_lost release after the first edge (ns) | 1.0 | 1.5 | 0.7 | 1.5 | 0.9 |
| highest ref_lost while running (mV) | 0 | 0 | 0 | 0 | 0 |
| supply while running (uA) | 26 | 21 | 31 | 23 | 26 |

## Design failures and fixes

- **Latch on the flip-flop output.** The first detector split each flip-flop output straight into the inverter, gate and latch. In pfd.sp at ff (2026-12-20, schematic) the latch held the flip-flop output at 0.63 V and no up pulse appeared. We buffered each output with a kit buf_2 before the split.
- **Output skew of the detector.** With a kit inv_1 as the inverting branch the up/upb skew was 62 ps at tt, and with our own inverter at W = 0.42/1.6 it was 19 ps at ss (pfd.sp, 2026-12-20, schematic). A 0.55 um pull-down and an L = 0.3 um latch bring it to 5 ps or less at tt, ss, ff and ffhot. Before the buffer was added, a latch at L = 0.15 um stopped the branches from switching at tt, so the latch must stay weak.
- **Uncascoded top sources.** The first pump had plain PMOS top sources. In cp_loop.sp at tt (2026-12-20, schematic) vd drifted by about 1.7 mV/ns at vd = 0.4 V, a leak of about 9% of Icp, which the detector would cancel with a static offset near 1 ns. We added cascodes.
- **PMOS threshold.** The kit's pfet_01v8 needs about 1.2 V of Vsg for tens of uA at L = 1 um, so cascoded pfet_01v8 sources left no room for the line to reach vcm + 0.35 V. The top sources, cascodes, trim devices and their diodes are pfet_01v8_lvt.
- **Mirror input.** Without a cascode on the input diode the pump current was 7% low at code 7 (cp_current.sp, tt, 2026-12-20, schematic) because the tails sat at 0.27 V of drain voltage and the diode at its gate voltage. The input diode now has the same cascode.
- **CMFB restart.** Pulling the CMFB output to vdd while disabled made the common mode fall by several hundred millivolts after each enable, because the output slews at about 1 V/us. The trim devices now have series switches and the CMFB output floats while disabled.
- **Charge sharing on the tail nodes.** With aligned 300 ps up and dn pulses every cycle the tail nodes swing between the two lines and pull vd towards zero. With 64 um tail cascodes the pulses raised the drift at vd = 0.2 V from 29 to 81 mV/us (cp_share.sp at tt, 2026-12-20, schematic). Cascodes of 24 um with 4 um switches halved the added drift but gave 17% current error at ss, code 7, so the tail cascodes are 40 um. The drift with pulses is now 66 mV/us at vd = 0.18 V, which is still more than the static leak.
- **Kit model bins.** Three geometries stop ngspice with a negative model parameter: nfet_01v8 W = 4 nf = 2 L = 1 (every corner), W = 6 nf = 3 L = 0.5 (tt) and W = 6 nf = 2 L = 0.15 (ff). The kit delay cells (dlygate4sd*) use an HVT device whose ss bin fails in the same way. None of these remains in the blocks, and every transistor geometry in build/netlist passes an operating point at tt, ss, ff, sscold and ffhot.
- **Reference monitor pulse.** The first monitor emptied one timer with a short pulse from each rising edge. The pulse from an and3 and three or five inverters did not empty the timer, the timer ratcheted up and ref_lost rose while the reference ran (refmon.sp at tt, 2026-12-20, schematic). The two level-reset timers need no pulse.
- **Hold switches.** Transmission gates of nfet W = 1 and pfet W = 2 um did not pass mid-supply at sscold, and code 10 held only 189 mV of vd after 3 us (lf.sp, sscold, 2026-12-20, schematic). LVT gates (W = 2 and 4 um) hold 284 mV.

- **Static phase offset.** The pump leaks differentially and pulls vd towards zero, so the loop settles with a static offset that grows with vd. `cp_offset.sp` (pfd, cp, lf and bias, lines preset to vcm +/- vd/2, fb 20 ps early and 20 ps late, drift of the C1 voltage over 200 ns) measured +11.4 ps at tt and vd = 0 on the earlier pump (2026-12-20, schematic). The operating point of the idle pump with a floating vd source and the CMFB closed gives a leak of 0.56 uA a line at vd = 0.3 V, tt, code 4, about 22 ps of offset on its own. Most of it comes through the PMOS side, where the cascode gain is only about 20.
- **Cascoded steering switches (tried, not kept).** We moved the switches below the cascodes and gave each switch its own cascode, so no switched node follows a line. In `cp_offset.sp` at tt, code 4 the offset was +61.7 ps at vd = +0.3 V and -22.1 ps at vd = -0.3 V, the pulse gain fell from 2.07 to 1.44 mV/us a ps, and the idle leak rose to 0.73 uA. With L = 1 um PMOS cascodes, L = 2 um top sources and 24/2 um trim devices as well it was +43.1 and -3.2 ps (gain 1.53 mV/us a ps, leak 0.43 uA). Neither reaches +/-8 ps, so the pump was left unchanged.
- **Source of the idle leak.** We put a 0 V source in series with the drain of every device of cp and of the lf hold switches and read the operating point at vd = -0.3, 0 and +0.3 V (tt, code 4, detector idle, CMFB closed through a floating vd source, schematic, 2026-12-20). Between vd = -0.3 and +0.3 V the current into vctp changed by 1.13 uA relative to vctn. The PMOS cascode carried 0.93 uA of it, made of 0.70 uA from the top source and 0.23 uA from the trim device, because top_p moved by 16 mV while the line moved by 300 mV. The NMOS tails carried 0.20 uA, and the hold switches of lf less than 1 pA. With the lines forced instead and the CMFB open, its output fell to 0.46 V, the trim devices went into triode and carried 1.23 of 2.13 uA. The steering switches always conduct in triode, the tails sit only 30 mV above their saturation voltage at every corner, and the trim devices were in triode at tt and ss. At ss the PMOS cascode of the higher line was 66 mV into triode at vd = 0.3 V, which is why the leak there was 1.03 uA. With the regulated cascodes that cascode keeps 80 mV of margin at ss, and the trim devices no longer matter because top_p does not move.
- **Regulated top cascodes.** Each PMOS cascode gate is now driven by an LVT PMOS amplifier that senses top_p (top_n), with a 6 uA sink from the ib_cp mirror. The shared cascode bias branch was removed, so the pump has two devices more. top_p now moves by 0.7 mV over the same 600 mV of vd. The idle leak at vd = 0.3 V, code 4, fell from 0.57 to 0.13 uA a line at tt, from 1.03 to 0.22 uA at ss and from 0.52 to 0.13 uA at ff (operating point, schematic, 2026-12-20). The first amplifier (W = 32 um) held top_p only 0.33 V below vdd at ss, which left the top source 50 mV from triode and the CMFB output at 0.31 V. At W = 16 um these are 0.10 V and 0.52 V. In `cp_offset.sp` at tt the offset moved from -30.2 to -16.9 ps at vd = -0.3 V and from +58.5 to +46.2 ps at vd = +0.3 V (code 4), and from -9.8 to -4.0 ps at the lock point of vd = -0.16 V and code 3. The current error stayed at 3.7% (tt) and 4.7% (ss) in `cp_current.sp`.
- **Higher tail cascode bias (tried, not kept).** An L = 1.5 um cascode bias diode raised the tail drain voltage by 75 mV, which halved the NMOS share of the leak and brought the total to 0.086 uA a line at tt. At ss the tail cascode then went into triode at vd = -0.3 V and the leak rose to 0.41 uA, so the diode is back at L = 1 um.
- **Remaining slope.** With the regulated cascodes the offset still moves by about 100 ps/V of vd at tt, code 4 (table in the pump section). The static leak now accounts for about 5 ps at vd = 0.3 V. The rest is charge sharing on the tail nodes, which follow the conducting line because the steering switches are in triode, and so move by vd at every pulse edge. The same pump netlisted without junction areas gave +35.9 and -3.3 ps at vd = +0.3 and -0.3 V instead of +47.1 and -19.1 ps (W = 32 um amplifier, tt, code 4, 2026-12-20, schematic), so the drain and source junctions on those nodes carry about half of it. Any NMOS switch driven to vdd is in triode below a line voltage of about 1.3 V, so the swing can only be reduced by a smaller tail node or by reduced-swing switch drive.
- **Offset at vd = 0.** `cp_offset.sp` gives +18.8 ps at vd = 0 on the earlier pump and +18.7 ps on the present one (tt, code 4, 2026-12-20, schematic). At the lock skew the up and dn pulses at the pump inputs have equal width, so the pump and the up/dn overlap add less than 2 ps. With ref driven through the same inv_2 and 50 ohm path as fb, the offset at vd = 0 fell to -0.6 ps. The vd-independent part therefore comes from the different ref and fb edges at the detector inputs, not from the pump.

- **Smaller steering switches.** The closed loop's settling run at tt (signoff sim loop, 2026-12-20, schematic, lock point vd = -0.16 V, code 3) held a static error of -30 ps with the earlier pump and -23.7 ps with the regulated cascodes, against the 20 ps of the lock rows. The steering switches are now 4 um (2 fingers) in place of 8 um, with the 40 um tail cascodes kept, which takes the switch junctions and gate charge off half of each tail node. In `cp_offset.sp` at tt (2026-12-20, schematic) the offset at vd = -0.16 V, code 3 moved from -4.0 to +5.2 ps, at vd = -0.3 V, code 4 from -16.9 to -1.6 ps, and at vd = +0.3 V from +46.2 to +44.3 ps, so the slope fell from about 105 to 76 ps/V. `cp_current.sp` at ss gives 9.4% current error at code 7 (was 4.7%) and 4.0% up/dn mismatch, inside the 10% target but with little margin. The 24 um cascode with the same switches halved the slope again but gave 11.8% (tt) and 17.1% (ss) at code 7, so it was not kept.

## Not run

- cp_loop.sp ran at tt and ss only.
- No block has been simulated on an extracted netlist, and no mismatch samples were run.
- The pump's short-pulse gain against pulse width and the spur with the loop locked are left to the spur and blocks benches.
- `cp_offset.sp` ran at ss and ff only at code 4 and vd = +/-0.3 V. lf.sp has not been rerun with the smaller C2.
- The regulation loop of the top cascodes has had no AC check, only the transient benches above.
