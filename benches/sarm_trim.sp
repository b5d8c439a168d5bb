* sarm trim bench

* supply and reference behind the ladder impedance, one for each slicer
Vdd vdd 0 {vdd}
Vref vr 0 {0.75*vdd}
Rrefra vr inra 2k
Crefra inra 0 2p
Rrefrb vr inrb 2k
Crefrb inrb 0 2p
Rreffa vr infa 2k
Creffa infa 0 2p
Rreffb vr infb 2k
Creffb infb 0 2p

* data through 50 ohm, just below and just above each edge's threshold
Vdra dra 0 {0.75*vdd}
Rdra dra inpra 50
Vdrb drb 0 {0.75*vdd}
Rdrb drb inprb 50
Vdfa dfa 0 {0.75*vdd}
Rdfa dfa inpfa 50
Vdfb dfb 0 {0.75*vdd}
Rdfb dfb inpfb 50

* tap edges into two interpolators, rising into one and falling into the other
* Each pair of slicers then fires on the rising edge of its own lane clock at the same
* time, clk from the first interpolator and clkb from the second.
Vtr tr 0 PULSE(0 {vdd} 50p 60p 60p 1.94n 4n)
Rtr tr tapr 50
Vtf tf 0 PULSE({vdd} 0 50p 60p 60p 1.94n 4n)
Rtf tf tapf 50
Xir tapr tapr vdd vdd vdd vdd vdd vdd vdd vdd clk clkr vdd 0 interp
Xif tapf tapf vdd vdd vdd vdd vdd vdd vdd vdd clkf clkb vdd 0 interp

* the idle outputs carry one slicer's clock input, as in the lane
Cidler clkr 0 10f
Cidlef clkf 0 10f

* trim code
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}

Xra inpra inra 0 clk trim0 trim1 trim2 trim3 trim4 trim5 outra outbra vdd 0 sarm
Xrb inprb inrb 0 clk trim0 trim1 trim2 trim3 trim4 trim5 outrb outbrb vdd 0 sarm
Xfa inpfa infa 0 clkb trim0 trim1 trim2 trim3 trim4 trim5 outfa outbfa vdd 0 sarm
Xfb inpfb infb 0 clkb trim0 trim1 trim2 trim3 trim4 trim5 outfb outbfb vdd 0 sarm

* des24 first-rank flops as load
Xloadra 0 outra vdd 0 0 vdd vdd qra sky130_fd_sc_hd__dfrtn_1
Xloadrb 0 outrb vdd 0 0 vdd vdd qrb sky130_fd_sc_hd__dfrtn_1
Xloadfa 0 outfa vdd 0 0 vdd vdd qfa sky130_fd_sc_hd__dfrtp_1
Xloadfb 0 outfb vdd 0 0 vdd vdd qfb sky130_fd_sc_hd__dfrtp_1

* KLU gave the same thresholds within 0.1 uV for a tenth less CPU time
.options klu

.control
save xra.ya xra.yb xrb.ya xrb.yb xfa.ya xfa.yb xfb.ya xfb.yb vdd vr
op
setplot const
let vsup = op1.v(vdd)
let vcm = op1.v(vr)
destroy op1
echo "sarm_trim: supply $&vsup V, reference $&vcm V"

* search order, up from the zero code and then down from it
let order = vector(64)
let k = 0
while k < 32
  let order[k] = 32 + k
  let order[32 + k] = 31 - k
  let k = k + 1
end

let rise = vector(64)*0
let fall = vector(64)*0
let runs = 0
let failed = 0
let span = 0.5e-3
let level = 0.2
let stop = 1.5e-9

let k = 0
while k < 64
  * set the trim code
  let code = order[k]
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b5 = floor(code/32)
  alter vt0 dc = b0*vsup
  alter vt1 dc = b1*vsup
  alter vt2 dc = b2*vsup
  alter vt3 dc = b3*vsup
  alter vt4 dc = b4*vsup
  alter vt5 dc = b5*vsup

  * guess from the last two codes of the same direction
  let guessr = 0
  let guessf = 0
  if k = 1
    let guessr = rise[32] + 3e-3
    let guessf = fall[32] + 3e-3
  end
  if k = 32
    let guessr = rise[32] - 3e-3
    let guessf = fall[32] - 3e-3
  end
  if k = 33
    let guessr = 2*rise[31] - rise[32]
    let guessf = 2*fall[31] - fall[32]
  end
  if (k > 1)*(k ne 32)*(k ne 33) > 0
    let guessr = 2*rise[order[k-1]] - rise[order[k-2]]
    let guessf = 2*fall[order[k-1]] - fall[order[k-2]]
  end

  * decide on both sides of each guess and interpolate where the faster one reaches the level
  * Two slicers of a pair decide once each, 0.5 mV either side of the guess, and the threshold
  * comes from their latch differences at 0.2 V, which agreed with a bisection on resolved
  * decisions within 0.04 mV. Steps are 2.5 ps because 5 ps moved single codes by up to
  * 0.5 mV at ff once the slicer carried wire loads.
  let tries = 0
  let doner = 0
  let donef = 0
  while doner + donef < 2
    alter vdra dc = vcm + guessr - span
    alter vdrb dc = vcm + guessr + span
    alter vdfa dc = vcm + guessf - span
    alter vdfb dc = vcm + guessf + span
    tran 2.5p $&stop
    set tp = $curplot
    let runs = runs + 1
    let tries = tries + 1
    let npts = length(time)

    * rising pair on clk
    let da = v(xra.ya) - v(xra.yb)
    let db = v(xrb.ya) - v(xrb.yb)
    let faster = abs(da)
    let faster = (abs(db) gt faster)*abs(db) + (abs(db) le faster)*faster
    let first = npts - mean(faster ge level)*npts
    let crossr = 0
    if (first > 0)*(first < npts) > 0
      let crossr = (faster[first] ge level)*(faster[first-1] lt level)
    end
    let atr = 0
    let dlar = 0
    let dlbr = 0
    if crossr > 0
      let share = (level - faster[first-1])/(faster[first] - faster[first-1])
      let atr = time[first-1] + share*(time[first] - time[first-1])
      let dlar = da[first-1] + share*(da[first] - da[first-1])
      let dlbr = db[first-1] + share*(db[first] - db[first-1])
    end

    * falling pair on clkb
    let da = v(xfa.ya) - v(xfa.yb)
    let db = v(xfb.ya) - v(xfb.yb)
    let faster = abs(da)
    let faster = (abs(db) gt faster)*abs(db) + (abs(db) le faster)*faster
    let first = npts - mean(faster ge level)*npts
    let crossf = 0
    if (first > 0)*(first < npts) > 0
      let crossf = (faster[first] ge level)*(faster[first-1] lt level)
    end
    let atf = 0
    let dlaf = 0
    let dlbf = 0
    if crossf > 0
      let share = (level - faster[first-1])/(faster[first] - faster[first-1])
      let atf = time[first-1] + share*(time[first] - time[first-1])
      let dlaf = da[first-1] + share*(da[first] - da[first-1])
      let dlbf = db[first-1] + share*(db[first] - db[first-1])
    end

    setplot const
    let crossr = {$tp}.crossr
    let crossf = {$tp}.crossf
    let atr = {$tp}.atr
    let atf = {$tp}.atf
    let dlar = {$tp}.dlar
    let dlbr = {$tp}.dlbr
    let dlaf = {$tp}.dlaf
    let dlbf = {$tp}.dlbf
    destroy $tp

    if crossr*crossf < 1
      echo "error: code $&code unresolved in $&stop s (rising $&crossr, falling $&crossf)"
      let failed = failed + 1
      let doner = 1
      let donef = 1
    else
      * take each pair's root, or move its guess there and decide again
      let rootr = guessr - span - dlar*2*span/(dlbr - dlar)
      let rootf = guessf - span - dlaf*2*span/(dlbf - dlaf)
      if (dlbr - dlar gt 0) + (dlbf - dlaf gt 0) > 0
        echo "error: code $&code decides the wrong way"
        let failed = failed + 1
        let doner = 1
        let donef = 1
      end
      if abs(rootr - guessr) < 2*span
        let rise[code] = rootr
        let doner = 1
      else
        let doner = 0
      end
      let guessr = rootr
      if abs(rootf - guessf) < 2*span
        let fall[code] = rootf
        let donef = 1
      else
        let donef = 0
      end
      let guessf = rootf
      let latest = (atr gt atf)*atr + (atr le atf)*atf
      if doner + donef > 1
        let stop = latest + 100e-12
      end
    end
    if tries > 5
      echo "error: code $&code did not settle"
      let failed = failed + 1
      let doner = 1
      let donef = 1
    end
  end
  let k = k + 1
end

* write both tables and measure their steps
let mvr = 1000*rise
let mvf = 1000*fall
echo "* code mv" > trim_rise.txt
echo "* code mv" > trim_fall.txt
let stepr = 0
let stepf = 0
let backr = 0
let backf = 0
let code = 0
while code < 64
  let valuer = mvr[code]
  let valuef = mvf[code]
  echo "$&code $&valuer" >> trim_rise.txt
  echo "$&code $&valuef" >> trim_fall.txt
  if code > 0
    let deltar = mvr[code] - mvr[code-1]
    let deltaf = mvf[code] - mvf[code-1]
    if abs(deltar) > stepr
      let stepr = abs(deltar)
    end
    if abs(deltaf) > stepf
      let stepf = abs(deltaf)
    end
    if deltar < 0
      let backr = backr + 1
    end
    if deltaf < 0
      let backf = backf + 1
    end
  end
  let code = code + 1
end

* report each slicer, then the worse of the two for the rows
if failed > 0
  echo "error: $&failed codes have no threshold"
  quit 1
end
let lowr = mvr[0]
let lowf = mvf[0]
let highr = mvr[63]
let highf = mvf[63]
let zeror = mvr[32]
let zerof = mvf[32]
let low = (lowr gt lowf)*lowr + (lowr le lowf)*lowf
let high = (highr lt highf)*highr + (highr ge highf)*highf
let stepmax = (stepr gt stepf)*stepr + (stepr le stepf)*stepf
let backward = (backr gt backf)*backr + (backr le backf)*backf
echo "trim_rise_low_mv = $&lowr"
echo "trim_rise_high_mv = $&highr"
echo "trim_rise_zero_mv = $&zeror"
echo "trim_rise_max_step_mv = $&stepr"
echo "trim_rise_backward_steps = $&backr"
echo "trim_fall_low_mv = $&lowf"
echo "trim_fall_high_mv = $&highf"
echo "trim_fall_zero_mv = $&zerof"
echo "trim_fall_max_step_mv = $&stepf"
echo "trim_fall_backward_steps = $&backf"
echo "trim_low_mv = $&low"
echo "trim_high_mv = $&high"
echo "trim_max_step_mv = $&stepmax"
echo "trim_backward_steps = $&backward"
echo "trim_runs = $&runs"
.endc
.end
