* slicer offset and trim bench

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

* pin through 50 ohm and calibration select
Vpin dat 0 {0.75*vdd}
Rpin dat pin 50
Vcal cal 0 {vdd}

* trim buses of the rising and falling slicers, zero code 32 to start
Vr0 r0 0 0
Vr1 r1 0 0
Vr2 r2 0 0
Vr3 r3 0 0
Vr4 r4 0 0
Vr5 r5 0 {vdd}
Vf0 f0 0 0
Vf1 f1 0 0
Vf2 f2 0 0
Vf3 f3 0 0
Vf4 f4 0 0
Vf5 f5 0 {vdd}

* slicers on both strobe edges, each into its des24 first-rank flop
Xsrise pin ref cal clk r0 r1 r2 r3 r4 r5 dr drb vdd 0 sarm
Xsfall pin ref cal clkb f0 f1 f2 f3 f4 f5 df dfb vdd 0 sarm
Xcapr clk dr vdd 0 0 vdd vdd rise sky130_fd_sc_hd__dfrtn_1
Xcapf clk df vdd 0 0 vdd vdd fall sky130_fd_sc_hd__dfrtp_1

.control
save dr df xsrise.ya xsrise.yb xsfall.ya xsfall.yb vdd vr
op
setplot const
let vsup = op1.v(vdd)
let vcm = op1.v(vr)
let half = vsup/2
destroy op1

* the rising slicer decides after 0.5 ns and the falling one after 1.5 ns
compose starts values 0.4e-9 1.45e-9
let codes = vector(2)*0 + 32
let untrimmed = vector(2)
let residual = vector(2)
let runs = 0

let pass = 0
while pass < 2
  if pass = 1
    * search both codes at once by successive approximation with cal high
    * A transient has no noise, so one decision a step stands for the logic's majority vote.
    alter vcal dc = vsup
    alter vpin dc = vcm
    let codes = vector(2)*0
    let weight = 32
    let step = 0
    while step < 7
      * set both trim buses, the last time to the codes found
      let code = codes + weight
      let b = 0
      while b < 6
        let rbit = floor(code[0]/2^b) - 2*floor(code[0]/2^(b+1))
        let fbit = floor(code[1]/2^b) - 2*floor(code[1]/2^(b+1))
        let rv = rbit*vsup
        let fv = fbit*vsup
        alter vr$&b dc = $&rv
        alter vf$&b dc = $&fv
        let b = b + 1
      end

      * keep the bit while the threshold is still below the reference
      if step < 6
        tran 10p 2.4n
        set tp = $curplot
        let runs = runs + 1
        let last = length(time) - 1
        let decisions = vector(2)
        let decisions[0] = v(dr)[last] gt half
        let decisions[1] = v(df)[last] gt half
        setplot const
        let decisions = {$tp}.decisions
        destroy $tp
        let codes = codes + weight*decisions
      end
      let weight = floor(weight/2)
      let step = step + 1
    end
  end

  * threshold of both slicers against the reference with the pin selected
  alter vcal dc = 0
  let centre = 0
  let span = 20e-3
  if pass = 1
    let span = 3e-3
  end
  let low = vcm + centre - span
  alter vpin dc = low
  tran 10p 2.4n
  set ta = $curplot
  let high = vcm + centre + span
  alter vpin dc = high
  tran 10p 2.4n
  set tb = $curplot
  let runs = runs + 2
  setplot const
  let found = vector(2)
  let side = 0
  while side < 2
    let start = starts[side]
    setplot $ta
    let diff = v(xsrise.ya) - v(xsrise.yb)
    if side = 1
      let diff = v(xsfall.ya) - v(xsfall.yb)
    end
    let size = abs(diff)
    meas tran hit when size=0.05 cross=1 td=$&start
    setplot $tb
    let diff = v(xsrise.ya) - v(xsrise.yb)
    if side = 1
      let diff = v(xsfall.ya) - v(xsfall.yb)
    end
    let size = abs(diff)
    meas tran hit when size=0.05 cross=1 td=$&start
    setplot const
    let at = {$ta}.hit
    let other = {$tb}.hit
    if other < at
      let at = other
    end
    setplot $ta
    meas tran da find diff at=$&at
    setplot $tb
    meas tran db find diff at=$&at
    setplot const
    let da = {$ta}.da
    let db = {$tb}.db
    let found[side] = 1000*(centre - span - da*2*span/(db - da))
    let side = side + 1
  end
  destroy $ta $tb
  if pass = 0
    let untrimmed = found
  else
    let residual = found
  end
  let pass = pass + 1
end

* report the worse residual with its sign
let worst = residual[0]
if abs(residual[1]) > abs(worst)
  let worst = residual[1]
end
let ur = untrimmed[0]
let uf = untrimmed[1]
let cr = codes[0]
let cf = codes[1]
let rr = residual[0]
let rf = residual[1]
echo "offset: rising slicer $&ur mV untrimmed, code $&cr, $&rr mV trimmed"
echo "offset: falling slicer $&uf mV untrimmed, code $&cf, $&rf mV trimmed"
echo "untrimmed_rise_mv = $&ur"
echo "untrimmed_fall_mv = $&uf"
echo "code_rise = $&cr"
echo "code_fall = $&cf"
echo "residual_mv = $&worst"
echo "runs = $&runs"
.endc
.end
