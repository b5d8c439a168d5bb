* Tap multiplexers and code decoder
.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 e o s0 s1 s2 s3 s4 s5 s6 s7 VDD VSS

* decode the odd pair index from dly7..dly4, as group and member
Xdly4_n dly4 VSS VSS VDD VDD dly4_n sky130_fd_sc_hd__inv_1
Xdly5_n dly5 VSS VSS VDD VDD dly5_n sky130_fd_sc_hd__inv_1
Xdly6_n dly6 VSS VSS VDD VDD dly6_n sky130_fd_sc_hd__inv_1
Xdly7_n dly7 VSS VSS VDD VDD dly7_n sky130_fd_sc_hd__inv_1
Xog0 dly7 dly6 VSS VSS VDD VDD og0 sky130_fd_sc_hd__nor2_1
Xog0_n og0 VSS VSS VDD VDD og0_n sky130_fd_sc_hd__inv_1
Xog1 dly7 dly6_n VSS VSS VDD VDD og1 sky130_fd_sc_hd__nor2_1
Xog1_n og1 VSS VSS VDD VDD og1_n sky130_fd_sc_hd__inv_1
Xog2 dly7_n dly6 VSS VSS VDD VDD og2 sky130_fd_sc_hd__nor2_1
Xog2_n og2 VSS VSS VDD VDD og2_n sky130_fd_sc_hd__inv_1
Xog3 dly7_n dly6_n VSS VSS VDD VDD og3 sky130_fd_sc_hd__nor2_1
Xog3_n og3 VSS VSS VDD VDD og3_n sky130_fd_sc_hd__inv_1
Xom0 dly5 dly4 VSS VSS VDD VDD om0 sky130_fd_sc_hd__nor2_1
Xom0_n om0 VSS VSS VDD VDD om0_n sky130_fd_sc_hd__inv_1
Xom1 dly5 dly4_n VSS VSS VDD VDD om1 sky130_fd_sc_hd__nor2_1
Xom1_n om1 VSS VSS VDD VDD om1_n sky130_fd_sc_hd__inv_1
Xom2 dly5_n dly4 VSS VSS VDD VDD om2 sky130_fd_sc_hd__nor2_1
Xom2_n om2 VSS VSS VDD VDD om2_n sky130_fd_sc_hd__inv_1
Xom3 dly5_n dly4_n VSS VSS VDD VDD om3 sky130_fd_sc_hd__nor2_1
Xom3_n om3 VSS VSS VDD VDD om3_n sky130_fd_sc_hd__inv_1

* add dly3 for the even index
* The even multiplexer carries the late tap for an odd tap number, one pair above the odd one.
Xinc0 dly4 dly3 VSS VSS VDD VDD ev0 sky130_fd_sc_hd__xor2_1
Xcy0 dly4 dly3 VSS VSS VDD VDD cy1 sky130_fd_sc_hd__and2_1
Xinc1 dly5 cy1 VSS VSS VDD VDD ev1 sky130_fd_sc_hd__xor2_1
Xcy1 dly5 cy1 VSS VSS VDD VDD cy2 sky130_fd_sc_hd__and2_1
Xinc2 dly6 cy2 VSS VSS VDD VDD ev2 sky130_fd_sc_hd__xor2_1
Xcy2 dly6 cy2 VSS VSS VDD VDD cy3 sky130_fd_sc_hd__and2_1
Xinc3 dly7 cy3 VSS VSS VDD VDD ev3 sky130_fd_sc_hd__xor2_1
Xcy3 dly7 cy3 VSS VSS VDD VDD ev4 sky130_fd_sc_hd__and2_1
Xev0_n ev0 VSS VSS VDD VDD ev0_n sky130_fd_sc_hd__inv_1
Xev1_n ev1 VSS VSS VDD VDD ev1_n sky130_fd_sc_hd__inv_1
Xev2_n ev2 VSS VSS VDD VDD ev2_n sky130_fd_sc_hd__inv_1
Xev3_n ev3 VSS VSS VDD VDD ev3_n sky130_fd_sc_hd__inv_1
Xev4_n ev4 VSS VSS VDD VDD ev4_n sky130_fd_sc_hd__inv_1
Xeg0 ev3 ev2 ev4 VSS VSS VDD VDD eg0 sky130_fd_sc_hd__nor3_1
Xeg0_n eg0 VSS VSS VDD VDD eg0_n sky130_fd_sc_hd__inv_1
Xeg1 ev3 ev2_n VSS VSS VDD VDD eg1 sky130_fd_sc_hd__nor2_1
Xeg1_n eg1 VSS VSS VDD VDD eg1_n sky130_fd_sc_hd__inv_1
Xeg2 ev3_n ev2 VSS VSS VDD VDD eg2 sky130_fd_sc_hd__nor2_1
Xeg2_n eg2 VSS VSS VDD VDD eg2_n sky130_fd_sc_hd__inv_1
Xeg3 ev3_n ev2_n VSS VSS VDD VDD eg3 sky130_fd_sc_hd__nor2_1
Xeg3_n eg3 VSS VSS VDD VDD eg3_n sky130_fd_sc_hd__inv_1
Xem0 ev1 ev0 VSS VSS VDD VDD em0 sky130_fd_sc_hd__nor2_1
Xem0_n em0 VSS VSS VDD VDD em0_n sky130_fd_sc_hd__inv_1
Xem1 ev1 ev0_n VSS VSS VDD VDD em1 sky130_fd_sc_hd__nor2_1
Xem1_n em1 VSS VSS VDD VDD em1_n sky130_fd_sc_hd__inv_1
Xem2 ev1_n ev0 VSS VSS VDD VDD em2 sky130_fd_sc_hd__nor2_1
Xem2_n em2 VSS VSS VDD VDD em2_n sky130_fd_sc_hd__inv_1
Xem3 ev1_n ev0_n VSS VSS VDD VDD em3 sky130_fd_sc_hd__nor2_1
Xem3_n em3 VSS VSS VDD VDD em3_n sky130_fd_sc_hd__inv_1

* decode the fine code to a thermometer
Xth0 dly2 dly1 dly0 VSS VSS VDD VDD th0 sky130_fd_sc_hd__or3_1
Xth1 dly2 dly1 VSS VSS VDD VDD th1 sky130_fd_sc_hd__or2_1
Xth2 dly1 dly0 dly2 VSS VSS VDD VDD th2 sky130_fd_sc_hd__a21o_1
Xth4 dly1 dly0 dly2 VSS VSS VDD VDD th4 sky130_fd_sc_hd__o21a_1
Xth5 dly2 dly1 VSS VSS VDD VDD th5 sky130_fd_sc_hd__and2_1
Xth6 dly2 dly1 dly0 VSS VSS VDD VDD th6 sky130_fd_sc_hd__and3_1

* drive the unit selects
* Each unit follows th(i) for an odd tap and its complement for an even one, so one unit moves a code.
Xsel0 dly3 th0 VSS VSS VDD VDD s0 sky130_fd_sc_hd__xnor2_1
Xsel1 dly3 th1 VSS VSS VDD VDD s1 sky130_fd_sc_hd__xnor2_1
Xsel2 dly3 th2 VSS VSS VDD VDD s2 sky130_fd_sc_hd__xnor2_1
Xsel3 dly3 dly2 VSS VSS VDD VDD s3 sky130_fd_sc_hd__xnor2_1
Xsel4 dly3 th4 VSS VSS VDD VDD s4 sky130_fd_sc_hd__xnor2_1
Xsel5 dly3 th5 VSS VSS VDD VDD s5 sky130_fd_sc_hd__xnor2_1
Xsel6 dly3 th6 VSS VSS VDD VDD s6 sky130_fd_sc_hd__xnor2_1
Xsel7 dly3 VSS VSS VDD VDD s7 sky130_fd_sc_hd__inv_1

* Both multiplexers are two levels of equal tristate inverters on shared buses, so every
* tap sees the same devices and loads on its way out. In every group the leaf of the
* selected member drives its local bus, and the group select passes one bus on.
* Each group tristate takes its local bus directly and drives the output itself, with no
* restoring inverters. The two slow bus edges then form one inverting pair, so their rise
* and fall errors cancel as the P/N strength ratio moves with supply and temperature.

* select the even tap

XNev00 nev00 t0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; leaf, gate load matches the dline dummy
XNeev00 evbus0 em0 nev00 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev00 pev00 t0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; stacked PMOS at this width matches the NMOS edge
XPeev00 evbus0 em0_n pev00 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev01 nev01 t2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev01 evbus0 em1 nev01 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev01 pev01 t2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev01 evbus0 em1_n pev01 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev02 nev02 t4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev02 evbus0 em2 nev02 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev02 pev02 t4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev02 evbus0 em2_n pev02 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev03 nev03 t6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev03 evbus0 em3 nev03 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev03 pev03 t6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev03 evbus0 em3_n pev03 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwev0 evbus0 VSS 2f ; wire estimate, local bus of four leaves
XNevg0 nevg0 evbus0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; same as a leaf
XNeevg0 e eg0 nevg0 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPevg0 pevg0 evbus0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; stacked PMOS at this width matches the NMOS edge
XPeevg0 e eg0_n pevg0 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNev10 nev10 t8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev10 evbus1 em0 nev10 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev10 pev10 t8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev10 evbus1 em0_n pev10 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev11 nev11 t10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev11 evbus1 em1 nev11 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev11 pev11 t10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev11 evbus1 em1_n pev11 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev12 nev12 t12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev12 evbus1 em2 nev12 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev12 pev12 t12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev12 evbus1 em2_n pev12 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev13 nev13 t14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev13 evbus1 em3 nev13 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev13 pev13 t14 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev13 evbus1 em3_n pev13 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwev1 evbus1 VSS 2f
XNevg1 nevg1 evbus1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeevg1 e eg1 nevg1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPevg1 pevg1 evbus1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeevg1 e eg1_n pevg1 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNev20 nev20 t16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev20 evbus2 em0 nev20 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev20 pev20 t16 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev20 evbus2 em0_n pev20 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev21 nev21 t18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev21 evbus2 em1 nev21 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev21 pev21 t18 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev21 evbus2 em1_n pev21 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev22 nev22 t20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev22 evbus2 em2 nev22 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev22 pev22 t20 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev22 evbus2 em2_n pev22 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev23 nev23 t22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev23 evbus2 em3 nev23 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev23 pev23 t22 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev23 evbus2 em3_n pev23 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwev2 evbus2 VSS 2f
XNevg2 nevg2 evbus2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeevg2 e eg2 nevg2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPevg2 pevg2 evbus2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeevg2 e eg2_n pevg2 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNev30 nev30 t24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev30 evbus3 em0 nev30 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev30 pev30 t24 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev30 evbus3 em0_n pev30 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev31 nev31 t26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev31 evbus3 em1 nev31 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev31 pev31 t26 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev31 evbus3 em1_n pev31 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev32 nev32 t28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev32 evbus3 em2 nev32 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev32 pev32 t28 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev32 evbus3 em2_n pev32 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev33 nev33 t30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev33 evbus3 em3 nev33 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev33 pev33 t30 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev33 evbus3 em3_n pev33 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwev3 evbus3 VSS 2f
XNevg3 nevg3 evbus3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeevg3 e eg3 nevg3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPevg3 pevg3 evbus3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeevg3 e eg3_n pevg3 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNev40 nev40 t32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev40 evbus4 em0 nev40 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev40 pev40 t32 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev40 evbus4 em0_n pev40 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev41 nev41 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev41 evbus4 VSS nev41 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev41 pev41 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev41 evbus4 VDD pev41 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev42 nev42 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev42 evbus4 VSS nev42 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev42 pev42 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev42 evbus4 VDD pev42 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNev43 nev43 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeev43 evbus4 VSS nev43 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPev43 pev43 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeev43 evbus4 VDD pev43 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwev4 evbus4 VSS 2f
XNevg4 nevg4 evbus4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeevg4 e ev4 nevg4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPevg4 pevg4 evbus4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeevg4 e ev4_n pevg4 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwev e VSS 3f ; wire estimate, bus across five groups

* select the odd tap
* A disabled fifth group keeps the odd bus loaded like the even one.

XNod00 nod00 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; leaf, gate load matches the dline dummy
XNeod00 odbus0 om0 nod00 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod00 pod00 t1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; stacked PMOS at this width matches the NMOS edge
XPeod00 odbus0 om0_n pod00 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod01 nod01 t3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod01 odbus0 om1 nod01 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod01 pod01 t3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod01 odbus0 om1_n pod01 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod02 nod02 t5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod02 odbus0 om2 nod02 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod02 pod02 t5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod02 odbus0 om2_n pod02 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod03 nod03 t7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod03 odbus0 om3 nod03 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod03 pod03 t7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod03 odbus0 om3_n pod03 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwod0 odbus0 VSS 2f ; wire estimate, local bus of four leaves
XNodg0 nodg0 odbus0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; same as a leaf
XNeodg0 o og0 nodg0 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPodg0 podg0 odbus0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 ; stacked PMOS at this width matches the NMOS edge
XPeodg0 o og0_n podg0 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNod10 nod10 t9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod10 odbus1 om0 nod10 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod10 pod10 t9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod10 odbus1 om0_n pod10 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod11 nod11 t11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod11 odbus1 om1 nod11 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod11 pod11 t11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod11 odbus1 om1_n pod11 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod12 nod12 t13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod12 odbus1 om2 nod12 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod12 pod12 t13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod12 odbus1 om2_n pod12 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod13 nod13 t15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod13 odbus1 om3 nod13 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod13 pod13 t15 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod13 odbus1 om3_n pod13 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwod1 odbus1 VSS 2f
XNodg1 nodg1 odbus1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeodg1 o og1 nodg1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPodg1 podg1 odbus1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeodg1 o og1_n podg1 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNod20 nod20 t17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod20 odbus2 om0 nod20 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod20 pod20 t17 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod20 odbus2 om0_n pod20 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod21 nod21 t19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod21 odbus2 om1 nod21 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod21 pod21 t19 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod21 odbus2 om1_n pod21 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod22 nod22 t21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod22 odbus2 om2 nod22 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod22 pod22 t21 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod22 odbus2 om2_n pod22 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod23 nod23 t23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod23 odbus2 om3 nod23 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod23 pod23 t23 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod23 odbus2 om3_n pod23 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwod2 odbus2 VSS 2f
XNodg2 nodg2 odbus2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeodg2 o og2 nodg2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPodg2 podg2 odbus2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeodg2 o og2_n podg2 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNod30 nod30 t25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod30 odbus3 om0 nod30 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod30 pod30 t25 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod30 odbus3 om0_n pod30 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod31 nod31 t27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod31 odbus3 om1 nod31 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod31 pod31 t27 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod31 odbus3 om1_n pod31 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod32 nod32 t29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod32 odbus3 om2 nod32 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod32 pod32 t29 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod32 odbus3 om2_n pod32 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNod33 nod33 t31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeod33 odbus3 om3 nod33 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPod33 pod33 t31 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeod33 odbus3 om3_n pod33 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwod3 odbus3 VSS 2f
XNodg3 nodg3 odbus3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeodg3 o og3 nodg3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPodg3 podg3 odbus3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeodg3 o og3_n podg3 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78

XNodg4 nodg4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNeodg4 o VSS nodg4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPodg4 podg4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPeodg4 o VDD podg4 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwod o VSS 3f ; wire estimate, bus across five groups

.ends
