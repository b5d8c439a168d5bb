* DQ slice lane

* patterns, codes and run length from sim/lane.py
.include lane_sources.spice

* supplies, one per share of the energy figure
Vdq vdd_dq 0 {vdd}
Vdqs vdd_s 0 {vdd}
Vagg vdd_a 0 {vdd}

* bench phases, 250 MHz, 90 degrees apart
* ph3 starts high, as in the running clock, so that window 3 of each serialiser drives its
* pad at the operating point instead of leaving the serialiser's common node floating.
Vph0 ph0s 0 pulse(0 {vdd} 0 50p 50p 1.95n 4n)
Vph1 ph1s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
Vph2 ph2s 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
Vph3 ph3s 0 pulse({vdd} 0 1n 50p 50p 1.95n 4n)
Rph0 ph0s ph0 50
Rph1 ph1s ph1 50
Rph2 ph2s ph2 50
Rph3 ph3s ph3 50

* logic outputs behind their drive resistance
Rd0 d0s d0 200
Rd1 d1s d1 200
Rd2 d2s d2 200
Rd3 d3s d3 200

* static codes behind 1 kohm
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
Rvc0 vcs0 vc0 1k
Rvc1 vcs1 vc1 1k
Rvc2 vcs2 vc2 1k
Rvc3 vcs3 vc3 1k
Rvc4 vcs4 vc4 1k
Rvc5 vcs5 vc5 1k
Vvc0 vcs0 0 {vdd*vcb0}
Vvc1 vcs1 0 {vdd*vcb1}
Vvc2 vcs2 0 {vdd*vcb2}
Vvc3 vcs3 0 {vdd*vcb3}
Vvc4 vcs4 0 {vdd*vcb4}
Vvc5 vcs5 0 {vdd*vcb5}
Rtr0 trrs0 trr0 1k
Rtr1 trrs1 trr1 1k
Rtr2 trrs2 trr2 1k
Rtr3 trrs3 trr3 1k
Rtr4 trrs4 trr4 1k
Rtr5 trrs5 trr5 1k
Vtr0 trrs0 0 {vdd*trrb0}
Vtr1 trrs1 0 {vdd*trrb1}
Vtr2 trrs2 0 {vdd*trrb2}
Vtr3 trrs3 0 {vdd*trrb3}
Vtr4 trrs4 0 {vdd*trrb4}
Vtr5 trrs5 0 {vdd*trrb5}
Rtf0 trfs0 trf0 1k
Rtf1 trfs1 trf1 1k
Rtf2 trfs2 trf2 1k
Rtf3 trfs3 trf3 1k
Rtf4 trfs4 trf4 1k
Rtf5 trfs5 trf5 1k
Vtf0 trfs0 0 {vdd*trfb0}
Vtf1 trfs1 0 {vdd*trfb1}
Vtf2 trfs2 0 {vdd*trfb2}
Vtf3 trfs3 0 {vdd*trfb3}
Vtf4 trfs4 0 {vdd*trfb4}
Vtf5 trfs5 0 {vdd*trfb5}
Rdl0 dls0 dl0 1k
Rdl1 dls1 dl1 1k
Rdl2 dls2 dl2 1k
Rdl3 dls3 dl3 1k
Rdl4 dls4 dl4 1k
Rdl5 dls5 dl5 1k
Rdl6 dls6 dl6 1k
Rdl7 dls7 dl7 1k
Vdl0 dls0 0 {vdd*dlb0}
Vdl1 dls1 0 {vdd*dlb1}
Vdl2 dls2 0 {vdd*dlb2}
Vdl3 dls3 0 {vdd*dlb3}
Vdl4 dls4 0 {vdd*dlb4}
Vdl5 dls5 0 {vdd*dlb5}
Vdl6 dls6 0 {vdd*dlb6}
Vdl7 dls7 0 {vdd*dlb7}
Ris iss is 1k
Vis iss 0 {vdd*isb0}
Rhi hi_s hi 1k
Vhi hi_s 0 {vdd}
Rlo lo_s lo 1k
Vlo lo_s 0 0
Vrst rsts 0 pwl(0 0 {trst} 0 {trst+100p} {vdd})
Rrst rsts rstb 200

* data transmitter
Xserd d0 d1 d2 d3 ph0 ph1 ph2 ph3 qd vdd_dq 0 txser
Xpodd qd zq0 zq1 zq2 zq3 zq4 zq5 dq vdd_dq 0 podtx

* strobe transmitters, fixed 1010 and 0101
Xsert hi lo hi lo ph0 ph1 ph2 ph3 qt vdd_s 0 txser
Xpodt qt zq0 zq1 zq2 zq3 zq4 zq5 dqs_t vdd_s 0 podtx
Xserc lo hi lo hi ph0 ph1 ph2 ph3 qc vdd_s 0 txser
Xpodc qc zq0 zq1 zq2 zq3 zq4 zq5 dqs_c vdd_s 0 podtx

* start the strobe serialisers' flops on their words
* The flops have no reset. An initial condition on each flop's master (a_634_159#) and
* slave (a_891_413#) storage node puts DQS_t low and DQS_c high at the operating point,
* and the pair toggles from the first window. With bypass the operating point at ff also
* left the strobe drivers' lowen half switched, so lowen is set too.
.ic v(xpodt.lowen)={vdd} v(xpodc.lowen)=0
+ v(xsert.xr0.a_634_159#)={vdd} v(xsert.xr0.a_891_413#)={vdd}
+ v(xsert.xr1.a_634_159#)=0 v(xsert.xr1.a_891_413#)=0
+ v(xsert.xr2.a_634_159#)={vdd} v(xsert.xr2.a_891_413#)={vdd}
+ v(xsert.xr3.a_634_159#)=0 v(xsert.xr3.a_891_413#)=0
+ v(xsert.xs1.a_634_159#)=0 v(xsert.xs1.a_891_413#)=0
+ v(xsert.xs2.a_634_159#)={vdd} v(xsert.xs2.a_891_413#)={vdd}
+ v(xsert.xs3.a_634_159#)=0 v(xsert.xs3.a_891_413#)=0
+ v(xserc.xr0.a_634_159#)=0 v(xserc.xr0.a_891_413#)=0
+ v(xserc.xr1.a_634_159#)={vdd} v(xserc.xr1.a_891_413#)={vdd}
+ v(xserc.xr2.a_634_159#)=0 v(xserc.xr2.a_891_413#)=0
+ v(xserc.xr3.a_634_159#)={vdd} v(xserc.xr3.a_891_413#)={vdd}
+ v(xserc.xs1.a_634_159#)={vdd} v(xserc.xs1.a_891_413#)={vdd}
+ v(xserc.xs2.a_634_159#)=0 v(xserc.xs2.a_891_413#)=0
+ v(xserc.xs3.a_634_159#)={vdd} v(xserc.xs3.a_891_413#)={vdd}

* bench aggressors, 40 ohm with 100 ps edges
Ragl agls agl 40
Ragr agrs agr 40
Rags agss ags 40

* channels
Xchd agl dq agr rx_l rx_dq rx_r 0 chan
Xchs ags dqs_t dqs_c rs_l rs_t rs_c 0 chan

* terminations
Xtdq rx_dq vdd_dq 0 rxterm
Xtl rx_l vdd_a 0 rxterm
Xtr rx_r vdd_a 0 rxterm
Xtsl rs_l vdd_a 0 rxterm
Xtst rs_t vdd_s 0 rxterm
Xtsc rs_c vdd_s 0 rxterm

* reference
Xvref vc0 vc1 vc2 vc3 vc4 vc5 vref vdd_dq 0 vrefdac

* strobe receiver, delay line and interpolator
Xamp rs_t rs_c sclk is vdd_s 0 dqsamp
Xdl sclk t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 vdd_s 0 dline
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 e o s0 s1 s2 s3 s4 s5 s6 s7 vdd_s 0 tapmux
Xint e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb vdd_s 0 interp

* slicers, rising and falling, each on its own trim bus
Xslr rx_dq vref lo clk trr0 trr1 trr2 trr3 trr4 trr5 dr drb vdd_dq 0 sarm
Xslf rx_dq vref lo clkb trf0 trf1 trf2 trf3 trf4 trf5 df dfb vdd_dq 0 sarm

* deserialiser, loaded by the logic's inputs
Xdes dr df clk rstb q0 q1 q2 q3 rclk vdd_dq 0 des24
Cq0 q0 0 5f
Cq1 q1 0 5f
Cq2 q2 0 5f
Cq3 q3 0 5f
Crclk rclk 0 20f

* KLU with device bypass and a 12 ps step limit, which sets the accuracy. Against a 5 ps
* limit with trtol=1, the slicer clock lands 8 ps late after the delay line's 64 stages, 5 ps
* late with a 10 ps limit for 11% more CPU time, and 25 ps late with the 50 ps default and
* trtol=3 (40 bits at tt, scratch runs outside CI). A loose trtol leaves the step to the
* limit and avoids most rejected steps.
.options klu bypass=1 trtol=15
.tran 12p {tstop}

.csparam supply_from = {tfrom}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(rx_dq) v(vref) v(clk) v(clkb) v(rclk) v(q0) v(q1) v(q2) v(q3) v(dq) v(agl) v(agr) vdq#branch
run
wrdata lane_rx.txt v(rx_dq) v(vref) v(clk) v(clkb)
wrdata lane_des.txt v(rclk) v(q0) v(q1) v(q2) v(q3)
wrdata lane_pad.txt v(dq) v(agl) v(agr)

* write the data supply's current from the end of the settling bits, for the energy of each bit slot
* setscale moves every later write onto the cut time axis, so this write comes last.
let points = length(time)
let first = floor(points - mean(time ge supply_from)*points) - 1
let first = (first gt 0)*first
let last = points - 1
let i_vdq = vdq#branch[first,last]
let window_time = time[first,last]
setscale window_time
wrdata lane_supply.txt i_vdq
quit
.endc
.end
