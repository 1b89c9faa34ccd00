Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. They worked concrete cases through it by hand and with the kit's
model files, without simulation. The plan was fixed for every finding. The table keeps each
failing case, its severity, the fix, and the bench or run that covers it. A figure that is still
missed stands on the pending list of the sign-off configuration with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The band search kept the highest band whose centre lies below the target. With centres at
       3.160 and 3.215 GHz it keeps 3.160 GHz, lock needs +40 MHz and a band that reaches
       ±36 MHz rails the pump.
     - high
     - The search ends on the band whose lock point, from the trim counts, is nearest vd = 0, and
       tries the neighbour when the lock point lies beyond half a step.
     - logic bench scenarios band_edge on the tt, ss and ff curves (target 10 MHz below, on and
       above each band edge) and between_bands_ss
   * - R2
     - The band span ignored the MIM spread (−11% to +11.5%), the slow corner's smaller varactor
       swing and the quadrature pulling, so the top band ended near 3.24 GHz at ss and the overlap
       fell to about 4%.
     - high
     - Span set from oscillator benches at ss and ff, 1.3 steps of tuning at ss, varactor biases
       from a replica.
     - vco bench rows band_low, band_high and band_overlap at every corner
   * - R3
     - Pair B was tuned through its gate-bias resistors, a pole at 14 MHz or lower on half of the
       oscillator gain. Phase margin fell to 41 to 50 degrees and the CMRR above the pole to −6 dB.
     - high
     - Both control lines on virtual-ground nodes (pair A wells at vctp, pair B gates at vctn),
       tank sides behind blocking capacitors. The port capacitance is counted in C2.
     - vco bench row tuning_cmrr; loop bench (phase step on transistors)
   * - R4
     - The varactor C-V is two tanh terms, so Kvco peaks at vd = 0 and falls to 9% of the peak at
       vd = 0.56 V. A trim on a ±0.3 V chord leaves the crossover anywhere from 2.6 to 5.2 MHz.
     - high
     - Each pair split into two sub-pairs biased about 0.3 V apart in vd.
     - vco bench tuning curves (plot); blocks bench rows loop_bandwidth and phase_margin at every
       accepted lock point
   * - R5
     - Bandwidth was taken as the crossover. The first-cut values cross over at 3.8 MHz with a
       closed-loop bandwidth of 5.9 MHz, above the limit.
     - medium
     - Bandwidth is the −3 dB frequency of the jitter transfer, crossover near 2.6 MHz, sampling
       lag in the model.
     - model known-answer test of a textbook loop (tests/test_model.py) and the loop_bandwidth row
   * - R6
     - Trim resolution left Icp·Kvco between −20% and +24% of target (54.6 degrees of margin).
     - medium
     - 2048-cycle trim windows, nominal 250 µA, Icp·R1 held by the V/R bias.
     - blocks bench, which runs the controller's trim on the model at every corner
   * - R7
     - The detector and pump ran while the filter was held, so their current moved each trim end
       0.1 V inward and Kvco read 33% low.
     - high
     - Detector held in reset and pump off whenever hold is not 00, except for the 1 µs before a
       release, when the pump runs at hold 01 with the detector still in reset (T5).
     - logic bench release check in every cycle of every scenario
   * - R8
     - A 64-cycle lock window declared lock on a loop that slips a cycle every 4 µs.
     - high
     - Lock from a running edge difference held at zero for 1024 cycles, loss of lock on a drift
       of two.
     - logic bench scenarios slow_slip and slip_after_wake; the logic fault
   * - R9
     - The missing-reference detector was clocked by fb, so with no reference nothing was flagged.
     - medium
     - refmon, an RC timer restarted by each reference edge and enabled by en alone.
     - refmon leaf in the loop bench; logic bench scenarios with a 1 µs reference gap and a
       reference that never starts
   * - R10
     - Calibration failure was judged on band 0 or 7 alone, failing a part that would lock and
       passing an interior band that cannot reach the target.
     - medium
     - Failure when the best band's lock point lies beyond ±0.56 V of vd or the trim code leaves
       0 to 7.
     - logic bench scenarios with the lock point and the pump code out of range, unreachable_ss,
       and both end bands
   * - R11
     - With no phase shift in the coupling the quadrature oscillator has two stable modes, 160 MHz
       apart at ss, and a wake-up in the wrong one leaves the held band 2.9 steps off.
     - high
     - A deliberate phase shift in the coupling path so that I leads Q at every corner.
     - vco bench (every run starts with Q leading I and must find I leading Q); iq bench at every
       corner and over the 12 mismatch samples

Second review
-------------

A second reading of the plan and the specification, without simulation, gave five more cases.
Each that held for the plan is kept below with its state in the design.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The relock timeout (10 µs) expires before a 1024-cycle lock window (10.24 µs) can declare
       lock, so every wake from standby abandons a good lock for a full search.
     - high
     - Default timeout of 16 µs, and a floor of the lock window plus 2 µs in the controller.
     - logic bench scenario standby_fallback
   * - S2
     - After a 1 µs reference gap the oscillator runs on, fb gains about 100 edges over ref, and
       a lock rule that needs the running difference at zero never declares lock again. A
       single slip, or a count read one off across the clock domains, does the same.
     - high
     - A new baseline difference at the start of each lock window, with lock declared while the
       difference stays within one count of it.
     - logic bench scenario reference_gap
   * - S3
     - In a long standby at 105 °C the held control lines leak, vd as well as the common mode,
       because only vctp carries the varactor wells. The relock row started from undisturbed
       voltages would pass whatever the real relock time is.
     - medium
     - The filter is held to vcm (hold 01) with vcm kept alive in standby, and the relock row
       runs from vd = 0 to the furthest accepted lock point with the worst divider phase.
     - logic bench scenario standby_relock; blocks bench row relock
   * - S4
     - A band calibrated at −40 °C and warmed to 105 °C in lock can run out of tuning, because
       each sign-off corner calibrates and runs at one temperature.
     - medium
     - The vco bench holds the locked band and vd from −40 to 105 °C at each corner and checks
       that the band still covers the drift from the worst accepted lock point.
     - vco bench row band_hold_temperature (the project's own)
   * - S5
     - The trim measures the gain on the ±0.3 V chord, but the bandwidth follows the gain at the
       lock point, which within the allowed ±25% can put the bandwidth at 2.3 MHz.
     - medium
     - The varactor sub-pairs flatten Kvco (92 to 105 MHz/V over ±0.5 V at tt in the vco bench),
       and the model must report the worst bandwidth and margin over every accepted lock point.
     - blocks bench rows loop_bandwidth and phase_margin, worst over every accepted lock point

Review of the first loop and the plan for the controller, model and corners
---------------------------------------------------------------------------

The first closed loop on transistors was read as a designer reads it (netlists, notes, lock
transients and tuning curves), and the repairs and the parts planned next went to one further
reviewer with the specification, the plan and the notes. T7 and T8 concern the bank and are
covered with the drawn cell.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The whole transistor loop at tt held 61.3 ps of static error while the settling run that
       signs lock_typical held 19.4 ps. The detector's inputs saw a 100 ps reference edge and a
       flip-flop's fb edge, the pump's steered tail nodes followed the lines, and the settling
       run's fb was an ideal tanh edge.
     - high
     - Matched receiving paths on both detector inputs, tail nodes held still, and the settling
       run keeps the last divider stages and the fb driver as transistors.
     - cp_offset.sp over ±0.56 V at tt, ss and ff (pump note); settling run at every corner (loop
       bench); a recorded make loop-full run at tt against its settling run (loop note)
   * - T2
     - Saturated steering switches have little headroom at ss: at 1.71 V and vd = −0.3 V the
       lower line sits at 0.705 V with the tails 30 mV above saturation, so the tail cascode
       leaves saturation.
     - high
     - The saturated steering switch is the tail cascode, its high level from a switch-sized
       replica, with wider tails.
     - cp_current.sp and cp_offset.sp at ss, 1.71 V, vd = −0.56 V, code 7 (pump note)
   * - T3
     - The trim corrects only the ±0.3 V chord. Pulse gain, the held step, code rounding, count
       resolution and the local gain at an accepted lock point spread the bandwidth about 2:1
       over the corners, wider than the 3 to 5 MHz window.
     - high
     - Hold levels from the same V/R reference as Icp·R1, the slope at the lock point from a
       quadratic through the controller's counts, the pump's gain from lock-sized pulses at
       every corner, and the worst bandwidth and margin over every accepted lock point.
     - lf.sp (held step over Icp·R1 at every corner); blocks bench rows loop_bandwidth and
       phase_margin; model known-answer test
   * - T4
     - A lock detector that takes a new baseline every window misses a loop that slips a cycle
       every 12.8 µs at a band edge.
     - medium
     - The baseline is kept from the moment lock is declared, and loss of lock is a drift of two
       counts from it. The window restarts on release, so the relock timeout still holds.
     - logic bench scenarios slow_slip and slip_after_wake; the logic fault
   * - T5
     - The pump's CMFB output floated in standby, so at 105 °C it woke at a rail and slewed back
       at about 1 V/µs while the lines lost common mode.
     - medium
     - The CMFB amplifier stays biased while the bias cell runs, and the controller enables the
       pump with the detector in reset for 1 µs before every hold release.
     - cp_loop.sp standby exit at ss, 1.71 V (pump note); logic bench release check; blocks
       bench row relock
   * - T6
     - CI would have needed about 270 core-minutes against 240, with the settling run alone at
       879 s of CPU a corner.
     - high
     - A CPU budget for each bench in the README that sums to 200 core-minutes or less, a
       shorter settling run, the pump gain from a run of 200 ns or less, and the model fault
       aimed at a short bench.
     - README table of bench costs; the settling run takes 10 to 13 CPU minutes a corner, over
       its 5-minute share, and stands on the pending list
   * - T7
     - The tuning CMRR (30.9 dB at ss) rested on a 16 mV offset between vb1 and vb2, and the
       running oscillator held a pair A/B asymmetry whose cause was not found.
     - medium
     - The 16 mV came from the vco bench holding the lines at vdd/2 instead of vcm, and the
       asymmetry is the tank's second-harmonic common mode, which the varactors turn into a loss
       term of opposite sign in the two pairs. varbias now has equal switch drops and a designed
       offset (vb1 + vb2 20 mV below 2 vcm) that cancels that term. On the extracted bank the
       n-well junctions of pair B sit on its floating nodes, about 20 fF more than pair A's gate
       nodes carry, so pair B's blocking MIMs are 17.5 um and pair A's 16.5 um.
     - vco bench on the extracted bank (30.3, 32.0, 29.5 dB at tt, ss, ff; 23.3 and 23.8 dB at
       tt and ss with equal blocking MIMs); 12 mismatch samples at tt on the schematic bank
       (22.2 to 37.3 dB, 6 under 26); oscillator note
   * - T8
     - Holding one band from −40 to 105 °C left −5.6 MHz of tuning at ss, and the gain at ss
       fell to 62 MHz/V at the edge of ±0.5 V because the varactor bias does not follow the
       varactor corner.
     - medium
     - A bias that follows the varactor corner was studied and not built, because the MOS
       threshold's temperature coefficient cancels its process shift at the ss and ff corners.
       The pair offset was raised by 45 mV instead, and on the extracted bank the band step
       was cut by a third (75 fF bank units), so a band needs less tuning to hold.
     - band_hold_temperature on the schematic bank (14.32, 1.42, 13.71 MHz at tt, ss, ff), on
       the extracted bank with 105 fF units (8.93, −5.36, 3.32 MHz), and with 75 fF units
       (16.51, 2.99, 12.6 MHz, vco bench, 2026-12-21)
   * - T9
     - The settling run preset the lines but not the pump's CMFB output, so the common mode rose
       from 0.90 to 1.08 V and took about 700 ns to return, under the 1 ns step.
     - medium
     - The CMFB output is preset in every run that starts from preset voltages, and the CMFB
       settles well inside the relock time.
     - settling and transistor runs at every corner, which preset the CMFB output from an
       operating point (loop note)
   * - Line CM
     - The pump held the lines 11 to 54 mV above vcm, where tuning_cmrr misses 26 dB.
     - high
     - Cascoded CMFB with its triode drains set near 0.18 V.
     - tuning_cmrr_pump_cm, spur bench (29.7 to 34.2 dB)
   * - Sources
     - The leaf schematics were written by Python scripts, so the circuits were Python and not
       xschem.
     - medium
     - Every leaf is drawn by hand in xschem as a readable circuit, and the scripts are removed.
     - pfd, cp, bias, qvco_core, outbuf and divbuf were compared device by device with the
       netlists before (the pump's driver columns with netgen); lf, refmon, cml_div2, cml2cmos,
       cmos_div2, varbias and varbank with netgen, each "Circuits match uniquely" against the
       generated sheet's netlist

Review of the controller
------------------------

The controller's RTL and its bench were given to a reviewer with the plan, the review tables and
the controller note, who worked sequences through them and ran directed simulations in Icarus.
Each fault below was shown with its failing case, which is now a scenario of the logic bench
(`signoff sim signoff/qpll.toml logic`, 25 scenarios, no failure, 2026-12-20).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After a wake the loop locks falsely and slips. Each return from LOCKED to ACQUIRE cleared
       the relock timer, and a false lock takes less than the 13 µs floor, so the controller
       never fell back (12 false locks and no fallback in 30,000 cycles at tt).
     - high
     - A second slip after release starts a full calibration.
     - logic bench scenario slip_after_wake
   * - C2
     - A target that no band reaches passed calibration at ss, because the lock point came from
       a straight line through the ±0.3 V counts (read as +0.55 V).
     - high
     - A third trim count at vd = 0, and the lock point and slope from the quadratic through the
       three counts.
     - logic bench scenario unreachable_ss; the remaining error of the quadratic beyond 0.45 V
       is on the pending list (controller-lock-point)
   * - C3
     - At ss the same straight line kept band 6 (+0.488 V) over band 7 (−0.397 V).
     - medium
     - The quadratic lock point.
     - logic bench scenarios between_bands_ss and band_edge on the ss and ff curves
   * - C4
     - Window and target registers were read during a calibration, so a write in the middle of
       one gave a calibration failure or the wrong band.
     - medium
     - The registers are latched at the start of each calibration.
     - logic bench scenario calibration_writes
   * - C5
     - lol and the gap flag survived en low while ref_lost was high, and the RTL and the mapped
       netlist disagreed.
     - medium
     - One asynchronous control for each flop.
     - logic bench scenario lol_through_reset; the reset test checks values as well as unknown bits
   * - C6
     - With standby held through the bias wait, the oscillator enables rose for one cycle.
     - low
     - The sequencer goes from the bias wait straight to standby.
     - logic bench scenario standby_through_bias
   * - C7
     - A bench check that could never fail, and a slip scenario that stopped at the first lol.
     - low
     - The checks watch the whole scenario.
     - the logic fault (a fresh lock baseline every window) is caught by two scenarios
   * - C8
     - The ref_lost status bit was visible for three cycles only.
     - low
     - The bit is held until clear_lol.
     - logic bench scenario reference_gap (status read in lock after the gap)

Review of the drawn cell
------------------------

The varactor-and-bank cell was reviewed from its layout script, the layout plot, the extracted
netlist and the runs named below. Each finding names the run that covers it. The figures come
from the extracted layout unless said otherwise, and every run was made on 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Finding
     - Severity
     - Fix
     - Covered by
   * - L1
     - Symmetry: the cell mirrors tp and tn about its vertical centre line, the sub-pairs of each
       pair are split into halves about a common centroid (A1 A2 A2 A1, B1 B2 B2 B1), and vctp
       and vctn run as two adjacent metal 3 lines of equal length. tp and tn each carry 77.7 fF
       to vss and 230 fF in all.
     - none
     - None needed.
     - `signoff extract signoff/varbank.toml varbank` and the extracted netlist (layout note)
   * - L2
     - The control lines are not balanced: vctp carries 142.7 fF to vss and vctn 45.8 fF (262
       and 165 fF in all), because the wells of pair A sit on vctp. Each line also sees about
       1 pF of varactor, so the filter's C2 differs by about 10% between the lines.
     - low
     - None in this cell. The closed loop runs with the extracted cell.
     - extracted netlist; loop and blocks benches at tt, ss and ff
   * - L3
     - The layout adds 158 to 163 fF to the differential tank, which moved every band down by 5
       to 7% (band_high 3.2502 GHz at tt against 3.4893 GHz on the schematic).
     - high
     - Each fixed MIM is cut from 25.8 to 22.7 um a side in the sheet and the script (23.7 um
       since the bank units were made smaller, T8).
     - bank bench and vco bench before and after the cut (band_high 3.4752, 3.4094, 3.5392 GHz
       and band_low 2.9463, 2.8506, 3.0364 GHz at tt, ss, ff); with 6.1 um units and 23.7 um
       fixed MIMs band_high 3.4049, 3.3346, 3.4736 GHz and band_low 3.0090, 2.9198, 3.0975 GHz
   * - L4
     - Behind the blocking capacitors the wiring and the n-well junctions of pair B add fixed
       capacitance, so each band keeps less of its tuning range, and pair B's floating nodes
       carry about 20 fF more to vss than pair A's.
     - medium
     - Pair B's blocking MIMs are 17.5 um and pair A's 16.5 um, which restores the balance. The
       band step was cut by a third instead of restoring the tuning range (T8).
     - tuning_cmrr and band_hold_temperature met at every corner (vco bench)
   * - L5
     - The bank bench measures the cell's small-signal capacitance at its DC bias, where the two
       pairs meet the ends of the range at different slopes, and gives 13.61 to 16.96 dB against
       the 26 dB of bank_cmrr (16.9 dB on the schematic, so the cell misses before layout).
     - high
     - Not fixed. The cell's balance holds: with vb1 and vb2 symmetric about vcm it gives 40.07,
       37.64 and 37.68 dB. The miss is the -20 mV skew of varbias, which the oscillator needs
       against its tank's second harmonic. Three attempts at a smaller skew with tail capacitors
       or tail RC took tuning_cmrr at ff to 14.9 to 23.1 dB, so none was kept, and the row stands
       unmet after three attempts.
     - `signoff sim signoff/varbank.toml bank` at tt, ss and ff; design runs of the bank deck and
       of the vco bench's CMRR-only option (oscillator note); bank_cmrr on the pending list
   * - L6
     - Magic extracts every varactor finger as its own device, which made one oscillator
       tuning point take over 20 CPU minutes instead of 7.4 s.
     - high
     - The oscillator configuration simulates the extraction with each varactor's 40 fingers
       joined into one instance, with every wiring capacitor kept.
     - vco bench at tt on both netlists (layout note)
   * - L7
     - The extracted ports raised the filter's C2 from 1.25 pF to 1.49 to 1.91 pF a line, and
       the phase margin fell to 54.51 deg at ss and 52.50 deg at ff.
     - high
     - The smaller band step (T8) narrowed the accepted lock points, and the C1 units are 45 um
       in place of 38.5 um (about 33 pF a line at tt).
     - blocks bench phase_margin at every corner: 58.15, 57.82 and 57.03 deg at tt, ss and ff
       (copy of the tree with the new sheet, 2026-12-21, and 57.03 deg worst in the clean-clone CI
       run of commit 5eeaac7); the model fault halves C1, gives 51.39 deg at tt and is caught in
       that CI run
   * - L8
     - After the varactors were joined, the 56 switch fingers of each bank, extracted one device
       each with their own body-resistor nodes, still took about 40% of an oscillator point.
     - medium
     - The merge joins the parallel fingers of each switch and driver into one nf instance, the
       schematic's form, with the fingers' junction areas added up. The switches keep one
       mismatch draw each, as in the schematic.
     - two vco points at tt on both netlists, within 0.02 MHz and about 40% cheaper (layout note);
       vco, iq, loop, blocks and spur benches at tt on the joined netlist

Review of the relock plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Relock missed at every corner (2.69 to 4.26 µs against 2 µs), because standby held the
       filter at vcm, so every wake was a frequency acquisition from vd = 0 after 16 wake cycles
       and a 1 µs pump lead.
     - high
     - In standby the pump stays enabled with the detector in reset, and the lines are held at
       the calibrated lock point through hold 10 or 11 at a level code that sets vhi and vlo in
       the bias cell. The wake has no pump lead.
     - relock from the blocks bench's standby and whole-core wake runs: 0.88, 1.38 and 0.72 µs at
       tt, ss and ff (2026-12-22, model fitted to schematic runs); the held vd misses ±10 mV at
       tt with 14.89 mV (standby-hold-accuracy on the pending list)
   * - V2
     - The pump could not keep its bias with its outputs off, and enabling it with the hold open
       dipped the lines by 0.82 V at ss.
     - high
     - The pump runs through standby, so the wake never starts it. Cold lock keeps its pump lead.
     - the standby and whole-core runs at tt, ss and ff: the common mode stays within 46 mV at ss
       but reaches 88 and 162 mV at tt and ff after the hold opens (wake-common-mode on the
       pending list); ffhot not run (standby-exit-crossings on the pending list)
   * - V3
     - The first fb rise came 16 oscillator cycles after the divider's release, mid-period, and
       the CML stages had no reset.
     - high
     - The CML stages reset with the CMOS stages, the CMOS stages are preset so that fb first
       rises 28 input cycles after the release (four cycles held back for the release path and
       the divider's delay), the release comes on a reference edge and the detector is released
       on the following falling edge. The model starts from the residue of the transistor run.
     - div bench: ratio 32 and first_cycles 28 at tt, ss and ff; whole-core wake run: residue
       +318, +911 and −48 ps at tt, ss and ff (2026-12-22, schematic)
   * - V4
     - A short lock window after relock would declare lock on an unreachable band.
     - high
     - Lock is still declared on the 1024-cycle count window after a relock.
     - logic bench scenario held_band_short: lock never shown, fallback 1,604 cycles after the
       release (2026-12-22, model)
   * - V5
     - A standby limit counted on the reference misreads a standby whose reference stops, and a
       long standby at vcm relocked late.
     - medium
     - The held lock point makes the relock independent of the standby's length, and a reference
       lost in standby keeps the present rules.
     - logic bench scenario long_standby_without_reference: 10 ms of standby with the reference
       stopped for all but 2 µs, clean relock (2026-12-22, model)

Review of the CI cost
---------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V7
     - The whole CI cost 315 CPU minutes (59.5 minutes on 8 cores) against 200, so that it would
       not land on a 2-core machine within 120 minutes. The model fault reran the whole blocks
       bench at three corners.
     - high
     - Bench by bench: the vco bench reads the kit once per worker and takes its common-mode
       points from one stepped run a band, every ngspice run sets the kit switch, the spur
       search starts from the balance on record, the blocks and loop benches calibrate on the
       controller's own points, the transistor run times its release in the same run, the
       extraction joins the switch fingers, the decks that hold both banks on the same nodes
       copy the Q bank's pin currents from the I bank, the bank bench skips the centre points it
       does not use, the power deck runs 100 ns, and the model fault is aimed at the short
       dynamics bench. The settling run still misses its 8 minutes on the scale of the earlier
       machine.
     - README bench table from the clean-clone CI run of commit 0216810 (86.5 CPU minutes, 23.9
       minutes wall, on a machine that ran the same benches 1.8 to 2.9 times faster than the
       one of commit 992ead3's run, about 195 CPU minutes on that scale); the settling run
       within its 8 minutes as measured, about 13 to 15 on that scale (loop note)

Review of the top level
-----------------------

The flow, the datasheet and the long runs were read as they landed, and the top level planned next
was given to one further reviewer with the specification, the plan and the notes. W2, W3, W11 and
W12 belong to later work and are not covered yet.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - No level joined the controller to the core. The core took one en and kept fb inside, so
       standby could not be simulated, and every transistor run drove the controller's outputs
       from a PWL copy of the RTL.
     - high
     - spice/qpll.spice joins the core, which takes cp_en, osc_en, div_en and buf_en apart and
       gives fb out through a kit buffer, to the controller, which simulation supplies as its RTL
       through d_cosim with a kit buffer at every output.
     - the wake run on the top level in the blocks bench at tt, ss and ff (CI) and at sscold and
       ffhot (design runs of commit 965c16c, loop note, Wake on the top level); it found the
       detector's release on the reference edge at ff (detector-release-edge on the pending list)
   * - W4
     - The blocks bench gave no figure at either crossing. Its standby-exit run overflowed the
       varactor model at sscold, and its filter fit missed its own tolerance at ffhot.
     - medium
     - The wake runs replace the exit run and finish at both crossings, and the bench records the
       wake before the fits. The filter fit still misses its tolerance at both crossings (rms log
       error 0.052 and 0.056 against 0.05), so the loop figures there are still open.
     - blocks bench at sscold and ffhot (design runs of commit 965c16c); crossing-runs on the
       pending list
   * - W5
     - The pending reasons carried the history of every attempt, and the README printed them.
     - low
     - Each reason gives the best figure with its run, the cause and the number of attempts, and
       the history stands in the notes (model note, Bandwidth and relock misses).
     - reading of signoff/pending (every reason under 550 characters)
   * - W6
     - CI took 96.2 CPU minutes here, but 175 to 280 on the scale of a slower machine.
     - medium
     - The budget of the whole CI run is 120 CPU minutes on this machine, so that a 2-core machine
       half as fast still lands within CI's 120 minutes, and the wake runs were held to it.
     - README bench table from a clean-clone CI run
   * - W7
     - A wake run on the whole core with the present standby would cost 40 to 50 CPU minutes a
       corner, because the oscillator runs 1.15 µs before the release.
     - high
     - The run is split where the oscillator restarts. The standby run has no oscillator and takes
       steps up to 2 ns, and the whole-core run starts three reference edges before RELEASE from
       the standby run's nodes and ends nine cycles after the hold opens.
     - the blocks bench's CPU in the README bench table, and the split's cost in the loop note
   * - W8
     - adc_bridge gave UNKNOWN between its thresholds, so a slow reference edge clocked every flop
       of the controller twice.
     - high
     - in_low = in_high = vdd/2 on every bridge into d_cosim and out_high = vdd on every
       dac_bridge, and a test that counts the sequencer's cycles.
     - tests/test_cosim.py: 2 + 128 reference edges of BIAS and 100 of PUMP_ON from en, and with
       split thresholds and a 2.5 ns edge BIAS ends after 65 edges and an unknown input is flagged
   * - W9
     - d_cosim holds its outputs at zero through the operating point, so a deposited run started
       at hold 00 with the detector live and the pump off.
     - medium
     - Runs deposit STANDBY or PUMP_ON, every controller output is held at its deposited level
       through the operating point, and the whole-core run starts from every node of the bias,
       pump, filter and varbias as the standby run left them.
     - the wake run's timeline at every corner; before the fix the pump restarted from off and
       the common mode fell 0.67 V after the release at tt (loop note)
   * - W10
     - An oscillator that restarts microseconds into a run grows from round-off, so its restart
       was a numerical accident.
     - medium
     - The whole-core run starts the oscillator at its own start from a 1 ns kick, with its cores
       enabled through the operating point.
     - the wake run's oscillator start at every corner: its amplitude settles within 10 % in 1.5
       to 6.1 ns, where the vco bench reads its tuning points 9 to 12 ns after the start and its
       common-mode points after 40 ns
