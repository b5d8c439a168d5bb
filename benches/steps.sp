* Through and crosstalk step responses

* ZQ code from the bench script
.include lane_codes.spice

Vdd vdd 0 {vdd}

* bench phases, 250 MHz, 90 degrees apart
Vph0 ph0s 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
Vph1 ph1s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vph2 ph2s 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vph3 ph3s 0 pulse(0 {vdd} 3n 50p 50p 1.95n 4n)
Rph0 ph0s ph0 50
Rph1 ph1s ph1 50
Rph2 ph2s ph2 50
Rph3 ph3s ph3 50

* whole words, launched 0.8 ns after ph0 and sent from the next ph0 on
* The victim rises at 8 ns and falls at 44 ns. The left neighbour rises at 20 and 56 ns
* and falls at 32 and 68 ns, so it moves twice under each victim level.
Vvic vics 0 pwl(0 0 4.8n 0 4.9n {vdd} 40.8n {vdd} 40.9n 0)
Vagg aggs 0 pwl(0 0 16.8n 0 16.9n {vdd} 28.8n {vdd} 28.9n 0 52.8n 0 52.9n {vdd} 64.8n {vdd} 64.9n 0)
Rv0 vics v0 200
Rv1 vics v1 200
Rv2 vics v2 200
Rv3 vics v3 200
Ra0 aggs a0 200
Ra1 aggs a1 200
Ra2 aggs a2 200
Ra3 aggs a3 200
Vquiet quiets 0 0
Rquiet quiets quiet 200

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

* victim and left neighbour through their serialisers, right neighbour quiet
Xserv v0 v1 v2 v3 ph0 ph1 ph2 ph3 qv vdd 0 txser
Xsera a0 a1 a2 a3 ph0 ph1 ph2 ph3 qa vdd 0 txser
Xpl qa zq0 zq1 zq2 zq3 zq4 zq5 pl vdd 0 podtx
Xpc qv zq0 zq1 zq2 zq3 zq4 zq5 pc vdd 0 podtx
Xpr quiet zq0 zq1 zq2 zq3 zq4 zq5 pr vdd 0 podtx
Xch pl pc pr rx_l rx_dq rx_r 0 chan
Xtl rx_l vdd 0 rxterm
Xtc rx_dq vdd 0 rxterm
Xtr rx_r vdd 0 rxterm

* both slicers on the victim, clock parked low, reference behind the ladder impedance
Vref vrs 0 {0.75*vdd}
Rref vrs vref 2k
Cref vref 0 2p
Rlo los lo 1k
Vlo los 0 0
Rhi his hi 1k
Vhi his 0 {vdd}
Xslr rx_dq vref lo lo lo lo lo lo lo hi dr drb vdd 0 sarm
Xslf rx_dq vref lo lo lo lo lo lo lo hi df dfb vdd 0 sarm

* Bypass with trtol=1 and 50 ps steps kept the steps within 0.1 mV, and 6 mV (1 ps) on
* the falling edge, of a run without bypass at ff. Without trtol=1 the 50 ps steps moved
* the edges by 10 ps.
.options klu bypass=1 trtol=1
.tran 50p 77n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata steps.txt v(rx_dq) v(pc)
quit
.endc
.end
