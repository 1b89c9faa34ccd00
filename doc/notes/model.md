# Phase-domain model

The loop model (pirouette/model.py, with the noise part in pirouette/noise.py) describes the charge-pump loop as the controller and the transistors see it. It is fitted at each corner by the blocks bench (pirouette/blocksbench.py), which measures the blocks through the corner's header and netlist, fits the model and runs it. Every figure in this note is a model figure unless it says otherwise, and every run was made on 2026-12-20 on the schematic (no block is drawn yet).

## Equations

The pump is differential, so an up pulse raises vctp and lowers vctn by the same charge. We hold the filter in differential form: vd across C2 and the C1 voltage of one half, driven by 2 Icp. One half of the filter is R1 in series with C1, with C2 across both, so

- the half impedance is Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)), with Cs = C1 C2 / (C1 + C2);
- the open-loop gain is G(s) = 2 g Icp Z(s) Kvco / (s N) e^(-s Tref/2), where g is the pump's charge gain in lock-sized pulses against the code current (code + 1) x 50 uA, Kvco is the local slope at the lock point in Hz/V of vd, N = 32, and the exponential is the detector's sampling lag;
- bw is the -3 dB frequency of the jitter transfer G / (1 + G) above any peaking, not the crossover;
- the phase margin is 180 degrees plus the phase of G at |G| = 1, with the sampling lag included.

The cycle-by-cycle loop (PhaseDomainLoop) solves the filter in closed form between edges. The total charge C2 vd + C1 vc1 grows with the pump current, and the difference vd - vc1 relaxes towards i R1 Cs / C2 with the time constant R1 Cs. The oscillator phase is the integral of the band's tuning curve over vd(t), taken by six-point Gauss quadrature on each segment, and an fb edge is placed where the phase reaches the next multiple of 32 cycles (16 after a divider release). The detector is a tri-state machine on these edges, so missing reference edges and cycle slips behave as on silicon. Hold codes 1 to 3 pull vd and vc1 towards 0, +step and -step with the hold time constant, and vd outside +/-0.7 V is clipped.

The controller's interface to this loop (TuningCurves, LoopParameters, Controls, PhaseDomainLoop.advance) is the one the logic bench closes its loops around.

## Controller algorithm in the model

The model runs the controller's sequence on counts of its own fb:

- band search: three windows of 256 cycles with vd held at 0, MSB first, keeping a bit while the count is at most the window;
- trim: counts over 2048 cycles at vd = -step, 0 and +step of the hold (one count is 1.5625 MHz), a quadratic through the three counts, the lock point where it reaches 2048, and the code (code + 1) = target / D, where D is the quadratic's slope at the lock point over two held steps (in counts);
- the neighbouring band is trimmed too when the lock point lies beyond half a band step, and the nearer lock point is kept;
- cold acquisition runs the cycle-by-cycle loop to 20 ps of phase error held for 20 cycles after the controller's 100 cycles of pump lead;
- relock from standby starts the same loop from the held lock point at the controller's release, as described under Relock from the held lock point.

A trim on the chord between the two held points alone (the first version) left the ss bandwidth spread from 2.4 to 6.1 MHz over the accepted lock points on the netlists of the first runs, because the ss tuning curve bends by about -31 MHz/V² and the local gain at the edge of the band falls to 59 MHz/V. The slope at the lock point removes most of that spread. What is left comes from the 50 uA code steps (12 to 33% a step), from count resolution (the three counts give the local slope to about 3 counts in 35 at ss) and from lock points at ss whose local gain asks for a code above 7.

## Fitting at a corner

The blocks bench makes these runs at the corner that signoff hands over. Benches share no results, so nothing is taken from the oscillator or loop benches.

| Run | Blocks | What it gives |
|---|---|---|
| calibration | oscillator level, transients of 12 ns at the controller's points (5 or 6 at tt, ss and ff) | vd = 0 of the bands that the search visits, vd = -0.3 and +0.3 V of the band it finds (and of its neighbour when that lock point lies beyond 0.15 V), vd = 0 of the chosen band's neighbours; a quadratic for each band with three points |
| filter | bias, pump (idle), lf, both varactor ports, .ac and .noise | R1, C1 and C2 of one half, fitted from 100 kHz to 100 MHz; open-loop vd noise of pump, filter and bias |
| pump | bias, pfd, pump, lf, ports, 129 ns from the held standby state (the standby run's last state in the blocks bench, the standby point in the dynamics bench and the model comparison), 10 ps steps | charge gain g from four up and four down blocks of 100 ps pulses, read as C1 vc1 + C2 vd; held step vhi - vlo; reference edge slope |
| trim point | bias, pump, lf, ports and the detector at DC, hold 10 on the trim's level code 64 | vhi - vlo, the step that the controller's trim counts are taken at, in which the deposited lock point and hold level are solved |
| standby | bias, pump, lf, ports and the detector, with the controller's RTL deposited in STANDBY with the calibration's codes and lock point, lines started at the lock point, 2 us, steps up to 2 ns (blocks bench); the same blocks at DC with the STANDBY outputs as static levels (standby point, dynamics bench and model comparison) | held vd against the lock point and against the level the controller asked for, the common mode, and the node voltages where the whole-core run and the pump run start |
| wake | the IP's top level with the RTL deposited in WAKE one cycle before its last, from the standby run's last state, the oscillator kicked at the run's start, to five cycles after the divider release, 6 ps steps | the release's residue (first fb rise against its reference at the detector), the first detector pulses, the common mode through the wake and the wake's timeline (loop note, Wake on the top level) |
| standby power | the top level held in STANDBY with the pump on, 60 ns | standby power |
| kicks | oscillator level, 30 charge kicks of 10 fC, 90 ns | impulse sensitivity of the I tank in rad/C at 30 phases of the cycle |
| core | qvco_core with its tank nodes forced, .noise at 8 points of the cycle | differential noise current into the I tank, white and flicker |
| detector | input buffer of the pfd behind 50 ohm at its threshold, .noise | input-referred noise over the bandwidth of a 100 ps edge |

The calibration runs the oscillator only where the controller itself counts: the three search windows at vd = 0 (bands 4, then 2 or 6, then an odd band), the trim points of the band the search ends on, and those of its neighbour when that lock point lies beyond 0.15 V. The band with the nearer lock point is kept, and vd = 0 of its two neighbours bounds the accepted lock points. No band is estimated from another. The model's cold lock repeats the search and the trim on these fits, and when it reads a band that was not run (a neighbour trimmed by the model's half-step rule), the bench runs that band's points first. At tt, ss and ff this chose the same band as the earlier rule (the chord lock point nearest vd = 0 over all eight bands), and every fit of the chosen band and its neighbours came from the same decks, so the frequencies are identical.

The held standby state comes first, from the standby run in the blocks bench and from the standby point in the dynamics bench and the model comparison (loop note, Pump preset from the standby point). It presets the pump run (lines and C1 nodes at the lock point about the settled common mode, and the CMFB output), so the gain is read with the common mode settled. The bench refuses the gain run when the common mode is still more than 0.1 V from vcm at the end of the standby run. It replaced the exit run, which drove the same blocks from a PWL copy of the controller's exit and took about 2 s of analysis against 18 to 21 s. With it loop_bandwidth read 4.999 (tt), 5.776 (ss) and 4.993 MHz (ff) in the design runs of commit 965c16c (2026-12-22), against 5.000, 5.777 and 4.994 MHz in the clean-clone CI run of commit 5350ade. We give g as charge against the nominal code current, so it contains the corner's static current as well as the pulse loss. Icp R1 is held by the V/R bias, so g R1 moves far less than g.

## Noise estimate

ngspice devices are silent in transient, so jitter_ps is an estimate from simulated sensitivities and device noise, never from a transient's edges. Each source is shaped by its own transfer and the total is integrated from 10 kHz to 50 MHz:

- oscillator: S_phi = 2 tanks x [mean(h² S_white) + mean(h sqrt(S_flicker(f)))²] / (2 pi f)², with h the kicked sensitivity at each of the 8 bias points and S the core's noise current there, plus the coil's loss 4kT / (Q w L); shaped by |1 / (1 + G)|²;
- pump, its bias and its CMFB: the open-loop vd noise from .noise, less the two R1, times (Kvco / f)² |1 / (1 + G)|²;
- R1: 2 x 4kT R1 / |1 + s C2 R1 + C2/C1|², shaped the same way;
- detector input and reference: white edge jitter sigma = v_in,rms / slew on both inputs, sampled at 100 MHz, times (2 pi 3.2 GHz)² |G / (1 + G)|².

The pump's steering switches keep both tails conducting into the lines between pulses, so the pump's current noise reaches the filter all the time, not only during the reset overlap. This is the largest term at every corner (below).

## Results

Runs: `signoff sim signoff/qpll.toml blocks --corner CORNER --out build/signoff/blocks_CORNER`, 2026-12-20, schematic, model figures, with trim target 137.

| Fitted value | tt | ss | ff |
|---|---|---|---|
| band, lock point vd (V) | 4, -0.154 | 5, -0.060 | 2, +0.197 |
| Kvco at the lock point (MHz/V) | 100.4 | 98.3 | 98.8 |
| R1 (kohm) | 11.44 | 13.68 | 9.51 |
| C1, C2 a half (pF) | 24.17, 1.250 | 27.08, 1.017 | 21.43, 1.245 |
| charge gain g | 1.283 | 1.104 | 1.569 |
| held step vhi - vlo (V) | 0.2998 | 0.2981 | 0.3077 |
| pump code at the lock point | 3 | 3 | 3 |
| vd when the hold opens after standby (mV) | +3.9 | +1.0 | +9.6 |
| largest line common mode after the hold opens (mV) | +276 | +138 | +441 |
| common mode back within 50 mV after (ns) | 127 | 120 | 146 |

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| bw_mhz, lowest and highest over the lock points | 3 to 5 | 3.31 to 4.65 | 2.79 to 6.11 | 3.37 to 5.003 |
| pm_deg, lowest | at least 55 | 59.92 | 60.17 | 57.51 |
| jitter_ps (estimate) | at most 1.5 | 1.267 | 1.287 | 1.245 |
| oscillator, pump, R1, detector parts (ps) | | 0.24, 1.24, 0.08, 0.03 | 0.27, 1.26, 0.09, 0.04 | 0.19, 1.23, 0.06, 0.02 |
| relock_us | at most 2 | 2.89 | 4.96 | 2.43 |
| cold_lock_us (stretch) | at most 8 | 139.2 | 75.2 | 74.6 |
| CPU of the bench (s, user) | | 284 | 319 | 328 |

The jitter parts add in power. g R1 stays within 5% over the corners (14.7, 15.1 and 14.9 kohm), as the V/R bias intends, while g alone moves by 42%. The relock figures hold 1.16 us of the controller's wake and pump lead before the loop is closed. On the pump as it stood before its schematic was redrawn by hand, target 137 gave codes 2, 3 and 2 with jitter of 1.55, 1.37 and 1.56 ps, and target 169 gave codes 3, 4 and 3 with 1.41, 1.29 and 1.41 ps, so a lower code trades bandwidth against the pump's noise.

The bandwidth and margin are the worst over 21 lock points from half a band step below the band's centre to half a step above it, each with the code the trim picks there and with every count phase of the three counts (8 sets). relock_us is described under Relock from the held lock point. cold_lock_us is search, trim (three counts a band, with 1 us of hold settling before each) and acquisition from the last held level.

![Phase noise at tt](../plots/phase_noise_tt.png)

doc/plots/phase_noise_tt.png is drawn by doc/plots/phase_noise.py from the phase_noise.csv that the tt run writes:
`python3 doc/plots/phase_noise.py build/signoff/blocks_tt/spec/blocks/tt "signoff sim blocks, tt, fitted to schematic runs with the extracted bank" doc/plots/phase_noise_tt.png` (drawn last from a tt run of 2026-12-22 with the 2.5/4 um regulator sinks, attempt 5 under Jitter stretch attempts).

## Trim target

`python3 -m pirouette.blocksbench --centre-target build/signoff/blocks_*/spec/blocks/*/model.json` evaluates every target from 100 to 300 on the fitted corners and prints the one whose worst corner keeps the largest margin inside 3 to 5 MHz.

On the three corners above no target meets the bandwidth row at ss. The best over all three, 112, leaves ss at 5.64 MHz (margin -0.64 MHz, at vd = +0.48 V where the code is clipped to 7). Over tt and ff the best target is 128, which keeps 0.16 MHz of margin (ff, 4.84 MHz at vd = +0.28 V, code 3), against 3 kHz over the limit at ff with 137. A clean-clone CI run with 128 (signoff run, 2026-12-21) gave bandwidths of 3.53 to 4.97 MHz at tt and 3.18 to 4.84 MHz at ff, but the lower codes raised the jitter estimate to 1.34 ps at tt and ss and 1.58 ps at ff. With 137 the jitter row holds at every corner and the bandwidth misses at ff by 3 kHz, so the controller's default in register 0x5 and the bench's target stay at 137, the value of the table above. The spread at one corner (about 1.4 at tt) comes mostly from the 50 uA code steps.

## Relock from the held lock point

Standby holds the lines at the lock point that the controller solved from its trim counts, and the wake releases the divider, opens the hold and, half a cycle later, releases the detector, with no pump lead. relock_us is the time from standby falling to 20 ps of phase error held for 20 cycles, worst over these cases:

- the lock points at both ends of the accepted range and at its centre;
- the eight count phases of the trim's three counts, each giving the controller's lock point (rounded down to 1/128 of the held step, as qpll_lock_point does), the code, and the hold level (the point halved and rounded, in 1/64 of the held step);
- the held vd of that level plus the standby run's own error (its held vd less the level the controller asked for, in the pump run's held step), which holds the hold path's offset and the level's non-linearity at that corner;
- the release's residue from the whole-core wake run (first fb rise less its reference at the detector's clocks), moved by -1, -0.5, 0, 0.5 and 1 oscillator cycle, because the release lands anywhere in the oscillator's cycle.

The loop starts with vd at the held level, the oscillator running and the divider released on the reference edge ten periods after standby falls (the RTL's edge 9, with the pin falling half a period before edge 0). The first fb rise comes one reference period plus the residue after that edge, and the detector is released half a period after it. The blocks bench prints the worst case's start error and residue beside relock_us. The model's band fits are quadratics through the same three points that the controller counts, so this figure leaves out the quadratic's own error against the real tuning curve, which reads lock points beyond 0.45 V up to 0.06 V short (controller-lock-point on the pending list). At ss the accepted range reaches +0.48 V, so there the figure does not bound that error.

## Bandwidth and relock misses

loop_bandwidth misses at ss and relock at every corner. The clean-clone CI run of commit 5350ade (2026-12-22, model fitted to runs with the extracted bank) printed 5.000, 5.777 and 4.994 MHz for loop_bandwidth and 3.19, 4.27 and 2.69 us for relock at tt, ss and ff. Those are the printed figures of the design runs of attempt 5 under Jitter stretch attempts, which also give the bandwidth over the accepted lock points.

At ss the bandwidth runs from 2.941 to 5.777 MHz over the accepted lock points. Its ends lie 1.96 apart and the row allows 1.67, so no trim target can put both inside 3 to 5 MHz. The spread comes from the oscillator gain over the lock points, the 50 uA code steps and the count resolution (Controller algorithm in the model). tt and ff print met by less than the pump run's scatter of 0.02 MHz. The relock starts from vd = 0 and runs to the furthest accepted lock point, and 1.16 us of it is the controller's wake and pump lead.

Two attempts on loop_bandwidth are recorded, and none on relock:

1. Trim target (above). 128 met tt and ff on the schematic bank but took the jitter estimate to 1.58 ps at ff, and no target met ss, so 137 was kept.
2. Smaller band step (oscillator note, Band step). The 75 fF bank units narrowed the accepted lock points and met tt, but phase margin then missed at ff. The 45 um C1 units that restored it took tt over the limit again by 16 kHz (front-end note, Design failures and fixes).

The regulator sinks of attempt 5 were made for the jitter and moved the bandwidth by 35 kHz or less, so they are not counted here. Both rows moved with these design changes (blocks bench, model fitted to schematic runs, with the extracted bank from the second line on):

| Design | Run | loop bandwidth at tt, ss, ff (MHz) | relock at tt, ss, ff (us) |
|---|---|---|---|
| schematic bank, trim target 137 | 2026-12-20 (Results) | 3.31 to 4.65, 2.79 to 6.11, 3.37 to 5.003 | 2.89, 4.96, 2.43 |
| extracted bank, 105 fF bank units, 38.5 um C1 units | 2026-12-21 | 3.77 to 5.21, 2.90 to 5.98, 2.92 to 5.11 | 2.94, 5.54, 2.50 |
| 75 fF bank units | 2026-12-21 | 3.77 to 5.00, 3.05 to 5.79, 3.21 to 5.02 | 2.79, 3.85, 2.37 |
| 45 um C1 units | 2026-12-21 | 3.74 to 5.016, 3.01 to 5.82, 3.12 to 5.016 | 3.19, 4.26, 2.69 |
| bank switch fingers joined | clean-clone CI run of commit 992ead3 | 3.743 to 5.017, 2.961 to 5.812, 3.115 to 5.008 | 3.19, 4.27, 2.69 |
| Q bank copied from the I bank | clean-clone CI run of commit 0216810, 2026-12-21 | 3.743 to 5.018, 2.961 to 5.812, 3.114 to 5.007 | 3.19, 4.27, 2.69 |
| regulator sinks at 2.5/4 um | design runs of attempt 5, 2026-12-21 and 2026-12-22 | 3.730 to 5.000, 2.941 to 5.777, 3.106 to 4.994 | 3.19, 4.27, 2.69 |
| top level: pump presets from the RTL's standby run, relock from the whole-core wake run with the RTL's 120 cycles to the release | clean-clone CI run of commit 001d959, 2026-12-22 | 3.729 to 4.999, 2.941 to 5.776, 3.106 to 4.993 | 3.23, 4.31, 2.73 |

The relock grew by 40 ns at every corner with the top level, because the RTL takes 120 reference cycles from standby falling to the hold opening (the two synchroniser edges, the edge into WAKE and the decode of the hold one cycle late), where the model's constants gave 116.

## Comparison with the settling run

blocksbench.loop_comparison fits the model at the loop bench's corner from its own filter and pump runs, takes the settling run's oscillator quadratic, repeats the 1 ns reference step and compares settling time (to 20 ps about each run's final error) and peak error with the transistor run. The static offset of the transistor run is taken out before the settling time is read, since the model holds none.

Against the settling run of `signoff sim signoff/qpll.toml loop --corner tt --out build/signoff/loop_model` (schematic, netlists of that run), the model settled in 0.731 us against 0.664 us (10.2%) and peaked at 1000 ps against 993 ps (0.7%). Its overshoot after the step was larger (150 ps against 114 ps, 200 ns after the step). The loop bench stopped after its settling run with "time is not strictly increasing" (two repeated time points in waves.txt), so tests/cases/phase_error_tt.csv was made from that run's waves.txt with the repeated points dropped, by the same crossings and edge pairing as the loop bench. With the model fitted on the pre-redraw pump instead, the settling time differs by 2.6%.

loop_comparison makes its filter, exit and pump runs with the same decks as the blocks bench, so the exit run's longer steps and the pump's operating-point check apply there too. Its interface is unchanged. The loop bench was not rerun after that change. The blocks bench's runs above give the same fitted values and pulse gain as before at tt, ss and ff.

## Bench cost

The bench's share of the sign-off is 8 CPU minutes a corner, and its dynamics mode (below) is given 3. We read where the time went from the rusage lines of every deck in a run of the earlier bench at tt (`signoff sim signoff/qpll.toml blocks --corner tt --out build/signoff/base-blocks-tt`, 2026-12-21, model fitted to schematic runs with the extracted bank). The times are ngspice's own elapsed times with the netlist load, on a machine that other runs shared, so they compare only with the other runs of this section. Time points and Newton iterations do not depend on the load.

| Run | Time points | Newton iterations | Time (s) |
|---|---|---|---|
| calibration, 19 oscillator transients of 12 ns at 5 ps | about 2,400 each | not printed | about 328 in all |
| filter, .ac and .noise | | 410 | 11 |
| kicks, 89 ns at 5 ps | 18,226 | 66,523 | 126 |
| standby exit, first option set, thrown away | 26,820 | | about 257 |
| standby exit, second option set | 26,820 | 55,303 | 280 |
| pump, 138 ns at 10 ps | 14,160 | 44,412 | 201 |
| core and detector .noise | | | 2 |
| whole bench (spice_cpu_s) | | | 1206 |

Every deck of the front end also spends 9 to 15 s loading and expanding the kit and the extracted bank, and every oscillator deck about 5 s. Four things took the time:

- The first option set overflowed the varactor model's cosh in the exit run's operating point. ngspice recovered and finished the 1.34 us transient, and the bench then threw the run away and ran it again with the next set.
- The exit run held 50 ps steps through 1.34 us, although the lines are held or settle slowly for most of it.
- The calibration ran all eight bands at vd = -0.3 and +0.3 V, although the figures read only the chosen band and its neighbours.
- The pump and kick runs are long transients of large decks at fixed steps.

We changed the set-up as follows, and nothing that the bench reads:

- The calibration runs the controller's own points (Fitting at a corner), 6 runs at tt and ff and 5 at ss.
- The exit run's steps may grow to 2 ns. At tt it took 725 time points, its last state (the pump run's presets) stayed within 0.02 mV of the 50 ps run, and the vd when the hold opens is interpolated 1 ns into the opening.
- The pump and exit decks carry on retrying the varactor overflow with other options. The pump deck's operating point is first checked with a transient of two steps for each option set, which costs about 10 s, so an overflow no longer costs the whole run. The exit run is cheap enough to rerun.
- The pump run ends 1 ns after its last reference edge instead of 10 ns. Its readings end before that, and its steps up to then are the same.

The step figures here come from the tt exit and pump decks of the earlier run, rerun alone in ngspice with only their steps changed (2026-12-21). The pump run keeps its 10 ps steps. At tt the gain read 0.6% low with 15 ps steps, 0.8% low with 20 ps and 7% low with 50 ps, and 2.2% high with 100 ps steps under trtol = 1. A gain 1% lower moves the bandwidth by 0.04 MHz and the phase margin by 0.13 deg.

The runs below compare the earlier bench (`signoff sim signoff/qpll.toml blocks --corner CORNER --out build/signoff/base-blocks-CORNER`) with the present one (`--out build/signoff/new-blocks-CORNER`), all of 2026-12-21 on the same tree, with the model fitted to schematic runs with the extracted bank. Both sets shared the machine with other benches, the earlier ones under a heavier load (a load average of 7 to 9 on 8 cores against about 6), so the CPU seconds overstate the saving somewhat. The time points count every transient outside the calibration, including the runs that were thrown away and the checks.

| Corner | Oscillator runs | Time points | ngspice CPU (s) | Bench user CPU (s) |
|---|---|---|---|---|
| tt, earlier | 19 | 86,026 | 1205.6 | 1202 |
| tt, present | 6 | 32,939 | 414.0 | 417 |
| ss, earlier | 19 | 59,206 | 967.8 | 969 |
| ss, present | 5 | 32,217 | 385.4 | 389 |
| ff, earlier | 19 | 59,211 | 862.4 | 864 |
| ff, present | 6 | 32,221 | 318.9 | 323 |

Of the present runs at ss and ff, the pump run and its check take about 40% of the ngspice CPU, the kick run 25 to 30%, the oscillator runs of the calibration 25% and the filter and exit runs 6 to 7%. Every figure with a tolerance came out the same to its printed digits, except jitter_ps at tt, which moved by 0.0001 ps. Only the exit run's own figures moved (exit_vd_mv by up to 0.15 mV, exit_cm_settle_ns by up to 2 ns), which neither the pump's presets nor the relock resolve:

| Figure | Tolerance | tt, earlier | tt, present | ss, earlier | ss, present | ff, earlier | ff, present |
|---|---|---|---|---|---|---|---|
| bw_min_mhz | 0.02 MHz | 3.742 | 3.742 | 3.010 | 3.010 | 3.122 | 3.122 |
| bw_max_mhz | 0.02 MHz | 5.016 | 5.016 | 5.822 | 5.822 | 5.016 | 5.016 |
| bw_mhz | 0.02 MHz | 5.016 | 5.016 | 5.822 | 5.822 | 5.016 | 5.016 |
| pm_deg | 0.2 deg | 58.15 | 58.15 | 57.82 | 57.82 | 57.03 | 57.03 |
| jitter_ps | 1 % | 1.2341 | 1.2340 | 1.1957 | 1.1957 | 1.1490 | 1.1490 |
| relock_us | 0.02 us | 3.190 | 3.190 | 4.260 | 4.260 | 2.690 | 2.690 |
| cold_lock_us | 0.5 us | 75.08 | 75.08 | 75.54 | 75.54 | 74.76 | 74.76 |
| r1_kohm | 0.5 % | 11.478 | 11.478 | 13.640 | 13.640 | 9.471 | 9.471 |
| c1_pf | 0.5 % | 32.920 | 32.920 | 37.033 | 37.033 | 29.282 | 29.282 |
| c2_pf | 0.5 % | 1.668 | 1.668 | 1.383 | 1.383 | 1.830 | 1.830 |
| pulse_gain | 1 % | 1.270 | 1.270 | 1.044 | 1.044 | 1.457 | 1.457 |
| exit_vd_mv | none | 0.74 | 0.76 | -0.21 | -0.21 | 2.79 | 2.64 |

### Q bank copied from the I bank

The pump, standby exit and filter decks hold both varactor ports on the same nodes, as the
settling run does. They now simulate the I bank alone and copy its pin currents into the same
nodes as the Q bank's load (loopbench.bank_pair, described in the loop note under Q bank copied
from the I bank). The copy is exact while both banks share every node and mismatch is off, as at
every corner of this bench. The full bench's filter run keeps both instances, because it runs
.noise and the copy's noise would follow the I bank's instead of adding to it in power. The
dynamics mode's filter run has no .noise and takes the copy.

We ran `signoff sim signoff/qpll.toml blocks --corner CORNER --out build/signoff/blocks-CORNER`
and the same for dynamics at tt, ss and ff, each followed by the same command on an unchanged
worktree of commit 115f373 (2026-12-21, model fitted to schematic runs with the extracted bank,
load average about 3 to 5 on 8 cores). The kick run holds no bank, so it shows the load.

| Corner | Pump run, time points | Pump run, iterations before and after | Pump run CPU before and after (s) | Kick run CPU before and after (s) | Whole bench, spice_cpu_s before and after |
|---|---|---|---|---|---|
| tt | 13,247 | 41,617 and 41,633 | 52.3 and 34.9 | 42.8 and 30.1 | 153.1 and 105.0 |
| ss | 13,247 | 41,323 and 41,342 | 43.0 and 35.0 | 31.3 and 29.7 | 108.8 and 98.7 |
| ff | 13,247 | 42,029 and 42,031 | 45.9 and 35.3 | 34.5 and 30.9 | 122.7 and 110.1 |

The pump deck has 87 equations fewer (2,109 against 2,196 at ss), and with the load taken out by
the kick run its CPU falls by about 13%. The dynamics mode took 82.1 and 72.8 s at tt, 76.9 and
67.3 s at ss, and 83.8 and 83.9 s at ff, where the load rose during the later run. Every figure
with a tolerance stayed inside it:

- tt: bw_max_mhz and bw_mhz 5.017 to 5.018, jitter_ps 1.2341 to 1.2340, in both modes where printed.
- ss: every figure the same to its printed digit.
- ff: bw_min_mhz 3.115 to 3.114, bw_max_mhz 5.008 to 5.007, pm_deg 57.06 to 57.07, jitter_ps
  1.1491 to 1.1494, in both modes where printed.

The exit run's own figures moved at ff (exit_cm_worst_mv 431.9 to 431.4, exit_cm_end_mv 25.5 to
25.3), as they did with the earlier change of its steps. The fitted values and pulse gain are the
same to their printed digits at every corner.

## Dynamics mode

`python3 -m pirouette.blocksbench --dynamics` runs the loop dynamics alone: the same calibration, the filter run without its .noise, the standby exit and the pump pulses. It fits the model as the full bench does and prints the same band, code, fitted values, bw_min_mhz, bw_max_mhz, bw_mhz and pm_deg, with no kicks, no .noise, no jitter and no relock or cold lock. It writes model.json as the full bench does, without the noise parts. A fault on a row of the loop dynamics can rerun this mode in place of the whole bench.

The runs below are `signoff sim signoff/qpll.toml dynamics --corner CORNER` on copies of the tree whose configuration holds a bench dynamics with this command and a row on dynamics.pm_deg (at least 55 deg), one copy as it stands and one with the model fault applied (`git apply tests/faults/model_c1_half_units.patch`, then `make netlists`), all of 2026-12-21, with the model fitted to schematic runs with the extracted bank. The full bench's figures are those of the table above.

| Corner | pm_deg, full bench | pm_deg, dynamics | bw_min_mhz to bw_max_mhz, dynamics | pm_deg with the fault | C1 with the fault (pF) | ngspice CPU without and with the fault (s) |
|---|---|---|---|---|---|---|
| tt | 58.15 | 58.15 | 3.742 to 5.016 | 51.39 | 16.644 | 305.3 and 292.3 |
| ss | 57.82 | 57.82 | 3.010 to 5.822 | 53.75 | 18.721 | 260.8 and 265.2 |
| ff | 57.03 | 57.03 | 3.122 to 5.016 | 45.56 | 14.825 | 322.9 and 301.0 |

The dynamics mode gives the full bench's phase margin and bandwidths to the last printed digit at every corner, and its runs are the same decks. With the fault the phase margin falls below 55 deg at every corner, so a fault aimed at the dynamics row is caught by the short runs alone.

The dynamics mode takes 260 to 325 s of ngspice CPU a corner (4.3 to 5.4 minutes), well over its 3 minutes. The pump run and its check take about 55% of it, the oscillator runs 30 to 37% and the filter and exit runs the rest, which is mostly the loading of their netlists. The pump run cannot be shortened without moving the gain (Bench cost), and the calibration already runs only the controller's own points, so we found no set-up that meets 3 minutes with the model fitted as the full bench fits it.

## Model fault

tests/faults/model_c1_half_units.patch draws the C1 units of xschem/lf.sch 45 um by 22.5 um instead of square, which halves C1 on both lines. The filter run fits the smaller C1, the zero moves up towards the crossover, and the phase margin falls below 55 degrees.

With the patch applied to a copy of the tree (`make netlists`, then `signoff sim signoff/qpll.toml blocks --corner tt`), the filter run fitted C1 = 16.64 pF and the bench printed pm_deg = 51.39 against 58.15 without it (runs of 2026-12-21 with the 45 um units and the extracted bank), so phase_margin fails at tt. With the earlier 38.5 um units and the schematic bank the same run gave 48.09 against 59.92 deg. While phase_margin missed at ff on the extracted bank with 38.5 um units, the fault could catch nothing and stood on the pending list.

The fault reran the whole bench at every corner, 10 to 13 CPU minutes each. signoff/qpll.toml now holds the dynamics mode as the bench dynamics, with the project's row dynamics_phase_margin (dynamics.pm_deg, at least 55 deg), and the fault is aimed at that row, so it reruns the short runs alone. With the bank's switch fingers joined (layout note) the dynamics bench at tt gave pm_deg = 58.15, bw_min_mhz = 3.743 and bw_max_mhz = 5.017 in 229 s of ngspice CPU (`signoff sim signoff/qpll.toml dynamics --corner tt`, 2026-12-21, beside one other bench), and the full bench gave the same figures, jitter_ps = 1.2341, in 248 s.

## Jitter stretch attempts

On commit 60933c3 the stretch row jitter_stretch (at most 1.2 ps) read 1.234 ps at tt, 1.1954 ps at ss and 1.1494 ps at ff, as in the CI run of commit 0216810, and the pump part alone was 1.2049, 1.1607 and 1.1306 ps (`signoff sim signoff/qpll.toml blocks --corner CORNER`, 2026-12-21, model fitted to schematic runs with the extracted bank). Every blocks run in this section is of that kind, and the runs were made on 2026-12-21 and 2026-12-22.

### Pump part by device

We ran the filter deck of the tt run again with a noise summary at every point (`noise v(vctp,vctn) itest_p dec 5 1e4 1e8 1`), which lists the output noise of each device, and shaped each device's part by the fitted loop as the bench shapes the pump part. The parts add in power to the bench's pump part. A source that feeds both lines alike (the bias cell and input diode on ib_cp, top_bias, the CMFB output) leaves vd alone, so only devices of one line appear.

| Device group at tt | 1/1 um sinks (ps) | Share | 2.5/4 um sinks (ps) | Share |
|---|---|---|---|---|
| steered tails, flicker | 0.897 | 55.4% | 0.899 | 61.9% |
| steered tails, thermal | 0.526 | 19.1% | 0.527 | 21.3% |
| regulator sinks (Mreg_sink_p, Mreg_sink_n), flicker | 0.400 | 11.0% | 0.110 | 0.9% |
| regulator sinks, thermal | 0.219 | 3.3% | 0.209 | 3.3% |
| top sources, thermal | 0.317 | 6.9% | 0.318 | 7.7% |
| top sources, flicker | 0.114 | 0.9% | 0.114 | 1.0% |
| the rest (regulators, trim devices, cascodes, switches) | 0.222 | 3.4% | 0.223 | 3.8% |
| pump part | 1.2049 | | 1.1428 | |

The right-hand columns come from the same deck with the two sinks redrawn, shaped by the loop of the tt run of attempt 5 below, and give that run's pump part to the last digit.

The flicker of the tails sets most of the jitter. The 3 uA sinks of the cascode regulators come next, although they carry about 1.5% of the pump's current. The regulator holds its sink current by moving top_p, so a noise current in the sink moves top_p by that current over the regulator's gm (51 uS at tt), and the output conductance of the top source (38 uS) turns the move into line current. About three quarters of the sink's noise current therefore reaches the line, with the flicker of a 1/1 um device.

### Attempts

| # | Change in the pump sheet | jitter_ps, tt / ss / ff | Pump part, tt / ss / ff (ps) | Kept |
|---|---|---|---|---|
| | earlier pump | 1.234 / 1.1954 / 1.1494 | 1.2049 / 1.1607 / 1.1306 | |
| 1 | every NMOS gated by ib_cp (tails, input diode, top replica, regulator sinks, Mamp_bias) at L = 2 um and twice the width, in 2 um fingers | 0.9117 / 0.9531 / none | 0.8713 / 0.9086 / none | no |
| 2 | the same devices at L = 2 um with their widths unchanged | 0.8623 / 0.8931 / 0.7497 | 0.8213 / 0.8466 / 0.7221 | no |
| 3 | attempt 1 in 4 um fingers | 0.9133 / 0.9521 / 0.7565 | 0.8734 / 0.9079 / 0.7293 | no |
| 4 | regulator sinks alone at 3/5 um | 1.1717 / 1.1374 / none | 1.1409 / 1.1006 / none | no |
| 5 | regulator sinks alone at 2.5/4 um | 1.1736 / 1.1398 / 1.1045 | 1.1428 / 1.1032 / 1.0849 | yes |

| # | Pulse gain, tt / ss / ff | bw_min_mhz to bw_max_mhz at tt, ss and ff | pm_deg, tt / ss / ff |
|---|---|---|---|
| | 1.270 / 1.044 / 1.457 | 3.743 to 5.018, 2.961 to 5.812, 3.114 to 5.007 | 58.15 / 57.86 / 57.07 |
| 1 | 1.246 / 1.033 / none | 3.675 to 4.928, 2.933 to 5.749, none | 58.28 / 57.82 / none |
| 2 | 1.315 / 1.066 / 1.550 | 3.886 to 5.198, 3.022 to 5.919, 3.319 to 5.341 | 57.68 / 57.53 / 56.46 |
| 3 | 1.264 / 1.043 / 1.559 | 3.728 to 4.996, 2.962 to 5.801, 3.343 to 5.379 | 58.10 / 57.69 / 56.37 |
| 4 | 1.264 / 1.038 / none | 3.726 to 4.996, 2.939 to 5.773, none | 58.19 / 57.98 / none |
| 5 | 1.266 / 1.039 / 1.453 | 3.730 to 5.000, 2.941 to 5.777, 3.106 to 4.994 | 58.19 / 57.97 / 57.08 |

- Attempt 1 keeps the tails' saturation voltage (0.15 V at tt) and their headroom, and quarters their flicker. At ff the operating point of the standby exit run logged "out of range for cosh" with each of the bench's four option sets. ngspice recovered and finished every transient, but the bench refuses such a run, so ff printed no figure. At tt and ss the pulse gain fell by 1.9% and 1.1%, which took bw_min_mhz at ss from 2.961 to 2.933 MHz.
- Attempt 2 doubles the gate area alone and raises the tails' saturation voltage from 0.15 to 0.21 V at tt and from 0.18 to 0.24 V at ss, which leaves their drains 0.14 V above it at ss in place of 0.21 V. Their thermal noise falls too, and this gave the lowest jitter. The pulse gain rose by 3.6%, 2.1% and 6.4%, bw_max_mhz reached 5.198 MHz at tt and 5.341 MHz at ff, and the phase margin at ff fell to 56.46 deg. `cp_current.sp` gives the same static currents as the earlier pump to 0.05% at ff, so the extra charge comes with the pulses. We have not traced it.
- Attempt 3 ran at ff, where the pulse gain rose by 7.0% as in attempt 2. bw_max_mhz reached 5.379 MHz and the phase margin fell to 56.37 deg. At tt and ss the gain moved by less than 0.5%.
- Attempts 4 and 5 leave the tails and the pulses as they were. Both sinks draw the current of the 1/1 um sink at tt (3.03 and 3.01 uA against 3.03 uA in the operating point of the filter deck), with 15 and 10 times its area. Attempt 4 met the exit run's overflow at ff, as attempt 1 did.

### Attempt 5 against the earlier pump

The figures below come from the blocks runs of the tables above, the dynamics and spur benches (`signoff sim signoff/qpll.toml dynamics --corner CORNER`, `signoff sim signoff/qpll.toml spur --corner CORNER`, on this tree and on an unchanged copy of commit 60933c3), and the block decks `cp_current.sp` and `cp_offset.sp` with the header and netlists of the blocks runs. All are schematic runs with the extracted bank. The CPU figures are ngspice's own, on a machine with a load of 6 to 8.

| Figure | tt, before / after | ss, before / after | ff, before / after |
|---|---|---|---|
| jitter_ps (blocks) | 1.234 / 1.1736 | 1.1954 / 1.1398 | 1.1494 / 1.1045 |
| pump part (ps) | 1.2049 / 1.1428 | 1.1607 / 1.1032 | 1.1306 / 1.0849 |
| oscillator, R1 and detector parts (ps) | 0.2562, 0.0688, 0.0230 / 0.2565, 0.0689, 0.0229 | 0.2744, 0.0720, 0.0359 / 0.2750, 0.0721, 0.0358 | 0.2003, 0.0480, 0.0172 / 0.2005, 0.0481, 0.0172 |
| pulse gain | 1.270 / 1.266 | 1.044 / 1.039 | 1.457 / 1.453 |
| bw_mhz, the loop_bandwidth figure (MHz) | 5.018 / 5.000 | 5.812 / 5.777 | 5.007 / 4.994 |
| bw_min_mhz (MHz) | 3.743 / 3.730 | 2.961 / 2.941 | 3.114 / 3.106 |
| pm_deg | 58.15 / 58.19 | 57.86 / 57.97 | 57.07 / 57.08 |
| relock_us | 3.19 / 3.19 | 4.27 / 4.27 | 2.69 / 2.69 |
| exit_cm_worst_mv | 264.6 / 265.4 | 112.1 / 111.8 | 431.4 / 432.0 |
| exit_cm_settle_ns | 128 / 130 | 120 / 122 | 150 / 150 |
| dynamics pm_deg | 58.15 / 58.19 | 57.86 / 57.97 | 57.07 / 57.08 |
| dynamics bw_min_mhz to bw_max_mhz | 3.743 to 5.018 / 3.730 to 5.000 | 2.961 to 5.812 / 2.941 to 5.777 | 3.114 to 5.007 / 3.106 to 4.994 |
| spur_dbc | -74.90 / -75.14 | -74.07 / -74.32 | -73.87 / -74.01 |
| cp_current.sp, largest current error (%) | 0.727 / 0.727 | 0.805 / 0.805 | 0.742 / 0.742 |
| blocks time points, Newton iterations | 32,215, 111,442 / 32,216, 111,552 | 32,217, 110,022 / 32,217, 109,963 | 32,220, 112,858 / 32,222, 112,887 |
| blocks spice_cpu_s (s) | 118.1 / 125.0 | 107.3 / 112.5 | 116.7 / 113.5 |
| dynamics spice_cpu_s (s) | 77.9 / 80.8 | 69.0 / 74.5 | 78.1 / 82.5 |
| spur spice_cpu_s (s) | 55.7 / 60.1 | 54.1 / 55.2 | 84.3 / 84.7 |

The pulse gain fell by 0.3% to 0.5%, about as much as the pump run scatters between netlists that leave the pulses alone (attempt 4 moved it by as much). It moved bw_min_mhz down by 8 to 20 kHz, inside the bench's own tolerance of 0.02 MHz (Bench cost), and bw_max_mhz down by 13 to 35 kHz. loop_bandwidth now prints met at tt (5.000 MHz) and ff (4.994 MHz), by less than that scatter, so we do not count it as a design gain.

`cp_offset.sp` ran at the points of the table under Charge pump, Static phase offset, in the note on the front end. Its reported offsets moved by up to 2.7 ps in both directions, because the search's last two runs lie 1 ps apart, where the drift's own scatter (about 2 mV/us) decides the zero. The two bracketing runs sit at the same skews on both pumps (about -25 and +15 ps), and the zero of the line through them moved by at most 0.7 ps at any point. The ends of the range at ff moved out by 0.6 and 0.7 ps and those at tt and ss by 0.2 ps or less.

| vd (V) | tt code | tt, reported (ps) | tt, bracketing zero (ps) | ss code | ss, reported (ps) | ss, bracketing zero (ps) | ff code | ff, reported (ps) | ff, bracketing zero (ps) |
|---|---|---|---|---|---|---|---|---|---|
| -0.56 | 3 | +3.7 / +4.1 | +4.3 / +4.4 | 4 | -20.9 / -18.2 | -20.0 / -20.2 | 3 | +16.6 / +17.1 | +16.3 / +17.0 |
| -0.30 | 3 | -7.1 / -7.1 | -5.0 / -5.0 | 4 | -15.5 / -15.5 | -12.6 / -12.6 | 3 | -1.4 / -0.9 | -1.8 / -1.6 |
| 0 | 4 | -0.9 / -0.7 | -0.1 / -0.2 | 4 | -0.8 / -0.8 | -1.1 / -1.1 | 4 | -0.3 / -0.3 | -1.5 / -1.5 |
| +0.30 | 4 | +3.5 / +3.5 | +3.1 / +3.7 | 4 | +8.1 / +7.6 | +10.5 / +10.5 | 4 | -2.0 / -2.6 | -2.8 / -3.1 |
| +0.56 | 4 | -9.0 / -7.3 | -5.0 / -5.2 | 4 | +19.0 / +19.8 | +17.8 / +18.0 | 4 | -16.4 / -15.9 | -17.7 / -18.3 |

Each cell gives the earlier pump, then attempt 5. At tt, vd = 0 and code 3 the offset read -0.8 ps on both. At ss, vd = -0.56 V and code 7 the reported offset was -27.9 / -30.3 ps and the bracketing zero -32.1 / -32.3 ps.

The loop bench ran at tt on both pumps (`signoff sim signoff/qpll.toml loop --corner tt`, 2026-12-22, schematic with the extracted bank, settling run and transistor run), and both locked with 32 oscillator cycles in every fb period.

| Figure | Earlier pump | Attempt 5 |
|---|---|---|
| hold_error_ps | 1.861 | 1.836 |
| settle_us, settling run | 0.7636 | 0.7436 |
| model_settle_us | 0.821 | 0.831 |
| settle_error_pct | 7.514 | 13.27 |
| peak_error_pct | 1.063 | 1.066 |
| correction_mv | 6.336 | 6.326 |
| settling run, time points and CPU (s) | 83,667, 339 | 83,701, 367.1 |
| transistor run, time points and CPU (s) | 26,102, 174.7 | 26,102, 206.1 |

The settling time moved by 20 ns (two reference cycles) and the model's by 10 ns, which took the model's settling error from 7.5% to 13.3% against the 20% of model_settling. The two runs were made about an hour apart under a load of 6 to 8, so their CPU figures compare only roughly, and the time points are the same to 0.05%.

### Operating point of the exit run at ff

On the earlier pump the exit deck at ff already overflows with the first option set and passes with the second (noopiter gmin=1e-10). Attempts 1 and 4 overflowed with all four, and attempts 2, 3 and 5 passed with the first. A copy of attempt 4's netlist in which nrd was 0.09667 in place of xschem's 0.0967 passed with the second set, so the outcome follows the Newton path of the gmin stepping and not the circuit. In every failed run ngspice recovered and the transient reached its end (733 to 738 time points). Any change to the front end can meet this at ff. A retry that accepts a logged overflow when the transient completes, or a further option set, would remove it, and the bench was not changed here.

## Design failures met

- The first pump run measured the gain right after a standby exit and read g = 0.46 at ss. The common mode of the lines had fallen by 0.35 V when the hold opened and was still recovering, and the tails had no headroom. The gain run now starts settled, and the standby exit has its own run.
- A floating vd source behind 1 kH kept the gain run's vd at the lock point but stopped the ff transient with a varactor cosh overflow and a time step too small. Presets from an operating point with vd held by a floating source came next, and that operating point overflowed the varactor model at ff on a later pump netlist. The gain run now starts from the last state of the exit run.
- The same floating source in the filter run left the common mode to the pump's feedback, and the operating point overflowed the varactor model's cosh at tt and ff on some netlists. Each line is now held by its own inductor to vcm +/- vd/2. ngspice still logs a cosh overflow at some operating points that it recovers from, so the bench retries a deck with other convergence options before it fails.
- The detector's jitter read 7.5 ps an edge when its output noise at the threshold was divided by the output slope, because the small-signal gain at the threshold is far above the gain during a 100 ps edge. The noise is now referred to the input and taken over 0.35 / 100 ps.
- Below 100 kHz the filter impedance shows the pump's output conductance (-66 degrees at 10 kHz), so R1, C1 and C2 are fitted from 100 kHz up.
- The chord trim spread the ss bandwidth over 2.4 to 6.1 MHz (see above).
- The first plausibility bound on g (0.2 to 1.5) refused a correct ff run with g = 1.58. g carries the corner's static current, which the V/R bias raises as R1 falls, so the bound is now 0.3 to 3.
- A 200 ns exit run ended before the redrawn pump's common mode had settled (0.52 V off at tt), and the gain run was refused. The exit run now goes on for 320 ns after the hold opens.
- The exit run's first option set overflowed the varactor model in the operating point at tt, and the bench threw away the finished 1.34 us transient (about 257 s) before it retried. The pump deck now checks its operating point with two time steps for each option set, and the exit run was shortened instead.
- With KLU the pump deck's operating point overflowed at tt, and the two-step check then also ended with "no simulations run", which ngspice prints ahead of its log. The retry looked at that message alone, missed the overflow and stopped the bench. The retry now searches the run's log as well, and the pump run keeps the default solver.
- With KLU the kick run took 15% less time at tt, but at ss it stopped at its first time point (a singular matrix at a bank port, then a time step too small). The kick run keeps the default solver.
- Breakpoints every 10 ps around each reference edge, with 100 ps steps between them, read the gain 0.6% high at tt and took more time points than the plain 10 ps run, because ngspice falls back to first order and cuts its step after every breakpoint. The pump run keeps 10 ps steps throughout.

## Open points

- When the hold opens after the pump lead, the line common mode still swings by 0.14 to 0.44 V and needs 120 to 146 ns to come back within 50 mV. The relock figure does not include that swing, which starves the tails while it lasts. The exit run goes on for 320 ns after the hold opens so that the gain run starts settled, and the bench refuses the gain run when the common mode is still 0.1 V off at its end.
- The pump's own noise still sets the jitter. Both tails stay steered into the lines between pulses, so their current noise and flicker reach the filter all the time, and they give 83% of the pump part at tt. Tails at L = 2 um brought the jitter to 0.75 to 0.95 ps, but their pulses carried up to 7% more charge at ff (Jitter stretch attempts). A pump whose tails are idle outside the pulses, or longer tails whose pulse charge is understood, would give the stretch row real margin.
- At ss the accepted lock points reach vd = +0.48 V, where the local gain is far below its value at vd = 0 and the trim asks for a code above 7. A flatter bank at ss (the bank change planned for the temperature row) would close both the bandwidth and the relock rows there.
- The trim counts give the local slope to about 3 counts in 35 at ss. A 4096-cycle window would halve that.
- The pump run sets the cost of both modes. Its gain needs 10 ps steps through the pulses, and ngspice keeps one step limit for the whole run, so the quiet 8 ns of every cycle run at 10 ps as well.
- The oscillator term takes the core's noise only, with the coil's loss added by hand. Varactor, buffer and bias noise of the oscillator level are not in it, and neither is the reference source's own phase noise or the divider's flip-flops.
- The charge gain is read with 100 ps pulses. The 1 ns step of the loop comparison overshoots more in the model than on transistors.
