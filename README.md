# pirouette-iq

pirouette-iq is a 3.2 GHz quadrature clock PLL, delivered as hard IP for the transmit side of a
die-to-die link on SKY130 at 1.8 V. It multiplies a 100 MHz reference by 32 and gives differential
I and Q clocks for a quarter-rate serializer, with I as the forwarded clock. Every analog block is
a transistor schematic in the SKY130 PDK.

The loop is tuned differentially. The charge pump drives two control lines, vctp and vctn, and
the oscillator follows their difference vd. The MOS varactors are all of one type and are biased
through blocking capacitors, so that both control lines land on virtual-ground nodes held at the
pump's common-mode voltage. A common-mode step on the lines moves the two varactor pairs in
opposite directions and leaves the frequency nearly unchanged, which keeps serializer supply noise
out of the oscillator's control.

## Block diagram

```
 ref_in ──► pfd ──up/dn──► cp ══vctp/vctn══╦═► varbank (I tank) ─┐
  100 MHz    ▲              ▲ icp[2:0]     ║       lf ◄══╣        ├ band[2:0]
             │                             ╚═► varbank (Q tank) ─┘
             │                                      ▼
             └─ fb ◄── divider (/32) ◄── divbuf ◄── I core ◄═quadrature═► Q core
                                                      │                      │
                                             outbuf ──► out_i          outbuf ──► out_q
   bias ──► currents, vcm, vhi, vlo      varbias ──► vb1, vb2      refmon ──► ref_lost
```

| Block | Kind | Function |
|---|---|---|
| pfd | leaf | tri-state detector of kit flip-flops with a delayed reset, held idle by rst |
| cp | leaf | differential pump, (icp + 1) × 50 µA, NMOS steering, triode common-mode feedback |
| lf | leaf | two R1-C1 halves with C2, hold switches to vcm, vhi and vlo |
| varbank | leaf | varactor sub-pairs behind MIM blocking capacitors and a 3-bit MIM bank |
| varbias | leaf | varactor bias vb1 and vb2 from a replica varactor |
| qvco_core | leaf | two complementary cross-coupled cores with phase-shifted NMOS and PMOS coupling |
| outbuf, divbuf | leaf | CML buffers to the 150 fF loads and to the divider |
| cml_div2, cml2cmos, cmos_div2 | leaf | two CML divide-by-2 stages, a converter and three stages of kit flip-flops |
| bias, refmon | leaf | V/R bias with start-up, vcm, and the missing-reference timer |
| coil, qvco, divider, core | SPICE level | the coil pi model and the levels above the leaves |

## Results

Every figure comes from `signoff` runs of the schematic (no block is drawn yet), on the run named
beside it. A row marked pending is on the list in signoff/pending with its reason.

RESULTS_TABLE

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the
specification over the corners (tt; ss at 1.71 V and 105 °C with high resistors and capacitors;
ff at 1.89 V and −40 °C with low ones). Only a last line of SIGNOFF PASS is signed off. While
signoff/pending holds rows, the verdict is SIGNOFF OPEN.

## Using it

A fresh machine needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, `signoff` and Python 3.11
with pip. Each command below installs the Python packages that it needs.

```
make loop     # the closed loop at tt: prints its figures and writes doc/plots/lock_tt.png
make test     # the measurement tests
```

`make tuning` runs the oscillator bench at tt and draws the tuning curves, and `make loop-full`
runs the whole closed loop on transistors at tt, which takes about 75 CPU minutes. CI
(`.ci/run`) builds everything, runs the tests and then `signoff run` on each configuration.

| Path | Contents |
|---|---|
| xschem/ | hand-written leaf schematics, netlisted by `make netlists` into build/netlist |
| spice/ | the levels above the leaves |
| benches/ | ngspice decks of the sign-off benches, and block decks under benches/blocks |
| pirouette/ | measurements and the command benches (oscillator, closed loop) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, design notes and plots |
