# Oscillator

The quadrature oscillator is two complementary LC cores locked in quadrature by NMOS and PMOS coupling devices. Each core drives its own tank, a 2.0 nH coil (pi model, spice/coil.spice) with one copy of the varactor-and-bank cell, and each tank feeds an output buffer and a divider buffer. The level is spice/qvco.spice. Its leaves are qvco_core, varbank, varbias, outbuf and divbuf.

Every figure below comes from the schematic (the leaves as netlisted by `make netlists`, with the levels' estimated wire loads), except the estimate and the runs under Extracted bank, which hold the extracted capacitance and the extracted layout. A run is named by its bench and corner. Runs were made on 2026-12-20, except those under Varactor bias, which were made on 2026-12-21.

## Core

Each core is an NMOS cross-coupled pair (nfet_01v8_lvt, 60 um) and a PMOS pair (pfet_01v8, 90 um) on one NMOS tail. The coupling devices are half those widths, which sets the coupling ratio near 0.5, and they share the tail. The tail is a 48x mirror (L = 0.5 um) of the 50 uA from ib_vco_i or ib_vco_q.

- The stack of a PMOS and an NMOS threshold leaves little room at 1.8 V, so we use the lvt NMOS for the pair and let the tail run at the edge of saturation (about 0.2 V). The core current is then set by the stack as much as by the mirror. It is 2.2 mA a core at the operating point and about 2.6 mA while oscillating (tt).
- en low opens the pass switch on each ib input and pulls the tail gates to vss.

The I core takes its coupling gates from Q directly and the Q core from I crossed. Each coupling gate is fed through 800 ohm of res_high_po, and the lag of that resistor into the gate capacitance gives the coupling current a phase shift. Only the mode with I leading Q then grows. The vco bench starts every run with a 1 ns current burst that puts Q a quarter period ahead of I. In every run at tt, ss and ff the oscillator had turned to I leading Q before the measurement window, which opens 9 ns after the start.

The operating point is exactly balanced, so ngspice needs a kick to start it. Because ngspice flattens subcircuit nodes to dotted names, a testbench source can reach the tank nodes as, for example, xq.ip. A burst with I leading Q gives a clean start:

```
.param fk=3.2g tk=1n ak=4m
bkick_i xq.in xq.ip i={ak}*cos(2*pi*fk*time)*(time<tk)
bkick_q xq.qn xq.qp i={ak}*sin(2*pi*fk*time)*(time<tk)
```

After this burst the frequency is within 0.2 MHz of its final value by 8 ns and the I/Q phase within 0.1 degree by 6 ns (design run of the level with the kick, tt, band 3). The coil also takes an optional initial current (istart_i, istart_q on the level), which only acts in a run with uic.

## Varactor bank and bias

All varactors are sky130_fd_pr__cap_var_lvt, 2 um by 0.18 um and 40 fingers (VM = 40). Short, narrow fingers are needed because the kit model's gate and well resistance gives a 0.5 um long device a Q of about 2 at 3.2 GHz in the middle of its C-V curve. At 2 um by 0.18 um the worst Q is about 10.

- Pair A has its wells on vctp and its gates on the tank through 578 fF MIM blocking capacitors. Pair B has its gates on vctn and its wells on the tank through the same capacitors. A differential step then moves both pairs the same way and a common-mode step moves them in opposite directions.
- The gate nodes of pair A are biased from vb1 and the well nodes of pair B from vb2, each through 10 k of res_high_po. A divider of 1 : 1.4 : 1 between vb1 and vb2 inside varbank gives the second sub-pair of each pair its own bias, which places the two sub-pairs 0.5 V apart in vd.
- varbias is a string of res_high_po from vdd to vss with its middle on vcm. Its ends set vb1 and vb2 about 0.45 V from vcm, and its taps carry a designed offset (see Varactor bias below).
- The stock xschem symbol writes VM both as the kit's multiplier and as m, and ngspice then applies it twice (VM = 4 gave 15 times the capacitance of one finger). The varactor instances therefore carry a format that leaves m out. Repeating the instance instead is correct but made the level about 15 times slower.

The band bank is binary, with units of two MIM capacitors and an NMOS switch between them (16 um a unit). The MIMs were 105 fF (7.25 um a side) in the schematic runs below and are 75 fF (6.1 um) since the band step was cut for band_hold_temperature (Band step, below). A switch is on while its band bit is low, so the code raises the frequency as it counts up. The switch drivers are inverters inside varbank, which therefore has a vdd port ahead of the others (`vdd vss tp tn vctp vctn vb1 vb2 band0 band1 band2`). Resistors of 20 k tie the switch nodes to the band bit, so an open switch sits at vdd. The fixed tank capacitance is a MIM from each tank node to vss, 1.33 pF (25.8 um a side) in the schematic runs below, 1.05 pF (22.7 um) once the drawn cell added its own wiring, and 1.12 pF (23.7 um) with the smaller band step.

## Buffers

| Block | Current (tt) | Load | Output |
|---|---|---|---|
| outbuf | 3.1 mA | 200 ohm, 150 fF per side | 1.24 Vppd at 3.2 GHz (tt), 1.13 Vppd at 3.28 GHz (ss) |
| divbuf | 1.2 mA | 450 ohm, 18 fF per side | 1.20 Vppd, common mode vdd - 0.28 V (tt), 1.16 Vppd and vdd - 0.26 V (ss) |

The swings come from design runs of the level (tt at 3.2 GHz, ss at 3.28 GHz). Both buffers are AC coupled from the tank through 128 fF, with their gates biased near 1.3 V, so that their tails see more than the tank common mode. The Q divider buffer drives a dummy load of 18 fF per side, the divider clock input as measured in the divider note.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| Lowest frequency, band 0 at vd = -0.7 V (GHz) | 2.936 | 2.832 | 3.042 |
| Highest frequency, band 7 at vd = +0.7 V (GHz) | 3.494 | 3.396 | 3.590 |
| Worst overlap of neighbouring bands (% of step) | 90.8 | 50.3 | 119.1 |
| Band step, band 0 to 1 and 6 to 7 (MHz) | 53, 73 | 56, 77 | 50, 69 |
| Band holding 3.2 GHz, and its vd (V) | 4, -0.16 | 5, +0.01 | 2, +0.10 |
| Kvco of that band at vd = 0 (MHz/V) | 106 | 92 | 103 |
| Kvco over vd = +/-0.5 V (MHz/V) | 92 to 105 | 62 to 101 | 70 to 111 |
| Tuning-gain CMRR over vd = +/-0.56 V (dB) | 31.5 | 30.9 | 37.3 |

These come from the vco bench (`python3 -m pirouette.vcobench`) at each corner. The CMRR is taken in the band that holds 3.2 GHz nearest vd = 0 at that corner, from common-mode steps of +/-50 mV on both control lines about vcm, against the differential gain from +/-50 mV steps of vd at the same points. The row tuning_cmrr_pump_cm of the spur bench reads the same gains with the lines where the pump holds them in lock.

Free-running frequency of each band at vd = 0 (vco bench, GHz):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.988 | 3.041 | 3.097 | 3.155 | 3.217 | 3.282 | 3.351 | 3.424 |
| ss | 2.889 | 2.945 | 3.004 | 3.065 | 3.131 | 3.199 | 3.272 | 3.349 |
| ff | 3.086 | 3.137 | 3.189 | 3.245 | 3.303 | 3.365 | 3.430 | 3.499 |

The level draws 14.4 mA from vdd at tt while oscillating (cores, four buffers and varbias). Each control line carries about 1.0 pF of varactor capacitance from both tanks below 3 MHz, falling to 0.82 pF above 50 MHz, because the 10 k bias resistors hold the far sides of the varactors only at low frequency (AC run of the level at its operating point, tt, band 4). This is four times the 0.25 pF a line assumed for C2 of the loop filter.

A transient of the level alone takes about 0.57 s of CPU for each simulated ns at a 6 ps step (tt). The runs of the vco bench and their cost on the extracted bank are under Simulation time.

## Quadrature error and output swing

The iq bench (`python3 -m pirouette.iqbench`) runs the level with all four buffers into 150 fF per side and the divider buffer into 18 fF per side, at the band and vd that hold 3.2 GHz at the corner (band 4 at vd = -0.16 V at tt, band 5 at +0.01 V at ss, band 2 at +0.10 V at ff). The bias leaf feeds the level, and its other outputs end in diode loads. A 1 ns burst starts the tanks with Q leading I, so the run passes only if the coupling turns the oscillator to I leading Q. The I/Q error is taken from the rising zero crossings of out_ip - out_in and out_qp - out_qn from 16 to 24 ns. The run fails with no figure when I does not lead Q by 45 to 135 degrees, or when the lead moves by more than 0.25 degree between the two halves of that window. The swing is the smallest peak-to-peak value of any cycle of either output in the same window.

The mode check was tried on a copy of the tt netlist in which the coupling connections of both cores were mirrored (the I core taking Q crossed, the Q core taking I directly). That oscillator settled with Q leading I by 90 degrees, and the bench exited with an error and printed no figure (tt, 2026-12-20, schematic copy).

At tt the mode has turned by 5 ns, and the I/Q phase is within 0.1 degree of its final value by 12 ns (ss by 14 ns). The phase error at 16 to 24 ns is up to 0.03 degree larger than at 35 ns, so the window slightly overstates the error (design runs of the bench's deck to 40 ns, tt, nominal and sample 1).

| Figure | tt | ss | ff |
|---|---|---|---|
| I/Q error at the outputs, no mismatch (deg) | 0.024 | 0.030 | 0.008 |
| I/Q error at the tanks, no mismatch (deg) | 0.023 | 0.012 | 0.007 |
| Smaller output swing (mVppd) | 1017.8 | 672.7 | 1351.7 |
| Frequency (GHz) | 3.1994 | 3.2110 | 3.1929 |
| CPU (s) | 9.9 | 10.2 | 10.6 |

These come from `signoff sim signoff/qpll.toml iq` (2026-12-20, schematic, with the bias netlist as it stood during its rework that evening). With ideal 50 uA sources in place of the bias leaf, an earlier version of the bench gave 1242, 1117 and 1105 mVppd. The bias leaf gives the output buffers less than 50 uA (38.6 uA into ib_buf_i at tt, operating point of the power deck), so the swing falls at tt and ss.

### Mismatch

The row iq_error runs the bench on 12 fixed-seed samples at tt. signoff sets MC_MM_SWITCH = 1 and a seed in the header of each sample, and the kit then draws a separate value for every device, since its mismatch terms are parameters of each device's subcircuit. The varactor model takes its mismatch from MC_MM_SWITCH alone, not from mismatch_factor.

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Outputs (deg) | 1.996 | 0.493 | 0.857 | 0.356 | 2.150 | 3.952 | 1.128 | 1.704 | 0.464 | 0.269 | 2.987 | 2.072 |
| Tanks (deg) | 1.563 | 1.337 | 1.800 | 0.648 | 2.865 | 3.697 | 1.480 | 1.077 | 0.511 | 0.256 | 3.083 | 1.798 |

The worst sample gives 3.952 degrees against the 4 degrees of the specification, so iq_error is met by 0.05 degree, with 1.89 degrees rms over the samples. Each run took 8.6 to 10.3 s of CPU, and the 15 runs of the iq rows took 145 s in all.

The margin depends on the draw. The draws follow the order of the devices in the netlist, so any change to the leaves gives a new set of samples. Another draw of 12 samples (`signoff sim signoff/qpll.toml iq --corner tt --seed 2`, same date) gave 3.373 degrees in its worst sample and 1.40 degrees rms. Over the 24 samples the error is 1.66 degrees rms. If it is normal, about one sample in 60 lies beyond 4 degrees, so about one set of 12 in six would miss the row. The earlier bench with ideal bias sources drew a different set from the same seeds and gave 5.945 degrees in its worst sample and 2.6 degrees rms (`signoff sim` of that bench, tt, 2026-12-20, schematic). We found the sources of that worst case by turning the mismatch of one block or one device group off in copies of the sample netlists, with a `.param mismatch_factor=0` inside the block's subcircuit (design runs of the bench's deck, tt, 2026-12-20, schematic):

- That sample fell from 5.95 to 0.81 degree with the core's mismatch off, and stayed at 5.8 to 6.0 degrees with the bank, buffers or varbias off. With only the tail mirrors of the core (the 5 um by 0.5 um diode, the 240 um tail and the input switch) keeping their mismatch, the error was 5.82 degrees. The two cores take their tail current from separate small diodes, so the threshold mismatch of those two diodes sets the current ratio of the cores. Joining nbi and nbq in a copy of qvco_core, so that both tails hang on both diodes, brought that sample to 1.06 degrees, and a second one from 5.18 to 4.62 degrees.
- The second sample kept 3.16 degrees with the mismatch of every block off except the varactors, whose model has its own switch. The varactor fingers (2 um by 0.18 um, VM = 40) carry that part, and the output buffers added about 1.2 degrees.

To give the row a margin that does not depend on the draw, the tails of the two cores should share one bias line, and the varactor mismatch should fall (larger fingers) or the coupling ratio rise. Neither is in the schematics yet.

## Crossing runs

The iq bench and the power deck were run once at two crossings with the passives at the corner opposite the transistors: sscold (ss models, 1.71 V, -40 C, low resistors and capacitors, coil_q = 12) and ffhot (ff models, 1.71 V, 105 C, high resistors and capacitors, coil_q = 10). These corners are appended to a copy of signoff/qpll.toml kept outside the project, and each run is `signoff sim CONFIG BENCH --corner sscold,ffhot` (2026-12-20, schematic). At these corners the iq bench takes the band nearest 3.2 GHz at vd = 0 from short runs of the level, since the tuning curves were not measured there.

| Figure | sscold | ffhot |
|---|---|---|
| Band at vd = 0, and its frequency in the iq bench (GHz) | 0, 3.1834 | 6, 3.1741 |
| I/Q error, no mismatch (deg) | 0.018 | 0.004 |
| Smaller output swing (mVppd) | 234.8 | 1062.9 |
| Power of the whole core from the power deck (mW) | 11.5 | 24.7 |

- output_swing is missed at sscold (234.8 mVppd against 400). The cores and buffers are starved when the bias block feeds them. In the power deck at sscold, ib_vco_i carries 11.4 uA and ib_buf_i 8.3 uA instead of 50 uA, ib_vco_i sits within 50 mV of the supply, and the tank swing is 0.8 Vppd (copies of the power deck with 0 V sources in series with those inputs, 2 ns and 40 ns runs, sscold). The series NMOS enable switch on the core's bias input (XMSI and XMSQ, 2 um by 0.15 um, gate on en) has its source on the 0.77 V mirror diode, so it has about 0.94 V of gate drive, which is close to its threshold with body effect at ss and -40 C. The bias output then runs in triode and delivers far less than its 50 uA. outbuf has the same switch on its bias input (XMS), with the same result. A PMOS or transmission-gate switch, or the existing pull-down on the diode gate alone, would remove the drop.
- At sscold band 0 runs at 3.18 GHz at vd = 0, about 300 MHz above its frequency at ss, so 3.2 GHz is held only near the bottom of the lowest band, and the 3.12 GHz end of the band plan may be out of reach. The vco bench was not run at the crossings, so band_low there is not known.
- The runs used the bias and pump netlists as they stood during their rework that evening. An earlier power run on the bias before its rework gave 11.0 and 24.2 mW, with the same starved inputs.

## Bias inputs and tail matching

The bias inputs of qvco_core, outbuf and divbuf were changed after the crossing runs and the mismatch study above, and the three leaves are now drawn by hand in xschem. The leaf script draws only varbank and varbias. This section replaces the enable switches and the separate tail diodes described under Core.

- The series NMOS enable switches (XMSI and XMSQ in qvco_core, XMS in outbuf and divbuf) are gone. Each bias input lands directly on its mirror diode. With en low the existing pull-down (MKI in the core, MK in the buffers) holds the diode gate at vss, so the tails carry no current, and the bias leaf also turns its own outputs off. With en low the level and the bias leaf draw at most 21 nA from vdd (table below).
- Both tails (MTI and MTQ) hang on the one diode MDI that ib_vco_i feeds. ib_vco_q ends in its own diode MDQ of the same size, which sets no current in the core, so the bias leaf sees the same load on both outputs. The threshold mismatch between two small diodes no longer sets the current ratio of the two cores.
- The outbuf loads R1 and R2 are drawn at 11.46 um by 5.76 um (200 ohm), five times the area of the 5.73 um by 2.24 um they replace. The RC of the load sets the buffer delay, so the mismatch of the small resistors turned into a delay difference between the I and Q buffers (see below).
- pirouette/vcobench.py now takes every bias current from the bias leaf, with the outputs the oscillator does not use ending in a diode, as the iq bench does. Its vcm also comes from the bias leaf.

### Operating point

Operating point of the level with the bias leaf and the netlisted leaves (band 4, vd = 0, `ngspice` on a deck of the level, 0 V sources in series with the bias inputs, schematic, 2026-12-20):

| Figure | tt | ss | ff | sscold |
|---|---|---|---|---|
| Current into ib_vco_i, and into ib_vco_q (uA) | 51.8 | 43.8 | 63.4 | 44.3 |
| Current into ib_buf_i, and into ib_dbuf_i (uA) | 51.7 | 43.7 | 63.2 | 44.2 |
| ib_vco_i and ib_buf_i (V) | 0.82, 0.91 | 0.80, 0.89 | 0.84, 0.92 | 0.84, 0.93 |
| Tail of each core, not oscillating (mA) | 2.26 | 1.83 | 2.88 | 0.70 |
| Tail of outbuf and divbuf (mA) | 3.22, 1.19 | 2.66, 0.99 | 3.89, 1.43 | 2.76, 1.02 |
| Supply current of the level and the bias leaf (mA) | 14.6 | 12.0 | 17.9 | 10.1 |
| Supply current with en low (nA) | 2.3 | 21 | 0.5 | 0.1 |

Before the change the same inputs took 11.4 uA (ib_vco_i) and 8.3 uA (ib_buf_i) at sscold, and ib_buf_i took 38.6 uA at tt. The spread that remains comes from the bias leaf, which gives 44 uA at ss and 63 uA at ff into a diode load.

### Results

vco bench (`signoff sim signoff/qpll.toml vco --corner CORNER --out build/signoff/oscfix_vco_CORNER`, schematic, 2026-12-20). The ss run was made before the outbuf loads were enlarged. Those loads sit on the buffer outputs, not on the tanks, and a tt run before the change differed from the final one (`--out build/signoff/oscfix_vco_tt2`) only by 0.1 MHz in band_high. Figures in parentheses are those of the old leaves, from the same bench fed by ideal 50 uA sources (Results above, and the pending list for the temperature row).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency, band 0 at vd = -0.7 V (GHz) | 2.9375 (2.936) | 2.832 (2.832) | 3.0356 (3.042) | at most 3.12 |
| Highest frequency, band 7 at vd = +0.7 V (GHz) | 3.4893 (3.494) | 3.4047 (3.396) | 3.5692 (3.590) | at least 3.28 |
| Worst band overlap (%) | 88.1 (90.8) | 54.2 (50.3) | 106.4 (119.1) | at least 30 |
| Tuning-gain CMRR (dB) | 28.8 (31.5) | 35.2 (30.9) | 31.6 (37.3) | at least 26 |
| band_hold_temperature margin (MHz) | 17.87 (24.5) | -2.32 (-5.6) | 17.68 (18.1) | at least 0 |
| Drift of the held band from -40 to 105 C (MHz) | -10.77 | -9.61 | -3.15 | |

Every tuning, gain and temperature run of the three corners started with Q leading and ended with I leading Q by 45 to 135 degrees, which the bench checks in each run.

iq bench (`signoff sim signoff/qpll.toml iq --corner tt`, then `--corner ss,ff`, and `signoff sim CONFIG iq --corner sscold,ffhot` with the crossing corners of the previous section, schematic, 2026-12-20):

| Figure | tt | ss | ff | sscold | ffhot |
|---|---|---|---|---|---|
| I/Q error at the outputs, no mismatch (deg) | 0.016 | 0.030 | 0.006 | 0.010 | 0.008 |
| I/Q error at the tanks, no mismatch (deg) | 0.014 | 0.015 | 0.005 | 0.009 | 0.015 |
| Worst of the 12 samples (deg) | 3.649 | 3.523 | 2.267 | not run | not run |
| Smaller output swing (mVppd) | 1270.5 (1017.8) | 1132.3 (672.7) | 1359.9 (1351.7) | 986.4 (234.8) | 1107.8 (1062.9) |
| Band, and frequency (GHz) | 4, 3.1994 | 5, 3.2078 | 2, 3.1902 | 0, 3.1905 | 6, 3.1765 |

Swings in parentheses are those of the old leaves (sections above). signoff drew the 12 samples at ss and ff as well, because they were given on the command line, and those two rows are for information. The twelve samples at tt (I/Q error in degrees):

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Outputs | 0.463 | 2.512 | 0.929 | 1.272 | 2.432 | 2.569 | 3.649 | 2.360 | 0.216 | 1.129 | 3.136 | 0.176 |
| Tanks | 0.566 | 3.155 | 1.135 | 1.743 | 2.519 | 2.186 | 2.615 | 2.684 | 0.111 | 0.550 | 3.439 | 0.500 |

iq_error is met with 3.649 degrees in sample 7, and the rms over the samples is 2.07 degrees (1.89 and 1.40 degrees on the two earlier draws of the old leaves). The draw is a new one because the device list changed, so these samples cannot be compared one by one with the earlier table. A second draw (`signoff sim signoff/qpll.toml iq --corner tt --seed 2`, same date) gave 2.191 degrees in its worst sample and 1.03 degrees rms, against 3.373 and 1.40 degrees for the old leaves. Over the 24 samples the error is 1.64 degrees rms, against 1.66 degrees before, so the spread is set by other devices than the tail diodes (see below). At tt the mode had turned (no cycle with Q leading) by 2.6 ns at the tanks, and the I/Q phase of every later cycle was within 0.1 degree of its 16 to 24 ns mean from 8.5 ns at the tanks and 10.4 ns at the outputs (nominal run of the iq bench at tt, per-cycle lead from the rising crossings).

The whole IP draws 31.6 mW at tt (27.1 mW before) and 26.4 mW at sscold (11.5 mW before, when the blocks were starved), from the power deck (`signoff sim signoff/qpll.toml power --corner tt`, and the crossing configuration at sscold, schematic, 2026-12-20). The limit is 60 mW at tt.

### What sets the remaining error

We turned the mismatch of one block or device group off in copies of the sample netlists, with a `.param mismatch_factor=0` in the block's subcircuit or in a wrapper around single devices (design runs of the bench's deck, tt, 2026-12-20, schematic). These runs were made on the leaves with the shared tail diode but the old 5.73 um by 2.24 um loads, where sample 7 gave 4.098 degrees at the outputs and 2.615 degrees at the tanks and the row was missed.

| Sample 7, mismatch off in | none | outbuf | outbuf pair | outbuf tail and diode | outbuf loads | qvco_core | varbank (and MC_MM_SWITCH = 0) |
|---|---|---|---|---|---|---|---|
| Outputs (deg) | 4.098 | 2.648 | 3.569 | 4.010 | 3.283 | 3.338 | 2.292 |
| Tanks (deg) | 2.615 | 2.584 | 2.616 | 2.586 | 2.615 | 1.856 | 0.839 |

- The output buffers added about 1.45 degrees to that sample, of which the loads carried about 0.8 and the input pair about 0.5. The larger loads brought it to 3.649 degrees with the same draw (the sizes change, not the order of the devices).
- Sample 11 (3.365 degrees at the outputs on the same leaves) fell to 0.035 degree with the varactor mismatch off, and stayed at 3.2 to 3.6 degrees with the core or the buffers off. The varactor fingers now set most of the remaining error and the margin of iq_error. That margin (0.35 degree) still depends on the draw.
- Coupling devices 1.5 times wider (ratio 0.75) made both samples worse (4.227 and 3.746 degrees) and lowered the frequency by 11 MHz, so the ratio stays at 0.5.

## Varactor bias

varbias is drawn by hand in xschem. Its string runs from vdd through the enable switch MENP, RT, vb1, RM1, vcm, RM2, vb2, RB and the enable switch MENN to vss, and vcm comes from the bias leaf. Both varbank copies load the string with their sub-pair dividers, about 2.55 k between vb1 and vb2.

| Device | Size | Purpose |
|---|---|---|
| MENP | pfet_01v8, 160 um / 0.15 um, 32 fingers | enable, about 10 mV drop |
| MENN | nfet_01v8, 40 um / 0.15 um, 8 fingers | enable, the same drop as MENP |
| RT, RB | res_high_po 1.41 um wide, 3.25 um and 2.98 um long | ends, about 0.5 k at each output |
| RM1, RM2 | res_high_po 1.41 um wide, 23.0 um and 24.1 um long | middle, with the tap moved toward vb1 |

The lengths were found with operating points of the level (bias leaf, both banks, band 4, vd = 0) so that vb1 + vb2 sits 20 mV below 2 vcm, the average offset is 0.455 V and the string puts no current into vcm. The bias leaf's vcm has about 9 k of source resistance, so a string current into it would move the control lines' reference too.

| Operating point (op run of the level, schematic, 2026-12-21) | tt | ss | ff |
|---|---|---|---|
| vcm (V) | 0.8963 | 0.8520 | 0.9398 |
| vb1 - vcm, and vcm - vb2 (V) | 0.4450, 0.4650 | 0.4233, 0.4423 | 0.4669, 0.4881 |
| vb1 + vb2 - 2 vcm (mV) | -20.0 | -19.0 | -21.2 |

The vco bench now holds the control lines at the bias leaf's vcm (a source on each line that follows v(vcm)). In the loop the pump's common-mode feedback holds them within 4 mV of vcm over vd = +/-0.56 V and every pump code at tt, ss and ff (front-end note, Common-mode feedback), and the spur bench reads tuning_cmrr again at that common mode (spur note, Tuning CMRR at the pump's common mode). It used to hold them at vdd/2, which lies 8 mV above vcm at tt, 6 mV at ss and 11 mV at ff. That was the source of the 16 mV difference between the two pair biases recorded in the open points, and the enable switches gave only 2.7 mV of it (vb1 + vb2 - 2 vcm = -2.7 mV in an op run of the old leaf, tt). The iq and spur benches take their short oscillator runs from the same deck, so their lines now also sit at vcm.

### What sets the common-mode rejection

We looked for the pair A/B asymmetry of the running oscillator with design runs of the level at tt, band 4, in which varbias was replaced by ideal sources at vdd/2 +/- 0.41 V so that the DC bias is exactly balanced. The common-mode gain comes from +/-50 mV steps on both lines, as in the bench (schematic, 2026-12-21).

| Run | vd = -0.56 V | vd = +0.56 V |
|---|---|---|
| Balanced bias, 70 ns, window from 55 ns (MHz/V) | -4.73 | +5.15 |
| Balanced bias, 150 ns, windows from 55, 85 and 135 ns (MHz/V) | -4.69, -4.69, -4.69 | not run |
| vb1 + vb2 set 20 mV below vdd, 70 ns (MHz/V) | -0.83 | +1.77 |

- The balanced level gives about 23.5 dB at both ends of the range against a differential gain of 71 to 75 MHz/V, so a bias that is balanced by construction misses the row. The asymmetry is worth about 25 mV of offset (the gain crosses zero near -24 mV at vd = -0.56 V and -30 mV at +0.56 V).
- It is settled, not a start-up transient. The 150 ns run gives the same gain in every window, and in a 100 ns run at vd = -0.56 V the mean of each floating varactor node lies within 0.7 mV of its bias line from 80 to 100 ns.
- The bank alone does not show it. We drove varbank with ideal sources on tp and tn rebuilt from the harmonics of a 100 ns run of the balanced level at vd = -0.56 V (80 to 100 ns) and read the admittance at the fundamental. With the fundamental alone the capacitance changes 62.5 dB less for a common-mode step than for a vd step, and the conductance changes by -0.6 uS/V. Adding the second harmonic (6.6 mV at each tank node, in common mode) leaves the capacitance balanced but moves the conductance by 45 uS/V, about half of its change with vd (97 uS/V).

The cause is therefore the tank's second-harmonic common mode. Mixed by the varactors it gives a loss at the fundamental whose sign is opposite in pair A and pair B, because pair B sees the tank with the opposite polarity. The two cancel while the pairs sit at the same point of their curves, and a common-mode step moves them apart in opposite directions, so the loss changes with the common mode. The quadrature coupling then turns the tank's loss into a frequency change. The tank's second harmonic comes from the cores, which the bank cannot remove.

We set the balance with a designed DC offset that cancels this term: RM1 is shorter than RM2, so vb1 + vb2 sits 20 mV below 2 vcm at every corner. The term grows with the swing, so the best offset depends on the corner. From the gains of the runs above and of the bench, it lies near -11 mV at ss, -25 mV at tt and -30 mV at ff, and -20 mV balances tt against ss. A first choice of -25 mV gave 38.5 dB at tt but 26.8 dB at ss (`python3 -m pirouette.vcobench --cmrr-band 4` at tt and `signoff sim signoff/qpll.toml vco --corner ss`, scratch copy of the tree, schematic, 2026-12-21). Removing the second harmonic at the tank, for example with a filter on the core tails, was not tried.

### Mismatch

The CMRR of the final leaves was run once over the 12 fixed-seed samples at tt, outside CI. The option `--cmrr-band N` of the vco bench runs only the gain points of band N (10 differential runs of 12 ns and 10 common-mode runs, then of 70 ns, about 6 CPU minutes) and prints cmrr_db alone. Each sample got the header that signoff hands over for it (the tt header with MC_MM_SWITCH = 1 and seed = N) and the cells that `signoff sim` wrote for the vco bench, and band 4 is the nominal lock band at tt (schematic, 2026-12-21).

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| CMRR (dB) | 27.1 | 22.2 | 24.8 | 37.3 | 30.9 | 24.8 | 24.7 | 31.1 | 22.4 | 22.4 | 35.0 | 31.2 |
| Worst point, vd (V) | -0.56 | +0.56 | +0.00 | +0.56 | +0.00 | -0.56 | +0.56 | -0.56 | +0.28 | +0.56 | +0.00 | +0.00 |
| Common-mode gain there (MHz/V) | -2.83 | +6.20 | -5.98 | +1.10 | -2.96 | -3.83 | +4.59 | -1.80 | -7.73 | +6.29 | -1.83 | -2.84 |

The worst of the 12 samples gives 22.2 dB (sample 2), and 6 of them lie below the 26 dB of the row, against 34.8 dB without mismatch. The 12 runs took 316 to 415 s each with one ngspice at a time, about 75 CPU minutes in all. We turned the mismatch of one block off in copies of the sample 2 cells (a `.param MC_MM_SWITCH=0` and `mismatch_factor=0` inside the block's subcircuit, same command and header):

| Sample 2, mismatch off in | none | varbank (all of it) | varbank except its varactors (mismatch_factor = 0) |
|---|---|---|---|
| CMRR (dB) | 22.2 | 33.5 | 22.1 |

The varactor mismatch of the bank sets the spread. It unbalances the capacitance slopes of the two pairs by an amount that changes from sample to sample, so no fixed offset can cancel it. The varbias resistors (0.36% to 1% of body mismatch for their areas) move vb1 + vb2 by about 4 mV rms, worth about 0.8 MHz/V, and do not set it. Larger varactor fingers or more of them per group in varbank would narrow the spread. tuning_cmrr itself is judged without mismatch.

### Tuning range across temperature

band_hold_temperature asks that the band holding 3.2 GHz keeps tuning beyond the worst accepted lock point (half a band step from its centre) after the drift from -40 to 105 C. At ss it is limited by the upper side of band 5, because the kit moves the varactor's C-V curve by +0.112 V at ss and -0.112 V at ff (cnwvc_vt1, vt2 and vtr in the kit's corner files). The curve centre then moves by about 0.22 V of vd, to negative vd at ss and positive vd at ff.

A bias that follows the varactor corner would raise the pair offset by 0.112 V at ss. The varactor model is a pure charge and has no DC behaviour to sense. In the kit's process statistics its threshold follows lvp_threshold, the low-voltage PMOS threshold, so we looked for a MOS voltage that follows it. Gate-source voltages of diode-connected devices of 10 um by 1 um at a fixed current show why it does not work here (op runs, schematic, 2026-12-21):

| Device and current density | Vgs at tt, 27 C (V) | ss at 105 C (mV) | ff at -40 C (mV) | ss at -40 C, tt at -40 C (mV) |
|---|---|---|---|---|
| pfet_01v8_lvt, 1 uA/um | 0.648 | -32 | +17 | +179, +97 |
| pfet_01v8_lvt, 4 uA/um | 0.837 | -9 | -5 | +146, +69 |
| pfet_01v8_lvt, 16 uA/um | 1.167 | +41 | -47 | +101, +23 |
| nfet_01v8, 16 uA/um | 0.937 | +24 | -23 | +12, -5 |

The PMOS threshold does follow the varactor at a fixed temperature (+77 to +85 mV at ss against tt at -40 C). The signoff corners pair ss with 105 C and ff with -40 C, however, and the threshold's temperature coefficient of about -1 mV/K cancels the process shift there. Only at high current density, where the coefficient is small, does about +41 mV remain, and there Vsg is 1.17 V, far above the 0.45 V offset and above the 0.9 V between vcm and vdd. At that density its temperature coefficient (-0.41 mV/K) would also cancel most of the oscillator's own drift, but only at its full value, and scaling it down to 0.45 V with resistors scales the process shift down with it (to about 16 mV). We therefore did not build one.

Instead the offset was raised by 45 mV at every corner, which moves the curves toward positive vd. It helps ss, whose curve sits at negative vd, and costs tt and ff some of their margin. The three recorded attempts on this row are:

| Attempt | tt (MHz) | ss (MHz) | ff (MHz) |
|---|---|---|---|
| 1. Series enable switches on the oscillator's bias inputs, ideal 50 uA sources | 24.5 | -5.6 | 18.1 |
| 2. Bias inputs without series switches, vco bench fed by the bias leaf | 17.87 | -2.32 | 17.68 |
| 3. Pair offset raised by 45 mV, designed -20 mV balance (this leaf) | 14.32 | 1.42 | 13.71 |
| The same leaf on the extracted bank, fixed MIMs 22.7 um | 8.93 | -5.36 | 3.32 |
| 4. Extracted bank with 75 fF bank units and 23.7 um fixed MIMs (Band step, below) | 16.51 | 2.99 | 12.6 |

### Results

vco bench on the final leaves (`signoff sim signoff/qpll.toml vco --corner CORNER --out OUT`, run from a scratch copy of the tree whose files for this bench differ from the project only in holding the committed varbank sheet, schematic, 2026-12-21). Figures in parentheses are those of the previous leaf under Bias inputs and tail matching, with the lines at vdd/2.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency, band 0 at vd = -0.7 V (GHz) | 2.9355 (2.9375) | 2.8297 (2.832) | 3.034 (3.0356) | at most 3.12 |
| Highest frequency, band 7 at vd = +0.7 V (GHz) | 3.4841 (3.4893) | 3.402 (3.4047) | 3.5619 (3.5692) | at least 3.28 |
| Worst band overlap (%) | 86.5 (88.1) | 56.3 (54.2) | 100.6 (106.4) | at least 30 |
| Tuning-gain CMRR (dB) | 34.8 (28.8) | 31.9 (35.2) | 30.4 (31.6) | at least 26 |
| band_hold_temperature margin (MHz) | 14.32 (17.87) | 1.42 (-2.32) | 13.71 (17.68) | at least 0 |
| Drift of the held band from -40 to 105 C (MHz) | -10.84 (-10.77) | -9.70 (-9.61) | -3.37 (-3.15) | |
| Lock band, and vd at 3.2 GHz (V) | 4, -0.091 (-0.152) | 5, +0.005 (-0.055) | 2, +0.259 (+0.194) | |

- Every run started with Q leading and ended with I leading Q, which the bench checks in each run.
- At ss the upper side of band 5 now reaches 11.1 MHz beyond half a step (7.3 MHz before) and the lower side 30.2 MHz (32.9 MHz), so the row is met there by 1.42 MHz. tt and ff give up 3.5 to 4 MHz each.
- The tt and ss runs were made before the bench found its operating point by source stepping alone. That option was added after a first ff run stopped on a cosh overflow during gmin stepping (band 2, vd = +0.33 V). It changes only how the operating point is found, so the tt and ss runs were not repeated.

The vco bench was also run once at the two crossings of the Crossing runs section, from a copy of signoff/qpll.toml with those corners appended (`signoff sim CONFIG vco --corner sscold`, then `--corner ffhot`, final leaves, schematic bank, 2026-12-21):

| Figure | sscold | ffhot | Limit |
|---|---|---|---|
| Lowest frequency (GHz) | 3.1251 | 2.7699 | at most 3.12 |
| Highest frequency (GHz) | 3.6773 | 3.3396 | at least 3.28 |
| Worst band overlap (%) | 77.6 | 105.8 | at least 30 |
| Tuning-gain CMRR (dB) | 33.7 | 24.2 | at least 26 |
| band_hold_temperature margin (MHz) | 7.83 | 5.15 | at least 0 |
| Lock band, and vd at 3.2 GHz (V) | 0, +0.244 | 6, +0.217 | |

- band_low misses at sscold by 5.1 MHz. Cold ss transistors with low capacitors raise the whole band plan, and band 0 tunes down only to 3.1251 GHz.
- tuning_cmrr misses at ffhot (24.2 dB at vd = -0.56 V, common-mode gain +2.7 MHz/V). The sign is that of ss, where the -20 mV offset is more than the smaller swing needs.

### Extracted bank

The varbank entry got its layout key during this work, so the vco bench was started on the extracted bank at tt (`signoff sim signoff/qpll.toml vco --corner tt`, 2026-12-21). The extracted cell holds every varactor finger as its own instance (320 a bank, 640 in the level), and the kit model gives each instance its own charge and resistance expressions. The bench was stopped after 2 minutes, and one of its tuning points (band 4, vd = 0, 12 ns) was then run alone on the same cells. It had not reached its first progress report, about 0.6 ns, after 7 minutes, against 15 to 25 s for a whole point on the schematic with VM = 40. The 78 points of a corner would take many hours, so that run was stopped too and no extracted figure exists yet.

The extraction's capacitance (C only, as signoff extracted the cell for that run) shows what the extracted bank will move. Totals of one bank, from its extracted netlist:

| Net | To vss (fF) | In all (fF) |
|---|---|---|
| tp, tn (each) | 85.5 | 248 |
| vctp | 142.7 | 262 |
| vctn | 45.8 | 165 |
| pair A floating nodes ga1p, ga2p | 24.6, 21.3 | 96, 94 |
| pair B floating nodes wb1p, wb2p | 42.9, 45.5 | 117, 112 |
| vb1, vb2 | 7.8, 8.5 | 16, 16 |

- Each tank side gets 85.5 fF to vss and about 30 fF from the tank node to each floating node, beside its 578 fF blocking capacitor. Both lower the frequency.
- The floating nodes are not matched. Pair B's are n-well nodes and carry about 20 fF more to vss than pair A's gate nodes, so pair B couples about 4% less of its capacitance change to the tank (with about 400 fF of varactor at mid-range). That is a pair A/B imbalance of the kind that the common-mode rejection depends on. Matching capacitance on the gate nodes, or pair B blocking capacitors about 4% larger (17.35 um instead of 17 um a side), should restore most of the balance (tried below at ss).
- vctp carries 97 fF more to vss than vctn, which adds to the control lines' capacitance in the loop filter but does not enter the tuning.
- The kit model's terminal capacitance (0.15 fF at each terminal of each instance) is counted once per group with VM = 40 and once per finger in the extracted netlist, which adds 5.9 fF at each terminal of each group.

To see what this capacitance does before the extracted bench can run, we added it to the schematic bank: every capacitor of the extracted varbank netlist between the same nets, plus 5.9 fF at each varactor terminal for the further fingers, in a copy of the vco bench's cells (`python3 -m pirouette.vcobench` with that netlist and the ss header, schematic devices with the extracted capacitance, 2026-12-21). This is an estimate of the extracted bench and not a run of it.

| Figure at ss | Schematic bank | With the extracted capacitance | Same, fixed capacitors 23 um a side |
|---|---|---|---|
| Band 0 at vd = 0 (GHz) | 2.8861 | 2.7401 | 2.8746 |
| Band 7 at vd = 0 (GHz) | 3.3508 | 3.1261 | 3.3248 |
| Lowest frequency (GHz) | 2.8297 | 2.6974 | 2.8259 |
| Highest frequency (GHz) | 3.402 | 3.1636 | 3.3681 |
| Tuning of band 3 over vd = +/-0.7 V (MHz) | 107.5 | 80.8 | 92.2 |
| Worst band overlap (%) | 56.3 | 39.5 | 36.5 |
| Tuning-gain CMRR (dB) | 31.9 | no band reaches 3.2 GHz | 23.4 |
| band_hold_temperature margin (MHz) | 1.42 | no band reaches 3.2 GHz | -6.68 |

- The extracted capacitance lowers every band at ss by 146 MHz (band 0) to 225 MHz (band 7), about 5 to 7%, so band_high misses by 116 MHz and no band holds 3.2 GHz. It also takes a quarter of each band's tuning, because the floating nodes' capacitance to vss and to the control lines sits beside the varactors and lowers their share.
- The fixed tank capacitors (CFP and CFN, 25.8 um a side, 1.33 pF) are the place to win the frequency back. At 23 um a side (about 1.06 pF) the bands at ss come back to 12 to 26 MHz below those of the schematic bank and band_high is met again. Each band still tunes 14% less than on the schematic (92 MHz for band 3), so band_hold_temperature misses by 6.7 MHz.
- With the fixed capacitors at 23 um the CMRR falls to 23.4 dB, with a common-mode gain of the same sign at every point (+1.0 to +4.9 MHz/V). That is the weaker coupling of pair B through its n-well nodes described above.
- Pair B blocking capacitors of 17.35 um a side (eight of them, with the fixed capacitors at 23 um) raise the CMRR at ss to 25.6 dB, with the common-mode gain still positive at every point (+0.4 to +3.8 MHz/V), and leave band_low at 2.8247 GHz, band_high at 3.3670 GHz, the overlap at 37.3% and band_hold_temperature at -6.50 MHz. A larger pair B capacitor, or a smaller designed offset in varbias, would take the rest. Neither was run, and tt and ff were not run with these sizes.

### Extracted bank, measured

The oscillator configuration now simulates build/extracted/varbank_merged.spice, the extraction with each varactor's 40 fingers joined into one instance (layout note). The vco bench, with its common-mode runs of 70 ns, ran on it in about 19 CPU minutes a corner (`signoff sim signoff/qpll.toml vco --corner CORNER`, extracted bank, 2026-12-21). Two changes to the bank came from these runs:

- The fixed MIMs are 22.7 um a side in place of 25.8 um, about 300 fF less a side, for the cell's own wiring. Before the cut the bench at tt gave 2.8024 and 3.2502 GHz, so band_high missed by 30 MHz.
- Pair B's blocking MIMs are 17.5 um and pair A's 16.5 um, in place of 17 um for both. With equal capacitors the common-mode gain had one sign at every point (+2.5 to +4.8 MHz/V at tt) and the CMRR was 23.3 dB at tt and 23.8 dB at ss, because pair B's floating nodes carry the n-well junctions, about 20 fF more to vss than pair A's gate nodes. The varbias offset only tilts that gain over vd: -20, -10 and 0 mV gave 23.3, 18.7 and 15.9 dB at tt (`--cmrr-band 4`, copies of the tree with those string lengths). Pair B at 17.5 um alone gave 26.0 dB and at 18 um 29.7 dB at tt, but 18 um breaks the MIM spacing to the bank (layout note).

| Figure, final cell | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 2.9463 | 2.8506 | 3.0364 | at most 3.12 |
| Highest frequency (GHz) | 3.4752 | 3.4094 | 3.5392 | at least 3.28 |
| Worst band overlap (%) | 62.3 | 36.7 | 73.0 | at least 30 |
| Tuning-gain CMRR (dB) | 30.3 | 32.0 | 29.5 | at least 26 |
| band_hold_temperature margin (MHz) | 8.93 | -5.36 | 3.32 | at least 0 |
| Lock band, and vd at 3.2 GHz (V) | 4, -0.13 | 5, -0.13 | 3, -0.31 | |

- band_hold_temperature misses at ss. The wiring behind the blocking capacitors lowers the varactors' share of each band, so a band tunes about a quarter less than on the schematic bank, and a larger varactor share is the next step.
- The iq and spur benches took their lock points from this table until the band step below.

### Band step

With the drawn bank, band 5 at ss lost about a quarter of its tuning to the wiring behind the blocking capacitors, and band_hold_temperature missed there by 5.36 MHz. The row asks that a band keeps tuning half a band step beyond its centre after the drift, so a smaller band step serves as well as a larger tuning range, and it leaves the oscillator's gain at the lock point unchanged: the band that holds 3.2 GHz still carries the same total capacitance. The bank units were therefore cut from 105 fF (7.25 um a side) to 75 fF (6.1 um). The bands then move up at the low codes, where the units are switched in, so the fixed MIMs were raised from 22.7 to 23.7 um to bring the plan back down.

We chose the sizes with design runs of the whole vco bench on the extracted netlist of the 22.7 um cell, with the MIM sizes changed in a copy of the cells that `signoff sim` wrote (2026-12-21):

| Units and fixed MIMs (um) | band_hold_temperature ss, ff (MHz) | band_low at ff (GHz) | band_high at ss (GHz) | Overlap ss, ff (%) |
|---|---|---|---|---|
| 7.25 and 22.7 (the cell as drawn before) | -5.36, 3.32 | 3.0364 | 3.4094 | 36.7, 73.0 |
| 6.3 and 23.4 | 1.55, 10.97 | 3.0910 | 3.3588 | 77.3, 128.9 |
| 6.1 and 23.7 | 2.39, 12.16 | 3.0939 | 3.3369 | 88.5, 144.2 |

The drawn cell was changed to 6.1 and 23.7 um in the sheet and the layout script together. The smaller units no longer reached the metal 3 joins between their bottom plates or the bit 0 switch via, so the joins now end inside the plates and the upper row of units sits 0.5 um higher. DRC shows only the 320 licon.16 markers of the varactor fingers, as before, and LVS matches. The vco bench on the new extraction (`signoff sim signoff/qpll.toml vco --corner CORNER`, extracted bank, 2026-12-21):

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Lowest frequency (GHz) | 3.0090 | 2.9198 | 3.0975 | at most 3.12 |
| Highest frequency (GHz) | 3.4049 | 3.3346 | 3.4736 | at least 3.28 |
| Worst band overlap (%) | 132.9 | 93.4 | 152.8 | at least 30 |
| Tuning-gain CMRR (dB) | 30.4 | 32.6 | 31.0 | at least 26 |
| band_hold_temperature margin (MHz) | 16.51 | 2.99 | 12.6 | at least 0 |
| Drift of the held band from -40 to 105 C (MHz) | -11.87 | -11.71 | -8.06 | |
| Band steps at vd = 0 (MHz) | 35.5 to 47.1 | 38.9 to 51.6 | 32.9 to 43.7 | |
| Lock band, and vd at 3.2 GHz (V) | 4, -0.125 | 5, +0.136 | 2, -0.061 | |

- Every row of the bench is met at every corner, band_hold_temperature with 2.99 MHz at ss.
- band_low has 22.5 MHz of margin at ff and band_high 54.6 MHz at ss.
- The bank bench gives a unit step of 34.3 fF at tt against 50.1 fF before. That is 32% less, more than the 29% of the MIMs, because the open switch's own capacitance stays in series with the smaller units.
- The iq and spur benches take their lock points from this table, and iqbench.BAND_STEP is 43 MHz.
- The model's accepted lock points span half a band step either side of the band's centre, so they now lie closer together. The blocks bench then gives loop bandwidths of 3.77 to 5.00 MHz at tt, 3.05 to 5.79 MHz at ss and 3.21 to 5.02 MHz at ff, and phase margins of 55.73, 56.39 and 53.53 deg (`signoff sim signoff/qpll.toml blocks`, model fitted to runs with the extracted bank, 2026-12-21). Before, they were 3.77 to 5.21, 2.90 to 5.98 and 2.92 to 5.11 MHz, and 55.33, 54.51 and 52.50 deg.

### The cell's rejection against the varbias offset

bank_cmrr misses on the cell alone (13.61 to 17.00 dB, layout note), while tuning_cmrr is met in the running oscillator. We looked for a design that meets both. Every figure below comes from design runs of 2026-12-21 on the extracted bank with 105 fF units and 22.7 um fixed MIMs, made before the band step above; the smaller units leave the cell's rejection as it was (13.61 to 17.00 dB against 13.61 to 16.96 dB). The runs were the bank bench's deck (`pirouette.bankbench`) with other vb1 and vb2 levels, and the vco bench's CMRR-only option (`python3 -m pirouette.vcobench --cmrr-band N`, band 4 at tt, 5 at ss and 3 at ff, the lock bands of that cell under Extracted bank, measured) on copies of the cells that `signoff sim` wrote, with the changes named. The skew is vb1 + vb2 - 2 vcm. In the vco runs it was set by the lengths of RM1 and RM2 (23.55 um each for 0, 23.42 and 23.68 um for -5 mV, 23.29 and 23.81 um for -10 mV, with RT and RB at 3.115 um), and in the bank runs by the levels of vb1 and vb2.

First, what the bank bench reads. With vb1 and vb2 symmetric about vcm (0.455 V each way) the same cell gives 40.07, 37.64 and 37.68 dB at tt, ss and ff. The pair A/B balance of the drawn cell (the blocking MIMs of 16.5 and 17.5 um) therefore holds, and the whole miss comes from the designed -20 mV skew of varbias. At the ends of the range the C-V curves bend fast, so a skew of a few mV separates the slopes of the two pairs there.

| Skew (mV) | 0 | -5 | -10 | -20 (the leaf) |
|---|---|---|---|---|
| bank_cmrr tt, ss, ff (dB) | 40.07, 37.64, 37.68 | 29.00, 26.71, 29.89 | 23.00, 19.98, 22.77 | 16.96, 13.61, 16.21 |

The cell meets the row for a skew within about 5 mV of zero. The running oscillator needs about -20 mV. Its common-mode gain comes from the tank's second harmonic (What sets the common-mode rejection, above), and we measured that harmonic in the common-mode runs at vd = 0 as 9.0 mV (tt, skew 0), 3.7 mV (ss, skew -10 mV) and 13.6 mV (ff, skew 0), against differential swings of 1.06, 0.80 and 1.34 V. Both the skew's term and the harmonic's term scale with the curvature of the C-V curve, so a fixed skew cancels the harmonic's term over the whole range. The bank bench drives the cell without a harmonic, so it sees only the skew.

Three attempts followed. A tail capacitor lets the core's second-harmonic current flow to vss and changes its phase at the tank. Every row is the vco bench's CMRR in the lock band, in dB:

| Attempt | Skew (mV) | tt | ss | ff | bank_cmrr at that skew (dB) |
|---|---|---|---|---|---|
| The leaf, no tail capacitor | -20 | 30.3 | 32.0 | 29.5 | 16.96, 13.61, 16.21 |
| Balanced bias, no tail capacitor | 0 | 22.1 | not run | 18.6 | 40.07, 37.64, 37.68 |
| 1. A 38 um MIM (about 2.9 pF) from each core's tail to vss | 0 | 28.3 | 31.7 | 14.9 | 40.07, 37.64, 37.68 |
| 1a. The same with 54 um MIMs (about 5.8 pF) | 0 | 29.3 | not run | 15.7 | 40.07, 37.64, 37.68 |
| 1b. 54 um MIMs | -5 | 30.1 | not run | 16.6 | 29.00, 26.71, 29.89 |
| 2. No tail capacitor | -10 | not run | 26.0 | 21.0 | 23.00, 19.98, 22.77 |
| 3. The 54 um MIM behind 30 ohm on each tail | 0 | 30.4 | 30.2 | 21.4 | 40.07, 37.64, 37.68 |
| 3a. The same | -5 | not run | not run | 23.1 | 29.00, 26.71, 29.89 |
| 3b. The 54 um MIM behind 100 ohm | 0 | not run | not run | 21.2 | 40.07, 37.64, 37.68 |

The tail resistors were ideal in these design runs, and the kit's MIM stood for the capacitor. The harmonic at ff was 25.1 mV with the bare 38 um MIM and 18.6 mV with the 30 ohm resistor.

- ff sets the limit in every attempt. Its swing and its tank second harmonic are the largest, and its lock band sits at vd = -0.31 V, where the curves bend. A bare tail capacitor raised the harmonic there.
- Attempt 3 comes nearest: the oscillator stays above 30 dB at tt and ss with the bias balanced. At ff it would need about -12 mV of skew, an estimate from the slope between attempts 3 and 3a that was not run, where the cell allows 5.
- The best figure of bank_cmrr that keeps tuning_cmrr met is that of the leaf, 13.61 dB at ss.
- Meeting both rows needs the tank's second harmonic at ff cut to about a quarter. That is a change to the cores or to the tail current that the bias leaf sets at ff. It is not a change to the bank, whose balance holds at 37.64 dB. None of the attempts was kept.

## Simulation time

The vco bench runs 24 tuning points (8 bands at vd = -0.7, 0 and +0.7 V, Three tuning points a band, below) of 12 ns, 10 differential points of 12 ns, one common-mode run of 160 ns that holds the 10 common-mode points (One common-mode run per band, below) and 2 temperature points of 12 ns, all with trap at a 5 ps maximum step and two ngspice runs at a time. Points of one temperature share one deck for each of the two workers, and the differential points run as one deck beside the common-mode run. The deck sets the line offsets and the band bits with `alter` before each `tran`, so ngspice reads and expands the kit once per worker instead of once per point. The circuit and the analysis of each point are those of the single-point deck, which run_point and the blocks bench's kick runs keep. vcobench.run_all batches the same way for the calibrations of the loop, blocks and spur benches.

### Where the time goes

One tuning point with the bench's deck and `rusage all` (tt, band 4, vd = 0, 12 ns, extracted bank, design run of 2026-12-21):

| Figure | Value |
|---|---|
| Time points | 2408, of which 2399 at the 5 ps maximum |
| Newton iterations | 8685, 3.6 a time point |
| Analysis CPU, with the operating point | 10.7 s, 0.89 s per simulated ns |
| Reading the kit before the analysis | 4.1 s (0.43 s loading, 2.60 s subcircuit and parameter expansion, 1.02 s parsing) |
| Circuit equations | 1355 |

The 9 shorter steps are the first eight, which ngspice grows from 0.05 ps, and the last. The step is set by the 5 ps maximum and not by the truncation error, so a run's time points are its simulated time over 5 ps, and that step is what trap needs for 50 steps a cycle up to 4 GHz. Reading the 59,778 lines of the kit costs about 40% of the analysis of a 12 ns point, and the bench used to pay it for every one of its 78 points.

We split the cost of a point by block with 4 ns runs of the same deck in which one block at a time was replaced by a cheap stand-in (tt, band 4, vd = 0, design runs of 2026-12-21, run two at a time on the shared machine):

| Deck | Analysis CPU (s) | Device load (s) | Iterations | Equations |
|---|---|---|---|---|
| The bench's deck | 5.50 | 3.51 | 2634 | 1355 |
| 16 varactors as 400 fF with 10 ohm | 3.21 | 2.13 | 2434 | 1323 |
| Bank switches as the schematic's three devices a bank, in place of 56 fingers | 3.34 | 1.97 | 2634 | 825 |
| Extracted wiring capacitors left out | 4.84 | 3.21 | 2711 | 1355 |
| Buffers as capacitors and resistors | 4.79 | 3.03 | 2629 | 1147 |
| Bias leaf as ideal sources | 4.63 | 2.98 | 2626 | 1178 |
| KLU in place of Sparse 1.3 | 5.48 | 3.74 | 3240 | 1355 |

- The varactors and the bank switches each take about 40% of a point. Each varactor is two behavioural expressions of the kit (a charge with log-cosh terms and a bias-dependent resistance). Magic extracts each of the 56 switch fingers of a bank as its own transistor, so the two banks hold 112 switch transistors against 23 transistors in the cores, and these add 530 equations.
- The wiring capacitance, the buffers and the bias leaf take 10 to 16% each. The shares add up to more than a point because the load on the machine changed between the runs, so only their order is firm.
- The switch fingers could be joined like the varactor fingers (layout/varactor_fingers.py). That changes the netlist the benches simulate and was not done here.

The bench before this change (`signoff sim signoff/qpll.toml vco --corner tt`, extracted bank, 2026-12-21) made 78 runs with 303,824 time points, of which the 10 common-mode runs held 46%. It took 2334 s of user CPU (38.9 minutes) on the shared machine, against 18.9 minutes in the run named under Extracted bank, measured.

### Options and shorter tuning points

None of these is used. Each was measured on the 12 ns tuning point above (tt, band 4, vd = 0, design runs of 2026-12-21):

| Change | Frequency change (kHz) | Iterations |
|---|---|---|
| reltol = 2e-3 | -0.8 | 8410 (-3%) |
| vntol = 1e-5, abstol = 1e-10 | -0.4 | 8645 (-0.5%) |
| both | -1.0 | 8348 (-4%) |
| KLU (4 ns run above) | | +23%, with 4 rejected time points |

The frequency of a tuning point is still moving at 12 ns. Over the 66 tuning and differential points of the bench at tt (the run before the change, above), a window of 8 to 11 ns reads up to 0.45 MHz away from the 9 to 12 ns of the bench, and 7 to 10 ns up to 0.84 MHz, so the tuning points keep their 12 ns.

### The common-mode runs

The kick starts the oscillator from its operating point, where the tank common mode sits at 0.910 V (tt, band 4). Oscillating, it sits at 1.029 V. Through the blocking capacitors the step lifts the floating varactor nodes 35 to 50 mV above their bias lines. That charge drains through the 10 k resistors into vb1 and vb2, which rise by about 25 mV, and through the string into vcm, which rises by 10 mV against the bias leaf's decoupling capacitor. All of it decays with about 13 ns at tt and 18 ns at ss. We read the common-mode gain in windows of 150 ns runs of the bench's deck (a later stop, each sign of the step, design runs of 2026-12-21), at the point that sets tuning_cmrr at each corner:

| Window (ns) | 9-12 | 20-35 | 40-55 | 55-70 | 70-85 | 85-100 | 100-115 | 135-150 |
|---|---|---|---|---|---|---|---|---|
| tt, band 4, vd = +0.56 V (MHz/V) | 14.61 | 5.65 | 2.58 | 2.06 | 1.94 | 1.92 | 1.92 | 1.94 |
| ss, band 5, vd = -0.56 V (MHz/V) | -8.87 | -1.93 | 1.06 | 1.71 | 1.91 | 1.95 | 1.95 | 1.92 |
| ff, band 2, vd = -0.56 V (MHz/V) | -12.23 | -3.40 | -1.36 | -1.15 | -1.13 | -1.14 | -1.14 | -1.15 |

With the bench's differential gain at the same point, the bench's window of 55 to 70 ns and the settled gain of 85 to 150 ns give:

| Corner | Differential gain (MHz/V) | Bench window, 55-70 ns (dB) | Settled (dB) |
|---|---|---|---|
| tt | 68.63 | 30.44 | 31.0 |
| ss | 72.65 | 32.58 | 31.5 |
| ff | 40.70 | 30.99 | 31.05 |

- At tt the bench understates the settled CMRR by 0.5 dB, as the design failure Slow bias lines says. At ss it overstates it by 1.1 dB, because the gain there crosses zero on its way to the settled value and is still rising at 70 ns. ff has settled by 55 ns.
- tuning_cmrr is met at the settled values of all three corners.

### A held start, tried and not kept

To shorten the common-mode runs we held the slow bias nets at their operating point through the start and let go before the window. The held nets were the eight floating varactor nodes, vb1b and vb2b of each bank, vb1, vb2, vcm, ib_vco_i and ib_vco_q. Each net's operating point was stored on 1 nF behind 1 Mohm, and a current into vss pulled the net back with 2 mS of the difference, sensed through a 0.3 ns filter that kept the hold off the tank swing (the floating nodes swing about 0.27 V at 3.2 GHz). The hold faded out from 9 to 10 ns, and the window was 12 to 18 ns. The steps that led there, at vd = +0.56 V (tt, band 4, design runs of 2026-12-21):

| Start | Common-mode gain (MHz/V) |
|---|---|
| Plain start | 10.24 at 15-18 ns, 7.58 at 20-23 ns |
| Floating nodes pulled toward vb1 and vb2 through the filter, 1 mS, until 8 ns | 7.31 at 15-20 ns |
| Floating nodes held at their operating point, 1 mS, until 8 ns | 2.57 at 15-20 ns, 2.09 at 35-40 ns |
| Also vb1, vb2, vb1b, vb2b, vcm and the core's bias, 2 mS, until 10 ns | 2.12 at 15-20 ns, 2.08 at 20-25 ns |
| Also the bank switch nodes | 2.13 at 15-20 ns, 2.10 at 17-22 ns |

The whole bench with the held start and 18 ns common-mode runs (`signoff sim signoff/qpll.toml vco --corner CORNER` on commit 3766556, extracted bank, 2026-12-21) gave every tuning, differential and temperature figure of the bench with the plain start, and:

| Corner | cmrr_db, held start | cmrr_db, plain start | Settled, from the table above | Gain at the reference point, held (MHz/V) |
|---|---|---|---|---|
| tt | 30.1 | 30.4 | 31.0 | 2.14 |
| ss | 34.6 | 32.6 | 31.5 | 1.35 |
| ff | 30.6 | 31.0 | 31.05 | -1.20 |

At ss the held start reads 3.1 dB above the settled CMRR. After the hold lets go, vb1 and vb2 sit about 0.7 mV above their settled values and decay with about 20 ns, and the gain climbs with them (1.28 MHz/V at 12-15 ns, 1.64 MHz/V at 27-30 ns). Holding the bank's switch nodes as well took it lower (1.05 MHz/V at 12-18 ns). We did not find the net that keeps feeding vb1 and vb2, so the common-mode runs keep the plain start and their 70 ns. The held bench took 1199, 1063 and 1210 s of user CPU at tt, ss and ff.

### Results

The bench with batched decks (`signoff sim signoff/qpll.toml vco --corner tt --out build/signoff/final-vco-tt`, extracted bank, 2026-12-21) against the bench before the change (`--out build/signoff/base-vco-tt`, same tree and date):

| Figure (tt) | Before | Batched decks |
|---|---|---|
| band_low_ghz | 3.009 | 3.009 |
| band_high_ghz | 3.4049 | 3.4049 |
| band_overlap_pct | 132.9 | 132.9 |
| cmrr_db | 30.4 | 30.4 |
| temp_drift_mhz | -11.87 | -11.87 |
| temp_margin_mhz | 16.51 | 16.51 |
| Largest change of a point's frequency: tuning and differential, common-mode, temperature (kHz) | | 1.6, 0.02, 0.5 |
| Decks, each reading the kit | 78 | 6 |
| Time points | 303,824 | 303,824 |
| Newton iterations | not counted | 1,092,883 (3.6 a time point) |
| User CPU of the run (s) | 2334 | 1521 |

A point in a batch starts the search for its operating point from where the previous point ended and stops within ngspice's tolerance at a slightly different point, which moves its frequency by up to 1.6 kHz. At the calibration points of the loop, blocks and spur benches (vd = -0.3 and +0.3 V in bands 0, 4 and 7, tt) run_all now gives the frequencies of single-point decks within 1.2 kHz (design runs, 2026-12-21). The two CPU figures were taken at different loads of the shared machine (load average 7 to 8, and about 6). Like for like, the bench saves the kit reads of 72 decks, about 260 s at 3.6 s each, which is 11% of the run before the change, so the bench takes about 16.8 CPU minutes a corner on the scale of the 18.9 minutes named under Extracted bank, measured.

At ss and ff the bench was not run whole in its final form. The tuning, differential and temperature points there come from the runs with the held start (commit 3766556, the same batched decks), and the common-mode points from the final bench's CMRR-only option (`python3 -m pirouette.vcobench --cmrr-band 5` at ss and `--cmrr-band 2` at ff, on the cells and headers that `signoff sim` wrote for those runs, 2026-12-21). The figures before the change are those under Band step, whose tt column the run before the change repeated to the last digit:

| Figure | ss before | ss batched | ff before | ff batched |
|---|---|---|---|---|
| band_low_ghz | 2.9198 | 2.9198 | 3.0975 | 3.0975 |
| band_high_ghz | 3.3346 | 3.3346 | 3.4736 | 3.4736 |
| band_overlap_pct | 93.4 | 93.4 | 152.8 | 152.8 |
| cmrr_db | 32.6 | 32.6 | 31.0 | 31.0 |
| temp_margin_mhz | 2.99 | 2.99 | 12.6 | 12.6 |
| Common-mode gain at vd = -0.56 V (MHz/V) | 1.708 | 1.708 | -1.149 | -1.149 |

The gains before the change are the 55 to 70 ns windows of the 150 ns runs above, which share their first 70 ns with the bench's runs. The CMRR-only runs took 848 s (ss) and 1019 s (ff) of user CPU.

### Joined switch fingers

The merged extraction of the bank now also holds each bit's switch fingers as one nf instance, as the schematic does (layout note), which took about 40% off a point of the level. The vco bench at tt on it (`signoff sim signoff/qpll.toml vco --corner tt`, extracted bank, 2026-12-21, beside one other bench) gave band_low_ghz 3.009, band_high_ghz 3.405, band_overlap_pct 132.8, cmrr_db 30.4 and temp_margin_mhz 16.47, against 3.009, 3.4049, 132.9, 30.4 and 16.51 before. Its ngspice runs took 1,152 s of analysis, so the bench stays above its share of 10 CPU minutes a corner, and the common-mode runs (646 s of it) remain the place to cut.

The switches now draw one mismatch value each in place of one a finger, so the kit's random draws fall differently on every device after them, and the 12 fixed-seed samples of the iq bench are a new set. At tt they gave iq_error 0.068 to 1.924 deg (worst sample 5) and output swing 1,279.6 mVppd without mismatch (`signoff sim signoff/qpll.toml iq --corner tt`, 2026-12-21), against a worst of 2.563 deg (sample 10) on the earlier draw.

### One common-mode run per band

The ten common-mode points now share one run. The oscillator starts once at vd = -0.56 V with a common-mode step of -50 mV, settles for 40 ns and is read from 40 to 43 ns. The run then steps through the other nine points. Each step changes either vd or the sign of the common-mode step, and the order of the signs alternates from one vd to the next. After each step the run waits 10 ns and reads a 3 ns window. The whole run lasts 160 ns (32,149 time points), where the ten runs lasted 700 ns (140,000).

A bare step kicks the floating varactor nodes through the varactors, and the charge then drains through the 10 k resistors with 13 to 18 ns, as at the start. Two behavioural holds take that slow part out and fade to zero before each window:

- The average of each p/n pair of floating nodes (ga1, ga2, wb1 and wb2 of each bank) is pulled to its own bias line (vb1, vb1b, vb2 and vb2b) with 2 mS. The difference is sensed through a 0.3 ns filter, and the current goes into vss, so the lines are never fed. Because the two nodes of a pair swing in opposite phase, their average carries only the second harmonic, which the filter removes. The hold is on from the start to 15 ns and for 4 ns after each step, and it fades out over 1 ns.
- The tail mirror gates (ib_vco_i and ib_vco_q) are held with the same conductance and timing at the value that each tracked through a 2 ns filter before the step. This hold is off during the start, where no earlier value exists.

We took the settled gains from plain runs of the bench's batched deck at the five vd points of each corner's lock band (band 4 at tt, band 5 at ss and band 2 at ff, as the bench chooses them), on the header and cells that `signoff sim` wrote for the runs under Results of this change (design runs, extracted bank, 2026-12-21). The attempts below were compared with runs of 120 ns read from 85 to 120 ns, and the final bench with runs of 150 ns read from 85 to 150 ns. The two sets differ by 0.015 MHz/V at most. Even in the 150 ns runs the gains move by up to 0.037 (tt), 0.048 (ss) and 0.019 MHz/V (ff) from the window of 85 to 100 ns to that of 120 to 150 ns, which bounds how well the settled gain is known. At the points of the table under The common-mode runs they agree with the runs there within 0.02 MHz/V.

The attempts that led to the bench's settings are below. Each figure is the largest difference from the settled gain over the five points, from design runs of the common-mode deck and its drafts on the same files (extracted bank, 2026-12-21). The step times are the hold, the fade, the quiet time and the window after each step.

| Change | Start (ns) | Step times (ns) | tt (MHz/V) | ss (MHz/V) | Time points |
|---|---|---|---|---|---|
| Bare steps, no hold | 50 | 0, 0, 14, 5 | 8.38 | | 45,349 |
| Each floating node held alone against its line | 20 | 3, 1, 1, 3 | 0.586 | | 19,149 |
| The same, longer | 30 | 5, 1, 3, 5 | 0.222 | | 32,349 |
| The same, longer | 50 | 5, 1, 8, 5 | 0.164 | | 45,349 |
| Pair average held | 50 | 5, 1, 8, 5 | 0.034 | | 45,349 |
| Pair average held | 30 | 3, 1, 1, 3 | 0.182 | | 21,149 |
| Pair average held | 20 | 2, 0.5, 0.5, 3 | 1.616 | | 15,549 |
| Pair average held | 40 | 3, 1, 3, 3 | 0.129 | | 26,749 |
| The same with a two-pole 0.2 ns filter | 40 | 3, 1, 3, 3 | 0.452 | | 26,749 |
| The same with each pair held at its value before the step | 40 | 3, 1, 3, 3 | 0.169 | | 26,749 |
| Pair average held | 35 | 4, 1, 4, 3 | 0.062 | | 29,349 |
| Pair average held | 40 | 4, 1, 5, 3 | 0.044 | 0.223 | 32,149 |
| Also the bank switch nodes and the buffer gates | 40 | 4, 1, 5, 3 | | 0.233 | 32,149 |
| Pair average and tail mirror gates held (the bench) | 40 | 4, 1, 5, 3 | 0.059 | 0.073 | 32,149 |
| The bench with a shorter quiet time | 40 | 4, 1, 3, 3 | 0.082 | 0.088 | 28,549 |
| The bench with a shorter start | 30 | 4, 1, 5, 3 | | 0.063 | 30,149 |
| The same with the mirror gates also held through the start | 30 | 4, 1, 5, 3 | | 0.098 | 30,152 |

- A hold on each floating node alone fed the 3.2 GHz ripple left by the filter back into the tank, and the frequency sat 15 MHz off while it was on. With the pair average the offset during the hold is below 0.2 MHz.
- At ss the pair hold alone left the first point after each vd step 20 to 30 kHz low, and its frequency was still rising through the window. A vd step changes the tail swing, which moved ib_vco_i by 0.27 mV about 4 ns after the step (799.42 mV against 799.15 mV settled at vd = 0, ss), and the gate recovered over several ns. Holding the bank switch nodes and the buffer gates as well changed no point by more than 1 kHz. Holding the mirror gates took the worst error from 0.223 to 0.073 MHz/V.
- A whole bench run at ff with the pair hold alone and step times of 3, 1, 3 and 3 ns (`signoff sim signoff/qpll.toml vco --corner ff` on a draft of this change, 2026-12-21) gave cmrr_db 30.6 against 31.1 dB settled, with its largest error of 0.096 MHz/V at vd = -0.28 V.
- The plain runs settle more slowly than the stepped one at ss. In a plain 120 ns run at vd = 0 and a step of -50 mV (ss), vcm falls from 856.9 mV at 40 ns to 852.3 mV at 120 ns and is still falling, and vb1 and vb2 follow it. In the stepped run vcm is 852.1 mV at 40 ns, because the start hold keeps the charge of the start-up out of the lines. The frequencies of the stepped run sit 0 to 15 kHz below those of the plain runs at ss, whose frequency still falls by about 2 kHz every 10 ns at 120 ns.

### Results of this change

The bench with one common-mode run per band (`signoff sim signoff/qpll.toml vco --corner CORNER --out build/signoff/vco-new-CORNER`, commit 952047a) against the bench before it (`--out build/signoff/vco-base-CORNER`, commit 115f373), extracted bank, 2026-12-21:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band_low_ghz | 3.009 | 3.009 | 2.9197 | 2.9197 | 3.0969 | 3.0969 |
| band_high_ghz | 3.405 | 3.405 | 3.3347 | 3.3347 | 3.4736 | 3.4736 |
| band_overlap_pct | 132.8 | 132.8 | 93 | 93 | 151.9 | 151.9 |
| temp_drift_mhz | -11.89 | -11.89 | -11.9 | -11.9 | -7.18 | -7.18 |
| temp_margin_mhz | 16.47 | 16.47 | 2.71 | 2.71 | 13.41 | 13.41 |
| cmrr_db | 30.4 | 30.9 | 32.6 | 31.5 | 31.0 | 31.1 |
| spice_cpu_s | 559.6 | 353.4 | 484.2 | 324.9 | 522.4 | 328.9 |
| Time points | 303,824 | 195,893 | 303,824 | 195,893 | 303,824 | 195,893 |
| Newton iterations | 1,092,953 | 691,733 | 1,067,989 | 670,462 | 1,135,067 | 721,818 |
| Load average (1 min) at start and end | 2.0, 4.7 | 2.8, 3.1 | 1.8, 2.5 | 2.9, 2.9 | 2.9, 3.0 | 2.7, 3.0 |

The settled CMRR from the bench's differential gains and the settled common-mode gains of the 150 ns runs is 31.1 dB at tt, 31.5 dB at ss and 31.1 dB at ff, so the bench now reads it within 0.2 dB at every corner. The common-mode gains at the five points (MHz/V):

| Corner and source | vd = -0.56 V | -0.28 V | 0 | +0.28 V | +0.56 V |
|---|---|---|---|---|---|
| tt, settled | -0.408 | -0.560 | -0.670 | 0.734 | 1.922 |
| tt, before (55-70 ns) | -0.493 | -0.549 | -0.580 | 0.876 | 2.063 |
| tt, after | -0.413 | -0.585 | -0.658 | 0.676 | 1.963 |
| ss, settled | 1.930 | 1.063 | -0.187 | -0.410 | -0.619 |
| ss, before (55-70 ns) | 1.695 | 1.129 | 0.186 | 0.063 | -0.304 |
| ss, after | 1.939 | 1.008 | -0.171 | -0.461 | -0.559 |
| ff, settled | -1.140 | -1.717 | -2.046 | -1.180 | 0.407 |
| ff, before (55-70 ns) | -1.143 | -1.683 | -2.006 | -1.149 | 0.428 |
| ff, after | -1.136 | -1.713 | -2.065 | -1.186 | 0.389 |

- The largest difference from the settled gain is 0.058 MHz/V at tt, 0.060 MHz/V at ss and 0.019 MHz/V at ff. Every point is within 0.1 MHz/V, which is larger than 5% of the settled gain at every point except ff at vd = 0, where 5% is 0.102 MHz/V.
- Every tuning and temperature figure is the same as before, and so is every differential gain to the 0.01 MHz/V that gains.csv prints.
- The bench made 64.5% of its earlier time points and 63 to 67% of its earlier ngspice CPU, with one bench at a time on the shared machine at a load average of 2 to 5. Scaled from the measured CPU of the clean-clone CI run of commit 992ead3 (pirouette-iq, section Sign-off), which was 17.5, 17.1 and 17.9 minutes at tt, ss and ff, that is about 11.0, 11.5 and 11.3 minutes, so the bench is still above its share of 10. The 68 points of 12 ns now hold 84% of its time points.
- The check that the bank netlist holds every node of the hold (commit b712bd3) came after these runs and changes no deck. A rerun at tt on it (`--out build/signoff/vco-final-tt`, load average 0.4 to 1.7) gave the same figures and the same gains.csv, with spice_cpu_s 332.0, of which the common-mode run took 60.2 s.

### Three tuning points a band

The bench's figures read each band's curve only at its ends and at vd = 0 (band_low, band_high, band_overlap and the hold margin), and the lock crossing sets the vd of the two temperature points. The bench now runs the tuning points at vd = -0.7, 0 and +0.7 V only, 24 points where it ran 56. The crossing is the root nearest vd = 0 of the quadratic through the three points (model.fit_band), as the controller solves its lock point, in place of a linear interpolation over seven points. The bench fails when a band does not rise through its three points, because its lowest and highest frequencies are then no longer at the ends. The option `--full-curves` runs the seven-point grid for the tuning plot (`make tuning-full`) and takes its figures from the same three points.

We ran the bench at each corner on this change (`signoff sim signoff/qpll.toml vco --corner CORNER -j 1 --out /tmp/h-vco/CORNER`, schematic with the extracted bank, 2026-12-22), one corner at a time, and compared it with the clean-clone CI run of commit 99ecfcf, whose bench, leaves and levels are those of this change:

| Figure | tt, CI run | tt, three points | ss, CI run | ss, three points | ff, CI run | ff, three points |
|---|---|---|---|---|---|---|
| band_low_ghz | 3.0090 | 3.0090 | 2.9197 | 2.9197 | 3.0969 | 3.0969 |
| band_high_ghz | 3.4050 | 3.4050 | 3.3347 | 3.3347 | 3.4736 | 3.4736 |
| band_overlap_pct | 132.8 | 132.8 | 93.0 | 93.0 | 151.9 | 151.9 |
| cmrr_db | 30.8 | 30.8 | 31.1 | 31.1 | 30.9 | 30.9 |
| Lock band, crossing (V) | 4, -0.125 | 4, -0.146 | 5, +0.138 | 5, +0.159 | 2, -0.055 | 2, -0.058 |
| temp_drift_mhz | -11.90 | -11.96 | -11.90 | -12.02 | -7.20 | -7.21 |
| temp_margin_mhz | 16.46 | 16.41 | 2.71 | 2.60 | 13.39 | 13.39 |
| spice_cpu_s | 849.8 | 456.3 | 796.6 | 524.1 | 840.8 | 544.8 |
| Analysis CPU of the tuning decks (s) | 593.5 | 232.1 | 549.2 | 249.8 | 579.7 | 244.3 |
| Time points | 195,893 | 118,837 | 195,893 | 118,837 | 195,893 | 118,837 |

- Every tuning point that both runs hold agrees to the 1 kHz that tuning.csv prints, and gains.csv is identical at every corner.
- The crossing moved by 21 mV at tt and ss and by 3 mV at ff. The curves flatten toward both ends, so the quadratic through the ends and the centre misses the seven points of the CI run by up to 3.5 MHz (tt), 4.9 MHz (ss) and 2.9 MHz (ff). A cubic spline through those seven points crosses 3.2 GHz at -0.123, +0.132 and -0.051 V, so the quadratic puts the temperature points 23, 27 and 7 mV from it, where the linear interpolation was 3 to 6 mV away. temp_drift and temp_margin moved by 0.12 MHz at most, and temp_margin stays above zero at ss by 2.60 MHz.
- Other benches ran on the machine at the same time (load average 3.7 to 6.0), so the CPU figures carry that load and compare only roughly with the CI run. The tuning decks took 9.7 to 10.4 s a point here and 9.8 to 10.6 s in the CI run. At the CI run's cost a point, the 32 points left out are 314 to 339 s, which puts the bench at about 510 s (tt), 483 s (ss) and 510 s (ff), or 8.0 to 8.5 CPU minutes a corner.

`make tuning-full CORNER=tt` was run once after these runs (2026-12-22, schematic with the extracted bank, load average 2.1 to 3.7). It gave the same six figures as the three-point run at tt, and its 56 tuning points equal those of the CI run to the printed 1 kHz. It took 681.3 s of ngspice CPU, 472.7 s of it in the tuning decks. The bench with `--full-curves` was not run at ss or ff, and neither `make tuning`, `make crossings` nor a whole CI run was made on this change.

## Design failures we met

- **No oscillation in the first netlists.** nrd and nrs were set to 0.29 um over the finger width rather than over the whole width, which put tens of ohms in series with every finger. The bank Q at 3.2 GHz fell to 5 with the switches on and the loaded tank Q to about 4 (AC run of varbank, tt). With nrd = nrs = 0.29 / W the bank Q is 30 and the level oscillates at about 2 Vppd.
- **Varactor Q.** A first sizing of 5 um by 0.5 um fingers had a Q of 2.3 at the middle of the C-V curve (AC run of one varactor, tt). We moved to 2 um by 0.18 um fingers.
- **Simulation time of repeated varactors.** 48 repeated instances a group made a 2 ns transient take 15 times longer than one instance with VM = 48. We kept VM and dropped m from the netlist format as described above.
- **Starved tails in the buffers.** With the buffers DC coupled to the tank (common mode about 0.9 V), their tails had 0.1 to 0.2 V across them and carried half their current (1.5 mA instead of 3 mA in outbuf, op run of the level, tt). AC coupling with a 1.3 V gate bias fixed it.
- **Unequal varactor biases.** A first varbias used a PMOS source and an NMOS sink around vcm. Their mismatch left vb1 + vb2 13 mV below 2 vcm, and the tuning-gain CMRR at vd = +/-0.4 V was 21 dB at small signal (AC run of varbank, tt). The resistor string fixed it.
- **Slow bias lines.** When the oscillator starts, the tank common mode rises from about 0.93 V to 1.02 V. Through the blocking capacitors this pushes both vb1 and vb2 up, so pair A and pair B see opposite offsets until the lines recover. With a 27 k string the recovery took over 100 ns and a 12 ns bench read a CMRR of 7 dB at vd = +/-0.4 V (vco bench, tt). We lowered the string to about 0.6 k at each output (0.4 mA) and lengthened the common-mode runs to 70 ns. The error still decays with about 15 ns, so the bench figure slightly understates the settled CMRR. Against 150 ns runs, the 70 ns bench reads the CMRR 0.5 dB low at tt and 1.1 dB high at ss (Simulation time). The bench now reads it in one stepped run per band, within 0.2 dB of the settled value (One common-mode run per band).
- **Control common mode in the vco bench.** The bench held the control lines at vdd/2 while the pump holds them at the bias leaf's vcm, a few mV lower. The 16 mV that this put between the two pair biases happened to cancel most of the pair A/B asymmetry, and a leaf that was balanced by construction would have missed tuning_cmrr at tt (about 23.5 dB). The bench now follows vcm, and varbias carries the offset by design.

- **Held start of the common-mode runs.** A first hold of the floating varactor nodes sensed them against vb1 and vb2 and returned its current into those lines. The lines moved by up to 45 mV, and when the hold let go at 8 ns the floating nodes went 14 to 23 mV off and the common-mode gain at vd = +0.56 V read 6.9 MHz/V at 17-20 ns (tt, design run of 2026-12-21). A hold that stored each net's operating point and returned its current into vss fixed that at tt and ff, but the bench with it read tuning_cmrr 3.1 dB above the settled value at ss, because vb1 and vb2 kept drifting after the hold let go. The common-mode runs kept the plain start and 70 ns until they became one stepped run (One common-mode run per band).
- **Steps inside one common-mode run.** A hold that sensed each floating varactor node alone fed the 3.2 GHz ripple left by its 0.3 ns filter back into the tank. The frequency sat 15 MHz off while the hold was on, and the gains came out up to 0.59 MHz/V off at tt. Sensing the average of each p/n pair fixed it. At ss the first point after each vd step then still read 20 to 30 kHz low, because the step moves the tail mirror gates, which recover over several ns. Holding those gates at their value from before the step fixed it (design runs at tt and ss, 2026-12-21, One common-mode run per band).
- **Operating point of the iq bench at ff.** With the smaller band step the lock point at ff moved to band 2 at vd = -0.06 V, and in 6 of the 12 mismatch samples gmin stepping overflowed the varactor model's cosh before source stepping found the point. ngspice logs that as an error, so the bench failed those samples although the runs were sound (`signoff sim signoff/qpll.toml iq --corner ff`, 2026-12-21). The bench now finds its operating point by source stepping alone, as the vco bench does, and all 12 samples run (worst 1.363 deg at ff).

## Open points

- The offset that balances the common-mode gain grows with the tank swing (about -11 mV at ss, -25 mV at tt and -30 mV at ff), and varbias carries a fixed -20 mV. A filter that removes the cores' second harmonic at the tanks would remove the term itself.
- band_hold_temperature is met at ss by 2.99 MHz on the extracted bank with the smaller band step (Band step). The varactor bias still does not follow the kit's varactor corner (see Tuning range across temperature), so ss keeps the least margin.
- The varactor mismatch takes the CMRR below 26 dB in 6 of the 12 samples at tt (worst 22.2 dB). The row is judged without mismatch, but larger or more varactor fingers would give it a margin that holds.
- Kvco is up to 20% above the 90 MHz/V first cut at tt, and higher in the upper bands. The pump trim covers this.
- The vco bench takes about 8.0 to 8.5 CPU minutes a corner on the scale of the CI run (Three tuning points a band). Its 36 points of 12 ns hold 73% of its time points, so a further cut must come from a cheaper point. The varactors take about 40% of a point (Where the time goes).
- The common-mode run rests on behavioural holds of the floating varactor nodes and the tail mirror gates, set for the present bank and cores. After a change to either, its gains should be checked again against plain runs of 120 ns or more at tt, ss and ff.
- iq_error is met by 0.35 degree on the present draw, and the varactor mismatch sets most of the remaining error (see What sets the remaining error).
