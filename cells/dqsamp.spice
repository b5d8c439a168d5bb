* Strobe receiver
.subckt dqsamp inp inn out VDD VSS

* compare on both input pairs
XM1 vb inp sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; carries most of the gain at a 1.35 V common mode
XM2 ob inn sn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XM1
XM3 vb inp sp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; wide because the pair sees only 0.45 V of VSG at a 1.35 V common mode
XM4 ob inn sp VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches XM3

* bias both tails from vb
XM5 sn vb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; twice the pair width, vb idles near 0.6 V
XM6 sp vb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; strongly on at that vb, so half the PMOS pair width serves

* restore full swing
XM7 o1 ob VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.2 as=0.2 pd=1.98 ps=1.98 ; high threshold centres the slow ob swing for 50% duty
XM8 o1 ob VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.73 as=0.73 pd=5.58 ps=5.58 ; with XM7 sets that threshold
XM9 out o1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; drives the delay line input stage
XM10 out o1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3 ; twice XM9 for even edges
.ends
