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
     - The blocks and lane benches measure the through and crosstalk step
       responses (benches/steps.sp) at every corner, and the model adds
       them unscaled. tests/test_model_analog.cpp holds a static victim
       with toggling neighbours, which settles to zero shift. Row
       model_agreement compares the model's eye with the transistor lane at
       every corner.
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
     - The logic bench's stuck_low and stuck_high cases end with no
       passing point and the NO_PASS status bit, and the checker's own
       bench counts 16 errors a word for both (tb/test_prbs31.sv). The
       logic fault removes the rule, and logic_bench catches it.
   * - DR-6
     - A delay-code step passes through other codes and can give a runt
       strobe clock that slips des24 and the FIFO.
     - medium
     - The logic changes the code only with des24 and the FIFO held in
       reset, waits, releases them and discards four words.
     - The logic bench's delay_slip case changes the code 225 times with
       a runt rclk at every change, and a monitor counts changes outside
       the receive reset (none). The transistor bench of the strobe path
       stepping 124 to 128 and 252 to 0 is not written.
   * - DR-7
     - No bench measured the strobe offset t0, so the model could sample
       far from the lane's eye centre.
     - medium
     - The blocks bench measures t0 at every corner, and the lane prints
       the offset of its sampling point from the eye centre.
     - The blocks and lane benches measure t0 through the transmitter,
       the channel and the strobe path at every corner (rows blocks_t0_rise
       and blocks_t0_fall), the model trains on it, and the lane prints
       each slicer's sampling offset from the transistor eye's centre
       (rows lane_sample_offset_rise and _fall).
   * - DR-8
     - The untrimmed ZQ comparator offset (about 15 mV a sigma, 8 ohm of
       the 240 ohm leg) uses the whole impedance budget at three sigma.
     - medium
     - The ZQ search runs with the comparator inputs straight and
       swapped, and the codes are averaged.
     - The logic runs both passes and takes the mean, and the logic
       bench's zq_mean case checks it with ±25 mV of comparator offset.
       The 16-sample mismatch run of the ZQ loop is not written.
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
       and the trainer prefers a window that touches neither end. At tt
       the 1.485 UI range left both windows truncated, and no fixed
       insertion delay centres both tt and ff, so dqsamp has a selectable
       insertion step of about 0.4 UI (a step input beyond the ports of
       the architecture), which the trainer takes when every window of the
       first coarse sweep touches an end.
     - The logic bench sweeps the insertion delay over one UI at the ff
       and tt figures and records the worst centring error (138 ps at ff,
       21 ps at tt, in the run of commit edecdfe). The lane's rows
       lane_sample_offset_rise and _fall at every corner.
   * - DR-11
     - The CI time estimate was about half the real cost.
     - medium
     - The full sweep stays in the blocks bench, the lane measures only
       its reduced tables, and every bench prints its CPU time.
     - Superseded by R3-1 and R4-1. Every bench prints cpu_s, and the CI run prints its wall time. The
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
     - des24 is built that way (benches/des24_order.sp), which prints
       its clock-to-output (333 to 360 ps at ss, 171 to 194 ps at ff).
       flow/constraint.sdc takes them as rx_q_i's input delays against
       rclk falling, and the flow's hold and setup rows hold them (0.072
       and 0.335 ns worst slack in the run of commit 9b56d9c).
   * - R2-2
     - After the last receive reset the received 16-bit words start at an
       arbitrary bit, so the word interface returns rotated or mixed words
       while every PRBS row passes.
     - medium
     - After the last receive reset, bringup sends a framing word and
       slips rx_gear by 0 to 15 bits until it matches, with a time-out and
       a status bit.
     - The logic bench's mission_words case reads whole non-PRBS words
       back aligned after the slip, and tb/test_dq_logic.sv realigns after
       a manual scan.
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
     - The interpolator is drawn with its even and odd halves mirrored
       about the mixing node, and the sweep bench's 256-code table runs on
       its extracted netlist at every corner. The sweep and the lane refuse
       an interpolator netlist that carries no wiring capacitance.
     - Rows strobe_delay_range, strobe_delay_step and
       strobe_delay_monotonic and their falling-edge rows on the extracted
       interpolator: no backward step at tt, ss or ff, largest step 8.8 ps
       at ss (clean-clone run of commit e11e268). signoff/interp.toml's deck on the cell alone finds no
       backward step over the nine weights with either input leading, and
       the span from weight 0 to 8 within 6.7% of the tap.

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
     - The sweep bench (sim/sweep.py, benches/delay_sweep.sp) runs four
       64-code segments and six per-code spot runs side by side, fails on a
       clk or clkb edge count that differs from the strobe's and on a select
       that moves inside a code's timing window, and prints spot_error_ps
       (row strobe_delay_spot_error, at most 0.2 ps, pending at ss since
       the receiver was resized). Every bench prints cpu_s and .ci/run
       prints the run's CPU total. In the clean-clone run of commit 4d9eecc
       the sweep cost 1013 to 1167 CPU s a corner against 1200, and the
       whole run 150.9 CPU minutes and 1335 s on 8 cores. The run of commit
       edecdfe, on a more loaded machine, had cost 1651 to 1746 CPU s a
       corner and 209.6 CPU minutes.
   * - R3-2
     - Only rising strobe edges were measured, and dqsamp's duty followed
       the strobe's common mode (45.6% at its output and 48.0% at clk with
       the ff pad levels).
     - medium
     - dqsamp's duty is made independent of the common mode, the sweep
       prints the falling-edge table, and the duty bench runs in CI at each
       corner's own pad levels.
     - Bench strobe_duty (benches/dqsamp_duty.sp) drives the pair
       through podtx, the channel and rxterm, and rows strobe_clk_duty_low,
       strobe_clk_duty_high (47 to 53%) and strobe_clk_skew (10 ps) hold
       clk at codes 128, 132 and 136 at every corner. The sweep prints the
       falling-edge table (rows strobe_delay_fall_range, _step and
       _monotonic).
   * - R3-3
     - Both slicers shared one trim code, so each kept half of their offset
       difference (a three-sigma residual near 23 mV against 15 mV).
     - medium
     - Each slicer has its own trim bus and is trimmed on its own
       decisions.
     - benches/offset.sp trims both slicers of one mismatch sample on
       their own buses and prints the worse residual (locked row
       slicer_offset, 16 samples at tt, ss and ff). The lane wires a trim
       bus to each slicer, and tests/test_lane.py traces each slicer's trim
       pins back to its own code.
   * - R3-4
     - At the lowest reference code at ss the slicer took 765 to 884 ps to
       resolve 10 mV, and des24's capture failed about 40 mV lower.
     - medium
     - More resolve margin in sarm.
     - Bench sarm_resolve (10 mV from the opposite state, captured by
       des24, references of codes 0 and 63), rows slicer_resolve (at most
       600 ps), slicer_capture (0) and slicer_kickback (at most 5 mV) at tt,
       ss, ff and the crossed corners.
   * - R3-5
     - Benches cited as coverage were run by nothing, txser_order could not
       fail, des24_order's 0011 pattern could not see an order fault, and
       sarm_trim checked 11 of 63 steps.
     - medium
     - Each check runs at every corner and prints a figure that a row of
       the project's configuration holds.
     - Rows on txser_order (order errors and far-end widths),
       des24_order (a period-7 pattern with a fixed latency; a copy with q0
       and q3 swapped gave 2 errors), rxterm (term_resistance), and the trim
       table over all 63 steps (slicer_trim_low, _high, _step, _monotonic).
   * - R3-6
     - The pull-up turned on only near the top of the edge, so a one at the
       far end was 962 ps wide at ss and 1015 ps at ff, and 853 to 1147 ps
       at ss, -40 °C, 1.71 V.
     - medium
     - The pull-up turns on soon after the pull-down releases.
     - Bench txser_order drives txser and podtx into the channel and
       rxterm, and rows tx_one_width_min/max and tx_zero_width_min/max
       (975 to 1025 ps) hold it at tt, ss, ff and the 13 crossed corners.
   * - R3-7
     - At a fixed code the pull-down moves about 0.09% a kelvin, so one
       calibration leaves 34.3 to 46.0 ohm over the temperature range.
     - medium
     - A background ZQ update that moves the code one step at a time while
       the pin is driven high.
     - The replica leg has a code bus of its own, and the logic bench's
       zq_background case checks single steps at clk62 edges where the
       pin is high. ``make zq-temperature`` (doc/zq_temperature.md)
       measured 35.6 to 45.3 ohm without the update and 40.0 to 40.5 ohm
       with it, calibrated at one end of the range and measured at the
       other, at ss and ff. The strobe pair shares the code and always has
       one pin low (zq_update_strobe in signoff/pending).
   * - R3-8
     - ``m=`` without ``mult=`` on a kit device keeps one unit's mismatch for
       the whole device, so a mismatch run overstates the spread and the ZQ
       steps cannot fail.
     - medium
     - ``mult=`` beside ``m=`` wherever matching matters.
     - sarm, podtx and zqleg carry ``mult=`` beside every ``m=`` on matched
       devices. The offset bench is the mismatch run that relies on it.
   * - R3-9
     - The lane never observed where it sampled, so a wrong code or a wrong
       aperture sign passed every row.
     - medium
     - The lane prints each slicer's margin at its own sampling instants
       against the reference it sees, and each sampling point's offset
       from the eye centre. The bench script's arithmetic has known-answer
       tests.
     - The lane prints threshold, margin and sample offset for each
       slicer (rows lane_margin_rise and _fall at least 175 mV,
       lane_sample_offset_rise and _fall within ±100 ps), measured by
       ``dqmeas margin`` with its cases in tests/test_measure.cpp, and
       tests/test_lane.py holds the code wiring, timing and energy
       arithmetic.
   * - R3-10
     - The bench aggressors switched about 0.27 UI before the victim.
     - low
     - The aggressors are timed from the data's pad crossing measured at
       the same corner.
     - The aggressors are centred on the data's pad crossing
       (pad_delay_ps of the lane's own tables), and row lane_aggressor_skew
       holds the measured skew within ±25 ps.
   * - R3-11
     - Only the rising slicer's sampling point was reported.
     - low
     - As R3-9, for both slicers.
     - The lane prints threshold, margin and sample offset for each
       slicer (rows lane_margin_rise and _fall at least 175 mV,
       lane_sample_offset_rise and _fall within ±100 ps), measured by
       ``dqmeas margin`` with its cases in tests/test_measure.cpp, and
       tests/test_lane.py holds the code wiring, timing and energy
       arithmetic.
   * - R3-12
     - A step from reference code 63 to 0 settles in 66 ns at ss, against a
       30 ns wait.
     - low
     - The logic waits at least six clk62 cycles after a reference change
       of more than eight codes.
     - bringup waits after a reference step of more than eight codes.
       The logic bench's vref_settle case runs the model's reference
       settling from a typed figure, and a 1 us control ladder shows
       errors there. The blocks bench measures vref_settle_ns at every
       corner (row blocks_vref_settle, at most 96 ns).
   * - R3-13
     - vrefdac's 34 by 34 um MIM and rxterm's 11.5 um wide poly resistor
       are not sizes that the kit draws.
     - low
     - An array of MIM capacitors, and parallel strips of a kit width.
     - The netlists (vrefdac's 2 by 2 MIM array, rxterm's two 5.73 um
       strips) and row term_resistance (48 to 72 ohm). The layout's DRC
       will cover what is drawn.
   * - R3-14
     - dqsamp stopped toggling at 1.71 V at 25 °C and below (tt -40 °C, ss
       25 °C and -40 °C, sf and fs -40 °C).
     - high
     - A strobe receiver that works over the whole supply and temperature
       range at this common mode.
     - Bench strobe_duty in signoff/crossed.toml at the seven crossed
       corners, rows strobe_toggles, strobe_clk_duty_low and _high and
       strobe_clk_skew.
   * - R3-15
     - The reference's worst-code output resistance reached 12.6 kohm at
       ss, -40 °C, 1.71 V.
     - medium
     - Switches sized for the cold slow corner.
     - Row vref_rout (at most 2000 ohm) on the blocks bench at tt, ss
       and ff and on vref_codes at the seven crossed corners.
   * - R3-16
     - The slicer trim range fell to -53 mV at ss, -40 °C, 1.71 V.
     - low
     - A trim range of at least ±60 mV at every corner and crossing.
     - Rows slicer_trim_low and _high (±60 mV) on sarm_trim at the
       five crossed device corners and at sf_hot_high and ff_hot_high.
   * - R4-1
     - Scaled from the measured run, the whole specification needed 186 to
       278 CPU minutes against a ceiling of 200.
     - high
     - A CPU budget for every bench, faults aimed at short benches only.
     - Every bench prints cpu_s, the lane also cpu_s_per_bit, and
       .ci/run prints the run's CPU total. In the run of commit 4d9eecc
       the budgets of the lane, of blocks at ff and of the crossed line are
       not met (signoff/pending), and the sweep's is. A
       whole run sat at the ceiling (191.8 to 200.8 CPU minutes in five
       clean-clone runs) until the strobe receiver gained its insertion
       step, and took 209.6 CPU minutes at commit edecdfe, and 202.9 and
       241.2 in two runs of the same decks. The run of commit 4d9eecc took
       150.9 CPU minutes and 1335 s (cpu_total in signoff/pending).
   * - R4-2
     - The transistor lane would inherit trim codes that cancel offsets
       only the model has.
     - medium
     - The model's lane 0 carries the transistor slicers' own offsets from
       the trim table of the same run.
     - The model's lane 0 takes its slicer offsets from trim.txt of the
       same run, and the lane prints threshold_rise_mv and
       threshold_fall_mv at its trim codes.
   * - R4-3
     - With no comparator offset in the model, a bring-up that kept the
       straight ZQ code alone would pass every row.
     - medium
     - The model's ZQ comparator carries a drawn offset, and a logic bench
       case checks that the code is the mean of both passes.
     - The model's ZQ comparator carries a drawn offset, and the logic
       bench's zq_mean case (±25 mV) checks that the code is the mean of
       both passes.
   * - R4-4
     - A halved trim bank or a heavier tap load moves no model row, so
       neither serves as the circuit fault aimed at the model.
     - medium
     - A slip that reliably sets a model row is chosen, with its expected
       figure stated first.
     - The fault tests/faults/sarm_trim_polarity.patch crosses the trim
       bank's two lines, so every trim search ends at an end code, and
       row model_training_typical (training failures at tt) catches it.
       The block fault tests/faults/podtx_zq_bits.patch crosses two ZQ
       bits and is caught by row driver_ron_monotonic.
   * - R4-5
     - A logic bench on committed waveform tables would test circuits that
       no longer exist.
     - medium
     - The logic bench builds its channel from a few typed figures a
       corner, each naming its run.
     - tests/cases/logic holds the typed figures of tt, ss and ff, each
       naming its run, and the logic bench builds its channel from them.

Review of the trained slice
---------------------------

After the slice trained itself, the logic and model, the mended cells at
crossed corners and the lane bench were read by one reviewer each, who ran
short decks of their own at 19 conditions inside the specification's range,
and a fourth measured where CI's CPU time goes. That gave R5-1 to R5-15. A
reading of the repairs plan against the specification, the locked limits
and the netlists, with nothing simulated, gave R6-1 to R6-5. The table
below holds every finding with its repair. No limit of the specification
was eased.

The driver's repair departs from the two fixes that the plan names (a
pull-up that tracks the PMOS through a replica, or a delayed pull-down
turn-on). A delayed turn-on widened the ones 30 to 45 ps more at fs,
-40 °C than at sf, 125 °C, and a later pull-up moved every corner alike.
The ones had narrowed because slow leg gates let a hot leg turn on early and
off late, so the leg gates are now driven fast in both directions. The
pull-up is neither earlier nor under the ZQ code.

Strobe training at ff takes the other of the two repairs that the plan
offers. Combining the sweeps with and without the insertion step was worked
through and adds no width: where an edge is common to both sweeps, the two
views of each eye are nested, and where an eye opens in one sweep and closes
in the other, no edge is common, so the step in codes is unknown. A scan of
4000 insertion phases (``python3 doc/truncated_windows.py``) found no phase
where the joint view was wider than the widest single run. The trainer
already centres the widest truncated run, which is the half-width rule, so
the repair is the insertion step of about half a UI at ff. The centring row
is missed by 0.9 ps at ff and stays pending with its attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R5-1
     - A one at the far end was 957.6 ps at sf, 1.89 V, 125 °C and 961.3
       ps at ff, 1.89 V, 125 °C with high resistors, against 1000 ± 25 ps,
       and the bench's threshold sat on the far-end overshoot.
     - medium
     - txser_order's threshold lies between the settled far-end levels.
       The leg-gate NANDs and inverters of podtx are four to eight times
       larger, so the legs switch fast in both directions, and the middle
       inverter sets the balance.
     - Rows tx_order and tx_one_width_min/max and tx_zero_width_min/max
       on txser_order at tt, ss and ff and at the 13 crossed corners,
       among them sf_room, sf_hot_high, fs_hot_high, tt_hot_high,
       ff_hot_high, ff_hot_high_rc and ss_rc_low.
   * - R5-2
     - Over 8 mismatch samples the slicer clock's duty read 46.9 to 51.4%
       at tt, 46.3 to 53.1% at ss and 46.4 to 51.5% at sf, -40 °C, 1.71 V.
     - medium
     - dqsamp's mirrors carry three times the current in 8/0.15 um PMOS and
       4/0.2 um NMOS devices, its merge devices are twice as wide, and
       interp's output keepers are 0.77/1 um, which brought the skew under
       mismatch back inside 10 ps at sf, -40 °C without losing ss.
     - Rows strobe_clk_duty_low_mismatch, strobe_clk_duty_high_mismatch
       and strobe_clk_skew_mismatch over 8 fixed-seed samples at tt and ss
       (dqslice) and sf_cold_low (crossed). Samples at fs_cold_low and
       sf_hot_high still leave 47 to 53% (strobe_duty_mismatch_skewed in
       signoff/pending).
   * - R5-3
     - At ff the logic bench's insertion sweep found truncated windows at 5
       of 10 phases and a worst centring error of 138 ps, with an insertion
       step of 313 ps (0.31 UI). Training at the crossings was checked
       nowhere, and the truncated flag was no figure.
     - medium
     - dqsamp's step chain has six 0.84/2 um inverters at L = 0.36 um behind
       a larger NOR, which gives 489 and 501 ps at ff, 642 and 654 ps at tt
       and 838 and 852 ps at ss (rising and falling clock). ``dqmodel
       train`` and the blocks bench print training_truncated, and ``make
       training-crossings`` runs the blocks bench at ff_hot_high and
       ff_hot_low and records the result in doc/training_crossings.md.
     - Row logic_centring (at most 75 ps) on the logic bench's 50-phase
       insertion sweep at ff and tt: 75.9 ps at ff and 48 ps at tt,
       pending with four attempts. Cases bringup_ff_hot_high and
       bringup_ff_hot_low on the typed figures of the crossing runs of
       commit 596bfa6, training failures counted as failures and
       crossing_truncated printed (1, at ff_hot_high).
   * - R5-4
     - The lane averaged the supply current over a window of 73 zeros in
       130 bits, and a POD driver draws termination current only on zeros.
     - medium
     - ``dqmeas energy`` integrates the supply charge of every bit slot,
       each slot starting at the data's pad crossing, averages the zero
       bits and the one bits apart and takes the mean of the two. The lane
       prints the window's zero density beside the energy.
     - tests/test_measure.cpp: known answers on the 3:1 patterns 1110 and
       0001 (14.40 pJ), slots half a UI late that miss it, and missing or
       garbled input. Stretch row energy_per_bit at tt, ss and ff:
       16.48, 14.21 and 19.07 pJ at tt, ss and ff, with zero densities of 0.56 in the windows in the clean-clone run of commit a303158.
   * - R5-5
     - The step, t0 and noise decks ran at a ZQ code that the bench script
       picked, one above the code that the logic found and the transistor
       lane used.
     - medium
     - The table run does the ZQ step of bring-up on the model first
       (``dqmodel zq``, with the seed of the training run), then measures
       strobe_t0, steps and noise_rx at the code it found.
     - The lane prints tables_zq_code beside zq_code and stops before the
       transistor run when they differ (tests/test_lane.py).
       tests/test_tables.py runs ``dqmodel zq`` on tables whose zero lies
       at 30.5, 17.5 and 44.5. The model's eye error against the
       transistors read 0.20, 0.22 and 0.34% at tt, ss and ff in the run of commit a303158.
   * - R5-6
     - sarm carried no wire estimate. With modest estimates the trim range
       reached -60.1 mV at fs, -40 °C, 1.71 V and the resolve time 574 ps
       at ss, and the hot high-supply crossings had a 4.33 mV trim step.
     - medium
     - Wire estimates on every internal node of sarm, trim-line drivers of
       equal strength per unit, one more balancing unit on xb, smaller node
       capacitors and a faster output latch.
     - Rows slicer_trim_low/high/step/monotonic on the blocks bench at tt,
       ss and ff and on sarm_trim at seven crossed corners, and
       slicer_resolve, slicer_capture and slicer_kickback on sarm_resolve
       at tt, ss, ff and five crossed corners.
   * - R5-7
     - Both model slicers of lane 0 carried one offset from a single-slicer
       trim table, so a swapped or shared trim bus could not show.
     - low
     - sarm_trim measures a table for each slicer on its own clock, the
       rising pair on clk and the falling pair on clkb, each from an interp
       cell, and the model gives every slicer the table of its own edge.
     - tests/test_model_logic.cpp trains slicers with offsets of +20 and
       -15 mV to codes 24 and 37 and drives a TRIM override with unequal
       codes to the right slicer. The two transistor tables agree within
       0.1 mV at every corner, so the lane's two trained codes are still
       equal and only the unit tests would show a swapped bus. The deck
       costs about five times as much as before (CPU figures in
       signoff/pending).
   * - R5-8
     - Codes 0 and 128 started their segments, so the stepped and the
       per-code runs saw the same stimulus and could not differ.
     - low
     - The spot codes are 7, 8, 100, 191, 200 and 255, each reached by a
       code step inside its segment. Every run times three edges before
       its first code, and every code is timed rising edge first.
     - tests/test_sweep.py fails on a spot list that starts a segment. Row
       strobe_delay_spot_error: 0.034, 0.079 and 0.044 ps at tt, ss and ff in the run of commit
       a303158. Per-code runs at codes that are not spot codes still
       differ by up to 1.06 ps at ff, a time-step effect listed in
       signoff/pending.
   * - R5-9
     - The lane's 142 bits were not whole words, and lane_levels.sp ran
       nowhere.
     - low
     - The lane runs 144 bits, its word source refuses a partial word, and
       lane_levels.sp is removed.
     - tests/test_lane.py.
   * - R5-10
     - The logic bench's typed figures came from circuits before the
       driver and reference repairs, and most named no run.
     - low
     - tb/typed_figures.py writes them from one blocks run's tables, every
       figure naming the run. The committed files come from the blocks runs
       of commit 596bfa6 at tt, ss, ff, ff_hot_high and ff_hot_low.
     - tests/test_typed_figures.py: known answers for the edge fits, the
       tap and the ZQ zero, and missing or garbled tables.
   * - R5-11
     - The model counted a runt at every code change, but des24 ignores
       clocks in reset, so no runt was ever applied.
     - low
     - The model counts the runts that reach des24 and the FIFO apart from
       the code changes.
     - Logic bench case runt_unprotected: a DLY override outside the
       receive reset applies 2 runts and the run after it counts 142 PRBS
       errors. Case delay_slip applies none.
   * - R5-12
     - The pull-up to pull-down overlap (up to 0.71 pC a rising edge) and
       the pad's kick above VDDQ (54 to 63 mV) had no figure.
     - low
     - txser_order writes the pull-up and leg currents, and
       ``dqmeas overlap`` integrates the smaller of the two around every
       rising pad crossing. The deck prints the pad's highest voltage.
     - Rows tx_overlap_charge (at most 0.5 pC) and tx_pad_max (at most
       1.95 V) at tt, ss, ff and the 13 crossed corners.
       tests/test_measure.cpp holds the overlap measurement's known-answer
       and bad-input cases.
   * - R5-13
     - At sf, -40 °C, 1.71 V the strobe receiver's input pair ran in
       triode at a 1.3 V common mode and failed at ±50 mV.
     - low
     - A standard-threshold input pair, whose gate-source voltage lifts the
       pair's drains away from the tail.
     - Bench strobe_sense drives the receiver with ±100 mV at 73.5% and
       78.5% of VDDQ. Rows strobe_sense_toggles, strobe_sense_duty_low and
       strobe_sense_duty_high at sf_cold_low.
   * - R5-14
     - zqleg's divider resistors were res_high_po at w = 1 um, not a kit
       width.
     - low
     - 1.41 by 20.5 um, 4994 ohm each.
     - None beyond the netlist. The blocks bench's ZQ code and
       driver_impedance row.
   * - R5-15
     - The same decks cost 127 to 241 CPU minutes from one run to the next.
     - medium
     - Budgets are recorded with each run's figures and load, and stay
       pending after three attempts. ron_table steps its code with
       ``alter`` (10.4 to 2.9 CPU s at tt), and spot runs without probes
       end once their edges are out (140 to 106 CPU s for all six at tt).
     - .ci/run prints its wall and CPU time and every bench its cpu_s.
       The run of commit a303158 took 2117 s and 235.0 CPU minutes at a
       load average of up to 10.1, over the ceiling of 200, after which the
       crossed configuration's trim rows moved to a one-clock range deck.
       The run of commit c1242d8 then took 1859 s and 199.7 CPU minutes
       at up to 10.8, and that of commit 480cd53 1697 s and 183.4 CPU
       minutes at up to 10.7.
   * - R6-1
     - With two delay settings no trainer meets 50 ps at ff; about 70 ps
       is the best at a step of half a UI.
     - high
     - The insertion step of about half a UI at ff (R5-3); the combined
       sweeps add nothing, as the paragraph above says.
     - Row logic_centring at 75 ps: 75.9 ps, of which about 7.5 ps comes
       from the falling slicer's t0 sitting 15 ps before the rising one's.
       Moving the typed ff step from 484 to 516 ps reads 76 ps at every
       value.
   * - R6-2
     - A receiver resized only for tt and ss could still fail at sf,
       -40 °C, 1.71 V, where the clock duty is lowest.
     - medium
     - The duty samples run at sf_cold_low too.
     - The three mismatch rows at sf_cold_low in the crossed
       configuration.
   * - R6-3
     - 1.89 V plus a 90 mV overshoot budget is above the 1.95 V drain
       rating of the off legs, and the overlap reached 0.71 pC at fs,
       1.89 V, 125 °C, a crossing not in the list.
     - medium
     - The pad must stay at or under 1.95 V. The pull-up's turn-off is
       weaker, which cut the kick, and the ones were not widened by an
       earlier pull-up.
     - Rows tx_pad_max and tx_overlap_charge at every 1.89 V corner,
       fs_hot_high among them.
   * - R6-4
     - A pull-up under the ZQ code would follow the resistor corner, about
       18% weaker at ss_rc_low and 24% stronger at ff_rc_high.
     - medium
     - No pull-up under the ZQ code. The PMOS pull-up keeps its own
       size, and the widths hold through the fast legs.
     - The width rows at ss_rc_low, ff_rc_high and ff_hot_high_rc.
   * - R6-5
     - The new rows add about 27 CPU minutes to CI with no budget line.
     - medium
     - The blocks bench at the crossings runs from a make target, not in
       CI, and the duty samples, crossings and small-swing deck have their
       line in the budget table.
     - signoff/pending records each budget with its run and load.

Review of the built slice
-------------------------

Once every row of the specification was built, five reviewers who had no
part in the work read the layout script and its extraction, the flow and
the logic's changes, the model's margin estimate with the faults and the
datasheet, the mended cells with the strobe path's duty, and the CPU time of
every bench. They ran short decks of their own beside a whole clean-clone CI
run of commit 3d539f8, and their findings were checked against the files and
runs that they name. A further reading of the plan's section "Beyond the
specification" against the specification, the measured figures and the logs
of that run, with nothing simulated, gave R8-1 to R8-5.

The table holds the findings whose repair is in the slice's files. The duty
corrector (R7-6, R8-1 to R8-3), the margin estimate's supply, jitter and
noise terms (R7-7, R7-12), the drift of the trained point (R7-8) and the
insertion settings (R8-5) are fixed in the plan's section "Beyond the
specification" and get their rows with those parts. No limit of the
specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R7-1
     - The interpolator's select inverter drew its sb column in metal2 at
       x = -3.4 um, 1.0 um from the es spine, with nothing at +3.4 um. The
       extracted es held 10.61 fF against 10.27 fF on os, so the even path
       was 2.10 ps slower rising and 1.51 ps falling at tt and the span
       error was 6.7%.
     - medium
     - A dummy metal2 column at +3.4 um, tied to s through via2 and via3,
       with the sb column's via pads and stubs. It adds no device. The
       column alone left 1.2 ps at tt, so the select inverter went from
       0.42 / 0.42 um to 0.65 / 0.84 um, in the schematic and the layout.
     - Row interp_even_odd in interp.toml (even-minus-odd delay at most
       1 ps) and row interp_span.
   * - R7-2
     - The drawn interpolator was extracted with capacitance only. With
       wire resistance the insertion delay grew by 54 ps rising and 64 ps
       falling at tt and the clock's high time by 10.2 ps (0.5% of duty),
       against 0.25 to 0.36% of room in the mismatch duty rows.
     - medium
     - parasitics = "rc" for interp in every configuration that simulates
       it.
     - The duty, sweep and interpolator rows, all run on the extraction
       with resistance.
   * - R7-3
     - flow/figures.py read only the detailed router's violation count,
       while the stock script logs the antenna violations left after its
       last repair pass as an information line. A log ending in "Found 1
       net violations" read 0, and the run that met every flow row needed
       three passes (13, 1 and 1 diodes).
     - medium
     - flow.antenna_violations is read from the final antenna check, and
       antenna repair runs after global routing with a ratio margin.
     - Row flow_antenna in dqslice.toml (flow.antenna_violations at 0),
       and reader tests in tests/test_flow_figures.py with a log that
       holds one violation.
   * - R7-4
     - The slack reader used float(), which accepts INF and nan. OpenSTA
       prints INF where nothing is constrained, and sta.tcl counted no
       unconstrained endpoint, so a clock lost on part of the design gave
       a finite, passing slack.
     - low
     - A slack that is not finite is rejected, the unconstrained endpoints
       are printed, and any outside a stated list fails the flow bench.
     - Reader tests in tests/test_flow_figures.py with INF, nan and an
       unconstrained endpoint.
   * - R7-5
     - The held receive words took a multicycle hold of -start 1, a
       same-edge check, although they change two clk250 cycles either side
       of their clk62 capture. On a two-flop case OpenSTA gave 0 ns of hold
       window at -start 1 and 8 ns at -start 3, and the flow inserted 746
       hold buffers.
     - medium
     - The held words take their true multicycle hold, with the reason
       beside it in flow/constraint.sdc.
     - Row flow_hold_slack, and the hold buffer count that the flow bench
       prints.
   * - R7-9
     - The datasheet gave no termination by corner, pin capacitance,
       output levels, output enable or termination control of the inout
       pins, trained DQ to DQS skew, latency, bring-up time, power of the
       byte, strobe and idle, or requirements on ph0..ph3, and the two
       timing figures 2.319 and 5.633 ns named no source.
     - medium
     - doc/datasheet.md gives each of them with the run that made it, or
       its Liberty source for the two timing figures. The slice has no
       output enable or termination control, and the datasheet says so.
     - Read at review. Its new figures come from signoff sims of the pin
       bench (benches/pin.sp, no rows), rxterm and txser_order at tt, ss
       and ff, and from the logic bench's bring-up and mission_words cases.
   * - R7-10
     - In the tt strobe_t0 run both strobe pads sat at 0.573 V, with the
       differential within 1 mV of zero until about 4.5 ns, and the
       receiver only happened not to toggle. In the duty deck at sf,
       125 °C, 1.89 V dqs_c peaked at 1.939 V, while tx_pad_max read the
       data pin alone.
     - low
     - The strobe pair is parked differentially from the start, and the pad
       row reads both strobe pads.
     - Row strobe_pre_preamble_edges (receiver output edges before the
       first strobe edge, at 0) and row strobe_pad_max on both strobe
       pads' peak (at most 1.95 V) in dqslice.toml and crossed.toml, and
       the t0 tables fail when the pads start unparked
       (tests/test_strobe_start.py, tests/test_tables.py).
   * - R7-11
     - The resized leg gates are driven at a fan-out of about 2, so a
       driver toggling at fs, 125 °C, 1.89 V drew 2.59 pC a period against
       1.77 pC (0.78 pJ more a transition) with a peak of 14.1 mA against
       7.0 mA, which no row or figure held.
     - low
     - The pre-driver's charge and peak current are recorded, and a
       fan-out of about 4 is kept only if the width spread holds.
     - txser_order prints the pre-driver's charge a period and its peak
       current (cases in tests/test_measure.cpp). Fan-outs of 4 and 3 and
       3 with a wider middle PMOS were tried at 16 corners, and none held
       the width spread, so the fan-out of about 2 stays (design notes).
   * - R7-13
     - The clean-clone run of commit 3d539f8 cost 299.9 CPU minutes and
       3284 s on 8 cores. A 2-core machine needs about 240 CPU minutes
       even without the contention of eight simulators, past CI's 120
       minutes. The flow took 87 to 105 CPU minutes, mostly three antenna
       passes that repeat pin access, and the per-slicer trim deck 17% of
       the run.
     - high
     - Antenna repair after global routing with a ratio margin (R7-3), the
       true hold multicycle (R7-5), fewer flow threads, and the sweep's
       slow fine steps at ss across one idle strobe edge.
     - .ci/run's CPU total recorded with its load, and each bench's CPU
       time beside that of the run before. The plan with one idle edge is
       covered by tests/test_sweep.py.
   * - R8-4
     - From 299.9 CPU minutes, halving the flow saves at most 43.6 and the
       ss sweep 10 to 12, which leaves 244 or more before the new rows, and
       the antenna passes are only 29% of the flow. An aim of 220 gives 90
       minutes on 2 cores only if the contention of eight simulators
       disappears there, and the recorded spread of 18 to 25% from run to
       run gives 128 to 260 minutes there.
     - high
     - A third cut: each slicer's trim table is the one-clock table plus
       that slicer's own offset, once a recorded run shows the two within
       0.1 mV at every code. The flow aims at about two thirds of its CPU
       time, and the whole run at 240 CPU minutes with the cuts and the new
       rows, recorded with its load.
     - The trim table composition recorded by a make target in
       doc/trim_tables.md, the flow's CPU time measured side by side with
       the run before in the same machine state, and .ci/run's CPU total.
   * - R9-1
     - With eight lanes on clk and clkb the slicer clock fails its duty and
       skew rows, yet the datasheet said the strobe blocks serve the byte.
     - medium
     - The datasheet and README name one lane's load.
     - Documents only.
