* StrongARM slicer
* Trim code 32 (trim5 high, the rest low) gives about zero input offset, within one
* step at every corner. A higher code raises the threshold, so out needs inp further
* above inn, and a lower code lowers it. One code step is 2.2 to 3.8 mV.
.subckt sarm inp inn cal clk trim0 trim1 trim2 trim3 trim4 trim5 out outb VDD VSS

* buffer strobe
Xckb clk VSS VSS VDD VDD ckb sky130_fd_sc_hd__inv_2 ; small input load on the strobe tree
Xck ckb VSS VSS VDD VDD ck sky130_fd_sc_hd__inv_4 ; drives the tail and four precharge gates

* invert static controls
Xcalb cal VSS VSS VDD VDD calb sky130_fd_sc_hd__inv_1
Xtb0 trim0 VSS VSS VDD VDD tb0 sky130_fd_sc_hd__inv_1
Xtb1 trim1 VSS VSS VDD VDD tb1 sky130_fd_sc_hd__inv_1
Xtb2 trim2 VSS VSS VDD VDD tb2 sky130_fd_sc_hd__inv_1
Xtb3 trim3 VSS VSS VDD VDD tb3 sky130_fd_sc_hd__inv_1
Xtb4 trim4 VSS VSS VDD VDD tb4 sky130_fd_sc_hd__inv_1
Xtb5 trim5 VSS VSS VDD VDD tb5 sky130_fd_sc_hd__inv_1

* drive trim lines
* The integrating node kicks each line through its capacitors. Driver strength follows
* the bit weight so that every line recovers equally fast, otherwise the upper bits lose
* weight and the step from 31 to 32 goes backwards.
Xla0 trim0 VSS VSS VDD VDD la0 sky130_fd_sc_hd__inv_1 ; 1 unit
Xlb0 tb0 VSS VSS VDD VDD lb0 sky130_fd_sc_hd__inv_1 ; 1 unit
Xla1 trim1 VSS VSS VDD VDD la1 sky130_fd_sc_hd__inv_1 ; 2 units
Xlb1 tb1 VSS VSS VDD VDD lb1 sky130_fd_sc_hd__inv_1 ; 2 units
Xla2 trim2 VSS VSS VDD VDD la2 sky130_fd_sc_hd__inv_1 ; 4 units
Xlb2 tb2 VSS VSS VDD VDD lb2 sky130_fd_sc_hd__inv_1 ; 4 units
Xla3 trim3 VSS VSS VDD VDD la3 sky130_fd_sc_hd__inv_2 ; 8 units
Xlb3 tb3 VSS VSS VDD VDD lb3 sky130_fd_sc_hd__inv_2 ; 8 units
Xla4 trim4 VSS VSS VDD VDD la4 sky130_fd_sc_hd__inv_4 ; 16 units
Xlb4 tb4 VSS VSS VDD VDD lb4 sky130_fd_sc_hd__inv_4 ; 16 units
Xla5 trim5 VSS VSS VDD VDD la5 sky130_fd_sc_hd__inv_8 ; 32 units
Xlb5 tb5 VSS VSS VDD VDD lb5 sky130_fd_sc_hd__inv_8 ; 32 units

* select inputs
* With cal high both gates see inn. The gn side carries the same switches, one always on
* and one always off, so that both gates see equal resistance and load.
XMsp1 inp calb gp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; lvt passes the 0.8 V low level at ss
XMsp2 inp cal gp VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; carries 1.1 to 1.9 V, under 20 ps with the gate load
XMsp3 inn cal gp VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as XMsp1
XMsp4 inn calb gp VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as XMsp2
XMsn1 inn VDD gn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; always on, matches XMsp1
XMsn2 inn VSS gn VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; always on, matches XMsp2
XMsn3 inp VSS gn VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; always off, matches XMsp3
XMsn4 inp VDD gn VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; always off, matches XMsp4

* tail and input pair
XMt tail ck VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; resolves 10 mV in 520 ps at ss
XM1 xa gp tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; about 7 mV offset sigma, kickback under 4 mV
XM2 xb gn tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as XM1

* cross-coupled latch
XM3 ya yb xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its offset is divided by the integration gain
XM4 yb ya xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XM3
XM5 ya yb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores the high side to VDD
XM6 yb ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XM5

* precharge
XMpa ya ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recovers in well under the 1 ns low phase
XMpb yb ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XMpa
XMpc xa ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XMpa
XMpd xb ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XMpa

* load integrating nodes
* A node of a few fF would make one minimum trim capacitor worth about 10 mV, so each
* node carries a fixed gate capacitor besides the trim bank.
XMca VSS xa VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; about 25 fF
XMcb VSS xb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as XMca

* trim capacitors
* Each bit puts its capacitors on xa when high and on xb when low, so the total load and
* the speed do not change with the code. A capacitor is on while its line is low.
XMca0 la0 xa la0 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; unit, one step is two units
XMcb0 lb0 xb lb0 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=1 mult=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; unit
XMca1 la1 xa la1 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=2 mult=2 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 2 units
XMcb1 lb1 xb lb1 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=2 mult=2 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 2 units
XMca2 la2 xa la2 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=4 mult=4 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 4 units
XMcb2 lb2 xb lb2 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=4 mult=4 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 4 units
XMca3 la3 xa la3 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=8 mult=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 8 units
XMcb3 lb3 xb lb3 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=8 mult=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 8 units
XMca4 la4 xa la4 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=16 mult=16 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 16 units
XMcb4 lb4 xb lb4 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=16 mult=16 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 16 units
XMca5 la5 xa la5 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=32 mult=32 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 32 units
XMcb5 lb5 xb lb5 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=32 mult=32 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 ; 32 units

* buffer latch inputs
* The inverters keep the latch state off ya and yb, whose load would otherwise depend on
* the previous decision and shift the threshold.
Xbufa ya VSS VSS VDD VDD yan sky130_fd_sc_hd__inv_1
Xbufb yb VSS VSS VDD VDD ybn sky130_fd_sc_hd__inv_1

* hold decision through precharge
Xsra ybn outb VSS VSS VDD VDD out sky130_fd_sc_hd__nor2_1
Xsrb yan out VSS VSS VDD VDD outb sky130_fd_sc_hd__nor2_1
.ends sarm
