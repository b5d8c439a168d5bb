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

* data 0011 at 1 Gb/s through 50 ohm, edges centred on whole nanoseconds
Vdat dat 0 PULSE({0.75*vdd-0.4} {0.75*vdd+0.4} 1.97n 60p 60p 1.94n 4n)
Rdat dat pin 50

* reset released between strobe edges
Vrst rst 0 PWL(0 0 3n 0 3.06n {vdd})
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
save clk rclk dr q0 q1 q2 q3 vdd vr
op
setplot const
let vsup = op1.vdd
let vcm = op1.vr
let half = vsup/2
destroy op1
compose swings values 0.4 0.01
let errors = 0
let reference = -1
let words = 0
let failed = 0

let run = 0
while run < 2
  * set the overdrive
  let swing = swings[run]
  let low = vcm - swing
  let high = vcm + swing
  alter @vdat[pulse] = [ $&low $&high 1.97n 60p 60p 1.94n 4n ]
  tran 10p 42n
  set tp = $curplot
  let npts = length(time)

  * find rclk rising edges after the pipeline has filled
  let found = vector(14)*0
  let word = vector(14)*0
  let stable = vector(14)*0
  let edge = 7
  while edge < 21
    let tk = 0.5e-9 + 2e-9*edge
    let ibefore = mean(time lt (tk - 1e-9))*npts
    let iafter = mean(time lt (tk + 1e-9))*npts
    if (v(rclk)[ibefore] lt half)*(v(rclk)[iafter] gt half) > 0
      * read the word about 1.5 ns after and 1.2 ns before the FIFO edge
      let ilate = mean(time lt (tk + 2.1e-9))*npts
      let iearly = mean(time lt (tk - 0.8e-9))*npts
      let late = 8*(v(q0)[ilate] gt half) + 4*(v(q1)[ilate] gt half) + 2*(v(q2)[ilate] gt half) + (v(q3)[ilate] gt half)
      let early = 8*(v(q0)[iearly] gt half) + 4*(v(q1)[iearly] gt half) + 2*(v(q2)[iearly] gt half) + (v(q3)[iearly] gt half)
      let found[edge-7] = 1
      let word[edge-7] = late
      let stable[edge-7] = late eq early
    end
    let edge = edge + 1
  end

  * time clk to rclk and clk to dr at the first word edge
  let first = 0
  let edge = 13
  while edge > -1
    if found[edge] > 0
      let first = edge + 7
    end
    let edge = edge - 1
  end
  let tk = 0.5e-9 + 2e-9*first
  let window = (time gt (tk - 0.5e-9)) and (time lt (tk + 0.9e-9))
  let istart = mean(time lt (tk - 0.5e-9))*npts
  let iclk = istart + mean(window and (v(clk) lt half))*npts
  let tclk = time[iclk-1] + (half - v(clk)[iclk-1])*(time[iclk] - time[iclk-1])/(v(clk)[iclk] - v(clk)[iclk-1])
  let irclk = istart + mean(window and (v(rclk) lt half))*npts
  let trclk = time[irclk-1] + (half - v(rclk)[irclk-1])*(time[irclk] - time[irclk-1])/(v(rclk)[irclk] - v(rclk)[irclk-1])
  let drlow = v(dr)[istart] lt half
  let idr = istart + mean(window and ((v(dr) lt half) eq drlow))*npts
  let tdr = time[idr-1] + (half - v(dr)[idr-1])*(time[idr] - time[idr-1])/(v(dr)[idr] - v(dr)[idr-1])
  let drmoved = (v(dr)[npts-1] lt half) ne (v(dr)[npts-1-mean(time gt (time[npts-1] - 2e-9))*npts] lt half)
  let rclkdelay = 1e12*(trclk - tclk)
  let drdelay = 1e12*(tdr - tclk)

  * keep results
  setplot const
  let found = {$tp}.found
  let word = {$tp}.word
  let stable = {$tp}.stable
  let rclkdelay = {$tp}.rclkdelay
  let drdelay = {$tp}.drdelay
  let drmoved = {$tp}.drmoved
  destroy $tp

  * compare every word with the first one seen
  let edge = 0
  let count = 0
  while edge < 14
    if found[edge] > 0
      let count = count + 1
      if reference < 0
        let reference = word[edge]
      end
      if word[edge] ne reference
        let errors = errors + 1
      end
      if stable[edge] < 1
        let errors = errors + 1
      end
    end
    let edge = edge + 1
  end
  let words = words + count
  if count < 5
    let failed = failed + 1
  end
  if drmoved < 1
    let failed = failed + 1
  end
  let mv = 1000*swing
  echo "overdrive $&mv mV: $&count words, first word $&reference, clk to rclk $&rclkdelay ps, clk to dr $&drdelay ps"
  if run = 0
    let rclk400 = rclkdelay
    let dr400 = drdelay
  else
    let dr10 = drdelay
  end
  let run = run + 1
end

* accept only a rotation of 0011 as the repeated word
if (reference ne 3)*(reference ne 12)*(reference ne 6)*(reference ne 9) > 0
  let errors = errors + words
end

* report
if failed > 0
  echo "error: rclk or the slicer output did not toggle"
  quit 1
end
echo "des24_order_errors = $&errors"
echo "des24_words = $&words"
echo "des24_clk_to_rclk_ps = $&rclk400"
echo "sarm_clk_to_out_400mv_ps = $&dr400"
echo "sarm_clk_to_out_10mv_ps = $&dr10"
.endc
.end
