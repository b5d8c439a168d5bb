* DQ levels at the slicer input

* ZQ code from sim/lane.py
.include lane_codes.spice

Vdd vdd 0 {vdd}
Vdin dins 0 0
Rdin dins din 200

* code bits behind 1 kohm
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

* driver, channel with quiet neighbours, termination and slicer inputs
Xpod din zq0 zq1 zq2 zq3 zq4 zq5 dq vdd 0 podtx
Ragl agl 0 40
Ragr agr 0 40
Xch agl dq agr rx_l rx_dq rx_r 0 chan
Xtl rx_l vdd 0 rxterm
Xtr rx_r vdd 0 rxterm
Xtdq rx_dq vdd 0 rxterm

.control
let vddc = @vdd[dc]
op
let low = v(rx_dq) * 1000
echo "level_low_mv = $&low"
alter vdin dc = $&vddc
op
let high = v(rx_dq) * 1000
echo "level_high_mv = $&high"
quit
.endc
.end
