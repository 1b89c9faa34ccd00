# Closed loop

## Two runs in place of one

The whole core on transistors (about 700 devices with the kit cells) runs at about 20 ms a time
point in ngspice on one thread. At the 6 ps step that the 3.2 GHz oscillator needs, a settled
phase step of about 1.4 us takes 28.4 CPU minutes of analysis at tt and ss and 34.3 at ff on the
drawn bank (`make loop-full`, design of commit 60933c3, Long runs, Whole loop on transistors).
That is at or over the 30 minutes a corner that the sign-off allows, and three of them would take
three quarters of the whole CI budget of 120 CPU minutes. KLU and device bypass gained 7% and
15% on a 20 ns run.

The loop bench therefore uses the two-run form of the specification at every corner:

- Calibration. The controller's own algorithm runs on the transistor oscillator level at the
  corner: each band at vd = -0.3 V and +0.3 V, the band whose lock point is nearest vd = 0, and
  the pump code that puts Icp·Kvco on 250 uA × 90 MHz/V. A third point at vd = 0 gives a
  quadratic tuning curve for the chosen band.
- Operating point. The lines are held at the lock point's vd by a floating source, and the
  pump's CMFB loop settles the common mode and its own output. The lines, the C1 nodes and the
  CMFB output (xcp.cmfb) of both runs below start from these values.
- Settling run. Bias, monitor, detector, pump, filter, both varactor banks and the divider's last
  stage with its fb driver are transistors. An XSPICE controlled oscillator follows the fitted
  curve and stands for the oscillator, the CML stages, the converter and the first two CMOS
  stages (spice/settling_core.spice).
  A free run of 60 ns finds the fb edges, then the loop is released in phase at the calibrated lock
  point and a 1 ns reference step follows three cycles later. The rows lock_typical and
  lock_corners come from this run.
- Transistor run. Every block is transistors, started at the calibrated lock point with the
  detector held. The run times its own release from its fb edges, and the reference then leads
  fb by 300 ps for ten cycles. Each fb period must hold 32 oscillator cycles, and the pump must
  raise vd. The project's own rows lock_count and lock_correction hold these.

The transistor run pauses on the first fb rise after 40 ns, measures the fb period before it and
places the anchor one period later. The control script then rewrites the reference and the
detector's reset relative to the anchor (alter on their PWL vectors) and resumes to the stop.
The release comes 5 ns before the anchor, so it always lies ahead of the pause. The bench checks
that the first fb edge after the release lands within 10 ps of the anchor and that the run paused
exactly four times.

The phase error is read at the detector's flip-flop clocks (xpfd.ref_clk and xpfd.fb_clk), behind
the two matched receiving paths of the detector, so that the edge shapes at the ref and fb pins do
not enter it. Every run writes phase_error.csv and phase_step.json (release and step times) into
its folder for the comparison with the model.

`make loop` runs the bench at tt through `signoff sim`, shows the bench's progress on stderr,
prints the figures and draws doc/plots/lock_tt.png. signoff sim exits 1 while model_settling and
model_peak print no figure, so the target accepts a missed row only when it stands on
signoff/pending, and fails on any other.

## Results

Settling and transistor runs, schematic, `signoff sim signoff/qpll.toml loop --corner CORNER` on
2026-12-20. They ran in one copy of the work tree, so all corners and the loop-full run below
share one set of netlists. The hold error is the worst error over the last 20 reference
cycles, and the CPU time is ngspice's analysis time, free runs included.

| Figure | tt | ss | ff |
|---|---|---|---|
| band, pump code | 4, 3 | 5, 4 | 2, 4 |
| lock point vd (V) | -0.162 | +0.009 | +0.104 |
| chord gain (MHz/V) | 103.0 | 89.5 | 99.9 |
| preset CMFB output (V) | 0.955 | 0.848 | 1.041 |
| hold error (ps) | 5.6 | 4.2 | 3.4 |
| settling time to 20 ps (us) | 0.62 | 0.70 | 0.55 |
| peak error (ps) | -992 | -984 | -997 |
| settling run, time points | 83,894 | 81,737 | 86,221 |
| settling run, CPU (s) | 590 | 619 | 792 |
| transistor run, time points | 36,347 | 36,617 | 36,318 |
| transistor run, CPU (s) | 406 | 428 | 470 |
| fb period in oscillator cycles | 32 to 32 | 32 to 32 | 32 to 32 |
| C1 correction (mV) | 9.76 | 8.53 | 16.93 |

The settling run lasts 1.4 us after the step. With 1.1 us the slow tail of the step response
still moved by 0.35 ps a cycle at the end of the ss run, and the hold error read 12.3 ps there.
At tt the error comes to rest at -4.1 ps, and the 5.6 ps figure includes a few cycles of 1 to
2 ps scatter before that. The whole bench takes about 2 CPU minutes of calibration (17 oscillator
runs, timed from the wall clock), 10 to 13 minutes of settling run and 7 to 8 minutes of
transistor run, the last two on two cores at once, so 19 to 23 CPU minutes a corner.

The pump changed once more after these runs, and only tt was rerun on the committed pump
(signoff sim loop, tt, 2026-12-20, schematic). It chose band 4 and pump code 4 with the lock
point at vd = -0.154 V, held 4.8 ps, settled in 0.54 us with a peak of -994 ps, and took 83,478
time points and 615 s in the settling run and 36,349 points and 439 s in the transistor run.
Every fb period held 32 cycles and the C1 correction was 11.75 mV. The plot below is of this run.
ss, ff and the loop-full run have not been rerun on the committed pump.

![Lock transient at tt](../plots/lock_tt.png)

## Settling run time step

The settling run holds no oscillator waveform, so its step is set by the detector and pump
pulses and by the divider edges. We compared larger maximum steps with a 20 ps run of the same
deck at tt (design copies of the settling run with a fixed calibration of band 4, code 3,
vd = -0.16 V, 2026-12-20, schematic):

| Clock of the transistor stages | Maximum step | Time points | CPU (s) | Hold error (ps) | Largest difference from the 20 ps run, last 20 cycles (ps) |
|---|---|---|---|---|---|
| behavioural div4, three stages | 20 ps | 63,393 | 722 | 10.2 | |
| behavioural div4, three stages | 40 ps | 32,622 | 488 | 24.7 | |
| behavioural div4, three stages | 50 ps | 26,799 | 431 | 12.2 | |
| XSPICE div16, last stage | 20 ps | 67,231 | 526 | 11.7 | 0 |
| XSPICE div16, last stage | 50 ps | 36,060 | 292 | 16.4 | 4.8 |
| XSPICE div16, last stage | 100 ps | 27,770 | 228 | 10.1 | 2.5 |
| XSPICE div16, last stage | 200 ps | 23,833 | 282 | 14.4 | 4.8 |

- A behavioural clock is sampled by the time step, since it sets no breakpoint. In a free run
  with the detector held, fb moved by up to 100 ps from cycle to cycle at a 200 ps step, and sat
  3 ps off a 5 ps reference run at 20 ps.
- The XSPICE oscillator (d_osc with a dac_bridge) puts a breakpoint on every div16 edge, so the
  last flip-flop is timed exactly. The first two CMOS stages see 24 clock edges a reference
  cycle, and only the last stage and its driver shape the fb edge, so the first two were left
  out of the settling run.
- At 50 ps and more the up and dn pulses are integrated too coarsely. The error then scatters by
  2 to 5 ps from cycle to cycle, which is half the margin we want, so the bench keeps 20 ps.

The settling run therefore takes 10 to 13 CPU minutes a corner at 1.4 us, not the 5 minutes we
aimed at. KLU and device bypass did not help: KLU overflowed the varactor model's cosh at the
operating point, and bypass saved 5% on a free run.
Two later attempts to take fewer points between the pulses, with a tighter truncation tolerance
and with a pacing sine, are listed under Attempts that did not pay (Run cost, below).

## Run cost

We traced the cost of the bench at tt on the present netlists before changing it (`signoff sim
signoff/qpll.toml loop --corner tt`, 2026-12-21, schematic with the extracted bank). The machine
ran three other benches at the same time (load average 7 to 9), so every CPU figure below is
about 1.7 times what the clean-clone CI run of commit 5eeaac7 printed for the same runs, and
only runs made under that load are compared. The whole bench took 3,674 s of user time
(61 minutes) and 47 minutes of wall time. Its own figures were those of the CI run to the last
digit.

| Part | ngspice runs | Time points | Newton iterations | Analysis CPU (s) |
|---|---|---|---|---|
| calibration | 17 | | | not printed (2.7 min of wall time on two workers) |
| operating point | 2 | | | 4 |
| settling run, 60 ns free run | 1 | 3,196 | 10,875 | 54 |
| settling run from t = 0 | 1 | 80,508 | 296,064 | 1,794 |
| transistor run, 60 ns free run | 1 | 10,084 | 36,648 | 314 |
| transistor run from t = 0 | 1 | 26,264 | 95,666 | 828 |
| model comparison | 3 | 40,980 | | 447 |

- Every ngspice run spends 9 to 32 s reading the kit's models and expanding the parameters of
  each device before its analysis starts. This time is not in the analysis figures above.
- Points against the step. 89% of the settling run's points (65,370 of 80,508) sit at the 20 ps
  maximum step, and the other 15,136 cover 173 ns after the breakpoints of the reference and of
  the dac_bridge edges, where ngspice starts again at a tenth of the step. The transistor run
  takes 98.7% of its points at the 6 ps maximum. Both runs are set by their maximum step.
- Newton iterations. Both runs take 3.6 to 3.7 iterations a point, and 65 to 70% of the analysis
  time goes into loading the devices, 17 to 20% into factoring the matrix of 3,255 (settling) or
  4,195 (whole core) equations.
- Repeated work. Each free run was simulated a second time, in full, at the start of the run
  after it: 10,084 points and 314 s in the transistor run, 3,196 points and 54 s in the settling
  run, and one ngspice start each.

The cost of a point by block comes from short design runs of the settling deck (45 ns at 20 ps
with the detector running, tt, 2026-12-21, schematic with the extracted bank), each with one
more copy of a block on its own nodes. The machine load moved between runs, so each figure is
good to about 1 ms a point.

| Block added | Equations | CPU a point (ms) | Against the settling deck |
|---|---|---|---|
| none (settling deck) | 3,255 | 19.2 | |
| one varactor bank, extracted | +372 | +4.3 | +22% |
| bias | +247 | +3.7 | +19% |
| pump | +550 | +2.3 | +12% |
| filter | +199 | +2.1 | +11% |
| last divider stage and fb driver | +200 | +2.0 | +10% |
| detector | +753 | +1.2 | +6% |

The two extracted banks are the largest part of a settling point. The Q bank is now a copy of
the I bank's pin currents (Q bank copied from the I bank, below). The pump's 224 and 448 um
devices (nf = 112) are one BSIM4 instance each, because nf only sets the geometry in the kit's
model, so they cost what any other device of the pump costs.

### Pump preset from the standby point

The dynamics bench and the loop bench's model comparison used the 2 µs standby run only to preset
the pump's gain run (lines and C1 nodes at the lock point about the held common mode, and the
CMFB output). That held state is the DC operating point of the same blocks with the controller's
STANDBY outputs, so both benches now solve it with `op` (blocksbench.standby_point), which takes
about 0.6 s of analysis in place of 66 to 72 s.

| Bench | Held state that presets the pump's gain run |
|---|---|
| blocks | 2 µs standby run with the RTL in d_cosim, unchanged, since its held vd, common mode and level error are figures of their own and its last node voltages start the whole-core run |
| dynamics | standby point |
| loop, model comparison | standby point |

The standby point holds the front end of the standby run (bias, pump, filter, detector and both
varactor ports) with cp_en and the detector's reset high, hold0 and hold1 at 10 or 11, the level
code that the controller holds (cosim.Deposit.level) and the band and pump codes. Each is a static
level through a kit buf_2, as the controller's output buffers drive them, and the RTL, which adds
nothing to a DC state, is left out. Both varactor instances are kept, because the copied Q bank
gave gmin stepping another path in the loop bench's operating point. The gain run refuses the
preset as before when its common mode lies more than 50 mV from vcm.

Gmin stepping overflowed the varactor model's cosh on its way to the solution at ss with the
default ramp, and at ff with ramps of 10, 5, 3 and 2, with rshunt, with a smaller gmin floor, with a
nodeset at the lock point and with the copied Q bank. The ramps of 10, 5, 3 and 2 ended on the same
node voltages to the printed digits. A ramp of 1.5 (gminfactor) gives a clean log at tt, ss and ff
with those node voltages, so the standby point tries it first, then 3, then the default.

We compared the two forms at every corner (schematic with the extracted bank, 2026-12-22, beside
other helpers' benches on the same machine). At tt the 2 µs column is `signoff sim
signoff/qpll.toml dynamics --corner tt -j 1` on commit 10ea0e2 and the point column the same
command on this commit. At ss and ff the point column is that command on this commit, and the 2 µs
column comes from the bench's own functions at this change (standby_run, pump_run and
dynamics_figures) on the calibration and filter fit of the point run, one ngspice process at a
time with the corner's header and cells from `signoff sim`.

| Figure | tt, 2 µs run | tt, point | ss, 2 µs run | ss, point | ff, 2 µs run | ff, point |
|---|---|---|---|---|---|---|
| vctp (mV) | 896.56 | 897.19 | 953.14 | 954.12 | 1009.61 | 1009.85 |
| vctn (mV) | 1008.26 | 1008.78 | 814.09 | 815.04 | 1055.87 | 1056.11 |
| held vd (mV) | -111.70 | -111.59 | 139.05 | 139.08 | -46.27 | -46.26 |
| common mode from vcm (mV) | 24.80 | 25.06 | 12.70 | 13.17 | 41.61 | 41.71 |
| xlf.zero_p (mV) | 898.48 | 897.19 | 957.92 | 954.12 | 1009.97 | 1009.85 |
| xlf.zero_n (mV) | 1010.55 | 1008.78 | 818.76 | 815.04 | 1056.28 | 1056.11 |
| xcp.cmfb (mV) | 911.59 | 909.97 | 797.68 | 792.93 | 970.26 | 969.95 |
| pulse_gain | 1.274 | 1.274 | 1.046 | 1.046 | 1.470 | 1.470 |
| held_step_v | 0.3062 | 0.3062 | 0.3071 | 0.3071 | 0.3122 | 0.3122 |
| bw_mhz | 4.826 | 4.824 | 2.699 | 2.700 | 3.091 | 3.090 |
| pm_deg | 58.6 | 58.6 | 59.57 | 59.57 | 57.87 | 57.87 |
| standby analysis CPU (s) | 71.6 | 0.72 | 65.7 | 0.65 | 66.6 | 0.54 |
| standby, ngspice CPU with model reading (s) | not measured | 4.4 | 72.6 | 5.0 | 72.0 | 4.4 |
| spice_cpu_s of the bench | 247 | 144.8 | not run | 147.6 | not run | 143.6 |

The lines, the held vd and the common mode of the two forms agree within 1 mV at every corner.
The C1 nodes and the CMFB output do not, by up to 4.8 mV at ss, because they had not settled at
the end of the 2 µs run. Over its last 0.5 µs they approach the operating point with time
constants of 0.29 to 0.34 µs at tt, 0.44 to 0.54 µs at ss and 0.15 to 0.22 µs at ff, and at 2 µs
they still lay 1.3 to 1.8, 3.7 to 4.8 and 0.1 to 0.3 mV short of it. The DC state is the same.
The gain run takes the lines' mean and the CMFB output from the preset, and its pulse gain and
held step keep their printed digits. The bandwidth moves by 2 kHz at most.

The standby point saves about 67 s of ngspice CPU a corner in each run of the dynamics bench, of
the model fault and of the loop bench's model comparison: the 2 µs run took 72.6 and 72.0 s at ss
and ff with its model reading and the controller's compile, and the operating point 4.4 to 5.0 s
(its deck run alone under `time`). The point runs at tt and ss in the table ran at a load average
below 1 and the 2 µs run at tt at about 4 to 5, so their spice_cpu_s figures also hold the load.
Under the same load as that 2 µs run, a first form of the standby point, which took the default
ramp at tt, printed the same figures in 155 s against 247 s, 92 s less.

The loop bench was run once at tt, on that first form (`signoff sim signoff/qpll.toml loop
--corner tt -j 1`, 2026-12-22, schematic with the extracted bank). It printed a hold error of 2.171 ps,
settling in 0.7436 µs, a C1 correction of 6.31 mV, model settling and peak errors of 10.41 % and
1.034 %, and spice_cpu_s = 1,562.8. The model comparison was then repeated on that run's
calibration, settling run and phase step with each preset (the bench's own loop_comparison, one
ngspice process each, the point in its final form). Both gave 10.41 % and 1.034 %, with pulse gains of 1.2739 and 1.2743, and the
point took 103.5 s of ngspice CPU against 157.6 s for the 2 µs run, 54 s less (1.0 s of analysis
against 67.0 s). The figures printed earlier for the present bench at tt (2.206 ps and 11.91 %)
were not reproduced with either preset. The settling run does not read the preset, so that
difference lies outside this change, and it was not traced.

The model fault's patch still applies. On a copy of this commit with the patch applied, `signoff
sim signoff/qpll.toml dynamics --corner tt -j 1` gave pm_deg = 51.54 against the row's 55 (2026-12-22,
schematic), so the row still catches it at tt. The fault was not run at ss or ff, the loop bench
was not run at ss or ff, and the blocks bench, which keeps its code and decks, was not rerun.

## Changes for run cost

The transistor run no longer repeats its free run. It starts with the detector held, pauses on
the first fb rise after 40 ns and goes on from the same state (first section), so the 60 ns
start of the whole core is simulated once and ngspice starts once. The release and the stop keep
their places relative to the fb edges, and the anchor falls in 50 to 60 ns as before. The fb
period still grows by about 1 ps a cycle at 40 to 50 ns while the oscillator settles, so the
realised lead is 300 ps within about 2 ps (the first fb edge came 1.19, 0.66 and 1.32 ps after
the predicted anchor at tt, ss and ff).

The settling run is unchanged. Its hold error scatters by 1 to 2 ps from cycle to cycle on the
tail of the step response, and any change to its time steps moves the worst of the last 20
cycles by about that much (Attempts that did not pay, below), which the 1 ps allowed against the
present bench does not cover.

The table compares the present bench with this one, corner by corner (schematic with the
extracted bank, 2026-12-21, all beside other jobs). At tt both columns are `signoff sim
signoff/qpll.toml loop --corner tt` runs, the "before" one above and the "after" one on this
commit. At ss and ff the "before" column comes from the bench's own functions at the previous
commit, run one ngspice process at a time with the corner's header and cells from `signoff sim`.
The "after" transistor runs there are the same functions at this commit, with the calibration and
operating point of the "before" run, whose code is unchanged. Their decks are the ones the bench
writes, to the byte. The settling run and the model comparison are unchanged, and at tt the
"after" run printed their figures to the last digit again.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| band, pump code, lock point vd (V) | 4, 3, -0.1264 | same | 5, 4, +0.1338 | same | 2, 4, -0.0581 | same |
| hold error (ps) | 3.243 | 3.243 | 14.82 | unchanged | 0.924 | unchanged |
| settling time to 20 ps (us) | 0.764 | 0.764 | 0.954 | unchanged | 0.664 | unchanged |
| peak error (ps) | -989.5 | -989.5 | -980.0 | unchanged | -998.0 | unchanged |
| fb period in oscillator cycles | 32 to 32 | 32 to 32 | 32 to 32 | 32 to 32 | 32 to 32 | 32 to 32 |
| C1 correction (mV) | 6.317 | 6.336 | 5.425 | 5.435 | 10.84 | 10.89 |
| model settling and peak error (%) | 7.51, 1.07 | 7.51, 1.07 | not run | not run | not run | not run |
| settling run, time points | 83,704 | 83,704 | 81,718 | unchanged | 85,942 | unchanged |
| settling run, CPU (s) | 1,847 | 1,368 | 1,344 | unchanged | 1,475 | unchanged |
| transistor run, time points | 36,348 | 26,102 | 36,644 | 26,384 | 36,304 | 26,059 |
| transistor run, Newton iterations | 132,314 | 95,296 | 126,557 | 91,455 | 142,482 | 102,654 |
| transistor run, CPU (s) | 1,143 | 605 | 864 | 554 | 804 | 573 |

The transistor run takes 28% fewer time points and Newton iterations at every corner, and the
correction moves by 0.4% at most. The CPU seconds fall by more than that, and the unchanged
settling run by 26% at tt, only because the load was lighter during the later runs. The whole
bench at tt took 2,911 s of user time (48.5 minutes) and 36 minutes of wall time after the change,
against 3,674 s and 47 minutes before, so it stays far above its share of 20 CPU minutes a
corner. The settling run is most of it.

## Controller's calibration points and the joined switch fingers

Two later changes reach the loop bench from outside it. The calibration now counts the points
that the controller's own search and trim count, as the blocks bench does (the search at vd = 0
MSB first, the trim points of the band it keeps and the neighbour's when the lock point lies
beyond 0.15 V), so it runs about 5 oscillator points a corner in place of 17. The band, pump code
and quadratic come from the same decks as before. The extracted banks also hold their switch
fingers as one nf instance each now (layout note). The bench was run on both changes at tt and ss
(`signoff sim signoff/qpll.toml loop --corner CORNER`, 2026-12-21, schematic with the extracted
bank, the two corners beside two other benches):

| Figure | tt | ss |
|---|---|---|
| oscillator runs of the calibration | 5 | 5 |
| band, pump code, lock point vd (V) | 4, 3, -0.1266 | 5, 4, +0.1360 |
| hold error (ps) | 1.864 (3.243 before) | 14.90 (14.82 before) |
| settling time to 20 ps (us) | 0.764 | 0.944 |
| peak error (ps) | -989.5 | -979.7 |
| C1 correction (mV) | 6.336 | 5.433 |
| model settling and peak error (%) | 7.51, 1.06 | 14.24, 2.07 |
| settling run, time points and CPU (s) | 83,668 and 1,010 | 81,737 and 945 |
| transistor run, time points and CPU (s) | 26,102 and 506 | 26,384 and 488 |

The lock point moved by 0.2 mV at tt and 2.2 mV at ss with the joined switch fingers, and the hold error at tt by
1.4 ps. That is the settling run's own scatter of 1 to 2 ps from cycle to cycle on the tail of
the step, moved by a netlist that is equivalent but not identical, and not a change of its steps.
ss moved by 0.08 ps. ff was not run on these changes before the sign-off run.

## Q bank copied from the I bank

In the settling core both varactor banks sit on exactly the same nodes: both tank pins on vcm,
the same lines, biases, codes and supply. The corners run with mismatch off (MC_MM_SWITCH = 0
in the corner header), so the two instances compute the same currents at every time point. The
settling run now simulates the I bank alone and gives the Q bank's load as a copy of its pin
currents:

- xbank_i is connected through a zero-volt sense source on each of its pins but vss (vdd, both
  tank pins, vctp, vctn, vb1, vb2 and band0 to band2).
- One current-controlled current source a pin draws the same current again from the same node
  into vss, so by KCL the vss current matches as well.
- The deck defines these lines as the subcircuit varactor_ports (loopbench.bank_pair), and the
  core instantiates it. The blocks and spur benches take the same lines for their front ends.

A first form chose between the copy and two instances with .if in the core. With the kit's
header ngspice then stopped on undefined kit parameters (crdlp1 and others) at ss, so the deck
now defines the ports itself.

This is not an m= on the bank, which ngspice can drop silently. It is twenty visible elements,
and the unit tests check that every deck holds the copy for every pin and that a small ngspice
run of the copy loads its nodes exactly as a second instance does. The copy holds only while both
banks share every node without mismatch. The iq bench is the only bench that runs mismatch (its
12 samples), and it simulates its own oscillator deck with each bank in its own tank, so none of
the decks changed here runs with mismatch. A deck with mismatch on must keep both instances
(bank_pair with copy=False).

Two decks keep both instances:

- The operating point. With the copy, gmin stepping also passes through the sense sources' own
  nodes and takes another path. At ss the varactor model's cosh overflowed on all three gmin ramps
  and the bench stopped, and at tt the first ramp overflowed. With both instances the presets are
  those of the previous bench to the printed digit (ss 0.9320, 0.7960 and 0.8060 V for vctp,
  vctn and the CMFB output), so the transistor run is unchanged too.
- The blocks bench's filter run with .noise, because the copy's noise would follow the I bank's
  instead of adding to it in power.

We first checked the copy on the extracted bank alone at tt (a 6 ns transient at 2 ps, tank pins
and lines driven through resistors by sines, band2 switched at 2 ns, design run of 2026-12-21).
Two instances and the copy gave the same 3,014 time points and 6,279 Newton iterations, node
voltages within 1 nV and supply and vss currents within 10 pA, which is the resolution of the
written data. The analysis took 1.05 s against 1.79 s.

The loop bench was then run at every corner (`signoff sim signoff/qpll.toml loop --corner
CORNER --out build/signoff/loop3-CORNER`, schematic with the extracted bank, 2026-12-21, one
bench at a time beside other helpers' jobs at a load average of about 3 on 8 cores). The
previous bench ran the same command on an unchanged worktree of commit 115f373 at tt and ff
(`--out build/signoff/base-loop-CORNER`), one after the other with these runs. The CI column is the clean-clone CI run of commit 992ead3.

| Figure | tt, CI | tt, previous | tt, copy | ss, CI | ss, copy | ff, CI | ff, previous | ff, copy |
|---|---|---|---|---|---|---|---|---|
| band, pump code, lock point vd (V) | 4, 3, -0.1266 | same | same | 5, 4, +0.1360 | same | | 2, 4, -0.0520 | same |
| hold error (ps) | 1.864 | 1.864 | 1.861 | 14.90 | 14.90 | 0.9035 | 0.9035 | 0.9767 |
| settling time to 20 ps (us) | 0.764 | 0.7636 | 0.7636 | 0.944 | 0.9437 | | 0.6636 | 0.6636 |
| peak error (ps) | -989.5 | -989.5 | -989.5 | -979.7 | -979.7 | | -998.1 | -998.1 |
| fb period in oscillator cycles | | 32 to 32 | 32 to 32 | | 32 to 32 | | 32 to 32 | 32 to 32 |
| C1 correction (mV) | | 6.336 | 6.336 | 5.433 | 5.433 | | 10.89 | 10.89 |
| model settling and peak error (%) | | 7.514, 1.063 | 7.514, 1.063 | 14.24, 2.068 | 14.24, 2.068 | | 10.16, 0.190 | 10.16, 0.190 |
| settling run, equations | | 2,725 | 2,638 | | 2,638 | | 2,725 | 2,638 |
| settling run, time points | 83,668 | 83,668 | 83,667 | 81,737 | 81,736 | 85,913 | 85,913 | 85,905 |
| settling run, Newton iterations | | 307,304 | 307,544 | | 291,391 | | 328,183 | 328,495 |
| settling run, CPU (s) | 963 | 421.8 | 375.2 | 902 | 324.7 | 1,051 | 437.0 | 401.3 |
| transistor run, CPU (s), unchanged | | 187.1 | 193.3 | | 163.4 | | 179.0 | 204.0 |

Every figure that the loop rows read is unchanged within its scatter. The hold error moved by
0.003 ps at tt, kept its printed digits at ss and moved by 0.073 ps at ff, far inside the 1 ps
allowed. The time points and Newton iterations of the settling run changed by at most 8
points and 0.1%, so the copy keeps the steps of the run, which the attempts below could not.

The copy takes 87 equations off the settling run (2,725 to 2,638), because the bank holds 107 of
its own and the copy adds 20. Its devices, above all the varactors with their charge expressions,
cost far more than that share of the equations. At tt the settling run took 11% less CPU as
measured (375.2 s against 421.8 s) and about 14% less once scaled by the unchanged transistor
run, which shows the load (193.3 s against 187.1 s). At ff the same figures are 8% and 19% (401.3
s against 437.0 s, transistor run 204.0 s against 179.0 s). The matrix load time at tt fell from
267.0 to 238.8 s and the factor time from 70.3 to 61.8 s. A first run of the copy at tt, the same
but for an operating point that needed a second gmin ramp, took 353.4 s for the same points, so
one run scatters by about 6% with the load.

Scaled by 14 to 19%, the CI's 963, 902 and 1,051 s become about 800, 750 and 880 s (12.5 to 14.7
minutes), so in the terms of the CI run the settling run still misses its 8 CPU minutes a
corner. Under the lighter load of these runs the copy took 5.4 to 6.7 minutes, but the previous
bench also took 7.0 minutes at tt under that load, so the load decides the 8 minutes more than
the copy does. This is the third attempt on the pending row settling-run-cpu.

In the clean-clone CI run of commit 0216810 (`signoff run signoff/qpll.toml`, 2026-12-21) the
settling run took 392.7, 364.3 and 375.3 s at tt, ss and ff with hold errors of 1.861, 14.9 and
0.9767 ps, within the 8 minutes as measured on this machine, so settling-run-cpu left the
pending list. The same unchanged run took 2.3 to 2.4 times as long on the machine of commit
992ead3's run, where it would still take about 13 to 15 minutes a corner (README, bench costs).
The copy itself saved 14 to 19%.

## Attempts that did not pay

Five other changes were tried and left out. The runs are design runs of the bench's own
functions with the calibration and operating point of the "before" runs above (2026-12-21,
schematic with the extracted bank), beside other jobs.

- The settling run released in the same run, as the transistor run now is, took 78,636 points
  against 83,704 at tt and 76,588 against 81,718 at ss. Its hold error read 2.20 against 3.24 ps
  at tt and 13.80 against 14.82 ps at ss, and its settling time 0.734 against 0.764 us and 0.984
  against 0.954 us. The error records differ by 1 to 5 ps in single cycles of the step response,
  which is the scatter of the error itself, and the hold error moved by just over the 1 ps
  allowed.
- A 200 ps maximum step in the settling run with a tighter truncation tolerance (trtol = 1)
  took 32,320 points against 80,508, but 9,886 steps were rejected and every point needed 5.4
  iterations, so the run took 1,090 s against 1,794 s. The error scattered by 1 to 2 ps from
  cycle to cycle, and the hold error read 4.65 ps against 3.24 ps, outside the 1 ps we allow.
- A pacing sine (8.5 GHz, gated onto a 1 pF capacitor of its own) held the settling run's step
  at 20 ps or less from 1.6 ns before to 1.2 ns after each reference edge, with up to 200 ps in
  between. The run took 74,852 points, 25,429 rejected steps and 1,722 s, so it saved nothing,
  and the hold error read 2.00 ps.
- Device bypass (bypass = 1) saved about 15% a point on the settling deck, but the transistor
  run's C1 correction read 2.13 mV against 6.32 mV, so it changes what the run measures.
- Eight calibration points to one ngspice run, each reached by alter, spared the model reading
  but not the time: each transient after an alter took 17 to 30 s, as long as a separate run
  with its own reading (13 to 20 s), and the frequencies moved by up to 1.2 kHz because each
  operating point started from the last solution.

Two more were tried against the CI budget (ci-cpu-budget on the pending list), on the settling
and wake decks of the clean-clone CI run of commit 001d959, rerun four or six at once (2026-12-22,
schematic with the extracted bank).

- A 30 and a 40 ps maximum step in the settling run took 323 and 286 s of user CPU at tt, 329 and
  267 s at ss and 368 and 318 s at ff, against 354, 332 and 372 s of ngspice time at 20 ps in CI.
  The hold error moved from 1.84 to 2.62 and 2.83 ps at tt and from 0.90 to 2.07 and 3.53 ps at
  ff, and the settling time at ss from 0.954 to 1.084 and 1.014 us. The saving is smaller than
  this machine's spread and the figures move, so the step stays at 20 ps.
- A save line limited to the written vectors took 337 s of user CPU against 346 s without it in
  the settling run at tt, and 193 against 191 s in the wake's whole-core run at tt, although the
  resident size fell from 1.5 to 0.44 GB and from 1.17 to 0.69 GB.

## Common mode at start

The earlier settling run preset only the lines. The pump's CMFB output then started from its
operating point with the lines forced, and the common mode rose from 0.90 to 1.08 V in the first
40 ns and took about 700 ns to return. Every run now presets the lines, the C1 nodes and the CMFB
output from the operating point described above.

At ss the common mode sits at 0.861 V before release and stays between 0.861 and 0.871 V in the
400 ns after the step, while the CMFB output moves between 0.848 and 0.859 V. We estimated the
pump's common-mode current error from the slope of the common mode of the C1 nodes and of the
lines, averaged over each reference cycle, with C1 = 26.8 pF and C2 = 1.2 pF a line at ss. It
stays below 1.44 uA, 0.58% of the 250 uA pump current, during the step. At ff (C1 = 20.8 pF)
the figures are 0.970 V, 0.968 to 0.979 V and 1.69 uA (0.68%). The middle panel of the lock
plot shows the common mode at tt.

## Whole loop on transistors

`make loop-full CORNER=X` runs the whole closed loop on transistors with the same step at tt, ss
or ff, outside CI. Its runs on the drawn bank and the present filter at all three corners (commit
60933c3, 2026-12-21) are recorded in doc/long-runs.md, and their plots are
doc/plots/lock_full_tt.png, lock_full_ss.png and lock_full_ff.png. They held 2.609, 10.71 and
1.205 ps, against 1.861, 14.90 and 0.977 ps in the settling runs of the same netlists.

The runs below came before the drawn bank. The latest of them used the final detector, pump and oscillator leaves (tree of commit cef99e0, which
the later commits leave unchanged for this run) and the 1.4 us budget (make loop-full, tt,
2026-12-21, schematic). It took 3,578 s of analysis over 258,097 time points with its free run,
on a machine shared with a CI run, locked with 32 oscillator cycles in every fb period and settled
to 20 ps 0.55 us after the step. It held 3.3 ps over the last 20 cycles, against 4.9 ps in the
settling run of the same netlists (make loop, tt, same tree), and the two error records differ by
at most 2.0 ps in each of those cycles.

| Run | Hold error (ps) | Settling time (us) | Peak error (ps) | Time points | CPU (s) |
|---|---|---|---|---|---|
| settling run, 1.4 us budget | 4.9 | 0.54 | -993 | 83,457 | 579 |
| make loop-full | 3.3 | 0.55 | -989 | 258,097 | 3,578 |

The run before it used the netlists of the results table and the 1.1 us budget of the bench at
that time (make loop-full, tt, 2026-12-20, schematic). It took 2,609 s of analysis over 207,699
time points with its free run, locked with 32 oscillator cycles in every fb period and settled to
20 ps 0.64 us after the step. It held 2.8 ps over the last 20 cycles, against 1.9 ps in the
settling run of the same netlists and budget, and the two error records differ by at most 1.3 ps
in each of those cycles. During the step response they differ by up
to 52 ps, because the settling run has no oscillator of its own. At the start of the whole run
the oscillator's start pulls the common mode up by about 65 mV for 40 ns, since the preset comes
from the settling core, whose tank sides sit at vcm.

| Run | Hold error (ps) | Settling time (us) | Peak error (ps) | Time points | CPU (s) |
|---|---|---|---|---|---|
| settling run, 1.1 us budget | 1.9 | 0.62 | -992 | 67,551 | 462 |
| make loop-full | 2.8 | 0.64 | -979 | 207,699 | 2,609 |


The earlier runs read the error at the detector's pins. The first, on the first-cut pump and
filter, took 3,458 s of analysis over 197,595 time points after a 164 s free run and held -72 ps,
where the settling run of the same blocks held -30 ps. The second, on the regulated cascodes,
4 um switches and smaller C2, took 4,566 s over 207,681 time points and held 61.3 ps against
19.4 ps.

Three causes were found for the difference between the runs:

- The reference reached the detector from 50 ohm with 100 ps edges and fb from a kit flip-flop
  with a 270 ps edge. The detector's buf_2 inputs passed part of that edge on, and the delay from
  pin to clock was 72.6 ps for the reference, 78.7 ps for the settling run's tanh fb and 108.3 ps
  for the flip-flop's fb (tt, detector idle). Both inputs now have the same regenerating path
  (Front end note, detector section), the divider drives fb through a kit buf_2, and the error is
  read behind the paths.
- The settling run's fb was a tanh source, so it hid the real divider edge. The divider's last
  stage and fb driver are now transistors in the settling run.
- The pump's steered tail nodes follow the lines (Front end note, pump section).

## Wake on the top level

The IP's top level (spice/qpll.spice) joins the core to the controller and holds nothing else. The
core takes the controller's enables apart: cp_en gates the pump, osc_en both cores, div_en the
divider with its buffers, buf_en the output buffers, while en keeps the bias cell, refmon, the
detector and varbias on through standby. fb leaves the core through a kit buf_2 of its own into
65 fF of wire.

In simulation the controller is its RTL in Icarus through d_cosim (benches/cosim). Every input
crosses an adc_bridge with both thresholds at vdd/2, and every output leaves a dac_bridge at vdd
into a kit buf_2, so each control reaches the core through a real gate. The wrapper can deposit
STANDBY, WAKE or PUMP_ON with the codes and the lock point at time zero. It holds the registers in
reset for 1 fs first, because a deposit alone leaves the register block unknown. The level code
leaves through a second output port, because Icarus's shim reads at most 32 bits a port.
tests/test_cosim.py runs the sequence from en in ngspice and counts 2 + 128 reference edges to the
end of BIAS, 160 in START and PREPARE, 100 in PUMP_ON and three in RELEASE, with the band, pump
and level codes at the pins, and runs a wake from a deposited STANDBY. It fails on
an unknown input, on split bridge thresholds with a slow reference edge (BIAS then ends 65
edges after en and START lasts 80 cycles, because every flop is clocked twice) and on a wrapper
without a timescale.

The standby keeps the pump enabled with the detector in reset, and the lines are held at the calibrated lock point through the filter's hold switches: hold 10 or 11 with the level code from the controller, which sets vhi and vlo in the bias cell to vcm ± level/64 of the trim's held step. The wake enables the oscillator with the whole divider in reset (the CML stages included), waits six reference cycles, then releases the divider and opens the hold on one reference edge, and releases the detector on the following falling edge. The CMOS stages are preset so that fb first rises near the next reference edge (divider note). There is no pump lead and no acquisition from vd = 0.

The blocks bench runs it at every corner in two decks, and a third for the standby power:

| Deck | What it holds | Form | Analysis CPU at tt (s) |
|---|---|---|---|
| standby run | bias, pump, filter, detector, both varactor ports, RTL deposited in STANDBY with the calibration's codes and lock point | the lines start at the lock point and the run holds them for 2 µs, steps up to 2 ns. The reference reaches only the controller, refmon is left out with ref_lost low | 55 |
| whole-core run | the top level, started from every node of the bias, pump, filter and varbias at the end of the standby run, RTL deposited in WAKE one cycle before its last | the oscillator is kicked at the run's start with its cores enabled through the operating point, the divider is released on the run's third edge, and the run ends five reference cycles later, 6 ps steps | 277 |
| standby power | the top level held in STANDBY | 60 ns, mean supply power from 20 ns | 22 |

The CPU figures come from `signoff sim signoff/qpll.toml blocks --corner tt` (2026-12-22, design of the relock change), with the ss and ff runs of the same bench and other benches running beside it, so they read high against a quiet machine. The dynamics bench and the loop bench's model comparison take the same held state from an operating point to preset the pump's gain run (Run cost, Pump preset from the standby point). The whole-core run ends five cycles after the release, not ten, because it costs about 3.5 s of CPU a simulated nanosecond and the CI budget has no room for another 50 ns a corner. Five cycles show the residue and the first pulses, which is what the relock takes from it.

Each run writes its timeline, in ns from standby falling and against the controller's state, to wake_timeline.txt in its folder. The figures below are the blocks bench at tt, ss and ff (`signoff sim signoff/qpll.toml blocks --corner tt --out build/s28/blocks-new-tt`, and ss, ff, 2026-12-23, schematic with the extracted bank, pump with the common-mode feedback of the front-end note), with the deposit solved in the trim's held step (Failures met on the way, below). The whole-core run's times are placed so that its release lands on the tenth edge after standby falls, as in the RTL's own timeline (controller note, Standby).

| Event or figure | tt | ss | ff |
|---|---|---|---|
| lock point of the calibration, vd (mV) | −126.6 | 136.0 | −52.0 |
| hold level code | 24 | 30 | 8 |
| held vd after 2 µs of standby (mV) | −108.7 | 136.9 | −39.5 |
| held vd less the lock point (mV) | 17.91 | 0.93 | 12.53 |
| held vd less the level asked for (mV) | 6.14 | −7.04 | −0.45 |
| held vd within 2 mV of its end after (ns) | 574 | 781 | 204 |
| common mode at the end of standby (mV from vcm) | 0.3 | −0.7 | 0.4 |
| oscillator settled within 10 % after its kick (ns) | 1.9 | 2.5 | 1.5 |
| hold opens, divider released (ns) | 95.1 | 95.2 | 95.1 |
| detector released (ns) | 100.1 | 100.1 | 100.1 |
| first fb rise, oscillator cycles after the release | 34 | 36 | 33 |
| residue: first fb rise less its reference at the detector (ps) | +314 | +913 | −51 |
| first detector pulse, net (ps) | +318 | +918 | −52 |
| vd five cycles after the release (mV) | 0.5 | 470.3 | −59.7 |
| worst common mode in the whole-core run (mV from vcm) | 45.0 | 32.5 | 50.0 |
| standby power (mW) | 3.438 | 2.870 | 4.687 |
| relock, model (µs) | 0.90 | 1.39 | 0.72 |

What the runs show:

- The relock row is met at every corner. It starts from the held level, with the standby run's own error, and from the residue of the whole-core run, worst over the accepted lock points, the trim's count phases and a residue one oscillator cycle either side (model note, Relock from the held lock point).
- The held vd misses ±10 mV of the lock point at tt and ff (standby-hold-accuracy on the pending list). The level lands within 7.04 mV of what the controller asks for at every corner. On the pump before its common-mode feedback was changed it landed within 4.89 mV and the held vd missed by 14.89 and 10.94 mV at tt and ff. That change of about 3 mV was not traced. The rest is the lock point that the controller solves from three 2048-cycle counts, where one count is about 18 mV of vd at tt. The 8192-cycle trim windows of the bandwidth issue bring that to about 4.5 mV.
- The common mode reaches 50.0 mV at ff, at the 50 mV target, and stays inside it at tt and ss (wake-common-mode on the pending list). In standby the common-mode feedback holds the lines within 0.7 mV of vcm, and the swing comes in the first 30 ns after the hold opens.
- At ss the first pulse is still 0.9 ns, because the divider's delay there is longer than the four input cycles it is preset to cover, and vd moves 0.33 V in five cycles. The relock at ss is 1.39 µs.

The same bench ran once at the crossing corners (`signoff sim` on signoff/qpll.toml with long/crossings.toml appended, blocks at sscold and ffhot, 2026-12-23, schematic with the extracted bank). At both it stops after the wake, at the filter's fit tolerance (crossing-runs on the pending list), so the figures below were read from the runs' own tables and timelines and no relock was computed.

| Figure | sscold | ffhot |
|---|---|---|
| lock point of the calibration, vd (mV) | −392.6 | −7.7 |
| trim step, vhi − vlo at level code 64 (mV) | 214.1 | 333.4 |
| hold level code | 105 | 0 |
| held vd after 2 µs of standby (mV) | −355.2 | 22.0 |
| held vd less the lock point (mV) | 37.4 | 29.7 |
| held vd within 2 mV of its end after (ns) | 744 | 891 |
| common mode at the end of standby (mV from vcm) | 14.8 | 18.5 |
| first fb rise, oscillator cycles after the release | 36 | 33 |
| residue at the detector (ps) | +912 | +182 |
| worst common mode in the whole-core run (mV from vcm) | 65.5 | 56.5 |

- At sscold the lock point lies beyond 0.35 V, where the quadratic through the trim counts reads it nearer vd = 0 (controller-lock-point on the pending list), and the held vd is 37 mV short of it.
- At ffhot the level code is 0, yet vhi and vlo sit 27.6 and 5.6 mV above vcm, so the lines are held 22 mV apart. With every level source off, only the off sources' leakage sets vhi and vlo at 105 °C on the fast process. It was not traced further.
- The common mode misses 50 mV at both crossings too.

Failures met on the way:

- The bench first solved the deposited lock point and hold level from trim counts at ±0.3 V, while the controller takes its counts with the lines at vhi and vlo on level code 64, whose step is 0.306 to 0.312 V at tt, ss and ff and 0.214 V at sscold. At sscold the level asked for (80) held vd at −265.6 mV against a lock point of −392.6 mV (blocks at sscold, 2026-12-23). The bench now reads the step at DC (trim point) and solves the deposit in it. At sscold the level became 105 and the error 37.4 mV, at ff the level moved from 9 to 8, and tt and ss kept theirs.

- Icarus's shim in ngspice reads at most 32 bits a port, and with the seven level bits the output vector had 36. The deck then never finished: 300 ns took more than 300 s where it had taken 8 s. The level now leaves through a second output port of the wrapper.
- The kit's pfet_01v8 bin failed its parameter check (Vsat negative) at L = 1 µm, W = 5.12 µm and nf = 2 in the bias cell's level source for bit 4, while the same finger at nf = 1 and at nf = 4 passed. Bit 4 is now two devices of one finger (mult = 2).
- With stage 4 of the divider on the rises of div8, the first fb rise came 1.21 to 2.17 ns after its reference, and vd left the held lock point by 0.3 to 0.7 V in the first cycles (divider note, Design failures).
- A 0.4 µs standby deck for the dynamics bench and the loop bench's model comparison left the common mode 72 mV from vcm at tt, and both benches refused their gain run (clean-clone CI run of commit 99ecfcf, 2026-12-22). They then ran the 2 µs deck, which ends within 42 mV at tt, ss and ff, and now take the same state from an operating point.
- The whole-core run first started in STANDBY and took osc_en, the release and nine cycles after it in one deck of 195 ns, which cost 709 s of CPU at tt. It now starts in WAKE two cycles before the release and runs five cycles after it.

## Design failures

- The settling run first took ten Newton iterations a step. Its phase integrator put the
  oscillator frequency in amperes on a 1 F capacitor, so gigaamperes sat in the matrix beside
  the pump's microamperes. Scaling it to picoamperes per hertz on 1 pF brought it to 2.7
  iterations a step.
- Direct Newton iteration at the operating point overflowed the varactor model's cosh
  ("3869.04 out of range for cosh"). ngspice recovers through gmin stepping, but the log then
  carries an error line, which the bench rightly treats as a failed run. The decks set noopiter,
  so gmin stepping starts at once. KLU brings the same overflow back.
- A behavioural div4 at a 200 ps step moved fb by up to 100 ps from cycle to cycle (settling
  run time step, above). The settling run now clocks its transistor stage from an XSPICE
  oscillator whose edges are breakpoints.
- ngspice wrote one time point twice where an XSPICE edge met a breakpoint, and the edge search
  refused the table. The bench now keeps only rows later than every row before them.
- The operating point with the common mode left free drove the varactor model's cosh out of
  range during gmin stepping, once the pump schematic was redrawn. A 100 Mohm resistor from vctp
  to vcm cured it for one version of the pump and not for the next, so the operating point also
  sets rshunt = 10 Gohm. Together they move the preset by less than 0.1 mV. The runs in the
  results table were made before rshunt was added.
- The first standby point stopped the dynamics bench at ss and then at ff, because gmin stepping
  overflowed the varactor model's cosh on every option set it tried (the default ramp and a
  smaller gmin floor at ss, ramps of 10, 3 and 2 at ff), although each reached the same solution.
  It now takes a gmin ramp of 1.5 first, which is clean at tt, ss and ff.
- With the deposit solved in the trim's step the level at ff became 8, and the standby point
  overflowed the varactor model with ramps of 1.5 and 3 and the default ramp alike, which stopped
  the dynamics bench and the loop bench at ff in the clean-clone CI run of commit 72ae751
  (2026-12-23). On that deck a ramp of 1.2 gave a clean log with the lines within 0.01 mV of the
  other ramps' solution, and a ramp of 4 and source stepping alone overflowed. The ramp of 1.2 is
  now tried second. With it the dynamics bench at ff gives 57.87 deg, the loop bench at ff meets
  every row (hold error 0.85 ps, model_settling 3.9 %), and the model fault on a patched copy
  gives 45.39 deg at ff (`signoff sim signoff/qpll.toml dynamics --corner ff`, and loop, commit
  07f43bc, 2026-12-23, schematic with the extracted bank). The whole CI was not rerun.
- The clean-clone CI run of 2026-12-21 (commit 54b8f60) stopped the loop bench at ss: with the
  oscillator's new bias inputs the operating point at the lock point overflowed the varactor
  model's cosh during gmin stepping again ("2411.84 out of range for cosh"), although it reached
  the same solution. The operating point now tries the default gmin ramp first and then a slower
  one (gminfactor 3, then 2), and accepts only a log without an error. At ss the default ramp
  overflows and the slower one gives a clean log with the CMFB output at 0.806 V; at tt and ff the
  default ramp is clean (gminfactor 3 alone would overflow at ff, which is why the default comes
  first).
- The first loop-full attempt of this version stopped in calibration, because the Makefile passed
  the header and cells as relative paths and the oscillator decks run in their own folders. They
  are now absolute.
- With 1.1 us after the step the hold error at ss read 12.3 ps, most of it the slow tail of the
  step response. The settling run now lasts 1.4 us after the step.
- The first transistor run that paused on fb was refused, although it ran to its stop with all
  four pauses. Its first pause printed "doAnalyses: Too many iterations without convergence" in
  place of "pause requested", which we read as the last message ngspice had stored. The bench now
  takes a doAnalyses line followed by "simulation interrupted" as a pause, requires exactly four,
  and still fails on every other error line.
- ngspice's compose stopped at a few hundred values ("compose: too many args"), and let cannot
  assign a range of a vector, so the reference PWL after the release (1,146 values in the run of
  `make loop-full`) is set one element a line.
- The first anchor was two fb periods after the second fb edge past 20 ns. The fb period of the
  whole core still grows by 1 to 1.6 ps a cycle there, so in the fb edges of the tt transistor run
  above that anchor would have missed the edge by 4.3 ps. The run now pauses on the fb rise after
  40 ns and predicts one period.
- With the divider of the relock change the settling run at ff stopped at 52.99 ns, 50 ps after
  the detector's release, with "Timestep too small" (`signoff sim signoff/qpll.toml loop --corner
  ff`, 2026-12-22, schematic with the extracted bank). The release ends 50 ps after the falling
  reference edge's midpoint, which is where the reference's fall ends too, but the reference PWL
  was written to six digits and the two breakpoints lay 5e-18 s apart. The reference is now
  written in full precision, so both are one breakpoint. The same deck cut at 120 ns ran through
  with it, and so did a 100 ps release ramp.

## Static phase offset

The lock rows hold the worst phase error over the last 20 cycles, so a static offset counts in
full. The pump pulls vd towards zero through its output conductance and through charge sharing on
the steered tail nodes, and the loop answers with an offset that grows with the lock point's vd.
The attempts below are the settling run at tt (band 4, pump code 3, lock point vd = -0.16 V,
schematic, 2026-12-20):

| Attempt | Change | Hold error at tt (ps) |
|---|---|---|
| 1 | first-cut pump, plain PMOS cascodes, 8 um steering switches | 30.2 |
| 2 | regulated PMOS cascodes (Front end note, pump section) | 23.7 |
| 3 | regulated cascodes and 4 um steering switches | 19.4 |
| 4 | matched detector inputs, transistor fb stage, CMFB preset, error read at the detector's clocks, 1.4 us budget | 5.6 |

Attempts 1 to 3 read the error at the detector's pins with a tanh fb and ran 1.1 us after the
step. Attempt 4 held 1.9 ps with the 1.1 us budget, where the tail of the step response was
crossing zero. At ss and ff the calibrated lock points of attempt 3 lay near vd = 0 (+0.01 V
and +0.10 V), and it held 3.0 ps and 0.6 ps there (signoff sim loop, ss and ff, 2026-12-20).
Attempt 4 holds 4.2 ps at ss and 3.4 ps at ff (results table).
