* Strobe noise at the receiver pins

Vdd vdd 0 {vdd}

* strobe pair held at its crossing behind the driver impedance
Vp sp 0 {0.6*vdd} ac 1
Vn sn 0 {0.6*vdd}
Rp sp pt 40
Rn sn pc 40
Vags agss 0 0
Rags agss ags 40
Xchs ags pt pc rs_l rs_t rs_c 0 chan
Xtsl rs_l vdd 0 rxterm
Xtst rs_t vdd 0 rxterm
Xtsc rs_c vdd 0 rxterm

* strobe receiver loaded by the delay line
Xamp rs_t rs_c sclk 0 vdd 0 dqsamp
Xdl sclk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd 0 dline

.control
set noaskquit

* Integrate the noise of v(rs_t) - v(rs_c) from 1 kHz to 20 GHz with the pair at its
* crossing. It holds the driver impedance, trace and terminations, with the receiver as
* load. The receiver, delay line and interpolator are left out, because at a static trip
* point their stages raise the low-frequency noise by a static gain that an edge crossing
* them in tens of picoseconds never sees.
noise v(rs_t, rs_c) vp dec 20 1k 20g
let total = 1000 * onoise_total
echo "strobe_pin_noise_mv = $&total"
quit 0
.endc
.end
