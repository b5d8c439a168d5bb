* sarm trim offset bench

* The circuit of sarm_trim.sp, each slicer on its own clock through its own interpolator, searched
* at three codes only. Added to the one-clock table of sarm_trim_range.sp, these anchors give the
* per-slicer tables. The guesses come from the one-clock table at the same corner.
.include trim_guesses.spice
.csparam guess_low = {guess_low}
.csparam guess_zero = {guess_zero}
.csparam guess_high = {guess_high}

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
echo "sarm_trim_offset: supply $&vsup V, reference $&vcm V"

* anchor codes and their guesses from the one-clock table
let codes = vector(3)*0
let codes[0] = 0
let codes[1] = 32
let codes[2] = 63
let guesses = vector(3)*0
let guesses[0] = guess_low
let guesses[1] = guess_zero
let guesses[2] = guess_high
let rises = vector(3)*0
let falls = vector(3)*0
let failed = 0
let runs = 0
let span = 0.5e-3
let level = 0.2
let stop = 1.5e-9

let k = 0
while k < 3
  * set the trim code
  let code = codes[k]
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

  * Search as benches/trim_search.inc does: each pair decides 0.5 mV either side of its
  * guess and moves to the root of its latch differences until the root stays within 1 mV.
  let guess_r = guesses[k]
  let guess_f = guesses[k]
  let done_r = 0
  let done_f = 0
  let tries = 0
  while done_r*done_f < 1
    alter vdra dc = vcm + guess_r - span
    alter vdrb dc = vcm + guess_r + span
    alter vdfa dc = vcm + guess_f - span
    alter vdfb dc = vcm + guess_f + span
    tran 2.5p $&stop
    set tp = $curplot
    let runs = runs + 1
    let tries = tries + 1
    let npts = length(time)

    * rising pair where its faster slicer crosses the level
    let da = v(xra.ya) - v(xra.yb)
    let db = v(xrb.ya) - v(xrb.yb)
    let faster = abs(da)
    let faster = (abs(db) gt faster)*abs(db) + (abs(db) le faster)*faster
    let first = npts - mean(faster ge level)*npts
    let hit_r = 0
    if (first > 0)*(first < npts) > 0
      let hit_r = (faster[first] ge level)*(faster[first-1] lt level)
    end
    let at_r = 0
    let dla_r = 0
    let dlb_r = 0
    if hit_r > 0
      let share = (level - faster[first-1])/(faster[first] - faster[first-1])
      let at_r = time[first-1] + share*(time[first] - time[first-1])
      let dla_r = da[first-1] + share*(da[first] - da[first-1])
      let dlb_r = db[first-1] + share*(db[first] - db[first-1])
    end

    * falling pair likewise
    let da = v(xfa.ya) - v(xfa.yb)
    let db = v(xfb.ya) - v(xfb.yb)
    let faster = abs(da)
    let faster = (abs(db) gt faster)*abs(db) + (abs(db) le faster)*faster
    let first = npts - mean(faster ge level)*npts
    let hit_f = 0
    if (first > 0)*(first < npts) > 0
      let hit_f = (faster[first] ge level)*(faster[first-1] lt level)
    end
    let at_f = 0
    let dla_f = 0
    let dlb_f = 0
    if hit_f > 0
      let share = (level - faster[first-1])/(faster[first] - faster[first-1])
      let at_f = time[first-1] + share*(time[first] - time[first-1])
      let dla_f = da[first-1] + share*(da[first] - da[first-1])
      let dlb_f = db[first-1] + share*(db[first] - db[first-1])
    end

    setplot const
    let hit_r = {$tp}.hit_r
    let at_r = {$tp}.at_r
    let dla_r = {$tp}.dla_r
    let dlb_r = {$tp}.dlb_r
    let hit_f = {$tp}.hit_f
    let at_f = {$tp}.at_f
    let dla_f = {$tp}.dla_f
    let dlb_f = {$tp}.dlb_f
    destroy $tp

    if hit_r*hit_f < 1
      echo "error: code $&code unresolved in $&stop s"
      let failed = failed + 1
      let done_r = 1
      let done_f = 1
    else
      if (dlb_r - dla_r gt 0) + (dlb_f - dla_f gt 0) > 0
        echo "error: code $&code decides the wrong way"
        let failed = failed + 1
        let done_r = 1
        let done_f = 1
      else
        * take each pair's root, or move its guess there and decide again
        let root_r = guess_r - span - dla_r*2*span/(dlb_r - dla_r)
        let root_f = guess_f - span - dla_f*2*span/(dlb_f - dla_f)
        let done_r = abs(root_r - guess_r) lt 2*span
        let done_f = abs(root_f - guess_f) lt 2*span
        let guess_r = root_r
        let guess_f = root_f
        if done_r*done_f > 0
          let rises[k] = root_r
          let falls[k] = root_f
          let stop = (at_r gt at_f)*at_r + (at_r le at_f)*at_f + 100e-12
        end
      end
    end
    if tries > 5
      echo "error: code $&code did not settle"
      let failed = failed + 1
      let done_r = 1
      let done_f = 1
    end
  end
  let k = k + 1
end

if failed > 0
  echo "error: $&failed codes have no threshold"
  quit 1
end

* thresholds at the anchor codes
let mv = 1000*rises
let value = mv[0]
echo "trim_rise_code0_mv = $&value"
let value = mv[1]
echo "trim_rise_code32_mv = $&value"
let value = mv[2]
echo "trim_rise_code63_mv = $&value"
let mv = 1000*falls
let value = mv[0]
echo "trim_fall_code0_mv = $&value"
let value = mv[1]
echo "trim_fall_code32_mv = $&value"
let value = mv[2]
echo "trim_fall_code63_mv = $&value"
echo "trim_offset_runs = $&runs"
.endc
.end
