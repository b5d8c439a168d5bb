* Strobe delay sweep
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
Xrx inp inn dqs VDD 0 dqsamp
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

.control
set noaskquit
save v(inp) v(inn) v(clk)
let half = vddc / 2
let tedge = 1.1e-9
let delays = vector(256)
let tail = vector(2)
let tail[0] = 3e-9
echo "code ps" > delay.txt

* sweep every code
* The measured rising edge follows a falling one by a UI, as in steady toggling. Each transient
* stops 0.2 ns past the previous code's clk edge, and a miss is retried once at full length.
let code = 0
while code < 256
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
  let bit = floor(code / 16) - 2 * floor(code / 32)
  let level = bit * vddc
  alter vd4 dc = $&level
  let bit = floor(code / 32) - 2 * floor(code / 64)
  let level = bit * vddc
  alter vd5 dc = $&level
  let bit = floor(code / 64) - 2 * floor(code / 128)
  let level = bit * vddc
  alter vd6 dc = $&level
  let bit = floor(code / 128) - 2 * floor(code / 256)
  let level = bit * vddc
  alter vd7 dc = $&level
  let tstop = tedge + tail[0] + 0.2e-9
  tran 2p $&tstop 0 10p
  let vd = v(inp) - v(inn)
  let dd = -1
  meas tran dd trig vd val=0 rise=1 targ v(clk) val=$&half rise=1 > /dev/null
  if dd < 0
    let tstop = tedge + 8e-9
    destroy all
    tran 2p $&tstop 0 10p
    let vd = v(inp) - v(inn)
    let dd = -1
    meas tran dd trig vd val=0 rise=1 targ v(clk) val=$&half rise=1 > /dev/null
  end
  if dd < 0
    echo "error: no clk edge at code $&code"
    quit 1
  end
  let delays[code] = dd
  let tail[0] = dd
  let dps = dd * 1e12
  echo "$&code $&dps" >> delay.txt
  if code - 32 * floor(code / 32) = 0
    echo "code $&code done"
  end
  destroy all
  let code = code + 1
end

* step statistics
let steps = vector(255)
let k = 0
let backward = 0
while k < 255
  let steps[k] = delays[k + 1] - delays[k]
  if steps[k] < 0
    let backward = backward + 1
  end
  let k = k + 1
end
let span = (delays[255] - delays[0]) * 1e12
let maxstep = vecmax(steps) * 1e12
let minstep = vecmin(steps) * 1e12
let code0 = delays[0] * 1e12
echo "delay_code0_ps = $&code0"
echo "delay_range_ps = $&span"
echo "delay_max_step_ps = $&maxstep"
echo "delay_min_step_ps = $&minstep"
echo "delay_backward_steps = $&backward"
* print the CPU time of this run
shell python3 -c "import os; p = os.getppid(); f = open('/proc/%d/stat' % p).read().split(); p = int(f[3]) if f[1] == '(sh)' else p; f = open('/proc/%d/stat' % p).read().split(); print('delay_sweep_cpu_s', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
