# pirouette-iq datasheet

pirouette-iq is a 3.2 GHz quadrature clock PLL, hard IP for the transmit side of a die-to-die link
on SKY130 at 1.8 V. It multiplies a 100 MHz reference by 32 and drives differential I and Q clocks
for a quarter-rate serializer, with I as the forwarded clock. It is an integer-N charge-pump loop
around a quadrature LC oscillator. The loop is tuned differentially. The pump drives two control
lines, vctp and vctn, the oscillator follows their difference vd, and a common-mode step on the
lines leaves the frequency nearly unchanged. A SystemVerilog controller, clocked by the reference,
powers the core up, searches the 3-bit band, trims the pump current, flags lock and loss of lock,
and handles standby.

Every analog block is a transistor schematic in the SKY130 PDK. The varactor-and-bank cell
(varbank) is drawn in Magic and placed once in each tank, and every bench that holds it simulates
its extracted layout.

## Block diagram

```
                     icp[2:0]         hold[1:0]   band[2:0]
                         │                │           │
 ref_in ──► pfd ─up/dn─► cp ══vctp/vctn══ lf ══╦══► varbank ══ I core ──┬──► outbuf ──► out_ip, out_in
 100 MHz     ▲                                 ║                 ║      └──► divbuf ──┐
             │                                 ║      quadrature ║                    │
             │                                 ╚══► varbank ══ Q core ──┬──► outbuf ──┼──► out_qp, out_qn
             │                                                          └──► divbuf ──┼──► dummy load
             │                                                                        │
             └──────────────────────────────── fb ◄── divider (/32) ◄─────────────────┘

 bias ──► currents, vcm, vhi, vlo      varbias ──► vb1, vb2      refmon ──► ref_lost

 qpll_ctrl, on the reference clock:
   in   ref_in, fb, ref_lost, en, standby, register bus
   out  band, icp, hold, pfd_rst, div_rst_n, block enables, lock, lol, status
```

| Block | Function |
|---|---|
| pfd | tri-state detector of kit flip-flops with a delayed reset, held idle by pfd_rst |
| cp | differential pump, (icp + 1) × 50 µA, NMOS steering, triode common-mode feedback |
| lf | two R1-C1 halves with C2, hold switches to vcm, vhi and vlo |
| varbank | varactor sub-pairs behind MIM blocking capacitors and a 3-bit MIM bank (drawn cell) |
| varbias | varactor biases vb1 and vb2 about vcm |
| qvco_core | two complementary cross-coupled cores with NMOS and PMOS quadrature coupling |
| outbuf, divbuf | CML buffers into the 150 fF output loads and into the divider |
| divider | two CML divide-by-2 stages, a CML-to-CMOS converter and three kit flip-flop stages |
| bias, refmon | V/R bias with start-up, vcm and hold levels, and the missing-reference timer |
| qpll_ctrl | sequencer, band search, pump trim, lock detection, standby and registers (rtl/) |

## Pins

The IP is the subcircuit qpll in spice/qpll.spice, which joins the analog core (qpll_core,
spice/core.spice) to the controller (qpll_ctrl, rtl/qpll_ctrl.sv) and holds nothing else. Its pins
are these:

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | | 1.8 V for the core and the controller |
| vss | ground | | |
| ref_in | in | reference | 100 MHz reference, CMOS levels. Clocks the controller and the detector and feeds refmon |
| en | in | asynchronous | low resets the controller's registers and turns the analog blocks off |
| standby | in | asynchronous | high keeps band and icp, powers the oscillator, divider and buffers down, and holds the control lines at the calibrated lock point with the pump on. Synchronised inside |
| reg_addr[3:0] | in | reference | register address |
| reg_wdata[7:0] | in | reference | write data |
| reg_we | in | reference | writes reg_wdata on the rising reference edge |
| reg_rdata[7:0] | out | reference | registered read data, valid one cycle after reg_addr |
| out_ip, out_in | out | 3.2 GHz CML | I clock, the forwarded clock, into 150 fF per side |
| out_qp, out_qn | out | 3.2 GHz CML | Q clock, 90 degrees behind I, into 150 fF per side |
| lock | out | reference | lock declared after a 1024-cycle window with the edge counts within one count |
| lol | out | reference, set asynchronously by ref_lost | sticky loss of lock, cleared by clear_lol or en |
| status[3:0] | out | reference | sequencer state (table under Registers) |

The controller and the core are joined inside qpll by these nets:

| Controller port | Core pin | Description |
|---|---|---|
| band[2:0] | band0, band1, band2 | bank code, the frequency rises with the code |
| icp[2:0] | icp0, icp1, icp2 | pump code, Icp = (icp + 1) × 50 µA |
| hold[1:0] | hold0, hold1 | 00 loop, 01 vd = 0, 10 vd = +0.3 V, 11 vd = −0.3 V |
| pfd_rst | pfd_rst | holds the detector idle, high whenever hold is not 00 |
| div_rst_n | div_rst_n | low holds the divider's CMOS stages |
| cp_en | cp_en | the pump |
| osc_en | osc_en | both oscillator cores |
| div_en | div_en | the divider's CML stages and converter, and both divider buffers |
| buf_en | buf_en | both output buffers |
| fb | fb_out | divided clock from its own kit buffer (sky130_fd_sc_hd__buf_2), sized for the controller's pin and about 400 µm of wire (65 fF), counted by the controller |
| ref_lost | ref_lost | from refmon, 15 to 36 ns after the last reference edge, by corner (front-end note, Reference monitor) |

The IP's en reaches the core too. It keeps the bias cell, refmon, the detector and the varactor
biases on through standby, so the lines stay held and the varactor nodes stay biased.

## Registers

Registers are in rtl/qpll_regs.sv. Writes take effect on the rising reference edge with reg_we
high, and unused addresses read 0 and ignore writes. The settings of 0x0 to 0x5 are taken when a
calibration starts, so a write during a calibration applies to the next one. The relock timeout is
read while it runs.

| Address | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|
| 0x0 | force_band | 0 | 0 | rw | skip the search and use band override |
| 0x0 | force_icp | 1 | 0 | rw | replace the trimmed pump code by icp override |
| 0x0 | skip_trim | 2 | 0 | rw | skip the trim windows and use icp override |
| 0x0 | clear_lol | 3 | 0 | w | write 1 to clear lol and status bit 2, reads 0 |
| 0x1 | band override | 2:0 | 0 | rw | band used with force_band |
| 0x2 | icp override | 2:0 | 4 | rw | pump code used with force_icp or skip_trim |
| 0x3 | search window | 7:0 | 8 | rw | log2 of reference cycles a search window, taken as 4 to 12 |
| 0x4 | trim window | 7:0 | 11 | rw | log2 of reference cycles a trim window, taken as 4 to 12 |
| 0x5 | trim target | 7:0 | 137 | rw | (code + 1) × D, with D the fb count difference across 0.6 V of vd at the lock point |
| 0x6 | relock timeout | 7:0 | 16 | rw | µs from a release to a full search, values below 13 taken as 13 |
| 0x8 | lock | 0 | 0 | r | lock |
| 0x8 | lol | 1 | 0 | r | loss of lock |
| 0x8 | reference gap | 2 | 0 | r | ref_lost was seen, held until clear_lol |
| 0x8 | cal_fail | 3 | 0 | r | calibration failed, loop held |
| 0x8 | state | 7:4 | 0 | r | sequencer state |
| 0x9 | band found | 2:0 | 0 | r | band chosen by the last calibration |
| 0xA | icp found | 2:0 | 0 | r | pump code chosen by the last calibration |
| 0xB | last count | 7:0 | 0 | r | low byte of the last window's fb count |

| State | Code | State | Code |
|---|---|---|---|
| BIAS | 0 | PREPARE | 8 |
| START | 1 | RELEASE | 9 |
| SEARCH | 2 | ACQUIRE | 10 |
| TRIM_MID | 3 | LOCKED | 11 |
| TRIM_HIGH | 4 | STANDBY | 12 |
| TRIM_LOW | 5 | WAKE | 13 |
| SOLVE | 6 | CAL_FAIL | 14 |
| CHOOSE | 7 | PUMP_ON | 15 |

## Operation

After en rises the controller waits 128 reference cycles for the bias cell, starts the oscillator
with the lines held at vd = 0, searches the band over three windows, and trims the pump on the
chosen band from fb counts at vd = −0.3, 0 and +0.3 V. It keeps the band whose lock point lies
nearest vd = 0, enables the pump for 1 µs with the detector in reset, then opens the hold and
releases the detector. Calibration fails (cal_fail) when the lock point lies beyond ±0.56 V or the
trim asks for a code outside 0 to 7.

In standby the pump stays on with the detector in reset, and the control lines are held at the
lock point that the calibration found, through the hold switches at a level from the bias cell.
Leaving standby restarts the oscillator with the whole divider in reset, waits 6 cycles, then
releases the divider and opens the hold on one reference edge and releases the detector half a
cycle later. The release comes about 95 ns after standby falls, and the first fb rise lands
within −0.05 to +0.91 ns of its reference edge (whole-core wake runs of the blocks bench at tt,
ss and ff, 2026-12-22, design of the relock change, schematic with the extracted bank). Relock
to 20 ps takes 0.72 to 1.38 µs in the model over those runs. If lock is not declared within the
relock timeout, a full calibration follows. A reference gap raises ref_lost, clears lock, sets lol
and holds the detector in reset, so the filter keeps its charge.

The model's lock times are the cold_lock and relock rows of the table below. The lock flag needs
the full 10.24 µs window from the release, so it rises well after the loop has settled. In the
logic bench a cold lock took 90.4 µs at ss and ff and 157.0 µs at tt, where the neighbouring band
was trimmed as well (`signoff sim signoff/qpll.toml logic --corner tt`, 2026-12-20, RTL against
the model).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply vdd | 1.71 to 1.89 V (1.8 V ± 5%) |
| Temperature | −40 to 105 °C |
| Reference | 100 MHz through 50 Ω with 100 ps edges |
| Output frequency | 3.2 GHz, division ratio fixed at 32 |
| Output load | 150 fF per side on out_ip, out_in, out_qp and out_qn |
| Coils | two, 2.0 nH differential with Q of 10 to 12 at 3.2 GHz, outside the IP |

Each coil is a pi model (spice/coil.spice) with 25 fF from each end to vss. The coils are not part
of the drawn IP, and the figures below hold only with coils of this value and Q.

The sign-off corners are:

| Corner | Process | vdd (V) | Temperature (°C) | Resistors and capacitors | Coil Q |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | 11 |
| ss | ss | 1.71 | 105 | high | 10 |
| ff | ff | 1.89 | −40 | low | 12 |

At the crossings of these ranges (slow and cold, fast and hot at low supply) the wake on the top
level runs to its end, but no loop row is judged there yet, and the vco bench misses two rows (see
Pending).

## Specification

Each row of the specification is listed with its worst figure over the corners, meaning the
figure nearest its limit, and the corner that gave it. Transistor figures come from the
schematics, and every bench that holds the varactor-and-bank cell simulates its extracted layout
(schematic with the extracted bank). Loop bandwidth, phase margin, jitter, relock and cold lock
come from the phase-domain model, which the blocks bench fits to its schematic runs at each
corner, and the jitter is an estimate from simulated sensitivities and device noise. lock_typical
and lock_corners come from the loop bench's settling run, in which an XSPICE oscillator follows
the tuning curve fitted at that corner. The rows from lock_count_low to dynamics_phase_margin are
the project's own, and bank_cmrr is the drawn cell's row. A row marked pending has no figure in
the run, and a row marked missed, pending stands on the pending list with its reason (Pending,
below). Stretch rows gate nothing.

The table is written by `python3 doc/make_results.py --datasheet QPLL_VALUES RUN --varbank
VARBANK_VALUES RUN` from the spec/values.csv of both configurations and signoff/pending.

<!-- specification table: generated by doc/make_results.py -->
Runs that made the figures:

1. The clean-clone CI run of commit 4dc02a3 (2026-12-23)
2. The clean-clone CI run of commit 4dc02a3 (signoff run signoff/varbank.toml, 2026-12-23)

| Row | Limit | Figure | Worst corner | Source | Run | Status |
|---|---|---|---|---|---|---|
| band_low | at most 3.12 GHz | 3.0969 GHz | ff | schematic with the extracted bank | 1 | met |
| band_high | at least 3.28 GHz | 3.3347 GHz | ss | schematic with the extracted bank | 1 | met |
| band_overlap | at least 30 % | 93 % | ss | schematic with the extracted bank | 1 | met |
| tuning_cmrr | at least 26 dB | 30.8 dB | tt | schematic with the extracted bank | 1 | met |
| iq_error | at most 4 deg | 4.441 deg | tt sample 5 | schematic with the extracted bank | 1 | missed, pending |
| iq_error_corners | at most 4 deg | 0.043 deg | ss | schematic with the extracted bank | 1 | met |
| output_swing | at least 400 mVppd | 1155.7 mVppd | ss | schematic with the extracted bank | 1 | met |
| divider_ratio | 32 | 32 | tt, fin 2.9 GHz | schematic | 1 | met |
| ref_spur | at most -45 dBc | -72.88 dBc | tt | schematic with the extracted bank | 1 | met |
| loop_bandwidth | 3 to 5 MHz | 2.709 MHz | ss | model, fitted to schematic runs with the extracted bank | 1 | missed, pending |
| phase_margin | at least 55 deg | 57.96 deg | ff | model, fitted to schematic runs with the extracted bank | 1 | met |
| jitter | at most 1.5 ps | 1.1401 ps | tt | model, fitted to schematic runs with the extracted bank | 1 | met |
| jitter_stretch | at most 1.2 ps | 1.1401 ps | tt | model, fitted to schematic runs with the extracted bank | 1 | met, stretch row |
| relock | at most 2 us | 1.39 us | ss | model, fitted to schematic runs with the extracted bank | 1 | met |
| cold_lock | at most 8 us | 75.54 us | ss | model, fitted to schematic runs with the extracted bank | 1 | missed, stretch row that gates nothing |
| power | at most 60 mW | 31.8257 mW | tt | schematic with the extracted bank | 1 | met |
| lock_typical | at most 20 ps | 2.552 ps | tt | schematic with the extracted bank | 1 | met |
| lock_corners | at most 20 ps | 15.25 ps | ss | schematic with the extracted bank | 1 | met |
| model_settling | at most 20 % | 10.99 % | ss | model against schematic with the extracted bank | 1 | met |
| model_peak | at most 20 % | 2.483 % | ss | model against schematic with the extracted bank | 1 | met |
| logic_bench | at most 0 | 0 | tt | RTL in Icarus | 1 | met |
| logic_scenarios | at least 8 | 29 | tt | RTL in Icarus | 1 | met |
| logic_reset | at most 0 | 0 | tt | RTL in Icarus | 1 | met |
| logic_setup_slow | at least 0 ns | 0.363 ns | tt | RTL through the OpenROAD flow | 1 | met |
| logic_hold_slow | at least 0 ns | 0.295 ns | tt | RTL through the OpenROAD flow | 1 | met |
| logic_setup_fast | at least 0 ns | 1.3722 ns | tt | RTL through the OpenROAD flow | 1 | met |
| logic_hold_fast | at least 0 ns | 0.1139 ns | tt | RTL through the OpenROAD flow | 1 | met |
| logic_route | at most 0 | 0 | tt | RTL through the OpenROAD flow | 1 | met |
| lock_count_low | at least 32 | 32 | tt | schematic with the extracted bank | 1 | met |
| lock_count_high | at most 32 | 32 | tt | schematic with the extracted bank | 1 | met |
| lock_correction | at least 1 mV | 5.385 mV | ss | schematic with the extracted bank | 1 | met |
| band_hold_temperature | at least 0 MHz | 2.6 MHz | ss | schematic with the extracted bank | 1 | met |
| tuning_cmrr_pump_cm | at least 26 dB | 29.7 dB | tt | schematic with the extracted bank | 1 | met |
| dynamics_phase_margin | at least 55 deg | 57.96 deg | ff | model, fitted to schematic runs with the extracted bank | 1 | met |
| bank_cmrr | at least 26 dB | 13.61 dB | ss | extracted layout | 2 | missed, pending |
<!-- end of specification table -->

## Power

The power row is the mean supply power of the whole core in lock at tt, with the typical
corner's codes (band 4, pump code 3) and the output loads, averaged from 60 to 100 ns
(benches/power.sp). The deck measures the total only. We split it by block in a copy of the deck
that `signoff sim signoff/qpll.toml power --corner tt` wrote, with a 0 V source in the vdd pin of
every block instance and the same run and window (design run, tt, 2026-12-21, schematic with the
extracted bank).

| Block | Instances | Supply current (mA) | Power (mW) |
|---|---|---|---|
| outbuf | 2 | 6.507 | 11.71 |
| qvco_core | 1 (both cores) | 4.810 | 8.66 |
| divbuf | 2 | 2.477 | 4.46 |
| cml_div2 | 2 | 1.704 | 3.07 |
| cp | 1 | 0.802 | 1.44 |
| bias | 1 | 0.771 | 1.39 |
| varbias | 1 | 0.440 | 0.79 |
| cml2cmos | 1 | 0.074 | 0.13 |
| cmos_div2 and the fb driver | 3 and 1 | 0.048 | 0.09 |
| pfd | 1 | 0.036 | 0.06 |
| refmon | 1 | 0.026 | 0.05 |
| varbank, lf | 2, 1 | below 0.001 | below 0.01 |
| analog core in all | | 17.694 | 31.85 |

The core's own fb buffer to the controller, added with the top level, and its 65 fF of wire
add 0.024 mW, so the power row reads 31.874 mW at tt in the clean-clone CI run of commit 001d959
(2026-12-22). The blocks above add up to 31.850 mW, against 31.851 mW from the deck (`signoff sim
signoff/qpll.toml power --corner tt`, 2026-12-21, schematic with the extracted bank). The bias
figure includes the eleven reference currents of about 50 µA that the bias cell sources into the
other blocks' mirrors.

The controller is not in the deck. Its routed layout draws 10.78 mW at the typical Liberty
corner (tt, 25 °C, 1.80 V): 3.97 mW in the flops, 4.25 mW in the clock tree and 2.56 mW in the
logic (`make flow`, then flow/power.tcl on the routed database with its extracted parasitics,
2026-12-21, extracted layout). This is OpenSTA's vectorless estimate. The clocks toggle at the
constraint periods, so fb counts at 117.6 MHz where lock gives 100 MHz, and the data inputs toggle
on one clock edge in ten. The IP with the controller is then about 42.6 mW against the 60 mW of the
power row, which the power deck judges without the controller (controller-power on the pending
list).

In standby the IP draws 3.438 mW at tt (2.870 mW at ss, 4.687 mW at ff). That is the top level
held in STANDBY with the reference running: bias, refmon, the pump with the detector in reset,
varbias and the lines held at the lock point, with the oscillator, divider and buffers off
(blocks bench, standby power deck, 2026-12-23, pump with the cascoded common-mode feedback,
schematic with the extracted bank). The controller is
its RTL in that run, so its own logic is not counted, only its output buffers.

## Area

| Part | Basis | Area (µm²) |
|---|---|---|
| varbank, two instances | drawn layout | 41,746 |
| lf | estimate | 85,050 |
| cp | estimate | 22,737 |
| bias | estimate | 13,112 |
| qvco_core | estimate | 5,974 |
| outbuf, two instances | estimate | 5,276 |
| cml_div2, two instances | estimate | 4,162 |
| divbuf, two instances | estimate | 3,472 |
| refmon | estimate | 2,331 |
| varbias | estimate | 1,296 |
| pfd | estimate | 572 |
| cmos_div2, three instances | estimate | 211 |
| cml2cmos | estimate | 192 |
| devices in the levels above the leaves | estimate | 65 |
| analog core in all | | 186,197 |
| qpll_ctrl | routed layout, die of the OpenROAD flow (58,460 µm² of cells) | 178,916 |
| IP in all, controller and analog core | | 365,113 |
| coils | outside the IP | not included |

The drawn cell is 108.6 by 192.2 µm (20,873 µm²), the bounding box of the top cell of
build/layout/varbank.gds after `make all`, read with KLayout's Python module.

The controller's figure is the die of the flow's routed layout, about 423 µm square at 33%
utilisation (`signoff sim signoff/qpll.toml flow`, 2026-12-21, flow note).

The other blocks are an estimate from their netlists (`python3 doc/area_estimate.py` after `make
all`, 2026-12-21):

- Every kit device is counted at the footprint that the kit's Magic generator draws for it,
  measured from the device cells of the drawn bank. A transistor is nf × (L + 0.81 µm) + 1.56 µm
  long by its finger width plus 2.0 µm, a MIM capacitor is W + 1.86 by L + 0.4 µm, a res_high_po
  is W + 1.55 by L + 5.71 µm and a varactor finger is L + 2.47 by W + 1.55 µm. Kit standard cells
  take their Liberty area.
- The sum is multiplied by 2.45 for wiring and spacing. That is the ratio of the drawn bank's
  bounding box to its device area counted the same way (8,535 µm²).
- Gate area alone (W × L, where W is already the width of all fingers in the kit's netlists) is
  about 2,500 µm² for the whole core and leaves out diffusion and contacts, so it is not used.

The bank's devices are spread out for symmetry, so the factor will overstate blocks that are
mostly one MIM array. The filter's C1 (sixteen 45 µm units) is most of lf, and lf will likely come
out smaller when drawn.

## Plots

![Tuning curves at tt](plots/tuning_tt.png)

![Lock transient at tt](plots/lock_tt.png)

![Phase noise by source at tt](plots/phase_noise_tt.png)

![Varactor-and-bank layout](plots/layout_varbank.png)

![Controller layout](plots/layout_ctrl.png)

The tuning curves come from `make tuning` (signoff sim vco at tt) and the lock transient from
`make loop` (the loop bench's settling run at tt), both on the schematic with the extracted bank
and drawn on 2026-12-21. The phase noise is the model's estimate by source at tt (signoff sim
blocks, 2026-12-21). The bank's plot is drawn from build/layout/varbank.gds, and the controller's
comes from the OpenROAD flow.

## Pending

These items stand on signoff/pending, which gives each in full with its run, so the sign-off
verdict is SIGNOFF OPEN. `signoff run --release` failed on both configurations (README, Release).

| Item | Reason in short |
|---|---|
| qpll:spec:loop_bandwidth | misses at ss (2.941 to 5.776 MHz over the accepted lock points), while tt and ff sit on the 5 MHz limit, because the gain spread, the 50 µA code steps and the count resolution give about 1.96 between the ends against the row's 1.67 |
| qpll:spec:relock | misses at all three corners (2.73 to 4.31 µs), because the relock starts from vd = 0 and 1.2 µs of it is the wake and pump lead |
| detector-release-edge | at ff the controller releases the detector on the reference edge that the detector should see first, so the first pulse after a wake is an 8.6 ns DN pulse |
| stretch-cold-lock | cold_lock (8 µs) is missed with 74.76 to 75.54 µs, because counting windows at fb cannot reach 8 µs; a design study in the model reaches 5.45 to 6.36 µs with the divider's full state read and C1 foot switches (controller note, Cold lock stretch attempts), not built |
| controller-lock-point | the quadratic through the trim counts reads lock points beyond 0.45 V too near vd = 0, so a target just outside band 0 or 7 can be accepted at up to about 0.62 V |
| crossing-runs | at sscold and ffhot the loop bench stops in its model comparison and the blocks bench stops at its filter fit after the wake, and the vco bench misses band_low at sscold (3.1808 GHz) and tuning_cmrr at ffhot (25.5 dB) (Long runs, Crossing corners) |
| cp-static-offset | the pump's static offset reaches −15.7 to +17.8 ps at the ends of the range at ss and ff against a ±5 ps target |
| varbank:drc:varbank/licon.16 | Magic's full rules flag the channel of each varactor finger (320 markers), which the kit's KLayout deck passes |
| varbank:spec:bank_cmrr | misses at all three corners (13.61 dB at ss), because of the −20 mV varbias skew that the oscillator needs against its tank's second harmonic; three attempts are recorded and the row is ready to be marked out of reach |
| model-hold-tail | the model settles a held level with one 0.25 µs time constant, while the filter shows a tail of 0.38 to 0.61 µs |
| iq-error-sweep | 30 mismatch samples at tt (`make mismatch`) give 4.082 degrees at one seed against the 4 degree row, which the 12 samples of CI pass |
| controller-power | the power row's deck holds no controller, whose routed layout adds an estimated 10.78 mW at tt |
