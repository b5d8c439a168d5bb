* ZQ search and pull-down table at one temperature

.param code=32 swap=0
Vsup VDD 0 {vdd}

* code and swap from the logic behind 1 kohm
Vz0 z0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vz1 z1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vz2 z2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vz3 z3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vz4 z4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vz5 z5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vsw sws 0 {vdd*swap}
Rz0 z0s z0 1k
Rz1 z1s z1 1k
Rz2 z2s z2 1k
Rz3 z3s z3 1k
Rz4 z4s z4 1k
Rz5 z5s z5 1k
Rsw sws sw 1k
Rhi his hi 1k
Vhi his 0 {vdd}
Rlo los lo 1k
Vlo los 0 0

* replica leg against the external resistor
Xleg z0 z1 z2 z3 z4 z5 sw zqpin cmpp cmpn VDD 0 zqleg
Rzq zqpin VDD 240

* comparator at its zero trim code 32, 62.5 MHz clock with 100 ps edges, first edge at 2 ns
Vclk clks 0 pulse(0 {vdd} 2n 100p 100p 7.9n 16n)
Rclk clks clk 50
Xcmp cmpp cmpn lo clk lo lo lo lo lo hi out outb VDD 0 sarm
Cout out 0 5f
Coutb outb 0 5f

* driver on a code bus of its own, set by alter for the table, pad held at VDDQ/2
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vpad pad 0 {vdd/2}
Xdrv lo d0 d1 d2 d3 d4 d5 pad VDD 0 podtx

.control
set noaskquit
echo "zq_temperature: six-step search, inputs straight then swapped"
set failed = 0
foreach swap 0 1
  set code = 0
  foreach weight 32 16 8 4 2 1
    let trial = $code + $weight
    set trial = $&trial
    alterparam swap = $swap
    alterparam code = $trial
    reset
    tran 20p 13n

    * read the latched decision after the clock has fallen
    let decision = -1
    meas tran decision find v(out) at=12n
    if decision < -0.5
      set failed = 1
    end
    let high = decision gt 0.5 * v(VDD)[0]
    let raise = high ne $swap
    echo "zq_temperature: swap $swap code $trial out $&high"
    if raise
      set code = $trial
    end
  end
  set code_$swap = $code
end
if $failed > 0
  echo "zq_temperature: a comparator decision was not found"
  quit 1
end

* average the two codes, half up, as the logic does
let mean = floor(($code_0 + $code_1 + 1) / 2)
set mean = $&mean

* pull-down at every code, no reset from here on, so the altered sources hold
* Go back to the const plot first, because vectors made in a transient's plot are lost at the next op.
setplot const
echo "code ohm" > ron.txt
let vddc = @vsup[dc]
let ron = vector(64)
let failed = 0
let code = 0
while code < 64
  let b0 = (code - 2 * floor(code / 2)) * vddc
  let b1 = (floor(code / 2) - 2 * floor(code / 4)) * vddc
  let b2 = (floor(code / 4) - 2 * floor(code / 8)) * vddc
  let b3 = (floor(code / 8) - 2 * floor(code / 16)) * vddc
  let b4 = (floor(code / 16) - 2 * floor(code / 32)) * vddc
  let b5 = floor(code / 32) * vddc
  alter vd0 dc = $&b0
  alter vd1 dc = $&b1
  alter vd2 dc = $&b2
  alter vd3 dc = $&b3
  alter vd4 dc = $&b4
  alter vd5 dc = $&b5
  op
  let ohm = v(pad) / (-i(vpad))
  if ohm < 10 or ohm > 1000
    let failed = failed + 1
  end
  let ron[code] = ohm
  echo "$&code $&ohm" >> ron.txt
  let code = code + 1
end
let ron_found = ron[$mean]
set failed = $&failed
set ron_found = $&ron_found
if $failed > 0
  echo "zq_temperature: $failed codes gave no valid resistance"
  quit 1
end
echo "zq_code_straight = $code_0"
echo "zq_code_swapped = $code_1"
echo "zq_code = $mean"
echo "ron_pulldown_ohm = $ron_found"
shell python3 -c "import os; p = os.getppid(); f = open('/proc/%d/stat' % p).read().split(); p = int(f[3]) if f[1] == '(sh)' else p; f = open('/proc/%d/stat' % p).read().split(); print('zq_temperature_cpu_s', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
quit 0
.endc
.end
