# Power

The power deck (benches/power.sp) runs the whole core on transistors at tt with the typical
corner's codes (band 4, pump code 3) into the 150 fF output loads. The oscillator is started by a
1 ns burst with I leading Q, the lines start 0.16 V apart, and the detector is released at 40 ns.
The row is the mean supply power from 60 to 100 ns.

## Window

The deck used to run 200 ns and average from 100 to 200 ns. One 200 ns run of that deck at tt
with the mean taken over several windows (a copy of the deck that `signoff sim signoff/qpll.toml
power --corner tt` wrote, schematic with the extracted bank, 2026-12-21) gave:

| Window (ns) | Mean power (mW) |
|---|---|
| 100 to 200 | 31.767 |
| 150 to 200 | 31.748 |
| 100 to 150 | 31.785 |
| 60 to 120 | 31.834 |
| 60 to 100 | 31.851 |
| 80 to 100 | 31.830 |

The power falls by about 0.1 mW over the run as the loop pulls in, so the earlier window reads
0.07 mW (0.2%) higher than the old one, against a limit of 60 mW. The run took 33,613 time points
and 1,465 s of analysis beside seven other simulations. The deck first ran 120 ns with the mean
from 60 to 120 ns (31.8336 mW in the clean-clone CI run of commit 992ead3) and now runs 100 ns
with the mean from 60 to 100 ns. The 100 ns deck (`signoff sim signoff/qpll.toml power --corner
CORNER`, schematic with the extracted bank, 2026-12-21) gave 31.851 mW at tt, as the window of the
200 ns run above did, in 129 s of CPU on the present machine. The row is judged at tt alone, and
the same deck gave 25.468 mW at ss and 40.179 mW at ff.

A larger maximum step was tried and not kept. With 10 ps and 12 ps in place of 6 ps the 120 ns
deck at tt read 32.284 and 32.285 mW, 1.4% above the 6 ps run, in 10,145 time points at 12 ps
(design runs of 2026-12-21).
