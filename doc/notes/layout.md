# Varactor-and-bank layout

The varactor-and-bank cell (varbank) is drawn in Magic by layout/varbank.tcl, which `make layout` runs in batch mode. It writes build/layout/varbank.mag with the kit's device cells beside it and build/layout/varbank.gds. Every device comes from the kit's own generators (magic::gencell on the sky130 procedures), and every connection is a plain wire or a via drawn by the kit's via procedures. The device sizes are variables at the top of the script and must change together with xschem/varbank.sch.

## Floorplan

The cell is 110 um wide and 190 um tall (20,873 um²). We drew it mirror-symmetric about its vertical centre line, with the tp half on the left and the tn half on the right, so that both tank sides see the same wiring. The tank ports sit on metal 5 at the top edge, which faces the coil, and the coil stays outside the cell.

From the top edge down, each half holds:

- the fixed MIM (23.7 um square) and the four blocking MIMs (16.5 um for pair A and 17.5 um for pair B), outer column for sub-pair 1 and inner column for sub-pair 2, pair A above pair B;
- the seven bank units (6.1 um), bit 0 and bit 1 in the upper row and bit 2 in the lower row, their bottom plates joined on metal 3;
- eight varactor halves in one column, in the order A1 A2 A2 A1 B1 B2 B2 B1 from the top;
- the four bias resistors, below the varactors.

We draw each varactor of the schematic (40 fingers of 2 um by 0.18 um) as two halves of 10 by 2 fingers placed symmetrically about the centre of its pair, so each sub-pair's two halves share a centroid. Pair A and pair B mirror each other about a horizontal line, and the tn half mirrors the tp half. Each half has an M2 comb on its gate contacts and another on its well contacts. The node spine (blocking capacitor side) faces outward to four metal-3 tracks, and the control spine faces the middle.

The middle channel (24 um wide) carries vctp and vctn as two adjacent metal-3 lines of equal length, with the branches of both halves meeting them at the same rows. Above the varactors the channel holds the three band switches between the two bank halves, the six pull resistors and the three switch drivers. The divider and the four bias buses (vb1, vb1b, vb2b, vb2) run along the bottom, with the vss bus and a substrate tap row under them. All tank-side MIM top plates of one half are strapped by one metal-5 plate with via4 arrays, so tp and tn have the same path to the coil.

Substrate ties are a p+ ring with li around every varactor half, tied to the vss rail on metal 1, the guard rings of the generators on the transistors and resistors, and the tap row on vss. The vss rails run up both outer edges to the fixed capacitors.

![varbank layout, tank ports at the top](../plots/layout_varbank.png)

The plot is rendered from build/layout/varbank.gds by doc/plots/layout_varbank.py with the kit's KLayout layer colours.

## Ports

| Port | Layer | Edge |
|---|---|---|
| tp, tn | metal 5 | top |
| vdd, vctp, vctn, band0, band1, band2 | metal 3 | bottom |
| vb1, vb2 | metal 2 | bottom, left end of their buses |
| vss | metal 2 | bottom bus |

## Sign-off results

`signoff run signoff/varbank.toml` (2026-12-21, extracted layout, final cell) ended OPEN: lvs, pex and the layout fault pass, and drc and bank_cmrr fail with their reasons on the pending list.

| Check or figure | Result |
|---|---|
| lvs | match |
| drc, KLayout deck | zero errors |
| drc, Magic full rules | 320 licon.16 markers, one on the channel of each varactor finger (see below) |
| varbank.area_um2 | 20,873 |
| varbank.wiring_fF | 1,460 |

The bank bench (pirouette/bankbench.py) holds the extracted cell alone with its tank nodes at the oscillator's tank common mode (vcm + 14 mV) and vb1 and vb2 at the levels of the varbias leaf at tt (vcm + 0.445 V and vcm - 0.465 V). It measures the differential capacitance from tp to tn in an AC run at 3.2 GHz for every code, and takes dC/dvd and dC/dvcm by central differences with 20 mV steps over vd = -0.56 to +0.56 V. The rejection is their ratio. The figures of the final cell (23.7 um fixed MIMs, 6.1 um bank units, 16.5 and 17.5 um blocking MIMs; `signoff run signoff/varbank.toml`, 2026-12-21) are:

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| bank_cmrr, worst over codes and vd (dB) | 17.00 | 13.61 | 16.25 | at least 26 |
| Where | code 4, vd -0.56 V | code 3, vd +0.56 V | code 4, vd -0.56 V | |
| C at vd = 0, code 0 and code 7 (fF) | 1182.6, 942.9 | 1262.6, 986.0 | 1112.1, 906.7 | |
| dC/dvd at vd = 0 (fF/V) | -103.3 to -103.6 | -81.2 to -81.4 | -94.7 to -95.0 | |
| dC/dvcm at vd = 0 (fF/V) | 2.4 to 2.7 | -1.1 to -0.9 | -9.0 to -8.7 | |

The first run of the cell, with 25.8 um fixed MIMs and 17 um blocking MIMs for both pairs, gave 13.98, 15.17 and 12.97 dB and 1405.3 fF at code 0 at tt. The cell with 22.7 um fixed MIMs and 7.25 um units gave 16.96, 13.61 and 16.21 dB, and 1248.2 and 897.2 fF at codes 0 and 7 at tt.

- The rejection is 32 dB at vd = 0 at tt and falls toward both ends of the range. The schematic gives 16.9 dB at tt with the same bench (bank bench on build/netlist/varbank.spice, 2026-12-21), so the cell misses the row before layout.
- vb1 and vb2 sit 20 mV off symmetry about vcm, so pair A and pair B meet each end of the range at different points of the C-V curve, where its slope changes fast. That offset balances the running oscillator against its tank's second harmonic (oscillator note), which this bench does not apply.
- With vb1 and vb2 symmetric about vcm the same bench on the same cell gives 40.07, 37.64 and 37.68 dB at tt, ss and ff (design runs of the bench's deck, 2026-12-21), so the cell's own balance holds. Three attempts to run the oscillator with a smaller skew are recorded in the oscillator note, under The cell's rejection against the varbias offset. None kept tuning_cmrr at ff, so the row stands unmet with the figures above.
- Pair B's blocking MIMs are 1 um larger than pair A's because its floating nodes carry the n-well junctions. The vco bench with the CMRR-only option gave 30.3, 32.0 and 29.5 dB at tt, ss and ff with these sizes, against 23.3 dB at tt with 17 um for both (2026-12-21, extracted bank).


## Oscillator on the extracted bank

signoff/qpll.toml gives the bank its layout, so every bench that holds the bank simulates the extracted cell (the merged copy described under the failures below). The vco bench at tt on it (`signoff sim signoff/qpll.toml vco --corner tt`, 2026-12-21, extracted varbank with the other leaves as schematics, 9.7 minutes wall and 18.9 CPU minutes) compares with the schematic figures of the oscillator note as follows.

| Figure (tt) | Extracted bank | Schematic | Limit |
|---|---|---|---|
| Lowest frequency, band 0 at vd = -0.7 V (GHz) | 2.8024 | 2.9375 | at most 3.12 |
| Highest frequency, band 7 at vd = +0.7 V (GHz) | 3.2502 | 3.4893 | at least 3.28 |
| Worst band overlap (%) | 66.1 | 88.1 | at least 30 |
| Tuning-gain CMRR (dB) | 24 | 28.8 | at least 26 |
| band_hold_temperature margin (MHz) | 7.02 | 17.87 | at least 0 |

- The layout lowers the whole band plan by 4.6% at the bottom and 6.9% at the top, and band_high and tuning_cmrr are missed at tt. The ss and ff corners were not run.
- The layout adds about 160 fF to the differential tank (bank bench, below). Each fixed MIM was therefore taken from 25.8 um to 22.7 um a side, about 300 fF less, in the sheet and the script together, and later to 23.7 um with the smaller bank units (oscillator note, Band step). The vco bench on the extracted cell then gave band_low 2.9465 GHz and band_high 3.4752 GHz at tt and 2.8509 and 3.4096 GHz at ss (signoff sim vco, 2026-12-21), against 2.8024 and 3.2502 GHz at tt before the resize.

## Parasitic capacitance

Wiring capacitance of the ports from the extracted netlist of the final cell (build/extracted/varbank.spice, `signoff extract signoff/varbank.toml varbank`, 2026-12-21; the control lines are as they were with 7.25 um units, and tp and tn carried 85.4 fF to vss and 248 fF in all then). The schematic carries none of it.

| Net | To vss (fF) | Total (fF) |
|---|---|---|
| tp | 77.7 | 230 |
| tn | 77.8 | 230 |
| vctp | 142.7 | 262 |
| vctn | 45.8 | 165 |

- vctp carries the n-well junctions of the pair A fingers, whose wells sit on it, so it has about 100 fF more to vss than vctn. The loop filter's C2 (about 1 pF a line) sees this as a 10% imbalance between the lines.
- The rest of the tank total is coupling to the varactor nodes behind the blocking capacitors and to the bank plates, which adds to the tank through the series capacitors.

The bank bench gives the tank capacitance of the cell alone. At tt and vd = 0 the extracted cell has 1,405 fF at code 0 and 1,054 fF at code 7, against 1,248 fF and 891 fF for the schematic (bank bench on build/netlist/varbank.spice with the same tt header, 2026-12-21). The layout therefore adds 158 to 163 fF to the differential tank, about 13% of it. Of this, 5.85 fF a varactor is the kit's per-finger terminal capacitance described below, which the oscillator's merged copy leaves out. The differential sensitivity falls from 122 to 103 fF/V because the blocking capacitors see more capacitance on their far side.

## Design failures we met

- **Devices away from their wires.** magic::gencell drops a new instance at an offset that depends on the cell (lower-left corner at the box for some cells, origin at the box for others). The script now measures each device cell once and moves every instance so that its origin lands where it is meant to.
- **Short bias buses.** After the node tracks were reordered, the bias buses still ended at the old outermost track, and two bias resistors were left floating (LVS). The buses now run to the outermost track by name.
- **Driver sources through the substrate.** The nfet sources of the switch drivers were tied only to their guard rings, and signoff's LVS refuses a source fed through the substrate. They now reach the vss line on metal.
- **Metal 1 spacing and area.** The via on the driver's nfet source sat 0.08 um from the drain via, and the unused top gate contact of each pfet was under the metal 1 area rule. Both were moved or widened.
- **Varactor well too small (varac.5).** The kit's generator ends each finger's n-well 0.015 um beyond the gate contact poly, while Magic's rule asks for 0.15 um. The script draws one taller well over each column of fingers instead of merging every well of a half, which kept the well area and its junction capacitance near the generator's own (merging all wells had put 207 fF on vctp instead of 143 fF).
- **Uncontacted tap on every varactor (licon.16).** Magic's full rules count the varactor channel as an n-tap and flag it as uncontacted, on every finger. A lone finger from the kit's generator shows the same marker with any size or option, and the KLayout deck passes the cell. It is listed as a tool issue on the pending list.
- **Varactor multiplier and LVS.** The schematic writes each varactor as one instance with VM = 40, which the kit's model takes as 40 fingers, and Magic extracts the 40 drawn fingers as 40 devices of 2 um. signoff's LVS multiplies by m only, so it compared W = 2 um against 80 um. The sheet keeps VM = 40, so ngspice sees exactly the capacitance it saw before, and `make layout` writes an LVS copy of the netlist (build/netlist/varbank.lvs.spice) in which VM is written as m. That copy is never simulated. Writing m = 40 in the sheet instead would not have been neutral: m repeats the kit's 0.15 fF from each terminal to the substrate once per finger, 5.85 fF more from gate and from well to vss per varactor (one-varactor AC run at 3.2 GHz, tt: 62.15, 65.46 and 154.60 fF with VM = 40 against 68.00, 71.31 and 160.45 fF with m = 40 or 40 instances, at -0.6, 0 and +0.6 V on the gate with well and substrate at 0 V), and it gives all fingers one mismatch draw, about six times the varactor mismatch of VM = 40.
- **Larger pair B capacitors against the bank.** Pair B blocking MIMs of 18 um a side, at the same place or moved up by 0.4 or 0.7 um, broke capm.11 (MIM to unrelated metal 3 under 1.34 um) against the bank units or pair A. 17.5 um fits, and pair A was taken down to 16.5 um to get the rest of the balance.
- **Simulation time of the extracted cell.** Magic's netlist holds 320 varactor devices in each bank, one for each finger. A 0.5 ns transient of the oscillator level with such banks took 111 s (40 instances per varactor, no wiring) and 114 s (extracted), and a 12 ns tuning point of the vco bench did not finish in 20 CPU minutes, against 7.4 s for the same point with VM = 40 (tt, band 4, vd = 0, design runs of the bench's deck, 2026-12-21). The wiring capacitance costs almost nothing, and the device count costs nearly all of it. The oscillator configuration therefore simulates build/extracted/varbank_merged.spice, Magic's extraction with the 40 fingers of each varactor joined into one VM = 40 instance (layout/varactor_fingers.py). It keeps every wiring capacitor of the extraction, leaves out the 5.85 fF per terminal described above, and keeps the schematic's mismatch model. The analog configuration of the cell simulates Magic's own netlist, since its bank bench is an AC run. Each AC run finds its operating point again by gmin stepping, about 0.4 s on that netlist, so the bench takes the capacitance at the centre of each vd only at vd = 0, where the table prints it, and the differences around the other eight vd points alone. That is 296 AC runs in place of 360, and the printed figures of `signoff sim signoff/varbank.toml bank --corner tt` stayed the same to the last digit, in 110 s of CPU against about 140 s (2026-12-21). Without noopiter the runs took 83 s at tt with the same capacitances, but at ff direct Newton failed at 315 of the 360 points and the run took 295 s against 137 s, so noopiter stays.
- **Memory of the bank bench.** Each of the bench's 360 AC runs left its plot of every node in ngspice's memory, and on Magic's netlist of the cell one run grew to about 5.4 GB by its last points. Six bank runs at once then exhausted the 23 GB of this machine and ngspice was killed (design runs of 2026-12-21). The deck now drops each plot once its capacitance is printed (`destroy all`), and a whole run holds about 110 MB.
- **Bank joins with smaller units.** When the bank units went from 7.25 to 6.1 um, LVS found eight bank MIMs with their bottom plates on nets of their own. The metal 3 joins between the plates were drawn 4 um from each unit's centre, which the smaller plates no longer reached, and the upper row's plates no longer covered the bit 0 switch via. The joins now end at half the unit's side from its centre, inside the plate, and the upper row sits 0.5 um higher (`make layout`, 2026-12-21).
- **Simulation time of the switch fingers.** After the varactors were merged, the 56 switch fingers of each bank (8, 16 and 32 fingers of 2 um for the three bits), which Magic extracts as one device each, still cost about 40% of a point of the oscillator level, because each BSIM4 instance brings its own body-resistor nodes. The merge now also joins parallel fingers of one transistor (same nets either way round, same w and l) into one instance with nf fingers, the form of the schematic, with the junction areas and perimeters of the fingers added up. A 12 ns point of the vco bench's deck then gave the same frequency within 0.02 MHz and took about 40% less CPU (tt, header and cells of a `signoff sim signoff/qpll.toml vco --corner tt` run with the extracted bank, 2026-12-21, four runs at once):

| Point | Fingers as extracted | Fingers joined |
|---|---|---|
| band 0, vd = -0.7 V (switches off) | 3.0090137 GHz, 16.4 s | 3.0089972 GHz, 9.4 s |
| band 7, vd = +0.7 V (switches on) | 3.4049197 GHz, 18.4 s | 3.4049732 GHz, 11.7 s |

  The switches keep one mismatch draw each, as in the schematic, in place of one a finger.
