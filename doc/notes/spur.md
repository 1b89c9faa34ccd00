# Reference spur

The reference spur comes from the ripple that the detector and pump leave on the control lines in lock. The spur bench (`python3 -m pirouette.spurbench`) holds the front end in lock at the corner's lock point and converts the ripple of vd into sidebands with the oscillator gain simulated at the same corner. Every figure below comes from the schematic.

## Bench

The bench has the pfd, cp, lf and bias leaves and both varactor banks with varbias, connected as in the core. The tank sides of the banks sit at vcm, as in the settling run, and the other bias outputs end in diode loads. The codes come from static levels through kit buffers. The wire loads are those of the core.

- The reference is a 100 MHz pulse with 100 ps edges behind 50 ohm.
- fb comes from a cmos_div2 stage and the divider's own output stage (divider_output in spice/divider.spice, the last flip-flop and its kit buffer). A 400 MHz clock through 50 ohm and a kit buffer drives them, and its delay sets the phase of fb.
- The band and lock point are those of the iq bench (band 4 at vd = -0.16 V at tt, band 5 at +0.01 V at ss, band 2 at +0.10 V at ff).
- Four 12 ns runs of the oscillator level give the pump code and Kvco. The runs at vd = -0.3 and +0.3 V give the chord gain, and the code is the one the trim picks for Icp·Kvco = 250 uA × 90 MHz/V. The runs at the lock point ±50 mV give Kvco.

The pump's CMFB output slews at about 1 V/us, so a run that starts from preset lines must preset it too. An operating point with the detector idle and vd held by a floating source gives the settled line voltages and CMFB output, and every transient starts from them.

The detector is released 21 ns after the start and each locked run lasts 9 reference cycles. The last 6 cycles give the drift of vd (slope of its cycle means) and its ripple. A short run first measures the delay from the divider clock to fb at the detector pin. Two runs then place fb 35 ps and 5 ps ahead of the reference, and secant steps follow, up to 5 runs in all. Each step interpolates between the nearest runs on either side of zero drift once there are such, and otherwise goes through the two runs nearest zero drift. The search ends on a run whose drift is below 4 mV/us (1 to 2 ps of detector offset), or on two runs no more than 5 ps apart whose drifts have opposite signs. The bench fails when neither happens.

## Measurement

The ripple amplitude at the reference frequency and its second and third harmonics comes from the Fourier integral of vd over the last 6 cycles, after the drift found from the cycle means is taken out. The integral is exact for the straight segments between the simulator's time points, so the short pump pulses are not aliased and the DC level of vd does not leak into the harmonics. Each tone of amplitude A at n times the reference frequency gives a sideband of Kvco·A / (2·n·fref) relative to the carrier (narrowband FM), and spur_dbc is the highest of the three. Where the search ends on two runs, it is the higher of their figures.

## Results

| Figure | tt | ss | ff |
|---|---|---|---|
| Reference spur, worst harmonic (dBc) | -82.65 | -82.40 | -66.83 |
| Harmonic | 1 | 1 | 1 |
| Ripple of vd at 100 MHz (mV) | 0.142 | 0.166 | 0.839 |
| Kvco at the lock point (MHz/V) | 104.04 | 91.13 | 108.67 |
| Pump code | 3 | 4 | 4 |
| Time from ref to fb at the pins when the lines hold (ps) | -19.4 | -27.3 | -4.9 |
| Drift of vd in the run that gives the figure (mV/us) | -3.32 | -0.83 | 6.19 |
| Locked runs | 4 | 3 | 3 |
| Analysis time of the locked runs and the delay run (s) | 166 | 169 | 141 |

These come from `signoff sim signoff/qpll.toml spur` at each corner (2026-12-20, schematic, with the pump netlist of that evening). The four oscillator runs add about 30 s a corner, so the bench takes about 3 CPU minutes a corner, more than the 2 minutes planned. Each locked run takes 40 to 55 s.

The limit is -45 dBc, and the worst corner is ff with 22 dB of margin. At the balance point the up and dn pulses carry nearly equal charge, and the differential pump cancels most of it before it reaches C2.

At ff the drift changes steeply within a few picoseconds of the balance point, and so does the ripple. The search ended there on two runs 0.9 ps apart on either side of the balance point, which gave -66.8 dBc (4.4 ps ahead, +6.2 mV/us) and -74.2 dBc (5.3 ps ahead, -4.3 mV/us). The bench reports the worse of the two. The run 35 ps ahead gave -49.0 dBc, so the spur row also depends on the loop settling at its balance point. An earlier version of the bench (11-cycle runs, search started at 90 and 50 ps) on the pump before its last change gave -78.0, -81.1 and -63.0 dBc at tt, ss and ff.

The offset at which the lines hold is the detector's static phase offset with the divider's own fb edge, the effect that the loop note describes for the whole transistor loop.

## Design failures met

- **Common mode of the lines.** The first version preset only vctp and vctn. The CMFB output then started from the value that the operating point gives with the lines forced, and the common mode of the lines rose to 1.08 V and stayed there for the 240 ns of the run (tt). The preset operating point described above fixed it.
- **Ripple away from the balance point.** With fb 3 ps behind ref at tt (before the kit buffer on fb), vd drifted by 109 mV/us and its ripple was 37 mV peak to peak, 8.5 mV at 100 MHz, close to the limit (-47.1 dBc with 104 MHz/V). At the balance point it is 0.14 mV. The search must therefore reach the balance point before the ripple is read.
- **Search from fixed clock shifts.** A first search started from two fixed clock shifts. At ss the flip-flops are slower, the first two runs put fb 170 and 230 ps behind ref, 260 to 320 ps from the balance point, the drift was far from linear there, and the search needed all 5 runs (347 s of CPU). Timing the divider first, and starting from skews near the balance points found at tt, ss and ff, brought every corner to 3 or 4 runs. Once runs lie on both sides of zero drift, the secant now interpolates between them, because extrapolating from two runs on one side overshot at tt.
- **Time step.** With a 50 ps maximum step the skew at the pins read 12 ps later than with 20 ps. Between 20 ps and 10 ps the skew moved by 0.6 ps and the ripple at 100 MHz by 1.5 dB at -72 dBc (tt, earlier fb driver without the kit buffer), so the bench uses 20 ps.
- **Operating point.** The preset operating point overflowed the varactor model's cosh during gmin stepping (tt with noopiter, ss without it), although it converged. It now starts Newton from a nodeset at the lock point, and the bench accepts that one message only when the stepping has completed and the values are printed.
- **Steep balance at ff.** With only the drift limit as the end of the search, ff missed 4 mV/us in 5 runs, because the drift changes by about 13 mV/us a ps near the balance point. The close pair on either side now ends the search.

## Open points

- The bench runs at the three sign-off corners only. It has not been run with mismatch or at the crossings.
- The ripple depends on the pump's leak and offset, which the pump rework may change, so the figures hold for the pump and detector netlists of this run.
