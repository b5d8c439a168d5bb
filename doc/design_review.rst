Design review
=============

The plan of the slice was reviewed before any circuit existed, by reviewers
who had only the requirements and the plan. They worked concrete cases
through it by reading and arithmetic, and reported only faults they could
show. The table gives each failing case, its severity, the fix that the
plan now carries, and the test or run that covers it. A second reading of
the plan and the specification added the cases R2-1 to R2-4, with nothing
simulated at that time.

Where a part is not built yet, the row names the part that will carry the
test, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Crosstalk modelled as 0.25 times each neighbour's through step
       shifts the model's settled level by about 216 mV a neighbour, and
       the model eye closes to about 350 mV against about 750 mV on the
       transistors.
     - high
     - The model adds crosstalk step responses measured on the
       three-conductor channel, victim held high and held low, unscaled.
     - The blocks bench measures the through and crosstalk step responses
       (benches/steps.sp) at every corner. The peak crosstalk on a static
       victim is about 5 mV at tt. The model and model_agreement are not
       yet built (model).
   * - DR-2
     - A flop on rclk samples a slicer output inside its 0.1 to 0.6 ns
       settling window, so strong and weak bits land in different slots.
     - high
     - des24 captures dr on clk falling and df on clk rising, one UI after
       each decision, then moves the pair into the 2:4 rank on rclk.
     - benches/des24_order.sp (two sarm cells, 10 mV and 400 mV of
       overdrive, 0011 pattern) gave no order error at tt, ss and ff. The
       lane bench at every corner.
   * - DR-3
     - One retiming stage cannot feed window 3, whose ph0 edge also
       changes a ph0-retimed d3, so the pin order depends on the corner.
     - high
     - txser captures all four bits on ph2, then retimes d1 on ph3, d2 on
       ph0 and d3 on ph1.
     - benches/txser_order.sp with launch delays of 0.3 ns and 1.7 ns over
       eight words gave no order error at tt, ss and ff, and 24 errors with
       the first rank moved to ph1 in a scratch copy. Flow slack on d0..d3
       is not yet run (flow).
   * - DR-4
     - A dead receiver gives all zeros, the recurrence predicts zeros, and
       a checker-based lane reports no errors.
     - high
     - The lane compares the des24 bits with the bits sent by a latency
       search, counts ones on both sides, and starts PRBS31 from the state
       after 10^4 bits.
     - The lane bench at every corner prints errors, bits and the ones on
       both sides (74 and 74 of 152 bits at tt). tests/test_measure.cpp
       holds an all-zero receiver. The planted stuck-low fault is not yet
       written (fault_circuit_lane).
   * - DR-5
     - With the pad shorted to VSS the checker predicts zeros and training
       centres on a dead pin.
     - medium
     - A word whose predictor state is all zero counts as errors.
     - Not yet run. The logic bench will force the model's DQ to 0 and
       to 1 (logic_bench).
   * - DR-6
     - A delay-code step passes through other codes and can give a runt
       strobe clock that slips des24 and the FIFO.
     - medium
     - The logic changes the code only with des24 and the FIFO held in
       reset, waits, releases them and discards four words.
     - Not yet run. A transistor bench of the strobe path stepping 124 to
       128 and 252 to 0, and a logic bench case (logic_bench).
   * - DR-7
     - No bench measured the strobe offset t0, so the model could sample
       far from the lane's eye centre.
     - medium
     - The blocks bench measures t0 at every corner, and the lane prints
       the offset of its sampling point from the eye centre.
     - The blocks and lane benches print t0_ps at every corner, and the
       lane prints sample_offset_ps, its sampling point against the
       measured eye centre. The comparison with the model is not yet run
       (model).
   * - DR-8
     - The untrimmed ZQ comparator offset (about 15 mV a sigma, 8 ohm of
       the 240 ohm leg) uses the whole impedance budget at three sigma.
     - medium
     - The ZQ search runs with the comparator inputs straight and
       swapped, and the codes are averaged.
     - benches/zq_search.sp runs both passes on transistors. The
       16-sample mismatch run is not yet written (offset_bench).
   * - DR-9
     - A 5-bit code steps 4.8% of the leg conductance at the strong end.
     - medium
     - A 6-bit ZQ code.
     - benches/ron_table.sp, run by the blocks bench, gives a largest step
       of 2.38% of the leg conductance at code 0 and 0.96% at the strong
       end, at tt, ss and ff.
   * - DR-10
     - At ff the 1.2 UI range truncates the passing window, and centring a
       truncated window misses the eye centre by about 100 ps.
     - medium
     - The strobe insertion delay at ff is set near 0.9 UI modulo one UI,
       and the trainer prefers a window that touches neither end.
     - Not yet run. Model training at ff and tt with the insertion delay
       swept over one UI (model).
   * - DR-11
     - The CI time estimate was about half the real cost.
     - medium
     - The full sweep stays in the blocks bench, the lane measures only
       its reduced tables, and every bench prints its CPU time.
     - Every bench prints cpu_s, and the CI run prints its wall time. The
       first whole run on 8 cores took about 63 minutes, against the
       30-minute aim. The lane bench cost 1303, 1181 and 1580 CPU seconds
       at tt, ss and ff, and the blocks bench 2549, 2838 and 3731, of which
       the 256-code delay sweep was 2454, 2728 and 3610. The sweep costs
       about ten times the plan, because every transistor of the kit's
       model carries internal body nodes; the aim is still missed.
   * - DR-12
     - At ff the termination falls to about 50 ohm and the energy
       estimate rises to about 21 pJ against the stretch bar of 20.
     - low
     - None to the bar, which is a goal. The lane prints the energy at
       every corner.
     - The lane's energy_pj_per_bit at every corner.
   * - R2-1
     - des24 launches q0..q3 on the rclk edge on which the FIFO writes, so
       a routed clock tree delay close to the clock-to-Q delay gives a
       same-edge hold race that no row checks.
     - high
     - des24 launches q0..q3 on the rclk falling edge, half an rclk period
       from the FIFO's rising write edge. The flow will constrain them with
       minimum and maximum input delays taken from des24 at ss and ff.
     - des24 is built that way (benches/des24_order.sp). The flow
       constraint is not yet written (flow).
   * - R2-2
     - After the last receive reset the received 16-bit words start at an
       arbitrary bit, so the word interface returns rotated or mixed words
       while every PRBS row passes.
     - medium
     - After the last receive reset, bringup sends a framing word and
       slips rx_gear by 0 to 15 bits until it matches, with a time-out and
       a status bit.
     - Not yet run. A logic bench case comparing whole non-PRBS words
       (logic_bench).
   * - R2-3
     - The ZQ comparator was in no cell, so its clock and its output sense
       with swap high were never checked on transistors.
     - medium
     - The comparator is a sarm instance clocked by the logic, and its
       output sense inverts with swap; zqleg's header states it.
     - benches/zq_search.sp runs both passes with a transistor sarm
       comparator and prints both codes (28 and 28 at tt, 46 and 46 at ss,
       16 and 16 at ff, with no mismatch).
   * - R2-4
     - The strobe delay rows read the schematic 256-code sweep, so a
       layout that loads the even and odd inputs unequally could make the
       delay go backwards unseen.
     - medium
     - The blocks bench's 256-code sweep will use the extracted
       interpolator at every corner and fail when that netlist is missing.
     - Not yet run (interp_layout). The delay rows stay pending until then.

Review of the first transistor lane
-----------------------------------

After the first lane landed, its cells, benches, bench script and
measurement code were read by four reviewers, one part each, who ran short
single-corner decks of their own, and a whole CI run of the same commit
was repeated alongside. The short block benches were also run at crossed
corners inside the specification's range. That gave R3-1 to R3-16. A
further reading of the changed plan against the specification and the
sign-off rules, with nothing simulated, gave R4-1 to R4-5. No limit of the
specification was eased by any of them.

The delay line's departure from the plan (two complementary inverter
chains with alternating taps instead of a chain of buffers) was reviewed in
the same round. The taps are monotonic by construction at every tap-pair
boundary, and the pair spans alternate by about 5 ps between the two
chains, which swings the duty error every 16 codes (R3-2 covers it). The
departure is accepted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3-1
     - The 256-code sweep ran a transient with its own operating point for
       every code and cost 41 to 60 CPU minutes a corner, so a CI run took
       78 minutes and 262 CPU minutes on 8 cores, beyond what a 2-core
       machine finishes in 120 minutes.
     - high
     - The sweep is its own bench, under KLU, one transient a segment with
       the code stepping while the strobe toggles, four segments side by
       side, checked against per-code runs at spot codes.
     - TEST_R3_1
   * - R3-2
     - Only rising strobe edges were measured, and dqsamp's duty followed
       the strobe's common mode (45.6% at its output and 48.0% at clk with
       the ff pad levels).
     - medium
     - dqsamp's duty is made independent of the common mode, the sweep
       prints the falling-edge table, and the duty bench runs in CI at each
       corner's own pad levels.
     - TEST_R3_2
   * - R3-3
     - Both slicers shared one trim code, so each kept half of their offset
       difference (a three-sigma residual near 23 mV against 15 mV).
     - medium
     - Each slicer has its own trim bus and is trimmed on its own
       decisions.
     - TEST_R3_3
   * - R3-4
     - At the lowest reference code at ss the slicer took 765 to 884 ps to
       resolve 10 mV, and des24's capture failed about 40 mV lower.
     - medium
     - More resolve margin in sarm.
     - TEST_R3_4
   * - R3-5
     - Benches cited as coverage were run by nothing, txser_order could not
       fail, des24_order's 0011 pattern could not see an order fault, and
       sarm_trim checked 11 of 63 steps.
     - medium
     - Each check runs at every corner and prints a figure that a row of
       the project's configuration holds.
     - TEST_R3_5
   * - R3-6
     - The pull-up turned on only near the top of the edge, so a one at the
       far end was 962 ps wide at ss and 1015 ps at ff, and 853 to 1147 ps
       at ss, -40 °C, 1.71 V.
     - medium
     - The pull-up turns on soon after the pull-down releases.
     - TEST_R3_6
   * - R3-7
     - At a fixed code the pull-down moves about 0.09% a kelvin, so one
       calibration leaves 34.3 to 46.0 ohm over the temperature range.
     - medium
     - A background ZQ update that moves the code one step at a time while
       the pin is driven high.
     - Not built yet (zq_background in signoff/pending).
   * - R3-8
     - ``m=`` without ``mult=`` on a kit device keeps one unit's mismatch for
       the whole device, so a mismatch run overstates the spread and the ZQ
       steps cannot fail.
     - medium
     - ``mult=`` beside ``m=`` wherever matching matters.
     - TEST_R3_8
   * - R3-9
     - The lane never observed where it sampled, so a wrong code or a wrong
       aperture sign passed every row.
     - medium
     - The lane prints each slicer's margin at its own sampling instants
       against the reference it sees, and each sampling point's offset
       from the eye centre. The bench script's arithmetic has known-answer
       tests.
     - TEST_R3_9
   * - R3-10
     - The bench aggressors switched about 0.27 UI before the victim.
     - low
     - The aggressors are timed from the data's pad crossing measured at
       the same corner.
     - TEST_R3_10
   * - R3-11
     - Only the rising slicer's sampling point was reported.
     - low
     - As R3-9, for both slicers.
     - TEST_R3_9
   * - R3-12
     - A step from reference code 63 to 0 settles in 66 ns at ss, against a
       30 ns wait.
     - low
     - The logic waits at least six clk62 cycles after a reference change
       of more than eight codes.
     - TEST_R3_12
   * - R3-13
     - vrefdac's 34 by 34 um MIM and rxterm's 11.5 um wide poly resistor
       are not sizes that the kit draws.
     - low
     - An array of MIM capacitors, and parallel strips of a kit width.
     - TEST_R3_13
   * - R3-14
     - dqsamp stopped toggling at 1.71 V at 25 °C and below (tt -40 °C, ss
       25 °C and -40 °C, sf and fs -40 °C).
     - high
     - A strobe receiver that works over the whole supply and temperature
       range at this common mode.
     - TEST_R3_14
   * - R3-15
     - The reference's worst-code output resistance reached 12.6 kohm at
       ss, -40 °C, 1.71 V.
     - medium
     - Switches sized for the cold slow corner.
     - TEST_R3_15
   * - R3-16
     - The slicer trim range fell to -53 mV at ss, -40 °C, 1.71 V.
     - low
     - A trim range of at least ±60 mV at every corner and crossing.
     - TEST_R3_16
   * - R4-1
     - Scaled from the measured run, the whole specification needed 186 to
       278 CPU minutes against a ceiling of 200.
     - high
     - A CPU budget for every bench, faults aimed at short benches only.
     - TEST_R4_1
   * - R4-2
     - The transistor lane would inherit trim codes that cancel offsets
       only the model has.
     - medium
     - The model's lane 0 carries the transistor slicers' own offsets from
       the trim table of the same run.
     - TEST_R4_2
   * - R4-3
     - With no comparator offset in the model, a bring-up that kept the
       straight ZQ code alone would pass every row.
     - medium
     - The model's ZQ comparator carries a drawn offset, and a logic bench
       case checks that the code is the mean of both passes.
     - TEST_R4_3
   * - R4-4
     - A halved trim bank or a heavier tap load moves no model row, so
       neither serves as the circuit fault aimed at the model.
     - medium
     - A slip that reliably sets a model row is chosen, with its expected
       figure stated first.
     - Not built yet (fault_circuit_model).
   * - R4-5
     - A logic bench on committed waveform tables would test circuits that
       no longer exist.
     - medium
     - The logic bench builds its channel from a few typed figures a
       corner, each naming its run.
     - TEST_R4_5
