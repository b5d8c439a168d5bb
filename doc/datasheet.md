# DQ slice datasheet

The DQ slice is one data bit (DQ) and its forwarded strobe pair (DQS_t, DQS_c) of an HBM-style interposer PHY on SKY130, at 1 Gb/s a pin over a 2 mm silicon-interposer trace. It runs from one 1.8 V ±5% supply over −40 to 125 °C. The logic that drives it serves a byte of eight DQ lanes and one strobe, and it calibrates, trims and trains the slice by itself after a single register write.

The transmitter serialises four bits with a transmission-gate 4:1 serialiser clocked by four 250 MHz phases and drives the pin with a pseudo-open-drain driver of ZQ-calibrated legs, 40 ohm nominal. The strobe pair leaves through copies of the same serialiser and driver, fed with 1010 and 0101, so it is edge-aligned with the data. The receiver terminates the pin to VDDQ through 60 ohm of poly and compares it with a 64-step resistor-ladder reference in two StrongARM slicers, one on each edge of the delayed strobe. The strobe delay is a 33-tap buffer chain, a tap-pair multiplexer and an eight-unit interpolator (256 codes), behind a self-biased receiver amplifier with a selectable insertion step of about half a UI. A 2:4 deserialiser on the divided strobe hands four bits a 250 MHz cycle to the logic.

```
 transmit die                                   interposer       receive die
 tx_gear --d0..d3--> txser --> podtx --DQ-----[ 2 mm trace ]--+-- rxterm
                                                               +--> sarm, rising  --dr--+
                                                               +--> sarm, falling --df--+--> des24 --q0..q3, rclk--> rx_fifo
                                               vrefdac --vref--> both sarm
 1010 -------------> txser --> podtx --DQS_t--[ 2 mm trace ]--+-- rxterm
 0101 -------------> txser --> podtx --DQS_c--[ 2 mm trace ]--+-- rxterm
                                                               +--> dqsamp --> dline --> tapmux --> interp --clk, clkb--> sarm, des24
 ph0..ph3 from the clock source to every txser
```

## Pins and block ports

| Pin | Direction | Function |
|---|---|---|
| DQ | inout | data pin, pseudo-open-drain driver and 60 ohm termination to VDDQ |
| DQS_t, DQS_c | inout | strobe pair, same driver and termination |
| ZQ | analog | external 240 ohm calibration resistor to VDDQ, against which the replica leg pulls down |
| VDDQ, VSS | supply | 1.8 V ±5% |

The analog blocks meet the logic at the following ports. A lane of the byte repeats the DQ blocks. The strobe blocks are sized for one lane's load (its two slicers and des24). With a byte's eight lanes on clk and clkb the slicer clock fails its duty and skew rows, and the byte's strobe clock distribution is not built.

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

The logic's own ports (top module dq_logic) are listed in doc/logic.md, with their widths for the whole byte and their clock domains. The logic launches d0..d3 on the falling edge of clk250 (ph0), and txser captures them on ph2 one cycle later, so the bits must settle between 2.319 and 5.633 ns after the clk250 rising edge before the launch. These two figures come from the setup and hold of txser's sky130_fd_sc_hd__dfxtp_1 capture flops and the delay of its sky130_fd_sc_hd__buf_2 clock buffer in the kit's sky130_fd_sc_hd Liberty at ss_100C_1v60 and ff_n40C_1v95, as flow/constraint.sdc lists them, and they hold only while ph2 rises 2 ns after clk250 at the logic's pin. des24 launches q0..q3 on the falling edge of rclk, 171 to 360 ps after it at ff and ss (des24_order at commit 1ac677f), and the logic samples them on the rising edge.

### Pin characteristics

The driver and the termination of every pin are always on. The slice has no output enable and no termination control, so a pin is never left floating. An idle data pin is held high by sending ones (tx_data_i all ones in mission mode), which leaves no current in its termination. While ph0..ph3 run, the strobe pair toggles every UI and one of its pins is always low.

The pin bench (benches/pin.sp, a bench of signoff/dqslice.toml without rows) drives the data pin at the ZQ code of its own search through the channel model into the far-end termination and both slicers, with the neighbours held high behind 40 ohm. It takes each capacitance from the imaginary part of the pad's admittance at 500 MHz, with the pad held at the level by a source. The capacitances leave out the channel model's 200 fF of pad and ESD capacitance at each end, which every figure through the channel includes. The table gives signoff sims of the pin, rxterm and txser_order benches at commit 985ddb6. `make pin-figures` reruns the pin bench at tt, ss and ff.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Termination, pin at 0.95 V and at 1.35 V | 60.0 ohm | 70.0 ohm | 51.2 ohm | rxterm |
| ZQ code of the bench's search | 22 | 35 | 12 | pin |
| High level at both ends | 1.800 V | 1.710 V | 1.890 V | pin |
| Low level at the driver's pad | 0.574 V | 0.503 V | 0.649 V | pin |
| Low level at the far end (slicer input) | 0.943 V | 0.829 V | 1.066 V | pin |
| Swing at the driver's pad | 1.226 V | 1.207 V | 1.241 V | pin |
| Swing at the far end | 0.857 V | 0.881 V | 0.824 V | pin |
| Pad rise and fall time, 20 to 80% | 78.5, 26.8 ps | 92.2, 32.8 ps | 58.0, 21.9 ps | txser_order |
| Highest pad voltage | 1.842 V | 1.754 V | 1.928 V | txser_order |
| Driver capacitance, output high, pad at VDDQ | 773 fF | 917 fF | 684 fF | pin |
| Driver capacitance, output low, pad at its low level | 452 fF | 450 fF | 423 fF | pin |
| Receiver capacitance (termination and both slicer inputs), pad at VDDQ | 190 fF | 203 fF | 180 fF | pin |
| Receiver capacitance, pad at the far-end low level | 176 fF | 178 fF | 172 fF | pin |

The far-end low level sits well above the driver's because the channel model's 2 mm trace has about 26 ohm of DC resistance in series with the driver.

### Clock phases ph0..ph3

ph0 is clk250 itself, and ph1 to ph3 follow it at 1, 2 and 3 ns. Window k of txser is open while ph(k) is high and ph(k+1) is low, so the rising edges set the bit boundaries, and an error in a phase moves a boundary by the same amount. The four capture flops take the word on ph2.

| Item | Requirement | Basis |
|---|---|---|
| Frequency | 250 MHz, that of clk250_i | the logic and the windows share one clock |
| Spacing | 1 ns between successive rising edges, ph0, ph1, ph2, ph3 in that order | one bit a window |
| Spacing tolerance | every interval between successive rising edges within 1 ns ± 17 ps | txser_order at commit 985ddb6 gave bit widths of 992.9 to 1006.8 ps at tt, 996.1 to 1003.9 ps at ss and 996.4 to 1003.3 ps at ff with exact phases, against 1000 ± 25 ps |
| ph2 against the logic's clk250 | rising 2 ns after clk250 at the logic's pin | the tx_d_o window above; any skew comes out of the flow's slack on tx_d_o |
| High time | more than 1 ns and less than 3 ns | a window needs ph(k) still high and ph(k+1) still low; only 2 ns (50%) was simulated |
| Edges | 50 ps ramps behind 50 ohm, as in every bench | slower edges were not simulated |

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

Bring-up takes the following time on the model, from the START write to done_o, in the logic bench's bring-up cases on the typed figures of the blocks runs of commit 8db32c7 (`build/bin/logic_bench tests/cases/logic bringup_` at commit 985ddb6). The bench sets SCAN_WORDS to 64.

| Corner | clk62 cycles | Time | Status |
|---|---|---|---|
| tt | 27178 | 434.8 us | 0x0000 |
| ss | 29788 | 476.6 us | 0x0000 |
| ff | 33880 | 542.1 us | 0x0020 (TRUNCATED) |

The sweeps take most of it, and each counted point takes SCAN_WORDS words. At tt they counted 297 points (64 coarse, 64 reference and 169 fine), so the reset value of 256 adds about 57,000 cycles there, which gives an estimate of about 84,000 clk62 cycles (1.35 ms). That case was not run.

After bring-up you can set ZQ_UPDATE.ENABLE. The ZQ search then reruns on the replica leg every ZQ_PERIOD, and the driver's code moves one step at a time toward its result, only at clk62 edges where the pin bits of every lane in ZQ_UPDATE.LANES are high, so that the pull-down legs that change are off. `make zq-temperature` calibrated at one end of the temperature range and measured the pull-down at the other on transistors, at ss and ff (doc/zq_temperature.md, commit 1a49c21).

| Calibrated at | Measured at | Without the update | With the update |
|---|---|---|---|
| ss, 125 °C | ss, −40 °C | 35.6 ohm | 40.3 ohm |
| ss, −40 °C | ss, 125 °C | 45.3 ohm | 40.0 ohm |
| ff, −40 °C | ff, 125 °C | 45.0 ohm | 40.5 ohm |
| ff, 125 °C | ff, −40 °C | 36.3 ohm | 40.3 ohm |

### Retraining

You can run bring-up again at any time, and traffic stops while it runs. To retrain only the reference and the delay, set TRAIN bits 12 (skip ZQ) and 13 (skip trim), keeping its other fields, and write CTRL.START. Word alignment runs again unless TRAIN bit 15 is set, and you need it after any delay change, because every receive reset moves the word boundary.

### Latency

The transmit latency follows from the logic and txser. The clk62 rising edge that takes tx_data_i (or a PRBS word) into the logic is followed two clk250 cycles later by tx_gear's load, and bit 0 leaves txser when its window opens at the next clk62 rising edge. The receive latency is the rest of the round trip that the logic bench's mission_words case measures on the model at tt (`build/bin/logic_bench tests/cases/logic mission_words` at commit 985ddb6). The case sets tx_data_i just after one clk62 edge, reads rx_data_o just after another, and finds each word 7 edges after it was set. rx_data_o therefore changes to a word 6 clk62 cycles after the edge that takes it from tx_data_i, and you can take it at the edge after that.

| Path | Latency | Source |
|---|---|---|
| tx_data_i taken at clk62, to the opening of bit 0's window in txser | 4 clk250 cycles (16 UI), exactly | rtl/dq_logic.sv, rtl/tx_gear.sv and txser's windows |
| Window opening to the driver's pad | 566, 734 and 442 ps at tt, ss and ff | pad_delay_ps of the blocks runs of commit 8db32c7 |
| Window opening to the far end, mid-level crossing | 593, 755 and 467 ps at tt, ss and ff | txser_order at commit 985ddb6 |
| tx_data_i taken at clk62, to rx_data_o holding the same word after alignment | 6 clk62 cycles (24 clk250 cycles, 96 UI) at tt | logic bench, mission_words |
| Window opening to rx_data_o | 5 clk62 cycles (20 clk250 cycles, 80 UI) at tt, about 79.4 UI from the far-end pin | the rows above |

The receive latency holds the strobe path's insertion delay, the trained delay code, des24's two ranks, the FIFO with its two-flop pointer synchroniser, and rx_gear's hand-over into clk62 with the bit slip. It is fixed between receive resets. The round trip was measured at tt only.

### Skew that training covers

The strobe leaves through the same serialiser and driver as the data, so the two are edge-aligned at the transmit pins. The strobe path's insertion delay (t0 at code 0) is longer than the data's path, and the trainer can place the sampling instant anywhere over the delay range plus the insertion step. That span exceeds one UI at every corner, so any static skew between DQ and DQS at the pins is trained out modulo one UI, and word alignment takes up whole bits (slips 0 to 15).

| Figure, rising clock | tt | ss | ff | Source |
|---|---|---|---|---|
| t0, transmit bit boundary to the slicer's sampling instant at code 0 | 2127 ps | 2802 ps | 1642 ps | blocks runs of commit 8db32c7 |
| Delay range | 1484 ps | 1928 ps | 1189 ps | sweep, clean-clone run of commit 659f2ae |
| Insertion step | 642 ps | 838 ps | 489 ps | blocks runs of commit 8db32c7 |
| Span of the sampling instant | 2126 ps | 2766 ps | 1678 ps | range plus step |

At ff the span leaves every window truncated at some insertion phases, and the logic bench's worst centring error there is 80.3 ps (What was not checked). The eight lanes of a byte share one delay code (dly_o), so skew between the lanes of a byte is not trained. It narrows the byte's joint window by the same amount.

## Results

Every figure names the run that made it and what was simulated: the transistors with the drawn interpolator's netlist extracted with wire resistance and the other blocks from their schematics with junction areas and estimated wire loads, or the link model on tables measured in the same bench run. The figures are from the clean-clone run of `bash .ci/run` of commit 659f2ae, read from build/signoff/*/spec/values.csv. A transient has no device noise, so the lane's error count over 128 bits proves no error rate. The model's rates are estimates with the noise and jitter that it states.

| Figure | Source | tt | ss | ff | Requirement |
|---|---|---|---|---|---|
| PRBS31 errors over bits compared, both aggressors switching | transistors, extracted interpolator (lane) | 0 in 128 | 0 in 128 | 0 in 128 | 0 in at least 127 |
| Eye height at the slicer input | transistors, extracted interpolator (lane) | 853 mV | 879 mV | 820 mV | at least 350 mV |
| Eye width at the slicer input | transistors, extracted interpolator (lane) | 0.992 UI | 0.992 UI | 0.995 UI | at least 0.55 UI |
| Driver pull-down at the logic's ZQ code | transistors (blocks) | 40.2 ohm | 40.0 ohm | 40.3 ohm | 36 to 44 ohm |
| Slicer offset after trim, worst of 16 mismatch samples | transistors (offset) | 2.83 mV | −2.20 mV | 4.68 mV | within ±15 mV |
| Strobe delay range, rising edge | transistors, extracted interpolator (sweep) | 1484 ps | 1928 ps | 1189 ps | at least 1000 ps |
| Largest strobe delay step, backward steps | transistors, extracted interpolator (sweep) | 7.2 ps, 0 | 8.5 ps, 0 | 5.8 ps, 0 | at most 25 ps, 0 |
| Reference, lowest and highest code, in 64 monotonic steps | transistors (blocks) | 54.3%, 90.3% | 54.3%, 90.3% | 54.3%, 90.3% | 55% or less, 90% or more |
| Model eye height against the transistors | model and transistors (lane) | 0.28% | 0.15% | 0.42% | within 20% |
| Eye height and width after training, worst of eight lanes, 8×10^6 bits | model (blocks) | 854 mV, 0.97 UI | 879 mV, 0.97 UI | 822 mV, 0.88 UI | |
| Training failures, PRBS errors in 8×10^6 bits | model (blocks) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| Width and height at 1e-12, estimate, worst of 16 slicers | model (blocks) | 0.984 UI, 854 mV | 0.987 UI, 879 mV | 0.976 UI, 822 mV | stretch |
| Energy per data bit at 50% zeros, strobe excluded | transistors (lane) | 16.5 pJ | 14.2 pJ | 19.1 pJ | stretch, 20 pJ |

The trained codes (ZQ, reference, delay, insertion step, rising and falling trim) were 22, 31, 157, 0, 32 and 32 at tt, 35, 31, 186, 0, 33 and 33 at ss and 12, 34, 160, 1, 32 and 32 at ff. At ff every delay window without the insertion step touched an end of the range, so the trainer took the step, and the lane's rising slicer sampled 35.9 ps before the eye centre, inside its ±100 ps row.

The width and height at 1e-12 are estimates. The model follows 8192 bits of each slicer outward from its trained instant, in delay and in threshold, fits the innermost tenth of the points where each bit's noiseless input crosses the threshold as a Gaussian tail on the Q scale, adds the noise (0.09, 0.11 and 0.08 mV at tt, ss and ff) and jitter (0.006, 0.008 and 0.004 ps) of the .noise runs, and places each dual-Dirac edge at 1e-12. They hold intersymbol interference, the modelled crosstalk and the trimmed thresholds, and leave out supply noise, the strobe path's own jitter and drift. doc/plots/bathtub.png shows the scans at tt.

The energy per bit is the supply charge of the DQ serialiser, driver, termination, slicers, reference and deserialiser over a bit, at 1.8 V, 1.71 V and 1.89 V, with the zero and one bits weighed equally. Most of it is the pseudo-open-drain current of a zero through 40 plus 60 ohm.

### Power

A data lane's power at 1 Gb/s is its energy per bit above. The strobe's power comes from the pin bench, which runs both strobe serialisers and drivers into the channel model and their far-end terminations, and the strobe receive path behind them (receiver, delay line at code 128, multiplexer and the drawn interpolator, extracted with capacitance only) with both slicers and des24 as its load. It averages each supply over four periods (8 ns) after 8 ns of settling. The byte adds eight lanes and the strobe. The logic's power was not simulated.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| Data lane, 50% zeros | 16.5 mW | 14.2 mW | 19.1 mW | lane, clean-clone run of commit 659f2ae |
| Strobe pair, serialisers and drivers | 6.1 mW | 6.3 mW | 6.1 mW | pin, commits 985ddb6 and 07bcd57 |
| Strobe pair, far-end terminations | 25.7 mW | 21.7 mW | 30.1 mW | pin, commits 985ddb6 and 07bcd57 |
| Strobe receive path | 3.1 mW | 2.8 mW | 3.7 mW | pin, commit 07bcd57 |
| Byte, eight lanes and the strobe, strobe receive path at one lane's load | 167 mW | 144 mW | 193 mW | sum of the rows above |
| Byte, per data bit, strobe receive path at one lane's load | 20.9 pJ | 18.0 pJ | 24.1 pJ | sum of the rows above |

Some parts draw current whether or not the pins switch. The pin bench gives these standing currents, each block on a supply of its own. With every data pin sending ones, the byte still spends the strobe's power and these currents, and the slice has no power-down to remove them. The currents come from the pin bench at commit 985ddb6.

| Standing current | tt | ss | ff |
|---|---|---|---|
| A data pin held low (driver, channel and termination) | 14.29 mA | 12.60 mA | 16.11 mA |
| A data pin held high | 0.07 uA | 1.40 uA | 0.01 uA |
| Reference ladder at code 28 | 0.41 mA | 0.33 mA | 0.50 mA |
| Strobe receiver bias, inputs at VDDQ and 0.4 VDDQ | 0.44 mA | 0.34 mA | 0.56 mA |
| ZQ replica leg, divider and 240 ohm resistor at the searched code | 3.92 mA | 3.70 mA | 4.15 mA |

## Drawn block

The interpolator is the one drawn block (layout/interp.tcl, Magic). Its area is 1183.3 um², and its extracted wiring adds 186.0 fF. It is extracted with wire resistance wherever it is simulated. It has no DRC error in Magic's full rules or the kit's KLayout deck, and netgen matches it to cells/interp.spice. On the extracted netlist alone its largest step between weights is 6.4, 7.8 and 5.3 ps at tt, ss and ff, none backward, and the delay through its even input differs from that through its odd input by at most 0.46, 0.52 and 0.41 ps, in the same run.

## Logic

The logic goes through the stock OpenROAD flow on sky130hd by flow/run.sh, with the kit's ss_100C_1v60 and ff_n40C_1v95 Liberty and a 5% derate early and late. In the clean-clone run of commit 659f2ae it routes on a die of 597 × 597 um at 40% utilisation with 0 violations and 0 nets over the antenna ratio, and has a worst setup slack of 0.327 ns and a worst hold slack of 0.071 ns over the two corners, with 231 hold buffers. clk62 comes from clk250 through the kit's clock gate, rclk is asynchronous and is crossed only by the FIFO's Gray pointers and synchronisers, and rst_ni is released through a synchroniser on clk250. doc/plots/flow_routed.png shows the routed layout.

## Corners

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.8 V | 25 °C | typical |
| ss | slow | 1.71 V | 125 °C | high resistance and capacitance |
| ff | fast | 1.89 V | −40 °C | low resistance and capacitance |

The short block decks also run at thirteen crossings (signoff/crossed.toml): slow, typical, sf and fs devices at −40 °C and 1.71 V, fast devices at 125 °C and 1.71 V, sf devices at 25 °C and 1.8 V, sf, fs, tt and ff devices at 125 °C and 1.89 V (ff with low and with high passives), and the passives against the devices at ff, −40 °C and ss, 125 °C. The lane, the sweep and the model run at tt, ss and ff only.

## What was not checked

- The lane simulates one DQ bit with two bench aggressors, and the byte's other lanes exist only in the model. Per-bit deskew of the byte is not built. The strobe path was simulated with one lane's load only, and with eight lanes on its clocks it fails its duty and skew rows.
- The 128-bit lane runs prove no error rate, and the model's width and height at 1e-12 are estimates.
- Only the interpolator is drawn. Every other analog block is a schematic with estimated wire loads.
- No compliance with a memory interface standard is claimed, and the channel is the project's own model.
- Mismatch runs cover the slicer offset and the strobe clock duty. The slicer clock's duty misses its row at sf, 125 °C, 1.89 V (46.58% against 47), and over mismatch samples at sf, 125 °C, 1.89 V and fs, −40 °C, 1.71 V, which no row holds, it leaves 47 to 53%. A duty corrector is not built.
- The logic bench's worst centring error over the insertion phases is 80.3 ps at ff, against 75 ps held by a row of the project's own, because two insertion settings cannot place a truncated window's centre better than about 70 ps there.
- The transistor lane runs no ZQ update, and no lane runs across a temperature change. The strobe pair shares the driver's ZQ code and always has one pin low, so a background step changes a strobe pull-down that is on, and the flow does not hold zq_code_o to the 2 ns that the step condition assumes.
- The logic's routed netlist is timed at the kit's Liberty corners, whose slow corner (1.6 V, 100 °C) is slower than the slice's, and is not simulated with the analog blocks.
- The drift that a trained point tolerates in temperature and supply was not measured, so no retraining interval is given.
- The pin capacitances leave out the pad and ESD structures, which exist only as the channel model's 200 fF at each end.
- The round-trip latency was measured at tt only, and the bring-up time at SCAN_WORDS = 64 only.
- The phase tolerance of ph0..ph3 rests on the bit widths at tt, ss and ff with exact phases. No run moved a phase, and the crossed corners, where the widths spread more, were not read for it.
