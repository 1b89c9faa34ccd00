# Divider

The divider takes the 3.2 GHz CML clock from divbuf and returns the 100 MHz fb clock to the phase detector. Two CML divide-by-2 stages bring the clock down to 800 MHz, a converter turns it into a CMOS clock, and three static divide-by-2 stages of kit flip-flops finish the division by 32. The level is spice/divider.spice and the leaves are cml_div2, cml2cmos and cmos_div2.

| Stage | Instance | Block | Output at 3.2 GHz in | Supply current (tt) |
|---|---|---|---|---|
| 1 | xstage1 | cml_div2 | 1.6 GHz, CML | 0.81 mA |
| 2 | xstage2 | cml_div2 | 800 MHz, CML | 0.82 mA |
| converter | xconvert | cml2cmos | 800 MHz, CMOS | 0.075 mA |
| 3 to 5 | xstage3 to xstage5 | cmos_div2 | 400, 200, 100 MHz | 0.044 mA for all three |

The currents come from a split-supply copy of the level at tt with a 3.2 GHz input (design run, 2026-12-20, schematic). The level draws 1.74 mA from vdd in all, plus the three 50 uA bias inputs.

## Ports

| Port | Use |
|---|---|
| vdd, vss | supply |
| en | high to run. Low turns off both CML tails, the clock bias dividers and the converter tail, and the level then draws no supply current |
| rst_n | active-low reset of the whole divider. It presets the three flip-flops to 1 and, through a kit inverter (xreset_driver) in the level, holds both CML stages |
| inp, inn | CML clock from divbuf. Any common mode from vdd-0.45 V to vdd-0.2 V is accepted, because the clock is AC-coupled inside cml_div2 |
| fb | CMOS output to the phase detector |
| ib_div1, ib_div2 | 50 uA from the bias block into each CML stage |
| ib_div3 | unused. It ends in a diode-connected nfet_01v8_lvt (1/0.3) in the level, so the bias block still sees its usual load |

The input looks like about 18 fF per side in parallel with about 55 uS at 3.2 GHz (fundamental of the source current in the div bench stimulus, tt, 2026-12-20, schematic). The small-signal value at the balanced operating point is 15 fF. The dummy load on the Q side's divider buffer should match the large-signal value.

## Reset and the first fb period

In reset every stage is held at a known state, and fb is high. The detector is held in reset at the same time, so the high fb does no harm. The chain is a ripple down-counter that starts from all ones, with stage 4 clocked on the falls of div8 through a kit inverter, so fb first rises on the 28th falling input edge after rst_n is released and then every 32 input periods. The four cycles held back stand for the release path and the divider's own delay (about 1.3 ns), so that a release on a reference edge puts the first fb rise near the next reference edge.

| Stage | State in reset | Held by |
|---|---|---|
| xstage1 | both latches with outp low, div2p and div2n tied together | reset devices in cml_div2, xbalance in the level |
| xstage2 | both latches with outp low, div4 high (outputs taken crossed) | reset devices in cml_div2 |
| xstage3 to xstage5 | 1 | RESET_B of each flip-flop, output from Q_N |

After the release div2 settles low, stage 1 toggles on each falling input edge and stage 2 on each falling edge of div2, so the first div4 rise comes on the fourth falling input edge. The three flip-flops then need eight div4 rises to wrap from 111 to 111, which is the remaining 28 input periods.

The count moves by one when the release lands close to a falling input edge, because the inverter and the switches take part of a cycle to turn off. With the release swept over one input period in quarter steps at tt, ss and ff, 2.9 and 3.5 GHz, the count was 32 for a release 0.5 or 0.75 period before a falling edge, 33 for a release on the edge, and 32 (tt at 2.9 GHz, ff) or 33 (tt at 3.5 GHz, ss) a quarter period before it (design copies of the div bench, 2026-12-22, schematic).

The CML stages should be running before rst_n is released. In the div bench en is high from the start and rst_n rises 10 ns later.

The chain still divides by 32 at ss with the source swing halved to 0.3 Vppd, at 2.9 and 3.5 GHz (design copy of the div bench, 2026-12-20, schematic).

## CML divide-by-2

Each stage is a master-slave pair of CML latches in a loop, all on nfet_01v8_lvt at L = 0.15 um. The master is transparent while clkp is high and the slave while clkn is high, so the output changes on falling clock edges. Each latch has its own tail, a 7x mirror (W = 7 um, L = 0.3 um) of the 50 uA diode, so a stage takes about 0.7 mA in its tails plus its clock bias. The loads are res_high_po, 0.69 um by 2 um (about 1.5 kohm), for a swing of about 0.5 V per side. Clock, sense and hold pairs are all 8 um wide.

The clock reaches the clock pairs through 133 fF MIM capacitors, and each gate is biased through 20 kohm from a divider at 0.71 vdd (about 35 uA). The divider's foot switch opens with en low. AC coupling keeps the clock gates about 0.5 V below vdd whatever the common mode of the stage in front. At the top of divbuf's range a DC-coupled clock pair falls into triode (see the design failures below).

Each latch has a reset device, a 4 um nfet_01v8_lvt from one output to the latch's own tail (master_p in the master, outp in the slave), with its gate on the reset port. With reset at vdd it takes the whole tail current and lifts the tail node to about 1.2 V, above the clock gates at 0.71 vdd plus the clock swing, so the clock pairs carry almost no current and the latch stays put whatever the clock does. Because it only steers the tail, it draws nothing with en low (about 1 nA from vdd with en and rst_n low at tt, operating point of a design copy of the div bench, 2026-12-22, schematic). The master fights its reset device while it is transparent, so the master's device must beat the sense pair, and 4 um does that with margin.

In reset, stage 1's output would sit at full swing for as long as the divider is held, and stage 2's coupling capacitors would charge to that static level. A pfet_01v8 switch (xbalance, 8 um) in the level ties div2p to div2n while rst_n is low, so that the capacitors are charged alike at the release. In reset div2 then sits at -0.11 to -0.15 V instead of -0.6 V (ss, 3.5 GHz, 0.45 V amplitude per side at the input, design copy of the div bench, 2026-12-22, schematic).

## Converter

cml2cmos is an NMOS differential pair (lvt, 2 um) with a PMOS mirror load and two inverters. The first inverter (0.42 um n, 2 um p) puts its trip point near the middle of the mirror output swing. The tail is a 0.42 um by 0.6 um nfet whose gate is en, so it needs no bias input and is off with en low. Its current moves over the corners (50 uA at ss, 117 uA at ff), and this sets the duty cycle of the converter output.

| Corner, 3.5 GHz in | tt | ss | ff |
|---|---|---|---|
| duty cycle of the converter output | 50.6% | 53.7% | 46.6% |

These come from a design copy of the div bench with the level (2026-12-20, schematic).

## CMOS divide-by-2

cmos_div2 is one sky130_fd_sc_hd__dfrbp_1 with Q_N fed back to D and RESET_B on rst_n. The output is taken from Q_N, so the stage is 1 in reset, and it drives the next stage's clock. Q is left open. The last stage drives fb through a kit buffer.

## Leaf ports

| Leaf | Ports, in order |
|---|---|
| cml_div2 | vdd vss en reset clkp clkn outp outn ib_div |
| cml2cmos | vdd vss en inp inn out |
| cmos_div2 | vdd vss rst_n clk out |

reset is new in cml_div2 and is active high. cmos_div2 keeps its ports.

## Schematics

The three leaves are drawn by hand in xschem, with vdd at the top, vss at the bottom and the clock running from left to right. To change one, we edit its sheet and run `make netlists`. Each size carries its reason as a text beside the device.

In cml_div2 every connection inside a latch is a wire. The latches are joined by labels, because those wires would cross the sheet:
- the four clock pair gates take clock_gate_p and clock_gate_n from the coupling network on the left,
- the master's sense gates take outn and outp back from the slave,
- the slave's sense gates take master_p and master_n,
- the slave's tail takes tail_bias.

The sheets were first written by a script as columns of labels. They were redrawn on 2026-12-21 with the same devices, sizes, connections and port order. netgen compared each new netlist with the one before (`netgen -batch lvs` with the kit's sky130A_setup.tcl) and ended with "Final result: Circuits match uniquely." for all three cells, with no property errors. Before and after the redraw, `signoff sim signoff/qpll.toml div` gave a ratio of 32 at 2.9 and 3.5 GHz at tt, ss and ff (2026-12-21, schematic). The planted fault was rewritten for the drawn cmos_div2, where the RESET_B wire lands on the clk wire instead of the rst_n wire. With it applied to a copy of the project, the same bench at tt gave a ratio of 4 at both input frequencies (2026-12-21, schematic).

## Boundary sweep

The first static stage was placed after one, two and three CML stages, with the same leaves, at 3.5 GHz input, 0.6 Vppd behind 500 ohm per side. The kit's SPICE netlist of dfrbp_1 has no parasitic capacitance, so the sweep was also run with the flip-flop extracted from the kit's own layout with Magic (capacitance only, 16.6 fF of wiring in all).

| Boundary after | Level current at tt | Toggles, kit netlist (tt, ss, ff) | Toggles, extracted flip-flop (tt, ss, ff) |
|---|---|---|---|
| 1 CML stage | 1.00 mA | yes, yes, yes | yes, no, yes |
| 2 CML stages | 1.75 mA | yes, yes, yes | yes, yes, yes |
| 3 CML stages | 2.53 mA | yes, yes, yes | yes, yes, yes |

"Yes" means that every fb period after start-up held exactly 32 input periods. The currents are the level's vdd current at 3.5 GHz, without the bias inputs. All runs are design copies of the div bench on 2026-12-20, schematic.

We place the boundary after two CML stages. After one stage the first flip-flop must toggle at 1.75 GHz. The kit netlist does that at ss, but only up to 2.0 GHz (4.0 GHz in), and with its layout capacitance the flip-flop fails at ss even at 2.9 GHz in. The kit's Liberty tells the same story, with a clock-to-Q_N delay of 0.76 to 0.89 ns at ss, 100 C and 1.6 V. After two stages the extracted flip-flop still divides correctly at ss up to 4.2 GHz in. It fails at 5.0 GHz in (2026-12-20, schematic).

## Results

The div bench (benches/div.sp) runs the level from a divbuf-like source with en high from the start and releases rst_n at 10 ns, on a rising zero crossing of the input at both frequencies. It prints two figures:
- ratio, the rising input edges in the first fb period after the first fb rise,
- first_cycles, the falling input edges after the rst_n crossing up to and including the edge that starts the first fb rise.

The starting edge is found by walking back from the first fb rise through div32, div16, the falling edges of div8, div4, the differential div4 and the falling edges of div2, taking at each step the last clock edge at or before the stage's output edge. Each stage toggles well within its own clock period, so the walk is unambiguous. The count leaves out the divider's delay from that edge to fb.

| fin | Figure | tt | ss | ff |
|---|---|---|---|---|
| 2.9 GHz | ratio | 32 | 32 | 32 |
| 2.9 GHz | first_cycles | 28 | 28 | 28 |
| 3.5 GHz | ratio | 32 | 32 | 32 |
| 3.5 GHz | first_cycles | 28 | 28 | 28 |

These are `signoff sim signoff/qpll.toml div --corner tt -j 1` (and ss, ff), 2026-12-22, schematic, with stage 4 on the falls of div8. first_cycles has no row.

Design copies of the same deck on 2026-12-22 (schematic), with stage 4 still on the rises of div8, also gave the following (first_cycles 32 there is 28 with the inverter):
- ratio 32 and first_cycles 32 at tt, ss and ff at 3.2 GHz with 0.3 and 0.45 V amplitude per side at the input (1.2 and 1.8 Vppd), released at 0 and 0.75 input periods after a rising zero crossing,
- ratio 32 and first_cycles 32 at ss at 4.2 and 4.5 GHz, so the reset devices and the switch leave the CML stages fast enough at ss.

The crossing columns below and the boundary sweep are from the divider before the reset (2026-12-20) and were not rerun.

| fin | ss at -40 C | ff at 105 C, 1.71 V |
|---|---|---|
| 2.9 GHz | 32 | 32 |
| 3.5 GHz | 32 | 32 |

The two crossing corners are the div bench of that date run directly with the corner's models at the other temperature and supply.

The level cost 16 s of CPU for 50 ns of simulated time at a 6 ps maximum step at tt, or 0.32 s per simulated ns, before the reset was added. The bench now stops at 40 ns.

## Crossing runs

The crossings put the passives at the corner opposite the transistors, which the two crossing columns above do not. We ran the div bench through `signoff sim` with a configuration that adds two corners to the sign-off ones:

| Corner | Models | Supply | Temperature | Resistors and capacitors | coil_q |
|---|---|---|---|---|---|
| sscold | ss | 1.71 V | -40 C | low | 12 |
| ffhot | ff | 1.71 V | 105 C | high | 10 |

The configuration is signoff/qpll.toml with these two [[corner]] entries appended, kept outside the project so that CI does not run it. The command was `signoff sim CONFIG div --corner sscold,ffhot -j 1` (2026-12-20, schematic, with the divider level that ends in the fb buffer of the output stage, before the reset). The crossings were not rerun with the reset.

| fin | sscold | ffhot |
|---|---|---|
| 2.9 GHz | 32 | 32 |
| 3.5 GHz | 32 | 32 |

The divider kept its ratio at both crossings.

## Planted fault

The sign-off configuration carries one divider fault, tests/faults/divider_reset_on_clock.patch. It lands the wire of the flip-flop's RESET_B pin in cmos_div2 on the clk wire instead of the rst_n wire, as a wire dragged to the wrong net would. RESET_B then follows the clock, so each CMOS stage passes its clock on instead of dividing it, and the div bench counts 4 input cycles in an fb period. The patch was regenerated for the sheet with the Q_N output. Applied to a copied folder of the project, `make netlists` and `signoff sim signoff/qpll.toml div --corner tt -j 1` gave a ratio of 4 at both input frequencies, and no first_cycles because the walk back through the stages breaks (2026-12-22, schematic). The faults check itself was not run at ss and ff with the new sheet.

## Design failures

- **First fb rise late after the wake.** With every stage preset to 1 and stage 4 on the rises of div8, fb first rose 32 input cycles after the release edge plus the release path and the divider's own delay, 1.21 to 2.17 ns after the next reference edge at the detector (whole-core wake runs of the blocks bench at tt, ss and ff, 2026-12-22, schematic). Each first detector pulse then drove vd 0.3 to 0.7 V off the held lock point. A kit inverter between stage 3 and stage 4 makes fb rise one div4 period (four input cycles, 1.25 ns) earlier, and the loop takes the inverter's delay into its lock point.
- **Latch that did not regenerate.** The first latches used 4 um devices at 0.4 mA per latch. Their hold pairs could not hold the full swing, the first stage's output sagged by half in every hold phase, and the second stage never divided (tt, 3.2 GHz, prototype deck, 2026-12-20, schematic). Widening the clock, sense and hold pairs to 8 um fixed it.
- **Clock pair in triode.** With the clock DC-coupled, an input common mode of vdd-0.2 V put the clock pair's source within 0.05 V of its drain at ss. The latches stayed partly transparent in hold, and the first stage divided by 2 only near 3.5 GHz, locking like an injection-locked oscillator. At 2.9 GHz it gave no steady ratio (ss, prototype deck, 2026-12-20, schematic). AC coupling with the gates biased at 0.71 vdd fixed it at every corner and common mode.
- **Converter duty cycle.** A 0.7 um by 0.5 um tail on en gave a converter duty cycle of 38.5% at ff because of its higher current there (ff, 3.5 GHz, design copy of the div bench, 2026-12-20, schematic). A 0.42 um by 0.6 um tail brought it to between 46.6% and 53.7% over the corners.
- **Stage 2 missing its first edges after reset.** With only the reset devices, div2 sat at -0.6 V through reset and stage 2's AC-coupled clock gates settled to equal voltages. After the release the clock gate difference stayed above zero for about 1 ns, so stage 2's slave never opened and stage 2 missed its first div2 edge. first_cycles came out at 34 at 3.5 GHz and 32 at 2.9 GHz (tt, div bench, 2026-12-22, schematic). The xbalance switch across div2p and div2n in reset fixed it, with 32 at both frequencies and every corner.
- **Flip-flop speed in the kit netlist.** The boundary sweep with the kit's SPICE netlist showed a boundary after one CML stage toggling at ss. It fails with the layout capacitance included, as the sweep table shows. The boundary was chosen on the extracted flip-flop.

## Open items

- The div bench uses the kit's SPICE netlist of dfrbp_1 unless the sign-off configuration asks for the kit's extracted layout. The chosen boundary passes both ways.
- The boundary sweep and the crossing runs are design runs, not a make target.
