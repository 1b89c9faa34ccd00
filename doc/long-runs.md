# Long runs

Some checks cost too much CPU for CI or use corners that are not signed off. Three make targets
run them:

| Target | What it runs | Figures |
|---|---|---|
| `make loop-full CORNER=tt` (or ss, ff) | the loop bench at the corner, then the whole closed loop on transistors (`python3 -m pirouette.loopbench --full`) on that run's header and cells | build/loop_full/CORNER/figures.md |
| `make crossings` | the loop, vco and blocks benches at the crossing corners sscold and ffhot | build/crossings/figures.md |
| `make mismatch` (SAMPLES=30, optional SEED) | the iq bench at tt with 30 fixed-seed mismatch samples | build/mismatch/figures.md, samples.csv |

Each target keeps its raw runs under build/ and writes its figures there, also when a run fails.
It exits non-zero when a simulation fails, when a figure is missing, or when a figure misses its
row in the sign-off files. The targets read the limits from signoff/qpll.limits.toml and
signoff/qpll.toml, so no limit is repeated here.

We ran every target once. The design (leaves, levels, benches and sign-off configuration) is that
of commit 60933c3 in every run, because branch long changes only the Makefile, long/, the tests of
long/ and this note. Each run names the commit that the target recorded when it started. A
"-dirty" commit had only target or script edits uncommitted. Every run is on the schematics with
the extracted varactor bank, as in the sign-off configuration, unless it says model.

The machine has 8 cores and was shared with other work (load average 5 to 8). We ran at most
three ngspice processes at a time, one thread each, so CPU seconds compare only roughly between
runs. Time points do not depend on load.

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

Runs: seeds 1 to 30 from `make mismatch` at tt (2026-12-22, commit a890697 with the Makefile
change of commit 7f6829b uncommitted, 267 s of analysis in all). Seeds 10001 to 10030 from
`make mismatch` when its default was SEED=1, at tt (started 2026-12-21, ended 2026-12-22, commit
364e92b, 264 s of analysis in all). The same signoff command on the seed 1 draw, run earlier on
2026-12-21 on commit 60933c3 with the target uncommitted, gave the same figure for every sample.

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
