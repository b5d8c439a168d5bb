# DQ logic

The logic drives one byte of the slice: eight DQ lanes and their strobe. It serialises 16-bit words into the txser inputs, takes the des24 outputs back through an asynchronous FIFO, checks PRBS31 on every lane, and runs the bring-up that calibrates the driver, trims the slicers and trains the reference and the strobe delay. The top module is `dq_logic` in rtl/dq_logic.sv, with one module a file below it.

| Module | Function |
|---|---|
| dq_logic | top, clock divider, code selection and data muxes |
| prbs31_gen | word-parallel PRBS31 of one lane, 16 cycle-and-add networks |
| prbs31_chk | self-synchronising checker of one lane, error count a word |
| tx_gear | 16:4 at clk250, bit 0 first on the pin |
| rx_fifo | 8-entry FIFO from rclk to clk250 with Gray pointers |
| rx_gear | 4:16 into clk62, bit slip for word alignment |
| eyescan | applies a delay and reference point and counts errors over a set number of words |
| bringup | sequencer: ZQ, slicer trim, reference and strobe training, word alignment, and the background ZQ search |
| zq_update | interval timer of the background ZQ search, and the driver's code, moved one step at a time |
| regs | register block on the clk62 bus |
| sync2 | two-flop synchroniser, the only crossing primitive |

## Clocks

clk62 is clk250 divided by four. The kit's clock gate (`u_clk62_gate`, sky130_fd_sc_hd__dlclkp_4) passes one clk250 pulse in four from a one-hot phase ring, so clk62 rises with a clk250 rising edge, stays high for 2 ns and reaches its flops through one cell more than clk250 does. It also drives clk62_o. The register bus, the PRBS generator and checker, bring-up and the word ports all run on it. tx_gear loads a word two clk250 cycles after the clk62 rising edge, and rx_gear hands a word over two clk250 cycles before it, so both hand-offs have two clk250 periods of margin. rclk is asynchronous to both. Every signal that crosses into or out of the rclk domain passes a `sync2` instance: the FIFO write pointer (Gray code), and the release of the receive reset into the FIFO write side. The ZQ comparator output passes one as well.

For timing, declare clk62 as a clock generated from clk250_i at the gate's GCLK pin, with the edges 1, 2 and 9 of clk250, and rclk_i as a 250 MHz clock asynchronous to both. The paths from rclk into the clk250 domain end at the first flop of a `sync2` (`meta_q`) or at the FIFO read data, which the Gray pointer keeps stable for at least two clk250 cycles before it is read, so one clk250 period of maximum delay covers both. rx_q_i is sampled on rclk rising and launched by des24 on rclk falling. zq_cmp_i is asynchronous.

tx_gear launches tx_d_o from a rank of flops on clk250 falling, half a clk250 cycle after its nibble register, and txser captures the bits on ph2 one cycle later, 6 ns after the clk250 rising edge before the launch. The bits must settle by 5.633 ns after that edge and hold until 2.319 ns after it, at the logic's clk250 pin. These figures come from the setup and hold of txser's sky130_fd_sc_hd__dfxtp_1 capture flops and the delay of its sky130_fd_sc_hd__buf_2 clock buffer at the kit's slow and fast Liberty corners, as flow/constraint.sdc lists them. The rank adds one clk250 cycle to the transmit latency.

rst_ni is asserted asynchronously at every flop, and its release passes a `sync2` on clk250 (`u_reset_sync`) first. Its output resets every clk250 and clk62 flop and the rclk synchroniser of the receive reset. The phase ring leaves reset with it and the clk62 gate stays shut meanwhile, so the first clk62 edge comes two clk250 cycles after the release. Every release but the synchroniser's own is timed for recovery, the clk62 flops' against those two cycles, and every clk250 flop's for removal too. The clk62 flops have no clk62 edge near the release for a removal check to guard.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk250_i | in | 1 | 250 MHz, the serialiser's ph0 |
| rst_ni | in | 1 | asynchronous reset, active low, released through a two-flop synchroniser on clk250 |
| clk62_o | out | 1 | word clock, one clk250 pulse in four (high for 2 ns); the register bus and tx_data_i/rx_data_o are synchronous to its rising edge |
| tx_d_o | out | 4*Lanes | lane l drives txser d0..d3 from bits [4l+0]..[4l+3]; d0 is first on the pin; launched on clk250 falling, settled from 2.319 to 5.633 ns after the clk250 rising edge before the launch, for txser's ph2 capture one cycle later |
| rclk_i | in | 1 | divided strobe from des24 (one for the byte), asynchronous to clk250 |
| rx_q_i | in | 4*Lanes | lane l: des24 q0..q3 at [4l+0]..[4l+3], q0 earliest in time; launched by des24 on rclk falling and sampled on rclk rising. q0 and q2 come from the rising slicer, q1 and q3 from the falling slicer |
| rx_rst_no | out | 1 | receive reset to des24 rstb and the FIFO write side, active low; asserted while the strobe delay changes |
| zq_code_o | out | 6 | driver ZQ code to podtx (shared by the byte) |
| zq_replica_code_o | out | 6 | ZQ code of the replica leg (zqleg), which the searches drive |
| zq_swap_o | out | 1 | zqleg input swap |
| zq_clk_o | out | 1 | clock of the ZQ comparator, one rising edge per decision |
| zq_cmp_i | in | 1 | ZQ comparator output; the replica code must rise when (zq_cmp_i XOR zq_swap_o) = 1 |
| cal_o | out | 1 | slicer input select; 1 ties both slicer inputs to the reference for the trim search |
| trim_o | out | 12*Lanes | slicer s trim code at [6s+5:6s]; s = 2l is lane l's rising slicer, s = 2l+1 its falling slicer. Code 32 is about zero offset, and a higher code raises the threshold |
| vref_o | out | 6 | reference code (byte-wide), code 0 lowest |
| dly_o | out | 9 | strobe delay (byte-wide): [7:0] delay code to tapmux, code 0 shortest; [8] insertion step to the strobe receiver's `step` port, 1 adds about half a UI |
| tx_data_i | in | 16*Lanes | mission words, lane l at [16l+15:16l], bit 0 first on the pin |
| rx_data_o | out | 16*Lanes | received words after word alignment, same bit order |
| reg_addr_i | in | 6 | register address |
| reg_wdata_i | in | 16 | write data |
| reg_we_i | in | 1 | write strobe, one clk62 cycle |
| reg_rdata_o | out | 16 | read data of reg_addr_i, registered (valid the clk62 cycle after the address) |
| done_o | out | 1 | bring-up finished (pass or fail) |
| status_o | out | 16 | failure status bits, as the STATUS register |

`Lanes` is a parameter of dq_logic (default 8, at most 8, because the register map holds eight lanes). A port that is not listed is not there. In a Verilator harness you must raise rst_ni and give clk250_i two rising edges before you drop it, because Verilator starts every input and flop at 0 and the asynchronous reset acts on the synchroniser output's falling edge only.

## Register map

Registers are 16 bits wide on the clk62 bus. A write takes effect at the clk62 edge that samples reg_we_i. Read data is registered, so reg_rdata_o holds the register at reg_addr_i one clk62 cycle later. Unused bits and unused addresses read 0. Bits marked W1 act on a write of 1 and read 0.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | RW | [0] START (W1) starts bring-up. [1] MISSION: 0 sends PRBS31, 1 sends tx_data_i. [2] MANUAL: the delay and reference come from SCAN_POINT. [3] COUNT (W1) counts SCAN_WORDS words at the present point. [4] CLEAR (W1) clears every ERR register | 0x0000 |
| 0x01 | STATUS | RO | failure bits, listed below (the same as status_o) | 0x0000 |
| 0x02 | STATE | RO | [0] done. [1] bring-up busy. [2] eye scan busy. [3] PASS, the last counted point had no error on any lane. [4] NO_STROBE, the FIFO delivered no data after the last receive reset. [11:8] bring-up step (listed below) | 0x0000 |
| 0x03 | ZQ | RW | [5:0] ZQ code in use. [15] override. A write with [15] set drives zq_code_o from [5:0] while bring-up is idle, and a write with [15] clear returns to the bring-up code | 0x0020 |
| 0x04 | ZQ_PASSES | RO | [5:0] code of the pass with swap low. [13:8] code of the pass with swap high | 0x2020 |
| 0x05 | VREF | RW | [5:0] reference code in use. [15] override, as ZQ | 0x001C |
| 0x06 | DLY | RW | [7:0] delay code and [8] insertion step in use. [15] override, as ZQ | 0x0000 |
| 0x07 | SCAN_POINT | RW | [7:0] delay code, [13:8] reference code and [14] insertion step used while MANUAL is set | 0x1C00 |
| 0x08 | SCAN_WORDS | RW | [15:0] words counted at each point, by bring-up and by COUNT (0 counts one word) | 0x0100 |
| 0x09 | TRAIN | RW | [5:0] reference code of the coarse delay sweep. [9:8] coarse step, 4 codes shifted left by this value (4, 8, 16 or 32). [12] skip ZQ. [13] skip trim. [14] skip training. [15] skip word alignment. A skipped step keeps its present codes | 0x001C |
| 0x0A | WIN_DLY | RO | [7:0] first and [15:8] last delay code of the chosen fine window, at the insertion step in DLY[8] | 0x0000 |
| 0x0B | WIN_VREF | RO | [5:0] lowest and [13:8] highest reference code of the chosen passing range | 0x0000 |
| 0x0C | WIN_COARSE | RO | [7:0] first and [15:8] last delay code of the chosen coarse window, at the insertion step in DLY[8] | 0x0000 |
| 0x0D | SLIP_LO | RO | bit slip of lanes 0 to 3, four bits a lane, lane 0 at [3:0] | 0x0000 |
| 0x0E | SLIP_HI | RO | bit slip of lanes 4 to 7, lane 4 at [3:0] | 0x0000 |
| 0x0F | INJECT | W1 | [7:0] lane mask. Each lane set inverts bit 0 of its next PRBS word | 0x0000 |
| 0x10 + l | TRIM_l | RW | [5:0] rising slicer and [13:8] falling slicer code of lane l. [15] override of both, as ZQ | 0x2020 |
| 0x18 + l | ERR_l | RO | PRBS errors of lane l since the last CLEAR or START, saturating at 0xFFFF | 0x0000 |
| 0x20 + l | SCAN_ERR_l | RO | errors of lane l at the last counted point, saturating at 0xFFFF | 0x0000 |
| 0x28 | ZQ_UPDATE | RW | [0] ENABLE runs the background ZQ update. [15:8] LANES, the lanes whose pins must be high for a step of the driver's code (lane l at bit 8 + l) | 0xFF00 |
| 0x29 | ZQ_PERIOD | RW | [11:0] interval between background searches, in units of 256 clk62 cycles, less one | 0x00F4 |
| 0x2A | ZQ_UPDATE_STATUS | RO | [5:0] target, the code of the last background search. [6] FAULT, the last search ended at code 0 or 63 with no comparator change. [7] a search is running. [15:8] steps of the driver's code since reset, saturating at 255 | 0x0020 |

The reset reference code 28 is about 70% of VDDQ, the middle of the levels of a 40 ohm driver into 60 ohm of termination to VDDQ (0.4 VDDQ and VDDQ).

### Status bits

| Bit | Name | Set when | Bring-up |
|---|---|---|---|
| 0 | TIMEOUT | a bring-up step made no progress for 1024 clk62 cycles plus SCAN_WORDS | stops |
| 1 | ZQ_OPEN | a ZQ pass ended at code 0 because every decision lowered the code (ZQ pin open or shorted to VSS) | continues with code 32 |
| 2 | ZQ_SHORT | a ZQ pass ended at code 63 because every decision raised the code (ZQ pin shorted to VDDQ) | continues with code 32 |
| 3 | TRIM_END | a slicer trim ended at code 0 or 63 | continues with that code |
| 4 | NO_PASS | a delay sweep or the reference sweep found no passing point | stops |
| 5 | TRUNCATED | every passing delay window touched an end of the delay range at both insertion steps, so the widest truncated one was centred | continues |
| 6 | NO_STROBE | the FIFO delivered no data within 64 clk62 cycles of a receive reset release | stops |
| 7 | ALIGN_FAIL | a lane matched the framing word at none of the 16 slips | stops |

STATUS is cleared by START. ERR, SCAN_ERR and the windows keep their values until the next count or bring-up. ZQ_PASSES shows the passes of the last search, of bring-up or of the background update.

### Bring-up steps

| Step | Name |
|---|---|
| 0 | idle |
| 1 | ZQ calibration |
| 2 | slicer trim |
| 3 | coarse delay sweep |
| 4 | reference sweep |
| 5 | fine delay sweep |
| 6 | word alignment |
| 7 | finished |

STATE[11:8] stays at the step that failed when bring-up stops early.

## Transmit and receive data

In PRBS mode every lane sends its own phase of the serial PRBS31 of x^31 + x^28 + 1. Lane l sends m(n + l·2^27) at pin bit n, where m is the sequence whose first 31 bits are ones. A word carries sixteen consecutive pin bits, and bit k of word t is produced by the k-th cycle-and-add network, which reads the lane's sub-sequence m(16t + l·2^27) advanced by k·2^27 words. rtl/prbs31_offsets.svh holds the network masks and the lane seeds, written by rtl/gen_prbs31_offsets.py.

The checker predicts every received bit from b(n) = b(n-28) xor b(n-31) over the previous 31 received bits, so it needs no word alignment and locks after two words. A word whose 31-bit predictor state is all zero counts as 16 errors, because PRBS31 never holds 31 zeros. A pin stuck high fails as well, because all ones predict a zero. Note that one wrong bit on the pin counts as three errors (at n, n+28 and n+31), so an INJECT gives three errors on each selected lane.

In mission mode tx_data_i is sent as it is, and rx_data_o carries the received words shifted by the bit slip that word alignment found. The ERR registers count in PRBS mode only, while bring-up and the eye scan are idle. A word that the FIFO did not deliver counts as 16 errors in ERR and in a scan.

## Bring-up

Write CTRL.START to run bring-up. done_o falls at once and rises when bring-up ends, passed or failed, and STATUS holds the failures. Each step below uses the codes that the steps before it found.

1. ZQ calibration runs a 6-bit successive approximation from code 32 on zq_replica_code_o, with zq_swap_o low and then high. Each decision sets the trial code, waits 16 clk62 cycles, gives zq_clk_o one rising edge and reads zq_cmp_i through the synchroniser four cycles later. The code is the mean of the two pass codes, rounded up. The driver's code follows the replica's throughout bring-up.
2. Slicer trim sets cal_o, restarts the receive path and runs a 6-bit successive approximation on all 16 slicers at once. At each trial code it waits four cycles, discards eight words and then counts 64 decisions of each slicer (q0 and q2 for the rising slicer, q1 and q3 for the falling one, eight words). The trial code is kept when more than 32 of them are 1, because the threshold is then below the reference.
3. The coarse delay sweep clears cal_o, sets the reference to TRAIN[5:0] and counts SCAN_WORDS words at delay codes 0, 4, 8 and so on to 252 (with the reset step of 4 codes) with the insertion step off. A point passes when no lane has an error. The chosen window is the widest run of passing points that touches neither the first nor the last point. If every run touches an end, the sweep runs again with the insertion step on, which delays the strobe by about half a UI, and the choice then spans both sweeps: a window that touches no end first, then the widest. If the chosen window still touches an end, TRUNCATED is set, and the widest truncated run is centred, which samples half the widest seen width from its visible edge (see Truncated windows below). Among runs of equal width the first is kept, so the insertion step stays off on a tie. The insertion step of the chosen window holds for the rest of the training.
4. The reference sweep counts at the centre of that window at every reference code from 0 to 63 and takes the centre of the widest passing range, which may end at code 0 or 63.
5. The fine delay sweep counts at every delay code from one coarse step below to one coarse step above the coarse window (within 0 to 255) at that reference and insertion step. The window is chosen as in the coarse sweep, against the ends 0 and 255, and its centre is the trained delay code.
6. Word alignment sends the framing word 0x0F35 on every lane and tries slips 0 to 15 in turn. A lane takes the first slip at which two successive received words equal the framing word. PRBS then runs for 16 words before done_o rises, so that the checkers have locked when the ERR registers start counting.

Centres are rounded down. Every delay change, of the code or of the insertion step, asserts rx_rst_no, moves dly_o one cycle later, waits until 16 clk62 cycles have passed, releases rx_rst_no, waits for the FIFO to deliver data and discards four words before any error is counted. A reference change discards eight words, because the receive pipeline and the checker still hold bits decided at the old code. A change of more than eight codes first waits 8 clk62 cycles, because a large step of the ladder settles in up to 4.1 cycles. The eye scan applies a delay or reference written to DLY, VREF or SCAN_POINT the same way.

Note that every receive reset restarts the des24 divider and the FIFO, which moves the word boundary. After a delay change outside bring-up (a DLY write, a manual scan, or leaving MANUAL), rx_data_o is not aligned until you run word alignment again. To do so, write TRAIN with bits [14:12] set, then write CTRL.START. The PRBS checker and the ERR registers need no alignment.

### Truncated windows

At the fast corner the delay range R is only about 1.19 UI against a passing window W of about 0.96 UI, so one setting holds a whole window for only R − W of the insertion phases. With the insertion step s of 0.49 UI at ff, every window is truncated at both settings for 29 of the logic bench's 50 phases there. The trainer then keeps the widest truncated run of either sweep and centres it.

Placing the two sweeps in one delay scale gives nothing more. The eye and its gap tile the UI, so a sweep whose runs are all truncated holds exactly one gap. An edge seen in both sweeps gives the step in codes, but then the two views of every eye are nested, and the wider view is already one of the runs. An eye whose opening lies in one sweep and whose closing lies in the other must open before the step and close after the range, and then no edge at all lies in both sweeps, so the step in codes is unknown. The widest truncated run is therefore the widest width seen, and its centre is the sample half that width from its visible edge. The eye is wider than that by an unknown amount, because nothing in the two sweeps gives the codes of a UI.

The worst centring error over the insertion phases is max((W − R + s)/4, (W + 1 − R − s)/4) UI. The table gives it for typed figures of blocks runs (W is 0.96 UI at ff and 0.98 UI at tt), beside the worst that the logic bench measured over 50 phases. The bench reads up to 14 ps more, from the coarse step of four codes and from the two slicers' different t0 (15 ps apart at ff on the schematic interpolator and 26 ps on the drawn one), because a point passes only when both slicers pass while the bench measures the rising slicer's instant. On the typed figures of commit 596bfa6, every ff step from 484 to 516 ps reads 76 ps.

| Corner | R | s | Expected | Logic bench |
|---|---|---|---|---|
| ff, the former 313 ps step, commit a189814 | 1.19 UI | 0.31 UI | 116 ps | 121 ps |
| ff, commit 596bfa6 | 1.19 UI | 0.49 UI | 70 ps | 76 ps |
| tt, the former 415 ps step, commit a189814 | 1.49 UI | 0.41 UI | 21 ps | 29 ps |
| tt, commit 596bfa6 | 1.49 UI | 0.64 UI | 34 ps | 48 ps |
| ff, drawn interpolator, commit 8db32c7 | 1.19 UI | 0.49 UI | 70 ps | 80 ps |
| tt, drawn interpolator, commit 8db32c7 | 1.48 UI | 0.64 UI | 34 ps | 33 ps |

`python3 doc/truncated_windows.py` scans the geometry of the two settings and prints these figures for exact windows. A smaller error at ff needs the number of codes in a UI, which a delay calibrated against the strobe period would give.

### Background ZQ update

At a fixed code the pull-down rises by about 0.09% a kelvin, so a calibration at one end of the temperature range leaves the driver outside 40 ohm ± 10% at the other (design review R3-7). The ZQ engine therefore runs again in the background, and the driver's code follows it one step at a time, only while the pins are driven high, so the traffic needs no idle gap.

The driver and the replica leg have code buses of their own (zq_code_o and zq_replica_code_o). During bring-up the driver's code follows the replica's, so both hold the bring-up code when done_o rises. Set ZQ_UPDATE.ENABLE after bring-up to start the update. Every (ZQ_PERIOD + 1) × 256 clk62 cycles (1.0 ms at the reset value) bring-up's ZQ engine runs the straight and swapped search on the replica bus alone, which raises neither busy nor the bring-up step, and takes the mean of both passes as the target. A search whose pass ends at code 0 or 63 with no change of decision sets ZQ_UPDATE_STATUS.FAULT and keeps the previous target. START abandons a running search.

The driver's code moves one step toward the target at a clk62 edge only where bit 15 of the previous word and bits 0 and 1 of the word that tx_gear is serialising are 1 on every lane set in ZQ_UPDATE.LANES. tx_gear loads that word two clk250 cycles before the clk62 edge and sends one nibble a clk250 cycle, two cycles late at the pin because its output rank runs on clk250 falling, so bit 15 of the previous word leaves the serialiser in the UI before the edge and bits 0 and 1 in the two after it. A code that changes at the edge therefore reaches podtx while its data input is high and every pull-down leg is gated off, whatever codes the six bits pass through on the way. The path from the clk62 edge at clk250_i to podtx's zq inputs must stay under 2 ns. The flow bench prints its slack at each corner as zq_code_slack_slow_ns and zq_code_slack_fast_ns. It reads 0.0715 ns at the fast corner and −3.3996 ns at the slow one (signoff sim of the flow bench, commit 963fcef), where clk62 alone reaches the code register 3.1 ns after the edge, so the limit is an open item at the slow corner. Under independent PRBS on each lane, the condition holds about once in 8 words for one lane and once in 2^24 words (about 0.27 s) for all eight, against a drift of one code in 18 to 28 K (doc/zq_temperature.md).

The update pauses while the ZQ override is set, and the override code then drives podtx. Note that the strobe pair shares the driver's code and always has one pin low, so its drivers take each step with one pull-down on. One step moves that pin's pull-down by at most 2.5% of its conductance.

### Eye scan by register

Set SCAN_POINT and CTRL.MANUAL, wait until STATE[2] is clear, then write CTRL.COUNT and wait until STATE[2] is clear again. SCAN_ERR_l then holds the errors of each lane and STATE[3] the result. Clear MANUAL to return to the trained codes.

### Time-outs

| Wait | Limit | Status bit |
|---|---|---|
| progress of any bring-up step | 1024 clk62 cycles plus SCAN_WORDS | TIMEOUT |
| FIFO data after a receive reset release | 64 clk62 cycles | NO_STROBE |

The time-outs are short against any scan, so the model can run a short bring-up by writing a small SCAN_WORDS and a coarse step of 32 codes.

## Checks

| Command | Content | Prints |
|---|---|---|
| `make synth` | Yosys with read_slang, sky130hd at tt 1.8 V 25 °C, lpflow cells excluded | `logic_cells = N` |
| `make rtl-lint` | `verilator --lint-only -Wall` on dq_logic, no waivers | the Verilator report |
| `make reset-test` | Icarus, every input driven, reset applied, 32 clk250 cycles | `unknown_outputs = N` and the name of each unknown bit |
| `make rtl-test` | the lint, the reset test and the unit benches in tb/ | `N passed, M failed` |
| `bash tb/logic_bench.sh` | the logic on the link model with the typed figures in tests/cases/logic, and the reset test | `failures`, `cases`, `worst_centring_error_ps`, `crossing_truncated`, `unknown_outputs` |
| `make training-crossings` | the blocks bench of the crossed configuration at ff_hot_high and ff_hot_low, one after the other | a record of each run in doc/training_crossings.md, and typed figures of both |
| `make zq-temperature` | the ZQ search and the pull-down table (benches/zq_temperature.sp) at ss and ss_cold_low, and at ff and ff_hot_high | the pull-down with and without the background update at the far temperature, in doc/zq_temperature.md |

The unit benches are the following. test_prbs31 compares every lane of prbs31_gen with a serial LFSR started at m(l·2^27) (10^5 bits on lane 0 and 32768 on the others), checks that INJECT changes bit 0 of one word, and drives the checker with a clean stream, a stream slipped by five bits, one wrong bit (one error in its word and two in the word after next), a stuck-low and a stuck-high pin and a missing word. test_rx_fifo writes a count at five rclk phases, at a 10% slower rclk and with no rclk. test_prbs31_offsets.py checks the generated masks and seeds against a brute-force LFSR and matrix powers, and checks that the committed files match the generator. test_dq_logic runs bring-up on a behavioural loopback (ZQ comparator with different straight and swapped targets, a slicer model with its own trim target a slicer, a passing region of delay and reference codes, and a des24 that starts at a random bit after every receive reset). The insertion step moves the stand-in's passing region 80 codes lower. It checks every code and window, PRBS errors and injection, manual scan points at both insertion steps, mission words after alignment, window choice with the wider window first and second, an inner window at step 0 that needs no second sweep, windows truncated at step 0 with an inner one at step 1, windows truncated at both steps with the wider one at step 1 and at step 0, a reference range that ends at code 63 and a coarse step of 32, and every status bit: ZQ open and shorted, a slicer beyond its trim range, DQ stuck low and stuck high, no strobe, a strobe lost during the trim (time-out) and one lane stuck low at alignment.

The logic bench brings the byte up on typed figures of tt, ss, ff and the two fast hot crossings, with the codes, trims, centring and a PRBS run checked at each. A training failure counts as a failure, while a truncated window does not, and `crossing_truncated` counts the crossing cases that ended truncated. The insertion sweep moves the strobe insertion delay over one UI in 50 steps at ff and at tt, and `worst_centring_error_ps` is the worst distance of the trained rising instant from the noiseless eye centre over both sweeps. The delay_slip case puts a runt clock at every delay change and checks that the receive reset keeps every one of them from des24 and the FIFO (runts counted, none applied). The runt_unprotected case passes the strobe through another code for half a clk250 cycle behind the logic's back, so that two runts reach des24 and the FIFO, and expects a burst of PRBS errors and none before or after it. The zq_background case brings the byte up on the tt figures, then raises the pull-down at every code by 46.0/40.4, the fast corner's drift from −40 to 125 °C in design review R3-7, which moves the search result from code 22 to 31. It checks that nothing moves with the update off, and that with the update on lane 0's mask the driver walks to the new search result in single steps, each at a clk62 edge where lane 0's pin bits in the UI before the edge and the two after it are high, with as many steps counted in ZQ_UPDATE_STATUS and no PRBS error on any lane. While you work, `build/bin/logic_bench tests/cases/logic PREFIX` runs only the cases whose names start with PREFIX.

Each typed figures file is written by `python3 tb/typed_figures.py` from the tables folder of one blocks run, and its header and every figure name that run. The generator reads trim_rise.txt and trim_fall.txt where the run has them, and trim.txt for both slicers otherwise.
