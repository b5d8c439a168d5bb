* ZQ comparator input against the code

Vsup VDD 0 {vdd}

* code from the logic behind 1 kohm, swap low
Vz0 z0s 0 0
Vz1 z1s 0 0
Vz2 z2s 0 0
Vz3 z3s 0 0
Vz4 z4s 0 0
Vz5 z5s 0 0
Rz0 z0s z0 1k
Rz1 z1s z1 1k
Rz2 z2s z2 1k
Rz3 z3s z3 1k
Rz4 z4s z4 1k
Rz5 z5s z5 1k
Rlo los lo 1k
Vlo los 0 0
Rhi his hi 1k
Vhi his 0 {vdd}

* replica leg against the external resistor, comparator clock parked low
Xleg z0 z1 z2 z3 z4 z5 lo zqpin cmpp cmpn VDD 0 zqleg
Rzq zqpin VDD 240
Xcmp cmpp cmpn lo lo lo lo lo lo lo hi out outb VDD 0 sarm

.control
set noaskquit
echo "zq_table: 64 codes, swap low"
echo "code mv" > zq.txt
let vddc = @vsup[dc]
let diffs = vector(64)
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
  let diff = 1000 * (v(cmpp) - v(cmpn))
  let diffs[code] = diff
  echo "$&code $&diff" >> zq.txt
  let code = code + 1
end
let first = diffs[0]
let last = diffs[63]
echo "zq_diff_code0_mv = $&first"
echo "zq_diff_code63_mv = $&last"
quit 0
.endc
.end
