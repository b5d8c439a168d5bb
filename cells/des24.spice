* Receive deserialiser 2:4
* q0 to q3 are launched on the falling edge of rclk, so the FIFO that writes on rclk
* rising sees them stable for half an rclk period (2 ns) either side of its edge and
* no same-edge hold race exists between this cell and the FIFO.
.subckt des24 dr df clk rstb q0 q1 q2 q3 rclk VDD VSS

* buffer strobe
Xckbuf clk VSS VSS VDD VDD ck sky130_fd_sc_hd__clkbuf_2

* capture each decision one UI after its edge
* dr changes after clk rising and df after clk falling, so each is taken on the other edge.
Xrise ck dr rstb VSS VSS VDD VDD rise sky130_fd_sc_hd__dfrtn_1
Xfall ck df rstb VSS VSS VDD VDD fall sky130_fd_sc_hd__dfrtp_1

* shift pairs on clk falling
Xpair0 ck rise rstb VSS VSS VDD VDD pair0 sky130_fd_sc_hd__dfrtn_1
Xpair1 ck fall rstb VSS VSS VDD VDD pair1 sky130_fd_sc_hd__dfrtn_1
Xprev0 ck pair0 rstb VSS VSS VDD VDD prev0 sky130_fd_sc_hd__dfrtn_1
Xprev1 ck pair1 rstb VSS VSS VDD VDD prev1 sky130_fd_sc_hd__dfrtn_1

* divide strobe by two
Xdiv ck divn rstb VSS VSS VDD VDD div sky130_fd_sc_hd__dfrtp_1
Xdivn div VSS VSS VDD VDD divn sky130_fd_sc_hd__inv_1
Xrclk div VSS VSS VDD VDD rclk sky130_fd_sc_hd__buf_4
Cw_rclk rclk VSS 5f ; wire estimate, about 25 um of metal 2 to the output flops

* launch words on rclk falling
Xq0 rclk prev0 rstb VSS VSS VDD VDD q0 sky130_fd_sc_hd__dfrtn_1
Xq1 rclk prev1 rstb VSS VSS VDD VDD q1 sky130_fd_sc_hd__dfrtn_1
Xq2 rclk pair0 rstb VSS VSS VDD VDD q2 sky130_fd_sc_hd__dfrtn_1
Xq3 rclk pair1 rstb VSS VSS VDD VDD q3 sky130_fd_sc_hd__dfrtn_1
.ends des24
