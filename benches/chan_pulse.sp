* Channel pulse response bench

* one UI pulse behind 50 ohm, neighbours terminated
Vsrc src 0 pulse(0 1 0.5n 50p 50p 950p 20n)
Rsrc src nc 50
Rnear_l nl 0 50
Rnear_r nr 0 50
Rfar_l fl 0 50
Rfar_c fc 0 50
Rfar_r fr 0 50

* channel without pads
Xchan nl nc nr fl fc fr 0 chan cpad=0

.option noinit

.control
tran 0.5p 4n 0 0.5p

* measure peak and 50% delay, with sentinels so that a failed meas stops the deck
let far_peak = 1e99
let far_delay = 1e99
meas tran far_peak max v(fc) > /dev/null
let far_half = far_peak/2
meas tran far_delay trig v(src) val=0.5 rise=1 targ v(fc) val=$&far_half rise=1 > /dev/null
if far_peak > 1e98 | far_delay > 1e98
  echo chan_pulse: measurement failed
  quit 1
end
let far_peak_mv = far_peak*1e3
let far_delay_ps = far_delay*1e12
echo "far_peak_mv = $&far_peak_mv"
echo "far_delay_ps = $&far_delay_ps"

* write source (open circuit) and far-end waveforms
wrdata chan_source.txt v(src)
wrdata chan_far.txt v(fc)
echo chan_pulse: wrote chan_source.txt and chan_far.txt
quit 0
.endc
.end
