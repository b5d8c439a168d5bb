* Through and crosstalk step responses

* ZQ code from sim/lane.py
.include lane_codes.spice

Vdd vdd 0 {vdd}

* victim steps up at 1 ns, down at 6 ns, up again at 21 ns
Vvic vics 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 21n 0 21.1n {vdd})
Rvic vics vic 200
* left neighbour steps under a low victim (11, 16 ns) and a high one (26, 31 ns)
Vagg aggs 0 pwl(0 0 11n 0 11.1n {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 31n {vdd} 31.1n 0)
Ragg aggs agg 200
Rquiet quiets quiet 200
Vquiet quiets 0 0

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

* three drivers, the channel and three terminations
Xpl agg zq0 zq1 zq2 zq3 zq4 zq5 pl vdd 0 podtx
Xpc vic zq0 zq1 zq2 zq3 zq4 zq5 pc vdd 0 podtx
Xpr quiet zq0 zq1 zq2 zq3 zq4 zq5 pr vdd 0 podtx
Xch pl pc pr rx_l rx_dq rx_r 0 chan
Xtl rx_l vdd 0 rxterm
Xtc rx_dq vdd 0 rxterm
Xtr rx_r vdd 0 rxterm

.options klu
.tran 10p 36n

.meas tran step_low avg v(rx_dq) from=0.5n to=0.9n
.meas tran step_high avg v(rx_dq) from=5.5n to=5.9n
.meas tran xtalk_low_max max v(rx_dq) from=11n to=21n
.meas tran xtalk_low_min min v(rx_dq) from=11n to=21n
.meas tran xtalk_high_max max v(rx_dq) from=26n to=36n
.meas tran xtalk_high_min min v(rx_dq) from=26n to=36n

.control
set wr_singlescale
set wr_vecnames
run
wrdata steps.txt v(rx_dq) v(vic) v(agg)
quit
.endc
.end
