# Front end: detector, pump, filter, bias and reference monitor

All five sheets (detector, pump, filter, bias cell and reference monitor) are drawn by hand in xschem, and none has a generator script. After any change, `make netlists` writes build/netlist.

The filter and monitor sheets were written by scripts until 2026-12-21, when they were redrawn by hand with the same devices, sizes, connections and .subckt port order. netgen (`netgen -batch lvs` with the kit's sky130A_setup.tcl) compared the netlist of each drawn sheet with that of the generated one and ended with "Circuits match uniquely." for both cells, with no property errors. Every instance kept its name, nodes and parameters, and only the unnamed inner nodes of the resistor chains were renamed. The generated monitor sheet gave the timer as about 180 kohm with an RC near 45 ns. An ngspice operating point of one unit at tt gives 26.8 kohm, so the five units are about 134 kohm and the RC is near 34 ns, and the drawn sheet says so.

`signoff sim signoff/qpll.toml blocks --corner tt` (2026-12-21, model fitted to schematic runs) was run on two copies of the project that differ only in these two sheets. Every figure it printed was the same:

| Figure | generated sheets | drawn sheets |
|---|---|---|
| phase margin (deg) | 59.92 | 59.92 |
| loop bandwidth over the lock points (MHz) | 3.31 to 4.649 | 3.31 to 4.649 |
| jitter estimate (ps) | 1.2673 | 1.2673 |
| R1 / C1 / C2 fitted from the filter run (kohm / pF / pF) | 11.436 / 24.169 / 1.25 | 11.436 / 24.169 / 1.25 |

The planted fault tests/faults/model_c1_half_units.patch now edits the drawn filter sheet. With it applied, the same bench fitted C1 = 12.241 pF and printed a phase margin of 48.09 deg (tt, 2026-12-21, model fitted to schematic runs). Since C1 is drawn with 45 um units (Phase margin with the drawn bank, below), the patch draws them 45 um by 22.5 um, and the model note gives its figures.

Every figure below comes from the schematic (xschem leaves netlisted by `make netlists`), simulated in ngspice with the block decks in `benches/blocks/` on 2026-12-20. The corners are the sign-off ones (tt, ss, ff) and the two crossings: slow and cold (ss models, 1.71 V, -40 C, named sscold below) and fast and hot at low supply (ff models, 1.71 V, 105 C, named ffhot). No block deck is a sign-off row yet, and none has been run on an extracted netlist.

## Phase-frequency detector (pfd)

Two kit flip-flops (dfrtp_1) are clocked by ref and fb through identical receiving paths, with D tied high. Their outputs are ANDed, delayed by four kit inverters and fed to a NOR3 with rst and inverted en, whose output is the flip-flops' RESET_B. So rst high or en low holds up and dn low, and the cell draws no static current.

Each receiving path is a kit buf_1 followed by a kit buf_2 (nets ref_stage and ref_clk, fb_stage and fb_clk). The two regenerating stages make the clock edge at the flip-flop independent of the edge at the pin, so the reference from 50 ohm and the divider's fb reach the flip-flops with the same edge. The buf_2 alone passed part of the input edge on (17 to 21 ps at the clock pin for 60 to 190 ps at the input, tt). With buf_1 in front the clock edge stays at 16.9 ps (tt), 21.1 ps (ss) and 15.3 ps (ff) within 0.1 ps over that range (receiver deck driven by the 50 ohm reference, a tanh edge and a dfrbp_1 with 15 fF, 2026-12-20, schematic). The delay from pin to clock still follows the input edge (121 ps for the reference and 140 ps for the flip-flop edge at tt), so the loop's phase error is read at ref_clk and fb_clk, behind the two paths.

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

Results from `benches/blocks/pfd.sp`, loaded with one pump-switch gate (nfet W=8 L=0.15) on each output. The tt, ss and ff columns are from the present sheet (2026-12-20, schematic). The sscold and ffhot columns are from the sheet before the buf_1 stages were added. At tt, ss and ff the two sheets gave the same pulse widths, reset delays and skews within 1 ps.

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| minimum pulse width (ps) | 310 | 434 | 212 | 401 | 280 |
| reset delay, AND output to RESET_B (ps) | 144 | 192 | 115 | 191 | 145 |
| transfer slope at +/-5 ps | 1.01 | 1.01 | 1.01 | 1.01 | 1.01 |
| transfer slope at +/-500 ps | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 |
| worst up/upb or dn/dnb crossing skew (ps) | 5.0 | 4.6 | 2.0 | 11.1 | 1.4 |
| 20-80% edge at the ref pin / fb pin (ps) | 60 / 16 | 60 / 18 | 60 / 16 | | |
| 20-80% edge at ref_clk / fb_clk (ps) | 17.4 / 17.3 | 22.9 / 22.9 | 15.3 / 14.7 | | |

The transfer is linear down to 5 ps of offset, so there is no dead zone. The deck adds about 34 ps of its own skew because fb passes a kit inverter standing for the divider stage, so the widths at nominal zero offset differ by that amount. At sscold the skew is 11 ps, 1 ps over the target, and it is in the make-before-break direction (up rises before upb falls), which keeps the tail node of the pump conducting.

The receiving paths add only kit cells, so no new transistor size enters the design. Their operating point and transient ran at tt, ss and ff in the receiver deck and in pfd.sp.

## Charge pump (cp)

The pump sheet is drawn by hand in xschem and has no generator script. The pump is fully differential. Two NMOS tails of (code + 1) x 50 uA are each steered by an NMOS switch pair: the up tail draws from vctp while idle and from vctn during up, and the dn tail draws from vctn while idle and from vctp during dn. So an up pulse raises vctp and lowers vctn by Icp each, and the control difference receives 2 Icp. Two LVT PMOS sources with regulated cascodes supply 7/8 of the tail current from an eighth-scale replica of the tails. A triode-sense CMFB supplies the remaining 1/8 through small trim devices.

The steering switches run in saturation and are the tails' only cascodes. Their gates swing between vss and vsw, a level taken from a replica: a switch-sized NMOS diode at the current density of code 3, standing on a res_high_po that puts the tail node about 0.4 V above vss at every corner. Each switch then stays saturated over the whole lock range, and the tail node stays where the replica puts it when the tail is steered from one line to the other, so the charge on the tail node no longer moves with vd. The input diode has a cascode of the same kind, so the mirror input sits at the drain voltage of the tails. Each switch gate is driven by a small inverter from the detector and a second inverter supplied from vsw, with a strong LVT pull-up and a weak pull-down, so the switches make before they break. vsw carries the gate charge of the four switches, so the replica runs at 200 uA and the node has 4 pF of MIM.

The tails are 2 um finger units at L = 1 um, twice as wide as in the first cut, switched at their sources by the code bits (gated with en by kit and2 cells). Each PMOS cascode gate is driven by its own LVT PMOS amplifier whose gate is the cascode source, so top_p and top_n stay one small Vsg below vdd whatever the line voltage. The amplifier's 3 uA sink (Mreg_sink_p, Mreg_sink_n) is 2.5/4 um. About three quarters of a sink's noise current reaches its line, and at 1/1 um their flicker gave 11% of the pump's jitter part at tt (Phase-domain model, Jitter stretch attempts). The top sources (224 um) and cascodes (448 um) are wide so that the cascode of the higher line keeps about 0.1 V of margin at vcm + 0.28 V with a 1.71 V supply. The CMFB amplifier compares two LVT triode devices driven by vctp and vctn with two driven by vcm.

The input diode, the CMFB amplifier and the vsw replica have no enable. They run whenever the bias cell delivers ib_cp, so while en is low the CMFB output and vsw stay at defined levels instead of floating.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | low turns the tails, top sources and trim off; the CMFB amplifier and vsw stay biased |
| up, upb, dn, dnb | in | from the detector |
| icp0, icp1, icp2 | in | code, Icp = (code + 1) x 50 uA |
| ib_cp | in | 50 uA sourced into the pin, about 0.75 V |
| vcm | in | common-mode target, gates only |
| vctp, vctn | out | control lines |

Results from `cp_current.sp`, where the bias cell feeds ib_cp, the lines are forced 20 mV below vcm plus and minus 0, 0.175 and 0.35 V, and each state (idle, up, dn) is an operating point. The error is taken against (code + 1) times the current that the bias cell delivers into ib_cp, so it is the pump's own error, not the spread of the reference.

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| current error, all codes, lines at vcm +/-0.35 V (%) | 0.73 | 0.81 | 0.74 | 0.92 | 0.93 |
| current error at code 7 (%) | 0.65 | 0.68 | 0.74 | 0.66 | 0.93 |

A run that starts from preset line voltages should preset cmfb to its settled value (Common-mode feedback, below). The up/dn mismatch of the schematic is below 0.001%, because both halves are the same circuit, so only mismatch samples (not run) would show a figure.

### Common-mode feedback

The lines must sit at vcm, because varbias centres the varactor biases on vcm and the oscillator's common-mode gain grows by about 0.3 MHz/V for each mV that the lines sit away from it (spur note, Tuning CMRR at the pump's common mode). Each triode pair (1 um by 3 um devices) degenerates a 16/2 um NMOS, and a replica diode of the same size, standing on 14 k of res_high_po fed with 12.5 uA from the V/R bias, sets their gates. The triode drains therefore sit near 0.18 V at every corner (0.188, 0.203 and 0.175 V at tt, ss and ff). At that drain voltage the approach of the lower line's device to saturation offsets the mobility loss of the higher one, and the sum of the two conductances follows the lines' mean within a few mV over vd = +/-0.56 V. At 46 mV of drain voltage the same sum put the lines 8 to 12 mV higher at the ends of the range than at vd = 0. Both branches carry LVT NMOS cascodes, which hold the two input drains at one voltage, and a cascoded PMOS mirror of 16 um devices, whose cascode gate comes from a diode of 1/8 the mirror's W/L. The output (net cmfb) is compensated by 1 pF of MIM.

Operating points of the spur bench's preset deck (bias cell, detector idle, pump, filter and both varactor ports, vd held by a floating source, schematic with the extracted bank, 2026-12-23), in mV of (vctp + vctn)/2 - vcm:

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| vd = 0, code 4 (mV) | +0.16 | +0.05 | +0.31 | +0.10 | +0.64 (code 0) |
| vd = +/-0.28 V, codes 0, 4 (or 3) and 7 (mV) | +1.40 to +1.64 | +1.30 to +2.06 | +2.23 to +2.49 | -1.65 to -1.55 | +3.07 (code 0) |
| vd = +/-0.56 V, codes 0, 4 (or 3) and 7 (mV) | -1.11 to -0.81 | -1.95 to -1.04 | +3.52 to +3.83 | -43.4 to -43.2 (vd = -0.56 V) | +7.78 (code 0) |
| cmfb at vd = 0, code 4 (V) | 0.935 | 0.803 | 1.030 | 0.737 | |

- tt ran code 3 in place of code 4 in the two range rows, since band 4 locks with code 3 there. Bands 4, 5 and 2 were used at tt, ss and ff, the lock bands of those corners.
- In the locked runs of the spur bench the lines move up by 3 to 10 mV once the detector starts, and the CMFB output takes them back within about 200 ns at ss and 100 ns at tt (runs of 1 us from the preset). The spur bench therefore reads the locked common mode from a 331 ns run: +0.50, +0.02 and +0.43 mV at tt, ss and ff.
- At sscold the lower line's device at vd = -0.56 V is close to its threshold, and the sense reads the lines 43 mV low. At ffhot the trim reaches its limit above code 3 (cmfb 0.48 V at code 3, 0 V at code 4) and the lines fall 0.5 V below vcm at codes 4 and 7. The pump before this change did the same at ffhot, so it is the top replica's ratio there and not the amplifier. Both stand under crossing-runs on the pending list.

### Static phase offset

`cp_offset.sp` runs the detector, pump, filter and bias cell with the lines and the C1 nodes preset to vcm +/- vd/2 and the varactor ports as 1.0 pF a line. Each run holds one skew for 320 ns and reads the drift of the C1 voltage difference between 110 and 310 ns. The first two runs bracket the lock point at fb settings of -20 and +20 ps. At most two more runs are placed at the zero of the line through the last two points, and the search stops when the new point lands within 1 ps of its prediction, so the reported zero always comes from points a few picoseconds apart. The deck runs at reltol = 1e-4. At the default reltol the drift of one run scattered by up to 30 mV/us, about 10 ps, from run to run, and the points did not rise monotonically with skew, which is why the two-point gain of the earlier deck looked non-linear.

The skew is read at ref_clk and fb_clk, behind the detector's identical receiving paths, where the loop reads its phase error. The skew at the pins is printed as well. The table was run on the detector sheet with the buf_1 and buf_2 receiving paths on both inputs, as netlisted on 2026-12-20, and on the pump and bias cell described above. A positive offset means fb must arrive late for the lines to hold.

| vd (V) | tt code | tt (ps) | ss code | ss (ps) | ff code | ff (ps) |
|---|---|---|---|---|---|---|
| -0.56 | 3 | +4.9 | 4 | -15.2 | 3 | +17.8 |
| -0.3 | 3 | -6.8 | 4 | -16.1 | 3 | +0.2 |
| 0 | 3 and 4 | -0.8 and -0.7 | 4 | -0.8 | 4 | -0.3 |
| +0.3 | 4 | +3.2 | 4 | +8.6 | 4 | -3.8 |
| +0.56 | 4 | -7.6 | 4 | +16.1 | 4 | -15.7 |

The codes are those that the trim picks for the bands locking near each vd, from the tuning curves of the last oscillator runs (code 3 for the bands below vd = 0 at tt and ff, code 4 elsewhere). Read at the pins, every offset is 9 to 12 ps more positive, because the reference reaches its pin through 50 ohm with a slower edge than fb. At ss, 1.71 V, vd = -0.56 V and code 7 the offset is -29.9 ps.

With the common-mode feedback of the section above, `cp_offset.sp` at vd = 0 and code 4 gives -0.82 (tt), -0.81 (ss) and -0.16 ps (ff) (2026-12-23, schematic). The other rows were run on the pump before that change.

The tail nodes no longer follow the lines, and the offset stays within +/-8 ps over the whole range at tt and within +/-4 ps over +/-0.3 V at ff, against 76 ps/V (+44.3 ps at vd = +0.3 V, tt, code 4) on the pump before this change. The target of +/-5 ps over +/-0.56 V is not met: the slope left at ss is about 28 ps/V, and the ends of the range at ff and ss reach 16 to 18 ps. At the ends the static leak of the pump is about 0.3 uA a line at code 4 (forced lines, tt), about 11 ps, split about 2:1 between the NMOS tails and the PMOS side, and the line that sits at vcm + 0.28 V leaves the cascode of its top source only about 0.1 V of margin at ss.

### Standby and wake

With en low the tails, top sources and trim devices are off, while the input diode, the CMFB amplifier and vsw stay biased from ib_cp. `cp_loop.sp` holds the detector in reset and the filter at hold code 01, so the lines sit at vcm, which is the earlier standby of the controller. It starts in that state at ss and 1.71 V, opens the hold and releases the detector at 1.2 us, and then runs fb 1 ns late for ten cycles and 1 ns early for the next ten, three times over. Each block of ten cycles gives the charge per cycle from the C1 voltage difference. The deck runs two sequences: the pump enabled at the same moment as the hold opens, and the pump enabled 1 us before. The present controller keeps the pump enabled through standby (controller note), so the wake that the loop sees is the second sequence without its start-up, and the blocks bench runs it on the top level.

| Figure (cp_loop.sp, ss, schematic, 2026-12-23) | pump enabled with the hold release | pump enabled 1 us before |
|---|---|---|
| cmfb in standby (V) | 0.738 | 0.738 |
| largest common-mode excursion after the hold opens (mV) | -817 | +51.5 |
| common mode within 10 mV of its final value, cycle averages (ns) | 510 | 190 |
| charge in the first ten cycles against the settled charge (%) | -97.1 | +19.0 |
| settled vd step a cycle, fb 1 ns off, code 4 (mV) | 7.54 | 7.57 |
| common mode in the last block (mV) | -0.61 | +0.02 |

With both enabled together the tails draw from the lines at once, while the top sources wait for top_bias to fall from vdd across the gates of the 224 um devices and for the regulated cascode gates to come down. The lines fall by about 0.8 V, the first ten cycles deliver almost no charge, and the common mode takes about 500 ns to settle. When the pump is enabled 1 us before the hold opens, that start-up happens while the hold switches tie the lines to vcm. The common mode then moves by up to 52 mV after the release and the first ten cycles deliver 19% more charge than the settled ones. So the controller raises the pump's en at least 1 us before it opens the hold, with the detector still in reset, and the pump is never started with the hold open.

The CMFB output net is cmfb (xcp.cmfb in a level above). Its settled values are under Common-mode feedback.

## Loop filter (lf)

Each half is R1 in series with C1 to vss, with C2 from the line to vss. R1 is four res_high_po units (W = 1.41 um, L = 11.9 um), C1 is eight MIM units of 45 x 45 um (38.5 um until the drawn bank raised C2, see the failure below) and C2 is one MIM unit of 7 x 7 um (about 0.1 pF). The varactor ports load each line with about 1.0 pF, so the total C2 a line is about 1.2 pF with the pump's output capacitance. Each value changes with the unit count in the schematic. The hold code is decoded with kit gates into LVT transmission gates: 00 leaves the lines free, 01 ties both to vcm, 10 ties vctp to vhi and vctn to vlo, and 11 ties vctp to vlo and vctn to vhi.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | for the decoder and switches |
| vctp, vctn | inout | control lines |
| vcm, vhi, vlo | in | hold levels from the bias cell |
| hold0, hold1 | in | hold code |

Results from `benches/blocks/lf.sp`, which runs the filter from the bias cell with 1.0 pF on each line for the varactor port and steps the hold code through 01, 10, 11 and 00 for 3 us each. The last two rows relate the held step (vd at code 10 minus vd at code 11) to the pump's Icp R1 at code 4, with Icp taken as five times the bias cell's ib_cp current in the same run.

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| R1 (kohm) | 12.07 | 14.21 | 10.11 | 9.96 | 14.43 |
| C1 + C2 with port (pF) | 25.0 | 28.0 | 22.1 | 22.1 | 28.0 |
| C2 with port (pF) | 1.10 | 1.24 | 0.97 | 0.97 | 1.24 |
| zero (MHz) | 0.55 | 0.42 | 0.74 | 0.75 | 0.41 |
| pole (MHz) | 12.6 | 9.5 | 17.0 | 17.2 | 9.3 |
| vd held by code 10 (mV) | 299.7 | 297.7 | 307.7 | 211.8 | 315.0 |
| vd held by code 11 (mV) | -299.7 | -297.3 | -307.7 | -211.8 | -314.7 |
| settling of vd to 98% after 01 to 10 (us) | 1.04 | 1.41 | 0.73 | 0.97 | 1.30 |
| held step (mV) | 599.4 | 594.9 | 615.4 | 423.6 | 629.7 |
| Icp R1 at code 4 (mV) | 3133 | 3119 | 3213 | 2212 | 3290 |
| held step / Icp R1 | 0.1913 | 0.1908 | 0.1915 | 0.1915 | 0.1914 |

The held step follows Icp R1 within 0.4% at every corner and crossing, so the trim counts measure the whole loop product. At sscold the reference current and R1 are both low, so Icp R1 and the held step fall together by about 30%, and the trim holds vd at +/-0.21 V there. The droop of vd with the hold open was below 1 uV over 2.7 us at every corner.

## Bias cell (bias)

The bias sheet is drawn by hand in xschem and has no generator script. A Vgs/R cell sets the reference current. An NMOS's gate-source voltage appears across four res_high_po units of the same geometry as the R1 unit, and a PMOS mirror closes the loop. A weak PMOS pull-up and a kick device start the cell, and the kick turns off once the cell conducts. Eleven PMOS outputs (L = 1 um) each source about 50 uA. A ladder of twelve equal res_high_po units gives vcm at vdd/2, with 1.8 pF of MIM on vcm. en low opens the ladder, pulls the mirror gate to vdd and turns the start-up off.

The hold levels come from the same reference. A binary PMOS array mirrored from the reference drives level/64 x 49 uA into vhi, through one R1 unit to vcm and through a second R1 unit to vlo, where a binary NMOS array takes the same current back out (Hold level, below). So vhi - vcm and vcm - vlo are each one R1 unit times a current that is Vgs/R, and the held step follows the pump's Icp R1 over process, supply and temperature. Because the source and the sink carry the same current, the ladder that sets vcm carries almost none of it. vhi and vlo each keep 1.8 pF of MIM.

| Port | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | |
| en | in | low turns every current off |
| ib_cp, ib_vco_i, ib_vco_q, ib_buf_i, ib_buf_q, ib_dbuf_i, ib_dbuf_q, ib_div1, ib_div2, ib_div3, ib_c2c | out | 50 uA each into a diode-connected NMOS |
| vcm | out | vdd/2 |
| vhi, vlo | out | vcm plus and minus level/64 times one R1 unit times 49 uA, about 0.15 V at code 64 |
| level0 ... level6 | in | hold level code, level0 the LSB, at the end of the port list |

Results from `benches/blocks/bias.sp` (supply ramped from 0 over 2 us, ten outputs into NMOS diodes, one into a source stepped from 0.5 to 0.9 V, en low from 5 to 7 us):

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| output current (uA) | 51.7 | 43.7 | 63.2 | 44.2 | 45.4 |
| output resistance, 0.5 to 0.9 V (kohm) | 712 | 765 | 617 | 775 | 722 |
| total supply with all outputs loaded (mA) | 0.76 | 0.64 | 0.93 | 0.67 | 0.67 |
| supply with en low (nA) | 5.3 | 7.3 | 4.2 | 4.2 | 7.2 |
| vhi - vcm (mV) | 149.0 | 148.2 | 152.8 | 105.6 | 156.6 |
| vcm - vlo (mV) | 150.8 | 149.9 | 154.9 | 106.2 | 158.8 |
| vcm - vdd/2 (mV) | -4.0 | -3.4 | -5.2 | -0.4 | -5.3 |

The crossings were run with the passives at the corner opposite the transistors (low resistors and capacitors at sscold, high at ffhot). The cell restarted after en was low for 2 us at every corner. The output current moves from -13% (ss) to +26% (ff) around 50 uA, because the Vgs of the reference device moves with process and temperature as well as the resistor. The pump's Icp R1 product and the held step follow only that Vgs, not the resistor corner. The hold branches add about 0.1 mA to the supply, and the 4 to 5 mV that vcm sits below vdd/2 is the mismatch of the hold source and sink flowing into the ladder.

### Hold level

The held step is set by the 7-bit code level[6:0], so that vhi - vcm = vcm - vlo = level/64 x 0.15 V. Code 64 gives the fixed step that the trim used before, and code 0 leaves both lines at vcm. Standby will hold the lines at the calibrated lock point with this code, with en high.

Each bit has a PMOS source mirrored from pgate and an NMOS sink mirrored from the diode hold_n, each behind its own series switch. The unit is 1/64 of the code-64 current, about 0.77 uA at tt. Bits 6 to 3 are 8, 4, 2 and 1 fingers of one device, 2.56 um wide at L = 1 um, so their ratios hold at every corner and at no cost in length. The kit's narrow-width shift is large at L = 1 um: eight fingers of 2.375 um gave 5.6% less current than the old 19 um source and sixteen of 1.19 um 17% more (operating point against pgate, 2026-12-22, schematic). Eight fingers of 2.56 um match the old source within 0.5% at tt, ss and ff, and bits 2 to 0 use one finger of the same width at a longer L in place of half a finger. The sink diode was redrawn with the same fingers as the sinks, and the PMOS that feeds it copies the bit 6 source. The source switches are LVT PMOS and the sink switches NMOS, both scaled with the bit down to bit 4, so bits 6 to 4 drop the same few millivolts. Each bit has a minimum-size inverter for its PMOS switch. With en low, pgate goes to vdd and hold_n to vss, so the arrays draw nothing whatever the code.

| Bit | Source (pfet_01v8) | Sink (nfet_01v8) | Switches |
|---|---|---|---|
| 6 | 8 x 2.56 / 1 | 8 x 2.56 / 1 | LVT PMOS 4 x 4 / 0.35, NMOS 4 x 2 / 0.15 |
| 5 | 4 x 2.56 / 1 | 4 x 2.56 / 1 | 2 x 4 / 0.35, 2 x 2 / 0.15 |
| 4 | 2 x 2.56 / 1 | 2 x 2.56 / 1 | 4 / 0.35, 2 / 0.15 |
| 3 | 2.56 / 1 | 2.56 / 1 | 4 / 0.35, 2 / 0.15 |
| 2 | 2.56 / 1.8 | 2.56 / 2.75 | 4 / 0.35, 2 / 0.15 |
| 1 | 2.56 / 3.4 | 2.56 / 6.2 | 4 / 0.35, 2 / 0.15 |
| 0 | 2.56 / 6.4 | 2.56 / 13 | 4 / 0.35, 2 / 0.15 |

The sweep in `benches/blocks/bias.sp` holds code 64 for the first 10 us (the figures of the table above), then steps through all 128 codes, 2 us each, starting at 64 so that the steps 63 to 64 and 127 to 0 are included. Each code is read over the last 0.5 us of its window. The step error is vhi - vlo minus level/64 times vhi - vlo at code 64, and the common-mode error is (vhi + vlo)/2 - vcm. The deck was run at each corner with the corner's models, temperature and vdd from signoff/qpll.limits.toml, written as signoff writes its header, ahead of the sheet's netlist (design deck, 2026-12-22, schematic). The figures are in mV unless marked.

| Code | vhi - vlo, tt | error, tt | vhi - vlo, ss | error, ss | vhi - vlo, ff | error, ff |
|---|---|---|---|---|---|---|
| 0 | 0.15 | +0.15 | 0.97 | +0.97 | 0.02 | +0.02 |
| 1 | 4.98 | +0.22 | 5.71 | +0.95 | 5.05 | +0.18 |
| 2 | 9.82 | +0.30 | 10.51 | +0.99 | 10.06 | +0.32 |
| 4 | 19.43 | +0.38 | 20.21 | +1.19 | 19.85 | +0.37 |
| 8 | 38.55 | +0.46 | 38.71 | +0.65 | 39.91 | +0.95 |
| 16 | 76.81 | +0.62 | 76.90 | +0.80 | 78.98 | +1.06 |
| 32 | 153.17 | +0.77 | 153.10 | +0.89 | 156.93 | +1.09 |
| 63 | 300.43 | +0.40 | 298.80 | -0.86 | 308.90 | +2.09 |
| 64 | 304.79 | 0 | 304.41 | 0 | 311.68 | 0 |
| 65 | 309.57 | +0.01 | 309.10 | -0.07 | 316.65 | +0.10 |
| 96 | 454.80 | -2.39 | 453.55 | -3.08 | 465.36 | -2.16 |
| 119 | 561.97 | -4.75 | 559.73 | -6.29 | 575.72 | -3.81 |
| 127 | 598.88 | -5.94 | 595.98 | -8.09 | 613.99 | -4.49 |
| worst step error over all 128 codes | | 5.94 | | 8.09 | | 4.51 |
| worst common-mode error over all 128 codes | | 1.04 | | 0.81 | | 1.54 |

The sweep was made with bit 4's source as one device of two fingers (nf = 2). In the bench decks of the blocks and spur benches that device failed the kit model's parameter check (Vsat negative in its bin), so it is now two devices of one finger each (mult = 2), the same area and geometry as a finger of bits 3 and 5. The sweep was not rerun after that change. The blocks bench's standby runs put the held vd within 3.1, −4.9 and −2.4 mV of the level asked for at codes 24, 30 and 9 (tt, ss, ff, 2026-12-22, schematic).
| largest change of vhi - vlo from 1 us after a step to the end of its window | | 0.008 | | 0.014 | | 0.007 |

The step error stays within +/-5 mV at ff but not at tt (-5.94 mV) or ss (-8.09 mV), where it misses only at the top codes (127 at tt, 119 and 127 at ss among the printed ones). The common mode stays within 1.6 mV of vcm and every step has settled within 1 us. Code 64 reproduces the fixed step of the previous sheet: vhi - vcm and vcm - vlo were 151.46 and 153.19 mV at tt, 151.70 and 153.19 mV at ss and 154.18 and 156.20 mV at ff on that sheet, and are 151.51 and 153.29, 151.67 and 152.74, and 154.74 and 156.94 mV on this one (same deck's first 10 us on both sheets, 2026-12-22, schematic). The 1 mV at code 0 at ss is the leakage of the seven off LVT source switches at 105 C.

| Supply (uA) | tt | ss | ff |
|---|---|---|---|
| code 0 | 720.5 | 611.0 | 877.9 |
| code 64 | 770.9 | 653.7 | 939.5 |
| code 127 | 819.7 | 694.7 | 999.3 |

The arrays add 50.4, 42.7 and 61.6 uA at code 64 and 99.2, 83.7 and 121.4 uA at code 127 over code 0 (tt, ss, ff, the same runs). With all outputs loaded and code 64, the cell draws 0.771, 0.654 and 0.940 mA, within 0.6 uA of the previous sheet at each corner, so code 64 costs what the fixed hold branch did.

## Reference monitor (refmon)

Two RC timers (five res_high_po units of W = 0.35 um and L = 26 um, about 134 kohm at tt, into 0.25 pF of MIM) charge from vdd. One is emptied while ref is high and the other while ref is low, so a reference stuck at either level is caught. A kit OR2 trips when either timer passes about half the supply and drives ref_lost. en low opens the timer supply and holds both timers empty, so ref_lost stays low.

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

- **Phase margin with the drawn bank.** The extracted varactor ports add their wiring and the pair A wells to the lines, so the blocks bench fitted C2 at 1.49 to 1.91 pF a line in place of 1.25 pF, and the phase margin fell to 55.33, 54.51 and 52.50 deg at tt, ss and ff (signoff sim blocks, extracted bank, 2026-12-21). C1 units of 45 um in place of 38.5 um gave 57.62 and 55.84 deg at tt and ss, but at ff the three-element fit of the filter impedance reached its 0.050 rms log error limit, because the port capacitance falls with frequency behind the bank's 10 k bias resistors. C1 was left at 38.5 um. The smaller band step of the oscillator note (75 fF bank units) narrows the accepted lock points to half a smaller step either side of a band's centre, and the blocks bench then gave 55.73, 56.39 and 53.53 deg (C2 1.38 to 1.82 pF a line, signoff sim blocks, extracted bank, 2026-12-21). That met tt and ss but not ff, where the lock point with the highest bandwidth (5.02 MHz) sits closest to the pole of C2. With the narrower lock points the 45 um C1 units were tried again, and the three-element fit now holds at ff too: 58.15, 57.82 and 57.03 deg at tt, ss and ff, with C1 fitted at 32.9, 37.0 and 29.3 pF (signoff sim blocks on a copy of the tree with the new sheet, extracted bank, 2026-12-21). The bandwidths became 3.74 to 5.016, 3.01 to 5.82 and 3.12 to 5.016 MHz, so loop_bandwidth, already missed at ss and ff, now also misses at tt by 16 kHz, and the jitter estimate fell to 1.234, 1.196 and 1.149 ps. C1 is 45 um in the sheet. Fixed.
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
- **Saturated steering switches.** To hold the tail nodes still, the switch gates now swing to vsw instead of vdd, and the separate tail cascodes were removed. The first cut of this (4 um LVT pull-up on a replica of about 25 uA, 32 um switches at L = 0.15 um) failed in the transient: in a 400 ps up pulse the switch gate reached only 0.57 V, both switches of a tail were off for about 100 ps, and the tail node fell from 0.17 to 0.035 V at every edge (cp_offset.sp deck, tt, vd = +0.3 V, 2026-12-20, schematic). A 16 um LVT pull-up with a 0.5 um pull-down makes the switches overlap instead, and the tail node then only rises by about 0.1 V for 200 ps at each edge.
- **vsw droop.** With a replica of about 25 uA the gate charge of four 32 um switches pulled vsw from 1.07 to 0.91 V at tt once the detector ran, the tails left saturation and the common mode rose by 0.24 V (cp_offset.sp deck, tt, 2026-12-20, schematic). The replica now runs at 200 uA into 4 pF, and the droop is about 45 mV.
- **Replica of the top sources.** Doubling the tail width without scaling the top replica gave the top sources 7/16 of the tail current, and the lines sat 0.71 V below vcm with the CMFB at its limit. The top diode was halved to 32 um, so the top sources again carry 7/8.
- **Output conductance of the saturated pump.** With L = 0.15 um switches and the tail node at 0.22 V the differential leak at vd = 0.6 V was 2.06 uA, against 0.58 uA on the earlier pump (forced lines, tt, code 4, operating point, 2026-12-20, schematic). The tails were near the edge of saturation (gds 6.6 uS a 50 uA unit) and the switches lost about 1/50 of the line swing to the tail node. Raising the tail node to about 0.4 V and L = 0.35 um switches brought it to about 0.3 uA, split about 2:1 between the NMOS and PMOS sides.
- **PMOS headroom at the high line.** At ss, 1.71 V and vd = 0.56 V the higher line sits at 1.135 V. With 112 um cascodes the cascode of that line was 20 mV into triode at code 7, and the offset at vd = +/-0.56 V was +/-13 ps at tt. Top sources of 224 um, cascodes of 448 um and 64 um regulator devices (smaller Vsg, so top_p sits higher) give the cascode 0.1 V of margin at ss and code 4 (operating point, 2026-12-20, schematic), and the offset at tt fell to +4.9 and -7.6 ps.
- **Offset measurement noise.** The earlier deck's two-point gain ranged from 1.05 to 4.4 mV/us a ps. Five fixed skews at the default reltol gave drifts that did not rise monotonically with skew, and two identical decks differed by up to 30 mV/us. At reltol = 1e-4 the same sweep rises monotonically and a run with a 20 ps step agrees within 2 mV/us (cp_offset.sp sweep, tt, vd = +0.3 V, 2026-12-20, schematic).
- **Hold mirror in the bias cell.** The first hold sink mirrored the reference NMOS (gate ref_a). That device runs far below the mirror's current, because the PMOS mirror above it sits in triode, and the sink carried about 1 uA instead of 49 uA, so vcm rose by 0.43 V (bias.sp, tt, 2026-12-20, schematic). The sink now mirrors an NMOS diode fed by its own PMOS output.
- **Hold level at the top codes.** The step error of the hold level reaches -5.94 mV at tt and -8.09 mV at ss at code 127, against +/-5 mV (bias.sp sweep, 2026-12-22, schematic). It grows with the square of the code because the L = 1 um sources and sinks lose current through their output conductance as vhi rises and vlo falls, and both ends add. A cascode on each bit with its gate at vcm, tried as an edit of the netlist and not drawn, flattened the curve (+1.9 mV at code 127 at tt, +0.05 mV at ss) but put the sources 0.22 V and the sinks 0.16 V from their rails at ss, so code 64 fell to 138 and 135 mV a side at tt. A cascode bias that tracks the saturation voltage of the sources and sinks, with the bit 6 fingers retuned against the previous source, is the fix we expect to need. It is not done.
- **Common mode of the lines.** The first CMFB amplifier (4/1 um PMOS diode load, 4/0.5 um inputs, 1/1 um triode pairs at about 46 mV of drain voltage) had a gain near 20 and a 0.45 V offset between its zero-input output and the trim gate voltage the pump needs, so the lines sat 21.5, 11.1 and 34.9 mV above vcm at vd = 0 and 33.0, 18.8 and 54.0 mV at vd = +/-0.56 V (tt, ss, ff, preset operating points, 2026-12-23, schematic). The sense pairs' curvature gave the part that grows with vd. varbias centres the varactors on vcm, and tuning_cmrr_pump_cm read 15.0, 14.9 and 8.9 dB (`signoff sim ... spur`, the bench of commit aee976b on the pump before the change, schematic with the extracted bank). A cascoded mirror alone took the error at vd = 0 to 2 to 5 mV and left 8 to 16 mV of curvature. Triode drains set near 0.18 V by a replica resistor, longer sense devices (1/3 um) to keep the branch current near the replica's, and input cascodes bring it within 4 mV at every code (Common-mode feedback), and the row reads 29.7, 34.2 and 32.0 dB. Fixed.
- **CMFB in standby.** The CMFB amplifier and the ib_cp input diode had en switches, so with en low the ib_cp pin had no path to vss and cmfb floated. Both switches are gone (the diode keeps a series device with its gate at vdd to match the code switches), and cmfb now sits at about 0.5 V in standby at ss. The compensation was cut from 4 to 1 pF and the amplifier bias doubled. With cmfb preset 0.33 V from its settled value, the common mode is back within 35 mV after 200 ns at tt, where 2 pF left it at 150 mV (cp_offset.sp deck, 2026-12-20, schematic).

## Not run

- cp_loop.sp ran at ss only, on the present pump.
- The hold-level sweep ran at tt, ss and ff only, not at the crossings, and with no mismatch samples.
- No block has been simulated on an extracted netlist, and no mismatch samples were run.
- The pump's short-pulse gain against pulse width and the spur with the loop locked are left to the spur and blocks benches.
- `cp_offset.sp` was not run at the crossings, and `cp_share.sp`, `cp_leak.sp` and `cp_cap.sp` were not rerun on the present pump.
- The regulation loop of the top cascodes and the CMFB loop have had no AC check, only the transient benches above.
