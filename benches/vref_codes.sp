* vrefdac code sweep

* supply and static code behind 1 kohm
Vdd vdd 0 {vdd}
Vc0 code0s 0 0
Vc1 code1s 0 0
Vc2 code2s 0 0
Vc3 code3s 0 0
Vc4 code4s 0 0
Vc5 code5s 0 0
Rc0 code0s code0 1k
Rc1 code1s code1 1k
Rc2 code2s code2 1k
Rc3 code3s code3 1k
Rc4 code4s code4 1k
Rc5 code5s code5 1k

Xdac code0 code1 code2 code3 code4 code5 vref vdd 0 vrefdac

* two slicer inputs on the reference
Cslicers vref 0 30f

* probe for output resistance
Iprobe 0 vref DC 0 AC 1

.control
set noaskquit
echo "vref_codes: 64 codes, level and output resistance"
save vref vdd vdd#branch
op
setplot const
let vsup = op1.vdd
destroy op1
let levels = vector(64)*0 - 1
let routs = vector(64)*0 - 1
let supply = vector(64)*0
echo "code mv" > vref.txt

let code = 0
while code < 64
  * set the code
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alter vc0 dc = b0*vsup
  alter vc1 dc = b1*vsup
  alter vc2 dc = b2*vsup
  alter vc3 dc = b3*vsup
  alter vc4 dc = b4*vsup
  alter vc5 dc = b5*vsup

  * read level and supply current
  op
  set tp = $curplot
  let level = v(vref)
  let draw = -i(vdd)
  setplot const
  let levels[code] = {$tp}.level
  let supply[code] = {$tp}.draw
  destroy $tp

  * read output resistance at 1 kHz
  ac lin 1 1k 1k
  set tp = $curplot
  let zout = mag(v(vref))
  setplot const
  let routs[code] = {$tp}.zout
  destroy $tp

  let level_mv = 1000*levels[code]
  echo "$&code $&level_mv" >> vref.txt
  let code = code + 1
end

* check that every code gave a level and a resistance
if vecmin(levels) <= 0 or vecmin(routs) <= 0
  echo "vref_codes: a code gave no level or no output resistance"
  quit 1
end

* count steps against the nominal step of 1/175 of the supply
let nominal = vsup/175
let stepmin = 1
let stepmax = 0
let backward = 0
let count = 1
let worst = 0
let code = 1
while code < 64
  let delta = levels[code] - levels[code-1]
  if delta < stepmin
    let stepmin = delta
  end
  if delta > stepmax
    let stepmax = delta
  end
  if delta < 0
    let backward = backward + 1
  end
  if delta > nominal/4
    let count = count + 1
  end
  if routs[code] > routs[worst]
    let worst = code
  end
  let code = code + 1
end

* report
let low = 100*levels[0]/vsup
let high = 100*levels[63]/vsup
let stepmin = 1000*stepmin
let stepmax = 1000*stepmax
let routmax = routs[worst]
let draw = 1e6*vecmax(supply)
echo "vref_low_pct = $&low"
echo "vref_high_pct = $&high"
echo "vref_levels = $&count"
echo "vref_backward_steps = $&backward"
echo "vref_step_min_mv = $&stepmin"
echo "vref_step_max_mv = $&stepmax"
echo "vref_rout_max_ohm = $&routmax"
echo "vref_rout_worst_code = $&worst"
echo "vref_supply_ua = $&draw"
quit 0
.endc
.end
