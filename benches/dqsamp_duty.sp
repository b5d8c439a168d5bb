* Strobe duty cycle and clock skew
.csparam vddc = {vdd}
Vdd VDD 0 {vdd}

* strobe pair toggling every UI
Vp sp 0 pulse({vdd} 0.95 25p 150p 150p 850p 2n)
Vn sn 0 pulse(0.95 {vdd} 25p 150p 150p 850p 2n)
Rp sp inp 40
Rn sn inn 40
Cp inp 0 200f
Cn inn 0 200f

* strobe path at code 128
Xrx inp inn dqs VDD 0 dqsamp
Xline dqs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 VDD 0 dline
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 e o s0 s1 s2 s3 s4 s5 s6 s7 VDD 0 tapmux
Xpi e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb VDD 0 interp

* slicer clock inputs
Cclk clk 0 10f
Cclkb clkb 0 10f

Vd0 dly0 0 0
Vd1 dly1 0 0
Vd2 dly2 0 0
Vd3 dly3 0 0
Vd4 dly4 0 0
Vd5 dly5 0 0
Vd6 dly6 0 0
Vd7 dly7 0 {vdd}

.control
set noaskquit
save v(dqs) v(clk) v(clkb) i(vdd)
let half = vddc / 2
tran 2p 12n 0 10p

* Measure one period of each waveform after 6 ns, when every node has seen two edges.
let r1 = -1
let f1 = -1
let r2 = -1
meas tran r1 when v(dqs)=$&half rise=1 td=6n > /dev/null
meas tran f1 when v(dqs)=$&half fall=1 td=$&r1 > /dev/null
meas tran r2 when v(dqs)=$&half rise=1 td=$&f1 > /dev/null
if r1 < 0 or f1 < 0 or r2 < 0
  echo "error: dqs does not toggle"
  quit 1
end
let dqduty = 100 * (f1 - r1) / (r2 - r1)

let c1 = -1
let c2 = -1
let c3 = -1
meas tran c1 when v(clk)=$&half rise=1 td=6n > /dev/null
meas tran c2 when v(clk)=$&half fall=1 td=$&c1 > /dev/null
meas tran c3 when v(clk)=$&half rise=1 td=$&c2 > /dev/null
if c1 < 0 or c2 < 0 or c3 < 0
  echo "error: clk does not toggle"
  quit 1
end
let clkduty = 100 * (c2 - c1) / (c3 - c1)

* pair each clk edge with the nearest clkb edge
let start1 = c1 - 200e-12
let start2 = c2 - 200e-12
let b1 = -1
let b2 = -1
meas tran b1 when v(clkb)=$&half fall=1 td=$&start1 > /dev/null
meas tran b2 when v(clkb)=$&half rise=1 td=$&start2 > /dev/null
if b1 < 0
  echo "error: clkb does not fall"
  quit 1
end
if b2 < 0
  echo "error: clkb does not rise"
  quit 1
end
let skew1 = abs(b1 - c1) * 1e12
let skew2 = abs(b2 - c2) * 1e12
let skew = skew1
if skew2 > skew1
  let skew = skew2
end

* average supply power over the same clk period
let ip = 1
meas tran ip avg i(vdd) from=$&c1 to=$&c3 > /dev/null
if ip > 0
  echo "error: no supply current"
  quit 1
end
let power = -ip * vddc * 1e3

echo "dqsamp_duty_pct = $&dqduty"
echo "clk_duty_pct = $&clkduty"
echo "clk_skew_ps = $&skew"
echo "strobe_power_mw = $&power"
* print the CPU time of this run
shell python3 -c "import os; p = os.getppid(); f = open('/proc/%d/stat' % p).read().split(); p = int(f[3]) if f[1] == '(sh)' else p; f = open('/proc/%d/stat' % p).read().split(); print('dqsamp_duty_cpu_s', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
