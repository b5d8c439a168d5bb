* Strobe path from the transmitter boundary to the slicer clocks

* ZQ code from the bench script
.include lane_codes.spice

Vdd vdd 0 {vdd}

* bench phases, 250 MHz, 90 degrees apart
* ph3 starts high, as in the running clock, so that window 3 of each serialiser is open at
* the operating point and drives the pad. With every phase low no window is open, the
* serialiser's common node floats, and both strobe pads sat at the same 0.57 V until 4.5 ns.
Vph0 ph0s 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
Vph1 ph1s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vph2 ph2s 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vph3 ph3s 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)
Rph0 ph0s ph0 50
Rph1 ph1s ph1 50
Rph2 ph2s ph2 50
Rph3 ph3s ph3 50

* start the strobe pair at the 8 ns boundary
* DQS_t stays low and DQS_c high until then, so the first clk edge after 8 ns is the
* one launched at 8 ns whatever the insertion delay.
Vst sts 0 pwl(0 0 4.8n 0 4.9n {vdd})
Vsc scs 0 pwl(0 {vdd} 4.8n {vdd} 4.9n 0)
Rst0 sts st0 200
Rst2 sts st2 200
Rsc0 scs sc0 200
Rsc2 scs sc2 200
Rhi his hi 1k
Vhi his 0 {vdd}
Rlo los lo 1k
Vlo los 0 0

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

* strobe transmitters
Xsert st0 lo st2 lo ph0 ph1 ph2 ph3 qt vdd 0 txser
Xpodt qt zq0 zq1 zq2 zq3 zq4 zq5 dqs_t vdd 0 podtx
Xserc sc0 hi sc2 hi ph0 ph1 ph2 ph3 qc vdd 0 txser
Xpodc qc zq0 zq1 zq2 zq3 zq4 zq5 dqs_c vdd 0 podtx

* start the serialiser flops on the parked words, DQS_t all zeros and DQS_c all ones
* The flops have no reset, and the latches that hold at the operating point came out low in
* both serialisers. An initial condition on each flop's master (a_634_159#) and slave
* (a_891_413#) storage node gives the state that the parked word leaves; .nodeset is lost
* when the operating point falls back to gmin stepping, as it does here. With bypass the
* operating point at ff also left lowen half switched in both drivers, so lowen is set too.
.ic v(xpodt.lowen)={vdd} v(xpodc.lowen)=0
+ v(xsert.xr0.a_634_159#)=0 v(xsert.xr0.a_891_413#)=0
+ v(xsert.xr1.a_634_159#)=0 v(xsert.xr1.a_891_413#)=0
+ v(xsert.xr2.a_634_159#)=0 v(xsert.xr2.a_891_413#)=0
+ v(xsert.xr3.a_634_159#)=0 v(xsert.xr3.a_891_413#)=0
+ v(xsert.xs1.a_634_159#)=0 v(xsert.xs1.a_891_413#)=0
+ v(xsert.xs2.a_634_159#)=0 v(xsert.xs2.a_891_413#)=0
+ v(xsert.xs3.a_634_159#)=0 v(xsert.xs3.a_891_413#)=0
+ v(xserc.xr0.a_634_159#)={vdd} v(xserc.xr0.a_891_413#)={vdd}
+ v(xserc.xr1.a_634_159#)={vdd} v(xserc.xr1.a_891_413#)={vdd}
+ v(xserc.xr2.a_634_159#)={vdd} v(xserc.xr2.a_891_413#)={vdd}
+ v(xserc.xr3.a_634_159#)={vdd} v(xserc.xr3.a_891_413#)={vdd}
+ v(xserc.xs1.a_634_159#)={vdd} v(xserc.xs1.a_891_413#)={vdd}
+ v(xserc.xs2.a_634_159#)={vdd} v(xserc.xs2.a_891_413#)={vdd}
+ v(xserc.xs3.a_634_159#)={vdd} v(xserc.xs3.a_891_413#)={vdd}

* channel with a quiet neighbour, and terminations
Vags agss 0 0
Rags agss ags 40
Xchs ags dqs_t dqs_c rs_l rs_t rs_c 0 chan
Xtsl rs_l vdd 0 rxterm
Xtst rs_t vdd 0 rxterm
Xtsc rs_c vdd 0 rxterm

* strobe receiver, delay line and interpolator at code 0
Xamp rs_t rs_c sclk 0 vdd 0 dqsamp
Xdl sclk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd 0 dline
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 lo lo lo lo lo lo lo lo e o s0 s1 s2 s3 s4 s5 s6 s7 vdd 0 tapmux
Xint e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb vdd 0 interp

* clock loads: both slicers, deciding 1, and the deserialiser
Vref vrs 0 {0.75*vdd}
Rref vrs vref 2k
Cref vref 0 2p
Vin vins 0 {0.75*vdd+0.1}
Rin vins vin 60
Xslr vin vref lo clk lo lo lo lo lo hi dr drb vdd 0 sarm
Xslf vin vref lo clkb lo lo lo lo lo hi df dfb vdd 0 sarm
Xdes dr df clk lo q0 q1 q2 q3 rclk vdd 0 des24
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Crclk rclk 0 20f

* Bypass with trtol=1 and 50 ps steps put the clk edges within 1 ps of a run with 10 ps
* steps at tt and of a run without bypass at ff. Without trtol=1 the 50 ps steps moved
* them by 33 ps.
* The first Newton pass of the operating point under the initial conditions finds KLU's
* matrix singular at ff on the interpolator extracted with wire resistance, before gmin
* stepping solves it, so noopiter starts at gmin stepping and the log holds no false error.
.options klu bypass=1 trtol=1 noopiter
.tran 50p 14.5n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata strobe.txt v(dqs_t) v(dqs_c) v(rs_t) v(rs_c) v(sclk) v(clk) v(clkb)
quit
.endc
.end
