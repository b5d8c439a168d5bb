* Strobe duty cycle and clock skew
.csparam vddc = {vdd}
.include ../channel/chan.spice

* supply the receiver on its own
Vdd VDD 0 {vdd}
Vrx vdd_rx 0 {vdd}

* drive 1010 and 0101 with a serialiser's edges
Vdt dts 0 pulse(0 {vdd} 0.5n 60p 60p 0.94n 2n)
Vdc dcs 0 pulse({vdd} 0 0.5n 60p 60p 0.94n 2n)
Rdt dts dt 200
Rdc dcs dc 200

* set the driver code to 32, the middle of the ZQ range
Rzq0 zqs0 zq0 1k
Rzq5 zqs5 zq5 1k
Vzq0 zqs0 0 0
Vzq5 zqs5 0 {vdd}

* drive the strobe pair
Xpodt dt zq0 zq0 zq0 zq0 zq0 zq5 dqs_t VDD 0 podtx
Xpodc dc zq0 zq0 zq0 zq0 zq0 zq5 dqs_c VDD 0 podtx

* start each driver's lowen at the level its input sets
* With bypass the operating point at ff left lowen half switched in both drivers, so the
* pins started 8 mV apart and the receiver output sat at 0.91 V.
.ic v(xpodt.lowen)={vdd} v(xpodc.lowen)=0

* route the pair beside a quiet neighbour and terminate it
Rags VDD ags 40
Xchs ags dqs_t dqs_c rs_l rs_t rs_c 0 chan
Xtsl rs_l VDD 0 rxterm
Xtst rs_t VDD 0 rxterm
Xtsc rs_c VDD 0 rxterm

* receive, delay and interpolate the strobe
Xamp rs_t rs_c dqs is vdd_rx 0 dqsamp
Xline dqs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 VDD 0 dline
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 e o s0 s1 s2 s3 s4 s5 s6 s7 VDD 0 tapmux
Xpi e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb VDD 0 interp

* load clk and clkb as the slicers do
Cclk clk 0 10f
Cclkb clkb 0 10f

* select the insertion step at 14.4 ns, after the receiver edge count
Vis iss 0 pwl(0 0 14.4n 0 14.45n {vdd})
Ris iss is 1k

* step the delay code from 128 to 136 at 6.8 ns and to 132 at 10.7 ns
* Codes 128 and 136 take one tap each, from the two chains of the line, and 132 mixes two taps equally.
Vd0 dly0 0 0
Vd1 dly1 0 0
Vd2 dly2 0 pwl(0 0 10.7n 0 10.75n {vdd})
Vd3 dly3 0 pwl(0 0 6.8n 0 6.85n {vdd} 10.7n {vdd} 10.75n 0)
Vd4 dly4 0 0
Vd5 dly5 0 0
Vd6 dly6 0 0
Vd7 dly7 0 {vdd}

* A reltol of 2e-3 saves up to a fifth of the CPU time. It moved no duty by more than 0.15%,
* close to what the 20 ps step limit already costs.
.options klu bypass=1 reltol=2e-3
.control
set noaskquit
save v(dqs_t) v(dqs_c) v(rs_t) v(rs_c) v(dqs) v(e) v(o) v(clk) v(clkb) i(vrx)
let half = vddc / 2
tran 2p 21.9n 0 20p
let vin = v(rs_t) - v(rs_c)

* count receiver edges before the first strobe edge, and find the pads' peak
set ss_pin_t = rs_t
set ss_pin_c = rs_c
set ss_out = dqs
set ss_pad_t = dqs_t
set ss_pad_c = dqs_c
.include $ROOT/benches/strobe_start.inc

* measure the receiver's duty and delay over one period from 4 ns
let r1 = -1
let f1 = -1
let r2 = -1
meas tran r1 when v(dqs)=$&half rise=1 td=4n > /dev/null
if r1 > 0 and r1 < 4.02e-9
  meas tran r1 when v(dqs)=$&half rise=1 td=3.7n > /dev/null
end
meas tran f1 when v(dqs)=$&half fall=1 td=$&r1 > /dev/null
meas tran r2 when v(dqs)=$&half rise=1 td=$&f1 > /dev/null

* count the receiver's edges over eight strobe edges
let first = 4e-9
if r1 > 0
  let first = r1
end
let inside = (time gt first - 0.5e-9) * (time lt first + 7.5e-9)
let high = v(dqs) gt half
let last = length(high) - 1
let edges = 0
let k = 1
while k <= last
  if inside[k] and inside[k - 1] and high[k] ne high[k - 1]
    let edges = edges + 1
  end
  let k = k + 1
end
echo "dqsamp_edges = $&edges"
if r1 < 0 or f1 < 0 or r2 < 0
  echo "error: dqs does not toggle"
  quit 1
end
let dqduty = 100 * (f1 - r1) / (r2 - r1)
let start = r1 - 1e-9
let xr = -1
let xf = -1
meas tran xr when vin=0 rise=1 td=$&start > /dev/null
meas tran xf when vin=0 fall=1 td=$&r1 > /dev/null
if xr < 0 or xf < 0 or xr > r1 or xf > f1
  echo "error: no strobe crossing before the receiver edges"
  quit 1
end
let delay = 0.5e12 * (r1 - xr + f1 - xf)
let ima = 1
meas tran ima avg i(vrx) from=$&r1 to=$&r2 > /dev/null
if ima > 0
  echo "error: no receiver supply current"
  quit 1
end
let ima = -1e3 * ima
echo "dqsamp_duty_pct = $&dqduty"
echo "dqsamp_delay_ps = $&delay"
echo "dqsamp_current_ma = $&ima"

* measure clk and tap duty and clk to clkb skew at each code, and at code 132 with the step
* Each window opens 1.6 ns after a code step, or 5.1 ns after the step is selected, and holds
* one clk pulse, high or low. The strobe period is exactly 2 ns, so one pulse gives the duty.
* The drawn interpolator's wiring delays clk by about 250 ps at ss, so a window at 4 ns
* read the start-up pulse on an early layout, and 1.2 ns after the step to code 132 two
* mismatch samples at sf, -40 C, 1.71 V read about 4% low, against a 1.6 ns window.
* Selecting the step leaves a runt pulse on dqs, and the line delays the next pulse by a
* different amount (57% duty at ss), so the step window skips both.
let lowest = 100
let highest = 0
let skew = 0
let from = vector(4)
let from[0] = 4.5e-9
let from[1] = 8.4e-9
let from[2] = 12.3e-9
let from[3] = 19.5e-9
let n = 0
while n < 4
  if n = 0
    set cname = c128
    set tap = e
  end
  if n = 1
    set cname = c136
    set tap = o
  end
  if n = 2
    set cname = c132
    set tap = e
  end
  if n = 3
    set cname = c132s
    set tap = e
  end
  let window = from[n]
  let cr = -1
  let cf = -1
  let early = window - 300e-12
  let near = window + 20e-12
  meas tran cr when v(clk)=$&half rise=1 td=$&window > /dev/null
  meas tran cf when v(clk)=$&half fall=1 td=$&window > /dev/null

  * time an edge that straddles the window start again from earlier
  * A meas whose td falls inside an edge interpolates across td and can return a crossing
  * 25 ps early, so such an edge is timed again from 300 ps before the window.
  if cr > 0 and cr < near
    meas tran cr when v(clk)=$&half rise=1 td=$&early > /dev/null
  end
  if cf > 0 and cf < near
    meas tran cf when v(clk)=$&half fall=1 td=$&early > /dev/null
  end
  if cr < 0 or cf < 0 or cr > window + 2.3e-9 or cf > window + 2.3e-9
    echo "error: clk does not toggle at code $cname"
    quit 1
  end
  let duty = 100 * (cf - cr) / 2e-9
  if cf < cr
    let duty = 100 + duty
  end
  let er = -1
  let ef = -1
  meas tran er when v($tap)=$&half rise=1 td=$&window > /dev/null
  meas tran ef when v($tap)=$&half fall=1 td=$&window > /dev/null
  if er > 0 and er < near
    meas tran er when v($tap)=$&half rise=1 td=$&early > /dev/null
  end
  if ef > 0 and ef < near
    meas tran ef when v($tap)=$&half fall=1 td=$&early > /dev/null
  end
  if er < 0 or ef < 0
    echo "error: the selected tap does not toggle at code $cname"
    quit 1
  end
  let eduty = 100 * (ef - er) / 2e-9
  if ef < er
    let eduty = 100 + eduty
  end
  let startr = cr - 200e-12
  let startf = cf - 200e-12
  let bf = -1
  let br = -1
  meas tran bf when v(clkb)=$&half fall=1 td=$&startr > /dev/null
  meas tran br when v(clkb)=$&half rise=1 td=$&startf > /dev/null
  if bf < 0 or br < 0 or bf > cr + 200e-12 or br > cf + 200e-12
    echo "error: clkb does not follow clk at code $cname"
    quit 1
  end
  let skewr = abs(bf - cr) * 1e12
  let skewf = abs(br - cf) * 1e12
  if skewf > skewr
    let skewr = skewf
  end
  echo "clk_duty_{$cname}_pct = $&duty"
  echo "tap_duty_{$cname}_pct = $&eduty"
  echo "clk_skew_{$cname}_ps = $&skewr"
  if duty < lowest
    let lowest = duty
  end
  if duty > highest
    let highest = duty
  end
  if skewr > skew
    let skew = skewr
  end
  let n = n + 1
end
echo "clk_duty_min_pct = $&lowest"
echo "clk_duty_max_pct = $&highest"
echo "clk_skew_ps = $&skew"

* print the CPU time of this run
shell python3 -c "import os; p = os.getppid(); f = open('/proc/%d/stat' % p).read().split(); p = int(f[3]) if f[1] == '(sh)' else p; f = open('/proc/%d/stat' % p).read().split(); print('strobe_duty_cpu_s', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
