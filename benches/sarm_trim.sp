* sarm trim and resolve bench

* supply and reference behind the ladder impedance
Vdd vdd 0 {vdd}
Vref vr 0 {0.75*vdd}
Rref vr inn 2k
Cref inn 0 2p

* data and strobe through 50 ohm
Vdat dat 0 PULSE({0.75*vdd} {0.75*vdd} 1.2n 60p 60p 10n 20n)
Rdat dat inp 50
Vclk ck0 0 PULSE(0 {vdd} 0.2n 60p 60p 0.94n 2n)
Rclk ck0 clk 50

* static controls
Vcal cal 0 0
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 0

Xdut inp inn cal clk trim0 trim1 trim2 trim3 trim4 trim5 out outb vdd 0 sarm

* des24 first-rank flops as load
Xloada 0 out vdd 0 0 vdd vdd qa sky130_fd_sc_hd__dfrtn_1
Xloadb 0 outb vdd 0 0 vdd vdd qb sky130_fd_sc_hd__dfrtn_1

.control
save out outb inn clk vdd vr
op
setplot const
let vsup = op1.vdd
let vcm = op1.vr
let half = vsup/2
destroy op1
echo "supply $&vsup V, reference $&vcm V"

* choose codes to search
compose codes values 0 1 15 16 28 29 30 31 32 33 34 35 47 48 62 63
let ncodes = length(codes)
let offsets = codes*0
let failed = 0

let k = 0
while k < ncodes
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

  * bisect the input difference after checking both ends
  let lo = -0.2
  let hi = 0.2
  let step = 0
  while step < 14
    let d = (lo + hi)/2
    if step = 0
      let d = lo
    end
    if step = 1
      let d = hi
    end
    let level = vcm + d
    alter @vdat[pulse] = [ $&level $&level 1.2n 60p 60p 10n 20n ]
    tran 5p 0.9n
    set tp = $curplot
    let lastout = v(out)[length(v(out)) - 1]
    let lastoutb = v(outb)[length(v(outb)) - 1]
    setplot const
    let dec = {$tp}.lastout
    let decb = {$tp}.lastoutb
    destroy $tp
    * a tiny difference may leave the latch unresolved, so compare the two sides
    if step = 0
      if dec > half - 0.1*vsup
        let failed = failed + 1
      end
    end
    if step = 1
      if dec < half + 0.1*vsup
        let failed = failed + 1
      end
    end
    if step > 1
      if dec > decb
        let hi = d
      else
        let lo = d
      end
    end
    let step = step + 1
  end
  let offsets[k] = 1000*(lo + hi)/2
  let off = offsets[k]
  echo "code $&code offset $&off mV"
  let k = k + 1
end

* measure steps between adjacent codes
let stepmax = 0
let backward = 0
let zerocode = codes[0]
let zerooff = offsets[0]
let k = 1
while k < ncodes
  if codes[k] - codes[k-1] = 1
    let delta = offsets[k] - offsets[k-1]
    if abs(delta) > stepmax
      let stepmax = abs(delta)
    end
    if delta < 0
      let backward = backward + 1
    end
  end
  if abs(offsets[k]) < abs(zerooff)
    let zerocode = codes[k]
    let zerooff = offsets[k]
  end
  let k = k + 1
end

* set the zero code
let code = zerocode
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

* time 10 mV decisions of both signs from the opposite state
* The crossing index counts the samples still on the old side after the start time, so
* it holds only for a single crossing, which the final state checks.
let resolve = 0
let sign = -1
while sign < 2
  let first = vcm + zerooff/1000 - sign*0.1
  let second = vcm + zerooff/1000 + sign*0.01
  alter @vdat[pulse] = [ $&first $&second 1.2n 60p 60p 10n 20n ]
  tran 2p 3.1n
  set tp = $curplot
  let late = time gt 1.9e-9
  let nbefore = length(time) - mean(late)*length(time)
  let iclk = nbefore + mean(late and (v(clk) lt half))*length(time)
  let tclk = time[iclk-1] + (half - v(clk)[iclk-1])*(time[iclk] - time[iclk-1])/(v(clk)[iclk] - v(clk)[iclk-1])
  if sign > 0
    let iout = nbefore + mean(late and (v(out) lt half))*length(time)
  else
    let iout = nbefore + mean(late and (v(out) gt half))*length(time)
  end
  let tout = time[iout-1] + (half - v(out)[iout-1])*(time[iout] - time[iout-1])/(v(out)[iout] - v(out)[iout-1])
  let lastout = v(out)[length(v(out)) - 1]
  let delay = tout - tclk
  setplot const
  let dec = {$tp}.lastout
  let delay = {$tp}.delay
  destroy $tp
  if sign*(dec - half) < 0
    let failed = failed + 1
  end
  let delayps = delay*1e12
  echo "sign $&sign clk to out $&delayps ps"
  if delayps > resolve
    let resolve = delayps
  end
  let sign = sign + 2
end

* measure kickback on the reference over alternating decisions
let low = vcm - 0.2
let high = vcm + 0.2
alter @vdat[pulse] = [ $&low $&high 1.2n 60p 60p 1.94n 4n ]
tran 5p 8.3n
set tp = $curplot
let kick = vecmax(abs(v(inn) - vcm))
setplot const
let kick = 1000*{$tp}.kick
destroy $tp

* report
if failed > 0
  echo "error: $&failed decisions were wrong or not full swing"
  quit 1
end
let neg = offsets[0]
let pos = offsets[ncodes-1]
echo "trim_range_neg_mv = $&neg"
echo "trim_range_pos_mv = $&pos"
echo "trim_step_max_mv = $&stepmax"
echo "trim_backward_steps = $&backward"
echo "trim_zero_code = $&zerocode"
echo "resolve_10mv_ps = $&resolve"
echo "kickback_mv = $&kick"
.endc
.end
