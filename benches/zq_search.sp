* ZQ calibration bench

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

* driver at the same code, pad held at VDDQ/2
Vpad pad 0 {vdd/2}
Xdrv lo z0 z1 z2 z3 z4 z5 pad VDD 0 podtx

.control
set noaskquit
echo "zq_search: six-step search, inputs straight then swapped"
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
    echo "zq_search: swap $swap code $trial out $&high"
    if raise
      set code = $trial
    end
  end
  set code_$swap = $code
end

* average the two codes, half up
let mean = floor(($code_0 + $code_1 + 1) / 2)
set mean = $&mean
alterparam code = $mean
reset
op
let ron = v(pad) / (-i(vpad))

if $failed > 0
  echo "zq_search: a comparator decision was not found"
  quit 1
end
echo "zq_code_straight = $code_0"
echo "zq_code_swapped = $code_1"
echo "zq_code = $mean"
echo "ron_pulldown_ohm = $&ron"
quit 0
.endc
.end
