* Tap multiplexers and code decoder
.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 dly0 dly1 dly2 dly3 dly4 dly5 dly6 dly7 e o s0 s1 s2 s3 s4 s5 s6 s7 VDD VSS

* decode the odd pair index from dly7..dly4, as group and member
Xinv_dly4 dly4 VSS VSS VDD VDD dly4_n sky130_fd_sc_hd__inv_1
Xinv_dly5 dly5 VSS VSS VDD VDD dly5_n sky130_fd_sc_hd__inv_1
Xinv_dly6 dly6 VSS VSS VDD VDD dly6_n sky130_fd_sc_hd__inv_1
Xinv_dly7 dly7 VSS VSS VDD VDD dly7_n sky130_fd_sc_hd__inv_1
Xoddg0 dly7 dly6 VSS VSS VDD VDD oddg0 sky130_fd_sc_hd__nor2_1
Xoddg1 dly7 dly6_n VSS VSS VDD VDD oddg1 sky130_fd_sc_hd__nor2_1
Xoddg2 dly7_n dly6 VSS VSS VDD VDD oddg2 sky130_fd_sc_hd__nor2_1
Xoddg3 dly7_n dly6_n VSS VSS VDD VDD oddg3 sky130_fd_sc_hd__nor2_1
Xoddm0 dly5 dly4 VSS VSS VDD VDD oddm0 sky130_fd_sc_hd__nor2_1
Xoddm1 dly5 dly4_n VSS VSS VDD VDD oddm1 sky130_fd_sc_hd__nor2_1
Xoddm2 dly5_n dly4 VSS VSS VDD VDD oddm2 sky130_fd_sc_hd__nor2_1
Xoddm3 dly5_n dly4_n VSS VSS VDD VDD oddm3 sky130_fd_sc_hd__nor2_1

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
Xinv_ev0 ev0 VSS VSS VDD VDD ev0_n sky130_fd_sc_hd__inv_1
Xinv_ev1 ev1 VSS VSS VDD VDD ev1_n sky130_fd_sc_hd__inv_1
Xinv_ev2 ev2 VSS VSS VDD VDD ev2_n sky130_fd_sc_hd__inv_1
Xinv_ev3 ev3 VSS VSS VDD VDD ev3_n sky130_fd_sc_hd__inv_1
Xeveng0 ev3 ev2 ev4 VSS VSS VDD VDD eveng0 sky130_fd_sc_hd__nor3_1
Xeveng1 ev3 ev2_n VSS VSS VDD VDD eveng1 sky130_fd_sc_hd__nor2_1
Xeveng2 ev3_n ev2 VSS VSS VDD VDD eveng2 sky130_fd_sc_hd__nor2_1
Xeveng3 ev3_n ev2_n VSS VSS VDD VDD eveng3 sky130_fd_sc_hd__nor2_1
Xevenm0 ev1 ev0 VSS VSS VDD VDD evenm0 sky130_fd_sc_hd__nor2_1
Xevenm1 ev1 ev0_n VSS VSS VDD VDD evenm1 sky130_fd_sc_hd__nor2_1
Xevenm2 ev1_n ev0 VSS VSS VDD VDD evenm2 sky130_fd_sc_hd__nor2_1
Xevenm3 ev1_n ev0_n VSS VSS VDD VDD evenm3 sky130_fd_sc_hd__nor2_1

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

* Every tap drives the A pin of one leaf, nearest the output, and passes the same four gates.
* Spare leaves keep the tree loads equal.
* select the even tap
Xevenl0 t0 eveng0 evenm0 VSS VSS VDD VDD eveny0 sky130_fd_sc_hd__nand3_1
Xevenl1 t2 eveng0 evenm1 VSS VSS VDD VDD eveny1 sky130_fd_sc_hd__nand3_1
Xevenl2 t4 eveng0 evenm2 VSS VSS VDD VDD eveny2 sky130_fd_sc_hd__nand3_1
Xevenl3 t6 eveng0 evenm3 VSS VSS VDD VDD eveny3 sky130_fd_sc_hd__nand3_1
Xevenl4 t8 eveng1 evenm0 VSS VSS VDD VDD eveny4 sky130_fd_sc_hd__nand3_1
Xevenl5 t10 eveng1 evenm1 VSS VSS VDD VDD eveny5 sky130_fd_sc_hd__nand3_1
Xevenl6 t12 eveng1 evenm2 VSS VSS VDD VDD eveny6 sky130_fd_sc_hd__nand3_1
Xevenl7 t14 eveng1 evenm3 VSS VSS VDD VDD eveny7 sky130_fd_sc_hd__nand3_1
Xevenl8 t16 eveng2 evenm0 VSS VSS VDD VDD eveny8 sky130_fd_sc_hd__nand3_1
Xevenl9 t18 eveng2 evenm1 VSS VSS VDD VDD eveny9 sky130_fd_sc_hd__nand3_1
Xevenl10 t20 eveng2 evenm2 VSS VSS VDD VDD eveny10 sky130_fd_sc_hd__nand3_1
Xevenl11 t22 eveng2 evenm3 VSS VSS VDD VDD eveny11 sky130_fd_sc_hd__nand3_1
Xevenl12 t24 eveng3 evenm0 VSS VSS VDD VDD eveny12 sky130_fd_sc_hd__nand3_1
Xevenl13 t26 eveng3 evenm1 VSS VSS VDD VDD eveny13 sky130_fd_sc_hd__nand3_1
Xevenl14 t28 eveng3 evenm2 VSS VSS VDD VDD eveny14 sky130_fd_sc_hd__nand3_1
Xevenl15 t30 eveng3 evenm3 VSS VSS VDD VDD eveny15 sky130_fd_sc_hd__nand3_1
Xevenl16 t32 ev4 VDD VSS VSS VDD VDD eveny16 sky130_fd_sc_hd__nand3_1
Xevenl17 VSS VSS VSS VSS VSS VDD VDD eveny17 sky130_fd_sc_hd__nand3_1
Xevena0 eveny0 eveny1 eveny2 VSS VSS VDD VDD evenz0 sky130_fd_sc_hd__nand3_1
Xevena1 eveny3 eveny4 eveny5 VSS VSS VDD VDD evenz1 sky130_fd_sc_hd__nand3_1
Xevena2 eveny6 eveny7 eveny8 VSS VSS VDD VDD evenz2 sky130_fd_sc_hd__nand3_1
Xevena3 eveny9 eveny10 eveny11 VSS VSS VDD VDD evenz3 sky130_fd_sc_hd__nand3_1
Xevena4 eveny12 eveny13 eveny14 VSS VSS VDD VDD evenz4 sky130_fd_sc_hd__nand3_1
Xevena5 eveny15 eveny16 eveny17 VSS VSS VDD VDD evenz5 sky130_fd_sc_hd__nand3_1
Xevenb0 evenz0 evenz1 VSS VSS VDD VDD evenw0 sky130_fd_sc_hd__nor2_1
Xevenb1 evenz2 evenz3 VSS VSS VDD VDD evenw1 sky130_fd_sc_hd__nor2_1
Xevenb2 evenz4 evenz5 VSS VSS VDD VDD evenw2 sky130_fd_sc_hd__nor2_1
Xevenc evenw0 evenw1 evenw2 VSS VSS VDD VDD e sky130_fd_sc_hd__nand3_1

* select the odd tap
Xoddl0 t1 oddg0 oddm0 VSS VSS VDD VDD oddy0 sky130_fd_sc_hd__nand3_1
Xoddl1 t3 oddg0 oddm1 VSS VSS VDD VDD oddy1 sky130_fd_sc_hd__nand3_1
Xoddl2 t5 oddg0 oddm2 VSS VSS VDD VDD oddy2 sky130_fd_sc_hd__nand3_1
Xoddl3 t7 oddg0 oddm3 VSS VSS VDD VDD oddy3 sky130_fd_sc_hd__nand3_1
Xoddl4 t9 oddg1 oddm0 VSS VSS VDD VDD oddy4 sky130_fd_sc_hd__nand3_1
Xoddl5 t11 oddg1 oddm1 VSS VSS VDD VDD oddy5 sky130_fd_sc_hd__nand3_1
Xoddl6 t13 oddg1 oddm2 VSS VSS VDD VDD oddy6 sky130_fd_sc_hd__nand3_1
Xoddl7 t15 oddg1 oddm3 VSS VSS VDD VDD oddy7 sky130_fd_sc_hd__nand3_1
Xoddl8 t17 oddg2 oddm0 VSS VSS VDD VDD oddy8 sky130_fd_sc_hd__nand3_1
Xoddl9 t19 oddg2 oddm1 VSS VSS VDD VDD oddy9 sky130_fd_sc_hd__nand3_1
Xoddl10 t21 oddg2 oddm2 VSS VSS VDD VDD oddy10 sky130_fd_sc_hd__nand3_1
Xoddl11 t23 oddg2 oddm3 VSS VSS VDD VDD oddy11 sky130_fd_sc_hd__nand3_1
Xoddl12 t25 oddg3 oddm0 VSS VSS VDD VDD oddy12 sky130_fd_sc_hd__nand3_1
Xoddl13 t27 oddg3 oddm1 VSS VSS VDD VDD oddy13 sky130_fd_sc_hd__nand3_1
Xoddl14 t29 oddg3 oddm2 VSS VSS VDD VDD oddy14 sky130_fd_sc_hd__nand3_1
Xoddl15 t31 oddg3 oddm3 VSS VSS VDD VDD oddy15 sky130_fd_sc_hd__nand3_1
Xoddl16 VSS VSS VSS VSS VSS VDD VDD oddy16 sky130_fd_sc_hd__nand3_1
Xoddl17 VSS VSS VSS VSS VSS VDD VDD oddy17 sky130_fd_sc_hd__nand3_1
Xodda0 oddy0 oddy1 oddy2 VSS VSS VDD VDD oddz0 sky130_fd_sc_hd__nand3_1
Xodda1 oddy3 oddy4 oddy5 VSS VSS VDD VDD oddz1 sky130_fd_sc_hd__nand3_1
Xodda2 oddy6 oddy7 oddy8 VSS VSS VDD VDD oddz2 sky130_fd_sc_hd__nand3_1
Xodda3 oddy9 oddy10 oddy11 VSS VSS VDD VDD oddz3 sky130_fd_sc_hd__nand3_1
Xodda4 oddy12 oddy13 oddy14 VSS VSS VDD VDD oddz4 sky130_fd_sc_hd__nand3_1
Xodda5 oddy15 oddy16 oddy17 VSS VSS VDD VDD oddz5 sky130_fd_sc_hd__nand3_1
Xoddb0 oddz0 oddz1 VSS VSS VDD VDD oddw0 sky130_fd_sc_hd__nor2_1
Xoddb1 oddz2 oddz3 VSS VSS VDD VDD oddw1 sky130_fd_sc_hd__nor2_1
Xoddb2 oddz4 oddz5 VSS VSS VDD VDD oddw2 sky130_fd_sc_hd__nor2_1
Xoddc oddw0 oddw1 oddw2 VSS VSS VDD VDD o sky130_fd_sc_hd__nand3_1

.ends
