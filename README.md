# DQ slice

This is the data slice of an HBM-style interposer PHY on SKY130. It carries one data bit (DQ) and its forwarded strobe pair (DQS_t, DQS_c) at 1 Gb/s a pin over a 2 mm silicon-interposer trace, on one 1.8 V ±5% supply from −40 to 125 °C. The transmitter serialises four bits with a transmission-gate 4:1 serialiser clocked by four 250 MHz phases and drives the pin with a pseudo-open-drain driver of ZQ-calibrated legs, 40 ohm nominal. The receiver terminates the pin to VDDQ through 60 ohm of kit poly and compares it with a resistor-ladder reference in two StrongARM slicers that fire on the rising and falling edges of the delayed strobe. A 2:4 deserialiser on the divided strobe hands four bits a 250 MHz cycle to the logic.

```
 TX                                          interposer                 RX
 d0..d3 -> txser -> podtx --pad--[ chan: aggressor | DQ | aggressor ]--pad--+--> sarm (rise) --dr--> des24 -> q0..q3, rclk
           ph0..ph3   zq[5:0]                                         rxterm  +--> sarm (fall) --df-->   ^
                                                          vrefdac -> vref ----^                       | clk
 1010 -> txser -> podtx --pad--[ chan: aggressor | DQS_t | DQS_c ]--pad--> dqsamp -> dline -> tapmux -> interp
 0101 -> txser -> podtx --pad--/                          rxterm x2                 33 taps   dly[7:0]   clk, clkb
```

## Results

Every figure below comes from the schematic transistor netlists, since no block is drawn yet. The lane figures come from `signoff run signoff/dqslice.toml` (bench lane) and the block figures from the same run (bench blocks), at each corner. The lane's codes come from a first-cut search in the lane script, described below, because the logic and the model do not exist yet.

| Figure | tt | ss | ff | Requirement |
|---|---|---|---|---|
| PRBS31 bit errors, both aggressors switching | 0 | 0 | 0 | 0 |
| PRBS31 bits compared (ones sent and received) | 152 (74, 74) | 152 (74, 74) | 152 (74, 74) | at least 127 |
| Eye height at the slicer input | 852 mV | 866 mV | 823 mV | at least 350 mV |
| Eye width at the slicer input | 0.98 UI | 0.95 UI | 0.98 UI | at least 0.55 UI |
| Sampling point after the eye centre | 29 ps | −43 ps | 187 ps | |
| Energy per data bit, strobe excluded | 15.1 pJ | 12.9 pJ | 17.5 pJ | stretch goal 20 pJ |
| Driver pull-down at the two-pass ZQ code | 40.2 ohm (code 28) | 40.0 ohm (code 46) | 40.4 ohm (code 16) | 36 to 44 ohm |
| Reference, lowest and highest code | 54.3% and 90.3% | 54.3% and 90.3% | 54.3% and 90.3% | 55% or less, 90% or more, 64 monotonic steps |
| Strobe delay range | 1480 ps | 1927 ps | 1185 ps | at least 1,000 ps |
| Largest strobe delay step, backward steps | 6.4 ps, none | 8.6 ps, none | 5.3 ps, none | at most 25 ps, none |

The eye rows and the strobe delay rows are judged on the extracted interpolator, which is not drawn yet, so these figures hold for the schematic only. The channel's insertion loss between 50 ohm ports, pads excluded, is 2.00 dB at 500 MHz (`tests/channel_check`), and its pulse response agrees with the inverse transform of its S21 within 0.7% of the peak.

The whole table, open rows included, is in build/signoff/dqslice/spec/table.md after `make signoff`. doc/plots holds the channel loss (channel_loss.png) and the lane's eye at tt (eye_tt.png), each with the script that drew it.

## Running it

Run the lane at the typical corner:

```
make lane
```

Run the unit tests and the channel check:

```
make test
```

The test command that CI calls builds everything, runs the tests, runs the whole sign-off and prints the open items (`make check` does the same):

```
make test && signoff run signoff/dqslice.toml && make pending
```

A whole run takes about an hour on 8 cores, most of it in the blocks bench's 256-code delay sweep. `make plots` redraws the channel loss and the eye at tt from the last `make lane` run.

The project needs `signoff`, the sign-off tool installed on the design machines, with ngspice, a C++17 compiler, Python 3 and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make check` prints.

## What sets this design apart

The strobe pair is made by the same serialiser and driver cells as the data (txser and podtx), fed with the fixed patterns 1010 and 0101, so the strobe leaves the die edge-aligned with the data through identical paths at every corner. In the lane deck these are the instances Xsert, Xpodt, Xserc and Xpodc beside the data's Xserd and Xpodd.

The strobe delay interpolates between an even and an odd tap of the delay line with eight equal units, each driving from exactly one of the two multiplexer outputs (cells tapmux and interp). The total drive is constant, only one multiplexer moves between codes 8c+7 and 8c+8, and its weight passes from 1 to 0 there, so the delay is monotonic in the code by construction.

## How the lane bench works

`sim/lane.py` serves as two benches of signoff/dqslice.toml. As `blocks` it measures the pull-down resistance against the ZQ code, runs the two-pass ZQ search with a transistor comparator, sweeps the reference over its 64 codes and the delay over its 256 codes, and measures the strobe offset t0. As `lane` it measures only the reduced tables that the lane needs (the ZQ search, the reference table, 33 tap delays with one interpolator sweep, t0), then runs the whole transistor deck benches/lane.sp: DQ and the strobe pair through two instances of the channel, bench aggressors of other PRBS31 sub-sequences behind 40 ohm on both sides, and PRBS31 started from the state after 10^4 bits. It compares the des24 bits with the bits sent by a latency search and counts ones on both sides, so a dead receiver shows as errors.

Until the logic and the model exist, the lane takes its codes from a first-cut search on the same corner's block tables: the ZQ code from the two-pass search, the reference at the centre of the eye's levels in a short run at code 0, the delay code that puts the sampling point half a UI after the data crossing using t0, and the slicer trim at its zero code. The rows that need the codes found by the logic on the model stay open until then.

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, each with its reason. In short, the logic, the link model, the mismatch bench, the interpolator layout, the OpenROAD flow and the four faults are not built. The lane carries PRBS31 without error at all three corners on the schematic netlists, but its codes do not come from the logic yet, and the eye and delay rows have not been judged on the extracted interpolator.

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| channel/ | the coupled RLGC model of the interposer trace |
| benches/ | ngspice decks of the blocks, the channel and the lane |
| sim/ | the blocks and lane bench script |
| model/, tools/ | C++ measurement code (PRBS31, bit compare, deserialiser sampling, eye, code picks, channel pulse check) |
| tests/ | unit tests, the channel check and their inputs |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | design review, design notes, plots and their generators |
