* Reference ladder DAC
.subckt vrefdac code0 code1 code2 code3 code4 code5 vref VDD VSS

* ladder
* Every strip is the same 5.73 x 0.5 um high-po unit (about 100 ohm with its head).
* A code step is four strips in parallel, and the end strings use single strips
* (four steps each) plus one pair and one quad, so every ratio holds at every corner.
* 95 steps below tap 0, 63 between taps and 17 above tap 63 place the taps at 95/175
* to 158/175 of VDD with 4.4 kohm from VDD to VSS. Keep the end strings as units: one
* long strip has almost no head resistance, and the head tracks temperature and corner
* differently from the body, which moves tap 0 by 0.8% of VDD at ss.
XRlo0 VSS lo1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1 ; four steps
XRlo1 lo1 lo2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo2 lo2 lo3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo3 lo3 lo4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo4 lo4 lo5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo5 lo5 lo6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo6 lo6 lo7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo7 lo7 lo8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo8 lo8 lo9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo9 lo9 lo10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo10 lo10 lo11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo11 lo11 lo12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo12 lo12 lo13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo13 lo13 lo14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo14 lo14 lo15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo15 lo15 lo16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo16 lo16 lo17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo17 lo17 lo18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo18 lo18 lo19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo19 lo19 lo20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo20 lo20 lo21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo21 lo21 lo22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo22 lo22 lo23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRlo23 lo23 lo24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=2 mult=2 ; two steps
XRlo24 lo24 t0 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4 ; one step
XRt0 t0 t1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4 ; one code, 0.571% of VDD
XRt1 t1 t2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt2 t2 t3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt3 t3 t4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt4 t4 t5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt5 t5 t6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt6 t6 t7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt7 t7 t8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt8 t8 t9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt9 t9 t10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt10 t10 t11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt11 t11 t12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt12 t12 t13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt13 t13 t14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt14 t14 t15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt15 t15 t16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt16 t16 t17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt17 t17 t18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt18 t18 t19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt19 t19 t20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt20 t20 t21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt21 t21 t22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt22 t22 t23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt23 t23 t24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt24 t24 t25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt25 t25 t26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt26 t26 t27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt27 t27 t28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt28 t28 t29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt29 t29 t30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt30 t30 t31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt31 t31 t32 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt32 t32 t33 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt33 t33 t34 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt34 t34 t35 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt35 t35 t36 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt36 t36 t37 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt37 t37 t38 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt38 t38 t39 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt39 t39 t40 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt40 t40 t41 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt41 t41 t42 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt42 t42 t43 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt43 t43 t44 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt44 t44 t45 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt45 t45 t46 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt46 t46 t47 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt47 t47 t48 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt48 t48 t49 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt49 t49 t50 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt50 t50 t51 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt51 t51 t52 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt52 t52 t53 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt53 t53 t54 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt54 t54 t55 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt55 t55 t56 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt56 t56 t57 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt57 t57 t58 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt58 t58 t59 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt59 t59 t60 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt60 t60 t61 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt61 t61 t62 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRt62 t62 t63 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi0 t63 hi1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4 ; one step
XRhi1 hi1 hi2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1 ; four steps
XRhi2 hi2 hi3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRhi3 hi3 hi4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1
XRhi4 hi4 VDD VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=1 mult=1

* buffer code bits
* Both polarities come from equal inverters so that the two gate lines of a level
* swing together and most of their charge into the taps cancels.
XMcb0n cb0 code0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; 8 units of 0.65 um, 7 ns edges (10-90%) on a code0 line at ss
XMcb0p cb0 code0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1.5 times the NMOS, near equal edges
XMct0n ct0 cb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMct0p ct0 cb0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb1n cb1 code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMcb1p cb1 code1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMct1n ct1 cb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMct1p ct1 cb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb2n cb2 code2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMcb2p cb2 code2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMct2n ct2 cb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMct2p ct2 cb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb3n cb3 code3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMcb3p cb3 code3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMct3n ct3 cb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMct3p ct3 cb3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb4n cb4 code4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMcb4p cb4 code4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMct4n ct4 cb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMct4p ct4 cb4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMcb5n cb5 code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMcb5p cb5 code5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMct5n ct5 cb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=8 mult=8 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMct5p ct5 cb5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cw_cb0 cb0 VSS 50f ; wire estimate, about 250 um of metal 1 along the leaf row
Cw_ct0 ct0 VSS 50f ; wire estimate, as Cw_cb0

* switch tree
* Every PMOS switch is lvt at 0.35 um. A standard PMOS at a low tap has almost no gate
* drive at ss, -40 C and 1.71 V (the tap sits near 0.95 V and the threshold is raised by
* body effect). Each switch is sized for the worst code it carries at ss, times 1.3 where it
* carries taps 6 to 31 and times 2 in the upper half, so that the output resistance stays
* under 1.9 kohm with the ladder's own at every corner. The lowest taps pass through lvt NMOS
* and PMOS in parallel.

* select on code0
XMn0_0 t0 cb0 s1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=88 l=0.15 nf=11 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 0, set by tap 0
XMp0_0 t0 ct0 s1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; tap 0, for the cold corner at 1.71 V
XMn0_1 t1 ct0 s1_0 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=15 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; tap 1, set by tap 1
XMp0_1 t1 cb0 s1_0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; tap 1, as tap 0
XMn0_2 t2 cb0 s1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=15 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; tap 2, set by tap 2
XMp0_2 t2 ct0 s1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; tap 2, as tap 0
XMn0_3 t3 ct0 s1_1 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; tap 3, set by tap 3
XMp0_3 t3 cb0 s1_1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; tap 3, as tap 0
XMn0_4 t4 cb0 s1_2 VSS sky130_fd_pr__nfet_01v8_lvt w=184 l=0.15 nf=23 ad=27.84 as=27.84 pd=198.96 ps=198.96 ; tap 4, set by tap 4
XMp0_4 t4 ct0 s1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; tap 4, as tap 0
XMp0_5 t5 cb0 s1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=184 l=0.35 nf=23 ad=27.84 as=27.84 pd=198.96 ps=198.96 ; tap 5, set by tap 5
XMp0_6 t6 ct0 s1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=27 ad=32.81 as=32.81 pd=234.49 ps=234.49 ; tap 6, set by tap 6
XMp0_7 t7 cb0 s1_3 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=25 ad=30.53 as=30.53 pd=218.16 ps=218.16 ; tap 7, set by tap 7
XMp0_8 t8 ct0 s1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=25 ad=30.53 as=30.53 pd=218.16 ps=218.16 ; tap 8, set by tap 8
XMp0_9 t9 cb0 s1_4 VDD sky130_fd_pr__pfet_01v8_lvt w=168 l=0.35 nf=21 ad=24.36 as=24.36 pd=174.09 ps=174.09 ; tap 9, set by tap 9
XMp0_10 t10 ct0 s1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=24.75 as=24.75 pd=176.85 ps=176.85 ; tap 10, set by tap 10
XMp0_11 t11 cb0 s1_5 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; tap 11, set by tap 11
XMp0_12 t12 ct0 s1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=18 ad=20.88 as=20.88 pd=149.22 ps=149.22 ; tap 12, set by tap 12
XMp0_13 t13 cb0 s1_6 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=17.72 as=17.72 pd=126.61 ps=126.61 ; tap 13, set by tap 13
XMp0_14 t14 ct0 s1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=17.72 as=17.72 pd=126.61 ps=126.61 ; tap 14, set by tap 14
XMp0_15 t15 cb0 s1_7 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.47 as=15.47 pd=110.53 ps=110.53 ; tap 15, set by tap 15
XMp0_16 t16 ct0 s1_8 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; tap 16, set by tap 16
XMp0_17 t17 cb0 s1_8 VDD sky130_fd_pr__pfet_01v8_lvt w=104 l=0.35 nf=13 ad=15.08 as=15.08 pd=107.77 ps=107.77 ; tap 17, set by tap 17
XMp0_18 t18 ct0 s1_9 VDD sky130_fd_pr__pfet_01v8_lvt w=104 l=0.35 nf=13 ad=15.08 as=15.08 pd=107.77 ps=107.77 ; tap 18, set by tap 18
XMp0_19 t19 cb0 s1_9 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; tap 19, set by tap 19
XMp0_20 t20 ct0 s1_10 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.47 as=15.47 pd=110.53 ps=110.53 ; tap 20, set by tap 20
XMp0_21 t21 cb0 s1_10 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; tap 21, set by tap 21
XMp0_22 t22 ct0 s1_11 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; tap 22, set by tap 22
XMp0_23 t23 cb0 s1_11 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 23, set by tap 23
XMp0_24 t24 ct0 s1_12 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; tap 24, set by tap 24
XMp0_25 t25 cb0 s1_12 VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=9 ad=11.93 as=11.93 pd=85.27 ps=85.27 ; tap 25, set by tap 25
XMp0_26 t26 ct0 s1_13 VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=9 ad=11.93 as=11.93 pd=85.27 ps=85.27 ; tap 26, set by tap 26
XMp0_27 t27 cb0 s1_13 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 27, set by tap 27
XMp0_28 t28 ct0 s1_14 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 28, set by tap 28
XMp0_29 t29 cb0 s1_14 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=8.35 as=8.35 pd=59.69 ps=59.69 ; tap 29, set by tap 29
XMp0_30 t30 ct0 s1_15 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=8.35 as=8.35 pd=59.69 ps=59.69 ; tap 30, set by tap 30
XMp0_31 t31 cb0 s1_15 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=8.35 as=8.35 pd=59.69 ps=59.69 ; tap 31, set by tap 31
XMp0_32 t32 ct0 s1_16 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; tap 32, set by tap 32
XMp0_33 t33 cb0 s1_16 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 33, set by tap 33
XMp0_34 t34 ct0 s1_17 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 34, set by tap 34
XMp0_35 t35 cb0 s1_17 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 35, set by tap 35
XMp0_36 t36 ct0 s1_18 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 36, set by tap 36
XMp0_37 t37 cb0 s1_18 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 37, set by tap 37
XMp0_38 t38 ct0 s1_19 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 38, set by tap 38
XMp0_39 t39 cb0 s1_19 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 39, set by tap 39
XMp0_40 t40 ct0 s1_20 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; tap 40, set by tap 40
XMp0_41 t41 cb0 s1_20 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 41, set by tap 41
XMp0_42 t42 ct0 s1_21 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 42, set by tap 42
XMp0_43 t43 cb0 s1_21 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 43, set by tap 43
XMp0_44 t44 ct0 s1_22 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 44, set by tap 44
XMp0_45 t45 cb0 s1_22 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 45, set by tap 45
XMp0_46 t46 ct0 s1_23 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 46, set by tap 46
XMp0_47 t47 cb0 s1_23 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 47, set by tap 47
XMp0_48 t48 ct0 s1_24 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 48, set by tap 48
XMp0_49 t49 cb0 s1_24 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 49, set by tap 49
XMp0_50 t50 ct0 s1_25 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 50, set by tap 50
XMp0_51 t51 cb0 s1_25 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 51, set by tap 51
XMp0_52 t52 ct0 s1_26 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 52, set by tap 52
XMp0_53 t53 cb0 s1_26 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 53, set by tap 53
XMp0_54 t54 ct0 s1_27 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 54, set by tap 54
XMp0_55 t55 cb0 s1_27 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 55, set by tap 55
XMp0_56 t56 ct0 s1_28 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 56, set by tap 56
XMp0_57 t57 cb0 s1_28 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 57, set by tap 57
XMp0_58 t58 ct0 s1_29 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 58, set by tap 58
XMp0_59 t59 cb0 s1_29 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; tap 59, set by tap 59
XMp0_60 t60 ct0 s1_30 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; tap 60, set by tap 60
XMp0_61 t61 cb0 s1_30 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; tap 61, set by tap 61
XMp0_62 t62 ct0 s1_31 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; tap 62, set by tap 62
XMp0_63 t63 cb0 s1_31 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; tap 63, set by tap 63

* select on code1
XMn1_0 s1_0 cb1 s2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=112 l=0.15 nf=14 ad=16.24 as=16.24 pd=116.06 ps=116.06 ; taps 0 and 1, set by tap 1
XMp1_0 s1_0 ct1 s2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; taps 0 and 1, as tap 0
XMn1_1 s1_1 ct1 s2_0 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; taps 2 and 3, set by tap 3
XMp1_1 s1_1 cb1 s2_0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; taps 2 and 3, as tap 0
XMp1_2 s1_2 ct1 s2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=15 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 4 and 5, set by tap 5
XMn1_2 s1_2 cb1 s2_1 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 4 and 5, set by tap 4
XMp1_3 s1_3 cb1 s2_1 VDD sky130_fd_pr__pfet_01v8_lvt w=216 l=0.35 nf=27 ad=32.81 as=32.81 pd=234.49 ps=234.49 ; taps 6 and 7, set by tap 6
XMp1_4 s1_4 ct1 s2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=0.35 nf=25 ad=30.53 as=30.53 pd=218.16 ps=218.16 ; taps 8 and 9, set by tap 8
XMp1_5 s1_5 cb1 s2_2 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=24.75 as=24.75 pd=176.85 ps=176.85 ; taps 10 and 11, set by tap 10
XMp1_6 s1_6 ct1 s2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=18 ad=20.88 as=20.88 pd=149.22 ps=149.22 ; taps 12 and 13, set by tap 12
XMp1_7 s1_7 cb1 s2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=17.72 as=17.72 pd=126.61 ps=126.61 ; taps 14 and 15, set by tap 14
XMp1_8 s1_8 ct1 s2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 16 and 17, set by tap 16
XMp1_9 s1_9 cb1 s2_4 VDD sky130_fd_pr__pfet_01v8_lvt w=104 l=0.35 nf=13 ad=15.08 as=15.08 pd=107.77 ps=107.77 ; taps 18 and 19, set by tap 18
XMp1_10 s1_10 ct1 s2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.47 as=15.47 pd=110.53 ps=110.53 ; taps 20 and 21, set by tap 20
XMp1_11 s1_11 cb1 s2_5 VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=0.35 nf=9 ad=11.93 as=11.93 pd=85.27 ps=85.27 ; taps 22 and 23, set by tap 22
XMp1_12 s1_12 ct1 s2_6 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; taps 24 and 25, set by tap 24
XMp1_13 s1_13 cb1 s2_6 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 26 and 27, set by tap 26
XMp1_14 s1_14 ct1 s2_7 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 28 and 29, set by tap 28
XMp1_15 s1_15 cb1 s2_7 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=8.35 as=8.35 pd=59.69 ps=59.69 ; taps 30 and 31, set by tap 30
XMp1_16 s1_16 ct1 s2_8 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 32 and 33, set by tap 32
XMp1_17 s1_17 cb1 s2_8 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; taps 34 and 35, set by tap 34
XMp1_18 s1_18 ct1 s2_9 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; taps 36 and 37, set by tap 36
XMp1_19 s1_19 cb1 s2_9 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; taps 38 and 39, set by tap 38
XMp1_20 s1_20 ct1 s2_10 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; taps 40 and 41, set by tap 40
XMp1_21 s1_21 cb1 s2_10 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 42 and 43, set by tap 42
XMp1_22 s1_22 ct1 s2_11 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 44 and 45, set by tap 44
XMp1_23 s1_23 cb1 s2_11 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 46 and 47, set by tap 46
XMp1_24 s1_24 ct1 s2_12 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 48 and 49, set by tap 48
XMp1_25 s1_25 cb1 s2_12 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 50 and 51, set by tap 50
XMp1_26 s1_26 ct1 s2_13 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 52 and 53, set by tap 52
XMp1_27 s1_27 cb1 s2_13 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 54 and 55, set by tap 54
XMp1_28 s1_28 ct1 s2_14 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 56 and 57, set by tap 56
XMp1_29 s1_29 cb1 s2_14 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 58 and 59, set by tap 58
XMp1_30 s1_30 ct1 s2_15 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 60 and 61, set by tap 60
XMp1_31 s1_31 cb1 s2_15 VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16 ; taps 62 and 63, set by tap 62

* select on code2
XMn2_0 s2_0 cb2 s3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=160 l=0.15 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; taps 0 to 3, set by tap 3
XMp2_0 s2_0 ct2 s3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=23.2 as=23.2 pd=165.8 ps=165.8 ; taps 0 to 3, as tap 0
XMp2_1 s2_1 cb2 s3_0 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=15 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 4 to 7, set by tap 6
XMn2_1 s2_1 ct2 s3_0 VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 4 to 7, set by tap 4
XMp2_2 s2_2 ct2 s3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=184 l=0.35 nf=23 ad=26.68 as=26.68 pd=190.67 ps=190.67 ; taps 8 to 11, set by tap 8
XMp2_3 s2_3 cb2 s3_1 VDD sky130_fd_pr__pfet_01v8_lvt w=144 l=0.35 nf=18 ad=20.88 as=20.88 pd=149.22 ps=149.22 ; taps 12 to 15, set by tap 12
XMp2_4 s2_4 ct2 s3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 16 to 19, set by tap 16
XMp2_5 s2_5 cb2 s3_2 VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=12 ad=15.47 as=15.47 pd=110.53 ps=110.53 ; taps 20 to 23, set by tap 20
XMp2_6 s2_6 ct2 s3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; taps 24 to 27, set by tap 24
XMp2_7 s2_7 cb2 s3_3 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 28 to 31, set by tap 28
XMp2_8 s2_8 ct2 s3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 32 to 35, set by tap 32
XMp2_9 s2_9 cb2 s3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; taps 36 to 39, set by tap 36
XMp2_10 s2_10 ct2 s3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; taps 40 to 43, set by tap 40
XMp2_11 s2_11 cb2 s3_5 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 44 to 47, set by tap 44
XMp2_12 s2_12 ct2 s3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 48 to 51, set by tap 48
XMp2_13 s2_13 cb2 s3_6 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 52 to 55, set by tap 52
XMp2_14 s2_14 ct2 s3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 56 to 59, set by tap 56
XMp2_15 s2_15 cb2 s3_7 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 60 to 63, set by tap 60

* select on code3
XMp3_0 s3_0 ct3 s4_0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=24.75 as=24.75 pd=176.85 ps=176.85 ; taps 0 to 7, set by tap 5
XMn3_0 s3_0 cb3 s4_0 VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; taps 0 to 7, set by tap 4
XMp3_1 s3_1 cb3 s4_0 VDD sky130_fd_pr__pfet_01v8_lvt w=184 l=0.35 nf=23 ad=26.68 as=26.68 pd=190.67 ps=190.67 ; taps 8 to 15, set by tap 8
XMp3_2 s3_2 ct3 s4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 16 to 23, set by tap 16
XMp3_3 s3_3 cb3 s4_1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; taps 24 to 31, set by tap 24
XMp3_4 s3_4 ct3 s4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 32 to 39, set by tap 32
XMp3_5 s3_5 cb3 s4_2 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=10 ad=13.92 as=13.92 pd=99.48 ps=99.48 ; taps 40 to 47, set by tap 40
XMp3_6 s3_6 ct3 s4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 48 to 55, set by tap 48
XMp3_7 s3_7 cb3 s4_3 VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=6 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 56 to 63, set by tap 56

* select on code4
XMp4_0 s4_0 ct4 s5_0 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=24.75 as=24.75 pd=176.85 ps=176.85 ; taps 0 to 15, set by tap 5
XMn4_0 s4_0 cb4 s5_0 VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; taps 0 to 15, set by tap 3
XMp4_1 s4_1 cb4 s5_0 VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=0.35 nf=16 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 16 to 31, set by tap 16
XMp4_2 s4_2 ct4 s5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 32 to 47, set by tap 32
XMp4_3 s4_3 cb4 s5_1 VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 ad=9.28 as=9.28 pd=66.32 ps=66.32 ; taps 48 to 63, set by tap 48

* select on code5
XMp5_0 s5_0 ct5 vref VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=20 ad=24.75 as=24.75 pd=176.85 ps=176.85 ; taps 0 to 31, set by tap 5
XMn5_0 s5_0 cb5 vref VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=9 ad=11.6 as=11.6 pd=82.9 ps=82.9 ; taps 0 to 31, set by tap 4
XMp5_1 s5_1 cb5 vref VDD sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=14 ad=18.56 as=18.56 pd=132.64 ps=132.64 ; taps 32 to 63, set by tap 32

* decoupling
* A 2 x 2 array of 17 um squares, the same area as one 34 um plate, which the kit's generator cannot draw.
XCdec vref VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17 m=4 mult=4 ; 2.3 pF nominal, 2.06 pF at the low corner
Cw_vref vref VSS 20f ; wire estimate, about 100 um of metal 2 from the tree root
.ends vrefdac
