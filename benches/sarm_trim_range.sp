* sarm trim range bench

* Both slicers share one ideal clock, which sets the trim DAC's range and steps at a fifth of the
* cost of sarm_trim.sp, whose per-slicer tables on their own clocks feed the model.

* supply and reference behind the ladder impedance, one for each slicer
Vdd vdd 0 {vdd}
Vref vr 0 {0.75*vdd}
Rrefa vr inna 2k
Crefa inna 0 2p
Rrefb vr innb 2k
Crefb innb 0 2p

* data through 50 ohm, just below and just above the threshold
Vdata data 0 {0.75*vdd}
Rdata data inpa 50
Vdatb datb 0 {0.75*vdd}
Rdatb datb inpb 50

* strobe rising 50 ps after the precharged start
Vclk ck0 0 PULSE(0 {vdd} 50p 60p 60p 1.94n 4n)
Rclka ck0 clka 50
Rclkb ck0 clkb 50

* trim code
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}

Xa inpa inna 0 clka trim0 trim1 trim2 trim3 trim4 trim5 outa outba vdd 0 sarm
Xb inpb innb 0 clkb trim0 trim1 trim2 trim3 trim4 trim5 outb outbb vdd 0 sarm

* des24 first-rank flops as load
Xloada 0 outa vdd 0 0 vdd vdd qa sky130_fd_sc_hd__dfrtn_1
Xloadb 0 outb vdd 0 0 vdd vdd qb sky130_fd_sc_hd__dfrtn_1

.control
save xa.ya xa.yb xb.ya xb.yb vdd vr
set trim_tables = ( trim )
set trim_slicers = ( xa xb )
set trim_inputs = ( vdata vdatb )
.include $ROOT/benches/trim_search.inc
.endc
.end
