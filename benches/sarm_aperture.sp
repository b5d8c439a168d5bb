* sarm aperture bench

* supply and reference behind the ladder impedance
Vdd vdd 0 {vdd}
Vref vr 0 {0.75*vdd}
Rref vr inn 2k
Cref inn 0 2p

* data step and strobe through 50 ohm
Vdat dat 0 PULSE({0.75*vdd-0.2} {0.75*vdd+0.2} 0.5n 60p 60p 10n 20n)
Rdat dat inp 50
Vclk ck0 0 PULSE(0 {vdd} 0.5n 60p 60p 0.94n 2n)
Rclk ck0 clk 50

* zero trim code 32
Vt5 t5 0 {vdd}

Xdut inp inn 0 clk 0 0 0 0 0 t5 out outb vdd 0 sarm

* des24 first-rank flops as load
Xloada 0 out vdd 0 0 vdd vdd qa sky130_fd_sc_hd__dfrtn_1
Xloadb 0 outb vdd 0 0 vdd vdd qb sky130_fd_sc_hd__dfrtn_1

.control
save out outb inp clk vdd vr
op
setplot const
let vsup = op1.vdd
let vcm = op1.vr
let half = vsup/2
destroy op1
let failed = 0
let apertures = vector(2)*0

* sweep a rising step, then a falling one
let dir = 0
while dir < 2
  let before = vcm - 0.2
  let after = vcm + 0.2
  if dir = 1
    let before = vcm + 0.2
    let after = vcm - 0.2
  end

  * bisect the step delay after checking both ends
  let early = 0.2e-9
  let lateedge = 0.8e-9
  let step = 0
  while step < 12
    let td = (early + lateedge)/2
    if step = 0
      let td = early
    end
    if step = 1
      let td = lateedge
    end
    alter @vdat[pulse] = [ $&before $&after $&td 60p 60p 10n 20n ]
    tran 5p 1.3n
    set tp = $curplot
    let lastout = v(out)[length(v(out)) - 1]
    let lastoutb = v(outb)[length(v(outb)) - 1]
    setplot const
    let dec = {$tp}.lastout
    let decb = {$tp}.lastoutb
    destroy $tp
    * seen marks a decision that took the new level
    let seen = (dec gt decb) eq (after gt before)
    if step = 0
      if seen < 1
        let failed = failed + 1
      end
    end
    if step = 1
      if seen > 0
        let failed = failed + 1
      end
    end
    if step > 1
      if seen > 0
        let early = td
      else
        let lateedge = td
      end
    end
    let step = step + 1
  end

  * time the input crossing against the strobe at the flip point
  let td = (early + lateedge)/2
  alter @vdat[pulse] = [ $&before $&after $&td 60p 60p 10n 20n ]
  tran 1p 1.3n
  set tp = $curplot
  let npts = length(time)
  let iclk = mean(v(clk) lt half)*npts
  let tclk = time[iclk-1] + (half - v(clk)[iclk-1])*(time[iclk] - time[iclk-1])/(v(clk)[iclk] - v(clk)[iclk-1])
  let oldside = (v(inp) gt vcm) eq (before gt vcm)
  let iinp = mean(oldside)*npts
  let tinp = time[iinp-1] + (vcm - v(inp)[iinp-1])*(time[iinp] - time[iinp-1])/(v(inp)[iinp] - v(inp)[iinp-1])
  let aperture = 1e12*(tinp - tclk)
  setplot const
  let apertures[dir] = {$tp}.aperture
  destroy $tp
  let ap = apertures[dir]
  echo "step direction $&dir aperture $&ap ps"
  let dir = dir + 1
end

* report
if failed > 0
  echo "error: a step far from the strobe edge was decided wrongly"
  quit 1
end
let rise = apertures[0]
let fall = apertures[1]
let mid = (rise + fall)/2
echo "sarm_aperture_rise_ps = $&rise"
echo "sarm_aperture_fall_ps = $&fall"
echo "sarm_aperture_ps = $&mid"
.endc
.end
