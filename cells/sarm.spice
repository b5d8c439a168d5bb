* StrongARM slicer
* Trim code 32 (trim5 high, the rest low) gives about zero input offset, within about
* one step at every corner. A higher code raises the threshold, so out needs inp further
* above inn, and a lower code lowers it.
.subckt sarm inp inn cal clk trim0 trim1 trim2 trim3 trim4 trim5 out outb VDD VSS

* buffer strobe
XMkbn ckb clk VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=2.84 ps=5.68 ; inv_4 strength, small load on the strobe tree
XMkbp ckb clk VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 ; same
XMkn ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=5.68 ps=8.52 ; drives the tail and four precharge gates
XMkp ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 ; same
Cw_ckb ckb VSS 2f ; wire estimate, about 10 um between the two stages
Cw_ck ck VSS 6f ; wire estimate, about 30 um to the tail and the four precharge gates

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
* weight and the step from 31 to 32 goes backwards. Bits 0 and 1 take longer channels
* for the same strength per unit, because minimum drivers would leave them up to 7% heavier
* than the upper bits at hot high supply, where they set the largest step.
XMla0n la0 trim0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; 1 unit, a quarter of bit 2's W/L
XMla0p la0 trim0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 1 unit, a quarter of bit 2's W/L
XMlb0n lb0 tb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.5 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 ; 1 unit, a quarter of bit 2's W/L
XMlb0p lb0 tb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 1 unit, a quarter of bit 2's W/L
XMla1n la1 trim1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 units, half of bit 2's W/L
XMla1p la1 trim1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2 units, half of bit 2's W/L
XMlb1n lb1 tb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 units, half of bit 2's W/L
XMlb1p lb1 tb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; 2 units, half of bit 2's W/L
XMla2n la2 trim2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; 4 units
XMla2p la2 trim2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 units
XMlb2n lb2 tb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; 4 units
XMlb2p lb2 tb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 4 units
XMla3n la3 trim3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 ; 8 units
XMla3p la3 trim3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 8 units
XMlb3n lb3 tb3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.1885 as=0.377 pd=1.88 ps=3.76 ; 8 units
XMlb3p lb3 tb3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 ; 8 units
XMla4n la4 trim4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 ; 16 units
XMla4p la4 trim4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; 16 units
XMlb4n lb4 tb4 VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=4 ad=0.377 as=0.5655 pd=3.76 ps=5.64 ; 16 units
XMlb4p lb4 tb4 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 ; 16 units
XMla5n la5 trim5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=0.754 as=0.9425 pd=7.52 ps=9.4 ; 32 units
XMla5p la5 trim5 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; 32 units
XMlb5n lb5 tb5 VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=8 ad=0.754 as=0.9425 pd=7.52 ps=9.4 ; 32 units
XMlb5p lb5 tb5 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 ; 32 units
Cw_la0 la0 VSS 4f ; wire estimate, about 20 um from the driver row into the bank
Cw_lb0 lb0 VSS 4f ; wire estimate, as Cw_la0
Cw_la1 la1 VSS 4f ; wire estimate, as Cw_la0
Cw_lb1 lb1 VSS 4f ; wire estimate, as Cw_la0
Cw_la2 la2 VSS 4f ; wire estimate, as Cw_la0
Cw_lb2 lb2 VSS 4f ; wire estimate, as Cw_la0
Cw_la3 la3 VSS 4f ; wire estimate, as Cw_la0
Cw_lb3 lb3 VSS 4f ; wire estimate, as Cw_la0
Cw_la4 la4 VSS 5f ; wire estimate, about 25 um across half the bank
Cw_lb4 lb4 VSS 5f ; wire estimate, as Cw_la4
Cw_la5 la5 VSS 6f ; wire estimate, about 30 um along the whole bank
Cw_lb5 lb5 VSS 6f ; wire estimate, as Cw_la5

* select inputs
* With cal high both gates see inn. The gn side carries the same switches, one always on
* and one always off, so that both gates see equal resistance and load. The switches are
* low-threshold and wide because a gate behind a slow switch keeps the kick of one
* decision into the next and shifts the threshold, worst at 0.93 V, ss and -40 C.
XMsp1 inp calb gp VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; carries the 0.93 V low reference level
XMsp2 inp cal gp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; carries 1.1 to 1.9 V, shortest lvt pfet length
XMsp3 inn cal gp VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; same as XMsp1
XMsp4 inn calb gp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same as XMsp2
XMsn1 inn VDD gn VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; always on, matches XMsp1
XMsn2 inn VSS gn VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; always on, matches XMsp2
XMsn3 inp VSS gn VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; always off, matches XMsp3
XMsn4 inp VDD gn VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; always off, matches XMsp4
Cw_gp gp VSS 2f ; wire estimate, about 10 um from the switches to the pair
Cw_gn gn VSS 2f ; wire estimate, as Cw_gp

* tail and input pair
XMt tail ck VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; keeps the tail near ground at the pair's full current
XM1 xa gp tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 m=1 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; lvt resolves 10 mV in 550 ps at the 0.93 V lowest reference at ss, no wider to limit the kickback at ff
XM2 xb gn tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 m=1 mult=1 ad=1.45 as=2.175 pd=11.16 ps=16.74 ; same as XM1
Cw_tail tail VSS 2f ; wire estimate, about 10 um joining the pair's sources to the tail
Cw_xa xa VSS 7f ; wire estimate, about 35 um along the 64-unit bank and to the pair
Cw_xb xb VSS 7f ; wire estimate, as Cw_xa

* cross-coupled latch
XM3 ya yb xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; its offset is divided by the integration gain
XM4 yb ya xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XM3
XM5 ya yb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; restores the high side to VDD
XM6 yb ya VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as XM5
Cw_ya ya VSS 3f ; wire estimate, about 15 um across the latch, precharge and output inverter
Cw_yb yb VSS 3f ; wire estimate, as Cw_ya

* precharge
XMpa ya ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; recovers in well under the 1 ns low phase
XMpb yb ck VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as XMpa
XMpc xa ck VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; restores xa within the 1 ns low phase at ss
XMpd xb ck VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; same as XMpc

* load integrating nodes
* A node of a few fF would make one minimum trim capacitor worth about 10 mV, so each
* node carries a fixed gate capacitor besides the trim bank.
XMca VSS xa VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 m=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; sets the trim range, about 20 fF beside Cw_xa
XMcb VSS xb VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=1 m=1 mult=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 ; same as XMca

* trim capacitors
* Each bit puts its capacitors on xa when high and on xb when low, so the total load and
* the speed do not change with the code. A capacitor is on while its line is low.
* The steps grow with the code, so XMcz carries one unit more than the balance at code 32
* needs. That moves the table down by about one step and leaves equal range both ways.
XMca0 la0 xa la0 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; unit, one step is two units
XMcb0 lb0 xb lb0 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=1 mult=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; unit
XMca1 la1 xa la1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 2 units
XMcb1 lb1 xb lb1 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 2 units
XMca2 la2 xa la2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 mult=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 4 units
XMcb2 lb2 xb lb2 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=4 mult=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 4 units
XMca3 la3 xa la3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 mult=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 8 units
XMcb3 lb3 xb lb3 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=8 mult=8 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 8 units
XMca4 la4 xa la4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 mult=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 16 units
XMcb4 lb4 xb lb4 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=16 mult=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 16 units
XMca5 la5 xa la5 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=32 mult=32 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 32 units
XMcb5 lb5 xb lb5 VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=32 mult=32 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; 32 units
XMcz VSS xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=2 mult=2 ad=0.174 as=0.174 pd=1.78 ps=1.78 ; always on, balances xa at code 32 and centres the range

* buffer latch outputs
* The inverters keep the latch state off ya and yb, whose load would otherwise depend on
* the previous decision and shift the threshold. A strong pull-up makes them switch early,
* and the high side dips only to about 1.2 V during a decision, above their switching point.
XMian yan ya VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak, for a high switching point
XMiap yan ya VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; standard threshold, the kit cells' hvt is slow at ss, 5 um for the wire loads behind it
XMibn ybn yb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; same as XMian
XMibp ybn yb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; same as XMiap
Cw_yan yan VSS 2f ; wire estimate, about 10 um to the output latch
Cw_ybn ybn VSS 2f ; wire estimate, as Cw_yan

* hold decision through precharge
XMon1 out ybn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor2 of ybn and outb, drives out low with its wire
XMon2 out outb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the state, off the decision path
XMop1 out ybn so VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; series pair drives the des24 flop through 25 um of wire at ss
XMop2 so outb VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 ; same
XMbn1 outb yan VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; nor2 of yan and out, first stage to out high
XMbn2 outb out VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the state, off the decision path
XMbp1 outb yan sob VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; outb has no load outside, so a small pull-up spares yan and out
XMbp2 sob out VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; same as XMbp1
Cw_out out VSS 5f ; wire estimate, about 25 um to the des24 first rank
Cw_outb outb VSS 2f ; wire estimate, about 10 um inside the output latch
.ends sarm
