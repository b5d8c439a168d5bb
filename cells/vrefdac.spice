* Reference ladder DAC
.subckt vrefdac code0 code1 code2 code3 code4 code5 vref VDD VSS

* ladder
* Every segment is the same unit of four parallel 5.73 x 0.5 um high-po strips (about
* 25 ohm together), so the head resistance scales with the body and the tap ratios hold
* at every corner. 95 units below tap 0, 63 between taps and 17 above tap 63 place the taps at
* 95/175 to 158/175 of VDD with about 4.4 kohm from VDD to VSS.
XRlo0 VSS lo1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4 ; unit segment
XRlo1 lo1 lo2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo2 lo2 lo3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo3 lo3 lo4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo4 lo4 lo5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo5 lo5 lo6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo6 lo6 lo7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo7 lo7 lo8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo8 lo8 lo9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo9 lo9 lo10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo10 lo10 lo11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo11 lo11 lo12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo12 lo12 lo13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo13 lo13 lo14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo14 lo14 lo15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo15 lo15 lo16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo16 lo16 lo17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo17 lo17 lo18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo18 lo18 lo19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo19 lo19 lo20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo20 lo20 lo21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo21 lo21 lo22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo22 lo22 lo23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo23 lo23 lo24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo24 lo24 lo25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo25 lo25 lo26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo26 lo26 lo27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo27 lo27 lo28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo28 lo28 lo29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo29 lo29 lo30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo30 lo30 lo31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo31 lo31 lo32 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo32 lo32 lo33 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo33 lo33 lo34 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo34 lo34 lo35 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo35 lo35 lo36 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo36 lo36 lo37 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo37 lo37 lo38 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo38 lo38 lo39 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo39 lo39 lo40 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo40 lo40 lo41 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo41 lo41 lo42 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo42 lo42 lo43 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo43 lo43 lo44 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo44 lo44 lo45 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo45 lo45 lo46 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo46 lo46 lo47 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo47 lo47 lo48 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo48 lo48 lo49 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo49 lo49 lo50 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo50 lo50 lo51 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo51 lo51 lo52 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo52 lo52 lo53 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo53 lo53 lo54 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo54 lo54 lo55 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo55 lo55 lo56 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo56 lo56 lo57 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo57 lo57 lo58 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo58 lo58 lo59 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo59 lo59 lo60 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo60 lo60 lo61 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo61 lo61 lo62 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo62 lo62 lo63 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo63 lo63 lo64 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo64 lo64 lo65 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo65 lo65 lo66 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo66 lo66 lo67 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo67 lo67 lo68 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo68 lo68 lo69 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo69 lo69 lo70 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo70 lo70 lo71 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo71 lo71 lo72 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo72 lo72 lo73 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo73 lo73 lo74 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo74 lo74 lo75 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo75 lo75 lo76 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo76 lo76 lo77 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo77 lo77 lo78 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo78 lo78 lo79 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo79 lo79 lo80 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo80 lo80 lo81 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo81 lo81 lo82 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo82 lo82 lo83 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo83 lo83 lo84 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo84 lo84 lo85 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo85 lo85 lo86 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo86 lo86 lo87 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo87 lo87 lo88 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo88 lo88 lo89 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo89 lo89 lo90 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo90 lo90 lo91 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo91 lo91 lo92 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo92 lo92 lo93 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo93 lo93 lo94 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRlo94 lo94 t0 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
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
XRhi0 t63 hi1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4 ; unit segment
XRhi1 hi1 hi2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi2 hi2 hi3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi3 hi3 hi4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi4 hi4 hi5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi5 hi5 hi6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi6 hi6 hi7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi7 hi7 hi8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi8 hi8 hi9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi9 hi9 hi10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi10 hi10 hi11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi11 hi11 hi12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi12 hi12 hi13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi13 hi13 hi14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi14 hi14 hi15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi15 hi15 hi16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4
XRhi16 hi16 VDD VSS sky130_fd_pr__res_high_po w=5.73 l=0.5 m=4 mult=4

* invert code bits
Xcb0 code0 VSS VSS VDD VDD cb0 sky130_fd_sc_hd__inv_1
Xcb1 code1 VSS VSS VDD VDD cb1 sky130_fd_sc_hd__inv_1
Xcb2 code2 VSS VSS VDD VDD cb2 sky130_fd_sc_hd__inv_1
Xcb3 code3 VSS VSS VDD VDD cb3 sky130_fd_sc_hd__inv_1
Xcb4 code4 VSS VSS VDD VDD cb4 sky130_fd_sc_hd__inv_1
Xcb5 code5 VSS VSS VDD VDD cb5 sky130_fd_sc_hd__inv_1

* predecode low and high bits
Xlsb0 cb0 cb1 cb2 VSS VSS VDD VDD lsb0 sky130_fd_sc_hd__and3_1
Xlsb1 code0 cb1 cb2 VSS VSS VDD VDD lsb1 sky130_fd_sc_hd__and3_1
Xlsb2 cb0 code1 cb2 VSS VSS VDD VDD lsb2 sky130_fd_sc_hd__and3_1
Xlsb3 code0 code1 cb2 VSS VSS VDD VDD lsb3 sky130_fd_sc_hd__and3_1
Xlsb4 cb0 cb1 code2 VSS VSS VDD VDD lsb4 sky130_fd_sc_hd__and3_1
Xlsb5 code0 cb1 code2 VSS VSS VDD VDD lsb5 sky130_fd_sc_hd__and3_1
Xlsb6 cb0 code1 code2 VSS VSS VDD VDD lsb6 sky130_fd_sc_hd__and3_1
Xlsb7 code0 code1 code2 VSS VSS VDD VDD lsb7 sky130_fd_sc_hd__and3_1
Xmsb0 cb3 cb4 cb5 VSS VSS VDD VDD msb0 sky130_fd_sc_hd__and3_1
Xmsb1 code3 cb4 cb5 VSS VSS VDD VDD msb1 sky130_fd_sc_hd__and3_1
Xmsb2 cb3 code4 cb5 VSS VSS VDD VDD msb2 sky130_fd_sc_hd__and3_1
Xmsb3 code3 code4 cb5 VSS VSS VDD VDD msb3 sky130_fd_sc_hd__and3_1
Xmsb4 cb3 cb4 code5 VSS VSS VDD VDD msb4 sky130_fd_sc_hd__and3_1
Xmsb5 code3 cb4 code5 VSS VSS VDD VDD msb5 sky130_fd_sc_hd__and3_1
Xmsb6 cb3 code4 code5 VSS VSS VDD VDD msb6 sky130_fd_sc_hd__and3_1
Xmsb7 code3 code4 code5 VSS VSS VDD VDD msb7 sky130_fd_sc_hd__and3_1

* decode taps
Xselb0 lsb0 msb0 VSS VSS VDD VDD selb0 sky130_fd_sc_hd__nand2_1
Xsel0 selb0 VSS VSS VDD VDD sel0 sky130_fd_sc_hd__inv_1
Xselb1 lsb1 msb0 VSS VSS VDD VDD selb1 sky130_fd_sc_hd__nand2_1
Xsel1 selb1 VSS VSS VDD VDD sel1 sky130_fd_sc_hd__inv_1
Xselb2 lsb2 msb0 VSS VSS VDD VDD selb2 sky130_fd_sc_hd__nand2_1
Xsel2 selb2 VSS VSS VDD VDD sel2 sky130_fd_sc_hd__inv_1
Xselb3 lsb3 msb0 VSS VSS VDD VDD selb3 sky130_fd_sc_hd__nand2_1
Xsel3 selb3 VSS VSS VDD VDD sel3 sky130_fd_sc_hd__inv_1
Xselb4 lsb4 msb0 VSS VSS VDD VDD selb4 sky130_fd_sc_hd__nand2_1
Xsel4 selb4 VSS VSS VDD VDD sel4 sky130_fd_sc_hd__inv_1
Xselb5 lsb5 msb0 VSS VSS VDD VDD selb5 sky130_fd_sc_hd__nand2_1
Xsel5 selb5 VSS VSS VDD VDD sel5 sky130_fd_sc_hd__inv_1
Xselb6 lsb6 msb0 VSS VSS VDD VDD selb6 sky130_fd_sc_hd__nand2_1
Xsel6 selb6 VSS VSS VDD VDD sel6 sky130_fd_sc_hd__inv_1
Xselb7 lsb7 msb0 VSS VSS VDD VDD selb7 sky130_fd_sc_hd__nand2_1
Xsel7 selb7 VSS VSS VDD VDD sel7 sky130_fd_sc_hd__inv_1
Xselb8 lsb0 msb1 VSS VSS VDD VDD selb8 sky130_fd_sc_hd__nand2_1
Xsel8 selb8 VSS VSS VDD VDD sel8 sky130_fd_sc_hd__inv_1
Xselb9 lsb1 msb1 VSS VSS VDD VDD selb9 sky130_fd_sc_hd__nand2_1
Xsel9 selb9 VSS VSS VDD VDD sel9 sky130_fd_sc_hd__inv_1
Xselb10 lsb2 msb1 VSS VSS VDD VDD selb10 sky130_fd_sc_hd__nand2_1
Xsel10 selb10 VSS VSS VDD VDD sel10 sky130_fd_sc_hd__inv_1
Xselb11 lsb3 msb1 VSS VSS VDD VDD selb11 sky130_fd_sc_hd__nand2_1
Xsel11 selb11 VSS VSS VDD VDD sel11 sky130_fd_sc_hd__inv_1
Xselb12 lsb4 msb1 VSS VSS VDD VDD selb12 sky130_fd_sc_hd__nand2_1
Xsel12 selb12 VSS VSS VDD VDD sel12 sky130_fd_sc_hd__inv_1
Xselb13 lsb5 msb1 VSS VSS VDD VDD selb13 sky130_fd_sc_hd__nand2_1
Xsel13 selb13 VSS VSS VDD VDD sel13 sky130_fd_sc_hd__inv_1
Xselb14 lsb6 msb1 VSS VSS VDD VDD selb14 sky130_fd_sc_hd__nand2_1
Xsel14 selb14 VSS VSS VDD VDD sel14 sky130_fd_sc_hd__inv_1
Xselb15 lsb7 msb1 VSS VSS VDD VDD selb15 sky130_fd_sc_hd__nand2_1
Xsel15 selb15 VSS VSS VDD VDD sel15 sky130_fd_sc_hd__inv_1
Xselb16 lsb0 msb2 VSS VSS VDD VDD selb16 sky130_fd_sc_hd__nand2_1
Xsel16 selb16 VSS VSS VDD VDD sel16 sky130_fd_sc_hd__inv_1
Xselb17 lsb1 msb2 VSS VSS VDD VDD selb17 sky130_fd_sc_hd__nand2_1
Xsel17 selb17 VSS VSS VDD VDD sel17 sky130_fd_sc_hd__inv_1
Xselb18 lsb2 msb2 VSS VSS VDD VDD selb18 sky130_fd_sc_hd__nand2_1
Xsel18 selb18 VSS VSS VDD VDD sel18 sky130_fd_sc_hd__inv_1
Xselb19 lsb3 msb2 VSS VSS VDD VDD selb19 sky130_fd_sc_hd__nand2_1
Xsel19 selb19 VSS VSS VDD VDD sel19 sky130_fd_sc_hd__inv_1
Xselb20 lsb4 msb2 VSS VSS VDD VDD selb20 sky130_fd_sc_hd__nand2_1
Xsel20 selb20 VSS VSS VDD VDD sel20 sky130_fd_sc_hd__inv_1
Xselb21 lsb5 msb2 VSS VSS VDD VDD selb21 sky130_fd_sc_hd__nand2_1
Xsel21 selb21 VSS VSS VDD VDD sel21 sky130_fd_sc_hd__inv_1
Xselb22 lsb6 msb2 VSS VSS VDD VDD selb22 sky130_fd_sc_hd__nand2_1
Xsel22 selb22 VSS VSS VDD VDD sel22 sky130_fd_sc_hd__inv_1
Xselb23 lsb7 msb2 VSS VSS VDD VDD selb23 sky130_fd_sc_hd__nand2_1
Xsel23 selb23 VSS VSS VDD VDD sel23 sky130_fd_sc_hd__inv_1
Xselb24 lsb0 msb3 VSS VSS VDD VDD selb24 sky130_fd_sc_hd__nand2_1
Xsel24 selb24 VSS VSS VDD VDD sel24 sky130_fd_sc_hd__inv_1
Xselb25 lsb1 msb3 VSS VSS VDD VDD selb25 sky130_fd_sc_hd__nand2_1
Xsel25 selb25 VSS VSS VDD VDD sel25 sky130_fd_sc_hd__inv_1
Xselb26 lsb2 msb3 VSS VSS VDD VDD selb26 sky130_fd_sc_hd__nand2_1
Xsel26 selb26 VSS VSS VDD VDD sel26 sky130_fd_sc_hd__inv_1
Xselb27 lsb3 msb3 VSS VSS VDD VDD selb27 sky130_fd_sc_hd__nand2_1
Xsel27 selb27 VSS VSS VDD VDD sel27 sky130_fd_sc_hd__inv_1
Xselb28 lsb4 msb3 VSS VSS VDD VDD selb28 sky130_fd_sc_hd__nand2_1
Xsel28 selb28 VSS VSS VDD VDD sel28 sky130_fd_sc_hd__inv_1
Xselb29 lsb5 msb3 VSS VSS VDD VDD selb29 sky130_fd_sc_hd__nand2_1
Xsel29 selb29 VSS VSS VDD VDD sel29 sky130_fd_sc_hd__inv_1
Xselb30 lsb6 msb3 VSS VSS VDD VDD selb30 sky130_fd_sc_hd__nand2_1
Xsel30 selb30 VSS VSS VDD VDD sel30 sky130_fd_sc_hd__inv_1
Xselb31 lsb7 msb3 VSS VSS VDD VDD selb31 sky130_fd_sc_hd__nand2_1
Xsel31 selb31 VSS VSS VDD VDD sel31 sky130_fd_sc_hd__inv_1
Xselb32 lsb0 msb4 VSS VSS VDD VDD selb32 sky130_fd_sc_hd__nand2_1
Xsel32 selb32 VSS VSS VDD VDD sel32 sky130_fd_sc_hd__inv_1
Xselb33 lsb1 msb4 VSS VSS VDD VDD selb33 sky130_fd_sc_hd__nand2_1
Xsel33 selb33 VSS VSS VDD VDD sel33 sky130_fd_sc_hd__inv_1
Xselb34 lsb2 msb4 VSS VSS VDD VDD selb34 sky130_fd_sc_hd__nand2_1
Xsel34 selb34 VSS VSS VDD VDD sel34 sky130_fd_sc_hd__inv_1
Xselb35 lsb3 msb4 VSS VSS VDD VDD selb35 sky130_fd_sc_hd__nand2_1
Xsel35 selb35 VSS VSS VDD VDD sel35 sky130_fd_sc_hd__inv_1
Xselb36 lsb4 msb4 VSS VSS VDD VDD selb36 sky130_fd_sc_hd__nand2_1
Xsel36 selb36 VSS VSS VDD VDD sel36 sky130_fd_sc_hd__inv_1
Xselb37 lsb5 msb4 VSS VSS VDD VDD selb37 sky130_fd_sc_hd__nand2_1
Xsel37 selb37 VSS VSS VDD VDD sel37 sky130_fd_sc_hd__inv_1
Xselb38 lsb6 msb4 VSS VSS VDD VDD selb38 sky130_fd_sc_hd__nand2_1
Xsel38 selb38 VSS VSS VDD VDD sel38 sky130_fd_sc_hd__inv_1
Xselb39 lsb7 msb4 VSS VSS VDD VDD selb39 sky130_fd_sc_hd__nand2_1
Xsel39 selb39 VSS VSS VDD VDD sel39 sky130_fd_sc_hd__inv_1
Xselb40 lsb0 msb5 VSS VSS VDD VDD selb40 sky130_fd_sc_hd__nand2_1
Xsel40 selb40 VSS VSS VDD VDD sel40 sky130_fd_sc_hd__inv_1
Xselb41 lsb1 msb5 VSS VSS VDD VDD selb41 sky130_fd_sc_hd__nand2_1
Xsel41 selb41 VSS VSS VDD VDD sel41 sky130_fd_sc_hd__inv_1
Xselb42 lsb2 msb5 VSS VSS VDD VDD selb42 sky130_fd_sc_hd__nand2_1
Xsel42 selb42 VSS VSS VDD VDD sel42 sky130_fd_sc_hd__inv_1
Xselb43 lsb3 msb5 VSS VSS VDD VDD selb43 sky130_fd_sc_hd__nand2_1
Xsel43 selb43 VSS VSS VDD VDD sel43 sky130_fd_sc_hd__inv_1
Xselb44 lsb4 msb5 VSS VSS VDD VDD selb44 sky130_fd_sc_hd__nand2_1
Xsel44 selb44 VSS VSS VDD VDD sel44 sky130_fd_sc_hd__inv_1
Xselb45 lsb5 msb5 VSS VSS VDD VDD selb45 sky130_fd_sc_hd__nand2_1
Xsel45 selb45 VSS VSS VDD VDD sel45 sky130_fd_sc_hd__inv_1
Xselb46 lsb6 msb5 VSS VSS VDD VDD selb46 sky130_fd_sc_hd__nand2_1
Xsel46 selb46 VSS VSS VDD VDD sel46 sky130_fd_sc_hd__inv_1
Xselb47 lsb7 msb5 VSS VSS VDD VDD selb47 sky130_fd_sc_hd__nand2_1
Xsel47 selb47 VSS VSS VDD VDD sel47 sky130_fd_sc_hd__inv_1
Xselb48 lsb0 msb6 VSS VSS VDD VDD selb48 sky130_fd_sc_hd__nand2_1
Xsel48 selb48 VSS VSS VDD VDD sel48 sky130_fd_sc_hd__inv_1
Xselb49 lsb1 msb6 VSS VSS VDD VDD selb49 sky130_fd_sc_hd__nand2_1
Xsel49 selb49 VSS VSS VDD VDD sel49 sky130_fd_sc_hd__inv_1
Xselb50 lsb2 msb6 VSS VSS VDD VDD selb50 sky130_fd_sc_hd__nand2_1
Xsel50 selb50 VSS VSS VDD VDD sel50 sky130_fd_sc_hd__inv_1
Xselb51 lsb3 msb6 VSS VSS VDD VDD selb51 sky130_fd_sc_hd__nand2_1
Xsel51 selb51 VSS VSS VDD VDD sel51 sky130_fd_sc_hd__inv_1
Xselb52 lsb4 msb6 VSS VSS VDD VDD selb52 sky130_fd_sc_hd__nand2_1
Xsel52 selb52 VSS VSS VDD VDD sel52 sky130_fd_sc_hd__inv_1
Xselb53 lsb5 msb6 VSS VSS VDD VDD selb53 sky130_fd_sc_hd__nand2_1
Xsel53 selb53 VSS VSS VDD VDD sel53 sky130_fd_sc_hd__inv_1
Xselb54 lsb6 msb6 VSS VSS VDD VDD selb54 sky130_fd_sc_hd__nand2_1
Xsel54 selb54 VSS VSS VDD VDD sel54 sky130_fd_sc_hd__inv_1
Xselb55 lsb7 msb6 VSS VSS VDD VDD selb55 sky130_fd_sc_hd__nand2_1
Xsel55 selb55 VSS VSS VDD VDD sel55 sky130_fd_sc_hd__inv_1
Xselb56 lsb0 msb7 VSS VSS VDD VDD selb56 sky130_fd_sc_hd__nand2_1
Xsel56 selb56 VSS VSS VDD VDD sel56 sky130_fd_sc_hd__inv_1
Xselb57 lsb1 msb7 VSS VSS VDD VDD selb57 sky130_fd_sc_hd__nand2_1
Xsel57 selb57 VSS VSS VDD VDD sel57 sky130_fd_sc_hd__inv_1
Xselb58 lsb2 msb7 VSS VSS VDD VDD selb58 sky130_fd_sc_hd__nand2_1
Xsel58 selb58 VSS VSS VDD VDD sel58 sky130_fd_sc_hd__inv_1
Xselb59 lsb3 msb7 VSS VSS VDD VDD selb59 sky130_fd_sc_hd__nand2_1
Xsel59 selb59 VSS VSS VDD VDD sel59 sky130_fd_sc_hd__inv_1
Xselb60 lsb4 msb7 VSS VSS VDD VDD selb60 sky130_fd_sc_hd__nand2_1
Xsel60 selb60 VSS VSS VDD VDD sel60 sky130_fd_sc_hd__inv_1
Xselb61 lsb5 msb7 VSS VSS VDD VDD selb61 sky130_fd_sc_hd__nand2_1
Xsel61 selb61 VSS VSS VDD VDD sel61 sky130_fd_sc_hd__inv_1
Xselb62 lsb6 msb7 VSS VSS VDD VDD selb62 sky130_fd_sc_hd__nand2_1
Xsel62 selb62 VSS VSS VDD VDD sel62 sky130_fd_sc_hd__inv_1
Xselb63 lsb7 msb7 VSS VSS VDD VDD selb63 sky130_fd_sc_hd__nand2_1
Xsel63 selb63 VSS VSS VDD VDD sel63 sky130_fd_sc_hd__inv_1

* tap switches
* One gate from any tap to vref keeps the switch inside the 2 kohm budget. The lvt NMOS
* carries the low taps at ss, where the PMOS has under 1 V of gate drive.
XMn0 t0 sel0 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp0 t0 selb0 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn1 t1 sel1 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp1 t1 selb1 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn2 t2 sel2 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp2 t2 selb2 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn3 t3 sel3 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp3 t3 selb3 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn4 t4 sel4 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp4 t4 selb4 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn5 t5 sel5 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp5 t5 selb5 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn6 t6 sel6 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp6 t6 selb6 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn7 t7 sel7 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp7 t7 selb7 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn8 t8 sel8 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp8 t8 selb8 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn9 t9 sel9 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp9 t9 selb9 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn10 t10 sel10 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp10 t10 selb10 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn11 t11 sel11 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp11 t11 selb11 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn12 t12 sel12 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp12 t12 selb12 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn13 t13 sel13 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp13 t13 selb13 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn14 t14 sel14 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp14 t14 selb14 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn15 t15 sel15 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp15 t15 selb15 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn16 t16 sel16 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp16 t16 selb16 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn17 t17 sel17 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp17 t17 selb17 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn18 t18 sel18 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp18 t18 selb18 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn19 t19 sel19 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp19 t19 selb19 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn20 t20 sel20 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp20 t20 selb20 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn21 t21 sel21 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp21 t21 selb21 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn22 t22 sel22 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp22 t22 selb22 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn23 t23 sel23 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp23 t23 selb23 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn24 t24 sel24 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp24 t24 selb24 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn25 t25 sel25 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp25 t25 selb25 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn26 t26 sel26 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp26 t26 selb26 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn27 t27 sel27 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp27 t27 selb27 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn28 t28 sel28 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp28 t28 selb28 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn29 t29 sel29 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp29 t29 selb29 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn30 t30 sel30 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp30 t30 selb30 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn31 t31 sel31 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp31 t31 selb31 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn32 t32 sel32 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp32 t32 selb32 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn33 t33 sel33 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp33 t33 selb33 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn34 t34 sel34 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp34 t34 selb34 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn35 t35 sel35 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp35 t35 selb35 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn36 t36 sel36 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp36 t36 selb36 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn37 t37 sel37 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp37 t37 selb37 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn38 t38 sel38 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp38 t38 selb38 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn39 t39 sel39 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp39 t39 selb39 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn40 t40 sel40 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp40 t40 selb40 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn41 t41 sel41 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp41 t41 selb41 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn42 t42 sel42 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp42 t42 selb42 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn43 t43 sel43 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp43 t43 selb43 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn44 t44 sel44 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp44 t44 selb44 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn45 t45 sel45 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp45 t45 selb45 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn46 t46 sel46 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp46 t46 selb46 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn47 t47 sel47 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp47 t47 selb47 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn48 t48 sel48 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp48 t48 selb48 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn49 t49 sel49 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp49 t49 selb49 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn50 t50 sel50 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp50 t50 selb50 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn51 t51 sel51 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp51 t51 selb51 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn52 t52 sel52 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp52 t52 selb52 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn53 t53 sel53 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp53 t53 selb53 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn54 t54 sel54 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp54 t54 selb54 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn55 t55 sel55 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp55 t55 selb55 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn56 t56 sel56 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp56 t56 selb56 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn57 t57 sel57 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp57 t57 selb57 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn58 t58 sel58 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp58 t58 selb58 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn59 t59 sel59 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp59 t59 selb59 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn60 t60 sel60 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp60 t60 selb60 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn61 t61 sel61 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp61 t61 selb61 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn62 t62 sel62 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp62 t62 selb62 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps
XMn63 t63 sel63 vref VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=0.15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 ; with XMp about 400 ohm at the worst tap, ss
XMp63 t63 selb63 vref VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=6 ad=5.075 as=5.075 pd=36.74 ps=36.74 ; carries the upper taps

* decoupling
XCdec vref VSS sky130_fd_pr__cap_mim_m3_1 w=34 l=34 ; 2.3 pF nominal, 2.06 pF at the low corner
Cw_vref vref VSS 20f ; wire estimate, about 100 um of metal 2 along the tap switches
.ends vrefdac
