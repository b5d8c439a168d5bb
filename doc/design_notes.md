# Design notes

Each note records a design failure met while building the slice, with its cause and the fix. Notes are grouped by block, in the order the failures were met.

## Channel

### Internal inductance of the skin branches is large
The R||L skin branches of the series arm, fitted to R(f) = Rdc (1 + (f/6.8 GHz)^2)^(1/4), hold 0.195 nH/mm at DC against 0.258 nH/mm of external inductance on the centre conductor. This is the internal inductance of a thin 2 um by 1 um strip (the parallel-plate estimate mu0 t / 3w gives 0.21 nH/mm), so it was kept. It is not coupled, so the terminal inductive coupling below 10 GHz is about 0.11 instead of the 0.186 of the external matrix. A nodal solve of the ladder gave far-end crosstalk of -46 dB at 1 GHz this way and -53 dB with the internal part coupled, both far below any margin, so the K elements carry only the external matrix.

### Pulse check error came from the end of the S21 table
chanpulse gave pulse_error_pct = 0.71 with the 10 MHz to 10 GHz table of chan_loss.sp. The largest error sits on the rising edge (512.8 ps), because the 50 ps edges carry energy above 10 GHz where S21 is extrapolated. The same deck run to 100 GHz gave 0.11 %, which confirms the cause. The 10 GHz table was kept, and the extrapolation holds the last group delay and dB-per-Hz slope.

### Transient log flooded by the initial solution
chan_pulse.sp printed about 500 lines of initial transient node voltages in batch mode. `.option noinit` in the deck suppresses them.

### Failed meas leaves no vector
A meas that fails in a .control block creates no vector, and any later use reads an old one if it exists. Each figure is preset to 1e99 before its meas and the deck quits with status 1 if a figure still holds it. Both benches were run once with a meas pushed out of range and exited with status 1.

## Transmitter

### Pull-up overlapped the pull-down and set the rising edge
The first podtx drove the pull-up gate from a skewed inverter only. At tt the pull-up gate fell faster than the fixed part's gate, so the PMOS turned on while the pull-down was still on, and the rising edge into the channel was about 100 ps and set by the PMOS rather than by the pre-driver. The last pull-up stage is now a NAND of din and an inverter that senses the fixed part's gate, so the PMOS turns on only once that gate is below about 0.8 V. The rising edge into the channel is 152 ps at tt, and the peak driver supply current on a falling edge, pre-driver included, is 1.9 mA.

### Pull-up gate kicked the pad above VDDQ
With a 6-finger NAND pull-up on the pull-up gate, the fast gate rise coupled through the PMOS gate-drain capacitance and lifted the near-end pad 43 mV above VDDQ at the start of every falling edge. Halving that NAND PMOS (m=6 to m=3) reduced the kick to 26 mV, and the pull-up still turns off well before any pull-down gate rises.

### Duty-cycle distortion of 45 ps in the serialiser bench
After the pull-up change the serialiser bench measured single-bit widths of 955 to 1045 ps at tt. The serialiser's common node rose 22 ps later than it fell because the bit drivers had a 2 um PMOS against a 1 um NMOS, and the driver added 25 ps on top. The bit-driver PMOS is now 3.5 um, and the ratio of the driver's second input inverter (3.1 um NMOS, 2.9 um PMOS) balances the pad. Single-bit widths are now 987 to 1013 ps at tt into 200 fF and 60 ohm, and 992 ps for a one into the channel.

Note that the balance depends on the load. Into 200 fF and 60 ohm a one is about 13 ps wider than a zero, and into the channel it is about 8 ps narrower, because the channel slows the rising edge more than the falling one.

### Spurious operating point with res_xhigh_po legs
The legs were tried with res_xhigh_po (w=0.35, l=2.0) to cut the driver's pad capacitance from 0.39 pF (pad low) and 0.74 pF (pad high) to 0.21 and 0.34 pF. With din high the leg NMOS is off, and the operating point then settled with the leg's internal node at 288 V and 1.2 A into the pad source. The xhigh_po body model's voltage factor turns negative at high field, so a weakly defined node can find a non-physical solution. The legs went back to res_high_po, which has no voltage term. The pull-up check in ron_table.sp now rejects any resistance outside 10 to 1000 ohm.

### Bench traps
- `let bit = level > thr` in a control block redirects output to a file named thr and sets bit to level, so every bit of txser_order.sp mismatched. Comparisons in `let` use gt, lt and ne.
- Vectors made with `let` belong to the current plot and are gone after `reset` or a new analysis. Figures that must outlive an analysis are kept with `set`.
- `tran 2p 46n` caps the time step at 2 ps and cost 400 CPU seconds. The deck now runs `tran 10p 46n`, which costs 85 to 115 CPU seconds.
- A comparator output read as exactly 0 V was counted as a failed measurement. The zq_search sentinel is now -1 and the check is `decision < -0.5`.

## Receiver

### Slicer trim by long-channel current devices
Failure: the first trim put binary-weighted NMOS devices (0.42 x 4 um, gated by the trim bits) from each integrating node to the tail. In transient the integrating nodes jumped to 2.2 to 3 V when the strobe rose, and the searched offsets were not monotonic.
Cause: a unit small enough for a 2 to 3 mV step needs a very long channel, and its gate-to-channel capacitance (about 0.9 pF on each side for the 64 units) sits on the integrating node. The scheme is not usable at this unit size.
Fix: capacitive trim instead, with MOS capacitors whose source and drain lines are switched by the bits, and a fixed gate capacitor on each integrating node so that one minimum capacitor is worth about 1.2 mV.

### Capacitive trim too coarse on a bare integrating node
Failure: 2 fF of imbalance on xa moved the offset by about 45 mV at tt.
Cause: the bare integrating node has only a few fF, so the smallest MOS capacitor would be a 10 mV step.
Fix: a 3 x 1 um gate capacitor on each integrating node, plus the constant half of the trim bank, bring the sensitivity down to a 2.3 to 3.8 mV step.

### Trim steps irregular with the SR latch on the slicer outputs
Failure: some adjacent codes gave no step and others 6 mV.
Cause: the NAND latch loaded ya and yb with an input capacitance that depends on its stored state, so each decision depended on the one before.
Fix: an inverter on each of ya and yb ahead of a NOR latch. Both inverters sit low during precharge whatever the latch holds.

### Backward trim step from 31 to 32
Failure: the offset fell by 3.3 mV from code 31 to 32, and the other major transitions were flat.
Cause: all six trim lines were driven by inv_1 cells, and the xa side lines came straight from the bench sources. The integrating node kicks each line through its capacitors, so the heavily loaded upper lines recovered slowly and lost weight.
Fix: both sides are driven from inverters whose strength follows the bit weight (inv_1, inv_1, inv_1, inv_2, inv_4, inv_8).

### Kickback and step size at ff
Failure: with a 8 um input pair the kickback on the reference (2 kohm behind 2 pF) was 4.9 mV at ff. With 0.7 um trim units the largest step was 4.1 mV at ff (codes 62 to 63).
Cause: the kickback scales with the pair's gate area. The trim characteristic is convex, with the largest steps at the top codes.
Fix: a 6 um pair (3.7 mV at ff) and 0.63 um trim units (3.8 mV largest step at ff, range still -75/+83 mV at ss).

### ngspice control scripts
- Vectors made by `let` while an analysis plot is current vanish when that plot is destroyed, and older plots are not searched. The benches keep every loop vector in the const plot and copy results with `{$tp}.name` before destroying the analysis plot.
- `meas` in a control block prints `name = value`, which reads like a figure, so the benches compute crossings from the vectors instead.
- `shell` output does not appear in batch mode, and `rusage` prints many `name = value` lines, so the benches do not print their own CPU time. It was taken with /usr/bin/time around the runner.

## Reference ladder rework
### PMOS-only switch tree missed 2 kohm at the low codes
A binary tree of PMOS switches alone (40 um leaves growing 1.4 times a level) gave 3157 ohm at code 0 at ss. Every tap is at 54% of VDD or more, but at the low taps the PMOS has under 1 V of gate drive and a threshold raised by body effect. A 10 um PMOS measures 3.1 kohm at 1.0 V at tt and 7.9 kohm at ff (-40 C). The switches that carry taps 0 to 4 were given lvt NMOS (alone at the leaves, beside the PMOS higher up), and every switch was sized by a greedy search for the worst code it carries at each corner. The worst-code output resistance is now 1756, 1871 and 1513 ohm at tt, ss and ff.

### A full transmission gate on every switch does not save enough
A binary tree needs 126 switches (a pair at each of the 63 nodes). With an NMOS and a PMOS in each one the cell still has 264 transistors (an estimated 1600 equations), only 2.5 times fewer than with the one-hot decoder. With NMOS only where the low taps need them, the tree has 131 transistors.

### Settling after a code change took 80 to 90 ns
The first tree drove one polarity of each level from the code input and the other from a local inv_1. At ss it took 82 to 89 ns to settle to half a code, even for a step from code 0 to 1. The wide switches hold roughly 1 pC of channel charge on each leaf line (an estimate from the gate width). When the two lines of a level switch several ns apart, every tap is kicked by tens of mV, and the ladder then recovers with its own resistance (about 1.3 kohm at tap 0) times the whole tree capacitance, about 18 ns. Both polarities now come from two equal inverters (0.65/1 um units, m=8), and the per-switch sizing cut the tree width by about a third. A one-code step now settles in 4 to 7 ns over the three corners, a step from 31 to 32 in 8 to 17 ns and one from 32 to 31 in 19 to 28 ns. A large downward step (63 to 0) still needs 66 ns at ss, 52 ns at tt and 39 ns at ff, against 36, 28 and 21 ns for the one-hot design, because the 2.3 pF MIM and the path must discharge into tap 0 through about 1.9 kohm while the tree capacitance holds the ladder up.

### Operating point failed at ff with some buffer sizes
With two-stage code buffers of 8/16 um, 2/4 um or 1/2 um (with or without fingers, junction areas or m), the first Newton run at ff failed and ngspice fell back to gmin stepping (about 270 iterations a point, 32 s for the 64-code bench against 6 s). The gate lines of the tree start at 0 V, and the cause was not found. With ideal sources on the gate lines the same tree converged in 8 iterations, and hd inverters or m=8 units of 0.65/1 um converged at all three corners. The cell uses the m=8 units. Check the ff operating point again if you resize the buffers.

### One long strip for an end string moves the ends
Writing the 95 bottom steps and the 17 top steps as single long strips (l = 41.12 and 6.30 um at w = 5.73 um, fitted at tt) gave tap 0 at 55.10% of VDD at ss and 53.66% at ff, against 54.29% with unit strips. The head is more than half of a unit strip and has no temperature coefficient, while the body does, so a long strip tracks differently. The end strings stay as single strips of the same 5.73 x 0.5 um unit, each worth four code steps, plus one pair and one quad. This keeps every ratio exact and cuts the resistor instances from 175 to 93.

## Strobe path
### Two-inverter buffer stages cannot reach 37.5 ps a tap at ff
A chain of buffer stages (two inverters, 0.42/0.84 um, 2 fF of wire and one NAND2 input a tap) gave 73 ps a tap at ff. Widening both inverters to 1.26/2.52 um still gave 51 ps, and 4/8 um gave 38 ps, because each inverter is then near its self-loaded delay of about 19 ps at ff. The line was changed to two complementary inverter chains with the taps taken alternately from each chain, so every tap has the input's polarity and costs one inverter delay. The final tap stage is 1.05/2.1 um, with the dummy load described below, and gives 37.2 ps at ff.

### Cross-coupling every stage is slow and costly
With minimum cross-coupled inverter pairs at every stage, the keepers fight each transition and add gate load, so the tap delay rose to 58-88 ps at ff and each stage cost eight transistors. The cross-coupled pairs were kept only in two aligning stages ahead of t0.

### Taps alternated between 31 and 55 ps
Without cross-coupling, the tap load (a tapmux leaf and 3 fF of wire) sat on chain b at even stages and on chain a at odd ones. A step from one chain to the other then alternated between a loaded and an unloaded inverter delay (31 and 55 ps at tt). Each spare node now carries a dummy leaf gate (nfet 0.65 um, pfet 1.6 um) and the same 3 fF. With the final 1.05/2.1 um stage the taps lie within 34.7 to 40.0 ps at ff (mean 37.2) and 60.2 to 60.8 ps at ss.

### NAND tree multiplexer paths differed by 30 ps
The first tapmux was a balanced-depth tree of hd cells (NAND3 leaves, NAND3, NOR2, NAND3). Every path had four gates, but the delay depended on the input pin at each level, because the output must also charge the stack nodes that the other inputs leave connected. A sweep at tt showed a tap step of 24 ps where 52 ps was expected (codes 40 to 48), and a tapmux-only run gave path delays from 205 to 235 ps over the 17 even leaves. The multiplexers were rebuilt as two levels of equal tristate inverters on shared buses (groups of four leaves, five groups), with the enables next to the bus. The same run then gave 430.4 to 431.4 ps for every leaf of both multiplexers. The price is about 210 ps more insertion delay at tt.

### Bazes receiver duty cycle and speed
With equal pair and tail widths, vb idled near 0.6 V, the amplifier ran on about 30 uA, the delay was about 400 ps, and the duty cycle at out was 52.5%. The PMOS pair was widened to 8 um (it sees only 0.45 V of VSG at a 1.35 V common mode), the NMOS tail doubled to 4 um, and the first buffer inverter was given a high threshold (0.7/2.5 um) to centre the slow ob swing. The duty cycle is now 49.1 to 49.7%.

### clk duty cycle off by 3 to 5%
The slow interpolator input stage (0.42/0.84 um into 8 fF) rose more slowly than it fell, which stretched clk high by about 70 ps (53% at tt). Widening its PMOS fixed tt, but the tristate multiplexer then moved clk duty to 55.5% (stacked PMOS at 1 um) and the minimum-width slow stage drifted by 4% between tt and ss (44.99% at ss with tt at 49.6%). The leaf and group tristates now have 1.6 um PMOS, and the slow stage uses 0.84/2.6 um at L = 0.3 um, which keeps its own shift within 1% over the corners. clk duty is 47.5% (ss), 50.9% (tt) and 52.2% (ff).

### clk to clkb skew 22 ps
The clkb branch (inverter, pass gate, inverter) was slower than the clk branch. The first clkb inverter was doubled to 2/4 um and the output keeper pair raised to 0.84/1.68 um. The skew is now at most 7.8 ps (ss).

### Bench traps met
- `alterparam a=1 b=2` on one line sets only the first parameter.
- A vector made with `let` while a transient plot is current disappears with `destroy all`. Results must go into a vector of the const plot by indexed assignment, and a vector of length one is a scalar that cannot be indexed.
- ngspice substitutes every `$` in a `shell` line, and `rusage` reports no CPU time here, so the benches read the CPU time of ngspice from /proc through python3.
- `meas` prints its own `name = value` line. The benches redirect it to /dev/null so that only the figures look like figures.
- Without a maximum step, ngspice steps at tstep. With a 20 ps maximum step the delay read 15 ps long and code steps were off by 2 ps. A 10 ps maximum step reads 4.5 ps long at tt, but the steps between codes agree with a 1 ps run within 0.1 ps, so the sweep uses 10 ps.
- An early sweep drove the code inputs to 1 V instead of VDD because the bit was not scaled.

### Simulation cost
The kit's FET model has rbodymod = 1, so every transistor adds internal body nodes. The strobe path (about 1000 transistors) is a system of about 7000 equations and a 4 ns transient costs about 10 CPU seconds. The decoder was predecoded and the line lost its per-stage keepers to cut the device count, but the full 256-code sweep still costs 2484 CPU seconds at tt, 2845 at ss and 3754 at ff (the ff run shared the machine with more jobs), against the 5 minutes the plan assumed. The taps bench costs 100 to 134 s and the duty bench about 30 s.

## Measurement code

### wrdata without wr_singlescale
What failed: a table written without `set wr_singlescale` has a time column before every vector (time v(rclk) time v(q0) ...). deser read columns by position and would have sampled time columns as q values without an error.
Cause: ngspice repeats the scale for each vector unless wr_singlescale is set.
Fix: the table reader refuses a header in which the first name repeats, and deser takes exactly six columns.

### Flat eye tops
What failed: on a synthetic trapezoid the height is the same over most of the UI, so the first maximum put the eye centre one edge time after the crossing, 450 ps from the true centre.
Cause: an argmax on a plateau returns its first point.
Fix: the eye centre is the middle of the longest run of phases within 1 uV of the highest height. On real waveforms this run is one point wide.

### Latency tie-break was untested
What failed: a mutation that let a later search step win a tie (`>` for `>=`) passed every compare case.
Cause: no case had two latencies with exactly equal error counts.
Fix: added a case with periodic streams where D and D - 60 tie, expecting the smaller |D|, then the positive one.

### Overlap count in the negative-latency case
What failed: the test expected 250 compared bits at D = -7 and got 249.
Cause: the test's arithmetic was wrong (257 received bits less the 8 settling bits leave 249). The code was right.
Fix: corrected the expected count.

### Shared trim search read no latch difference
What failed: with the trim search moved into one file for both trim decks, every code of a stand-in slicer deck ended with "indexing a scalar", and after that was mended every search step divided by zero.
Cause: ngspice refuses to index a vector of one element, which the one-clock deck's single pair gave. It also expands `{$&p}` in commands but leaves it in an `if` condition, so the test on a pair's crossing flag never held and no latch difference was taken. A name followed by a dot (`$slicer.ya`) is read as one variable.
Fix: each pair's guess and latch differences are scalars named with the pair's index, every condition tests a plain vector, and node names are written `{$slicer}.ya`. On a stand-in slicer of behavioural sources (105 transients for 64 codes, unequal pairs) both decks then printed the same figures and wrote byte-identical tables before and after the change, and the one-clock deck failed the same way on wrong-way decisions. tests/test_trim_search.py now runs the shared search on stand-in slicers of known thresholds.

## Lane bench

### The first lane transient ran at 77 CPU seconds a nanosecond
The whole transistor lane is a system of about 19,000 equations, because the kit's FET model adds internal body nodes to every transistor. The deck first ran `.tran 2p`, and ngspice then caps the time step at 2 ps, so 6 ns took 460 CPU seconds. The deck now runs with KLU and a 50 ps step limit (ngspice still shortens the step at every edge), which gives about 4 CPU seconds a nanosecond, and the reference ladder was rebuilt with m-multiplied resistors and a binary switch tree, which removed about 3,000 equations.

### A gmin warning stopped the lane
The lane script treated any ngspice line containing "failed" as a failure, and the operating point of the whole lane always prints "Dynamic gmin stepping failed" before true gmin stepping succeeds. The script now fails on error lines, aborted analyses, time-step failures, missing vectors and failed measurements, and on any figure that was not printed.

### The eye centre sat on the flat top, 160 ps late
The first eye measurement took the middle of the longest run of phases at the greatest height as the eye centre. The lane's eye has a slow rising edge and a fast falling one, so its flat top sits late in the UI, and the centre read about 160 ps after the midpoint between the crossings. The centre is now the midpoint of the open span at the threshold, where the height is read, and a test with 400 ps rising and 100 ps falling edges holds it.

### A short lane run to find t0 cost five CPU minutes
The first lane script ran 40 bits of the whole lane at delay code 0 to find the eye's level and the strobe offset t0 before the main run. Because the strobe pair leaves through the data's own serialiser and driver cells, the strobe crosses at the pads together with the data, so t0 is now the strobe path's delay at code 0 (from the tap table and one interpolator sweep) plus the slicer's aperture, and the reference code comes from the DC levels of the data pin. The lane prints the offset of its sampling point from the measured eye centre, which checks that assumption at every corner.

## Departures from the plan

### The delay line is two inverter chains, not a chain of buffers
A chain of 32 two-inverter buffer stages could not reach 37.5 ps a tap at ff without inverters of about 4 um, whose own load sets the delay. The line is two complementary inverter chains with the taps taken alternately from each, so every tap has the input's polarity and costs one inverter delay (37.2 ps at ff, 46.6 ps at tt, 60.5 ps at ss). The departure had its review with the first lane's findings and was accepted (doc/design_review.rst, Review of the first transistor lane).

### The full delay sweep costs twice its budget
The strobe path is about 7,000 equations, and the sweep needs a step limit of 10 to 12 ps, so it costs about 2.5 to 3 CPU s a simulated ns whatever the solver does between edges. The stepped sweep simulates about 650 ns a corner (two strobe edges a code, plus pauses at the 28 tap-pair steps), which cost 2142 to 2389 CPU s a corner at first and 1473 to 1529 in the run of commit 6e78e2d, against the 1200 s of the architecture's budget. It was 41 to 60 CPU minutes a corner with a transient a code. A 15 ps step limit cost 1521 s at ff but gave a backward step and a 2.5 ps spot error, and bypass moved the stepped delays by up to 2.5 ps, so neither is used. Once the code bits set no breakpoints, a 15 ps limit cost 1360 CPU s at tt and met the spot comparison at tt and ss, but at ff it moved the largest step from 5.2 to 7.6 ps and the spot codes by 1.22 ps, so the sweep keeps a shorter step. At ff a 12 ps limit moved the largest step by at most 0.5 ps against 10 ps, with a 0.046 ps spot error, for about 6% less CPU time, and the sweep now runs at 12 ps.

### Four netlists were drafted by scripts
The repeated structures of dline, tapmux, interp and vrefdac were first typed out by short scripts during the design, which are not kept. The netlists in cells/ are the sources from here on and are edited by hand.

## Transmitter repairs

### The pull-up turned on 370 to 450 ps late
The pull-up's interlock sensed the fixed leg's gate, so the PMOS turned on only after the pull-down gate had fallen, and the rising edge belonged to the termination. A one at the far end was 962 ps wide at ss and 1015 ps at ff. The pull-up gate now follows lowen through two inverters, like the pull-down gates, and turns on through 8 um of NMOS and off through 16 um of PMOS.

### Ones grew long in the cold at low supply
At −40 °C and 1.71 V the slow leg gates met a leg threshold raised by the cold, which lengthened a one by about 140 ps, while the pre-driver shortened it at 125 °C. The serialiser adds only about 12 ps there. The final gate drivers were made 2.5 to 3 times larger and the NANDs twice, and one deliberately slow rising stage (dind, 0.685/1.5 um) offsets the remaining cold shift.

### The widths followed the resistor corner
With minimum-width leg NMOS, a low resistor corner calibrates to fewer fingers, so the NMOS share of the leg rose and the widths spread by 50 ps between ff_rc_high and ss_rc_low. The leg NMOS was doubled to 0.84 um in podtx and zqleg, which cut the spread to 26 ps.

### bypass=1 corrupted the ZQ operating point at ff
With `.options bypass=1` the ZQ search read 31.8 ohm at code 0 at ff, with half-switched pre-driver nodes. txser_order now turns bypass on only for the transient, and its widths agree with a run without bypass within 0.1 ps.

### Control-language precedence
In ngspice, `let x = a / b > 40` parses the comparison first. The benches compute the value, then compare it.

### The width threshold sat on the far-end overshoot
txser_order took its threshold halfway between the far-end maximum and minimum, and the maximum holds 35 to 43 mV of overshoot, so every rising crossing came late and ones read narrow. The threshold is now halfway between the settled levels, the means over the last 300 ps of the three ones from bit 24 and of the four zeros from bit 27. At commit 32f9f15, before any circuit change, a one then measured 961.2 ps at sf, 125 °C, 1.89 V and 1027.6 ps at fs, −40 °C, 1.71 V. sf_hot_high, ff_hot_high_rc and ff_hot_high missed 975 ps for a one and 1025 ps for a zero, and fs_cold_low, which had passed, missed both the other way.

### Ones narrowed when hot and at slow NMOS
Node probes at sf_hot_high and fs_cold_low showed two causes. The leg gates took 90 to 110 ps to swing, and a leg switches where its gate passes the NMOS threshold, which falls as the temperature rises, so hot legs turned on early and off late. The deliberately slow middle inverter fed a slow falling edge into the lowen inverter, whose threshold follows the NMOS to PMOS skew. Three repairs were tried first, each at sf_hot_high and fs_cold_low, where a one measured 961 and 1025 ps:
- A later pull-up, through a weaker turn-on NMOS or a poly resistor in series with it, moved both corners by −12 to −58 ps with at most 7 ps between them. It removed the overlap but not the spread.
- A delayed turn-on of the legs, through a third NAND input fed from lowen by two or four inverters or by an RC, widened the ones by 160 to 320 ps, but by 30 to 45 ps more at fs_cold_low than at sf_hot_high, because gate delays are longest in the cold at low supply.
- Leg-gate NMOS drivers eight times and PMOS drivers twice their old size, with a fast middle inverter, brought both corners to 994 to 1004 ps. The zero then started through the two-high NAND stack into much larger inverters, which was slow at slow corners, and ss_rc_low read 1052 ps and ff_rc_high 971 ps.

Fix: the NAND devices are four times, the final NMOS eight times and the final PMOS four times their old size, so the legs switch fast in both directions, and the middle inverter is 1.5/3.8 um, whose PMOS sets the balance at about 2.8 ps for every 100 nm. At commit d14f19b a one measures 986.2 to 1014.5 ps and a zero 985.5 to 1012.2 ps over tt, ss, ff and the 13 crossings, with no order error.

### Overlap charge of a rising edge
txser_order writes the pad voltage, the pull-up drain current and the sum of the seven leg drain currents, and `dqmeas overlap` integrates the smaller of the two currents over 1 ns around each rising pad crossing after 11 ns and keeps the worst edge. At commit 32f9f15 the worst edge carried 0.10 to 0.75 pC, above 0.5 pC at ss, ss_rc_low and the five 125 °C, 1.89 V crossings (0.746 pC at fs_hot_high). With fast leg release the legs let go before the pull-up takes over, and at commit d14f19b the worst is 0.17 pC (tt).

### Pull-up gate kick measured again
The note above gives the kick as 26 mV. Measured in txser_order at commit 32f9f15, the near-end pad rose 43 to 60 mV above VDDQ at the start of a falling edge, to 1.9501 V at fs_hot_high and 1.9496 V at ff_rc_high against the 1.95 V drain rating of the off legs. Faster legs alone left 1.944 V at ff. The pull-up's turn-off PMOS went from 16 to 10 um, which delays its turn-off a little and widened the ones by about 12 ps at ff, taken back by the middle inverter. At commit d14f19b the pad peaks at 1.9276 to 1.9360 V at the 1.89 V corners (fs_hot_high highest) and 1.8417 V at tt.

### zqleg divider at a kit width
XRtop and XRbot were res_high_po at w = 1 um, which the kit does not offer. They are now 1.41 by 20.5 um, 4994 ohm each against 4988 ohm before (tt, one resistor across 1.8 V, heads included). txser_order's ZQ code comes from its own copy of podtx, so it cannot move with zqleg, and the blocks bench at tt settles on code 22 (24 straight, 20 swapped), the code of the last recorded run.

## Reference and termination repairs

### 12.6 kohm at the worst code at ss, −40 °C, 1.71 V
Standard PMOS switches near 0.95 V had almost no gate drive (37 kohm for 10 um, against 1.5 kohm for lvt at 0.35 um). Every PMOS of the tree is now lvt at 0.35 um, the lowest taps carry lvt PMOS beside their NMOS, and the switches of taps 6 to 31 are 1.3 times wider and those of the upper half twice. The worst code now reads 1.85 kohm there, and a step from 63 to 0 settles in 21 ns at ss (68 before) and 62 ns at ss cold (130 before).

### Short poly termination strips
Two 5.73 um strips in parallel at l = 0.83 um read 59.6 ohm because of the poly heads. l = 0.835 um gives 60.0 ohm at tt.

## Slicer repairs

### No decision at the lowest reference at ss
At ss, 125 °C and 0.93 V the old cell made no decision within the 1 ns clock-high phase, even from 100 mV, and its 1 um precharge left xa 0.3 V short after 1 ns. A standard-threshold pair had little overdrive at 0.93 V, the integrating node was heavy, and the high-threshold PMOS of the kit's inverters and NOR latch were slow. The pair and tail are now low-threshold 10 um devices, the precharge is 3 um, and the latch and clock buffer are written as FETs.

### The threshold moved after each decision
With the larger pair every decision after the first had a threshold 12 to 20 mV higher at 0.93 V, ss, −40 °C. The transmission gates in front of the pair had almost no overdrive at 0.93 V, so the precharge kick of about 110 mV was still on the gates at the next decision. Wider low-threshold switches settle it, and first and second decisions now agree within 0.1 mV.

### A clocked cascode made the trim nonlinear
Isolating the pair with a clocked cascode removed the kick but made the capacitor trim about eight times stronger and very nonlinear (−224 to over +400 mV at ss, −40 °C). It was dropped.

### Kickback limits the pair width
A 12 um pair kicked the reference by 5.5 mV at ff. 10 um gives 4.06 mV and still resolves 10 mV in 546 ps at ss_cold_low.

### Threshold read by interpolation
Interpolating the latch difference at 50 mV put the ends of the trim table 1.3 mV off a bisection, because the trim keeps acting past that point. Read at 0.2 V with ±0.5 mV of input, it agrees with a bisection within 0.04 mV.

### ngspice traps in the slicer decks
- `compose ... values 1.8e-3 -82e-3` is read as a subtraction.
- `if {$plot}.vec < x` is not evaluated (only a checkvalid warning, which sign-off treats as a failed run), so the value is copied into a vector first.
- The kit's pfet_01v8_lvt has no model below L = 0.35 um.

### The order bench could not see an order fault
des24_order's 0011 pattern is unchanged by reversal and by a swap of the slicers. It now sends the period-7 pattern 1110010 with a fixed latency, and a scratch copy of des24 with q0 and q3 swapped gave order_errors = 2.

### Trim step above 4 mV at the hot high-supply crossings
Before any wire estimate, the largest trim step was 4.33 mV at sf_hot_high and 4.31 mV at ff_hot_high. Bits 0 and 1 had the same 0.65 um line drivers as bit 2 for a quarter and a half of its units, so their lines shook off the integrating node's kick faster and carried 5 to 7% more weight per unit than the upper bits when hot. The steps at multiples of four fell to 2.7 to 3.3 mV while the bit-0 steps rose to 4.33 mV. The drivers of bits 0 and 1 now have longer channels (0.55/0.5 and 0.42/0.18 um NMOS) for the W/L per unit of the upper bits, and the steps at multiples of four now come within 0.25 mV of their neighbours at sf_hot_high.

### Halving the trim drivers
Halving every line driver compressed the hot steps (3.80 mV largest at sf_hot_high, with the range at fs_cold_low unchanged), but the weight of the upper bits then depended on temperature. The step from 31 to 32 read 1.89 mV at sf_hot_high and 2.70 mV at fs_cold_low, so the change was dropped.

### Wire estimates and the trim range
The wire estimates put 7 fF on each integrating node, which cut the range and every step by about 9% at sf_hot_high. XMca and XMcb went from 2.9 to 2.3 um to give most of it back. The steps grow by about 12% from code 0 to code 63, so the table sat above zero (−64.6 and +70.8 mV at fs_cold_low before any change) and its low end set the range. XMcz now carries two units, which moves the table down by about one step. A third unit, tried with 2.5 um node capacitors, overshot to −64.2 and +59.7 mV at fs_cold_low. The range is now −62.8 to +63.1 mV at fs_cold_low, and the largest step is 3.86 mV at sf_hot_high.

### Wire estimates slowed the decision past 600 ps
With the wire estimates the slicer resolved 10 mV in 619 ps at ss and 625 ps at ss_cold_low. Node times from a probe run at ss put 97 ps between outb falling and out rising, through the 3 um series PMOS into out's wire and the des24 flop. The series PMOS of out is now 5 um and the pull-up of outb, which drives nothing outside the cell, is 1.5 um, so the larger gates do not load yan and out. The NOR pull-downs on the decision path are 2 um and the output inverters' pull-ups 5 um. The resolve time is now 557 ps at ss and 561 ps at ss_cold_low.

### The trim bench's time step
With the wire estimates in, the ff table showed a 4.40 mV step from 59 to 60 beside 3.5 mV neighbours, followed by 2.73 mV. A narrower acceptance window in the search gave the same table. A 2.5 ps step smoothed it (3.69 mV largest step), and the 5 ps table differed from it by up to 0.52 mV at single codes. The deck now steps at 2.5 ps, which raised its cost from 15 to 23 CPU s a corner to 28 to 41 CPU s. A 3.5 ps step gave the same largest step at ff and saved nothing measurable.

### A resolve probe on the threshold
At sf_cold_low the threshold at code 32 now sits 2.0 mV below the reference, where one of the resolve search's ±2 mV probes stayed undecided for the whole run. Its meas failed and the search never settled. The deck now reads each probe's decision time from the waveform without a meas, and takes the other probe's time when one stays undecided. Only two undecided probes are an error. A scratch copy with the transient cut to 0.45 ns exited with status 1 and that error. At code 33 the threshold moved up by 1.85 mV at 0.545 of VDD and by 3.13 mV at 0.905 of VDD, about one trim step. The figures at tt, ss and ff were unchanged.

## Block tables

### Deck wiring faults
- `let stops = vector(1)` makes a scalar, and indexing it stopped taps.sp at code 1. The deck uses `vector(2)`.
- `.noise` aborted because its input source had no AC value (`ac 1` added).
- `setplot noise2` failed after 32 operating points, because the plot names depend on the plots before them. The decks read `onoise_total` from the current plot.

### No static trip point in the strobe receiver
The strobe receiver's output stays at one level for any static input, so the whole strobe path's .noise at clk cannot be made. The jitter figure is the noise at the receiver pins (driver, trace and terminations) divided by the differential slew there, and the receiver, delay line and interpolator are left out of it.

### Time step moved t0
With a 50 ps step limit and the default trtol, t0 moved 33 ps and the data's pad crossing 11 ps against 10 ps steps. With `trtol=1` both stay within 1 ps of the 10 ps runs, at 0.8 of their cost. A 5 ps limit in steps.sp cost over 6 CPU minutes.

### bypass=1 stopped the strobe receiver at ff
With `.options bypass=1` in taps.sp at ff (−40 °C, 1.89 V) the strobe receiver did not toggle, so there was no clk edge at code 0. taps.sp runs without bypass. In strobe_t0 and steps, bypass stayed within 0.3 ps and 1 ps of runs without it at ff.

### Re-parsing the ZQ leg cost 24 s
alterparam and reset at every code re-parsed the circuit, 24 s for 64 operating points. Altering the sources in place takes 6 s.

### Re-parsing the pull-down table
ron_table stepped its 64 ZQ codes with alterparam and reset, so the deck was parsed again at every code. It now alters the six code sources and runs an operating point at each code. The table and every figure that the deck prints came out the same to the printed digits at tt, ss and ff. Run alone with a load average near 4, the deck took 1.7 CPU s at tt instead of 9.4 s, 2.2 instead of 8.6 s at ss and 5.2 instead of 12.0 s at ff. In the blocks bench at tt it took 2.9 CPU s, and tables/ron.txt was the same file as before, byte for byte.

## Logic

### Word alignment was lost after a receive reset
After a manual scan point the mission words no longer matched, because every receive reset restarts the des24 divider and the FIFO, and the word boundary moves. Alignment now counts only after the last receive reset, and doc/logic.md gives the realign command.

### The delay code moved on the reset edge
The delay code changed on the same clk62 edge that asserted rx_rst_no. It now moves one cycle later, and the loopback bench monitors every change.

### Timing of clk62 and the FIFO read
A placement-only OpenROAD run gave −26 ns with clk62 taken from a divider flop that also served as data (Yosys merged a copy of it back), and −0.68 ns on the FIFO read path (Gray decode, subtract and compare in one clk250 cycle). clk62 now comes from its own flop fed by a one-hot phase ring, the Gray pointer is decoded in its own stage, the empty flag is registered, and reads and writes use one-hot selects. The same run then gave +0.05 ns. This is not the flow.

### Reset reference code
The first reset reference code (45, 80% of VDDQ) assumed a low level near 60% of VDDQ. It is 28 (70%), nearer the middle of the eye at every corner.

### Tool traps
- Yosys reported every output undriven until `read_liberty -lib` ran before `read_slang`.
- Icarus 13 rejects packed-array parameters, so the generated header uses flat vectors.
- A reset that starts low in a declaration never gives a falling edge, so the benches raise resets first and then drop them.

### Combining the two coarse sweeps adds no width
The plan was to place both eye edges in one delay scale when every window is truncated at both settings, from the shift of an edge seen in both sweeps. Worked through, this never adds width. The eye and its gap tile the UI, so each all-truncated sweep holds one gap. Where an edge is common to both sweeps the two views of each eye are nested, and where an eye's opening and closing fall in different sweeps no edge is common, so the step in codes is unknown. A scan of the geometry (doc/truncated_windows.py, 4000 phases at each of ff with both steps, ff_hot_high and tt) found no phase with a common edge where the joint view was wider than the widest single run, and its worst error of the widest-run rule equals the expected figure in every case. The trainer already centres the widest truncated run, which is the half-widest-width rule, so bring-up is unchanged (11072 sky130hd cells for dq_logic, as before). On the typed ff figures of the a189814 run the 50-phase sweep gives 121 ps at the 313 ps step and 72 ps with a 500 ps step, against 116 and 69 ps expected.

### The logic centring row misses at today's insertion step
logic_centring (75 ps) reads 121.3 ps on the typed ff figures, whose insertion step is 313 ps (0.31 UI). Three attempts were recorded. First, the combined sweeps above, which cannot change the figure. Second, a finer coarse sweep, which can remove at most the 5 ps that the 4-code coarse step adds, because the 116 ps is set by the range, the window and the step. TRAIN holds no coarse step below 4 codes, so this rests on the analysis. Third, on a variant of that scan, an eye width estimate between the widest seen width and the code range less the gap, since the range exceeds one UI. Its midpoint gives 47 ps at ff but 121 ps at tt, whose range is 1.49 UI, and a quarter of the way gives 63 ps at ff and 61 ps at tt against 21 ps with the present rule. It trades the tt centring for ff with a constant fitted to this bench, so it was not built. With a 500 ps step (a scratch copy of the ff figures) the row reads 72.4 ps, but with 490, 510, 480 and 520 ps it reads 83, 78, 83 and 83 ps. The expected figure rises by a quarter of the step's distance from 0.5 UI (74 ps at 480 ps), and the 0.02 UI phase grid can read up to 5 ps under the true worst, so 72.4 ps at 500 ps owes something to where the grid falls. For a whole window at ff the bench reads 5 to 9 ps, which comes from the two slicers. A point passes only when both pass, and at ff the falling slicer's t0 is 15 ps shorter than the rising one's, so the joint window's centre sits late on the rising slicer's own eye, which the bench measures. With equal t0 in a scratch copy, whole windows read 0 to 3 ps and the worst stays at 72 ps. The row therefore holds at ff only for a step very near 500 ps.

### The crossing record lost its first corner
The first `make training-crossings` recorded no figures. signoff sim prints a one-line summary, not the bench's figures, and it empties the bench's folder at the next corner, so ff_hot_high's own log was gone when the script read it. The script now copies each corner's command.log and tables before it starts the next corner and reads the figures from the copy. Its failure lines also matched figure names such as model_errors, so figure lines are now left out of them.

### Typed figures rounded the supply
The first generator wrote figures of 1 to 1000 with one decimal, so 1.89 V became 1.9 V. It now writes five significant digits.

## Link model

### Test binaries built with the wrong rule
Make 4.4 rejected the pattern-rule chain through model objects that did not exist yet, fell back to the plain test rule, and the compile failed for lack of -Imodel. model.mk uses static pattern rules.

### Superposition spent 75% of the time on tails
The step tables' tails of a few hundredths of a mV forced a ten-bit look-back. A tail that stays within 0.1 mV of its end is taken as settled, which gives a three-bit look-back. The tt run went from 29 to 17 CPU seconds and the eye height moved by 0.16 mV.

### The margin estimate judged the wrong bit
The first margin estimate judged each offset against the bit on the line at that instant, which is always right with sharp edges, and its known-answer test gave 2 UI instead of 0.995. It now keeps the bit sampled at the trained instant.

### The reference-settling case could not fail
At the trained delay the whole reference ladder passes, so a slow reference had no edge to fail on. The case moved to the first code of the delay window, with a 1 us ladder as a control that shows errors.

### Runt clocks were counted but never applied
The delay_slip case counted a runt at every code change, but des24 ignores clocks while it is held in reset, so none reached the FIFO and the hazard was not modelled. The link now counts the runts that reach des24 and the FIFO apart from those counted, delay_slip checks that none does, and runt_unprotected passes the strobe through another code behind the logic's back. There both runts are applied and the checker counts 142 errors in the next 2000 words, and none before or after.

## Strobe receiver and tap multiplexer repairs

### The Bazes receiver stopped toggling in the cold
The self-biased complementary receiver gave no output at 1.71 V and −40 °C (tt, ss and sf) when driven through podtx, the channel and rxterm, and its duty followed the common mode (47.5% at fs −40 °C, 48.9% at ff). Its PMOS pair had almost no gate drive at a 1.3 to 1.45 V common mode, and the self-biased tails starved in the cold. dqsamp is now an NMOS low-threshold pair with a resistor-set tail (about 70 uA at tt), whose diode loads are mirrored into two complementary outputs merged with equal weight at one node, so their late edges cancel. It toggles at all ten corners with 49.96 to 50.24% duty.

### Residual output bias of the merged receiver
After the merge the output duty sat at 50.2 to 50.5%, because of the 0.84/1.68 um restoring inverter. Widening its PMOS to 1.9 um brought it to 50.0 ± 0.1%.

### The slicer clock duty reached 58% at cold low supply
With the receiver at 50%, clk read 55 to 58% at −40 °C and 1.71 V (tt, ss, sf) and 53.8% at fs. Node probes showed the slow, heavily loaded inverting stages of tapmux (leaf onto its local bus, group onto the shared bus), whose pull-up is relatively weak in the cold and relatively strong when hot, each followed by a fast restoring inverter, so their errors added instead of cancelling. The restoring and output inverters of tapmux were removed, so the leaf and group stages form one inverting pair whose errors largely cancel, and the group tristates drive e and o themselves. clk now reads 48.45 to 52.39% and the skew at most 8.9 ps at all ten corners. A stacked interpolator input stage and a smaller input capacitor were tried and only shifted the duty without narrowing the spread.

### Duty bench details
- Counting edges between fixed times gave 9 instead of 10 at ss_rc_low, because an edge fell on the window's end. The window now starts half a strobe edge before the first measured rising edge.
- A 50 ps step limit moved the clk duty by up to 1.6% against a 10 ps limit. The deck keeps 20 ps (within 0.2%) and reltol 2e-3 (within 0.15%).

### No fixed insertion delay centres both tt and ff
With the lane's clock timed at a 12 ps step, the tt sampling point sat 103 ps before the eye centre. At tt both passing delay windows of the model touched an end of the 1.485 UI range, so the trainer centred the wider truncated one. The link model, run on the tables of the clean-clone run of commit de2f108 with t0 shifted in 50 ps steps, centred tt only for an added delay of +250 to +700 ps and ff only for −170 to +30 ps, and no single delay falls in both. dqsamp now has a select input (step) that routes its output through a NOR and seven inverters, about 0.4 UI, and the trainer runs the coarse sweep again with the step when every window of the first sweep touches an end.

### The step's stack node shorted the receiver's bias
The first netlist with the step gave no output with the step on. Its AND-OR-invert output stage named a stack node nb, which was already the bias node of the receiver's tail mirror, so the step's pull-down tied the bias to ground.

### Stacked select logic moved the receiver's duty
The AND-OR-invert output stage that first selected the step had stacked devices on both sides. It moved the receiver's duty by +1.0% at ss (clk 52.4%) and by −1.6% at sf, −40 °C, where clk fell to 46.8% against 47. Transmission gates now pass o1 or the delayed copy to the receiver's original output inverter. They load o1 more, which raised the receiver's duty by 1.0 to 1.4% at the cold low-supply corners, so the o1 stage's PMOS went from 1.9 to 2.2 um. In the run of commit edecdfe the receiver's duty reads 48.98 to 50.59% over tt, ss, ff and the five crossings (49.96 to 50.24% before the step), and clk stays within 48.7 to 52.3%. Tap 0 is later than before by 73 ps at tt, 108 ps at ss and 51 ps at ff (dqsamp driven alone), because the gate adds its resistance in series. At ff the model then trains on a window clipped at code 0 at both steps and keeps the wider one at step 0, and the lane samples 19.6 ps from the eye centre there.

### The step's first stage set its duty at the skewed corners
With a NAND of 0.42 um devices as the chain's first stage, the step moved the receiver's duty by −2.35% at sf, −40 °C, and +0.52% at fs, −40 °C (dqsamp driven alone, step against no step). The other stages come in pairs whose errors cancel, so the first stage sets the balance. A NOR with the inverted select and 1.26 um stacked PMOS gives −1.1 to +0.2%. A NOR with 0.84 um gave −2.5 to −0.9%, and one with 1.5 um −0.3 to +0.7%.

### The duty bench counted the step's switching edge
Selecting the step while the receiver's edges were being counted added a ninth edge, because the select switches between two copies of the strobe that differ at that instant. The step is now selected at 13.1 ns, after the count window. Its duty window first opened 3.1 ns later and read 58% at ss: the select leaves a runt pulse, and the delay line delays the next pulse by a different amount (57% duty). The window now opens 5.1 ns after the select.

### The step costs simulation time in every strobe deck
The step adds 24 devices to dqsamp, which every strobe deck carries with the step off. One sweep segment at tt, run alone on one thread, took 232 CPU s with the old receiver and 246 s with the first version of the step (NAND chain and AND-OR-invert output).

### The receiver's mirrors spread the clock duty under mismatch
Over 8 fixed-seed mismatch samples the slicer clock's duty read 46.93 to 51.43% at tt and 46.30 to 53.11% at ss, against 47 to 53%, and the receiver's own output duty spread with a sigma of 1.0% at tt and 1.3% at ss. The kit scales the threshold mismatch of an nfet_01v8 up by as much as 2.4 times for small devices, so the 1/0.15 um NMOS mirrors had a sigma of 20 mV and the 0.5/0.15 um merge NMOS 44 mV. A run for each device with a 10 mV source in series with its gate, scaled by that device's sigma, gave a predicted receiver share of 1.4% at the clock, most of it from the four NMOS mirrors (0.37 to 0.84% each) and the six PMOS mirrors (0.14 to 0.32% each). The mirrors now carry three times the current (tail about 200 uA at tt) in 8/0.15 um PMOS and 4/0.2 um NMOS devices, and the merge devices are twice as wide. The predicted share fell to 0.58% at tt, and the receiver's measured spread to 0.34% at tt and 0.54% at ss. The receiver draws 0.57 mA at tt instead of 0.24 mA, and its delay fell from 368 to 325 ps at tt and from 488 to 437 ps at ss.

Longer PMOS mirrors were tried first. At 4/0.25 um the PMOS threshold at sf, −40 °C rose from 0.88 to 1.09 V, which starved the input pair, and low-threshold PMOS at 4/0.35 um slowed op and on so far that the predicted share fell only from 1.41 to 1.33% while the delay rose to 558 ps.

### The path behind the receiver spreads the duty as much
With the resized receiver the samples still spread the clock by a sigma of 0.8% at tt and 1.2% at ss, because dline, tapmux and interp add their own mismatch. In the ss sample 1 the receiver's output duty sat 0.71% above nominal and the clock at code 136 sat 2.70% above nominal, so the path behind the receiver added about 2%. Its share is largest at ss, where the nominal clock duty is also highest (50.0 to 51.2%), and smaller at sf, −40 °C, where the clock duty is lowest of the cold corners. The output inverter's PMOS (XM20) went from 2.2 to 2.5 um, which lowers the receiver's duty by 0.5 to 0.6%, so the margins at ss and at sf, −40 °C, are about equal in units of each corner's spread. With 2.2 um the ss sample 1 read 53.34%. The change also lowers the nominal clock duty at sf, 125 °C, 1.89 V, which has no samples, from 48.01 to 47.74%. A third more current with a 1.26/3.3 um o1 inverter and a 2.52/5.04 um output inverter did not narrow the ss spread (53.74%).

### The receiver's input pair sat in triode in the cold
At sf, −40 °C, 1.71 V and a 1.3 V common mode the low-threshold pair had a drain-source voltage of 0.04 V against a Vdsat of 0.10 V, because the diode loads took 1.15 V of gate drive, and at a 78.5% common mode with ±100 mV of differential input the receiver gave no edge. The pair is now standard-threshold NMOS, whose larger gate-source voltage lifts the pair drains away from the tail. At 73.5 and 78.5% common mode the pair keeps 0.13 to 0.52 V against a Vdsat of 0.07 to 0.11 V at the five cold and low-supply corners, and the tail keeps 0.34 to 0.57 V against 0.22 to 0.36 V. The small-swing deck reads 49.6 to 50.7% at ±100 mV there.

### The duty deck timed an edge before its window
At tt one sample read a clock skew of 24.5 ps at code 128, where the waveform showed about 1 ps. The window opened at 4 ns while clk was falling, and a meas whose td falls inside an edge interpolates across td and returned a crossing 25 ps early (3.989 ns against 4.014 ns). An edge found within 20 ps of a window start is now timed again from 300 ps before the window, in the duty deck and in the small-swing deck.

### Clock skew under mismatch at sf, −40 °C
At sf, −40 °C, 1.71 V the nominal clk to clkb skew is 8.5 to 8.9 ps, set in interp, and the worst of 8 samples read 9.92, 9.98 and 10.13 ps with the three receiver variants tried here (10.13 ps with the final one), against 10 ps. The skew comes from the clk and clkb splitting stages of interp, which are not part of the receiver.

### Clock duty under mismatch at the skewed crossings
The duty samples run at tt, ss and sf, −40 °C. At two skewed crossings where no row has samples, 8 samples of the final receiver leave 47 to 53%. At fs, −40 °C, 1.71 V they read 49.67 to 54.26% (two above 53%). The receiver's output duty there is 49.70% nominal with a sigma of 0.54%, and the clock already reads 51.36 to 52.68% nominal, because interp raises the duty from its inputs by 2.9 to 3.0% at this corner. At sf, 125 °C, 1.89 V they read 46.70 to 49.26% (two below 47%), with the receiver at 48.95% nominal and a sigma of 0.27%, and the clock at 47.74 to 47.99% nominal. The two corners pull the receiver's duty in opposite directions, so no fixed setting of the output inverter centres both. A duty corrector that senses clk, or a receiver stage whose duty moves with the N to P strength ratio against the path behind it, would be needed.

### The small-swing deck ran out of time
The first small-swing deck stopped at 10.6 ns, and the receivers' seventh edge, 6 ns after the first rising edge past 4 ns, fell after the end, so both receivers failed as missing an edge. The transient now runs to 11.4 ns.

### The output keepers set the clock skew at the skewed and slow corners
The keeper pair between clk and clkb (0.84/1.68 um) left a nominal skew of 8.88 ps at sf, −40 °C, 1.71 V and 5.3 to 10.0 ps over 8 samples there, with the resized receiver and driver. Changing the keepers moved the skew at sf and at ss in opposite directions, because a keeper NMOS fights the falling edge of the side it holds, and at sf the NMOS is strong against the slow PMOS drivers. Worst nominal skew and worst of 8 samples, ss against sf, −40 °C:

| Keeper NMOS/PMOS (um) | ss nominal | ss samples | sf, −40 °C nominal | sf, −40 °C samples |
|---|---|---|---|---|
| 0.84/1.68 (before) | 7.38 ps | 9.23 ps | 8.88 ps | 10.01 ps |
| 1.26/2.52 | not run | not run | 15.80 ps | 16.27 ps |
| 0.55/1.1 | 9.53 ps | 12.23 ps | 2.29 ps | 4.43 ps |
| 0.7/1.4 | 8.53 ps | 10.73 ps | not read | 7.49 ps |
| 0.55/1.68 | 10.50 ps | 12.93 ps | not read | 5.00 ps |
| 0.77/1.0 (kept) | 7.27 ps | 9.37 ps | 6.65 ps | 8.35 ps |

With 0.77/1.0 um the nominal skew is at most 7.27 ps at tt, ss, ff and every crossed corner (7.20 ps at ss_rc_low, 6.07 ps at fs_hot_high), and the duty moved by less than 0.2%. The duty samples at fs, −40 °C and sf, 125 °C, 1.89 V still leave 47 to 53% (49.52 to 54.06% and 46.80 to 48.83%), because those come from interp's duty shift, not from the skew.

### The insertion step was 0.31 UI at ff
The step read 313 to 318 ps at ff, where training depends on it most, against 556 to 583 ps at ss. It must reach 480 to 520 ps at ff and stay well under one UI at ss, but the chain of six 0.42/1 um stages at 0.25 um grew by a factor of 1.8 from ff to ss. The chain now has six 0.84/2 um stages at 0.36 um behind a NOR of twice the earlier width, and the strobe step deck reads 489 and 501 ps (rising and falling clock) at ff, 642 and 654 ps at tt and 838 and 852 ps at ss. Over the sixteen corners of both configurations the step spans 489 to 852 ps, 1.74 times, against 1.87 times before, and it lengthens the high time at tap 0 by 5.7 to 18.2 ps, against −6.3 to +27.8 ps before. The deck ran to 4.6 ns, so a step of more than about 800 ps after tap 0's rising edge at 3.8 ns at ss had no edge to time, and it now runs to 5.2 ns.

In the blocks bench the model at tt now trains on a window that touches neither end of the range with the step on (delay code 89), where it centred a truncated window before (code 128, status TRUNCATED). At ss and ff the trained codes moved by at most one code, and t0 moved by 3.4 to 5.8 ps because the larger NOR loads o1.

The step also carries the mismatch of every device in its path into the clock duty at code 132 with the step. The spread of the high time through the chain over 24 mismatch samples of the step deck at ss had a sigma of 14.0 ps before and has 9.8 ps now. The chains tried on the way:

| Chain | ff | ss | Result |
|---|---|---|---|
| ten 0.42/1 um stages at 0.25 um | 472, 478 ps | 848, 876 ps | short of 480 ps at ff |
| ten 0.42/1 um stages at 0.255 um | 487, 489 ps | 871, 898 ps | one of 8 samples at ss read 53.86% with the step, and the chain's sigma rose to 17.2 ps. Added devices also change the mismatch draws of every device after them. |
| six stages with weak 0.42/0.4 um pull-ups | 513, 511 ps | 841, 862 ps | spread only 1.64 to 1.69 times from ff to ss, because a PMOS edge slows less than an NMOS edge, but at ss, −40 °C, 1.71 V it read 900 ps, and the slow edges turned threshold mismatch into timing (47.28% with the step over 8 samples at sf, −40 °C, against 48.11% before) |
| six 0.84/2 um stages at 0.35 um behind the old NOR | 511, 503 ps | 848, 871 ps | the NOR's slow edge into the wider first stage made the high time at tap 0 corner-dependent (−13.7 ps at sf, −40 °C, +23.1 ps at ss), and 0.1 um of its PMOS moved it by 10 to 17 ps |

The larger NOR loads o1 more and moved the clock duty without the step by at most 0.2% at tt, ss, ff and the three skewed crossings. Over 8 samples the clock duty reads 48.00 to 51.17% at tt, 48.11 to 52.49% at ss and 47.71 to 51.27% at sf, −40 °C, 1.71 V. At the two skewed crossings without a sample row it reads 49.70 to 53.86% at fs, −40 °C, 1.71 V (49.52 to 54.06% before) and 46.73 to 48.70% at sf, 125 °C, 1.89 V (46.80 to 48.83% before), where the lowest sample is at code 128 without the step.

## Sweep bench

### A code step every strobe period failed at ss
The even-tap adder in tapmux settles in up to 1.0 ns at ss (119 to 120), and the interpolator leaves only about 0.35 ns between one code's clk edge and the next edge at e and o. At tap-pair steps the strobe now pauses for the time needed, and the old and new codes toggle around the pause.

### Edges around a pause change the delay
After a 1 ns pause at ss the next falling clkb edge is 4.6 ps late, and a code timed just before a pause or at a segment end read up to 4 ps late because fewer edges followed it (an 11.8/2.9 ps step pattern and a 4.3 ps spot error). Two untimed edges follow every pause, and an even number of guard edges covering the delay follows every timed pair before a pause or a segment end. Per-code spot runs time a later pair, because the first edge after the operating point read 13 ps late at ss.

### Select latency depends on the decode path
At ss a fine step's select settles in 100 ps (3 to 4) to 395 ps (6 to 7). The spot runs probe all 14 kinds of fine step and the worst coarse steps, and the segments place each step from those latencies.

### Code steps moved the time grid under the edges in flight
The stepped tables differed from the per-code runs by up to 0.28 ps at tt (codes 127 and 255, falling edge), more than the 0.2 ps that the spot comparison allows, and the difference grew with the delay. Each code bit was a PWL source, and every PWL corner is a breakpoint at which ngspice restarts its time step, so a code step shifted the time grid under the edges still travelling down the line, which a per-code run never sees. The code bits are now behavioural sources that read their level from a pwl(time, ...) table, which sets no breakpoint. The spot error fell to 0.034 ps with the same steps and ranges. A smooth-step expression did the same but cost 10% more CPU, because ngspice evaluates its derivative tree at every iteration, and a clamped ramp without a breakpoint near the stop ended the run with a time step too small at the stop time, which a PWL breakpoint 5 ps before the stop now prevents. Note that pwl() in a behavioural source carries its last slope on beyond its last point, so each table ends with a flat point.

### wrdata repeated a time value
The default 9 digits repeated a time near 130 ns. The deck sets numdgt=12, and the reader accepts a repeated time but fails on a backward one.

### The spot check missed at ss after the receiver was resized
With the resized strobe receiver the stepped sweep and the per-code run of code 7 differed by 0.287 ps on the falling edge at ss, against the 0.2 ps row and 0.146 ps before. Code 7 is timed on the first two edges after its code step. A 10 ps step limit gave 0.275 ps and interp's earlier keepers 0.309 ps, so neither the time step nor the keepers are the cause. A 100 ps select slack brought it to 0.154 ps, but most codes then waited for warm-up edges and the sweep at ss took 1752 CPU s instead of 877 s. A separate 80 ps lead before each select step gave 0.341 ps. None was kept, and the row stands in signoff/pending.

### Spot codes at segment starts could not fail
Codes 0 and 128 started their segments, so the stepped and the per-code runs saw the same stimulus and agreed to 0.000 ps at every corner (design review R5-8). The spot codes are now 7, 8, 100, 191, 200 and 255, and the bench stops before any simulation if a spot code starts a segment. Each is reached inside its segment by a code step. The step from 7 to 8 crosses a tap boundary, 100 follows a fine step in an even tap pair, 200 follows a coarse step and its pause, and 191 and 255 end their segments. The probes now run from 8 (every fine step of an odd tap pair, and 15 to 16), from 100 down to 96 and up to 104 (every fine step of an even tap pair, and 103 to 104), from 191 down to 119 (119 to 120) and from 255 down to 247 (247 to 248). The step from 127 to 128 is no longer probed, because it never occurs inside a segment and settled sooner than 119 to 120 at ss (693 against 997 ps).

### Spot runs kept edges and tails they did not need
Every spot run kept four edges after its timed pair and waited 4.5 ns after the last one, whatever its code. Only edges that enter the line before a timed edge has left it can move its delay, so a spot run now keeps the guard edges of a delay bound, and ends or starts its probes that bound after its last edge. The bound is the delay at ss with a quarter to spare, from 2.1 ns at code 0 to 4.5 ns at code 255. At ss both edges of all six spot codes read the same to 0.0001 ps as with the old plan, and the probe latencies moved by at most 10 ps, about one time step. The six spot runs simulated 88.8 ns before and 77.6 ns after.

### The first code of a run was timed too early
With the new spot codes the spot check still missed at ss, by 0.292 ps on the falling edge of code 7 (commit cccbbc4). The per-code run timed the third and fourth edges after the operating point, and at ss the falling delay of code 7 still moved 0.17 ps from the third edge to the fifth (1.36 ps for code 0), where the stepped run read the settled value. The same error sat in code 0 of every falling table at ss. With four edges ahead of the first code of every spot run and segment (commit 50e1743), the spot error fell to 0.131 ps at ss, and code 0 of the falling table moved by 1.37 ps.

### The first falling edge after a code step read late
At tt the check then missed by 0.202 ps, because code 100's falling edge read 0.206 ps later in the stepped run than in its own run. A short stepped run of codes 97 to 101 with four edges a code showed that only the first edge after a code step is off. A falling first edge read 0.14 to 0.31 ps late at tt and up to 0.14 ps early at ss, and a rising first edge 0.03 ps late at tt and up to 0.06 ps early at ss. Every code is now timed rising edge first, which costs nothing but an odd number of edges ahead of the first code. Four edges a code, with the first two untimed, would have removed the error too, but at about half the sweep's CPU time again. For codes 0, 7 and 8 the fourth and later edges after the operating point agree within 0.01 ps at tt, ss and ff, so the first code of a run is now timed after three edges. That adds one edge to each spot run and segment against the old plan, and the six spot runs now simulate 83.6 ns. At commit 0f259fa the spot error is 0.085 ps at ss, 0.035 ps at tt and 0.041 ps at ff, and against five start edges no code of the ss tables moved by more than 0.005 ps.

### Codes outside the spot list at ff
At ff the new plan moved the falling table by 0.1 to 0.4 ps at most fine-step codes and by up to 1.44 ps at code 211 against the old one. Per-code runs of the codes that moved most differed from the stepped table of commit 0f259fa by up to 1.06 ps (rising edge of 209), 0.76 ps (rising edge of 210), 0.50 ps (falling edge of 211) and 0.40 ps (rising edges of 28 and 29), so the spot row does not bound the error at every code. These differences come from the time step. With a 6 ps limit instead of 12 ps the per-code delay of code 210 moved by 7.5 ps and that of code 28 by 3.4 ps, and a short stepped run of codes 208 to 212 then agreed with the per-code runs within 0.07 ps, where at 12 ps it differed by up to 1.2 ps. A 6 ps limit doubles the time points, which would take the sweep well past its budget of 20 CPU minutes a corner, so the sweep stays at 12 ps. The delay rows keep a wide margin over this error (range 1190 ps against 1000, largest step 6.3 ps against 25, smallest step 2.75 ps at ff).

### The interpolator alone read late on its first edge
In the deck of the interpolator alone (benches/interp_steps.sp), the first rising edge after the operating point reached clk 5.65 ps later than every later one at tt (764.24 against 758.59 ps with the selects held at weight 4), as the delay line's first edges do in the sweep. Each half of the run now starts with a warm-up period at weight 0, and from the second period on the run with the selects held at weight 4 agrees with the stepped run within 0.03 ps on all four edges.

### The select check failed on the warm-up period
The step script first held every period to the sweep's select check, which fails where no select moves between two periods. None moves after the warm-up period, which runs at weight 0 like the period after it, nor between the half with e leading and the half with o leading, where the last weight of one equals the first of the other. The check now covers the timed periods of each half on their own.

## Lane bench

### The aggressors still switched a third of a UI early
The first pad-skew check gave −359 ps, because the data crosses its pad about 630 ps after its bit boundary (500 to 810 ps over the corners), not 265 ps. The aggressor edges are centred on pad_delay_ps from the lane's own tables, and the lane prints the skew.

### The lane's clock ran late at the default trtol
The lane's sampling instants were 35 to 50 ps later than the tables' t0 plus delay predicted, because at the default trtol=7 the error of the delay line's 64 stages builds up to a clock 22 to 39 ps late against trtol=1, at which the strobe t0 table is measured. trtol=3 brings the clock within 5 to 12 ps for 1.4 times the iterations.

### The lane's clock was still 25 ps late
Scratch runs of the first 40 bits at tt, outside CI, compared the slicer clock edges with a run at a 5 ps step limit and trtol=1. The deck's trtol=3 with the default 50 ps limit put them 25 ps late, trtol=1 with the 50 ps limit 7.7 ps late, a 20 ps limit 24 ps, a 15 ps limit 14 ps and a 10 ps limit 5 ps late, with trtol=7 or 15 alike, so the step limit sets the error, roughly as its square. Gear integration at trtol=7 put them 38 ps late. A 12 ps limit put them 8 ps late and 12.5 ps 9.5 ps late. The lane now runs with a 12 ps limit and trtol=15, which took 274 CPU s against 304 s for a 10 ps limit and 282 s for the old setting, because the rejected steps fell from 822 to 38. The strobe t0 table moved by only 1.8 ps with the same change, so it keeps trtol=1.

### Where the lane's time goes
With the strobe path replaced by ideal clocks in a scratch deck the Newton iterations barely changed (4460 against 4967 over 16 bits) but the analysis time fell from 131 to 41 s, so the strobe path's devices take about two thirds of each iteration. Bypass saved 26%. reltol=2e-3 moved the slicer-input crossings by 27 ps, trtol=10 by 15 ps and chgtol=5e-14 by 22 ps, Gear integration took 34% more iterations, and a larger abstol changed nothing, so none of those is used.

### Per-slicer trim tables cost five times the single table
With each slicer pair clocked by its own interpolator output (clk from one interp driven by a rising tap edge, clkb from a second driven by a falling one, so that both pairs decide in the same run), the trim deck took 153, 209 and 207 CPU s at tt, ss and ff against 28 to 41 s for the single pair on an ideal clock. A search step costs about 2.9 CPU s against 0.45 s, because the four slicers alone take 1.4 s a step and the interpolators add their devices and stretch each run from about 0.55 to 0.96 ns. The tables of the two slicers agree within 0.1 mV at every corner run, because only the clock edge differs between the two slicers of the schematic. Attempts on scratch copies at fs, −40 °C, 1.71 V, eight search steps each:
- KLU gave the same thresholds within 0.1 uV for a tenth less CPU time, so the deck uses it.
- `bypass=1` moved the falling thresholds by up to 0.66 mV, so it was dropped.
- Recording both edges once and playing them back from pwl sources, with the interpolators held still and cut off, cost 4.6 CPU s a step with every recorded point, because each corner of a pwl is a breakpoint, and 2.5 s with 10 ps pieces, which moved the thresholds by up to 0.022 mV. It was dropped.
- Four slicers on ideal clocks give the two tables identical by symmetry, so they measure nothing of their own clocks.

### The supply current reached the script through a cut vector
A `.meas` result is not a vector that a control block can use, so the deck could not read tfrom from its own parameter. `.csparam supply_from = {tfrom}` passes it, and the supply current is written only from that time, as a slice of vdq#branch under `setscale`. Because setscale moves every later write onto the cut time axis, the supply is written last.

## CI time

### Simulators past the core count
One short spot deck took 21.5 CPU s alone, 23.8 s with four copies at once, 27.2 s with eight and 29.8 s with sixteen on this 8-core machine. signoff starts up to eight bench scripts at once, and each ran three or four simulators, so about 25 ran at the start of a whole run. Every simulator of the bench scripts now holds one of as many lock-file slots as there are cores, and the lane's simulations take a free slot before the others, because its single long run decides when the whole run ends.

### An urgent mark vanished
The first slot code named each waiter's mark after id(object()), which repeats once the object is freed. A normal waiter that ended then removed the urgent waiter's mark under the same name, and its test saw a normal waiter go first. Marks are now named by uuid4, and only urgent waiters make or remove one.

### The per-slicer trim deck pushed CI over its ceiling
The first clean-clone run with a trim table for each slicer on its own clock (commit a303158) cost 235.0 CPU minutes and 2117 s, against 146.0 and 1322 s at the same load before. The deck simulates two interpolators and four slicers for every search step, about five times the one-clock deck, and it ran in the blocks and lane table runs at three corners and at seven crossed corners. Its long runs beside the sweep's segments also raised every other bench's CPU time by 30 to 50%. The crossed trim rows judge the trim DAC's range and steps, which the clock does not set, so they went back to the one-clock deck (benches/sarm_trim_range.sp). At fs, −40 °C, 1.71 V it reads −62.75 to +63.05 mV with a 2.32 mV step, against −62.74 to +63.06 mV and 2.32 mV for the per-slicer deck's worse slicer.

### The blocks bench timed out in CI's run
CI's run of commit c80eafe stopped the blocks bench at ss after its 20-minute time-out, so eleven rows at ss gave no value and dqslice failed; a clean-clone run of the same commit on this 8-core machine ran the same bench in 598 s and passed. The time-outs were set from the bench's own simulation time, but a bench's simulators wait for a free core slot behind the sweep's segments and the lane's urgent run, so its wall time follows the whole spec check. That check costs about 150 CPU minutes of decks, about 75 minutes of wall time on a 2-core machine. The three command benches now time out after 100 minutes, which still stops a hung simulator inside CI's 120. The slot count also came from os.cpu_count(), which counts the host's cores even where a runner's affinity mask or cgroup quota allows fewer, so more simulators than cores could run; it now comes from the affinity mask cut to any cgroup quota, with a test of the quota's forms.

## Interpolator layout

### The PMOS cells sat 0.085 um off their rows
The first drawing gave 16 n-well spacing errors (nwell.2a, with the hvi.5 errors that follow from them) in both decks, and two poly spacing errors between the input stages' gate contacts. With one gate contact the generator's bounding box of an NMOS is its poly, centred 0.155 um off the diffusion, but that of a PMOS is its n-well, centred only 0.095 um off. Placing every PMOS as if it were 0.18 um off moved it 0.085 um towards its gate contact, so the cells' wells stood out of the row's well in notches. The PMOS offset is now 0.095 um.

### Notches between pads and vias
Magic and KLayout then reported metal1 spacing at 80 places, where a drain pad ended 0.025 um short of the via pad of its output link, metal3 spacing where via pads on tracks 0.65 um apart came within 0.25 um, and one metal2 spacing between the x spine's via and the y output via. The links now overlap the pads, the tracks are 0.7 um apart and the spine lands on the x inverter's gate at the first track.

### A redraw read back the last run's cell
After `make layout` the extracted netlist had es and os on VSS, and the strobe duty deck found no operating point. `load interp` had read the interp.mag that the previous run left in build/layout, and the script drew the new floorplan over the old one. The script now deletes its own cells from the folder before it starts.

### Clock skew with the keepers at the ends of the output row
With the keepers outside the two branches and clk and clkb labelled at the cell's edges, za, zb, clk and clkb ran 17 to 22 um across the output row, and the strobe duty deck gave a clk to clkb skew of 8.1 ps at tt and 10.03 ps at ss (3.6 and 7.2 ps on the schematic, limit 10 ps). The wiring (za to zb 1.45 fF and zb to clkb 1.78 fF between nets that switch in opposite directions) slowed every stage of the chain by about half, and the branch through the pass gate most. The keepers and the x inverter now sit at the centre, clk and clkb are labelled on their output links, the tracks are ordered so that neighbours switch together, and the output links stand 0.7 um from their gates. The skew was then 3.9 ps at tt, 7.0 ps at ss and 2.6 ps at ff.

### Skew and duty under mismatch at ss
Over the 8 fixed-seed samples at ss the deck then read a skew of up to 11.6 ps and a duty of 41.9 to 55.7%. The samples draw their mismatch device by device in netlist order, so a sample of the extracted netlist is not the same circuit as that sample of the schematic, and even the schematic reordered to the extracted order drew differently. The extracted netlist with its wiring capacitors deleted keeps every device and its draw, and is the fair comparison. The wiring on x (14 fF), es and os (12 fF) and the output chain's nets (6 to 7 fF each) slows every stage by 40 to 60%, and a mismatch moves its edges in proportion. Changes followed, each run over the same 8 samples at ss:
- Keepers at the centre and tracks ordered by direction (the note above): skew up to 11.6 ps, duty 41.9 to 55.7%.
- Sources and drains of the mixing devices in local interconnect instead of metal1 beside every gate, and a cell 3.4 um narrower: x fell from 14.3 to 11.4 fF and es from 12.2 to 11.1 fF, but the samples read the same (11.5 ps, 42.1 to 55.7%).
- Every output-chain device aligned on the track side of its row, so that the keepers' gates and drains reach the tracks on short wires (za from 7.3 to 6.6 fF): skew up to 9.77 ps and duty from 48.5%, both met, but sample 1 reads 56.6% at code 132 against a 53% limit.
Without its wiring capacitors the same netlist reads 52.8% in sample 1 at code 132 and a skew of 5.9 ps in sample 6, against 56.6% and 9.8 ps with them. The steady clk duty of sample 1 at code 132 is 53.4% on the layout, and the rest of the 56.6% is the reading of the next note. Removing the wiring of x alone or of y alone moved that sample's clk high time by under 1.1 ps, and removing that of es and os by 12.5 ps, so es and os set most of the spread. A fourth change ran the select lines in metal4 instead of metal3, which took 0.6 fF off es and 0.7 fF off os: the samples read a skew of up to 9.77 ps and a duty of 48.5 to 53.5%, sample 1 now at 53.5% at code 132 (its steady value) and 53.3% at code 136. The duty row stays missed at ss by one sample. At tt the samples give 48.6 to 51.7% and at most 5.6 ps.

### The duty windows read a cycle in which the code changed
At ss the deck read a clk duty of 44.7% at code 128 on the nominal corner of the first floorplan, 41.9 to 45.4% in four samples at code 128, and 56.6% in sample 1 at code 132. The deck times each code from a fixed start (4.0, 7.5, 11.0 and 18.2 ns) that suited the schematic's insertion delay. The extracted interpolator comes about 250 ps later at ss, so the first clk edge after a start can belong to the strobe's first cycle or to the cycle in which the code changed, which lasted 1.94 ns in sample 1, and the duty is then read from a low time of that cycle. The windows belong to the strobe's deck, which this layout does not change.

### The duty windows moved with the drawn delay
The strobe duty deck now opens its first window at 4.5 ns and every later step and window half a nanosecond later than on the schematic. With that alone, two mismatch samples at sf, −40 °C, 1.71 V still read 46.6 and 46.5% at code 132, about 4% below both codes 128 and 136 of the same sample, where the schematic read code 132 between them. Stepping to code 132 0.4 ns earlier, with the window where it was, read 50.2% in both samples, so the window 1.2 ns after the step still met an edge that the step had disturbed. Each window now opens 1.6 ns after its code step, and the run ends at 21.9 ns.

### The drawn wiring raised the clock duty
With the windows mended, the drawn interpolator read 52.18 to 53.14% at fs, −40 °C, 1.71 V and 49.51 to 50.50% at sf, −40 °C, 1.71 V, about 0.8% above the schematic at both, and one ss mismatch sample read 53.30% against 53. Scaling the extracted capacitors of one net at a time located the shift. With those of es and os at a fifth, the duty read 51.31 to 52.25% and 48.33 to 49.30%, back on the schematic's figures. With those of x at a fifth it read 52.35 to 53.28% and 50.24 to 51.15%, which moves the other way. The es and os spines must reach sixteen gates, so their wiring cannot shrink by that much in this floorplan, and the MIM capacitors are already the kit's smallest (2 by 2 um). Removing them read 46.59% at code 132 at ss, −40 °C, 1.71 V, before the windows were mended, and was not pursued. The input stages' PMOS sets the duty instead, at about −4 to −5% a micron: 2.75 um in place of 2.6 um brings fs, −40 °C, 1.71 V to 52.39% and the ss samples to 52.76% at most. The clock keepers' PMOS went from 1 to 0.7 um, which lowered the clk to clkb skew at ss from 7.12 to 6.14 ps nominal and from 10.04 to 9.73 ps in the worst sample. At sf, 125 °C, 1.89 V, where no strobe row stood, the wider PMOS leaves 46.58% against 47, and 2.6 um leaves 47.19%. That crossing and fs, −40 °C, 1.71 V pull the duty 5.8% apart, so the row now stands there and stays open, and a duty corrector is the fix.

### Fine steps of alternate tap pairs
On the drawn interpolator the span from weight 0 to 8 is 43.6 to 45.0 ps where e leads and 47.7 to 48.0 ps where o leads at tt, against a tap of 46.7 ps (span error 6.7%, schematic 1.4%). The o path is about 1.5 to 2.1 ps faster than the e path, although the halves are mirrored, so the fine steps of alternate tap pairs differ by up to 10%. The cause was not found. The step and monotonic rows keep wide margins (largest step 8.0 ps against 25 at ss).

### The sweep's code steps no longer fit between strobe edges at ss
The stepped sweep steps the code after one code's last timed edge has left clk and clkb and before the next edge reaches e and o. On the drawn interpolator an edge needs 857 ps at ss to pass from e and o to clkb, against 640 ps on the schematic, so that gap fell from 360 to 144 ps, while a fine step keeps a select between its rails for 200 to 330 ps after it starts moving, against about 100 ps. Every fine step at ss then took the path that pauses the strobe and adds guard and warm-up edges, and the four segments grew from about 170 to 400 to 536 ns (3055 CPU s at ss, against 1208 on the schematic). The spot runs' probe steps, 0.6 ns apart, also failed their own settling check at ss. A fine step that needs less than one more strobe period now steps while an idle pair of edges passes, timed for no code, and each code's select window ends at its timed pair, so the idle edges are not watched. The segments at ss are now 283 to 300 ns (2068 CPU s in the clean-clone run of commit e11e268), the table agrees with the spot runs within 0.044 ps there, and no clk or clkb edge was lost or gained. The probe steps are now 0.9 ns apart.

A select PMOS of 0.84 um in place of 0.42 um shortened the select activity at ss from 312 to 204 ps, but the gap is the limit, so it saved nothing once the idle pairs were in, and it was not kept. Its mismatch draw also moved: sample 4 of the strobe duty deck read 45.54% at ss and 46.22% at sf, −40 °C, 1.71 V, where the kept netlist reads 47.36% and 47.25%. Magic's extracted device order changes with such an edit, so the samples redraw every device of the interpolator, and the two draws differ by up to 3% in one sample. The strobe duty rows under mismatch therefore hold with 0.25 to 0.36% to spare on this draw, and a redraw can miss them.

## Margin estimate

### A margin at a fixed Q was not a fitted bathtub
The first estimate kept q = 7.03 sigmas of noise at every instant within 7.03 sigmas of jitter on the noiseless byte, and fitted nothing, so it could not show how the eye's own tails fall. It gave 0.97 UI at tt in the clean-clone run of commit e11e268, and it is replaced by the dual-Dirac fit below.

### A Q-scale line through counted plateaus
The next estimate counted errors at each scan point with noise and jitter drawn for every decision, refined the steps near each wall and fitted a straight line of the Q value against the offset. At tt it fitted tails of 7.96 ps on one wall of a slicer and 0.60 ps on the other, for a width of 0.945 UI. The model's bits fall into groups whose inputs cross the threshold at the same instant, because a step response settles within three bits and the neighbours' patterns are few, and the noise and jitter (0.09 mV, 0.006 ps) cannot smooth the steps between groups. A line through a plateau and one drop took its slope from where the refinement had placed its points. The fit now follows each bit outward from the trained instant to the offset where its noiseless input crosses the threshold, and regresses the innermost tenth of these onsets against the Gaussian quantile of their rank. Every bit then counts once wherever the scan steps fall, and the noise and jitter join the fitted tail as a random sigma at the onsets. At tt the width is 0.984 UI with tails of 0.50 and 0.32 ps, and 4096, 8192, 16384 and 32768 bits a slicer give the same width to four digits.

### A short PRBS31 segment held few transitions
The known-answer scan on sharp edges read a transition density of 0.39 on lane 0 over 400 bits, about four sigmas from one half, although every width still met its formula. The tests scan 2000 bits.

## Circuit faults

### The transmitter deck does not see crossed ZQ bits
With ZQ bits 4 and 5 crossed in podtx's subcircuit line, txser_order still met every row at tt. Its own six-step search runs on a calibration copy of the same faulty driver and landed at code 38 with 40.18 ohm, because a search over crossed weights still finds a code near its target. The blocks bench searches on the replica leg, so only driver_impedance would have caught the slip, and that row reruns the blocks bench at three corners. The pull-down table deck (benches/ron_table.sp) now runs on its own as the driver_ron bench, with rows on its backward steps, its largest step and its two ends. Under the fault it reads 1 backward step (code 31 to 32) and a largest step of 29.82% (code 15 to 16), against 0 and 2.381% on the clean tree, at about 3 CPU s a corner.

The largest step is the first one, a single finger unit on the 42 units of the fixed part, so the table reads 2.381% at every corner and the 2.5% row holds with little to spare by construction.

### Known answers of the table deck
The first tolerances of the deck's unit test, 1e-6 ohm, were finer than the six significant digits that ngspice's echo prints (4.9e-5 ohm at 60 ohm). The test now holds the table and figures within 1e-4, still far inside a factor of 2 or a crossed bit.

### A reversed trim table reaches the model
With the two lines of sarm's trim capacitor bank crossed, the trim deck still completes, with a table that falls from +87.32 to −86.53 mV and 63 backward steps at tt, and neither the bench script nor the model checks a trim table's direction. The blocks bench therefore prints training_failures, and every trim search on the model ends at an end code, so the logic sets its trim-at-an-end bit (status 0x0008, lane 0 at codes 63 and 63). The model's eye and long run still pass, as design review R4-4 expects, so the fault is aimed at a row on training_failures at tt alone, which reruns the blocks bench once (455.7 CPU s).

## Background ZQ update

### The driver missed bring-up's last ZQ code
With the driver's code following the replica's only while bring-up was busy, the unit bench's ZQ open and shorted cases read a driver code of 0 and 63 against the nominal 32. Bring-up sets the nominal code in its Finish state, in the same cycle as busy falls when the later steps are skipped, so the driver held the code of the last pass. zq_update now follows the replica for one cycle after busy falls, and both cases read 32.

### A step condition one word off goes unseen without a pin check
The step condition reads the word that tx_gear serialises across the clk62 edge. To show that the logic bench catches a condition on the wrong bits, the condition was moved to bits 8 to 10 in a scratch copy: the driver still walked from 22 to 31 in single steps with no PRBS error, because the model's levels come from the step tables and do not follow the ZQ code, and only the case's check of lane 0's pin bits around each change failed (9 low bits). That check is therefore what guards the condition, and it reads the pin bits from the model's channel, not from the RTL. A comparator wired to the driver's bus in a scratch copy of the model fails the same case in another way: the background search sees no change of decision, ends at an end of the range with FAULT set, and the driver stays at 22.

## Logic through the flow

### OpenSTA has no -datapath_only
The first constraints held the Gray pointer and the FIFO entries to 4 ns with `set_max_delay -datapath_only`, and read_sdc stopped with STA-0563, because OpenSTA does not know the option. `-ignore_clock_latency` now drops the clock latency from those paths, and a `set_false_path -hold` on the same paths waives the hold check that -datapath_only would have waived.

### No tree for clk62 behind a clock buffer
clk62 is created on a buffer after its divider flop, because the tree builder fails on a generated clock at a register's own output. With a clkbuf_4 there, the tree builder skipped the net (CTS-0105, the net already has a clock buffer), so 2096 sinks hung on one buffer and the setup repair after the tree started at −28.6 ns. The root is now a plain buf_4, which the tree builder drives from its own clkbuf_16 tree. A `set_dont_touch` that was meant to keep the buffer through the flow's buffer removal also kept the power grid's global connect off its supply pins (ODB-0383), so it was dropped. remove_buffers leaves a buffer that drives a clock in place anyway, which was checked on the synthesised netlist.

### Divided-clock timing seen from one session of both corners
With both Liberty corners loaded in one session, the flow's hold repair after the tree reported the release of rst_ni at the clk62 flops 4.66 ns short, while the fast corner loaded alone gave 1.70 ns. The session gives the divided clock the slow corner's latency up to its divider at the fast corner too. The run script therefore times the routed design in a fresh OpenROAD session for each corner, and those figures are the flow's rows.

### Release of rst_ni against clk62
rst_ni has no synchroniser in dq_logic. Timed as a clk250 input, its release reached the clk62 flops about 1.7 ns before their clock edge at the fast corner, which the removal check counts as a miss, although the release then simply counts from that edge. A zero-cycle multicycle path from rst_ni to clk62, which would have checked recovery against that same edge, also paired clk250's other three edges with the clk62 edge before them and reported −12.3 ns. No release time suits both domains, so the release is now a false path, and the logic needs a reset synchroniser in each domain before it can be timed.

### The detailed router at 40% utilisation
At 40% core utilisation and a placement density of 0.60, the detailed router ended its first two iterations with 7519 and 3332 violations, mostly metal1 shorts, at about 8.5 CPU minutes each, after 12 CPU minutes of pin access and global routing. That run was stopped, and the core is now at 30% with a density of 0.45.

### The hand-off to txser misses at the slow corner
The routed logic launches d0..d3 up to 2.405 ns after ph0 at the slow corner (ss, 100 °C, 1.60 V Liberty), against the 1.7 ns that the txser order deck has shown to work, so the 32 tx_d_o ports miss by 0.58 to 0.71 ns. Of that, 1.29 ns is clk250's own insertion delay in the logic's tree, 0.8 ns the clock-to-output of a dfrtp_1 and 0.2 to 0.3 ns the port buffer. The repair could not upsize the flops, because the kit's platform settings hold MATCH_CELL_FOOTPRINT at 1 over the design's own setting. The fast corner meets the window. A shorter clk250 tree to tx_gear, or ph0..ph3 taken after the same tree delay, is needed to close it.

### clk62 arrives 3.5 ns after clk250 at the slow corner
At the slow corner clk62 reaches its flops 4.8 ns after clk250's edge at the port, where clk250 reaches its own at 1.29 ns. The divider's clock-to-output is 1.37 ns, its root buffer 0.56 ns and clk62's own tree 1.6 ns. The one-cycle path from the receive reset (u_eyescan, clk62) to fifo_clear_q (clk250) then misses setup by 0.737 ns, and the path from u_rx_fifo.running_o (clk250) to u_eyescan.discard_q (clk62) misses hold by 1.580 ns at the slow corner and by 0.677 ns at the fast one. The flow repaired neither, because its session of both corners mixes their divider latencies. A clk62 tree balanced against clk250, with the divider beside the clock root, is needed.

### CPU time of the flow
The routed run of commit 423f3f6 cost 3696 CPU s on 2 threads, in about 35 minutes of wall time, against a budget of 15 CPU minutes. Detailed routing took 2641 CPU s of it, with about 7 CPU minutes of pin access and about 6 CPU minutes an iteration over its first three iterations (6360, 2890 and 2495 violations), and global routing took 618 CPU s, most of it pin access again.

### Verilator never saw the synchronised reset fall
With rst_ni released through `u_reset_sync`, every bring-up case of the logic bench ended with NO_PASS and 257024 PRBS errors, and test_model_logic read 31 zeros from the generator, while every Icarus bench passed. Verilator starts every flop at 0, so the synchroniser's output starts low and never falls, and the flops behind it were never reset. The model's power-on sequence and the generator test now raise rst_ni, give clk250 two rising edges and only then drop it. Every trained code, window and figure of the logic bench is as before. Bring-up ends 20 clk62 cycles later, and the bit slip reads 12 in place of 8, because the transmit latency grew by four bits.

### The ZQ update condition follows the transmit latency
The output rank of tx_gear on clk250 falling moves every pin bit four UI later. With the background update's condition moved to bit 15 of the previous word and bits 0 and 1 of this one, but the rank not yet in place, the zq_background case found 11 low pin bits around the driver's code changes, so the case catches a condition one clk250 cycle off. With both in place it passes with no low bit.

### The clock gate's simulation model
Verilator's lint rejects a non-blocking assignment in the `always_latch` of the clock gate's model (COMBDLY), so the latch assigns with `=`. The model is read by Icarus and Verilator only, and synthesis takes the cell from the kit's Liberty.

### The reset release multicycle named no pin
The first run with the synchroniser took the reset release multicycle from `u_reset_sync.sync_q*/CLK`, but synthesis names the output flop after the module's port (`u_reset_sync.q_o$_DFF_PN0_`), so OpenSTA warned that no pin was found and dropped both exceptions. The repair after the tree then started at −1.879 ns of recovery slack (tx_word_q[0]/RESET_B, a clk62 flop held to one clk250 cycle), and the run was stopped. The multicycle now takes both clock pins of `u_reset_sync`, and the constraints stop with an error unless it finds exactly two.

### Removal of the clk62 flops against an edge that never comes
With the recovery multicycle in place, the hold repair after the tree found 2036 endpoints with hold misses, led by the removal check of the reset release at the clk62 flops (−1.557 ns at g_prbs[7].u_gen.word_o[13], after 260 iterations of resizing that had not moved it). A multicycle of one start cycle for hold pairs the release with a clk62 edge at the releasing clk250 edge, which the clock gate never passes, because the phase ring is held in reset with the same net and opens the gate on its second edge after the release. That removal check is now waived, and the recovery check keeps its two clk250 cycles. The run was stopped and started again.

### The flow closes at both corners but costs more
The run of commit 9b56d9c (signoff sim of the flow bench, 3 threads) met every flow row: 0 violations after detailed routing, setup slack 0.3349 ns at the slow corner and 1.5124 ns at the fast one, hold slack 0.2216 and 0.0717 ns, with the 5% derate. The hold repair after the tree still inserted 746 hold buffers, because clk62 reaches its flops through the clock gate and a deeper tree than clk250 (depth 3 to 4 for 2384 sinks against 2 to 3 for 538), and the tree builder's latency balancing inserted no delay buffer. The held receive words are held to a same-edge hold check although they change only two clk250 cycles away from the clk62 edge, so most of these buffers are pessimism that a hold multicycle of two start cycles would remove.

The run cost 6294 CPU s, against 3696 CPU s at 30% utilisation and 2 threads, and against a budget of 900. At 40% utilisation and a density of 0.55 the core holds 4599 tap cells, but the detailed router started at 7597 violations and detailed routing took 5300 CPU s: three antenna repair passes after routing inserted 13, 1 and 1 diodes, and each repeats the pin access of every instance (about 10 CPU minutes at 3 threads, against 7 at 2) and an incremental routing. Global routing took 654 CPU s, of which pin access was 538. A cap of one antenna repair pass, 2 threads, and a hold multicycle on the held words are the next steps, and the cost stays unmet in this round.

### The stock flow under an exported -j
The first clean-clone CI run with the flow bench (commit e3b844b) stopped the flow within seconds: make reported no rule for 2_1_floorplan.sdc, needed by 2_floorplan.sdc. .ci/run exports MAKEFLAGS with -j for the project's own build, the flow bench inherited it, and the stock flow's Makefile does not order its floorplan copies under parallel jobs. flow/run.sh now unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow, and a run with MAKEFLAGS=-j8 and an empty HOME then passed synthesis, floorplan and placement.

## Sizing history of the cells

These notes were kept beside the devices until the cells' comments were reduced to the reason for each size. The device values are unchanged.

### dqsamp
- The mirror devices were 1/0.15 um at first, where the kit's scaling gave 20 mV of threshold mismatch. They are now 4/0.2 um and 8/0.15 um and carry three times the earlier current.
- The insertion step chain was built from 0.42/0.25 um stages before it was rebuilt from 0.36 um stages, whose greater width gives the step less mismatch than the earlier chain had.
- The NOR's NMOS (XMc1) was doubled for the wider chain. That moved the clock duty with the step off by at most 0.2%.
- The NOR's PMOS (XMc3) is 2.2 um because 2.1 and 2.3 um gave 10 and 18 ps of rise and fall imbalance at ss.
- The step was first selected by stacked logic, which moved the duty by 1 to 1.6% at ss and at sf in the cold. Transmission gates replaced it.

### interp
- The input-stage PMOS (XPse) was drawn first at 2.6 um, which put the clock duty 0.8% high on the drawn layout. It is now 2.75 um.

### sarm
- The trim-line drivers of bits 0 and 1 were minimum devices at first, which left those bits up to 7% heavier than the upper bits at hot high supply. They now take longer channels for the same strength per unit.
- A slow input switch kept the kick of one decision into the next and shifted the threshold by 12 mV at 0.93 V, ss and −40 °C. The switches were made low-threshold and wide.
- A 12 um input pair kicked the reference by 5.5 mV at ff, so the pair is 10 um.
- The precharge devices on xa and xb were 1 um, which left xa 0.3 V short after 1 ns at ss. They are now 3 um.
- The output latch's series pull-up pair was 3 um, which took 97 ps at ss to drive the des24 flop through its wire. It is now 5 um.

### vrefdac
- Standard PMOS switches left 12.6 kohm at the worst code at ss, −40 °C and 1.71 V, because a low tap gave them almost no gate drive. Every PMOS switch became lvt at 0.35 um and was sized for the worst code it carries at ss. Those carrying taps 6 to 31 were then widened 1.3 times and those of the upper half twice, to hold the output resistance under 1.9 kohm at every corner.

### Cells without history
des24, dline, rxterm, tapmux, txser and zqleg held no change history beside their devices.

## Pin bench

### Vectors do not follow a new analysis
The first run of benches/pin.sp printed no capacitance and no error flag. A vector made with `let` belongs to the plot of the analysis that was current, so omega, made after the operating points, did not exist once `ac` had opened its own plot, and the flag made before the AC and transient runs was gone when the deck tested it. Every figure that crosses an analysis is now held in a `set` variable, omega is made after each `ac`, and the flag is a variable too.

### The replica leg's current at a fixed code
The first runs held zqleg at code 32, which drew 4.19 mA at tt, more than the leg draws once calibrated. The leg now takes the code of the bench's own search (22 at tt, 3.92 mA).

### The strobe receive path slowed the operating points at ff
With the strobe receive path added for its power, every operating point of the pin bench at ff needed gmin stepping, one of them source stepping and a transient start, and the run cost 606 CPU s against 109 without it (tt 238 against 77). The same run read the driver's capacitance with its output high as 661.7 fF at ff, against 683.6 fF without the path, while every other figure agreed within 0.4%, apart from the current of a pin held high, below 2 uA, which moved by up to 27%. The cause was not found, so the datasheet takes the capacitances and standing currents from the runs without the path (commit 985ddb6) and only the strobe receive path's power from those with it (commit 07bcd57).

## Strobe parking and pre-driver

### Both strobe pads started low
In the t0 deck every bench phase started low, so no window of either strobe serialiser was open at the operating point and both common nodes floated to the same level. Both drivers then pulled their pads to the low level (0.5735 V at tt), and the pins sat within 1 mV of each other until the first words reached the windows at about 4.5 ns (scratch run of the old deck at tt). The receiver only happened not to toggle. The serialiser's flops have no reset, and the latches that hold at the operating point came out low in both serialisers, so a held word alone does not park the pair either.

ph3 now starts high, as it is in the running clock, so window 3 drives each pad at the operating point. An initial condition on the master and slave storage nodes of every flop starts each serialiser on its parked word (DQS_t all zeros, DQS_c all ones). A `.nodeset` on the same nodes was tried first and had no effect, because this deck's operating point falls back to gmin stepping, which drops node sets. The lane deck takes the same ph3 start and initial conditions for its 1010 and 0101 strobe words, so its pair toggles correctly from the first window.

The start check below then failed the duty deck at ff. With `bypass=1` the operating point at ff, 1.89 V, −40 °C left lowen at 0.47 to 0.88 V in both strobe drivers, so the pins started 8 mV apart and the receiver output sat at 0.91 V, although the drivers' inputs were at the rails. The t0 deck at ff showed the same with both lowen nodes at 0.709 V, and the flops' initial conditions did not help. Without bypass the operating point is right, but the t0 deck at ff then cost 86 CPU s against 35 (scratch runs with the slicers replaced by 20 fF), so the three decks keep bypass and set each strobe driver's lowen by an initial condition as well. At ff the t0 deck then starts with the pads at 0.649 and 1.89 V and sclk low, and its t0 lies within 0.003 ps rising and 0.24 ps falling of the run without bypass. The duty deck at ff costs 30.6 CPU s with bypass and 33.1 without.

The small-swing deck (dqsamp_sense), strobe_step and taps start differential from the initial values of their sources and hold no driver. noise_strobe holds the pair at its crossing on purpose, and the sweep's sources come from its own script.

### Start checks
You can rely on two checks of the start:
- The blocks tables fail when DQS_t − DQS_c rises above −VDD/4 at any point before 8 ns, or when the receiver output (sclk) crosses VDD/2 before the first crossing at the receiver pins.
- The duty deck includes benches/strobe_start.inc, which stops unless the pins start at least 100 mV apart with DQS_t low, counts the receiver output edges before the first crossing at the pins (pre_preamble_edges, row strobe_pre_preamble_edges at 0) and reads the peak of each strobe pad (strobe_pad_max_v, row strobe_pad_max at 1.95 V). tests/test_strobe_start.py holds its known answers.

| Run | Pin difference at the first point | First crossing at the pins | Receiver edges before it |
|---|---|---|---|
| t0 deck at tt, in the blocks tables of the lane run (commit 978e1b8) | −0.857 V | 8.59 ns | 0 |
| duty deck at tt (commit 236338d) | −0.896 V | 0.89 ns | 0 |

In the t0 deck the pads stay 1.226 V apart from the first point to 8 ns.

The parked start moved t0 by about 1 ps (2086.3 to 2085.5 ps rising and 2060.2 to 2059.2 ps falling, in scratch runs of the t0 deck at tt with the slicers and deserialiser replaced by 20 fF), and the trained delay code at tt went from 167 to 168. The lane run at tt (commit 978e1b8) gave no bit error in 128 bits, an eye of 852.1 mV and 0.992 UI, margins of 351.3 and 351.2 mV, sampling offsets of +13.6 and −7.6 ps and 16.48 pJ a bit, against 853 mV, 0.992 UI, 351 and 351 mV, +7.7 and −14.6 ps and 16.5 pJ in the recorded run of commit 3d539f8. The offsets moved by about one delay step.

### Strobe pad peak
DQS_c peaks higher than DQS_t at every 1.89 V corner. The highest is 1.948 V at ff, 2 mV under the drain rating, where the data pin of txser_order peaks at 1.928 V.

| Corner | DQS_t | DQS_c | Run |
|---|---|---|---|
| tt | 1.835 V | 1.849 V | signoff sim, commit 236338d |
| ss | 1.756 V | 1.755 V | signoff sim, commit 236338d |
| ff | 1.918 V | 1.948 V | signoff sim, commit cd9aedc |
| sf_hot_high | 1.931 V | 1.939 V | signoff sim, commit cd9aedc |
| fs_hot_high | 1.935 V | 1.943 V | signoff sim without samples, commit cd9aedc |
| tt_hot_high | 1.935 V | 1.943 V | signoff sim without samples, commit cd9aedc |
| ff_rc_high | 1.914 V | 1.939 V | signoff sim without samples, commit cd9aedc |
| the five 1.71 V crossings of the duty rows | 1.751 to 1.762 V | 1.758 to 1.763 V | signoff sims, commit cd9aedc |

### Pre-driver charge and peak current
txser_order feeds the driver's supply pin through its own 0 V source, takes the pull-up's channel current out of that current and writes the rest as a fourth column (predriver). `dqmeas overlap --supply predriver` integrates it from 11 ns to the end of the transient, divides by the number of pad transitions and doubles the result, which gives the charge of one period of a toggling pin (predriver_charge_pc), and reports the highest current (predriver_peak_ma). The pull-up's drain junction and overlap currents stay in the column, about 1 mA at a pad edge, and they cancel over whole periods. These are figures without a row.

| Corner | Charge a period | Peak current |
|---|---|---|
| tt | 2.276 pC | 10.58 mA |
| ss | 2.568 pC | 10.11 mA |
| ff | 2.134 pC | 11.89 mA |
| fs, 125 °C, 1.89 V (fs_hot_high) | 2.769 pC | 14.75 mA |
| ff, 125 °C, 1.89 V, high RC (ff_hot_high_rc) | 3.101 pC | 17.53 mA |

These come from signoff sims of txser_order at commit 236338d at every corner of both configurations. The highest charge and peak are at ff_hot_high_rc, whose ZQ code (37) turns on the most legs.

### Leg gate drivers at a lower fan-out
The final inverters that drive the leg gates work at a fan-out of about 2, which costs charge and peak current in every driver. Three smaller versions were tried in a copy of podtx, each run through txser_order at tt, ss, ff and the 13 crossings (signoff sims on the circuits of commit 236338d with the sizes changed). The spread of the widths grew every time, so the inverters keep their sizes.

| Attempt | One, narrowest to widest | Zero, narrowest to widest | Charge a period, tt and fs_hot_high | Peak, tt and fs_hot_high |
|---|---|---|---|---|
| kept, fan-out about 2 | 986.2 to 1014.5 ps | 985.5 to 1012.2 ps | 2.276, 2.769 pC | 10.58, 14.75 mA |
| (1) fan-out about 4, every final inverter halved | 995.9 to 1053.6 ps | 946.3 to 1001.6 ps | 1.964, 2.338 pC | 6.95, 9.21 mA |
| (2) fan-out about 3, two thirds of each final inverter | 990.1 to 1036.3 ps | 965.5 to 1007.9 ps | 2.067, 2.478 pC | 7.95, 11.02 mA |
| (3) as (2), middle inverter PMOS 3.35 um instead of 3.8 | 975.2 to 1017.4 ps | 982.4 to 1021.9 ps | 2.068, 2.475 pC | 7.97, 11.10 mA |

Smaller leg gate drivers widen a one most in the cold at low supply, where the slow gate edges meet a leg threshold raised by the cold (by 39 ps at sf, −40 °C, 1.71 V in attempt 1 against 21 ps at tt). Attempt 1 missed 1025 ps for a one and 975 ps for a zero at five cold or slow crossings, and attempt 2 at sf_cold_low and ss_cold_low. Attempt 3 moved the balance back with the middle inverter and met every row, but its spread of a one is 42 ps against 28 ps, and its narrowest one (ff_hot_high_rc) lies 0.2 ps above 975 ps. The overlap charge and the pad peak moved by less than 0.01 pC and 5 mV in all three.

### History of the driver's sizes
The device comments in the driver now give only the reason for each size. Their history is in the notes above (the pull-up turning on late, ones growing long in the cold, the widths following the resistor corner, ones narrowing when hot, and the pull-up gate kick). Before the leg gates were made fast, a one was 20 to 30 ps narrower at 125 °C than at −40 °C, and the weaker pull-up turn-off left the pad kick 14 mV under 1.95 V at commit d14f19b.

## Interpolator symmetry and resistance

### The odd side had no select column
layout/interp.tcl drew each unit's select inverter output sb as a metal2 column at x = −3.4 um, beside the es spine at −2.2 um, and nothing on the odd side, so the extracted es held 10.61 fF against 10.27 fF on os. The interp_steps deck, capacitance only, read the even path 2.15 ps slower than the odd one at tt, 2.76 ps at ss and 1.68 ps at ff (even_odd_ps, signoff sim of each corner on the layout of commit fe5d9b3). A dummy metal2 column at +3.4 um, tied to s through via2 and via3 where the odd side's metal4 at yu carries s, mirrors it and adds no device. The column alone left es 0.11 fF above os and the even path still 1.2 ps slower at tt and 1.5 ps at ss with wire resistance, whether it landed on s at yl or at yu. The sb column's via1 pads and metal1 stubs at the two device rows were the rest of the difference, and the dummy now carries them too (es 10.60 fF, os 10.56 fF).

### A weak select inverter split the two edges
With the loads balanced, the even path was still 0.76 ps slower on rising clk edges at tt and the odd path up to 1.07 ps slower on falling ones at ss. The schematic shows the same split (0.09 and −0.57 ps at tt), so it is not wiring. x kicks each enable gate through its gate-drain capacitance, and the even PMOS and the odd NMOS take their enable from sb, which the minimum select inverter (0.42 and 0.42 um) held far more weakly than the inv_1-sized gates that drive s. Widening the inverter to 0.65 and 0.84 um brought the worst difference to 0.46 ps at tt, 0.52 ps at ss and 0.41 ps at ff with wire resistance. At 0.65 um the NMOS's metal1 pads came within 0.14 um of its gate contact (met1.2), so it joins sb in local interconnect, on a pad 0.3 um tall, because a 0.2 um wire left a notch against its via pad (li.3).

### Wire resistance on the interpolator
Extracted with resistance, the interpolator is 54 ps slower from the tap edge to a rising clk at tt and 64 ps to a falling one, and its wiring capacitors are unchanged (186.0 fF). The even-minus-odd difference grows from 0.24 to 0.46 ps at tt, and the clk to clkb split of the interp_steps deck at ss grows from 3.7 to 6.1 ps on rising clk edges, while the falling pair stays at 6.2 ps. Probed at ss, resistance adds 11.6 and 12.6 ps to the last clkb stage (zb to clkb) and 8.2 and 7.2 ps to the last clk stage (za to clk), while the earlier stages of the two branches gain alike. Two layout changes did not move the split: metal2 straps that feed every supply rail from both edges (6.1 ps), and the x inverter's output link mirrored to the clk side (6.1 ps). Its cause within the last stages is not found.

In the strobe duty deck the same layout reads a clock duty 0.4 to 0.9% higher with resistance at every corner, and a skew up to 2.8 ps larger (signoff sims of the strobe_duty bench of commit 166f3fb, nominal, against a copy of that commit without the parasitics key):

| Corner | Duty, capacitance only | Duty, with resistance | Skew, capacitance only | Skew, with resistance |
|---|---|---|---|---|
| tt | 48.82 to 49.28% | 49.37 to 49.83% | 2.92 ps | 5.11 ps |
| ss | 48.81 to 49.70% | 49.41 to 50.36% | 6.12 ps | 8.92 ps |
| ff | 48.61 to 49.02% | 49.17 to 49.54% | 2.28 ps | 1.75 ps |
| ss_cold_low | 51.00 to 51.66% | 51.85 to 52.57% | 3.47 ps | 4.64 ps |
| tt_cold_low | 50.28 to 50.98% | 50.96 to 51.70% | 3.48 ps | 4.45 ps |
| ff_hot_low | 48.89 to 49.18% | 49.42 to 49.74% | 6.67 ps | 9.14 ps |
| sf_cold_low | 48.63 to 49.64% | 49.22 to 50.27% | 5.03 ps | 6.91 ps |
| fs_cold_low | 51.42 to 52.39% | 52.13 to 53.21% | 5.03 ps | 7.89 ps |
| sf_hot_high | 46.56 to 47.02% | 46.97 to 47.36% | 3.08 ps | 2.84 ps |

fs_cold_low now misses 53% nominal, and at ss one mismatch sample of eight reads 53.59% and two read a skew over 10 ps (10.26 and 10.28 ps). A duty corrector ahead of the delay line is the fix for the duty, and signoff/pending holds these rows. The blocks bench and the lane at tt on the same commit met every row with resistance. The logic trained the delay to code 157 in place of 167, about ten codes for the longer insertion delay, and the lane read 852.95 mV and 0.9922 UI with no error in 128 bits, with sampling points 4.28 and −9.93 ps from the eye centre. The interp_steps deck costs 21 to 30 CPU s a corner with resistance against about 9 to 10 s with capacitance only, while the sweep cost 903, 1604 and 1086 CPU s at tt, ss and ff on 2 cores, against 1195, 1910 and 1325 in the clean-clone run of commit 3d539f8 on 8.

### The pass gate's yb contacts set the clk to clkb split
The last stages of the two branches carry the same wiring resistance. In the netlist from `signoff extract` of commit 3705f6c, the resistance from every driver of za and zb to every gate on that net agrees within 3 ohm between the branches (766.0 ohm from the a2 PMOS to the a3 NMOS gate, 765.6 ohm from the pass gate PMOS to the b3 NMOS gate), and clk and clkb agree within 1 ohm. If you probe the extracted netlist, note that its plain za node is the a3 PMOS gate while its plain zb node is the k2 PMOS gate, so the named nodes sit at different points of the two nets and the per-stage delays read from them are shifted against each other.

The split comes from yb. The pass gate carries the whole charge of zb through yb, so the resistance of its own yb pads and of b1's drain pads sits in series with its channel, while a2 in the clk branch only charges gates through ya. The kit's Magic rules give each p-diffusion contact region 585 ohm and each n-diffusion one 185 ohm, which leaves 268 to 311 ohm between b1's drains and the pass gate PMOS and 161 to 181 ohm to its NMOS. Scratch copies of the interp_steps run at ss (commit 3705f6c, even tap pair, the odd pair within 0.02 ps) were rerun with the resistors of one group of nets set to 1 mohm:

| Resistors removed | clkb fall after clk rise (ps) | clk fall after clkb rise (ps) |
|---|---|---|
| none | 6.05 | 6.23 |
| y | 5.04 | 6.70 |
| ya | 6.68 | 5.59 |
| yb | 2.85 | 8.83 |
| za and zb | 6.61 | 6.59 |
| clk and clkb | 6.09 | 6.11 |
| VDD and VSS | 6.39 | 3.22 |
| every net | 3.70 | 6.21 |

Removing the supply resistors moves every edge 37 to 47 ps earlier, most of it in the source contacts, and it shortens the falling pair only. In the strobe duty deck the rising pair sets the skew (8.90 ps against 4.60 ps at ss nominal, signoff sim of the strobe_duty bench of commit 3705f6c, with samples from 4.56 to 10.28 ps). Scratch copies of that run with yb's resistors scaled read:

| yb resistance | Skew, nominal (ps) | Skew, sample 7 (ps) | Highest duty, nominal | Highest duty, sample 7 |
|---|---|---|---|---|
| as extracted | 8.90 | 10.28 | 50.36% | 51.16% |
| half | 7.35 | 8.88 | 50.37% | 51.17% |
| none | 7.31 | 8.69 | 50.38% | 51.18% |

A metal1 strap that joined the far ends of the pass gate's yb pads to b1's drain pads left yb at 267.6 ohm against 268.6 ohm, because the resistance sits in the contacts and diffusion inside the device cells, so the strap was not simulated and not kept. No wiring of the clk branch can mirror this resistance, since an inverter input carries no channel current, so the pass gate PMOS was widened instead. The rising zb passes through the PMOS and sets the clkb fall of the rising pair, while the NMOS sets the other pair. A scratch copy with both devices 1.25 times as wide (terminal resistors scaled to match) read 9.34 ps nominal at ss, because the wider NMOS pulls the clkb rise early, while the PMOS alone at 2.5 um read 4.32 ps. Drawn at 2.5 um, the PMOS gave 3.63 ps nominal at ss and 1.54 to 7.41 ps in the samples, but it raised the clock duty by 0.11 to 0.12%.

At 2.3 um the PMOS passed the interp configuration (DRC, LVS and all seven rows) and met the skew rows at tt, ss and ff. It was not kept, because it fails the crossed configuration's sample row at sf_cold_low. The table gives the strobe_duty bench before (commit 3705f6c) and with the 2.3 um PMOS (signoff sim at each corner, nominal and 8 mismatch samples):

| Corner | Skew, nominal | Skew, samples | Duty, nominal | Duty, samples |
|---|---|---|---|---|
| tt before | 5.10 ps | 2.57 to 5.93 ps | 49.37 to 49.82% | 48.32 to 51.95% |
| tt, 2.3 um | 3.65 ps | 0.88 to 4.55 ps | 49.41 to 49.87% | 48.38 to 51.99% |
| ss before | 8.90 ps | 4.56 to 10.28 ps | 49.42 to 50.36% | 47.59 to 53.59% |
| ss, 2.3 um | 6.51 ps | 2.18 to 8.09 ps | 49.47 to 50.42% | 47.66 to 53.65% |
| ff before | 1.76 ps | 0.76 to 2.66 ps | 49.16 to 49.54% | 48.45 to 51.01% |
| ff, 2.3 um | 0.67 ps | 1.06 to 2.26 ps | 49.20 to 49.58% | 48.49 to 51.05% |
| sf_cold_low before | 6.92 ps | 4.47 to 9.96 ps | 49.22 to 50.27% | 47.67 to 52.32% |
| sf_cold_low, 2.3 um | 7.39 ps | 4.93 to 10.40 ps | 49.28 to 50.33% | 47.74 to 52.38% |

Every duty figure moved upward by 0.07% or less. At sf_cold_low the skew grows with the PMOS width, and sample 5 already read 9.96 ps against 10 before the change, so no width of the pass gate PMOS alone meets both ss and sf_cold_low. A fix must shorten the clkb fall at ss without lengthening the pair that sets the skew at sf_cold_low.

## Sweep and trim table cuts

### One idle edge for a slow fine step
At ss every fine code step of the sweep needs longer than the gap between strobe edges, so each one stepped while an idle pair of edges passed, and a code cost four strobe periods. One idle edge is enough for every fine step at ss, but it turns the strobe's phase, so the next code's pair starts on a falling edge. That falling edge is the second edge after the step, and only the first edge after a step was known to read off, so the plan now takes one idle edge wherever the step fits in it. The next one-edge step turns the phase back. After a pause the guard edges end on a falling edge, so that a code after a pause is still timed rising edge first. Because a falling edge leaves clk 24 to 31 ps before a rising one and reaches e and o 44 to 50 ps before it at ss, the plan now takes both delays from the spot runs and uses the one of the edge that is really last or first.

The segments at ss fell from 273 to 289 strobe edges to 224 to 240. Compared with the unchanged plan at ss (signoff sim of the sweep at ss, commit fe5d9b3, and of commit 8555a4b), the rising table moved by at most 0.022 ps at any code, and the range, largest step and backward steps of both tables moved by at most 0.06 ps. The falling table moved by more than 0.01 ps only at the codes timed falling edge first, and most at two kinds of fine step: by −0.054 to −0.065 ps at codes 16k+1 (step 0 to 1 on an even tap pair) and by +0.046 to +0.058 ps at codes 16k+15 (step 6 to 7 on an odd one), and by at most 0.036 ps at the other odd codes. Those two steps therefore still move the second edge after them a little. The spot error rose from 0.044 to 0.086 ps, at code 255 on the falling edge, against a limit of 0.2 ps.

At tt only segment 0 changes, where the steps to codes 1, 5 and 7 now take one idle edge (167 strobe edges against 169), and segments 64 to 255 gave the same tables to the last digit (signoff sims of the sweep at tt, commits fe5d9b3 and 8555a4b). In segment 0 the falling delays of codes 1, 5 and 7 moved by at most 0.0024 ps, while codes 35 and 36 moved by +0.28 and −0.26 ps on the rising edge and code 34 by −0.036 ps on the falling one. Those codes step without idle edges, so this is the 12 ps time step moving single codes once the edges fall on another time grid, as the open item on the sweep's time step describes. The smallest rising step rose from 4.92 to 5.13 ps, every other sweep figure at tt is the same, and the spot error stays at 0.329 ps. At ff the plan that the spot runs give is the same as before edge for edge and step for step, so the sweep at ff was not run.

The CPU time of these runs does not show the cut. The sweep at ss cost 838.2 CPU s before it and 893.8 and 1129.2 CPU s in two runs after it, with the same tables in both, but another worktree's simulators shared the two cores of both later runs for most of their time, and the spot runs, which did not change, cost 27% and 114% more than in the first. The segments' strobe edges, 17% fewer at ss, are the measure of the cut until a run on quiet cores.

### Composed trim tables
The blocks and lane benches measured each slicer's trim table with benches/sarm_trim.sp, where each slicer runs on its own clock through its own interpolator copy, at 149 to 187 CPU s a corner. The table is now the one-clock table of benches/sarm_trim_range.sp plus each slicer's own offset, which benches/sarm_trim_offset.sp searches in the per-slicer circuit at codes 0, 32 and 63 only, starting from the one-clock thresholds, and which is taken as a straight line between those codes. `make trim-tables` ran both at tt, ss and ff (record of commit 8555a4b with the composition uncommitted, the same files as commit 983bf77). The composed and full tables agree within 0.018 mV at tt, 0.004 mV at ss and 0.030 mV at ff at every code of both slicers, against the 0.1 mV that the switch required, and the two composed decks cost 37.4, 40.0 and 30.5 CPU s against 152.6, 186.7 and 148.9 for the full deck. Every anchor code settled in one transient.

The blocks bench at tt on the composed table (signoff sim of commit 983bf77) trained the same codes as on the full deck (signoff sim of commit fe5d9b3): ZQ 22, reference 31, delay 167, trim 32 and 32. The model's eye height and width are the same, the margin figures moved by at most 0.00002 ps, the trim rows moved by at most 0.0024 mV (−86.5552 against −86.5543 mV, +87.2576 against +87.2552 mV, largest step 3.0573 against 3.0569 mV), and the ends of each slicer's table by at most 0.0063 mV. The bench cost 193.0 CPU s against 264.1, its trim decks 41.0 CPU s against 142.7, although its other decks cost 27% more together in that run, because another worktree's simulators shared its two cores.

## Flow repairs

### Runs compared
Every run below is a signoff sim of the flow bench on 2 threads, with two runs side by side on separate pairs of cores at a load average of 7 to 11 from other work on the machine. The unchanged flow (commit fe5d9b3) ran twice, and its CPU time moved from 3984.6 to 4805.0 CPU s with no change in its figures, so compare a run only with the unchanged run beside it.

| Run | Commit | Antenna margin, passes after routing | Antenna nets left | Hold buffers | Setup slack (ns) | Hold slack (ns) | CPU s | Unchanged flow beside it (CPU s) |
|---|---|---|---|---|---|---|---|---|
| Unchanged | fe5d9b3 | none, up to 5 (3 run) | 0 | 747 | 0.3349 | 0.0717 | 3984.6 | |
| 15% margin | 963fcef | 15%, at most 1 (1 run) | 0 | 231 | 0.3268 | 0.0706 | 2822.1 | 3984.6 |
| 50% margin | 1d634ab | 50%, at most 1 (1 run) | 1 | 231 | 0.3514 | 0.0709 | 3199.2 | 4805.0 |
| Kept | 7a27ac4 | 15%, up to 5 (1 run) | 0 | 231 | 0.3268 | 0.0706 | 3285.1 | not run |

The kept configuration repeated every figure of the 15% run, because only the cap it never reached differs, and it ran with no unchanged run beside it at a load average of 2 to 7. The unchanged flow's antenna count and hold buffers were read from its own logs by the new reader. Every run had 0 violations after detailed routing, 5% derate and the same two unconstrained endpoints.

### A margin after global routing does not empty the passes after routing
The expectation was that a ratio margin after global routing would leave the repair passes after detailed routing nothing to do. It did not. The first antenna check after detailed routing found 12 nets on the unchanged flow, 11 with a 15% margin and 13 with a 50% margin, although the 50% margin inserted 74 diodes after global routing against 14 at 15%. The nets that fail are decided by the detailed router's own wires, which the global router does not see. The margin stays at 15%, where it costs few diodes.

### A cap of one pass hides nothing but saves nothing
With the passes after routing capped at one, the 50% run left one net over the ratio, and the antenna row failed it (1 net against 0). The stock loop runs another pass only while a violation is left, so the cap gave no saving in the run that one pass cleared. The cap was removed, and the stock limit of five passes is back.

### Where the CPU time went
The 15% run cost 71% of the unchanged run beside it and the 50% run 67%, against an expectation of about two thirds. Most of the saving comes from fewer passes after routing (one against three), because each repeats the pin access of every instance and costs about 600 CPU s on 2 threads. The rest comes from the 516 hold buffers that the held receive words no longer need. Detailed routing took 2227 CPU s and global routing 411 in the 15% run.

### Hold buffers that stay
With the held receive words at their true multicycle hold (-start 2), the repair after the tree still inserts 230 hold buffers, down from 746. The repair log names tx_word_q and u_eyescan.discard_q as the worst endpoints. tx_word_q takes tx_data_i, whose minimum input delay of 0 ns counts from clk62_o, while the flops get clk62 later than the port. These buffers answer real checks, and a clk62 tree balanced against clk250 and clk62_o would be needed to save them.

### The driver code misses its 2 ns at the slow corner
The step condition of the background ZQ update allows 2 ns from the clk62 edge at clk250_i to podtx. Timed with the flow's own script on the unchanged flow's routed design, the code register's clock arrives 3.10 ns after that edge at the slow corner and the code reaches zq_code_o at 5.41 ns, while it arrives at 1.93 ns at the fast corner. The spread alone is wider than the three UI that the condition holds the pin high, so neither a tighter output delay nor a moved clk62 register can meet it, and a constraint that the flow repaired against would only have failed the setup row. The flow bench therefore prints the slack of that path at each corner (zq_code_slack_slow_ns and zq_code_slack_fast_ns) from a check that sta.tcl adds after its own reports, and the item stays open.

### An output delay against clk62 adds the gate's latency
The first form of that check, a 14 ns output delay against clk62, gave 3.19 ns of required time in place of 2 ns on the placed design after the tree. OpenSTA adds a generated clock's source latency (clk250_i through u_clk62_gate, about 1.08 ns at the slow corner) to the required time at an output port. The check is now taken against the next clk250 edge with a 2 ns output delay, so its required time is exactly 2 ns after the edge.

### The zq_update code register is named after its port
Synthesis names the code register after the module's output (u_zq_update.code_o), not code_q, so a first check on `u_zq_update.code_q*/CLK` found no pin. sta.tcl now stops unless it finds the six clock pins.

## A singular matrix at ff on the resistive extraction

The first clean-clone run after the interpolator was extracted with wire resistance stopped the blocks and lane benches at ff in the t0 deck. ngspice warned "singular matrix" at an internal node of the za net (a 0.13 ohm segment of the extracted wiring) in the first Newton pass of the transient's initial solution, then solved it by dynamic gmin stepping, and the bench script reads any singular-matrix line as a failed run. The warning came only with KLU and the strobe drivers' initial conditions at ff, and the interpolator helpers had run the t0 deck at ff only on the capacitance-only extraction. Without KLU the warning went, at 202 CPU s against 75, and a larger gmin moved the edges. The deck now sets noopiter, which starts the operating point at gmin stepping as the run ended up doing anyway, so the clk and clkb edges at ff are the same to 1 fs and the log holds no warning. At tt and ss, where the first Newton pass had converged, the edges moved by 0.2 and 1.2 ps (scratch runs of the t0 decks of that CI run). A short run of the lane deck at ff with the same codes showed no singular matrix.

## The flow ran on one thread under signoff

In the first clean-clone runs with the flow on two threads by default, the flow bench printed "1 threads". signoff starts a command bench with OMP_NUM_THREADS=1, and nproc divides its count by that variable, so the default fell to one thread and the flow's wall time grew by about half while the simulations had long ended. The script now counts the affinity mask with nproc outside that variable, as the flow's own runs under taskset did.
