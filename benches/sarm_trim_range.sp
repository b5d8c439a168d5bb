* sarm trim range bench

* Both slicers share one ideal clock, which sets the trim DAC's range and steps at a fifth of the
* cost of sarm_trim.sp, whose per-slicer tables on their own clocks feed the model.

* supply and reference behind the ladder impedance, one for each slicer
Vdd vdd 0 {vdd}
Vref vr 0 {0.75*vdd}
Rrefa vr inna 2k
Crefa inna 0 2p
Rrefb vr innb 2k
Crefb innb 0 2p

* data through 50 ohm, just below and just above the threshold
Vdata data 0 {0.75*vdd}
Rdata data inpa 50
Vdatb datb 0 {0.75*vdd}
Rdatb datb inpb 50

* strobe rising 50 ps after the precharged start
Vclk ck0 0 PULSE(0 {vdd} 50p 60p 60p 1.94n 4n)
Rclka ck0 clka 50
Rclkb ck0 clkb 50

* trim code
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}

Xa inpa inna 0 clka trim0 trim1 trim2 trim3 trim4 trim5 outa outba vdd 0 sarm
Xb inpb innb 0 clkb trim0 trim1 trim2 trim3 trim4 trim5 outb outbb vdd 0 sarm

* des24 first-rank flops as load
Xloada 0 outa vdd 0 0 vdd vdd qa sky130_fd_sc_hd__dfrtn_1
Xloadb 0 outb vdd 0 0 vdd vdd qb sky130_fd_sc_hd__dfrtn_1

.control
save xa.ya xa.yb xb.ya xb.yb vdd vr
op
setplot const
let vsup = op1.v(vdd)
let vcm = op1.v(vr)
destroy op1
echo "sarm_trim: supply $&vsup V, reference $&vcm V"

* search order, up from the zero code and then down from it
let order = vector(64)
let k = 0
while k < 32
  let order[k] = 32 + k
  let order[32 + k] = 31 - k
  let k = k + 1
end

let threshold = vector(64)*0
let runs = 0
let failed = 0
let span = 0.5e-3
let level = 0.2
let stop = 1.5e-9

let k = 0
while k < 64
  * set the trim code
  let code = order[k]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alter vt0 dc = b0*vsup
  alter vt1 dc = b1*vsup
  alter vt2 dc = b2*vsup
  alter vt3 dc = b3*vsup
  alter vt4 dc = b4*vsup
  alter vt5 dc = b5*vsup

  * guess from the last two codes of the same direction
  let guess = 0
  if k = 1
    let guess = threshold[32] + 3e-3
  end
  if k = 32
    let guess = threshold[32] - 3e-3
  end
  if k = 33
    let guess = 2*threshold[31] - threshold[32]
  end
  if (k > 1)*(k ne 32)*(k ne 33) > 0
    let guess = 2*threshold[order[k-1]] - threshold[order[k-2]]
  end

  * decide on both sides of the guess and interpolate where the faster one reaches the level
  * Two slicers decide once each, 0.5 mV either side of the guess, and the threshold comes
  * from their latch differences at 0.2 V, which agreed with a bisection on resolved decisions
  * within 0.04 mV. Steps are 2.5 ps because 5 ps moved single codes by up to 0.5 mV at ff
  * once the slicer carried wire loads, enough to turn a 3.6 mV step into 4.4 mV.
  let tries = 0
  let done = 0
  while done < 1
    let low = vcm + guess - span
    let high = vcm + guess + span
    alter vdata dc = low
    alter vdatb dc = high
    tran 2.5p $&stop
    set tp = $curplot
    let runs = runs + 1
    let tries = tries + 1
    let da = v(xa.ya) - v(xa.yb)
    let db = v(xb.ya) - v(xb.yb)
    let faster = abs(da)
    let faster = (abs(db) gt faster)*abs(db) + (abs(db) le faster)*faster
    let npts = length(time)
    let first = npts - mean(faster ge level)*npts
    let crossed = 0
    if (first > 0)*(first < npts) > 0
      let crossed = (faster[first] ge level)*(faster[first-1] lt level)
    end
    if crossed < 1
      setplot const
      destroy $tp
      echo "error: code $&code unresolved in $&stop s"
      let failed = failed + 1
      let done = 1
    else
      * interpolate both differences where the faster one reaches the level
      let share = (level - faster[first-1])/(faster[first] - faster[first-1])
      let at = time[first-1] + share*(time[first] - time[first-1])
      let dla = da[first-1] + share*(da[first] - da[first-1])
      let dlb = db[first-1] + share*(db[first] - db[first-1])
      setplot const
      let at = {$tp}.at
      let dla = {$tp}.dla
      let dlb = {$tp}.dlb
      destroy $tp
      let root = guess - span - dla*2*span/(dlb - dla)
      if dlb - dla > 0
        echo "error: code $&code decides the wrong way"
        let failed = failed + 1
        let done = 1
      end
      if abs(root - guess) < 2*span
        let threshold[code] = root
        let done = 1
        let stop = at + 100e-12
      else
        let guess = root
      end
    end
    if tries > 5
      echo "error: code $&code did not settle"
      let failed = failed + 1
      let done = 1
    end
  end
  let k = k + 1
end

* write the table and measure its steps
let mv = 1000*threshold
echo "* code mv" > trim.txt
let stepmax = 0
let backward = 0
let code = 0
while code < 64
  let value = mv[code]
  echo "$&code $&value" >> trim.txt
  if code > 0
    let delta = mv[code] - mv[code-1]
    if abs(delta) > stepmax
      let stepmax = abs(delta)
    end
    if delta < 0
      let backward = backward + 1
    end
  end
  let code = code + 1
end

* report
if failed > 0
  echo "error: $&failed codes have no threshold"
  quit 1
end
let low = mv[0]
let high = mv[63]
let zero = mv[32]
echo "trim_low_mv = $&low"
echo "trim_high_mv = $&high"
echo "trim_zero_mv = $&zero"
echo "trim_max_step_mv = $&stepmax"
echo "trim_backward_steps = $&backward"
echo "trim_runs = $&runs"
.endc
.end
