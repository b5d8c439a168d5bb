* Strobe tap and interpolator table
.csparam vddc = {vdd}
Vdd VDD 0 {vdd}

* strobe pair, falling at 0.1 ns and rising at 1.1 ns
Vp sp 0 pulse({vdd} 0.95 25p 150p 150p 850p 2n)
Vn sn 0 pulse(0.95 {vdd} 25p 150p 150p 850p 2n)
Rp sp inp 40
Rn sn inn 40
Cp inp 0 200f
Cn inn 0 200f

* strobe path
Xrx inp inn dqs 0 VDD 0 dqsamp
Xline dqs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 VDD 0 dline
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 e o s0 s1 s2 s3 s4 s5 s6 s7 VDD 0 tapmux
Xpi e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb VDD 0 interp

* slicer clock inputs
Cclk clk 0 10f
Cclkb clkb 0 10f

* delay code
Vd0 dly0 0 0
Vd1 dly1 0 0
Vd2 dly2 0 0
Vd3 dly3 0 0
Vd4 dly4 0 0
Vd5 dly5 0 0
Vd6 dly6 0 0
Vd7 dly7 0 0

* No bypass: at ff it kept the strobe receiver from toggling.
.options klu

.control
set noaskquit
let half = vddc / 2
let low = 0.2 * vddc
let high = 0.8 * vddc
let taps = vector(33)
let taps_fall = vector(33)
let delays = vector(9)
let delays_fall = vector(9)
let edges = vector(2)
let stops = vector(2)

* Run the interpolator steps of tap pair 0 and 1 on both strobe edges. The first run
* also records every tap and sets the length of the others. The falling edge is the
* first after the operating point, which keeps every run about 1 ns shorter.
let n = 0
while n < 9
  let code = n
  let bit = floor(code / 1) - 2 * floor(code / 2)
  let level = bit * vddc
  alter vd0 dc = $&level
  let bit = floor(code / 2) - 2 * floor(code / 4)
  let level = bit * vddc
  alter vd1 dc = $&level
  let bit = floor(code / 4) - 2 * floor(code / 8)
  let level = bit * vddc
  alter vd2 dc = $&level
  let bit = floor(code / 8) - 2 * floor(code / 16)
  let level = bit * vddc
  alter vd3 dc = $&level
  if n = 0
    save v(inp) v(inn) v(clk) v(clkb) v(xpi.es) v(xpi.os) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31) v(t32)
    tran 2p 4.5n 0 10p
  else
    save v(inp) v(inn) v(clk) v(clkb)
    let tstop = stops[0]
    tran 2p $&tstop 0 10p
  end
  let vd = v(inp) - v(inn)
  let dd = -1
  let df = -1
  meas tran dd trig vd val=0 rise=1 targ v(clk) val=$&half rise=1 > /dev/null
  meas tran df trig vd val=0 fall=1 targ v(clkb) val=$&half rise=1 > /dev/null
  if dd < 0
    echo "error: no clk edge at code $&code"
    quit 1
  end
  if df < 0
    echo "error: no clkb edge at code $&code"
    quit 1
  end
  let delays[n] = dd
  let delays_fall[n] = df
  if n = 0
    let stops[0] = 1.35e-9 + dd
    let k = 0
    while k < 33
      let tk = -1
      let tf = -1
      meas tran tk trig vd val=0 rise=1 targ v(t$&k) val=$&half rise=1 > /dev/null
      meas tran tf trig vd val=0 fall=1 targ v(t$&k) val=$&half fall=1 > /dev/null
      if tk < 0
        echo "error: no rising edge on tap $&k"
        quit 1
      end
      if tf < 0
        echo "error: no falling edge on tap $&k"
        quit 1
      end
      let taps[k] = tk
      let taps_fall[k] = tf
      let k = k + 1
    end
    let edge_e = -1
    let edge_o = -1
    meas tran edge_e trig v(xpi.es) val=$&low rise=1 targ v(xpi.es) val=$&high rise=1 > /dev/null
    meas tran edge_o trig v(xpi.os) val=$&low rise=1 targ v(xpi.os) val=$&high rise=1 > /dev/null
    if edge_e < 0
      echo "error: no edge on the slowed e input"
      quit 1
    end
    if edge_o < 0
      echo "error: no edge on the slowed o input"
      quit 1
    end
    let edges[0] = edge_e
    if edge_o < edge_e
      let edges[0] = edge_o
    end
  end
  echo "code $&code done"
  destroy all
  let n = n + 1
end

* tap tables
echo "tap ps" > taps.txt
echo "tap ps" > taps_fall.txt
let k = 0
let stepmin = 1
let stepmax = 0
while k < 33
  let tps = taps[k] * 1e12
  let fps = taps_fall[k] * 1e12
  echo "$&k $&tps" >> taps.txt
  echo "$&k $&fps" >> taps_fall.txt
  if k > 0
    let step = taps[k] - taps[k - 1]
    if step < stepmin
      let stepmin = step + 0
    end
    if step > stepmax
      let stepmax = step + 0
    end
  end
  let k = k + 1
end
let tap0 = taps[0] * 1e12
let tapmean = (taps[32] - taps[0]) / 32 * 1e12
let tapmin = stepmin * 1e12
let tapmax = stepmax * 1e12
echo "tap0_ps = $&tap0"
echo "tap_mean_ps = $&tapmean"
echo "tap_min_ps = $&tapmin"
echo "tap_max_ps = $&tapmax"

* interpolator tables
echo "code ps" > interp.txt
echo "code ps" > interp_fall.txt
let n = 0
let stepmin = 1
let stepmax = -1
while n < 9
  let dps = delays[n] * 1e12
  let fps = delays_fall[n] * 1e12
  echo "$&n $&dps" >> interp.txt
  echo "$&n $&fps" >> interp_fall.txt
  if n > 0
    let step = delays[n] - delays[n - 1]
    if step < stepmin
      let stepmin = step + 0
    end
    if step > stepmax
      let stepmax = step + 0
    end
  end
  let n = n + 1
end
let imax = stepmax * 1e12
let imin = stepmin * 1e12
let iedge = edges[0] * 1e12
let iratio = edges[0] / ((taps[32] - taps[0]) / 32)
echo "interp_step_max_ps = $&imax"
echo "interp_step_min_ps = $&imin"
echo "interp_edge_ps = $&iedge"
echo "interp_edge_taps = $&iratio"
.endc
.end
