* POD driver
.subckt podtx din zq0 zq1 zq2 zq3 zq4 zq5 pad VDD VSS

* buffer din
XMi1n dinb din VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; small load on the serialiser output
XMi1p dinb din VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMi2n dind dinb VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78 ; ratio balances rise and fall delay at the pad
XMi2p dind dinb VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38
XMi3n lowen dind VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; drives seven gates and the pull-up chain
XMi3p lowen dind VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
Cw_lowen lowen VSS 8f ; wire estimate, about 40 um of metal 1 along the gating row

* gate the fixed part and the fingers
XMgfa nfix lowen nfixs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 ; NAND a third of its inverter
XMgfb nfixs VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 ; held on, matches the finger NANDs
XMgfp nfix lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
XMgfq nfix VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3

XMg5a n5 lowen n5s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMg5b n5s zq5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMg5p n5 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMg5q n5 zq5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

XMg4a n4 lowen n4s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4b n4s zq4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4p n4 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg4q n4 zq4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMg3a n3 lowen n3s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3b n3s zq3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3p n3 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg3q n3 zq3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMg2a n2 lowen n2s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2b n2s zq2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2p n2 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg2q n2 zq2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMg1a n1 lowen n1s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1b n1s zq1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1p n1 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg1q n1 zq1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMg0a n0 lowen n0s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0b n0s zq0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0p n0 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg0q n0 zq0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drive the pull-down gates
* The final inverters scale with their fingers and are kept small, because their gate edges set the 20-80% time at the pad.
XMdfn gfix nfix VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=6 ; 252 unit gates
XMdfp gfix nfix VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=5
XMd5n g5 n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72 m=4 ; 192 unit gates
XMd5p g5 n5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 ad=0.249 as=0.249 pd=2.3 ps=2.3 m=4
XMd4n g4 n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72 m=2 ; 96 unit gates
XMd4p g4 n4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 ad=0.249 as=0.249 pd=2.3 ps=2.3 m=2
XMd3n g3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.165 as=0.165 pd=1.72 ps=1.72 ; 48 unit gates
XMd3p g3 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 ad=0.249 as=0.249 pd=2.3 ps=2.3
XMd2n g2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum size from here down
XMd2p g2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd1n g1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd1p g1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd0n g0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd0p g0 n0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_gfix gfix VSS 10f ; wire estimate, about 50 um across six legs
Cw_g5 g5 VSS 10f ; wire estimate, about 50 um across six legs
Cw_g4 g4 VSS 6f ; wire estimate, about 30 um

* pull-down legs
* Every leg is a fixed part of 42 units plus fingers of 1 to 32 units, and the six legs are folded into m.
* A unit is 16.8 kohm at tt, a 0.35 um poly resistor over a minimum NMOS, so the poly sets most of the value and its linearity.
XRfix pad sfix VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=252 ; 42 units a leg give 0.6 of the leg conductance
XMfix sfix gfix VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=252
XR5 pad s5 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=192 ; 32 units a leg
XM5 s5 g5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=192
XR4 pad s4 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=96 ; 16 units a leg
XM4 s4 g4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=96
XR3 pad s3 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=48 ; 8 units a leg
XM3 s3 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=48
XR2 pad s2 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=24 ; 4 units a leg
XM2 s2 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=24
XR1 pad s1 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=12 ; 2 units a leg
XM1 s1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XR0 pad s0 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=6 ; 1 unit a leg
XM0 s0 g0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=6

* pull-up
* The pull-up turns on only once the fixed part's gate has fallen below about 0.8 V, and
* it turns off through the strong NAND pull-up before any pull-down gate rises.
XMu1n pb lowen VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMu1p pb lowen VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfbn fb gfix VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; senses the fixed part's gate
XMfbp fb gfix VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMu2a gp pb gps VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; weak stack, slow turn-on of the pull-up
XMu2b gps fb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XMu2p gp pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 ; strong, fast turn-off of the pull-up
XMu2q gp fb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
Cw_gp gp VSS 10f ; wire estimate, about 50 um along the pull-up row
XMup pad gp VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=16 ; 88 um give about 49 ohm at 0.75 VDDQ

Cw_pad pad VSS 15f ; wire estimate, about 80 um of wide metal to the pad
.ends podtx
