Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only
the requirements and the plan. They worked concrete cases through it by hand and with the kit's
model files, without simulation. The plan was fixed for every finding. The table keeps each
failing case, its severity, the fix, and the bench or run that covers it. A cover marked pending
is on the pending list of the sign-off configuration until its bench exists.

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
     - pending: logic bench and model cases with the target below, on and above each band edge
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
     - vco bench tuning curves (plot); loop_bandwidth row (pending)
   * - R5
     - Bandwidth was taken as the crossover. The first-cut values cross over at 3.8 MHz with a
       closed-loop bandwidth of 5.9 MHz, above the limit.
     - medium
     - Bandwidth is the −3 dB frequency of the jitter transfer, crossover near 2.6 MHz, sampling
       lag in the model.
     - pending: model known-answer test and loop_bandwidth row
   * - R6
     - Trim resolution left Icp·Kvco between −20% and +24% of target (54.6 degrees of margin).
     - medium
     - 2048-cycle trim windows, nominal 250 µA, Icp·R1 held by the V/R bias.
     - pending: model runs of the trim at every corner
   * - R7
     - The detector and pump ran while the filter was held, so their current moved each trim end
       0.1 V inward and Kvco read 33% low.
     - high
     - Detector held in reset and pump off whenever hold is not 00.
     - pending: logic bench check of pfd_rst against hold
   * - R8
     - A 64-cycle lock window declared lock on a loop that slips a cycle every 4 µs.
     - high
     - Lock from a running edge difference held at zero for 1024 cycles, loss of lock on a drift
       of two.
     - pending: logic bench case with a slowly slipping oscillator
   * - R9
     - The missing-reference detector was clocked by fb, so with no reference nothing was flagged.
     - medium
     - refmon, an RC timer restarted by each reference edge and enabled by en alone.
     - refmon leaf in the loop bench; pending: logic bench cases with the reference absent
   * - R10
     - Calibration failure was judged on band 0 or 7 alone, failing a part that would lock and
       passing an interior band that cannot reach the target.
     - medium
     - Failure when the best band's lock point lies beyond ±0.56 V of vd or the trim code leaves
       0 to 7.
     - pending: logic bench case where calibration cannot succeed
   * - R11
     - With no phase shift in the coupling the quadrature oscillator has two stable modes, 160 MHz
       apart at ss, and a wake-up in the wrong one leaves the held band 2.9 steps off.
     - high
     - A deliberate phase shift in the coupling path so that I leads Q at every corner.
     - vco bench (every run starts with Q leading I and must find I leading Q); pending: iq bench
       over mismatch samples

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
     - pending: controller and its logic bench
   * - S2
     - After a 1 µs reference gap the oscillator runs on, fb gains about 100 edges over ref, and
       a lock rule that needs the running difference at zero never declares lock again. A
       single slip, or a count read one off across the clock domains, does the same.
     - high
     - A new baseline difference at the start of each lock window, with lock declared while the
       difference stays within one count of it.
     - pending: controller and its logic bench
   * - S3
     - In a long standby at 105 °C the held control lines leak, vd as well as the common mode,
       because only vctp carries the varactor wells. The relock row started from undisturbed
       voltages would pass whatever the real relock time is.
     - medium
     - The filter is held to vcm (hold 01) with vcm kept alive in standby, and the relock row
       runs from vd = 0 to the furthest accepted lock point with the worst divider phase.
     - pending: controller and the model's relock run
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
     - pending: model rows loop_bandwidth and phase_margin
