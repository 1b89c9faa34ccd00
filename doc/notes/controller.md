# Controller

The controller is synthesisable SystemVerilog in rtl/, clocked by the 100 MHz reference. It powers the core up, finds the band, trims the pump current, watches lock and handles standby. The top is qpll_ctrl, and each small block has its own file:

| Module | Function |
|---|---|
| qpll_ctrl | sequencer, counting windows, band choice, pump trim, analog controls, lock and lol flags |
| qpll_reset_sync | en low clears at once, release after two reference edges |
| qpll_sync | two-flop synchroniser |
| qpll_fb_counter | Gray-coded count of fb rising edges, in fb's own domain |
| qpll_lock_detect | lock window and slip detection on the reference and fb edge counts |
| qpll_regs | register block |

Every analog control is a flop output, decoded from the sequencer state one cycle late, so no control can glitch on a state change.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ref_clk | in | reference clock |
| fb | in | divider output |
| en | in | low resets every register asynchronously |
| standby | in | asynchronous, synchronised inside |
| ref_lost | in | from refmon, asynchronous |
| reg_addr[3:0], reg_wdata[7:0], reg_we | in | register writes on the reference edge |
| reg_rdata[7:0] | out | registered read data, valid one cycle after reg_addr |
| band[2:0], icp[2:0] | out | bank code and pump code, Icp = (icp + 1) × 50 µA |
| hold[1:0] | out | 00 loop, 01 vd = 0, 10 vd = +0.3 V, 11 vd = −0.3 V |
| pfd_rst | out | detector held idle, also forced high by ref_lost |
| cp_en | out | pump enable |
| cmfb_en | out | pump CMFB amplifier enable, high from the end of the bias wait, standby included |
| osc_en, div_en, buf_en | out | oscillator, divider and buffer enables |
| div_rst_n | out | low holds the divider |
| lock, lol | out | lock, and sticky loss of lock |
| status[3:0] | out | sequencer state |

## Sequence

After en rises we wait for the bias cell, start the oscillator with the lines held at vd = 0, search the band, trim the pump on the chosen band, return the lines to vd = 0 and release the loop.

| Code | State | Activity | hold | Oscillator |
|---|---|---|---|---|
| 0 | BIAS | 128 cycles for the bias cell | 01 | off |
| 1 | START | 160 cycles for the oscillator and the hold to settle | 01 | on |
| 2 | SEARCH | three counting windows, one band bit each, MSB first | 01 | on |
| 3 | TRIM_HIGH | counting window at vd = +0.3 V after 160 cycles of settling | 10 | on |
| 4 | TRIM_LOW | counting window at vd = −0.3 V after 160 cycles of settling | 11 | on |
| 5 | CHOOSE | neighbour decision, band choice, pump code and calibration check | 11 | on |
| 6 | PREPARE | 160 cycles back to vd = 0 with the final codes | 01 | on |
| 7 | RELEASE | hold opened, pump and divider enabled, detector still in reset | 00 | on |
| 8 | ACQUIRE | detector released, lock window running, relock timeout running | 00 | on |
| 9 | LOCKED | lock high, slip detection | 00 | on |
| 10 | STANDBY | codes kept, oscillator, divider, buffers and pump off | 01 | off |
| 11 | WAKE | 16 cycles for the oscillator after standby | 01 | on |
| 12 | CAL_FAIL | cal_fail set, loop held | 01 | on |

pfd_rst is high and cp_en low in every state except RELEASE (cp_en high), ACQUIRE and LOCKED, so the detector is in reset and the pump off whenever hold is not 00. The detector is released on the first reference edge after the hold opens.

The hold time constant is 0.25 µs, so 160 cycles (6.4 time constants) leave under 1 mV of a 0.6 V step, less than a tenth of a count at 2048 cycles.

## Counting windows

The divider is held by div_rst_n between windows. A window releases it on a reference edge and holds it again W edges later, so the first fb rise comes 16 oscillator cycles after the window opens and the count is W × fosc / 3.2 GHz rounded to the nearest integer. fb edges are counted in fb's domain by a Gray counter that crosses through a two-flop synchroniser and is decoded in the reference domain. Because fb is stopped while the count is read, the start and end values are exact. We wait 6 cycles after each window for the last edge to pass the synchroniser.

The search compares the count at the trial band with W (register 0x3, default 256 cycles, 12.5 MHz a count) and keeps the bit when the count is not above W. The trim windows (register 0x4, default 2048 cycles, 1.56 MHz a count) give counts H at vd = +0.3 V and L at −0.3 V.

## Band choice and pump trim

The lock point of a trimmed band is taken on the straight line through its two counts, vd = 0.3 V × (2W − H − L) / (H − L). The search ends on the highest band whose frequency at vd = 0 lies at or below the target, which is not always the band whose lock point is nearest vd = 0 (design review, R1). We therefore trim the neighbour on the side of the lock point whenever the lock point lies beyond a quarter of the chord (0.15 V), and keep whichever of the two has its lock point nearer vd = 0. Half a band step is 0.26 to 0.43 V of vd over the fitted curves of tt, ss and ff, so a nearer neighbour is never skipped. The comparison of the two lock points is exact, by cross-multiplication of the counts.

The pump code is round(5 × T / (H − L)) − 1, where T is the trim target (register 0x5, default 35). T is the chord in counts at which code 4 (250 µA) is right, 90 MHz/V over 0.6 V at 2048 cycles. Calibration fails and sets cal_fail when:

- the chosen band's lock point lies beyond ±0.56 V (15 × |2W − H − L| > 28 × (H − L));
- the trim asks for a code outside 0 to 7;
- H is not above L.

force_band skips the search and the neighbour, force_icp replaces the trimmed code by the override, and skip_trim skips both trim windows and takes the icp override.

## Lock detection

The lock detector works on the difference between a count of reference edges and the synchronised fb count. It is armed when the detector is released. Lock is declared when the difference stays within one count of its value at the start of a 1024-cycle window, and any larger step restarts the window with a new baseline. One count of jitter is allowed because fb's edge lands on the reference edge in lock, where the synchroniser may see either value.

Once lock is declared, the baseline is kept from that moment, and loss of lock is a drift of two counts from it. A fresh baseline every window would pass a loop that slips 0.8 count a window (2.5 MHz short at a band edge, a slip every 12.8 µs), because no single window moves by two (design review, T4). On a slip, lol is set, lock falls and the sequencer returns to ACQUIRE with a new window and a new relock timeout.

lol is sticky. It is cleared by writing clear_lol, or by en.

## Loss of reference

refmon raises ref_lost about 30 ns after the last reference edge and releases it about 1 ns after the first edge back. ref_lost clears lock asynchronously and sets lol through an asynchronous load, in every state and without a reference clock. It also forces pfd_rst high at once, so the filter keeps its charge through the gap and the loop resumes near its lock point.

A gap flag, set by ref_lost and cleared once the synchroniser has passed it on, tells the sequencer that a gap happened. Counts in flight are then spoiled, so a calibration starts again from START, and a loop in ACQUIRE or LOCKED starts a new lock window and timeout with its codes unchanged.

## Standby

Standby keeps band and icp, turns off the oscillator, divider, buffers and pump, and holds the filter at 01. vcm stays up because the bias cell follows en alone, and cmfb_en stays high so that the pump's CMFB output does not float (design review, T5). Leaving standby restarts the oscillator, waits 16 cycles and releases the loop with the held codes. A standby that interrupts a calibration ends in a full calibration.

If lock is not declared within the relock timeout (register 0x6, default 16 µs), the sequencer falls back to a full search. The timeout counts from the release and never goes below 13 µs, the 10.24 µs lock window plus 2 µs rounded up, because a shorter one would send every wake into a search.

## Reset

en low resets every register asynchronously, through a reset synchroniser whose release follows two reference edges. The gap flag and lol take en directly, so that ref_lost can set lol while the synchronised reset is still held for want of a reference. The fb counter shares the synchronised reset, and needs no synchroniser of its own because div_rst_n holds fb low while the reset releases.

## Registers

Writes take effect on the reference edge with reg_we high. Reads are registered, so reg_rdata shows the addressed register one cycle after reg_addr changes. Unused addresses read 0 and ignore writes.

| Address | Register | Bits | Access | Reset |
|---|---|---|---|---|
| 0x0 | control | 0 force_band, 1 force_icp, 2 skip_trim, 3 clear_lol (write 1, reads 0) | rw | 0x00 |
| 0x1 | band override | 2:0 | rw | 0 |
| 0x2 | icp override | 2:0 | rw | 4 |
| 0x3 | search window, log2 of reference cycles; 4 to 12, values outside taken as the nearest | 7:0 | rw | 8 |
| 0x4 | trim window, log2 of reference cycles; 4 to 12 as above | 7:0 | rw | 11 |
| 0x5 | trim target, chord counts at which code 4 is right | 7:0 | rw | 35 |
| 0x6 | relock timeout in µs, values below 13 taken as 13 | 7:0 | rw | 16 |
| 0x8 | status | 0 lock, 1 lol, 2 ref_lost, 3 cal_fail, 7:4 state | r | |
| 0x9 | band found | 2:0 | r | 0 |
| 0xA | icp found | 2:0 | r | 0 |
| 0xB | last count, low byte | 7:0 | r | 0 |

## Cold lock and relock timing

With the default windows, a cold lock takes these reference cycles:

| Step | Cycles |
|---|---|
| bias wait | 128 |
| oscillator start and hold settling | 160 |
| band search, 3 × (8 + 256 + 6) | 810 |
| trim, 2 × (160 + 2048 + 6) | 4,428 |
| trim of the neighbour, when tried | 4,428 |
| choice, return to vd = 0 and release | 162 |
| lock window from the release | 1,031 |

In the logic bench the cold lock took 6,719 cycles (67.2 µs) at ss and ff and 11,148 cycles (111.5 µs) at tt, where the neighbour was trimmed (`signoff sim signoff/qpll.toml logic --corner tt`, 2026-12-20, model). A relock from standby at tt was declared 1,049 cycles after standby fell, and the model's phase error was within 20 ps after 136 cycles (1.36 µs) in the same run. The lock flag always needs the full 10.24 µs window, so it comes well after the loop has settled.

## Verification

The logic bench (`python3 -m pirouette.logicbench`) runs two simulations in Icarus Verilog 13. The cocotb bench (tests/logic/scenarios.py) closes the controller's loops around the phase-domain model. Each reference cycle it reads the controller's outputs just after the edge, when they hold for the cycle that follows, calls the model's advance for that cycle and drives fb with the returned edges (high for 5 ns). A refmon stand-in raises ref_lost 30 ns after the last reference edge. The tuning curves are the committed fits of tt, ss and ff (tests/cases). In every cycle of every scenario the bench checks that the outputs are known and that pfd_rst is high and cp_en low whenever hold is not 00 (design review, R7). Band and pump code are checked against the curves: the chosen band's lock point must be within 0.05 V plus one count of the nearest band's, and the code must be one that one count either way of the ideal chord would give.

Scenarios that do not depend on the trim resolution use a trim window of 512 cycles with a target of 9, and their descriptions say so. The cold starts use the default windows.

| Scenario | What it does | Checks |
|---|---|---|
| cold_start_tt, _ss, _ff | cold start on each corner's curves | lock, band and code against the curves, phase error within 20 ps, status register |
| band_edge | target 10 MHz below, on and 10 MHz above the frequency at vd = 0 of each band from 1 to 7 (tt), search window 256; lock awaited at band 4 only | band nearest vd = 0 in all 21 cases, neighbour trimmed in the first case of each band only |
| end_bands | lock points at −0.18 V in band 0 and +0.18 V in band 7 | calibration succeeds, band, lock |
| cal_fail_lock_point | oscillator 40 MHz short at the top of band 7 | cal_fail, no lock, loop held |
| cal_fail_trim_code | trim target 255 | cal_fail, no lock, loop held |
| slow_slip | band 4 forced with its top 2.5 MHz short (0.8 count a window) | no lock, or lol within four windows of lock |
| drift | lock, then a drift of −5 MHz/µs | lock held while tracking, lol within 10 µs of the rail |
| reference_gap | 1 µs gap in lock | lock low and lol high as ref_lost rises, lock back with the same codes and no search, clear_lol |
| reference_absent | en high with no reference for 3 µs, then the reference starts | reset outputs with lol high, then lock |
| standby_relock | 2 µs of standby in lock | standby outputs, relock from the held codes, no search |
| standby_reference_gap | 1 µs reference gap inside 3 µs of standby | lol set in standby, standby kept, relock from the held codes |
| standby_fallback | oscillator moved 120 MHz during standby, timeout register 5 µs | fallback between 12.24 and 13.6 µs, new band, lock |
| registers | reset values, write and read back, read-only and unused addresses | register contents |
| reset_mid_search | en falls 3 ns after an edge during the search | reset outputs before the next edge, lock after en returns |

The reset test (tests/logic/reset_tb.sv) counts output bits that are x or z at 42 checkpoints: en low from an unknown power-up state, en high without a reference and with ref_lost raised, en released mid-cycle with the reference running, every register address read, and en low while running.

Results of `signoff sim signoff/qpll.toml logic --corner tt` on 2026-12-20 (model):

| Figure | Value |
|---|---|
| failures | 0 |
| scenarios | 16 |
| reset_unknown_bits | 0 |
| CPU time of both simulations | 61.3 s |

A pytest case (tests/logic/test_synthesis.py) runs a generic yosys synthesis with read_slang and fails on any error, latch or problem that `check` reports. The controller maps to about 4,300 generic gates and 350 flops. The planted fault (tests/faults/logic_window_baseline.patch) renews the baseline every window once lock is declared, and the slow_slip scenario catches it (failures = 1, `python3 -m pirouette.logicbench` on a patched copy of the tree, 2026-12-20).

## Design failures

- **Two asynchronous controls on one flop.** lol and the gap flag were first written with an asynchronous reset from en and an asynchronous set from ref_lost. yosys's read_slang refused the process ("multiple asynchronous loads unsupported"). Both flops now take a single asynchronous load, active while en is low or ref_lost is high, that loads en. refmon holds ref_lost low while en is low, so the load gives 0 under reset and 1 on a gap.
- **Drift check aimed at the wrong moment.** The first drift scenario expected lol within four lock windows of lock. At 2 MHz/µs the loop was still tracking inside the band then, and the check failed on a correct design. The drift is now 5 MHz/µs, lock must hold while the loop tracks, and lol must rise within 10 µs of the rail (it rose after 427 cycles).

## Open points

- The pump has one enable, so cmfb_en has nothing to drive yet. The pump's CMFB amplifier needs its own enable in the cp leaf, tied to cmfb_en in the core level, or it floats in standby as the design review found (T5).
- The lock point comes from a straight line through the two trim counts. Against the fitted curves it reads between 0.19 V low (ss, positive vd) and 0.16 V high (ff) over ±0.65 V (computed from the committed tuning curves, 2026-12-20), so the ±0.56 V limit of the calibration check is applied to that estimate. A third trim count at vd = 0 and a quadratic would halve the error at the cost of 20 µs a band.
- The model holds no static phase offset, so the bench's 20 ps limit in lock checks only that the loop settled.
