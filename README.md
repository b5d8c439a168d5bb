# DQ slice

This is the data slice of an HBM-style interposer PHY on SKY130. It carries one data bit (DQ) and its forwarded strobe pair (DQS_t, DQS_c) at 1 Gb/s a pin over a 2 mm silicon-interposer trace, on one 1.8 V ±5% supply from −40 to 125 °C. The transmitter serialises four bits with a transmission-gate 4:1 serialiser clocked by four 250 MHz phases and drives the pin with a pseudo-open-drain driver of ZQ-calibrated legs, 40 ohm nominal. The receiver terminates the pin to VDDQ through 60 ohm of kit poly and compares it with a resistor-ladder reference in two StrongARM slicers that fire on the rising and falling edges of the delayed strobe. A 2:4 deserialiser on the divided strobe hands four bits a 250 MHz cycle to the logic.

```
 TX                                          interposer                 RX
 d0..d3 -> txser -> podtx --pad--[ chan: aggressor | DQ | aggressor ]--pad--+--> sarm (rise) --dr--> des24 -> q0..q3, rclk
           ph0..ph3   zq[5:0]                                         rxterm  +--> sarm (fall) --df-->   ^
                                                          vrefdac -> vref ----^                       | clk
 1010 -> txser -> podtx --pad--[ chan: aggressor | DQS_t | DQS_c ]--pad--> dqsamp -> dline -> tapmux -> interp
 0101 -> txser -> podtx --pad--/                          rxterm x2          dly[8]   33 taps   dly[7:0]   clk, clkb
```

The logic (rtl/, SystemVerilog) generates and checks PRBS31 on eight lanes, calibrates the driver against the ZQ resistor, trims each slicer and trains the reference and the strobe delay by eye scan. The link model (model/, C++ around the Verilated logic) runs that logic on tables that the benches measure on the transistors at the same corner, and the transistor lane then runs on the codes that the logic found.

The datasheet (doc/datasheet.md) gives the slice's pins and block ports, the register map, the bring-up sequence and its time-outs, the results at tt, ss and ff, the area of the drawn block, the corners and what was not checked.

## Results

The interpolator is drawn (layout/interp.tcl), and every figure that passes through it comes from its layout extracted with wire resistance. The other blocks are simulated from their schematics with junction areas and estimated wire loads. Every model figure comes from the link model on tables measured in the same bench run. The figures are from one clean-clone run of `bash .ci/run` of commit 659f2ae with an empty HOME, read from build/signoff/*/spec/values.csv and each bench's command.log at each corner. In that run interp.toml ended SIGNOFF PASS, and dqslice.toml and crossed.toml ended SIGNOFF OPEN, with only rows of signoff/pending failing. The trained codes are those that the logic found on the model in the lane bench, and the step, t0 and noise tables were measured at the ZQ code that the logic found first. At ff the logic chose the strobe receiver's insertion step, because every delay window without it touched an end of the code range.

| Figure | Source | tt | ss | ff | Requirement |
|---|---|---|---|---|---|
| Trained codes: ZQ, reference, delay, insertion step, trim rising and falling | logic on the model (lane) | 22, 31, 157, 0, 32 and 32 | 35, 31, 186, 0, 33 and 33 | 12, 34, 160, 1, 32 and 32 | |
| PRBS31 bit errors, both aggressors switching | transistors (lane) | 0 | 0 | 0 | 0 |
| PRBS31 bits compared (of 144 simulated) | transistors (lane) | 128 | 128 | 128 | at least 127 |
| Eye height at the slicer input, extracted interpolator | transistors (lane) | 853 mV | 879 mV | 820 mV | at least 350 mV |
| Eye width at the slicer input, extracted interpolator | transistors (lane) | 0.992 UI | 0.992 UI | 0.995 UI | at least 0.55 UI |
| Margin of the rising and falling slicer at their own sampling instants | transistors (lane) | 351, 351 mV | 403, 403 mV | 327, 327 mV | at least 175 mV (own row) |
| Sampling point from the eye centre, rising and falling slicer | transistors (lane) | +4.3, −9.9 ps | −2.0, −12.3 ps | −35.9, −41.7 ps | within ±100 ps (own row) |
| Model eye height against the transistors, same patterns and codes | model and transistors (lane) | 0.28% | 0.15% | 0.42% | within 20% |
| Energy per data bit at 50% zeros, strobe excluded | transistors (lane) | 16.5 pJ | 14.2 pJ | 19.1 pJ | stretch goal 20 pJ |
| Driver pull-down at the logic's ZQ code | transistors (blocks) | 40.2 ohm | 40.0 ohm | 40.3 ohm | 36 to 44 ohm |
| Eye height and width after training, worst of eight lanes, 8×10^6 bits | model (blocks) | 854 mV, 0.97 UI | 879 mV, 0.97 UI | 822 mV, 0.88 UI | at least 350 mV and 0.55 UI |
| Training failures, PRBS errors of the long run | model (blocks) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Width at 1e-12, estimated from fitted dual-Dirac tails with the stated noise and jitter, worst of 16 slicers, 8192 bits a slicer | model (blocks) | 0.984 UI | 0.987 UI | 0.976 UI | stretch |
| Height at 1e-12, estimated likewise | model (blocks) | 854 mV | 879 mV | 822 mV | stretch, 350 mV (own row) |
| Driver pull-down over the 64 ZQ codes: code 0, code 63, largest step, backward steps | transistors (driver_ron) | 61.2, 24.5 ohm, 2.38%, 0 | 73.4, 29.3 ohm, 2.38%, 0 | 51.8, 20.7 ohm, 2.38%, 0 | at least 44, at most 36 ohm, 2.5%, 0 (own rows) |
| Noise at the slicer input and strobe jitter (rms, from .noise) | transistors (blocks) | 0.091 mV, 0.006 ps | 0.107 mV, 0.008 ps | 0.079 mV, 0.004 ps | |
| Strobe insertion step, rising and falling clock | transistors (blocks) | 642, 654 ps | 838, 852 ps | 489, 501 ps | near half a UI at ff |
| Slicer offset after trim, worst of 16 mismatch samples | transistors (offset) | 2.83 mV | −2.20 mV | 4.68 mV | within ±15 mV |
| Slicer trim range, largest step, worse of the two slicers' composed tables | transistors (blocks) | −86.5 to +87.2 mV, 3.06 mV | −73.3 to +72.2 mV, 2.55 mV | −103.3 to +104.6 mV, 3.68 mV | ±60 mV, 4 mV (own rows) |
| Slicer resolve time for 10 mV at reference codes 0 and 63, kickback | transistors (sarm_resolve) | 395 ps, 3.6 mV | 557 ps, 2.8 mV | 294 ps, 4.2 mV | 600 ps, 5 mV (own rows) |
| Reference, lowest and highest code; worst output resistance | transistors (blocks) | 54.3% and 90.3%; 1426 ohm | 54.3% and 90.3%; 1773 ohm | 54.3% and 90.3%; 1152 ohm | 55% or less, 90% or more, 64 monotonic steps; 2 kohm (own row) |
| Far-end width of a one and of a zero | transistors (txser_order) | 992.9 to 994.7, 1005.4 to 1006.8 ps | 996.1 to 996.9, 1002.8 to 1003.9 ps | 1002.7 to 1003.3, 996.4 to 997.0 ps | 1000 ± 25 ps (own rows) |
| Pull-up to pull-down overlap of the worst rising edge, near-end pad peak | transistors (txser_order) | 0.170 pC, 1.842 V | 0.019 pC, 1.754 V | 0.155 pC, 1.928 V | 0.5 pC, 1.95 V (own rows) |
| Pre-driver charge a period and peak current | transistors (txser_order) | 2.28 pC, 10.6 mA | 2.57 pC, 10.1 mA | 2.13 pC, 11.9 mA | |
| Termination | transistors (rxterm) | 60.0 ohm | 70.0 ohm | 51.2 ohm | 60 ohm ± 20% (own row) |
| Slicer clock duty with and without the insertion step, clk to clkb skew, 10 fF on each clock (one lane) | transistors (strobe_duty) | 49.4 to 49.8%, 5.1 ps | 49.4 to 50.4%, 8.9 ps | 49.2 to 49.5%, 1.8 ps | 50 ± 3%, 10 ps (own rows) |
| The same over 8 fixed-seed mismatch samples | transistors (strobe_duty) | 48.3 to 51.9%, 5.9 ps | 47.6 to 53.6%, 10.3 ps (both missed, pending) | not run | 50 ± 3%, 10 ps (own rows) |
| Strobe pad peak, receiver edges before the first strobe edge | transistors (strobe_duty) | 1.849 V, 0 | 1.756 V, 0 | 1.948 V, 0 | 1.95 V, 0 (own rows) |
| Strobe delay range, rising and falling edge, extracted interpolator | transistors (sweep) | 1484, 1484 ps | 1928, 1927 ps | 1189, 1189 ps | at least 1,000 ps |
| Largest strobe delay step, rising and falling edge, backward steps, extracted interpolator | transistors (sweep) | 7.2, 7.1 ps, none | 8.5, 8.5 ps, none | 5.8, 7.5 ps, none | at most 25 ps, none |
| Stepped sweep against per-code runs at spot codes 7, 8, 100, 191, 200 and 255 | transistors (sweep) | 0.459 ps (missed, pending) | 0.095 ps | 0.127 ps | at most 0.2 ps (own row) |
| Logic bench failures and cases, unknown outputs after reset | logic on the model, Icarus (logic) | 0 of 20 cases, 0 | | | 0, at least 5, 0 |
| Worst centring error over 50 insertion phases of 0.02 UI | logic on the model (logic) | 33 ps | | 80.3 ps (missed, pending) | at most 75 ps (own row) |
| Routed logic: violations, antenna nets, worst setup and hold slack over ss_100C_1v60 and ff_n40C_1v95, derate | OpenROAD flow (flow) | 0, 0, 0.327 ns, 0.071 ns, 5% | | | 0, 0 (own row), at least 0, at least 0, 5% |

In the same run the crossed configuration held its rows at 13 corners but two. A one at the far end measured 986.2 to 1014.5 ps and a zero 985.5 to 1012.2 ps, the overlap charge was at most 0.155 pC and the near-end pad peaked at 1.936 V (fs, 125 °C, 1.89 V). The slicer's trim range was narrowest at fs, −40 °C, 1.71 V (−62.7 to +63.1 mV), its largest step 3.86 mV at sf, 125 °C, 1.89 V, and its resolve time at most 561 ps (ss, −40 °C, 1.71 V). At the six crossings of the duty rows the slicer clock duty read 47.4 to 52.1% with a skew of at most 9.1 ps (ff, 125 °C, 1.71 V), except 46.97% at sf, 125 °C, 1.89 V and 53.21% at fs, −40 °C, 1.71 V (both missed, pending), and the strobe pads peaked at 1.939 V. Over 8 mismatch samples at sf, −40 °C, 1.71 V it read 47.7 to 52.3% with at most 9.96 ps, and the strobe receiver gave 50.6 to 50.8% at ±100 mV there.

Training at the two fast hot crossings is recorded in doc/training_crossings.md, written by `make training-crossings` from the blocks runs of commit 8db32c7 on the drawn interpolator. At ff, 125 °C, 1.89 V and at ff, 125 °C, 1.71 V the logic trained with no failure and 0 errors in 8×10^6 bits, and the model's eye after training was 847 and 764 mV. At the second of the two every window was truncated, so the logic centred the widest truncated run and set the truncated flag. The logic bench's typed figures of tt, ss, ff and both crossings were generated by tb/typed_figures.py from the blocks runs of the same commit (`signoff sim` at tt, ss and ff, and the two crossing runs) and name them.

The channel's insertion loss between 50 ohm ports, pads excluded, is 2.00 dB at 500 MHz (`tests/channel_check`), and its pulse response agrees with the inverse transform of its S21 within 0.7% of the peak.

The margin estimate follows 8192 bits of each of the 16 slicers outward from the trained instant, in strobe delay at the trained reference and in threshold at the trained delay, to the offset where each bit's noiseless input crosses the slicer threshold. The innermost tenth of each side's crossings is fitted as a Gaussian tail on the Q scale, the noise and jitter of the .noise runs are added to that tail, and each side's dual-Dirac edge is placed at 1e-12. It is an estimate that holds intersymbol interference, the modelled crosstalk and the trimmed thresholds, and leaves out supply noise, the strobe path's and slicers' own noise and jitter, other crosstalk and drift. Its width is that of each slicer around its own instant, so it exceeds the model's eye width, which is the delay-code span that both slicers of a lane pass on one code. doc/plots/bathtub.png shows the worst slicers' scans and fits at tt.

The model's noise and jitter are Gaussian with the sigmas of the .noise runs at the corner. The noise is taken at the slicer input and stops at the slicer's gates, because a clocked slicer has no small-signal operating point, and the jitter is the noise at the strobe receiver's pins divided by the strobe's slew there, so the receiver, delay line and interpolator add none. Both are well under 1 mV and 1 ps, so the model's error-free long run proves no low error rate by itself.

The whole table, open rows included, is in build/signoff/dqslice/spec/table.md after `make signoff`, and the crossed corners' table in build/signoff/crossed/spec/table.md. doc/plots holds the channel loss (channel_loss.png), the lane's eye at tt (eye_tt.png) and the training trace at tt (training_trace.png), each with the script that drew it. The eye and the training trace were drawn by doc/plots/make_plots from the lane and blocks runs at tt of a `signoff run` of commit 8898287, whose circuits the run above keeps and whose figures it repeated, and doc/plots/interp_layout.png from build/layout/interp.gds by doc/plots/interp_layout.py, drawn from the layout with the odd side's dummy select column. doc/plots/bathtub.png was drawn by doc/plots/bathtub.py from the margin scan of a blocks run at tt of commit edf6b24, and doc/plots/flow_routed.png by doc/plots/flow_routed.py from the routed logic of the flow run of commit 7a27ac4, whose configuration the run above repeats.

## Logic through the flow

![routed logic](doc/plots/flow_routed.png)

flow/run.sh puts the logic through the stock OpenROAD flow on sky130hd (`make flow`, and the flow bench of signoff/dqslice.toml) on two threads, repairs it at the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty with a 5% derate early and late, times the routed design at each corner in its own session and prints route_violations, antenna_violations, setup_slack_ns, hold_slack_ns, derate_pct, hold_buffers and the CPU time of each stage. Antennas are repaired after global routing with a 15% ratio margin, ahead of the stock repair passes after detailed routing, and the count of nets still over the ratio at the final check is held at 0 by a row of its own. The reader refuses a slack that is not a finite number, and the timing script lists the unconstrained endpoints, which must all stand in flow/unconstrained.txt with their reasons. flow/constraint.sdc holds clk250, clk62 generated from it on the kit's clock gate, and rclk, asynchronous and crossed only by the FIFO's Gray pointers and the synchronised release of the receive reset. The held receive words take a multicycle hold of two clk250 cycles, one cycle short of the two either side of their clk62 capture, which leaves 231 hold buffers where a same-edge check needed 746. tx_d_o is held to txser's ph2 capture one clk250 cycle after its falling-edge launch, and des24's q0..q3 take the clock-to-output that the des24 deck measured at ss and ff (333 to 360 ps and 171 to 194 ps). rst_ni is released through a synchroniser on clk250. In the clean-clone run of commit 659f2ae the flow gave 0 route violations, 0 antenna nets, a worst setup and hold slack of 0.327 and 0.071 ns and 2 listed unconstrained endpoints (clk62_o and the ZQ comparator's synchroniser input), in 3087 CPU s against a budget of 900, 2424 of them in detailed routing. Side by side with the flow before these repairs, in the same machine state, the repaired flow cost 71% of its CPU time (2822 against 3985 CPU s, signoff sims of commits 963fcef and fe5d9b3). The flow also times the driver's ZQ code from u_zq_update to zq_code_o against the 2 ns that the background update's step condition allows: it misses by 3.40 ns at the slow corner (zq_code_slack_slow_ns) and holds with 0.07 ns at the fast one, which signoff/pending records.

## Interpolator layout

![interp layout](doc/plots/interp_layout.png)

layout/interp.tcl draws the interpolator in Magic from the kit's device generators, with the same devices as cells/interp.spice, and writes build/layout/interp.mag and interp.gds (`make layout`, and every `make build`). The eight mixing units stack in rows with the even input's devices left of the mixing node x and the odd input's devices right of it, as mirror images, so that the wiring loads both inputs alike. Each unit's select inverter sits on the even side, and a dummy metal2 column tied to s mirrors its sb column on the odd side with the same via pads and stubs, so es and os carry 10.60 and 10.56 fF. x runs up the centre in metal2 to the output chain on top, whose clk and clkb branches mirror each other about the x inverter and the keepers, and the input stages and their MIM capacitors sit below the units. The select lines cross the cell in metal4. signoff/interp.toml signs the cell off as an analog block: zero DRC errors in Magic's full rules and in the kit's KLayout deck, an LVS match by netgen, and a deck on the netlist extracted with wire resistance (parasitics = "rc", as in dqslice.toml and crossed.toml) (benches/interp_steps.sp), which drives e and o one tap apart through copies of the delay line's tap stage and the multiplexer's leaves and steps the eight units from one input to the other. The figures below are from the same run.

| Figure | tt | ss | ff | Requirement |
|---|---|---|---|---|
| Area | 1183 um² | | | |
| Extracted wiring capacitance | 186.0 fF | | | |
| Largest delay step between adjacent weights, clk and clkb | 6.38, 6.34 ps | 7.75, 7.73 ps | 5.20, 5.26 ps | at most 25 ps |
| Backward steps, clk and clkb | 0, 0 | 0, 0 | 0, 0 | 0 |
| Span from weight 0 to 8 against the tap delay | 2.8% | 2.1% | 3.2% | within 10% (own row) |
| Delay through e alone minus through o alone, worst of both edges, clk and clkb | 0.46 ps | 0.52 ps | 0.41 ps | at most 1 ps (own row) |

Before the mirror the even path was 2.2 ps slower than the odd one at tt and 2.8 ps at ss, capacitance only, for two reasons. The sb column loaded es alone, and sb came from a minimum inverter that x's swing kicked through the enable gates, which slowed the even pull-up and the odd pull-down. The dummy column balances the loads, and a 0.65 / 0.84 um select inverter holds sb as firmly as tapmux's gates hold s. Wire resistance adds 54 ps to the rising clk edge and 64 ps to the falling one at tt and raises the clock duty by 0.4 to 0.9%. The drawn wiring made the interpolator about 190 ps slower than the schematic at tt and 230 ps at ss, mostly on es, os and x (10.6, 10.3 and 11.1 fF against 2 fF estimated on x alone). Its input stages' PMOS went from 2.6 to 2.75 um and the clock keepers' PMOS from 1 to 0.7 um to bring the clock duty and skew back inside their rows, and doc/design_notes.md keeps each step. The layout fault of signoff/interp.toml (tests/faults/interp_select_via.patch) puts one via stack of every unit at the wrong track and is caught by LVS.

## Registers

The logic is reached through a synchronous register bus at clk62. doc/logic.md gives every field, the status bits and the bring-up steps.

| Address | Name | Access | Content |
|---|---|---|---|
| 0x00 | CTRL | RW | start bring-up, PRBS or mission data, manual scan point, count, clear |
| 0x01 | STATUS | RO | failure bits: time-out, ZQ open, ZQ short, trim at an end, no passing point, truncated window, no strobe, alignment failed |
| 0x02 | STATE | RO | done, busy, last point passed, bring-up step |
| 0x03 | ZQ | RW | ZQ code in use, with override |
| 0x04 | ZQ_PASSES | RO | codes of the passes with swap low and high |
| 0x05 | VREF | RW | reference code in use, with override |
| 0x06 | DLY | RW | delay code and insertion step in use, with override |
| 0x07 | SCAN_POINT | RW | delay code, reference code and insertion step of a manual point |
| 0x08 | SCAN_WORDS | RW | words counted at each scan point |
| 0x09 | TRAIN | RW | reference of the coarse sweep, coarse step, steps to skip |
| 0x0A to 0x0C | WIN_DLY, WIN_VREF, WIN_COARSE | RO | chosen windows |
| 0x0D, 0x0E | SLIP_LO, SLIP_HI | RO | bit slip of each lane |
| 0x0F | INJECT | W1 | error injection, lane mask |
| 0x10 + l | TRIM_l | RW | rising and falling slicer trim codes of lane l, with override |
| 0x18 + l | ERR_l | RO | PRBS errors of lane l |
| 0x20 + l | SCAN_ERR_l | RO | errors of lane l at the last counted point |
| 0x28 | ZQ_UPDATE | RW | background ZQ update enable, lanes whose pins must be high for a step |
| 0x29 | ZQ_PERIOD | RW | interval between background ZQ searches |
| 0x2A | ZQ_UPDATE_STATUS | RO | target code, fault, search running, steps applied |

Bring-up runs ZQ calibration (a 6-bit search with the comparator straight and swapped, the mean of both codes), then a trim search for each of the sixteen slicers on its own decisions with both slicer inputs on the reference, then a coarse delay sweep (run again with the strobe receiver's insertion step when every window touches an end of the range), a reference sweep and a fine delay sweep, each delay change under the receive reset, and last the framing-word alignment of every lane. After bring-up the background ZQ update, once enabled, reruns the ZQ search on the replica leg's own code bus at a programmable interval and moves the driver's code one step at a time toward it, only at clk62 edges where every selected lane's pin is high, so the pull-down legs that change are off. `make zq-temperature` calibrates at one end of the temperature range and measures the pull-down at the other at ss and ff, on transistors, and records the result in doc/zq_temperature.md: 35.6 to 45.3 ohm without the update and 40.0 to 40.5 ohm with it.

## Running it

Run the lane at the typical corner:

```
make lane
```

Run the unit tests, the logic benches and the channel check:

```
make test
```

The test command that CI calls builds everything, runs the tests, runs the whole sign-off of the three configurations and prints the open items:

```
make test && signoff run signoff/interp.toml && signoff run signoff/dqslice.toml && signoff run signoff/crossed.toml && make pending
```

The clean-clone run of commit 659f2ae took 2557 s of wall time and 210.5 CPU minutes on 8 cores, with a load average of up to 13.5 (6.2 on average over 30-second samples) and nothing else running, against 3284 s and 299.9 CPU minutes for the run of commit 3d539f8 before the repairs of the flow, the sweep and the trim tables. The flow took 3087 CPU s on 2 threads against 5231 on 3, the sweep 1117, 1422 and 1188 CPU s at tt, ss and ff against 1195, 1910 and 1325, the lane 828, 821 and 953 against 1319 to 1380, the blocks bench 187, 206 and 247 against 489 to 559, and the three faults 103 s of wall time against 152. That meets the ceiling of 240 CPU minutes, but not the 30-minute mark, and the flow, whose wall time sets the end of the dqslice run, is still over its own budget. A 2-core machine would need about 105 minutes at the same CPU time if the contention of eight simulators fell away there, which leaves little of CI's 120 minutes, so signoff/pending records each budget with its runs. A budget is read together with the load, because the same decks have cost 18 to 25% more CPU time from one run to the next. The bench scripts run no more simulators at once than there are cores, and the lane's simulations go first, because its long transient cannot be split. `make blocks`, `make sweep` and `make lane` run one bench at tt, `bash tb/logic_bench.sh` runs the logic bench and the reset test, and `make plots` redraws the plots from the last runs. `make training-crossings` runs the blocks bench at ff, 125 °C, 1.89 V and at ff, 125 °C, 1.71 V, writes doc/training_crossings.md and regenerates those two corners' typed figures. `make zq-temperature` writes doc/zq_temperature.md, `make trim-tables` compares each slicer's composed trim table with its full per-slicer table at tt, ss and ff in doc/trim_tables.md, `make pin-figures` runs the pin bench (benches/pin.sp, no rows) at tt, ss and ff for the datasheet's pin levels, capacitance, standing currents and strobe power, and `make flow` runs the flow bench's script and redraws the routed plot.

The project needs `signoff`, the sign-off tool installed on the design machines, with ngspice, Magic, Verilator, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, KLayout, a C++17 compiler, Python 3 with matplotlib for the plots, and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make pending` prints.

## What sets this design apart

The strobe pair is made by the same serialiser and driver cells as the data (txser and podtx), fed with the fixed patterns 1010 and 0101, so the strobe leaves the die edge-aligned with the data through identical paths at every corner. In the lane deck these are the instances Xsert, Xpodt, Xserc and Xpodc beside the data's Xserd and Xpodd.

The strobe delay interpolates between an even and an odd tap of the delay line with eight equal units, each driving from exactly one of the two multiplexer outputs (cells tapmux and interp). The total drive is constant, only one multiplexer moves between codes 8c+7 and 8c+8, and its weight passes from 1 to 0 there, so the delay is monotonic in the code by construction.

## How the benches work

sim/lane.py serves as three command benches of signoff/dqslice.toml. As `blocks` it measures the model's tables at the corner (ZQ and pull-down tables, the reference, a trim table for each slicer composed from the one-clock trim deck and that slicer's own offset searched on its own clock at codes 0, 32 and 63, 33 tap delays and one interpolator sweep for both strobe edges, t0 through the transmitter, channel and strobe path, the strobe receiver's insertion step, the through and crosstalk step responses, noise and jitter from .noise runs, and the reference's settling), then runs `build/bin/dqmodel train`, which brings the Verilated logic up on the model and runs 8×10^6 PRBS31 bits on eight lanes, and reads the pull-down at the ZQ code that the logic found. As `sweep` it runs the 256-code delay table for both strobe edges in four stepped segments side by side, with per-code spot runs as a check. Where a fine code step needs longer than the gap between strobe edges (at ss on the drawn interpolator), it steps while one idle strobe edge passes, and the next code is timed on its falling edge first. Both run the ZQ step of bring-up on the model first (`dqmodel zq`) and measure the step, t0 and noise decks at the code it found. As `lane` it measures its own tables, trains on the model, refuses to go on if the tables' ZQ code differs from the trained one, and runs the whole transistor deck benches/lane.sp on the trained codes, with each slicer on its own trim bus and the bench aggressors timed from the data's pad crossing. It compares the des24 bits with the bits sent by a latency search, counts ones on both sides, prints each slicer's threshold, its margin at its own sampling instants and its offset from the eye centre, and compares the transistor eye with the model's waveform for the same patterns and codes. The lane runs 36 whole words, and its energy per bit is the mean of the supply charge of a zero bit and of a one bit (`dqmeas energy`), so it holds at the 50% zero density of a long PRBS31 run whatever the window's density.

The block checks are plain decks (strobe_duty, sarm_resolve, des24_order, txser_order, rxterm, and driver_ron, the driver's pull-down at all 64 ZQ codes), the offset deck trims both slicers of one mismatch sample with the logic's search, and the logic bench (tb/logic_bench.sh) runs the logic on the model with typed figures of each corner and of two fast hot crossings in tests/cases/logic, sweeps the insertion delay over one UI in 50 phases at ff and tt, and runs the Icarus reset test. txser_order writes the driver's pull-up, leg and supply currents, and `build/bin/dqmeas overlap` reads them after each run to print the overlap charge of the worst rising edge and the pre-driver's charge a period and peak current. Every deck that drives the strobe pair parks it differentially from the operating point (DQS_t low, DQS_c high). The duty deck counts the receiver's output edges before the first strobe edge and reads the peak of both strobe pads, and the t0 tables fail when the pads start unparked. The strobe duty deck also runs over 8 fixed-seed mismatch samples at tt and ss.

signoff/crossed.toml runs the short block decks at crossed corners: slow, typical, sf and fs devices at −40 °C and 1.71 V, fast devices at 125 °C and 1.71 V, sf devices at 25 °C and 1.8 V, sf, fs, tt and ff devices at 125 °C and 1.89 V (ff with low and with high passives), and the passives against the devices at ff, −40 °C and ss, 125 °C. The driver's rows hold at all thirteen, and the strobe duty samples run at sf, −40 °C, 1.71 V, where a small-swing deck (strobe_sense) also drives the strobe receiver with ±100 mV. The trim rows there run benches/sarm_trim_range.sp, whose two slicers share one ideal clock, because the per-slicer deck of the table runs costs about five times as much and the trim DAC's range and steps do not depend on the clock (−62.75 to +63.05 mV against −62.74 to +63.06 mV at fs, −40 °C, 1.71 V). The configuration also holds a blocks bench without rows, which only `make training-crossings` runs.

## Open items

signoff/pending lists every row that is not met and every part that is not built yet, each with its reason. The logic bench's worst centring error at ff is missed (80.3 ps against 75), because two delay settings cannot place a truncated window's centre better than about 70 ps there and the two slicers' t0 differ by 26 ps on the drawn interpolator. With the interpolator extracted with wire resistance the slicer clock's duty reads 46.97% at sf, 125 °C, 1.89 V against 47 and 53.21% at fs, −40 °C, 1.71 V against 53, and 53.59% in one of 8 mismatch samples at ss, because resistance lengthens the clock's high time and the two crossings pull the strobe path's duty in opposite directions. No size of the interpolator's input stage holds both ends, so a duty corrector is the fix, and it is not built. Two mismatch samples at ss read a clk to clkb skew of 10.26 and 10.28 ps against 10, which three recorded attempts on the interpolator's wiring and pass gate did not remove, and which the duty corrector will not reduce. At tt the stepped sweep differs from the per-code runs by 0.459 ps against 0.2 at three spot codes, and the sweep's 12 ps time step moves single codes by up to 1.06 ps at ff. The background ZQ update steps a strobe pull-down that is on, because the strobe pair shares the driver's code and always has one pin low, and the driver's code reaches zq_code_o 3.40 ns later than the 2 ns that the step condition allows at the slow corner. The CPU budgets of the flow, the lane, the blocks bench at ff, the sweep at ss and the crossed configuration are missed, and so is the whole run's 30-minute mark.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| layout/ | the Magic script that draws the interpolator |
| flow/ | the OpenROAD flow script, its configuration and the logic's constraints |
| channel/ | the coupled RLGC model of the interposer trace |
| benches/ | ngspice decks of the blocks, the tables, the sweep, the channel and the lane |
| sim/ | the blocks, sweep and lane bench script (lane.py) with its table and sweep modules |
| rtl/, tb/ | the logic, its synthesis script, the reset test, unit benches and the logic bench |
| model/ | the C++ link model around the Verilated logic (dqmodel) |
| measure/, tools/ | C++ measurement code (PRBS31, bit compare, deserialiser sampling, eye, margins, channel pulse check) and dqmeas |
| tests/ | unit tests, the channel check, their inputs and the planted faults (two circuit patches, a logic patch and a layout patch) |
| signoff/ | the configurations, the locked limits and the open items |
| doc/ | the logic guide, design review, design notes, plots and their generators |
