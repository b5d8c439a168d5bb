* des24 word order bench

* supply and reference behind the ladder impedance
Vdd vdd 0 {vdd}
Vref vr 0 {0.75*vdd}
Rref vr ref 2k
Cref ref 0 2p

* strobe through 50 ohm and two kit inverters
Vstb stb 0 PULSE(0 {vdd} 0.4n 60p 60p 0.94n 2n)
Rstb stb stbin 50
Xstb1 stbin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_4
Xstb2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* data 1110010 repeated at 1 Gb/s through 50 ohm, edges centred on whole nanoseconds
* A period of seven bits is changed by a reversal of the word, by a swap of the rising
* and falling slicers and by a shift of one or two bits.
Vlev lev 0 {0.75*vdd}
Vbit dat lev PWL(0 0.4 0.03n 0.4 2.97n 0.4 3.03n -0.4 4.97n -0.4 5.03n 0.4 5.97n 0.4 6.03n -0.4 6.97n -0.4 7.03n 0.4) r=0.03n
Rdat dat pin 50

* reset released between strobe edges
Vrst rst 0 PWL(0 0 0.97n 0 1.03n {vdd})
Rrst rst rstb 50

* zero trim code 32
Vt5 t5 0 {vdd}

* slicers on both strobe edges
Xsrise pin ref 0 clk 0 0 0 0 0 t5 dr drb vdd 0 sarm
Xsfall pin ref 0 clkb 0 0 0 0 0 t5 df dfb vdd 0 sarm

Xdes dr df clk rstb q0 q1 q2 q3 rclk vdd 0 des24

* logic inputs as load
Crclk rclk 0 20f
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f

.control
save q0 q1 q2 q3 rclk vdd
op
setplot const
let vsup = op1.v(vdd)
let half = vsup/2
destroy op1

* pattern bits, and the latency: the word launched near 8.5 + 4j ns holds bits 4j+2 to 4j+5
compose pattern values 1 1 1 0 0 1 0
let words = 3

tran 20p 18.2n
set tp = $curplot

* time q0..q3 from rclk falling, for the logic's input delays
set cq_clock = rclk
set cq_sense = -1
set cq_window = 1.5e-9
set cq_outputs = ( q0 q1 q2 q3 )
set cq_name = rclk_q
.include $ROOT/benches/clock_to_q.inc

* read each word 1.5 ns after its launch and 1.5 ns before the next
let npts = length(time)
let got = vector(4*words)
let moved = vector(words)
let j = 0
while j < words
  let tread = (10 + 4*j)*1e-9
  let iread = mean(time lt tread)*npts
  let got[4*j] = v(q0)[iread] gt half
  let got[4*j+1] = v(q1)[iread] gt half
  let got[4*j+2] = v(q2)[iread] gt half
  let got[4*j+3] = v(q3)[iread] gt half
  let iedge = mean(time lt (tread - 2e-9))*npts
  let moved[j] = (v(rclk)[iedge] gt half)*(v(rclk)[iread] lt half)
  let j = j + 1
end
setplot const
let got = {$tp}.got
let moved = {$tp}.moved
destroy $tp

* compare with the bits sent
let errors = 0
let edges = 0
let j = 0
while j < words
  let k = 0
  while k < 4
    let bit = 4*j + 2 + k
    let sent = pattern[bit - 7*floor(bit/7)]
    if got[4*j+k] ne sent
      let errors = errors + 1
    end
    let k = k + 1
  end
  let w0 = got[4*j]
  let w1 = got[4*j+1]
  let w2 = got[4*j+2]
  let w3 = got[4*j+3]
  echo "des24_order: word $&j reads $&w0 $&w1 $&w2 $&w3"
  let edges = edges + moved[j]
  let j = j + 1
end

* report
if edges < words
  echo "error: rclk did not fall before each word was read"
  quit 1
end
echo "order_errors = $&errors"
echo "order_words = $&words"
.endc
.end
