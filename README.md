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

Every figure below comes from the schematic transistor netlists (no block is drawn yet), at the typical corner, from the run named beside it. The lane's codes come from a first-cut search in the lane script, described below, because the logic and the model do not exist yet.

| Figure | Value | Requirement | Run |
|---|---|---|---|
| PRBS31 bit errors, both aggressors switching | RESULT_ERRORS | 0 | `signoff run`, bench lane, tt (schematic) |
| PRBS31 bits compared | RESULT_BITS | at least 127 | same run |
| Eye height at the slicer input | RESULT_HEIGHT | at least 350 mV (judged on the extracted interpolator, pending) | same run |
| Eye width at the slicer input | RESULT_WIDTH | at least 0.55 UI (judged on the extracted interpolator, pending) | same run |
| Sampling point from the eye centre | RESULT_OFFSET | | same run |
| Energy per data bit, strobe excluded | RESULT_ENERGY | stretch goal 20 pJ | same run |
| Driver pull-down after the two-pass ZQ search | RESULT_RON | 36 to 44 ohm | same run |
| Channel insertion loss at 500 MHz | 2.00 dB | 2 dB (channel model) | `tests/channel_check` |

The whole table at every corner, pending rows included, is in build/signoff/dqslice/spec/table.md after `make signoff`.

## Running it

Run the lane at the typical corner:

```
make lane
```

Run the unit tests and the channel check:

```
make test
```

The test command that CI calls builds everything, runs the tests, runs the whole sign-off and prints the open items:

```
make check
```

The project needs `signoff`, the sign-off tool installed on the design machines, with ngspice, a C++17 compiler, Python 3 and the sky130A kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which `make check` prints.

## What sets this design apart

The strobe pair is made by the same serialiser and driver cells as the data (txser and podtx), fed with the fixed patterns 1010 and 0101, so the strobe leaves the die edge-aligned with the data through identical paths at every corner. In the lane deck these are the instances Xsert, Xpodt, Xserc and Xpodc beside the data's Xserd and Xpodd.

The strobe delay interpolates between an even and an odd tap of the delay line with eight equal units, each driving from exactly one of the two multiplexer outputs (cells tapmux and interp). The total drive is constant, only one multiplexer moves between codes 8c+7 and 8c+8, and its weight passes from 1 to 0 there, so the delay is monotonic in the code by construction.

## How the lane bench works

`sim/lane.py` serves as two benches of signoff/dqslice.toml. As `blocks` it measures the pull-down resistance against the ZQ code, runs the two-pass ZQ search with a transistor comparator, sweeps the reference over its 64 codes and the delay over its 256 codes, and measures the strobe offset t0. As `lane` it measures only the reduced tables that the lane needs (the ZQ search, the reference table, 33 tap delays with one interpolator sweep, t0), then runs the whole transistor deck benches/lane.sp: DQ and the strobe pair through two instances of the channel, bench aggressors of other PRBS31 sub-sequences behind 40 ohm on both sides, and PRBS31 started from the state after 10^4 bits. It compares the des24 bits with the bits sent by a latency search and counts ones on both sides, so a dead receiver shows as errors.

Until the logic and the model exist, the lane takes its codes from a first-cut search on the same corner's block tables: the ZQ code from the two-pass search, the reference at the centre of the eye's levels in a short run at code 0, the delay code that puts the sampling point half a UI after the data crossing using t0, and the slicer trim at its zero code. The rows that need the codes found by the logic on the model stay open until then.

## Open items

signoff/pending lists every row that is not met yet and every part that is not built yet, each with its reason. In short, the logic, the link model, the mismatch bench, the interpolator layout, the OpenROAD flow and the four faults are not built, and the slow and fast corners are not closed.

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
| doc/ | design review, design notes, datasheet plots and their generators |
