* txser and podtx order and bit widths at the far end

.include ../channel/chan.spice

* word launch delays after ph0, early and late
.param launch_a=0.3n launch_b=1.7n
Vsup VDD 0 {vdd}

* bench phases, 250 MHz, 90 degrees apart
Vph0 ph0s 0 pulse(0 {vdd} 0n 50p 50p 1.95n 4n)
Vph1 ph1s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vph2 ph2s 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vph3 ph3s 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
Rph0 ph0s ph0 50
Rph1 ph1s ph1 50
Rph2 ph2s ph2 50
Rph3 ph3s ph3 50

* words from the logic behind 200 ohm
* Each word is launched early or late after its ph0 edge (b a b b a a b b a from the
* second word on), so every bit moves at both delays and between them.
Vd0 d0s 0 pwl(0 0 {4n+launch_b-100p} 0 {4n+launch_b} {vdd} {12n+launch_b-100p} {vdd} {12n+launch_b} 0 {16n+launch_b-100p} 0 {16n+launch_b} {vdd} {20n+launch_a-100p} {vdd} {20n+launch_a} 0 {24n+launch_a-100p} 0 {24n+launch_a} {vdd} {28n+launch_b-100p} {vdd} {28n+launch_b} 0 {32n+launch_b-100p} 0 {32n+launch_b} {vdd} {36n+launch_a-100p} {vdd} {36n+launch_a} 0)
Vd1 d1s 0 pwl(0 {vdd} {4n+launch_b-100p} {vdd} {4n+launch_b} 0 {12n+launch_b-100p} 0 {12n+launch_b} {vdd} {20n+launch_a-100p} {vdd} {20n+launch_a} 0 {28n+launch_b-100p} 0 {28n+launch_b} {vdd} {36n+launch_a-100p} {vdd} {36n+launch_a} 0)
Vd2 d2s 0 pwl(0 0 {8n+launch_a-100p} 0 {8n+launch_a} {vdd} {12n+launch_b-100p} {vdd} {12n+launch_b} 0 {20n+launch_a-100p} 0 {20n+launch_a} {vdd} {24n+launch_a-100p} {vdd} {24n+launch_a} 0 {28n+launch_b-100p} 0 {28n+launch_b} {vdd} {36n+launch_a-100p} {vdd} {36n+launch_a} 0)
Vd3 d3s 0 pwl(0 {vdd} {4n+launch_b-100p} {vdd} {4n+launch_b} 0 {8n+launch_a-100p} 0 {8n+launch_a} {vdd} {12n+launch_b-100p} {vdd} {12n+launch_b} 0 {16n+launch_b-100p} 0 {16n+launch_b} {vdd} {20n+launch_a-100p} {vdd} {20n+launch_a} 0 {24n+launch_a-100p} 0 {24n+launch_a} {vdd} {28n+launch_b-100p} {vdd} {28n+launch_b} 0 {36n+launch_a-100p} 0 {36n+launch_a} {vdd})
Rd0 d0s d0 200
Rd1 d1s d1 200
Rd2 d2s d2 200
Rd3 d3s d3 200

* ZQ code behind 1 kohm, set by the search below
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

* quiet neighbours, idle high behind 40 ohm
Vquiet quiets 0 {vdd}
Rql quiets nl 40
Rqr quiets nr 40

* serialiser and driver into the channel and the termination
Xser d0 d1 d2 d3 ph0 ph1 ph2 ph3 q VDD 0 txser
Vdrv VDD vdd_drv 0
Xdrv q z0 z1 z2 z3 z4 z5 pad vdd_drv 0 podtx
Xch nl pad nr fl far fr 0 chan
Xtl fl VDD 0 rxterm
Xtc far VDD 0 rxterm
Xtr fr VDD 0 rxterm

* calibration copy of the driver, pin held at VDDQ/2, static in the transient
Vcal cal 0 {vdd/2}
Rcal lows lowin 1k
Vlow lows 0 0
Xcal lowin z0 z1 z2 z3 z4 z5 cal VDD 0 podtx

.options klu

.control
set noaskquit
echo "txser_order: ZQ code for 40 ohm, then eight words at two launch delays"

* pick the ZQ code by a six-step search on the calibration copy
* The search keeps the strongest code that still leaves the leg above 40 ohm.
op
let rail = v(VDD)
set high = $&rail
set zqcode = 0
foreach bit 5 4 3 2 1 0
  alter vz$bit dc = $high
  op
  let ohm = v(cal) / (-i(vcal))
  if ohm > 40
    let code = $zqcode + 2^$bit
    set zqcode = $&code
  else
    alter vz$bit dc = 0
  end
end
op
let ohm = v(cal) / (-i(vcal))
set ron = $&ohm
echo "txser_order: ZQ code $zqcode, $ron ohm"
let distance = abs(ohm - 40)
if distance > 4
  echo "txser_order: the search found no code near 40 ohm"
  quit 1
end

* save the pull-up and pull-down currents for the overlap
save all @m.xdrv.xmup.msky130_fd_pr__pfet_01v8[id]
save @m.xdrv.xmfix.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xm5.msky130_fd_pr__nfet_01v8[id]
save @m.xdrv.xm4.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xm3.msky130_fd_pr__nfet_01v8[id]
save @m.xdrv.xm2.msky130_fd_pr__nfet_01v8[id] @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id]
save @m.xdrv.xm0.msky130_fd_pr__nfet_01v8[id]

* bypass only in the transient, since it spoils the operating point at ff
option bypass=1
tran 20p 46n
compose expect values 1 0 1 1 0 1 0 0 1 1 0 1 0 0 1 0 1 0 0 1 0 1 1 0 1 1 1 0 0 0 0 1

let errors = 0
let onemin = 1e9
let onemax = 0
let zeromin = 1e9
let zeromax = 0
let ones = 0
let zeros = 0
let broken = 0

* find the delay to the far end
* The first pin bit of word 2 opens at 12 ns and follows three bits without a
* transition, so the first crossing after 11 ns belongs to it.
let vhi = -1
let vlo = -1
meas tran vhi max v(far) from=11n to=46n
meas tran vlo min v(far) from=11n to=46n
let thr = (vhi + vlo) / 2
let tfirst = -1
meas tran tfirst when v(far)=$&thr td=11n cross=1
let delay = tfirst - 12n
if vlo <= 0 or vhi <= vlo or tfirst < 0 or delay < 0 or delay > 1.5n
  echo "txser_order: no far-end delay found"
  let broken = 1
end

* take the threshold between the settled levels
* The extremes hold the far-end overshoot, so the levels are read over the last
* 300 ps of the longest runs instead, three ones from bit 24 and four zeros from bit 27.
let settledhi = -1
let settledlo = -1
let hifrom = 12n + 27n + delay - 400p
let hito = hifrom + 300p
let lofrom = 12n + 31n + delay - 400p
let loto = lofrom + 300p
meas tran settledhi avg v(far) from=$&hifrom to=$&hito
meas tran settledlo avg v(far) from=$&lofrom to=$&loto
if settledlo <= 0 or settledhi <= settledlo or settledhi > vhi or settledlo < vlo
  echo "txser_order: no settled far-end levels"
  let broken = 1
end
let thr = (settledhi + settledlo) / 2
let tfirst = -1
meas tran tfirst when v(far)=$&thr td=11n cross=1
let delay = tfirst - 12n
if tfirst < 0 or delay < 0 or delay > 1.5n
  echo "txser_order: no far-end delay found at the settled threshold"
  let broken = 1
end

* sample each bit at its centre
let index = 0
while index < 32 and broken = 0
  let tsample = 12n + index * 1n + 0.5n + delay
  let level = -1
  meas tran level find v(far) at=$&tsample
  if level < 0
    let broken = broken + 1
  end
  let bit = level gt thr
  if bit ne expect[index]
    let errors = errors + 1
  end
  let index = index + 1
end

* widths of single ones and zeros between successive crossings
let tlast = -1
let count = 0
while count < 21 and broken = 0
  let next = count + 1
  let tcross = -1
  meas tran tcross when v(far)=$&thr td=11n cross=$&next
  if tcross < 0
    break
  end
  let width = tcross - tlast
  if tlast > 0 and width > 0.5n and width < 1.5n
    let tmiddle = tlast + width / 2
    let level = -1
    meas tran level find v(far) at=$&tmiddle
    if level > thr
      let ones = ones + 1
      if width < onemin
        let onemin = width
      end
      if width > onemax
        let onemax = width
      end
    else
      let zeros = zeros + 1
      if width < zeromin
        let zeromin = width
      end
      if width > zeromax
        let zeromax = width
      end
    end
  end
  let tlast = tcross
  let count = count + 1
end

* edges at the near end
let v20 = vlo + 0.2 * (vhi - vlo)
let v80 = vlo + 0.8 * (vhi - vlo)
let rise = -1
let fall = -1
meas tran rise trig v(pad) val=$&v20 td=11n rise=1 targ v(pad) val=$&v80 td=11n rise=1
meas tran fall trig v(pad) val=$&v80 td=11n fall=1 targ v(pad) val=$&v20 td=11n fall=1
if rise <= 0 or fall <= 0
  let broken = broken + 1
end

* highest near-end pad voltage
let padmax = -1
meas tran padmax max v(pad) from=0 to=46n
if padmax <= 0
  let broken = broken + 1
end

* write the driver currents, each positive in its own conducting sense
* The PMOS drain current is positive when it flows out of the drain into the pad.
let pullup = @m.xdrv.xmup.msky130_fd_pr__pfet_01v8[id]
let pulldown = @m.xdrv.xmfix.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xm5.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xm4.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xm3.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xm2.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xm1.msky130_fd_pr__nfet_01v8[id] + @m.xdrv.xm0.msky130_fd_pr__nfet_01v8[id]
let pad = v(pad)

* take the pull-up's channel current out of the driver's supply to leave the pre-driver's
* The pull-up's drain junction and overlap currents stay in, about 1 mA at a pad edge.
let predriver = i(vdrv) - pullup
set wr_singlescale
set wr_vecnames
wrdata txser_currents.txt pad pullup pulldown predriver

* supply current over the eight words
let supply = -1
meas tran supply avg i(vsup) from=12n to=44n

if broken > 0 or ones < 4 or zeros < 4
  echo "txser_order: measurement failed"
  quit 1
end
let onemin_ps = onemin / 1p
let onemax_ps = onemax / 1p
let zeromin_ps = zeromin / 1p
let zeromax_ps = zeromax / 1p
let rise_ps = rise / 1p
let fall_ps = fall / 1p
let delay_ps = delay / 1p
let low_pct = 100 * vlo / vhi
let supply_ma = -1000 * supply
echo "order_errors = $&errors"
echo "width_one_min_ps = $&onemin_ps"
echo "width_one_max_ps = $&onemax_ps"
echo "width_zero_min_ps = $&zeromin_ps"
echo "width_zero_max_ps = $&zeromax_ps"
echo "txser_zq_code = $zqcode"
echo "txser_ron_ohm = $ron"
echo "far_delay_ps = $&delay_ps"
echo "far_low_pct = $&low_pct"
echo "pad_rise_ps = $&rise_ps"
echo "pad_fall_ps = $&fall_ps"
echo "txser_supply_ma = $&supply_ma"
echo "far_high_v = $&settledhi"
echo "far_low_v = $&settledlo"
echo "pad_max_v = $&padmax"
quit 0
.endc
.end
