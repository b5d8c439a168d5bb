* Strobe delay sweep segment
.csparam vddc = {vdd}
.csparam tstop = {tstop}
.options klu
Vdd VDD 0 {vdd}

* strobe pair, delay code steps and run length from sim/sweep.py
.include sweep_sources.spice

* strobe pads
Rp sp inp 40
Rn sn inn 40
Cp inp 0 200f
Cn inn 0 200f

* code register outputs behind 1 kohm
Rd0 dsrc0 dly0 1k
Rd1 dsrc1 dly1 1k
Rd2 dsrc2 dly2 1k
Rd3 dsrc3 dly3 1k
Rd4 dsrc4 dly4 1k
Rd5 dsrc5 dly5 1k
Rd6 dsrc6 dly6 1k
Rd7 dsrc7 dly7 1k

* strobe path
Xrx inp inn dqs 0 VDD 0 dqsamp
Xline dqs t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 VDD 0 dline
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 e o s0 s1 s2 s3 s4 s5 s6 s7 VDD 0 tapmux
Xpi e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb VDD 0 interp

* slicer clock inputs
Cclk clk 0 10f
Cclkb clkb 0 10f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12

* interpolator unit selects and tapmux group and member selects
set selects = ( s0 s1 s2 s3 s4 s5 s6 s7 xpi.sb0 xpi.sb1 xpi.sb2 xpi.sb3 xpi.sb4 xpi.sb5 xpi.sb6 xpi.sb7 )
set selects = ( $selects xmux.og0 xmux.og1 xmux.og2 xmux.og3 xmux.og0_n xmux.og1_n xmux.og2_n xmux.og3_n )
set selects = ( $selects xmux.om0 xmux.om1 xmux.om2 xmux.om3 xmux.om0_n xmux.om1_n xmux.om2_n xmux.om3_n )
set selects = ( $selects xmux.eg0 xmux.eg1 xmux.eg2 xmux.eg3 xmux.eg0_n xmux.eg1_n xmux.eg2_n xmux.eg3_n )
set selects = ( $selects xmux.em0 xmux.em1 xmux.em2 xmux.em3 xmux.em0_n xmux.em1_n xmux.em2_n xmux.em3_n )
set selects = ( $selects xmux.ev4 xmux.ev4_n )

* At ff a 12 ps step limit moved the largest step by at most 0.5 ps against 10 ps and kept
* the spot codes within 0.05 ps, for about 6% less CPU time. A 15 ps limit moved the largest
* step by 2.4 ps and the spot codes by 1.2 ps, and a 20 ps limit the delays by 15 ps.
save inp inn clk clkb e o $selects
tran 2p $&tstop 0 12p

* count the selects outside their rail bands
let vd = v(inp) - v(inn)
let low = 0.1 * vddc
let high = 0.9 * vddc
let busy = 0 * time
foreach net $selects
  let busy = busy + ((v($net) gt low) and (v($net) lt high))
end

* hand the edges and the select count to the bench script
wrdata wave.txt vd v(clk) v(clkb) v(e) v(o) busy
let points = length(time)
echo "sweep_points = $&points"
.endc
.end
