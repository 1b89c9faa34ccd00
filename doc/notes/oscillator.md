# Oscillator

The quadrature oscillator is two complementary LC cores locked in quadrature by NMOS and PMOS coupling devices. Each core drives its own tank, a 2.0 nH coil (pi model, spice/coil.spice) with one copy of the varactor-and-bank cell, and each tank feeds an output buffer and a divider buffer. The level is spice/qvco.spice. Its leaves are qvco_core, varbank, varbias, outbuf and divbuf.

Every figure below comes from the schematic (the leaves as netlisted by `make netlists`, with the levels' estimated wire loads). A run is named by its bench and corner, and all of them were made on 2026-12-20.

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
- varbias is a string of matched res_high_po from vdd to vss with its middle on vcm, so vb1 + vb2 stays near 2 vcm whatever the corner. That balance keeps pair A and pair B on the same point of their curves, and it sets the common-mode rejection. At tt, vb1 is 0.40 V above vcm and vb2 is 0.42 V below it (op run of the level). The 16 mV difference comes from the unequal drops of the two enable switches (see the open points).
- The stock xschem symbol writes VM both as the kit's multiplier and as m, and ngspice then applies it twice (VM = 4 gave 15 times the capacitance of one finger). The varactor instances therefore carry a format that leaves m out. Repeating the instance instead is correct but made the level about 15 times slower.

The band bank is binary, with units of two 105 fF MIM capacitors and an NMOS switch between them (16 um a unit). A switch is on while its band bit is low, so the code raises the frequency as it counts up. The switch drivers are inverters inside varbank, which therefore has a vdd port ahead of the others (`vdd vss tp tn vctp vctn vb1 vb2 band0 band1 band2`). Resistors of 20 k tie the switch nodes to the band bit, so an open switch sits at vdd. The fixed tank capacitance is a 1.33 pF MIM from each tank node to vss.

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

These come from the vco bench (`python3 -m pirouette.vcobench`) at each corner. The CMRR is taken in the band that holds 3.2 GHz nearest vd = 0 at that corner, from common-mode steps of +/-50 mV on both control lines with vcm held, against the differential gain from +/-50 mV steps of vd at the same points.

Free-running frequency of each band at vd = 0 (vco bench, GHz):

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 2.988 | 3.041 | 3.097 | 3.155 | 3.217 | 3.282 | 3.351 | 3.424 |
| ss | 2.889 | 2.945 | 3.004 | 3.065 | 3.131 | 3.199 | 3.272 | 3.349 |
| ff | 3.086 | 3.137 | 3.189 | 3.245 | 3.303 | 3.365 | 3.430 | 3.499 |

The level draws 14.4 mA from vdd at tt while oscillating (cores, four buffers and varbias). Each control line carries about 1.0 pF of varactor capacitance from both tanks below 3 MHz, falling to 0.82 pF above 50 MHz, because the 10 k bias resistors hold the far sides of the varactors only at low frequency (AC run of the level at its operating point, tt, band 4). This is four times the 0.25 pF a line assumed for C2 of the loop filter.

A transient of the level alone takes about 0.57 s of CPU for each simulated ns at a 6 ps step (tt). The vco bench runs 56 tuning transients of 12 ns and 20 gain transients (10 of 70 ns) at a 5 ps step, two at a time, and takes 15 to 17 CPU minutes a corner.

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

## Design failures we met

- **No oscillation in the first netlists.** nrd and nrs were set to 0.29 um over the finger width rather than over the whole width, which put tens of ohms in series with every finger. The bank Q at 3.2 GHz fell to 5 with the switches on and the loaded tank Q to about 4 (AC run of varbank, tt). With nrd = nrs = 0.29 / W the bank Q is 30 and the level oscillates at about 2 Vppd.
- **Varactor Q.** A first sizing of 5 um by 0.5 um fingers had a Q of 2.3 at the middle of the C-V curve (AC run of one varactor, tt). We moved to 2 um by 0.18 um fingers.
- **Simulation time of repeated varactors.** 48 repeated instances a group made a 2 ns transient take 15 times longer than one instance with VM = 48. We kept VM and dropped m from the netlist format as described above.
- **Starved tails in the buffers.** With the buffers DC coupled to the tank (common mode about 0.9 V), their tails had 0.1 to 0.2 V across them and carried half their current (1.5 mA instead of 3 mA in outbuf, op run of the level, tt). AC coupling with a 1.3 V gate bias fixed it.
- **Unequal varactor biases.** A first varbias used a PMOS source and an NMOS sink around vcm. Their mismatch left vb1 + vb2 13 mV below 2 vcm, and the tuning-gain CMRR at vd = +/-0.4 V was 21 dB at small signal (AC run of varbank, tt). The resistor string fixed it.
- **Slow bias lines.** When the oscillator starts, the tank common mode rises from about 0.93 V to 1.02 V. Through the blocking capacitors this pushes both vb1 and vb2 up, so pair A and pair B see opposite offsets until the lines recover. With a 27 k string the recovery took over 100 ns and a 12 ns bench read a CMRR of 7 dB at vd = +/-0.4 V (vco bench, tt). We lowered the string to about 0.6 k at each output (0.4 mA) and lengthened the common-mode runs to 70 ns. The error still decays with about 15 ns, so the bench figure slightly understates the settled CMRR.

## Open points

- The common-mode rejection depends on a small offset that we did not design. With the enable switches sized for equal drops, vb1 + vb2 came within 1.4 mV of 2 vcm, and the settled common-mode gain at vd = -0.56 V grew to -3.6 MHz/V (26 dB, settled value from a 150 ns run of the level, tt, band 4). With the present 16 mV offset the settled gain is -0.8 MHz/V at vd = -0.56 V and +1.5 MHz/V at +0.56 V (39 and 34 dB, 120 ns runs, same band). The running oscillator therefore holds an asymmetry between pair A and pair B worth about 20 mV of bias, which the varbank alone does not show (52 dB or more under an ideal sine drive of 4 Vppd, tt). Its cause is not found yet. The offset should then be set by the string resistors rather than by the switches, and checked at ss and ff.
- The varactor bias does not follow the kit's varactor corner. The kit moves the C-V curve by 0.112 V at ss and ff, and the model is a pure charge with no DC behaviour, so no DC replica of it can sense the shift. The curve centre therefore moves by about 0.22 V in vd (to negative vd at ss and positive vd at ff), and the gain at the far end of the range drops (43 MHz/V at vd = +0.56 V at ss and 48 MHz/V at vd = -0.56 V at ff, against 70 to 78 MHz/V at tt). A bias that follows the varactor corner is still to be designed.
- Kvco is up to 20% above the 90 MHz/V first cut at tt, and higher in the upper bands. The pump trim covers this.
- The vco bench takes about 15 to 17 CPU minutes a corner, above the 5 minutes we aimed for. Most of it is the 16 varactor instances of the level.
- iq_error is met by 0.05 degree on the present draw and was missed by 1.9 degrees on an earlier draw of the same seeds. The separate tail diodes of the two cores and the varactor mismatch set it (see the mismatch section).
- The series enable switches on the bias inputs of qvco_core and outbuf starve the cores and buffers at sscold, where output_swing is missed. At tt the output buffer already takes 38.6 uA instead of 50 uA.
- The vco bench still feeds the bias pins from ideal 50 uA sources, so its figures do not include the bias leaf.
