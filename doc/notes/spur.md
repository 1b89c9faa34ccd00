# Reference spur

The reference spur comes from the ripple that the detector and pump leave on the control lines in lock. The spur bench (`python3 -m pirouette.spurbench`) holds the front end in lock at the corner's lock point and converts the ripple of vd into sidebands with the oscillator gain simulated at the same corner. The figures under Results and CPU come from the schematic with the extracted varactor-and-bank cell, which the bench holds in both tanks, in runs of 2026-12-21. The older entries under Design failures come from schematic runs of 2026-12-20.

## Bench

The bench has the pfd, cp, lf and bias leaves and both varactor banks with varbias, connected as in the core. The tank sides of the banks sit at vcm, as in the settling run, and the other bias outputs end in diode loads. The codes come from static levels through kit buffers. The wire loads are those of the core.

- The reference is a 100 MHz pulse with 100 ps edges behind 50 ohm.
- fb comes from a cmos_div2 stage and the divider's own output stage (divider_output in spice/divider.spice, the last flip-flop and its kit buffer). A 400 MHz clock through 50 ohm and a kit buffer drives them, and its delay sets the phase of fb.
- The band and lock point are those of the iq bench (band 4 at vd = -0.13 V at tt, band 5 at +0.14 V at ss, band 2 at -0.06 V at ff).
- Five 12 ns runs of the oscillator level give the pump code and Kvco. The runs at vd = -0.3, 0 and +0.3 V give the code that the trim picks for Icp·Kvco = 250 uA × 90 MHz/V, and the runs at the lock point ±50 mV give Kvco.

The pump's CMFB output slews at about 1 V/us, so a run that starts from preset lines must preset it too. An operating point with the detector idle and vd held by a floating source gives the settled line voltages and CMFB output, and every transient starts from them.

The divider is released at 5.5 ns, between two divider clock edges so that its preset stages give fb on the reference grid, and the detector at 21 ns, and each locked run lasts 9 reference cycles after that (111 ns) with a 20 ps maximum step. The last 6 cycles give the drift of vd (slope of its cycle means) and its ripple.

## Phase search

A short run first measures the delay from the divider clock to fb at the detector pin. It holds only the paths of ref and fb with the detector as their load, because the pump, filter, banks and bias do not reach those nets. The locked runs are then placed by skew at the pins, and the search ends on a run whose drift is below 4 mV/us (1 to 2 ps of detector offset), or on two runs no more than 5 ps apart whose drifts have opposite signs. The bench fails when neither happens within 5 runs.

- At tt, ss and ff the first runs go where the full search below ended on this tree (BALANCE_SKEWS in the bench). At tt and ss that is one run, and at ff it is the pair either side of the balance point, because the drift changes by about 7 mV/us a ps there and no single placement is sure to meet 4 mV/us.
- A corner without an entry of its own starts from the entry of its process, and one with neither from 35 ps and 5 ps ahead of the reference. That is the full search.
- Further steps interpolate between the nearest runs on either side of zero drift once there are such, and otherwise go through the two runs nearest zero drift. After a single run the step follows a slope of 4 mV/us a ps.

BALANCE_SKEWS holds each skew as clock shift plus divider delay. The runs read about 0.25 ps further ahead at the pins, because the delay run times the first fb edges before the detector starts. When the pump, detector or divider changes, the first run may no longer hold the lines, and the search then goes on with secant steps. The figures stay measured and only the run count grows. To set an entry again, we empty it, which makes the bench run the full search at that corner, and enter where that search ended.

With the relock change's divider and bias cell the first run at tt and at ss drifted by 4.39 and 4.25 mV/us, just past the end rule, and each search took a second run (clean-clone CI run of commit 99ecfcf, 2026-12-22). The entries now hold where those searches ended, −17.76 ps at tt and −25.20 ps at ss, and the bench ends on its first run there with −80.75 dBc at tt and −74.59 dBc at ss (`signoff sim signoff/qpll.toml spur --corner tt`, and ss, 2026-12-23, schematic with the extracted bank), against −80.59 and −74.64 dBc from the second runs of the CI run. The ff pair still ends that corner's search.

## Measurement

The ripple amplitude at the reference frequency and its second and third harmonics comes from the Fourier integral of vd over the last 6 cycles, after the drift found from the cycle means is taken out. The integral is exact for the straight segments between the simulator's time points, so the short pump pulses are not aliased and the DC level of vd does not leak into the harmonics. Each tone of amplitude A at n times the reference frequency gives a sideband of Kvco·A / (2·n·fref) relative to the carrier (narrowband FM), and spur_dbc is the highest of the three. Where the search ends on two runs, it is the higher of their figures.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| Reference spur, worst harmonic (dBc) | -72.88 | -73.95 | -73.77 |
| Harmonic | 1 | 1 | 1 |
| Ripple of vd at 100 MHz (mV) | 0.528 | 0.527 | 0.531 |
| Kvco at the lock point (MHz/V) | 85.98 | 76.14 | 77.08 |
| Pump code | 3 | 4 | 4 |
| Time from ref to fb at the pins when the lines hold (ps) | -19.24 | -25.22 | -7.95 |
| Drift of vd in the run that gives the figure (mV/us) | -3.87 | -1.99 | -3.37 |
| Delay from divider clock to fb (ps) | 874.4 | 1215.7 | 688.5 |
| Locked runs | 2 | 1 | 2 |

These come from `signoff sim signoff/qpll.toml spur --corner tt --out build/s28/spur-new2-tt` (and ss, ff), schematic with the extracted bank, 2026-12-23. At tt and ff the search ends on two runs on either side of the balance point, and the bench reports the worse of the two. The first runs start where the search ended on the pump before its common-mode feedback was changed (BALANCE_SKEWS), and the search took one more run at tt.

The limit is -45 dBc, and the worst corner has about 28 dB of margin. At the balance point the up and dn pulses carry nearly equal charge, and the differential pump cancels most of it before it reaches C2.

The ripple is not smallest where the drift vanishes. At tt it was 0.16 mV at -15.7 ps (drift +14 mV/us) and 0.42 mV at -19.2 ps (drift -3.2 mV/us), and at ff 0.18 mV and 0.53 mV at -5.3 ps and -8.1 ps. The spur figure therefore moves by 2 to 3 dB across the window that the end rule accepts, and it follows the run that ends the search, not only the balance point.

The offset at which the lines hold is the detector's static phase offset with the divider's own fb edge, the effect that the loop note describes for the whole transistor loop.

## Tuning CMRR at the pump's common mode

The vco bench reads tuning_cmrr with the control lines driven by sources that follow the bias leaf's vcm. In lock the pump's triode common-mode feedback sets the lines' common mode instead, and varbias centres the varactor biases on vcm, so a common mode away from vcm raises the common-mode gain (about 0.3 MHz/V a mV). The spur bench therefore reads the CMRR again in the lock band with the lines where the pump holds them (row tuning_cmrr_pump_cm).

- After the phase search, one locked run of 331 ns at the balance point writes v(vcm) beside the lines. The locked common mode is the mean of (vctp + vctn)/2 - vcm over its last 6 reference cycles. The CMFB output takes about 200 ns at ss to settle once the detector starts, and the 111 ns runs of the search read the common mode 3 to 10 mV high (printed as cm_short_mv).
- Operating points of the preset deck (band and pump code of the lock, detector idle, vd held by the floating source) give the common mode at each vd of the vco bench's CMRR points (0, +/-0.28 and +/-0.56 V). Each is its own deck, run two at a time beside the long locked run, because each needs its nodeset at its own vd and `alter` cannot move a nodeset.
- The offset at each vd is the common mode of its operating point plus the difference between the locked run and the operating point at the lock point.
- The vco bench's differential points and its common-mode run (vcobench.gain_points) then run in the lock band with both line sources moved by the offset at each vd, in the bench's folder pump_cm. The holds of the common-mode run are left as they are. Without an offset the vco bench writes the same decks as before.

The bench prints cmrr_pump_cm_db (the worst over the five points), cm_lock_mv, cm_short_mv, and cm_low_mv and cm_high_mv (the smallest and largest offset used), and writes pump_cm.csv with the offset and both gains at each vd.

### Results

From `signoff sim signoff/qpll.toml spur --corner tt --out build/s28/spur-new2-tt` (and ss, ff), schematic with the extracted bank, 2026-12-23:

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock band, pump code, lock point (V) | 4, 3, -0.13 | 5, 4, +0.14 | 2, 4, -0.06 |
| Locked run of 331 ns, cm_lock_mv | +0.50 | +0.02 | +0.43 |
| Runs of the search, cm_short_mv | +3.43 | +10.31 | +1.75 |
| Offsets used at vd = 0, +/-0.28, +/-0.56 V (mV) | +0.17, +1.52, -0.97 | -0.50, +1.34, -1.80 | +0.33, +2.36, +3.67 |
| cmrr_pump_cm_db | 29.7 | 34.2 | 32.0 |
| Point that sets it (V) | +0.56 | -0.56 | 0 |

The gains at each point (pump_cm.csv of the same runs):

| vd (V) | tt Kdm, Kcm (MHz/V) | ss Kdm, Kcm (MHz/V) | ff Kdm, Kcm (MHz/V) |
|---|---|---|---|
| -0.56 | 56.60, -0.724 | 72.59, +1.408 | 40.75, -0.094 |
| -0.28 | 78.16, -0.189 | 90.10, +1.202 | 61.43, -1.073 |
| 0 | 88.71, -0.656 | 85.16, -0.122 | 80.41, -2.028 |
| +0.28 | 83.98, +0.432 | 64.00, -1.034 | 87.61, -1.160 |
| +0.56 | 68.62, +2.241 | 40.04, -0.027 | 83.91, +0.008 |

- The operating points are symmetric in vd to the printed digit at every corner.
- The vco bench with the lines at vcm gives 30.8, 31.1 and 30.9 dB (oscillator note, Three tuning points a band), so the row reads within 1.2 dB of it at tt and above it at ss and ff.
- Every spur figure of the runs that end the search is that of the search alone. The spur figures of these runs are -72.88, -73.95 and -73.77 dBc (Results, above).

The added runs are five operating points, the 331 ns locked run (about 80 s of analysis at ss), the differential deck of 10 points of 12 ns (43 to 50 s) and the common-mode run of 160 ns (63 to 73 s). The bench took 312.4, 280.6 and 325.0 s of ngspice CPU at tt, ss and ff, against 85.2, 90.8 and 135.5 s without the row.

## CPU

We timed the bench as it stood before this change (the previous bench below) with `signoff sim signoff/qpll.toml spur --corner tt` and then ss and ff, one corner after another with one worker and so one ngspice process at a time, while other benches shared the 8 cores (2026-12-21). The block costs and the settings below come from copies of its decks at tt made the same day. CPU seconds inflate with that load by up to a third, so we compare runs by time points and Newton iterations (ngspice `rusage all`) and give CPU seconds as measured.

| Corner | Bench | Search runs | Time points of the locked runs | Newton iterations | Locked runs (s) | Oscillator runs (s) | Whole bench, user and system (s) |
|---|---|---|---|---|---|---|---|
| tt | previous | 4 | 24,821 | 93,138 | 483.7 | 91 | 688 |
| tt | present | 1 | 6,210 | 23,253 | 91.9 | 72 | 190 |
| ss | previous | 3 | 18,583 | 69,705 | 338.8 | 113 | 536 |
| ss | present | 1 | 6,187 | 23,170 | 102.0 | 70 | 198 |
| ff | previous | 3 | 18,605 | 74,138 | 384.9 | 115 | 606 |
| ff | present | 2 | 12,418 | 49,413 | 222.4 | 67 | 319 |

The locked column is ngspice analysis time and the oscillator column the wall time of the five oscillator runs. The last column is the user and system time of `signoff sim` for the previous bench, and of the bench module alone for the present one, called with the header and netlist of those runs (signoff's own share of a `signoff sim` run was under 10 s). Every run that the two benches share gave the same time points, iterations and waveforms to the last digit, and the same run took 85 to 123 s of analysis in different runs, which is the spread that load gives.

The bench now takes 3.2 and 3.3 CPU minutes at tt and ss and 5.3 at ff, where the close pair needs two locked runs. Those two runs are 70% of the bench at ff, and no setting we tried made a locked run cheaper without moving the figures, so ff stays above 4 CPU minutes.

### Where the time went

- **Search runs.** The previous search started at 35 ps and 5 ps ahead of the reference, 15 to 30 ps from the balance point, and needed one or two secant steps after them (4 runs at tt, 3 at ss and ff). Each run cost 103 to 130 s of analysis. Starting from the recorded balance removes two or three runs a corner.
- **Time points.** A locked run has 6,187 to 6,210 time points, and 83% of them (5,146 of 6,210 at tt) sit at the 20 ps maximum step. The others fall on the reference, clock and fb edges. A point takes 3.7 to 4.0 Newton iterations and about 5 ms an iteration.
- **Reading the deck.** Every ngspice run of the full deck spent about 12 s of CPU reading and expanding the kit netlists before its analysis. With `skywaterpdk` set in each run folder this takes 5.2 s, and the oscillator and locked waveforms are identical to those without it.
- **Delay run.** It took 40 s of analysis on the full deck and now takes 6 s on the ref and fb paths alone. The delay read the same to 0.05 ps (696.94 ps at tt).
- **Oscillator runs.** The five 12 ns runs at a 5 ps step (2,408 points each) take 13 to 25 s each and are now the largest share at tt and ss. Cut short, they read a different Kvco (see Design failures), so they stay as they are.

The cost of a point by block was read from 12 ns copies of the full deck at tt (670 time points, `rusage all`), each with one block left out:

| Left out | Equations | Newton iterations | Analysis (s) | Reading the deck (s) |
|---|---|---|---|---|
| nothing | 3,297 | 2,208 | 11.8 | 11.8 |
| both extracted banks | 2,553 | 2,208 | 7.3 | 6.7 |
| pump | 2,750 | 2,208 | 8.8 | 9.0 |
| detector, divider stages and clock buffer | 2,150 | 1,345 | 6.4 | 6.9 and 9.1 |
| bias and its diode loads, replaced by sources | 3,062 | 2,211 | 11.4 | 7.6 |

- The extracted banks carry 38% of the cost of an iteration, mostly their 16 varactors, whose charge is a behavioural expression, and their 744 equations.
- The pump carries about a quarter. Its wide devices are single multi-finger instances, so their width costs nothing, and the cost is its 81 transistors with their internal nodes.
- The flip-flops of the detector and the divider stages cost about 12% of an iteration, but their edges set the iteration count, which falls from 3.3 to 2.0 a point without them.
- The bias costs 4%.
- The kit's transistor models carry internal body nodes (rbodymod = 1) besides their series nodes, which is why the banks and the flip-flops weigh more than their device count.

The reading column gives the CPU time of ngspice reading the deck without the kit switches, with the detector and the divider stages left out in turn.

### Options and settings tried

| Setting, on the run that ends the search at tt (shift -715.82 ps) | Time points | Rejected | Iterations | Analysis (s) | Skew (ps) | Drift (mV/us) | Ripple at 100 MHz (mV) | Spur (dBc) |
|---|---|---|---|---|---|---|---|---|
| 20 ps maximum step, as the bench | 6,210 | 0 | 23,253 | 123.3 | -19.17 | -3.21 | 0.418 | -74.91 |
| 50 ps and trtol = 1 | 4,905 | 886 | 20,138 | 91.9 | -16.87 | +8.31 | 0.073 | -90.10 |
| 100 ps and trtol = 1 | 4,549 | 979 | 19,143 | 93.3 | -16.43 | +5.47 | 0.080 | -89.31 |
| 20 ps with device bypass | 6,210 | 0 | 23,319 | 106.8 | -19.23 | -1.43 | 0.395 | -75.40 |
| 20 ps, divider and detector released 10 ns earlier (101 ns) | 5,652 | 0 | 21,317 | 110.3 | -19.17 | -2.83 | 0.418 | -74.91 |

None of these was kept (see Design failures). The analysis times in this table were measured under similar load within 35 minutes of each other. KLU (`.options klu`) gave the same points and figures and spent 14.2 s in factoring and solving against 15.9 s with the default solver on the same run, which is not worth a change of solver.

### Q bank copied from the I bank

The bench now simulates the I bank alone and copies its pin currents into the same nodes as the
Q bank's load (loopbench.bank_pair, described in the loop note under Q bank copied from the I
bank). The copy is exact while both banks share every node and mismatch is off, as at every
corner of this bench. The preset operating point keeps both instances, so that gmin stepping
takes the path it took before. The locked deck has 2,680 equations against 2,767.

We ran `signoff sim signoff/qpll.toml spur --corner CORNER --out build/signoff/spur-CORNER`,
each followed by the same command on an unchanged worktree of commit 115f373 (2026-12-21, load
average about 3 to 5 on 8 cores).

| Corner | Locked runs | Time points | Iterations before and after | Locked runs before and after (s) | spice_cpu_s before and after |
|---|---|---|---|---|---|
| tt | 1 | 6,210 | 23,454 and 23,469 | 29.3 and 23.9 | 59.0 and 52.7 |
| ss | 1 | 6,187 | 23,276 and 23,278 | 27.5 and 27.3 | 59.1 and 59.0 |
| ff | 2 | 12,418 | 49,901 and 49,901 | 58.0 and 50.7 | 91.5 and 83.6 |

spur_dbc, kvco_mhz_per_v, offset_ps and the divider delay read the same at every corner. The
ripple moved from 0.4182 to 0.4183 mV at tt and the drift from -3.21 to -3.211 mV/us at tt and
from -3.563 to -3.562 mV/us at ss, which is the last printed digit. The locked runs took 0 to 18%
less CPU, which is within the scatter that the load gives, so the saving is about a tenth of a
locked run.

## Design failures met

- **Common mode of the lines.** The first version preset only vctp and vctn. The CMFB output then started from the value that the operating point gives with the lines forced, and the common mode of the lines rose to 1.08 V and stayed there for the 240 ns of the run (tt). The preset operating point described above fixed it.
- **Ripple away from the balance point.** With fb 3 ps behind ref at tt (before the kit buffer on fb), vd drifted by 109 mV/us and its ripple was 37 mV peak to peak, 8.5 mV at 100 MHz, close to the limit (-47.1 dBc with 104 MHz/V). At the balance point it is 0.14 mV. The search must therefore reach the balance point before the ripple is read.
- **Search from fixed clock shifts.** A first search started from two fixed clock shifts. At ss the flip-flops are slower, the first two runs put fb 170 and 230 ps behind ref, 260 to 320 ps from the balance point, the drift was far from linear there, and the search needed all 5 runs (347 s of CPU). Timing the divider first, and starting from skews near the balance points found at tt, ss and ff, brought every corner to 3 or 4 runs. Once runs lie on both sides of zero drift, the secant now interpolates between them, because extrapolating from two runs on one side overshot at tt.
- **Time step.** With a 50 ps maximum step the skew at the pins read 12 ps later than with 20 ps. Between 20 ps and 10 ps the skew moved by 0.6 ps and the ripple at 100 MHz by 1.5 dB at -72 dBc (tt, earlier fb driver without the kit buffer), so the bench uses 20 ps.
- **Operating point.** The preset operating point overflowed the varactor model's cosh during gmin stepping (tt with noopiter, ss without it), although it converged. It now starts Newton from a nodeset at the lock point, and the bench accepts that one message only when the stepping has completed and the values are printed.
- **Steep balance at ff.** With only the drift limit as the end of the search, ff missed 4 mV/us in 5 runs, because the drift changes by about 13 mV/us a ps near the balance point. The close pair on either side now ends the search.
- **Larger maximum step.** With a 50 ps or 100 ps maximum step and trtol = 1, so that the truncation error still shortens the steps on the edges, a locked run at tt had 21% and 27% fewer time points (plus 886 and 979 rejected ones) and took 25% less analysis. The skew at the pins moved by 2.3 and 2.7 ps, the drift changed sign and the ripple fell by 15 dB, so the bench keeps 20 ps and the default trtol.
- **Device bypass.** `.options bypass=1` cut the load time of the same run by 18%, but the drift moved from -3.21 to -1.43 mV/us and the second and third harmonics by 10%. The drift decides where the search ends, so bypass is not used.
- **Earlier release.** Releasing the divider and the detector 10 ns earlier (at 3 ns and 11 ns, runs of 101 ns) saved 9% of the time points and left skew and ripple as they were at tt. The drift of the run that ends the search moved from -3.21 to -2.83 mV/us at tt and from -3.56 to -4.24 mV/us at ss, past the 4 mV/us of the end rule, and ss then needed a second run at another skew. The releases stayed at 13 ns and 21 ns then. The divider's release moved to 5.5 ns with the relock change's preset divider.
- **Shorter oscillator runs.** Read from the 12 ns records cut short, Kvco moved by 0.6% at tt and 2.0% at ss when the window ended at 10 ns, and by 7% at ss at 9 ns. The oscillator runs keep 12 ns and their 3 ns window.
- **Model check skipped.** `ng_nomodcheck` took another 0.8 s off reading the deck, but at ff every oscillator waveform changed, and Kvco read 77.21 MHz/V against 77.22 and the drift of the last run -6.13 mV/us against -6.22. The kit's BSIM4 check sets A2 to 1 and A1 to 0 where A2 exceeds 1 at ff, and the switch skips that check too. The bench sets `skywaterpdk` alone.
- **Fewer cycles in a locked run.** The drift is read from cycle means and still decays during the run. Over the 6 cycles ending 10 ns earlier, the run that ends the search at tt read -4.86 mV/us instead of -3.21, and the runs 15 to 35 ps from balance read about a third more. The end rule would then judge a different drift, so the runs keep 9 cycles.

## Open points

- The bench runs at the three sign-off corners only. It has not been run with mismatch or at the crossings. A run with mismatch must keep both bank instances.
- The ripple depends on the pump's leak and offset, which the pump rework may change, so the figures hold for the pump and detector netlists of these runs.
- tuning_cmrr_pump_cm rests on the pump's common mode in lock, so it must be read again after any change to the pump's common-mode feedback, the bias leaf's vcm or varbias.
- The long locked run starts from the preset deck's operating point. A bench whose lines start elsewhere would need it longer.
