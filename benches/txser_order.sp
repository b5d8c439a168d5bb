* txser order and UI bench

* word launch delays after ph0, early and late
.param launch_a=0.3n launch_b=1.7n
Vsup VDD 0 {vdd}

* phases for the early copy
Vph0a ph0as 0 pulse(0 {vdd} 0n 50p 50p 1.95n 4n)
Vph1a ph1as 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vph2a ph2as 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vph3a ph3as 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
Rph0a ph0as ph0a 50
Rph1a ph1as ph1a 50
Rph2a ph2as ph2a 50
Rph3a ph3as ph3a 50

* words from the logic, early launch
Vd0a d0as 0 pwl(0 0 {4n+launch_a-100p} 0 {4n+launch_a} {vdd} {12n+launch_a-100p} {vdd} {12n+launch_a} 0 {16n+launch_a-100p} 0 {16n+launch_a} {vdd} {20n+launch_a-100p} {vdd} {20n+launch_a} 0 {24n+launch_a-100p} 0 {24n+launch_a} {vdd} {28n+launch_a-100p} {vdd} {28n+launch_a} 0 {32n+launch_a-100p} 0 {32n+launch_a} {vdd} {36n+launch_a-100p} {vdd} {36n+launch_a} 0)
Vd1a d1as 0 pwl(0 {vdd} {4n+launch_a-100p} {vdd} {4n+launch_a} 0 {12n+launch_a-100p} 0 {12n+launch_a} {vdd} {20n+launch_a-100p} {vdd} {20n+launch_a} 0 {28n+launch_a-100p} 0 {28n+launch_a} {vdd} {36n+launch_a-100p} {vdd} {36n+launch_a} 0)
Vd2a d2as 0 pwl(0 0 {8n+launch_a-100p} 0 {8n+launch_a} {vdd} {12n+launch_a-100p} {vdd} {12n+launch_a} 0 {20n+launch_a-100p} 0 {20n+launch_a} {vdd} {24n+launch_a-100p} {vdd} {24n+launch_a} 0 {28n+launch_a-100p} 0 {28n+launch_a} {vdd} {36n+launch_a-100p} {vdd} {36n+launch_a} 0)
Vd3a d3as 0 pwl(0 {vdd} {4n+launch_a-100p} {vdd} {4n+launch_a} 0 {8n+launch_a-100p} 0 {8n+launch_a} {vdd} {12n+launch_a-100p} {vdd} {12n+launch_a} 0 {16n+launch_a-100p} 0 {16n+launch_a} {vdd} {20n+launch_a-100p} {vdd} {20n+launch_a} 0 {24n+launch_a-100p} 0 {24n+launch_a} {vdd} {28n+launch_a-100p} {vdd} {28n+launch_a} 0 {36n+launch_a-100p} 0 {36n+launch_a} {vdd})
Rd0a d0as d0a 200
Rd1a d1as d1a 200
Rd2a d2as d2a 200
Rd3a d3as d3a 200

* serialiser and driver at code 28, early launch
Xser_a d0a d1a d2a d3a ph0a ph1a ph2a ph3a q_a VDD 0 txser
Xdrv_a q_a lo lo hi hi hi lo pad_a VDD 0 podtx
Cpad_a pad_a 0 200f
Rterm_a pad_a VDD 60

* phases for the late copy
Vph0b ph0bs 0 pulse(0 {vdd} 0n 50p 50p 1.95n 4n)
Vph1b ph1bs 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vph2b ph2bs 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vph3b ph3bs 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
Rph0b ph0bs ph0b 50
Rph1b ph1bs ph1b 50
Rph2b ph2bs ph2b 50
Rph3b ph3bs ph3b 50

* words from the logic, late launch
Vd0b d0bs 0 pwl(0 0 {4n+launch_b-100p} 0 {4n+launch_b} {vdd} {12n+launch_b-100p} {vdd} {12n+launch_b} 0 {16n+launch_b-100p} 0 {16n+launch_b} {vdd} {20n+launch_b-100p} {vdd} {20n+launch_b} 0 {24n+launch_b-100p} 0 {24n+launch_b} {vdd} {28n+launch_b-100p} {vdd} {28n+launch_b} 0 {32n+launch_b-100p} 0 {32n+launch_b} {vdd} {36n+launch_b-100p} {vdd} {36n+launch_b} 0)
Vd1b d1bs 0 pwl(0 {vdd} {4n+launch_b-100p} {vdd} {4n+launch_b} 0 {12n+launch_b-100p} 0 {12n+launch_b} {vdd} {20n+launch_b-100p} {vdd} {20n+launch_b} 0 {28n+launch_b-100p} 0 {28n+launch_b} {vdd} {36n+launch_b-100p} {vdd} {36n+launch_b} 0)
Vd2b d2bs 0 pwl(0 0 {8n+launch_b-100p} 0 {8n+launch_b} {vdd} {12n+launch_b-100p} {vdd} {12n+launch_b} 0 {20n+launch_b-100p} 0 {20n+launch_b} {vdd} {24n+launch_b-100p} {vdd} {24n+launch_b} 0 {28n+launch_b-100p} 0 {28n+launch_b} {vdd} {36n+launch_b-100p} {vdd} {36n+launch_b} 0)
Vd3b d3bs 0 pwl(0 {vdd} {4n+launch_b-100p} {vdd} {4n+launch_b} 0 {8n+launch_b-100p} 0 {8n+launch_b} {vdd} {12n+launch_b-100p} {vdd} {12n+launch_b} 0 {16n+launch_b-100p} 0 {16n+launch_b} {vdd} {20n+launch_b-100p} {vdd} {20n+launch_b} 0 {24n+launch_b-100p} 0 {24n+launch_b} {vdd} {28n+launch_b-100p} {vdd} {28n+launch_b} 0 {36n+launch_b-100p} 0 {36n+launch_b} {vdd})
Rd0b d0bs d0b 200
Rd1b d1bs d1b 200
Rd2b d2bs d2b 200
Rd3b d3bs d3b 200

* serialiser and driver at code 28, late launch
Xser_b d0b d1b d2b d3b ph0b ph1b ph2b ph3b q_b VDD 0 txser
Xdrv_b q_b lo lo hi hi hi lo pad_b VDD 0 podtx
Cpad_b pad_b 0 200f
Rterm_b pad_b VDD 60

* static code levels
Rhi his hi 1k
Vhi his 0 {vdd}
Rlo los lo 1k
Vlo los 0 0

.control
set noaskquit
echo "txser_order: two launch delays, eight words each"
tran 10p 46n
compose expect values 1 0 1 1 0 1 0 0 1 1 0 1 0 0 1 0 1 0 0 1 0 1 1 0 1 1 1 0 0 0 0 1

let errors = 0
let uimin = 1e9
let uimax = 0
let widths = 0
let broken = 0

* find the pipeline delay on the early copy
* The first pin bit of word 2 opens at 12 ns and follows three bits without a
* transition, so the first crossing after 11 ns belongs to it.
let vhi = -1
let vlo = -1
meas tran vhi max v(pad_a) from=11n to=46n
meas tran vlo min v(pad_a) from=11n to=46n
let thr = (vhi + vlo) / 2
let tfirst = -1
meas tran tfirst when v(pad_a)=$&thr td=11n cross=1
let delay = tfirst - 12n
if vlo <= 0 or vhi <= vlo or tfirst < 0 or delay < 0 or delay > 1.5n
  echo "txser_order: no pin delay found"
  let broken = 1
end

foreach tag a b
  echo "txser_order: copy $tag"

  * sample each bit at its centre
  let index = 0
  while index < 32 and broken = 0
    let tsample = 12n + index * 1n + 0.5n + delay
    let level = -1
    meas tran level find v(pad_$tag) at=$&tsample
    if level < 0
      let broken = broken + 1
    end
    let bit = level gt thr
    if bit ne expect[index]
      let errors = errors + 1
    end
    let index = index + 1
  end

  * widths of single bits between the 21 crossings of the eight words
  * A misordered stream has fewer crossings, and the loop then stops early.
  let tlast = -1
  let count = 0
  while count < 21 and broken = 0
    let next = count + 1
    let tcross = -1
    meas tran tcross when v(pad_$tag)=$&thr td=11n cross=$&next
    if tcross < 0
      break
    end
    let width = tcross - tlast
    if tlast > 0 and width > 0.5n and width < 1.5n
      let widths = widths + 1
      if width < uimin
        let uimin = width
      end
      if width > uimax
        let uimax = width
      end
    end
    let tlast = tcross
    let count = count + 1
  end
end

* edges at the pin, early copy
let v20 = vlo + 0.2 * (vhi - vlo)
let v80 = vlo + 0.8 * (vhi - vlo)
let rise = -1
let fall = -1
meas tran rise trig v(pad_a) val=$&v20 td=11n rise=1 targ v(pad_a) val=$&v80 td=11n rise=1
meas tran fall trig v(pad_a) val=$&v80 td=11n fall=1 targ v(pad_a) val=$&v20 td=11n fall=1
if rise <= 0 or fall <= 0
  let broken = broken + 1
end

if broken > 0 or widths < 8
  echo "txser_order: measurement failed"
  quit 1
end
let uimin_ps = uimin / 1p
let uimax_ps = uimax / 1p
let rise_ps = rise / 1p
let fall_ps = fall / 1p
let delay_ps = delay / 1p
echo "txser_order_errors = $&errors"
echo "txser_ui_min_ps = $&uimin_ps"
echo "txser_ui_max_ps = $&uimax_ps"
echo "txser_delay_ps = $&delay_ps"
echo "pad_rise_ps = $&rise_ps"
echo "pad_fall_ps = $&fall_ps"
quit 0
.endc
.end
