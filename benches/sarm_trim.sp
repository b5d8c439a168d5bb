* sarm trim bench

* supply and reference behind the ladder impedance, one for each slicer
Vdd vdd 0 {vdd}
Vref vr 0 {0.75*vdd}
Rrefra vr inra 2k
Crefra inra 0 2p
Rrefrb vr inrb 2k
Crefrb inrb 0 2p
Rreffa vr infa 2k
Creffa infa 0 2p
Rreffb vr infb 2k
Creffb infb 0 2p

* data through 50 ohm, just below and just above each edge's threshold
Vdra dra 0 {0.75*vdd}
Rdra dra inpra 50
Vdrb drb 0 {0.75*vdd}
Rdrb drb inprb 50
Vdfa dfa 0 {0.75*vdd}
Rdfa dfa inpfa 50
Vdfb dfb 0 {0.75*vdd}
Rdfb dfb inpfb 50

* tap edges into two interpolators, rising into one and falling into the other
* Each pair of slicers then fires on the rising edge of its own lane clock at the same
* time, clk from the first interpolator and clkb from the second.
Vtr tr 0 PULSE(0 {vdd} 50p 60p 60p 1.94n 4n)
Rtr tr tapr 50
Vtf tf 0 PULSE({vdd} 0 50p 60p 60p 1.94n 4n)
Rtf tf tapf 50
Xir tapr tapr vdd vdd vdd vdd vdd vdd vdd vdd clk clkr vdd 0 interp
Xif tapf tapf vdd vdd vdd vdd vdd vdd vdd vdd clkf clkb vdd 0 interp

* the idle outputs carry one slicer's clock input, as in the lane
Cidler clkr 0 10f
Cidlef clkf 0 10f

* trim code
Vt0 trim0 0 0
Vt1 trim1 0 0
Vt2 trim2 0 0
Vt3 trim3 0 0
Vt4 trim4 0 0
Vt5 trim5 0 {vdd}

Xra inpra inra 0 clk trim0 trim1 trim2 trim3 trim4 trim5 outra outbra vdd 0 sarm
Xrb inprb inrb 0 clk trim0 trim1 trim2 trim3 trim4 trim5 outrb outbrb vdd 0 sarm
Xfa inpfa infa 0 clkb trim0 trim1 trim2 trim3 trim4 trim5 outfa outbfa vdd 0 sarm
Xfb inpfb infb 0 clkb trim0 trim1 trim2 trim3 trim4 trim5 outfb outbfb vdd 0 sarm

* des24 first-rank flops as load
Xloadra 0 outra vdd 0 0 vdd vdd qra sky130_fd_sc_hd__dfrtn_1
Xloadrb 0 outrb vdd 0 0 vdd vdd qrb sky130_fd_sc_hd__dfrtn_1
Xloadfa 0 outfa vdd 0 0 vdd vdd qfa sky130_fd_sc_hd__dfrtp_1
Xloadfb 0 outfb vdd 0 0 vdd vdd qfb sky130_fd_sc_hd__dfrtp_1

* KLU gave the same thresholds within 0.1 uV for a tenth less CPU time
.options klu

.control
save xra.ya xra.yb xrb.ya xrb.yb xfa.ya xfa.yb xfb.ya xfb.yb vdd vr
set trim_tables = ( trim_rise trim_fall )
set trim_slicers = ( xra xrb xfa xfb )
set trim_inputs = ( vdra vdrb vdfa vdfb )
.include $ROOT/benches/trim_search.inc
.endc
.end
