* Interpolator weight steps
.param tap = {tap_ps * 1e-12}
.param period = 3n
.param ramp = 60p
.param select_ramp = 100p
.param half_run = {10 * period}
.csparam vddc = {vdd}
.csparam tstop = {2 * half_run}
.options klu
Vdd VDD 0 {vdd}
Vss VSS 0 0

* Every period carries one rising and one falling tap edge 1 ns apart, as the strobe does.
* In the first half of the run e leads o by a tap, as for an even tap pair, and in the
* second half o leads, as for an odd one. Each half starts with a warm-up period, because
* the first edges after the operating point read 5.6 ps late at tt.
Vte pte pte2 pulse({vdd} 0 0.5n {ramp} {ramp} {1n - ramp} {period} 10)
Vte2 pte2 0 pulse(0 {-vdd} {half_run + 0.5n + tap} {ramp} {ramp} {1n - ramp} {period} 10)
Vto pto pto2 pulse({vdd} 0 {0.5n + tap} {ramp} {ramp} {1n - ramp} {period} 10)
Vto2 pto2 0 pulse(0 {-vdd} {half_run + 0.5n} {ramp} {ramp} {1n - ramp} {period} 10)

* drive a tap as a delay line stage does, loaded by the next stage's gates
XNte te pte VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; a dline tap stage
XPte te pte VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XGnte VSS te VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68 ; gate of the next stage
XGpte VDD te VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XNto to pto VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XPto to pto VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XGnto VSS to VSS VSS sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XGpto VDD to VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* pass each tap through an enabled tapmux leaf and group onto e and o
* The disabled leaves and groups of tapmux load the local buses and the outputs with their drains.
XNle nle te VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; tapmux leaf
XNele bus_e VDD nle VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPle ple te VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPele bus_e VSS ple VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNde1 nde1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; three disabled leaves
XNede1 bus_e VSS nde1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPde1 pde1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPede1 bus_e VDD pde1 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNde2 nde2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNede2 bus_e VSS nde2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPde2 pde2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPede2 bus_e VDD pde2 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNde3 nde3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNede3 bus_e VSS nde3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPde3 pde3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPede3 bus_e VDD pde3 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwbe bus_e VSS 2f ; as tapmux's local bus
XNge nge bus_e VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; tapmux group
XNege e VDD nge VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPge pge bus_e VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPege e VSS pge VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdge1 ndge1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; four disabled groups
XNedge1 e VSS ndge1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdge1 pdge1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedge1 e VDD pdge1 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdge2 ndge2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedge2 e VSS ndge2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdge2 pdge2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedge2 e VDD pdge2 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdge3 ndge3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedge3 e VSS ndge3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdge3 pdge3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedge3 e VDD pdge3 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdge4 ndge4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedge4 e VSS ndge4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdge4 pdge4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedge4 e VDD pdge4 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwe e VSS 3f ; as tapmux's output bus

XNlo nlo to VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNelo bus_o VDD nlo VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPlo plo to VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPelo bus_o VSS plo VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdo1 ndo1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedo1 bus_o VSS ndo1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdo1 pdo1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedo1 bus_o VDD pdo1 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdo2 ndo2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedo2 bus_o VSS ndo2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdo2 pdo2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedo2 bus_o VDD pdo2 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdo3 ndo3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedo3 bus_o VSS ndo3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdo3 pdo3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedo3 bus_o VDD pdo3 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwbo bus_o VSS 2f
XNgo ngo bus_o VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNego o VDD ngo VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPgo pgo bus_o VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPego o VSS pgo VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdgo1 ndgo1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedgo1 o VSS ndgo1 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdgo1 pdgo1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedgo1 o VDD pdgo1 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdgo2 ndgo2 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedgo2 o VSS ndgo2 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdgo2 pdgo2 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedgo2 o VDD pdgo2 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdgo3 ndgo3 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedgo3 o VSS ndgo3 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdgo3 pdgo3 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedgo3 o VDD pdgo3 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XNdgo4 ndgo4 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XNedgo4 o VSS ndgo4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPdgo4 pdgo4 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
XPedgo4 o VDD pdgo4 VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
Cwo o VSS 3f

* step the selects in thermometer order, s0 first, 0.1 ns ahead of a period
* In the first half unit i moves to the late tap (o) before period i + 2, and in the second
* half it moves back to e, now the late tap, before period i + 12, as tapmux's decoder does
* across an even and then an odd tap pair. Each select comes from an inverter of inv_1 size,
* as tapmux's select gates are.
Vs0 ps0 0 pwl(0 0 {2 * period - 0.1n} 0 {2 * period - 0.1n + select_ramp} {vdd} {12 * period - 0.1n} {vdd} {12 * period - 0.1n + select_ramp} 0)
Vs1 ps1 0 pwl(0 0 {3 * period - 0.1n} 0 {3 * period - 0.1n + select_ramp} {vdd} {13 * period - 0.1n} {vdd} {13 * period - 0.1n + select_ramp} 0)
Vs2 ps2 0 pwl(0 0 {4 * period - 0.1n} 0 {4 * period - 0.1n + select_ramp} {vdd} {14 * period - 0.1n} {vdd} {14 * period - 0.1n + select_ramp} 0)
Vs3 ps3 0 pwl(0 0 {5 * period - 0.1n} 0 {5 * period - 0.1n + select_ramp} {vdd} {15 * period - 0.1n} {vdd} {15 * period - 0.1n + select_ramp} 0)
Vs4 ps4 0 pwl(0 0 {6 * period - 0.1n} 0 {6 * period - 0.1n + select_ramp} {vdd} {16 * period - 0.1n} {vdd} {16 * period - 0.1n + select_ramp} 0)
Vs5 ps5 0 pwl(0 0 {7 * period - 0.1n} 0 {7 * period - 0.1n + select_ramp} {vdd} {17 * period - 0.1n} {vdd} {17 * period - 0.1n + select_ramp} 0)
Vs6 ps6 0 pwl(0 0 {8 * period - 0.1n} 0 {8 * period - 0.1n + select_ramp} {vdd} {18 * period - 0.1n} {vdd} {18 * period - 0.1n + select_ramp} 0)
Vs7 ps7 0 pwl(0 0 {9 * period - 0.1n} 0 {9 * period - 0.1n + select_ramp} {vdd} {19 * period - 0.1n} {vdd} {19 * period - 0.1n + select_ramp} 0)
XNs0 s0 ps0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 ; inv_1
XPs0 s0 ps0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs1 s1 ps1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPs1 s1 ps1 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs2 s2 ps2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPs2 s2 ps2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs3 s3 ps3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPs3 s3 ps3 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs4 s4 ps4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPs4 s4 ps4 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs5 s5 ps5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPs5 s5 ps5 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs6 s6 ps6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPs6 s6 ps6 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNs7 s7 ps7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPs7 s7 ps7 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

Xpi e o s0 s1 s2 s3 s4 s5 s6 s7 clk clkb VDD VSS interp

* load clk with a slicer's clock buffer and des24's clock buffer input, clkb with a slicer's
XLkbn ckb_r clk VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=2.84 ps=5.68 ; sarm clock buffer
XLkbp ckb_r clk VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLkn ck_r ckb_r VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=5.68 ps=8.52
XLkp ck_r ckb_r VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Cwkb_r ckb_r VSS 2f ; as sarm's own estimates
Cwk_r ck_r VSS 6f
XLcn ckd clk VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clkbuf_2 input stage
XLcp ckd clk VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLcgn VSS ckd VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; gates of its two output fingers
XLcgp VDD ckd VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLkbnb ckb_f clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=2.84 ps=5.68
XLkbpb ckb_f clkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLknb ck_f ckb_f VSS VSS sky130_fd_pr__nfet_01v8 w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=5.68 ps=8.52
XLkpb ck_f ckb_f VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Cwkb_f ckb_f VSS 2f
Cwk_f ck_f VSS 6f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
set numdgt=12

* interpolator unit selects and their complements
set selects = ( s0 s1 s2 s3 s4 s5 s6 s7 xpi.sb0 xpi.sb1 xpi.sb2 xpi.sb3 xpi.sb4 xpi.sb5 xpi.sb6 xpi.sb7 )
save te to e o clk clkb $selects

* At tt a 4 ps step limit moved the largest step by 0.08 ps and the span by 0.1% against
* 10 ps, for twice the CPU time.
tran 2p $&tstop 0 10p

* count the selects outside their rail bands
let low = 0.1 * vddc
let high = 0.9 * vddc
let busy = 0 * time
foreach net $selects
  let busy = busy + ((v($net) gt low) and (v($net) lt high))
end

* hand the edges and the select count to the step script
wrdata interp_wave.txt v(te) v(to) v(e) v(o) v(clk) v(clkb) busy
let points = length(time)
echo "interp_points = $&points"
shell python3 -c "import os; p = os.getppid(); f = open('/proc/%d/stat' % p).read().split(); p = int(f[3]) if f[1] == '(sh)' else p; f = open('/proc/%d/stat' % p).read().split(); print('interp_cpu_s', '=', round((int(f[13]) + int(f[14])) / os.sysconf('SC_CLK_TCK'), 1))"
.endc
.end
