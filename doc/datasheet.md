# DQ slice datasheet

The DQ slice is one data bit (DQ) and its forwarded strobe pair (DQS_t, DQS_c) of an HBM-style interposer PHY on SKY130, at 1 Gb/s a pin over a 2 mm silicon-interposer trace. It runs from one 1.8 V ±5% supply over −40 to 125 °C. The logic that drives it serves a byte of eight DQ lanes and one strobe, and it calibrates, trims and trains the slice by itself after a single register write.

The transmitter serialises four bits with a transmission-gate 4:1 serialiser clocked by four 250 MHz phases and drives the pin with a pseudo-open-drain driver of ZQ-calibrated legs, 40 ohm nominal. The strobe pair leaves through copies of the same serialiser and driver, fed with 1010 and 0101, so it is edge-aligned with the data. The receiver terminates the pin to VDDQ through 60 ohm of poly and compares it with a 64-step resistor-ladder reference in two StrongARM slicers, one on each edge of the delayed strobe. The strobe delay is a 33-tap buffer chain, a tap-pair multiplexer and an eight-unit interpolator (256 codes), behind a self-biased receiver amplifier with a selectable insertion step of about half a UI. A 2:4 deserialiser on the divided strobe hands four bits a 250 MHz cycle to the logic.

## Pins and block ports

| Pin | Direction | Function |
|---|---|---|
| DQ | inout | data pin, pseudo-open-drain driver and 60 ohm termination to VDDQ |
| DQS_t, DQS_c | inout | strobe pair, same driver and termination |
| ZQ | analog | external 240 ohm calibration resistor to VDDQ, against which the replica leg pulls down |
| VDDQ, VSS | supply | 1.8 V ±5% |

The analog blocks meet the logic at the following ports. A lane of the byte repeats the DQ blocks, and the strobe blocks serve the byte.

| Block | Ports to the logic | Function |
|---|---|---|
| txser | d0..d3 in, ph0..ph3 in | 4:1 serialiser, d0 first on the pin, d0..d3 captured on ph2 |
| podtx | zq0..zq5 in | driver legs, ZQ code from the logic |
| zqleg | zq0..zq5 in, swap in, cmpp/cmpn out | replica leg against the ZQ resistor, on a code bus of its own, read by a sarm slicer clocked by the logic |
| sarm | trim0..trim5 in, cal in | slicer with a 6-bit offset trim, cal ties both inputs to the reference |
| vrefdac | code0..code5 in | reference from 55% to 90% of VDDQ |
| dqsamp | step in | strobe receiver, step adds the insertion delay |
| tapmux, interp | dly0..dly7 in | strobe delay code, code 0 shortest |
| des24 | q0..q3 out, rclk out, rstb in | 2:4 deserialiser, q0 earliest, launched on rclk falling |

The logic's own ports (top module dq_logic) are listed in doc/logic.md, with their widths for the whole byte and their clock domains. The logic launches d0..d3 on the falling edge of clk250 (ph0), and txser captures them on ph2 one cycle later, so the bits must settle between 2.319 and 5.633 ns after the clk250 rising edge before the launch. des24 launches q0..q3 on the falling edge of rclk, 171 to 360 ps after it at ff and ss (des24_order at commit 1ac677f), and the logic samples them on the rising edge.

## Registers

The registers are 16 bits wide on a synchronous bus at clk62 (clk250 divided by four). doc/logic.md gives every bit field and reset value.

| Address | Name | Access | Content |
|---|---|---|---|
| 0x00 | CTRL | RW | start bring-up, PRBS or mission data, manual scan point, count, clear |
| 0x01 | STATUS | RO | failure bits (below) |
| 0x02 | STATE | RO | done, busy, last point passed, no strobe, bring-up step |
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
| 0x29 | ZQ_PERIOD | RW | interval between background ZQ searches, (N + 1) × 256 clk62 cycles |
| 0x2A | ZQ_UPDATE_STATUS | RO | target code, fault, search running, steps applied |

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | TIMEOUT | a bring-up step made no progress for 1024 clk62 cycles plus SCAN_WORDS |
| 1 | ZQ_OPEN | a ZQ pass ended at code 0 (pin open or shorted to VSS), code 32 kept |
| 2 | ZQ_SHORT | a ZQ pass ended at code 63 (pin shorted to VDDQ), code 32 kept |
| 3 | TRIM_END | a slicer trim ended at code 0 or 63 |
| 4 | NO_PASS | a delay or reference sweep found no passing point |
| 5 | TRUNCATED | every delay window touched an end of the range at both insertion steps |
| 6 | NO_STROBE | no FIFO data within 64 clk62 cycles of a receive reset release |
| 7 | ALIGN_FAIL | a lane matched the framing word at no slip |

## Bring-up

Write CTRL.START after reset. done_o falls at once and rises when bring-up ends, passed or failed, and STATUS then holds the failures. The steps run in this order:

1. ZQ calibration, a 6-bit successive approximation with the comparator straight and then swapped, whose mean is the driver's code.
2. Slicer trim, a 6-bit search for each of the sixteen slicers on its own decisions, with both slicer inputs on the reference.
3. A coarse delay sweep in steps of four codes at a mid reference, run again with the insertion step when every window touches an end of the range.
4. A reference sweep at the centre of the chosen window.
5. A fine delay sweep in single codes around the coarse window.
6. Word alignment on the framing word 0x0F35.

Every delay change happens under the receive reset, which reaches the rclk domain through a synchroniser. Each step is stopped by the time-out of the TIMEOUT bit, and the wait for the FIFO after a receive reset by that of NO_STROBE.

| Wait | Limit | Status bit |
|---|---|---|
| progress of any bring-up step | 1024 clk62 cycles plus SCAN_WORDS | TIMEOUT |
| FIFO data after a receive reset release | 64 clk62 cycles | NO_STROBE |

After bring-up you can set ZQ_UPDATE.ENABLE. The ZQ search then reruns on the replica leg every ZQ_PERIOD, and the driver's code moves one step at a time toward its result, only at clk62 edges where the pin bits of every lane in ZQ_UPDATE.LANES are high, so that the pull-down legs that change are off. `make zq-temperature` calibrated at one end of the temperature range and measured the pull-down at the other on transistors, at ss and ff (doc/zq_temperature.md, commit 1a49c21).

| Calibrated at | Measured at | Without the update | With the update |
|---|---|---|---|
| ss, 125 °C | ss, −40 °C | 35.6 ohm | 40.3 ohm |
| ss, −40 °C | ss, 125 °C | 45.3 ohm | 40.0 ohm |
| ff, −40 °C | ff, 125 °C | 45.0 ohm | 40.5 ohm |
| ff, 125 °C | ff, −40 °C | 36.3 ohm | 40.3 ohm |

## Results

Every figure names the run that made it and what was simulated: the transistors with the drawn interpolator's extracted netlist (capacitance only) and the other blocks from their schematics with junction areas and estimated wire loads, or the link model on tables measured in the same bench run. The figures are from the clean-clone runs of `bash .ci/run` of commits 13bce3d and 3d539f8, which gave the same value in every row but the model's eye height after training (at most 0.06 mV apart), read from build/signoff/*/spec/values.csv. A transient has no device noise, so the lane's error count over 128 bits proves no error rate. The model's rates are estimates with the noise and jitter that it states.

| Figure | Source | tt | ss | ff | Requirement |
|---|---|---|---|---|---|
| PRBS31 errors over bits compared, both aggressors switching | transistors, extracted interpolator (lane) | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 |
| Eye height at the slicer input | transistors, extracted interpolator (lane) | 853 mV | 878 mV | 824 mV | at least 350 mV |
| Eye width at the slicer input | transistors, extracted interpolator (lane) | 0.992 UI | 0.992 UI | 0.995 UI | at least 0.55 UI |
| Driver pull-down at the logic's ZQ code | transistors (blocks) | 40.2 ohm | 40.0 ohm | 40.3 ohm | 36 to 44 ohm |
| Slicer offset after trim, worst of 16 mismatch samples | transistors (offset) | 2.83 mV | −2.20 mV | 4.68 mV | within ±15 mV |
| Strobe delay range, rising edge | transistors, extracted interpolator (sweep) | 1484 ps | 1928 ps | 1189 ps | at least 1000 ps |
| Largest strobe delay step, backward steps | transistors, extracted interpolator (sweep) | 7.5 ps, 0 | 8.5 ps, 0 | 5.9 ps, 0 | at most 25 ps, 0 |
| Reference, lowest and highest code, in 64 monotonic steps | transistors (blocks) | 54.3%, 90.3% | 54.3%, 90.3% | 54.3%, 90.3% | 55% or less, 90% or more |
| Model eye height against the transistors | model and transistors (lane) | 0.23% | 0.21% | 0.04% | within 20% |
| Eye height and width after training, worst of eight lanes, 8×10^6 bits | model (blocks) | 854 mV, 0.96 UI | 879 mV, 0.98 UI | 823 mV, 0.81 UI | |
| Training failures, PRBS errors in 8×10^6 bits | model (blocks) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Width and height at 1e-12, estimate, worst of 16 slicers | model (blocks) | 0.984 UI, 854 mV | 0.987 UI, 879 mV | 0.976 UI, 823 mV | stretch |
| Energy per data bit at 50% zeros, strobe excluded | transistors (lane) | 16.5 pJ | 14.2 pJ | 19.1 pJ | stretch, 20 pJ |

The trained codes (ZQ, reference, delay, insertion step, rising and falling trim) were 22, 31, 167, 0, 32 and 32 at tt, 35, 31, 82, 1, 33 and 33 at ss and 12, 34, 87, 0, 32 and 32 at ff. At ff every delay window was truncated, so the trainer set TRUNCATED and the lane sampled 81.5 ps from the eye centre, inside its ±100 ps row.

The width and height at 1e-12 are estimates. The model follows 8192 bits of each slicer outward from its trained instant, in delay and in threshold, fits the innermost tenth of the points where each bit's noiseless input crosses the threshold as a Gaussian tail on the Q scale, adds the noise (0.09, 0.11 and 0.08 mV at tt, ss and ff) and jitter (0.006, 0.008 and 0.004 ps) of the .noise runs, and places each dual-Dirac edge at 1e-12. They hold intersymbol interference, the modelled crosstalk and the trimmed thresholds, and leave out supply noise, the strobe path's own jitter and drift. doc/plots/bathtub.png shows the scans at tt.

The energy per bit is the supply charge of the DQ serialiser, driver, termination, slicers, reference and deserialiser over a bit, at 1.8 V, 1.71 V and 1.89 V, with the zero and one bits weighed equally. Most of it is the pseudo-open-drain current of a zero through 40 plus 60 ohm.

## Drawn block

The interpolator is the one drawn block (layout/interp.tcl, Magic). Its area is 1183.3 um², and its extracted wiring adds 182.6 fF. It has no DRC error in Magic's full rules or the kit's KLayout deck, and netgen matches it to cells/interp.spice. On the extracted netlist alone its largest step between weights is 6.6, 8.0 and 5.4 ps at tt, ss and ff, none backward, in the same run.

## Logic

The logic goes through the stock OpenROAD flow on sky130hd by flow/run.sh, with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty and a 5% derate early and late. In the run of commit 9b56d9c, and again in the clean-clone run of commit 3d539f8, it has 11,585 cells after synthesis on a die of 597 × 597 um at 40% utilisation, routes with 0 violations, and has a worst setup slack of 0.335 ns and a worst hold slack of 0.072 ns over the two corners. clk62 comes from clk250 through the kit's clock gate, rclk is asynchronous and is crossed only by the FIFO's Gray pointers and synchronisers, and rst_ni is released through a synchroniser on clk250. doc/plots/flow_routed.png shows the routed layout.

## Corners

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.8 V | 25 °C | typical |
| ss | slow | 1.71 V | 125 °C | high resistance and capacitance |
| ff | fast | 1.89 V | −40 °C | low resistance and capacitance |

The short block decks also run at thirteen crossings (signoff/crossed.toml): slow, typical, sf and fs devices at −40 °C and 1.71 V, fast devices at 125 °C and 1.71 V, sf devices at 25 °C and 1.8 V, sf, fs, tt and ff devices at 125 °C and 1.89 V (ff with low and with high passives), and the passives against the devices at ff, −40 °C and ss, 125 °C. The lane, the sweep and the model run at tt, ss and ff only.

## What was not checked

- The lane simulates one DQ bit with two bench aggressors, and the byte's other lanes exist only in the model. Per-bit deskew of the byte is not built.
- The 128-bit lane runs prove no error rate, and the model's width and height at 1e-12 are estimates.
- Only the interpolator is drawn. Every other analog block is a schematic with estimated wire loads.
- No compliance with a memory interface standard is claimed, and the channel is the project's own model.
- Mismatch runs cover the slicer offset and the strobe clock duty. The slicer clock's duty misses its row at sf, 125 °C, 1.89 V (46.58% against 47), and over mismatch samples at sf, 125 °C, 1.89 V and fs, −40 °C, 1.71 V, which no row holds, it leaves 47 to 53%. A duty corrector is not built.
- The logic bench's worst centring error over the insertion phases is 80.3 ps at ff, against 75 ps held by a row of the project's own, because two insertion settings cannot place a truncated window's centre better than about 70 ps there.
- The transistor lane runs no ZQ update, and no lane runs across a temperature change. The strobe pair shares the driver's ZQ code and always has one pin low, so a background step changes a strobe pull-down that is on, and the flow does not hold zq_code_o to the 2 ns that the step condition assumes.
- The logic's routed netlist is timed at the kit's Liberty corners, whose slow corner (1.6 V, 100 °C) is slower than the slice's, and is not simulated with the analog blocks.
