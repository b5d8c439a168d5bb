* Slicer trim search

* A deck includes this from $ROOT/benches inside its .control section, after its save line and
* three lists: trim_tables names one table for each pair of slicers, and trim_slicers and
* trim_inputs give the two slicers of each pair and their two data sources in the same order.
* Every pair shares one transient a search step. Each table is written to NAME.txt with its
* figures NAME_low_mv and so on, and with more than one pair the worst of them go to the
* trim_ rows.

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

* Pair p keeps its thresholds at 64*p + code, and its guess and latch differences in scalars
* named with p, because ngspice refuses to index a vector of one element. {$&p} is expanded in
* commands but not in if conditions, so every condition tests a plain vector.
let pairs = $#trim_tables
let threshold = vector(64*pairs)*0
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
  let p = 0
  while p < pairs
    let base = 64*p
    let guess{$&p} = 0
    if k = 1
      let guess{$&p} = threshold[base + 32] + 3e-3
    end
    if k = 32
      let guess{$&p} = threshold[base + 32] - 3e-3
    end
    if k = 33
      let guess{$&p} = 2*threshold[base + 31] - threshold[base + 32]
    end
    if (k > 1)*(k ne 32)*(k ne 33) > 0
      let guess{$&p} = 2*threshold[base + order[k-1]] - threshold[base + order[k-2]]
    end
    let p = p + 1
  end

  * decide on both sides of each guess and interpolate where the faster one reaches the level
  * The two slicers of a pair decide once each, 0.5 mV either side of the guess, and the
  * threshold comes from their latch differences at 0.2 V, which agreed with a bisection on
  * resolved decisions within 0.04 mV. Steps are 2.5 ps because 5 ps moved single codes by up
  * to 0.5 mV at ff once the slicer carried wire loads, enough to turn a 3.6 mV step into 4.4 mV.
  let tries = 0
  let settled = 0
  while settled < pairs
    let p = 0
    while p < pairs
      let slot = 2*p + 1
      set input = $trim_inputs[$&slot]
      alter {$input} dc = vcm + guess{$&p} - span
      let slot = slot + 1
      set input = $trim_inputs[$&slot]
      alter {$input} dc = vcm + guess{$&p} + span
      let p = p + 1
    end
    tran 2.5p $&stop
    set tp = $curplot
    let runs = runs + 1
    let tries = tries + 1
    let npts = length(time)

    * latch differences of each pair where its faster slicer crosses the level
    let p = 0
    while p < pairs
      let slot = 2*p + 1
      set slicer = $trim_slicers[$&slot]
      let da = v({$slicer}.ya) - v({$slicer}.yb)
      let slot = slot + 1
      set slicer = $trim_slicers[$&slot]
      let db = v({$slicer}.ya) - v({$slicer}.yb)
      let faster = abs(da)
      let faster = (abs(db) gt faster)*abs(db) + (abs(db) le faster)*faster
      let first = npts - mean(faster ge level)*npts
      let hit = 0
      if (first > 0)*(first < npts) > 0
        let hit = (faster[first] ge level)*(faster[first-1] lt level)
      end
      let crossed{$&p} = hit
      let at{$&p} = 0
      let dla{$&p} = 0
      let dlb{$&p} = 0
      if hit > 0
        let share = (level - faster[first-1])/(faster[first] - faster[first-1])
        let at{$&p} = time[first-1] + share*(time[first] - time[first-1])
        let dla{$&p} = da[first-1] + share*(da[first] - da[first-1])
        let dlb{$&p} = db[first-1] + share*(db[first] - db[first-1])
      end
      let p = p + 1
    end

    setplot const
    let unresolved = 0
    let p = 0
    while p < pairs
      let crossed{$&p} = {$tp}.crossed{$&p}
      let at{$&p} = {$tp}.at{$&p}
      let dla{$&p} = {$tp}.dla{$&p}
      let dlb{$&p} = {$tp}.dlb{$&p}
      let unresolved = unresolved + (crossed{$&p} lt 1)
      let p = p + 1
    end
    destroy $tp

    if unresolved > 0
      echo "error: code $&code unresolved in $&stop s"
      let failed = failed + 1
      let settled = pairs
    else
      * take each pair's root, or move its guess there and decide again
      let settled = 0
      let wrong = 0
      let latest = 0
      let p = 0
      while p < pairs
        let root = guess{$&p} - span - dla{$&p}*2*span/(dlb{$&p} - dla{$&p})
        let wrong = wrong + (dlb{$&p} - dla{$&p} gt 0)
        let moved = abs(root - guess{$&p})
        if moved < 2*span
          let threshold[64*p + code] = root
          let settled = settled + 1
        end
        let guess{$&p} = root
        let latest = (at{$&p} gt latest)*at{$&p} + (at{$&p} le latest)*latest
        let p = p + 1
      end
      if wrong > 0
        echo "error: code $&code decides the wrong way"
        let failed = failed + 1
        let settled = pairs
      end
      if settled = pairs
        let stop = latest + 100e-12
      end
    end
    if tries > 5
      echo "error: code $&code did not settle"
      let failed = failed + 1
      let settled = pairs
    end
  end
  let k = k + 1
end

* write each pair's table and measure its steps
let mv = 1000*threshold
let p = 0
foreach table $trim_tables
  let base = 64*p
  let stepmax{$&p} = 0
  let backward{$&p} = 0
  echo "* code mv" > {$table}.txt
  let code = 0
  while code < 64
    let value = mv[base + code]
    echo "$&code $&value" >> {$table}.txt
    if code > 0
      let delta = mv[base + code] - mv[base + code - 1]
      let stepmax{$&p} = (abs(delta) gt stepmax{$&p})*abs(delta) + (abs(delta) le stepmax{$&p})*stepmax{$&p}
      let backward{$&p} = backward{$&p} + (delta lt 0)
    end
    let code = code + 1
  end
  let p = p + 1
end

* report each table, then with more than one the worst of them for the rows
if failed > 0
  echo "error: $&failed codes have no threshold"
  quit 1
end
let p = 0
foreach table $trim_tables
  let low = mv[64*p]
  let high = mv[64*p + 63]
  let zero = mv[64*p + 32]
  let step = stepmax{$&p}
  let back = backward{$&p}
  echo "{$table}_low_mv = $&low"
  echo "{$table}_high_mv = $&high"
  echo "{$table}_zero_mv = $&zero"
  echo "{$table}_max_step_mv = $&step"
  echo "{$table}_backward_steps = $&back"
  if p = 0
    let worst_low = low
    let worst_high = high
    let worst_step = step
    let worst_back = back
  else
    let worst_low = (low gt worst_low)*low + (low le worst_low)*worst_low
    let worst_high = (high lt worst_high)*high + (high ge worst_high)*worst_high
    let worst_step = (step gt worst_step)*step + (step le worst_step)*worst_step
    let worst_back = (back gt worst_back)*back + (back le worst_back)*worst_back
  end
  let p = p + 1
end
if pairs > 1
  echo "trim_low_mv = $&worst_low"
  echo "trim_high_mv = $&worst_high"
  echo "trim_max_step_mv = $&worst_step"
  echo "trim_backward_steps = $&worst_back"
end
echo "trim_runs = $&runs"
