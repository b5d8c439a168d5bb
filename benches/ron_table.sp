* podtx pull-down table

Vsup VDD 0 {vdd}
Vdin din 0 0

* ZQ code bits, set by alter in the loop
Vz0 z0 0 0
Vz1 z1 0 0
Vz2 z2 0 0
Vz3 z3 0 0
Vz4 z4 0 0
Vz5 z5 0 0

* driver with the pad held at VDDQ/2
Vpad pad 0 {vdd/2}
Xdrv din z0 z1 z2 z3 z4 z5 pad VDD 0 podtx

* low level through a trace estimate into the termination
Xlow din z0 z1 z2 z3 z4 z5 near VDD 0 podtx
Rtrace near far 25
Xterm far VDD 0 rxterm

.control
set noaskquit
echo "ron_table: 64 codes, pad at VDDQ/2"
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
  alter vz0 dc = $&b0
  alter vz1 dc = $&b1
  alter vz2 dc = $&b2
  alter vz3 dc = $&b3
  alter vz4 dc = $&b4
  alter vz5 dc = $&b5
  op
  let ohm = v(pad) / (-i(vpad))
  if ohm < 10 or ohm > 1000
    let failed = failed + 1
  end
  let ron[code] = ohm
  echo "$&code $&ohm" >> ron.txt
  let code = code + 1
end

* check the table
let backward = 0
let worst = 0
let best = 0
let distance = 1e9
let k = 0
while k < 63
  let next = k + 1
  let step = 100 * (1 / ron[next] - 1 / ron[k]) * ron[k]
  if step > worst
    let worst = step
  end
  if step <= 0
    let backward = backward + 1
  end
  if abs(ron[k] - 40) < distance
    let distance = abs(ron[k] - 40)
    let best = k
  end
  let k = k + 1
end
if abs(ron[63] - 40) < distance
  let best = 63
end
let first = ron[0]
let last = ron[63]

* keep the figures as variables, since every op starts a new plot
set first = $&first
set last = $&last
set worst = $&worst
set backward = $&backward
set best = $&best
set failed = $&failed

* low level at the receiver pin, code nearest 40 ohm
let best = $best
let b0 = (best - 2 * floor(best / 2)) * vddc
let b1 = (floor(best / 2) - 2 * floor(best / 4)) * vddc
let b2 = (floor(best / 4) - 2 * floor(best / 8)) * vddc
let b3 = (floor(best / 8) - 2 * floor(best / 16)) * vddc
let b4 = (floor(best / 16) - 2 * floor(best / 32)) * vddc
let b5 = floor(best / 32) * vddc
alter vz0 dc = $&b0
alter vz1 dc = $&b1
alter vz2 dc = $&b2
alter vz3 dc = $&b3
alter vz4 dc = $&b4
alter vz5 dc = $&b5
op
let low_pct = 100 * v(far) / v(VDD)
let low_ma = 1000 * (v(far) - v(near)) / 25
set low_pct = $&low_pct
set low_ma = $&low_ma

* pull-up at three quarters of VDDQ
let high = v(VDD)
let three_quarters = 0.75 * v(VDD)
alter vdin dc = $&high
alter vpad dc = $&three_quarters
op
let pullup = (v(VDD) - v(pad)) / i(vpad)

if $failed > 0
  echo "ron_table: $failed codes gave no valid resistance"
  quit 1
end
if pullup < 10 or pullup > 1000
  echo "ron_table: no valid pull-up resistance"
  quit 1
end
echo "ron_code0_ohm = $first"
echo "ron_code63_ohm = $last"
echo "ron_max_step_pct = $worst"
echo "ron_backward_steps = $backward"
echo "ron_40ohm_code = $best"
echo "ron_pullup_ohm = $&pullup"
echo "low_level_pct = $low_pct"
echo "low_bit_ma = $low_ma"
quit 0
.endc
.end
