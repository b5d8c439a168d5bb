* Strobe insertion step
.csparam vddc = {vdd}

Vdd VDD 0 {vdd}
Vhi hi 0 {vdd}

* strobe pair, falling at 0.1 ns and rising at 1.1 ns
Vp sp 0 pulse({vdd} 0.95 25p 150p 150p 850p 2n)
Vn sn 0 pulse(0.95 {vdd} 25p 150p 150p 850p 2n)
Rp sp inp 40
Rn sn inn 40
Cp inp 0 200f
Cn inn 0 200f

* strobe receiver and delay line, without and with the step
Xrx0 inp inn dqs0 0 VDD 0 dqsamp
Xline0 dqs0 a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 VDD 0 dline
Xrx1 inp inn dqs1 hi VDD 0 dqsamp
Xline1 dqs1 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 VDD 0 dline

* load the first taps as the multiplexer leaves do
Ca0 a0 0 5f
Cb0 b0 0 5f

.options klu
.control
set noaskquit
save v(a0) v(b0)
* Run to 5.2 ns, so that a step of a whole UI after tap 0's rising edge near 3.8 ns at ss
* still lands inside the transient.
tran 2p 5.2n 0 20p
let half = vddc / 2

* time tap 0 of both lines after 2 ns
* Tap 0 has the polarity of clk, and its falling edge gives clkb.
let r0 = -1
let r1 = -1
let f0 = -1
let f1 = -1
meas tran r0 when v(a0)=$&half rise=1 td=2n > /dev/null
meas tran r1 when v(b0)=$&half rise=1 td=$&r0 > /dev/null
meas tran f0 when v(a0)=$&half fall=1 td=2n > /dev/null
meas tran f1 when v(b0)=$&half fall=1 td=$&f0 > /dev/null
if r0 < 0 or r1 < 0 or f0 < 0 or f1 < 0
  echo "error: tap 0 does not toggle"
  quit 1
end
let rise = (r1 - r0) * 1e12
let fall = (f1 - f0) * 1e12
echo "insertion_step_rise_ps = $&rise"
echo "insertion_step_fall_ps = $&fall"
quit
.endc
.end
