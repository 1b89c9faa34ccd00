# Long runs

Some checks cost too much CPU for CI or use corners that are not signed off. Four make targets
run them:

| Target | What it runs | Figures |
|---|---|---|
| `make loop-full CORNER=tt` (or ss, ff) | the loop bench at the corner, then the whole closed loop on transistors (`python3 -m pirouette.loopbench --full`) on that run's header and cells | build/loop_full/CORNER/figures.md |
| `make crossings` | the loop, vco and blocks benches at the crossing corners sscold and ffhot | build/crossings/figures.md |
| `make mismatch` (SAMPLES=30, optional SEED) | the iq bench at tt with 30 fixed-seed mismatch samples | build/mismatch/figures.md, samples.csv |
| `make tuning-full CORNER=tt` (or ss, ff) | the vco bench with its seven-point tuning curves (`--full-curves`), and the tuning plot drawn from them | build/tuning_full/CORNER/, doc/plots/tuning_CORNER.png |

Each target keeps its raw runs under build/ and writes its figures there, also when a run fails.
It exits non-zero when a simulation fails, when a figure is missing, or when a figure misses its
row. The limits are read from the sign-off configuration.

We ran the first three targets once. `make tuning-full` was run once at tt (oscillator note, Three tuning points a band). The design (leaves, levels, benches and sign-off configuration) is that
of commit 60933c3 in every run, because branch long changes only the Makefile, long/, the tests of
long/ and this note. Each run names the commit that the target recorded when it started. Every
run simulates the schematics with the extracted varactor bank, as the sign-off configuration
does.

The machine has 8 cores and was shared with other work (load average 5 to 8). We ran at most
three ngspice processes at a time, one thread each, so CPU seconds compare only roughly between
runs. Time points do not depend on load.

## Whole loop on transistors

`make loop-full CORNER=X` first runs the loop bench at corner X
(`signoff sim signoff/qpll.toml loop --corner X -j 1 --out build/loop_full/X/signoff`). That run
writes the header and cells of the corner and gives the settling run that the whole loop is
compared with. The target then runs `python3 -m pirouette.loopbench --full` on that header and
those cells in build/loop_full/X/run. The whole loop starts at the calibrated lock point with
every block on transistors, takes the 1 ns phase step 2.75 reference cycles after the release and
runs 142 reference cycles. The target judges the hold error against lock_corners and the fb
counts against lock_count_low and lock_count_high. It draws doc/plots/lock_full_X.png from the
whole-loop run.

| Figure | tt, settling run | tt, whole loop | ss, settling run | ss, whole loop | ff, settling run | ff, whole loop |
|---|---|---|---|---|---|---|
| Hold error, last 20 cycles (ps) | 1.861 | 2.609 | 14.90 | 10.71 | 0.977 | 1.205 |
| Settling time to 20 ps (us) | 0.764 | 0.764 | 0.944 | 0.804 | 0.664 | 0.654 |
| Peak error after the step (ps) | -989.5 | -985.2 | -979.7 | -986.4 | -998.1 | -983.0 |
| Oscillator cycles in an fb period, fewest and most | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 | 32, 32 |
| Time points, with the free run | 83,667 | 246,102 | 81,736 | 246,384 | 85,905 | 246,059 |
| Analysis CPU (s) | 373 | 1,705 | 353 | 1,703 | 380 | 2,056 |

Both runs of a corner share the calibration: band 4, pump code 3 and lock point -0.1266 V at tt,
band 5, code 4 and +0.1360 V at ss, band 2, code 4 and -0.0520 V at ff. Over the last 20 cycles
the two error records of a corner differ by at most 0.75 ps at tt, 4.21 ps at ss and 0.67 ps at
ff.

Runs: the settling runs are the loop benches of `make loop-full` at each corner (2026-12-21, tt on
commit 60933c3 with the first version of the target uncommitted, ss on commit 1d4f2e5 with script
edits uncommitted, ff on commit 364e92b). The whole loops are `make loop-full CORNER=tt` and
`CORNER=ss` on commit 364e92b (started on 2026-12-21) and `make loop-full CORNER=ff` on commit
7f6829b with script edits uncommitted (started on 2026-12-22). They ended on 2026-12-22 after 29,
29 and 35 minutes. Every loop bench exited 0 with all seven loop rows met, and every whole loop
met lock_corners and both count rows, so each target exited 0.

- At ss the error is still falling at the end of the run, by 0.17 ps a cycle in the settling run
  and 0.12 ps a cycle in the whole loop over the last 20 cycles. The hold error at ss measures
  that tail more than any steady error, and the whole loop holds 4.2 ps less than the settling
  run.
- The whole loop costs 4.6 to 5.4 times the CPU of the settling run for 3 times its time points,
  because its oscillator runs on transistors.
- The earlier whole loop at tt (Closed loop, Whole loop on transistors) held 3.3 ps and settled in
  0.55 us, on the blocks before the drawn bank and the present filter. The plot from that run was
  replaced by the one below.

![Whole loop on transistors at tt](plots/lock_full_tt.png)

The same plots at ss and ff are doc/plots/lock_full_ss.png and doc/plots/lock_full_ff.png.

## Mismatch sweep of the oscillator

`make mismatch` runs `signoff sim signoff/qpll.toml iq --corner tt --samples 30 -j 1`. signoff
sets MC_MM_SWITCH = 1 and a seed in the header of each sample, and the target reads the seed back
from that header. Without SEED the samples take seeds 1 to 30, so the first 12 are the samples of
the iq_error row. `make mismatch SEED=1` is another draw, with seeds 10001 to 10030. Both draws
also run the nominal point once. The bench reports the I/Q error at the outputs and at the tanks,
the smaller output swing, and the frequency at the band and vd of the tt lock point (band 4,
vd = -0.13 V).

| Figure | Draw | Mean | Sigma | RMS | Least (seed) | Greatest (seed) | Nominal |
|---|---|---|---|---|---|---|---|
| I/Q error at the outputs (deg) | seeds 1 to 30 | 0.973 | 0.839 | 1.276 | 0.068 (3) | **4.082 (29)** | 0.013 |
| | seeds 10001 to 10030 | 1.147 | 0.918 | 1.460 | 0.049 (10002) | 3.205 (10020) | 0.013 |
| I/Q error at the tanks (deg) | seeds 1 to 30 | 0.990 | 0.812 | 1.271 | 0.077 (11) | 3.843 (29) | 0.010 |
| | seeds 10001 to 10030 | 0.972 | 0.764 | 1.228 | 0.050 (10018) | 2.736 (10025) | 0.010 |
| Swing, smaller of I and Q (mVppd) | seeds 1 to 30 | 1255.7 | 31.5 | | 1204.5 (27) | 1310.1 (16) | 1279.6 |
| | seeds 10001 to 10030 | 1245.6 | 47.0 | | 1141.3 (10025) | 1316.6 (10010) | 1279.6 |
| Frequency (GHz) | seeds 1 to 30 | 3.2007 | 0.0018 | | 3.1967 (11) | 3.2046 (6) | 3.2000 |
| | seeds 10001 to 10030 | 3.2005 | 0.0019 | | 3.1960 (10014) | 3.2049 (10025) | 3.2000 |

Runs: seeds 1 to 30 from `make mismatch` at tt (2026-12-22, commit bc616e7, 261 s of analysis in
all). An earlier run of the same target on commit a890697 gave the same figure for every sample.
Seeds 10001 to 10030 from `make mismatch` when its default was SEED=1, at tt (started 2026-12-21,
ended 2026-12-22, commit 364e92b, 264 s of analysis in all). The same signoff command on that
draw, run earlier on 2026-12-21 on commit 60933c3 with the target uncommitted, gave the same
figure for every sample.

- Sample 29 misses iq_error with 4.082 degrees against the limit of 4 degrees, and `make mismatch`
  exits non-zero. Its tanks carry 3.843 degrees, so the error is made in the cores and not in the
  buffers. Its swing and frequency are ordinary.
- The row's own 12 samples give 1.924 degrees at worst (sample 5), as in the CI run, and only
  the longer sweep finds the miss. Over both draws, 1 sample in 60 lies above 4 degrees and 2 lie
  above 3 degrees, with 1.371 degrees rms. A signed error of zero mean and that rms puts 4 degrees
  at 2.98 sigma, or about 0.3% of parts above the limit.
- The swing keeps more than 1.1 Vppd in every sample against the 400 mVppd of output_swing.

Seeds 1 to 30:

| Seed | I/Q error at the outputs (deg) | I/Q error at the tanks (deg) | Swing (mVppd) | Frequency (GHz) |
|---|---|---|---|---|
| 1 | 0.996 | 0.844 | 1234.0 | 3.1996 |
| 2 | 0.303 | 1.006 | 1207.8 | 3.2035 |
| 3 | 0.068 | 0.264 | 1238.2 | 3.2010 |
| 4 | 0.609 | 0.103 | 1241.6 | 3.2029 |
| 5 | 1.924 | 2.029 | 1239.3 | 3.2010 |
| 6 | 0.665 | 0.370 | 1255.7 | 3.2046 |
| 7 | 1.688 | 0.724 | 1210.1 | 3.2015 |
| 8 | 1.750 | 2.054 | 1245.2 | 3.2015 |
| 9 | 0.248 | 0.339 | 1244.8 | 3.2010 |
| 10 | 1.540 | 0.975 | 1265.9 | 3.2000 |
| 11 | 0.268 | 0.077 | 1220.3 | 3.1967 |
| 12 | 0.156 | 0.149 | 1278.3 | 3.2012 |
| 13 | 0.445 | 1.243 | 1298.3 | 3.1995 |
| 14 | 1.923 | 2.125 | 1255.5 | 3.1999 |
| 15 | 0.744 | 0.248 | 1232.9 | 3.2004 |
| 16 | 1.138 | 0.711 | 1310.1 | 3.2005 |
| 17 | 0.422 | 0.701 | 1263.0 | 3.1981 |
| 18 | 0.621 | 0.933 | 1227.6 | 3.2028 |
| 19 | 1.004 | 1.160 | 1276.1 | 3.2002 |
| 20 | 1.943 | 1.516 | 1251.4 | 3.2019 |
| 21 | 1.361 | 1.438 | 1251.4 | 3.2043 |
| 22 | 0.556 | 0.398 | 1275.5 | 3.2006 |
| 23 | 0.903 | 1.573 | 1248.2 | 3.2006 |
| 24 | 0.202 | 1.201 | 1208.7 | 3.1986 |
| 25 | 1.006 | 0.633 | 1277.7 | 3.1981 |
| 26 | 0.076 | 0.086 | 1291.7 | 3.1988 |
| 27 | 0.102 | 0.574 | 1204.5 | 3.2011 |
| 28 | 1.221 | 1.683 | 1301.8 | 3.1998 |
| 29 | 4.082 | 3.843 | 1304.6 | 3.2002 |
| 30 | 1.224 | 0.698 | 1309.6 | 3.2008 |

Seeds 10001 to 10030:

| Seed | I/Q error at the outputs (deg) | I/Q error at the tanks (deg) | Swing (mVppd) | Frequency (GHz) |
|---|---|---|---|---|
| 10001 | 1.056 | 1.033 | 1188.0 | 3.2008 |
| 10002 | 0.049 | 0.223 | 1158.9 | 3.2018 |
| 10003 | 0.071 | 0.265 | 1203.7 | 3.2004 |
| 10004 | 0.082 | 0.225 | 1250.5 | 3.1977 |
| 10005 | 1.778 | 0.762 | 1254.9 | 3.2003 |
| 10006 | 2.588 | 1.863 | 1260.1 | 3.2003 |
| 10007 | 1.425 | 1.514 | 1201.7 | 3.2014 |
| 10008 | 0.401 | 0.559 | 1247.4 | 3.1995 |
| 10009 | 1.201 | 0.477 | 1207.4 | 3.2010 |
| 10010 | 2.230 | 1.684 | 1316.6 | 3.2018 |
| 10011 | 0.859 | 0.576 | 1242.9 | 3.1990 |
| 10012 | 2.090 | 2.111 | 1279.8 | 3.1977 |
| 10013 | 0.441 | 0.252 | 1268.8 | 3.1977 |
| 10014 | 0.694 | 0.869 | 1202.0 | 3.1960 |
| 10015 | 0.621 | 0.521 | 1305.9 | 3.2016 |
| 10016 | 1.691 | 1.177 | 1277.0 | 3.2019 |
| 10017 | 0.552 | 0.123 | 1267.1 | 3.2013 |
| 10018 | 0.785 | 0.050 | 1224.3 | 3.2003 |
| 10019 | 0.063 | 0.470 | 1309.3 | 3.1998 |
| 10020 | 3.205 | 2.630 | 1284.1 | 3.2004 |
| 10021 | 2.425 | 1.963 | 1290.1 | 3.2001 |
| 10022 | 1.524 | 1.633 | 1258.9 | 3.2014 |
| 10023 | 1.517 | 1.414 | 1279.7 | 3.2000 |
| 10024 | 1.449 | 1.061 | 1281.5 | 3.1988 |
| 10025 | 2.892 | 2.736 | 1141.3 | 3.2049 |
| 10026 | 0.419 | 0.407 | 1270.0 | 3.2026 |
| 10027 | 0.162 | 0.103 | 1243.2 | 3.1998 |
| 10028 | 1.676 | 1.391 | 1212.9 | 3.2044 |
| 10029 | 0.228 | 0.321 | 1289.2 | 3.1995 |
| 10030 | 0.234 | 0.736 | 1151.3 | 3.2016 |

The vco bench also has a mismatch mode (`--cmrr-band N`), which runs the gain points of one band
for tuning_cmrr. At about 6 CPU minutes a sample it was not part of this sweep.

## Crossing corners

The crossings put the passives at the corner opposite the transistors:

| Corner | Models | Supply | Temperature | Resistors and capacitors | coil_q |
|---|---|---|---|---|---|
| sscold | ss | 1.71 V | -40 C | low | 12 |
| ffhot | ff | 1.71 V | 105 C | high | 10 |

long/crossings.toml holds these two [[corner]] entries. `make crossings` appends them to a copy
of signoff/qpll.toml in build/crossings/qpll.toml, checks it with `signoff validate`, and runs
`signoff sim build/crossings/qpll.toml BENCH --corner C -j 1` for the loop, vco and blocks benches,
one corner at a time. signoff accepted both entries ("The keys, types and limits are valid. No
check was run."), and every bench ran at both corners.

The loop bench prints its figures only after its model comparison, which stopped at both
crossings. The settling and transistor runs had finished, so long/crossings.py measures their
figures from the records they left (phase_error.csv, phase_step.json and the transistor run's
waves) with the bench's own functions. On the loop benches of the three sign-off corners above the
same measurement gives the printed figures exactly.

| Figure | sscold | ffhot | Limit |
|---|---|---|---|
| Band, pump code, lock point (V) | 0, 3, -0.3926 | 7, 2, -0.0081 | |
| Chord gain over +/-0.3 V (MHz/V) | 71.3 | 110.9 | |
| Hold error, last 20 cycles (ps) | 14.36 | 7.589 | at most 20 |
| Settling time to 20 ps (us) | 0.734 | 0.814 | |
| Peak error after the step (ps) | -971.8 | -988.4 | |
| Oscillator cycles in an fb period, fewest and most | 32, 32 | 32, 32 | exactly 32 |
| Rise of the C1 difference over three cycles (mV) | 7.158 | 3.418 | at least 1 |
| Settling run, time points and analysis CPU (s) | 82,439, 358 | 82,629, 395 | |
| Transistor run, time points and analysis CPU (s) | 26,379, 186 | 26,196, 226 | |
| Model comparison | stopped | stopped | |

- At sscold the standby-exit run of the model fit overflowed the varactor model at its operating
  point with all four option sets (ngspice: "Error: 1176.93 out of range for cosh"). The blocks
  bench at sscold stopped at the same run.
- At ffhot the filter impedance fit gave an rms log error of 0.051, above the 0.05 that the blocks
  bench accepts, in the loop bench and in the blocks bench. The same fit on the impedance records
  of the sign-off loop benches gives 0.0369 at tt, 0.0306 at ss and 0.0454 at ff, and 0.0461 on
  the sscold record, so the bound is nearly reached at ff as well (blocksbench.fit_filter run on
  those records, 2026-12-22).
- sscold locks in the lowest band at -0.39 V, because band 0 runs at 3.2298 GHz at vd = 0 there.
  The lock point is inside the accepted +/-0.56 V.

| Figure | sscold | ffhot | Limit |
|---|---|---|---|
| Lowest frequency (GHz) | **3.1808** | 2.8606 | at most 3.12 |
| Highest frequency (GHz) | 3.5655 | 3.2829 | at least 3.28 |
| Worst band overlap (%) | 120.5 | 153.5 | at least 30 |
| Tuning-gain CMRR (dB) | 35.6 | **25.5** | at least 26 |
| Drift from -40 to 105 C in lock (MHz) | -12.61 | -13.87 | |
| band_hold_temperature margin (MHz) | 8.76 | 10.98 | at least 0 |
| Analysis CPU (s) | 385.1 | 372.7 | |

- band_low misses at sscold by 60.8 MHz, against 5.1 MHz on the schematic bank (Oscillator,
  Crossing runs).
- tuning_cmrr misses at ffhot by 0.5 dB, against 1.8 dB on the schematic bank.
- band_high is met at ffhot by 2.9 MHz.

The blocks bench printed no figure at either crossing, so loop_bandwidth, phase_margin, jitter,
jitter_stretch, relock and cold_lock are not measured there.

Runs: `make crossings` on commit 08033cb (2026-12-22, schematic with the extracted bank). Every
bench exited 1, so the target exited non-zero. Its last step ran the script of commit bc616e7.
We then ran long/crossings.py again on the same runs, after it was changed to stop counting rows
that signoff reports as "met on the schematic" as misses.
