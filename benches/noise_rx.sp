* Noise at the slicer input

* ZQ code from the bench script
.include lane_codes.spice

Vdd vdd 0 {vdd}
Vdin dins 0 0 ac 1
Rdin dins din 200

* code bits behind 1 kohm, reference at code 32
Rzq0 zqs0 zq0 1k
Rzq1 zqs1 zq1 1k
Rzq2 zqs2 zq2 1k
Rzq3 zqs3 zq3 1k
Rzq4 zqs4 zq4 1k
Rzq5 zqs5 zq5 1k
Vzq0 zqs0 0 {vdd*zqb0}
Vzq1 zqs1 0 {vdd*zqb1}
Vzq2 zqs2 0 {vdd*zqb2}
Vzq3 zqs3 0 {vdd*zqb3}
Vzq4 zqs4 0 {vdd*zqb4}
Vzq5 zqs5 0 {vdd*zqb5}
Rlo los lo 1k
Vlo los 0 0
Rhi his hi 1k
Vhi his 0 {vdd}

* driver, channel with quiet neighbours, terminations, reference and both slicers
Xpod din zq0 zq1 zq2 zq3 zq4 zq5 dq vdd 0 podtx
Xpl lo zq0 zq1 zq2 zq3 zq4 zq5 agl vdd 0 podtx
Xpr lo zq0 zq1 zq2 zq3 zq4 zq5 agr vdd 0 podtx
Xch agl dq agr rx_l rx_dq rx_r 0 chan
Xtl rx_l vdd 0 rxterm
Xtr rx_r vdd 0 rxterm
Xtdq rx_dq vdd 0 rxterm
Xvref lo lo lo lo lo hi vref vdd 0 vrefdac
Xslr rx_dq vref lo lo lo lo lo lo lo hi dr drb vdd 0 sarm
Xslf rx_dq vref lo lo lo lo lo lo lo hi df dfb vdd 0 sarm

* Integrate the noise of v(rx_dq) - v(vref) from 1 kHz to 20 GHz, the driver held low and
* then high. It holds the driver, trace, termination and reference ladder and stops at the
* slicer gates, since a clocked slicer has no small-signal operating point.
.control
set noaskquit
let vddc = @vdd[dc]
noise v(rx_dq, vref) vdin dec 20 1k 20g
let low = 1000 * onoise_total
echo "noise_low_mv = $&low"
alter vdin dc = $&vddc
noise v(rx_dq, vref) vdin dec 20 1k 20g
let high = 1000 * onoise_total
echo "noise_high_mv = $&high"
quit 0
.endc
.end
