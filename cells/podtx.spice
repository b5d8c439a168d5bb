* POD driver
.subckt podtx din zq0 zq1 zq2 zq3 zq4 zq5 pad VDD VSS

* buffer din
* The middle inverter's PMOS sets the balance of ones against zeros, about 2.8 ps for
* every 100 nm. Its NMOS must give a fast falling edge, because a slow edge into the lowen
* inverter makes the width follow that inverter's threshold, which moves with the NMOS to
* PMOS skew.
XMi1n dinb din VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; light load on the serialiser output
XMi1p dinb din VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMi2n dind dinb VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi2p dind dinb VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; sets the width of a one at the pad
XMi3n lowen dind VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; drives seven NANDs and the pull-up chain
XMi3p lowen dind VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Cw_lowen lowen VSS 8f ; wire estimate, about 40 um of metal 1 along the gating row

* gate the fixed part and the fingers
XMgfa nfix lowen nfixs VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 ; NAND half of its inverter
XMgfb nfixs VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24 ; held on, matches the finger NANDs
XMgfp nfix lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=24
XMgfq nfix VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=6

XMg5a n5 lowen n5s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMg5b n5s zq5 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMg5p n5 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16
XMg5q n5 zq5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

XMg4a n4 lowen n4s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMg4b n4s zq4 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMg4p n4 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8
XMg4q n4 zq4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2

XMg3a n3 lowen n3s VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMg3b n3s zq3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
XMg3p n3 lowen VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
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
* The final inverters scale with their fingers and are fast in both directions. A leg
* switches where its gate passes the NMOS threshold, which falls as the temperature rises,
* so slow gate edges turn the legs on early and off late when hot and narrow a one. The
* NANDs are sized to match.
XMdfn gfix nfix VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=120 ; 252 unit gates, fast release
XMdfp gfix nfix VDD VDD sky130_fd_pr__pfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 m=56
XMd5n g5 n5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 m=80 ; 192 unit gates
XMd5p g5 n5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 m=40
XMd4n g4 n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 m=40 ; 96 unit gates
XMd4p g4 n4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 m=20
XMd3n g3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.57 l=0.15 ad=0.1653 as=0.1653 pd=1.72 ps=1.72 m=24 ; 48 unit gates
XMd3p g3 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3 m=12
XMd2n g2 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size from here down
XMd2p g2 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1n g1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1p g1 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0n g0 n0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd0p g0 n0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_gfix gfix VSS 10f ; wire estimate, about 50 um across six legs
Cw_g5 g5 VSS 10f ; wire estimate, about 50 um across six legs
Cw_g4 g4 VSS 6f ; wire estimate, about 30 um

* pull-down legs
* Every leg is a fixed part of 42 units plus fingers of 1 to 32 units, and the six legs are folded into m.
* A unit is 15.4 kohm at tt, a 0.35 um poly resistor over a 0.84 um NMOS, so the poly sets most
* of the value and its linearity. The NMOS is twice the minimum width to cut the share of
* the leg that follows its gate, which otherwise makes the bit width follow the resistor corner.
XRfix pad sfix VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=252 mult=252 ; 42 units a leg give 0.6 of the leg conductance
XMfix sfix gfix VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=252 mult=252
XR5 pad s5 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=192 mult=192 ; 32 units a leg
XM5 s5 g5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=192 mult=192
XR4 pad s4 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=96 mult=96 ; 16 units a leg
XM4 s4 g4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=96 mult=96
XR3 pad s3 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=48 mult=48 ; 8 units a leg
XM3 s3 g3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=48 mult=48
XR2 pad s2 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=24 mult=24 ; 4 units a leg
XM2 s2 g2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=24 mult=24
XR1 pad s1 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=12 mult=12 ; 2 units a leg
XM1 s1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=12 mult=12
XR0 pad s0 VSS sky130_fd_pr__res_high_po w=0.35 l=13.5 m=6 mult=6 ; 1 unit a leg
XM0 s0 g0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=6 mult=6

* pull-up
* The pull-up follows lowen through two inverters, as the pull-down gates do, so it turns
* on as the legs release and the rising edge does not wait for the termination. Its
* gate's rise couples through the PMOS gate-drain capacitance and lifts the pad above
* VDDQ at the start of every falling edge, so the turn-off is no stronger than needed.
XMu1n pb lowen VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; fast fall, fast turn-off
XMu1p pb lowen VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMu2n gp pb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; turn-on, sets when the pull-up takes over
XMu2p gp pb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 ; turn-off, weak enough to keep the pad kick under 1.95 V
Cw_gp gp VSS 10f ; wire estimate, about 50 um along the pull-up row
XMup pad gp VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58 m=16 ; 88 um give about 49 ohm at 0.75 VDDQ

Cw_pad pad VSS 15f ; wire estimate, about 80 um of wide metal to the pad
.ends podtx
