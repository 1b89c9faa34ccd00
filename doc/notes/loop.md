# Closed loop

## Two runs in place of one

The whole core on transistors (about 700 devices with the kit cells) runs at about 20 ms a time
point in ngspice on one thread. At the 6 ps step that the 3.2 GHz oscillator needs, that is
about 3.3 s of CPU for each simulated nanosecond. We measured it on the first integrated core at
tt: 120 ns of free run took 395 s over 20,180 time points (3.5 Newton iterations a point, 69% of
the time in device evaluation). A settled phase step needs about 1.3 us, so one corner would take
about 75 minutes, well over the 30 minutes a corner that the sign-off allows. KLU and device
bypass gained 7% and 15% on a 20 ns run.

The loop bench therefore uses the two-run form of the specification at every corner:

- Calibration. The controller's own algorithm runs on the transistor oscillator level at the
  corner: each band at vd = -0.3 V and +0.3 V, the band whose lock point is nearest vd = 0, and
  the pump code that puts Icp·Kvco on 250 uA × 90 MHz/V. A third point at vd = 0 gives a
  quadratic tuning curve for the chosen band.
- Settling run. Bias, monitor, detector, pump, filter and both varactor banks are transistors.
  The oscillator and divider follow the fitted curve (spice/settling_core.spice). The loop is
  released in phase at the calibrated lock point and a 1 ns reference step follows three cycles
  later. The rows lock_typical and lock_corners come from this run.
- Transistor run. Every block is transistors, started at the calibrated lock point with the
  reference 300 ps ahead of fb for ten cycles. Each fb period must hold 32 oscillator cycles,
  and the pump must raise vd. The project's own rows lock_count and lock_correction hold these.

`make loop-full` runs the whole closed loop on transistors with the same step at tt, outside CI.
Its first run, on the first-cut pump and filter (before the regulated cascodes, the 4 um steering
switches and the smaller C2), took 3,458 s of analysis over 197,595 time points after a 164 s free
run (loopbench --full, tt, 2026-12-20, schematic). The loop locked with exactly 32 oscillator
cycles in every fb period and recovered from the 1 ns step, but it held a static error of -72 ps
over the last 20 cycles, where the settling run of the same blocks held -30 ps. The two runs
differ in the oscillator, the divider's fb edge and the varactor ports, which see the tank swing
only in the whole core. The second run, on the present blocks (regulated cascodes, 4 um switches,
smaller C2), took 4,566 s over 207,681 time points with its free run (loopbench --full, tt,
2026-12-20, schematic). It locked with 32 cycles in every fb period and held 61.3 ps over the last
20 cycles, against 19.4 ps in the settling run, so the whole loop on transistors does not yet meet
the 20 ps of the lock rows (doc/plots/lock_full_tt.png).

## Failures met

- The settling run first took ten Newton iterations a step. Its phase integrator put the
  oscillator frequency in amperes on a 1 F capacitor, so gigaamperes sat in the matrix beside
  the pump's microamperes. Scaling it to picoamperes per hertz on 1 pF brought it to 2.7
  iterations a step.
- Direct Newton iteration at the operating point overflowed the varactor model's cosh
  ("3869.04 out of range for cosh"). ngspice recovers through gmin stepping, but the log then
  carries an error line, which the bench rightly treats as a failed run. The decks set noopiter,
  so gmin stepping starts at once.

## Static phase offset

The lock rows hold the worst phase error at the detector's input pins over the last 20 cycles, so
a static offset counts in full. The pump pulls vd towards zero through its output conductance and
through charge sharing on the steered tail nodes, and the loop answers with an offset that grows
with the lock point's vd. Three attempts are recorded, each as the settling run at tt (band 4,
pump code 3, lock point vd = -0.16 V, schematic, 2026-12-20):

| Attempt | Pump | Hold error at tt (ps) |
|---|---|---|
| 1 | first cut, plain PMOS cascodes, 8 um steering switches | 30.2 |
| 2 | regulated PMOS cascodes (doc/notes/frontend.md) | 23.7 |
| 3 | regulated cascodes and 4 um steering switches | 19.4 |

At ss and ff the calibrated lock points lie near vd = 0 (+0.01 V and +0.10 V). Attempt 2 held
3.1 ps and 6.9 ps there and attempt 3 held 3.0 ps and 0.6 ps (signoff sim loop, ss and ff,
2026-12-20). Attempt 3 meets the tt row with 0.6 ps to spare, which is no margin for the mismatch
or the extracted bank that are still to come.
