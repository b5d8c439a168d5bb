* Strobe receiver
.subckt dqsamp inp inn out step VDD VSS

* bias the tail
XRb VDD nb VSS sky130_fd_pr__res_high_po w=0.35 l=20 ; about 21 kohm, near 36 uA into the reference at tt
XMb nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long channel for a steady mirror
XMt tail nb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6 mult=6 ; six times the reference, about 200 uA at tt

* compare inp with inn
XM1 xa inp tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; standard threshold, so the pair stays out of triode at a 1.34 V common mode and -40 C
XM2 xb inn tail VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XM1
XM3 xa xa VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; diode load, wide for matching
XM4 xb xb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XM3

* mirror each side up and down
* Every mirror ratio error reaches the duty through the slew of op and on. The kit scales the
* threshold mismatch of a small nfet_01v8 by up to 2.4 times, so the mirrors use 4/0.2 um and
* 8/0.15 um devices.
XM5 op xa VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 copies of the load current
XM6 da xa VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7 on xb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 db xb VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 da da VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 NMOS mirrors, so op and on slew alike both ways
XM10 on da VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 db db VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 op db VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_op op VSS 1f ; wire estimate
Cw_on on VSS 1f ; wire estimate

* merge op and on
* op and on rise one mirror after the strobe crossing and fall two mirrors after it. The merge
* node m takes op and the complement of on with equal weight, so the late edges cancel and the
* duty cycle does not depend on the common mode or on the mirror delays.
XM13 pb op VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; loads op as XM17 and XM18 load on, 1 um for a small threshold offset
XM14 pb op VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 m pb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to XM17 and XM18
XM16 m pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 m on VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 m on VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive the delay line
XM19 o1 m VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; restores the merged edge
XM20 o1 m VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; sets the output duty near 48.5% at ss and 50.2% at sf, -40 C, with the select gates as load
Cw_o1 o1 VSS 1f ; wire estimate

* select the insertion step
XMs1 stepb step VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static select
XMs2 stepb step VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* delay the strobe by about half a UI
* The first stage is a NOR with the inverted select, so the chain stays still and costs no
* power while the step is off. Six long-channel inverters follow in pairs, whose rise and fall
* errors cancel. Their 0.36 um channels put the step at 489 to 501 ps at ff and 838 to 852 ps at
* ss, and their width keeps the step's mismatch small.
* The NOR is sized to that load, so the step lengthens the high time at tap 0 by 6 to 18 ps
* at every corner.
XMc1 c1 o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sized for the input load of the wide chain
XMc2 c1 stepb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc3 c1 o1 cx VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 ; sets the balance of rise and fall at ss
XMc4 cx stepb VDD VDD sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XNc2 c2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; long channel, wide for matching
XPc2 c2 c1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; even rise and fall
XNc3 c3 c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc3 c3 c2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc4 c4 c3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc4 c4 c3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc5 c5 c4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc5 c5 c4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc6 c6 c5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc6 c6 c5 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc7 c7 c6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.36 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XPc7 c7 c6 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.36 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNc8 c8 c7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; sharp edge into the output stage
XPc8 c8 c7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* pass o1, or the delayed copy c8, to the output inverter
* Transmission gates pass both edges through an N and a P device alike, so the select adds
* little duty error at any corner.
XMt1 o1 stepb x VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; low resistance in the direct path
XMt2 o1 step x VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMt3 c8 step x VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; smaller, its drains load x while the step is off
XMt4 c8 stepb x VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM21 out x VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the delay line input stage
XM22 out x VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; twice XM21 for even edges
Cw_out out VSS 2f ; wire estimate, about 10 um to the delay line
.ends
