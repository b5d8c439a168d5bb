* Strobe receiver duty at a small swing
.csparam vddc = {vdd}

* The strobe's low level lies at 47 to 57% of VDDQ, so its common mode lies at 73.5 to 78.5%.
.param cmlow = {0.735 * vdd}
.param cmhigh = {0.785 * vdd}
.param swing = 0.05

Vdd VDD 0 {vdd}

* drive +/-100 mV pairs at both ends of the common-mode range
Vpl spl 0 pulse({cmlow - swing} {cmlow + swing} 0.5n 150p 150p 850p 2n)
Vnl snl 0 pulse({cmlow + swing} {cmlow - swing} 0.5n 150p 150p 850p 2n)
Vph sph 0 pulse({cmhigh - swing} {cmhigh + swing} 0.5n 150p 150p 850p 2n)
Vnh snh 0 pulse({cmhigh + swing} {cmhigh - swing} 0.5n 150p 150p 850p 2n)

* source through the termination and the pad capacitance
Rpl spl pl 30
Rnl snl nl 30
Rph sph ph 30
Rnh snh nh 30
Cpl pl 0 200f
Cnl nl 0 200f
Cph ph 0 200f
Cnh nh 0 200f

* receive into the delay line
Xrxl pl nl ql 0 VDD 0 dqsamp
Xlinel ql la0 la1 la2 la3 la4 la5 la6 la7 la8 la9 la10 la11 la12 la13 la14 la15 la16 la17 la18 la19 la20 la21 la22 la23 la24 la25 la26 la27 la28 la29 la30 la31 la32 VDD 0 dline
Xrxh ph nh qh 0 VDD 0 dqsamp
Xlineh qh lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 lb11 lb12 lb13 lb14 lb15 lb16 lb17 lb18 lb19 lb20 lb21 lb22 lb23 lb24 lb25 lb26 lb27 lb28 lb29 lb30 lb31 lb32 VDD 0 dline

* reference pulses of 50% and 40% duty, and a level that never toggles
Vr50 r50 0 pulse(0 {vdd} 4.1n 100p 100p 0.9n 2n)
Vr40 r40 0 pulse(0 {vdd} 4.1n 100p 100p 0.7n 2n)
Vflat flat 0 {0.3 * vdd}

.options klu bypass=1 reltol=2e-3
.control
set noaskquit
save v(pl) v(nl) v(ph) v(nh) v(ql) v(qh) v(r50) v(r40) v(flat)
tran 2p 11.4n 0 20p
let half = vddc / 2
let start = 4e-9
let early = start - 300e-12
let near = start + 20e-12

* measure duty over three periods and count edges over 6 ns
* A node that misses an edge, or whose three periods do not add up to 6 ns within 0.3 ns,
* keeps the flag ok at 0.
let duties = vector(5)
let oks = vector(5)
let counts = vector(5)
let inside = (time ge start) * (time lt start + 6e-9)
let last = length(time) - 1
let k = 0
foreach node r50 r40 flat ql qh
  let ok = 1
  let edges = vector(7)
  let at = start
  let n = 0
  let rising = 1
  while n < 7
    let edge = -1
    if rising = 1
      meas tran edge when v($node)=$&half rise=1 td=$&at > /dev/null
    else
      meas tran edge when v($node)=$&half fall=1 td=$&at > /dev/null
    end

    * time an edge that straddles the window start again from earlier
    * A meas whose td falls inside an edge interpolates across td and can return a crossing
    * 25 ps early, so such an edge is timed again from 300 ps before the window.
    if n = 0 and edge > 0 and edge < near
      meas tran edge when v($node)=$&half rise=1 td=$&early > /dev/null
    end
    if edge < 0
      let ok = 0
      break
    end
    let edges[n] = edge
    let at = edge
    let rising = 1 - rising
    let n = n + 1
  end

  let duty = -1
  if ok = 1
    let span = edges[6] - edges[0]
    if abs(span - 6e-9) > 0.3e-9
      let ok = 0
    else
      let duty = 100 * (edges[1] - edges[0] + edges[3] - edges[2] + edges[5] - edges[4]) / span
    end
  end

  let high = v($node) gt half
  let count = 0
  let i = 1
  while i <= last
    if inside[i] and inside[i - 1] and high[i] ne high[i - 1]
      let count = count + 1
    end
    let i = i + 1
  end
  let duties[k] = duty
  let oks[k] = ok
  let counts[k] = count
  let k = k + 1
end

* check the arithmetic on the reference pulses
let ref50 = duties[0]
let ref40 = duties[1]
echo "sense_check_50_pct = $&ref50"
echo "sense_check_40_pct = $&ref40"
if oks[0] = 0 or oks[1] = 0 or abs(ref50 - 50) > 0.2 or abs(ref40 - 40) > 0.2
  echo "error: the duty measurement misreads its reference pulses"
  quit 1
end
if counts[0] ne 6 or counts[1] ne 6
  echo "error: the edge count misreads its reference pulses"
  quit 1
end
if oks[2] ne 0 or counts[2] ne 0
  echo "error: the duty measurement accepts a level that never toggles"
  quit 1
end

* check the worst-case pick in both orders
let forward = vector(2)
let forward[0] = ref50
let forward[1] = ref40
let backward = vector(2)
let backward[0] = ref40
let backward[1] = ref50
if vecmin(forward) ne ref40 or vecmin(backward) ne ref40 or vecmax(forward) ne ref50 or vecmax(backward) ne ref50
  echo "error: the worst-case pick depends on the order"
  quit 1
end

* report the receivers
let lowcm = duties[3]
let highcm = duties[4]
let edgeslow = counts[3]
let edgeshigh = counts[4]
echo "sense_edges_low_cm = $&edgeslow"
echo "sense_edges_high_cm = $&edgeshigh"
if oks[3] = 0 or oks[4] = 0
  echo "error: the receiver misses an edge at +/-100 mV"
  quit 1
end
let pair = vector(2)
let pair[0] = lowcm
let pair[1] = highcm
let lowest = vecmin(pair)
let highest = vecmax(pair)
let errors = abs(edgeslow - 6) + abs(edgeshigh - 6)
echo "sense_duty_low_cm_pct = $&lowcm"
echo "sense_duty_high_cm_pct = $&highcm"
echo "sense_duty_min_pct = $&lowest"
echo "sense_duty_max_pct = $&highest"
echo "sense_edge_errors = $&errors"

* print the CPU time of this run
shell python3 -c "import os; p = os.getppid(); f = open('/proc/%d/stat' % p).read().split(); p = int(f[3]) if f[1] == '(sh)' else p; f = open('/proc/%d/stat' % p).read().split(); print('strobe_sense_cpu_s', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
