* sarm resolve bench

* supply and reference behind the ladder impedance
Vdd vdd 0 {vdd}
Vref vr 0 {0.545*vdd}
Rref vr ref 2k
Cref ref 0 2p

* strobe through 50 ohm and two kit inverters
Vstb stb 0 PULSE(0 {vdd} 0.4n 60p 60p 0.94n 2n)
Rstb stb stbin 50
Xstb1 stbin 0 0 vdd vdd clkb sky130_fd_sc_hd__inv_4
Xstb2 clkb 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* data through 50 ohm, the threshold from Vlev and the bits from Vbit
* The rising slicer sees -100, +10 and -10 mV, the falling one +100, -10 and +10 mV, so
* every 10 mV decision starts from the opposite state. Bits last 1 ns with edges centred
* on whole nanoseconds.
Vlev lev 0 {0.545*vdd}
Vbit dat lev PWL(0 -0.1 0.97n -0.1 1.03n 0.1 1.97n 0.1 2.03n 0.01 2.97n 0.01 3.03n -0.01 4.97n -0.01 5.03n 0.01 5.97n 0.01 6.03n -0.1)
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
save clk clkb dr df q0 q1 q2 q3 rclk ref xsrise.ya xsrise.yb vdd vr
op
setplot const
let vsup = op1.v(vdd)
let half = vsup/2
destroy op1

* bits 2 to 5 in time order, as q0 to q3 of the word that rclk launches near 9 ns
compose expect values 1 0 0 1
compose small values 2 3 4 5
compose levels values 0.545 0.905
let worst = 0
let errors = 0
let kick = 0
let failed = 0

let run = 0
while run < 2
  * hold the data at the reference and find the rising slicer's threshold
  * The slicers carry no mismatch here, so the falling one has the same threshold.
  let vcm = levels[run]*vsup
  alter vref dc = vcm
  alter @vbit[pwl] = [ 0 0 1n 0 ]
  let offset = 0
  let span = 2e-3
  let tries = 0
  let done = 0
  while done < 1
    let low = vcm + offset - span
    alter vlev dc = low
    tran 10p 1.1n
    set ta = $curplot
    let high = vcm + offset + span
    alter vlev dc = high
    tran 10p 1.1n
    set tb = $curplot

    * time where each latch difference reaches 50 mV, -1 where it never does
    * The difference grows until the end of the run once it has started, so the points at or
    * above 50 mV form the tail of the run. A meas would fail on an undecided probe.
    setplot $ta
    let size = abs(v(xsrise.ya) - v(xsrise.yb))
    let npts = length(time)
    let first = npts - mean(size ge 0.05)*npts
    let hit = -1
    if (first > 0)*(first < npts) > 0
      let share = (0.05 - size[first-1])/(size[first] - size[first-1])
      let hit = time[first-1] + share*(time[first] - time[first-1])
    end
    setplot $tb
    let size = abs(v(xsrise.ya) - v(xsrise.yb))
    let npts = length(time)
    let first = npts - mean(size ge 0.05)*npts
    let hit = -1
    if (first > 0)*(first < npts) > 0
      let share = (0.05 - size[first-1])/(size[first] - size[first-1])
      let hit = time[first-1] + share*(time[first] - time[first-1])
    end
    setplot const
    let at = {$ta}.hit
    let other = {$tb}.hit

    * take the earlier of the probes that decided
    * A probe that lands on the threshold stays undecided for the whole run, and the other
    * one still brackets the threshold, so only both undecided is an error.
    if at < 0
      let at = other
    end
    if (other > 0)*(other < at) > 0
      let at = other
    end
    if at < 0
      echo "error: neither probe decided within 1.1 ns"
      quit 1
    end
    setplot $ta
    let diff = v(xsrise.ya) - v(xsrise.yb)
    meas tran da find diff at=$&at
    setplot $tb
    let diff = v(xsrise.ya) - v(xsrise.yb)
    meas tran db find diff at=$&at
    setplot const
    let da = {$ta}.da
    let db = {$tb}.db
    destroy $ta $tb
    let root = offset - span - da*2*span/(db - da)
    if abs(root - offset) < span
      let done = 1
    end
    let offset = root
    let tries = tries + 1
    if tries > 4
      let done = 1
      let failed = failed + 1
    end
  end
  let offmv = 1000*offset
  let level = levels[run]
  echo "sarm_resolve: reference $&level of VDD, threshold $&offmv mV"

  * run the bits 10 mV beyond that threshold
  let base = vcm + offset
  alter vlev dc = base
  alter @vbit[pwl] = [ 0 -0.1 0.97n -0.1 1.03n 0.1 1.97n 0.1 2.03n 0.01 2.97n 0.01 3.03n -0.01 4.97n -0.01 5.03n 0.01 5.97n 0.01 6.03n -0.1 ]
  tran 20p 10.2n
  set tp = $curplot

  * time clk to out for each 10 mV bit
  let delays = vector(4)
  let k = 0
  while k < 4
    let bit = small[k]
    let tstart = (bit + 0.2)*1e-9
    let tck = -1
    let tout = -1
    if bit - 2*floor(bit/2) = 0
      meas tran tck when v(clk)=$&half rise=1 td=$&tstart
      meas tran tout when v(dr)=$&half cross=1 td=$&tck
    else
      meas tran tck when v(clkb)=$&half rise=1 td=$&tstart
      meas tran tout when v(df)=$&half cross=1 td=$&tck
    end
    let delays[k] = 1e12*(tout - tck)
    if (tck < 0) + (tout < 0) > 0
      let delays[k] = 1e6
    end
    let k = k + 1
  end

  * read the word before the next one is launched
  let npts = length(time)
  let iword = mean(time lt 10e-9)*npts
  let word = vector(4)
  let word[0] = v(q0)[iword] gt half
  let word[1] = v(q1)[iword] gt half
  let word[2] = v(q2)[iword] gt half
  let word[3] = v(q3)[iword] gt half
  let swing = 1000*vecmax(abs(v(ref) - vcm))

  * keep results
  setplot const
  let delays = {$tp}.delays
  let word = {$tp}.word
  let swing = {$tp}.swing
  destroy $tp
  let k = 0
  while k < 4
    let d = delays[k]
    let bit = small[k]
    echo "sarm_resolve: bit $&bit clk to out $&d ps"
    if d > worst
      let worst = d
    end
    let k = k + 1
  end
  let k = 0
  while k < 4
    if word[k] ne expect[k]
      let errors = errors + 1
    end
    let k = k + 1
  end
  let w0 = word[0]
  let w1 = word[1]
  let w2 = word[2]
  let w3 = word[3]
  echo "sarm_resolve: word $&w0 $&w1 $&w2 $&w3"
  if swing > kick
    let kick = swing
  end
  let run = run + 1
end

* report
if failed > 0
  echo "error: the threshold search did not settle"
  quit 1
end
echo "resolve_10mv_ps = $&worst"
echo "resolve_capture_errors = $&errors"
echo "kickback_mv = $&kick"
.endc
.end
