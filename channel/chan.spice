* Interposer channel, 2 mm coupled trace

* The trace is 2 um wide and 1 um thick in 26 mohm/sq metal over SiO2 (er 3.9,
* loss tangent 0.002), cut into 10 pi sections of 0.2 mm. A section is below
* 1/100 of a wavelength at 5 GHz, and the ladder cutoff is above 150 GHz.
*
* Per mm, each conductor:
*   R   12.92 ohm at DC, rising as (1 + (f/6.8 GHz)^2)^(1/4) from skin effect
*   Cg  120 fF to ground, plus Cm = 30 fF (0.25 Cg) to each neighbour
*   L   0.300 nH (left, right) and 0.258 nH (centre) external, plus 0.195 nH
*       internal at DC, falling above 10 GHz
*
* The inductance matrix is the inverse of the Maxwell capacitance matrix
* divided by v^2, with v = c / sqrt(3.9) = 0.152 mm/ps, as for a homogeneous
* dielectric. Its coupling coefficients are 0.1857 between neighbours and
* 0.0345 between the left and right conductors, against 0.1826 capacitive.
* The internal inductance is not coupled. The skin branches are fitted from
* 10 MHz to 20 GHz within 0.1%. Insertion loss of the centre conductor between
* 50 ohm ports, neighbours in 50 ohm, cpad = 0, is 2.00 dB at 500 MHz.

.subckt chan nl nc nr fl fc fr gnd cpad=200f

* pads and ESD
Cpad_nl nl gnd {cpad}
Cpad_nc nc gnd {cpad}
Cpad_nr nr gnd {cpad}
Cpad_fl fl gnd {cpad}
Cpad_fc fc gnd {cpad}
Cpad_fr fr gnd {cpad}

* ladder
Xshunt0 nl nc nr gnd chan_shunt share=0.5
Xseries1 nl nc nr l1 c1 r1 chan_series
Xshunt1 l1 c1 r1 gnd chan_shunt share=1
Xseries2 l1 c1 r1 l2 c2 r2 chan_series
Xshunt2 l2 c2 r2 gnd chan_shunt share=1
Xseries3 l2 c2 r2 l3 c3 r3 chan_series
Xshunt3 l3 c3 r3 gnd chan_shunt share=1
Xseries4 l3 c3 r3 l4 c4 r4 chan_series
Xshunt4 l4 c4 r4 gnd chan_shunt share=1
Xseries5 l4 c4 r4 l5 c5 r5 chan_series
Xshunt5 l5 c5 r5 gnd chan_shunt share=1
Xseries6 l5 c5 r5 l6 c6 r6 chan_series
Xshunt6 l6 c6 r6 gnd chan_shunt share=1
Xseries7 l6 c6 r6 l7 c7 r7 chan_series
Xshunt7 l7 c7 r7 gnd chan_shunt share=1
Xseries8 l7 c7 r7 l8 c8 r8 chan_series
Xshunt8 l8 c8 r8 gnd chan_shunt share=1
Xseries9 l8 c8 r8 l9 c9 r9 chan_series
Xshunt9 l9 c9 r9 gnd chan_shunt share=1
Xseries10 l9 c9 r9 fl fc fr chan_series
Xshunt10 fl fc fr gnd chan_shunt share=0.5
.ends chan

* Series arm of one 0.2 mm section. Each R||L pair adds its R above its corner
* (10, 30 and 100 GHz) and its L below it, which models skin resistance and the
* internal inductance that falls with frequency.
.subckt chan_series al ac ar bl bc br

* left conductor
Rdc_l al xl1 2.584
Lext_l xl1 xl2 59.92p
Rskin1_l xl2 xl3 0.958
Lskin1_l xl2 xl3 15.25p
Rskin2_l xl3 xl4 3.523
Lskin2_l xl3 xl4 18.69p
Rskin3_l xl4 bl 3.130
Lskin3_l xl4 bl 4.98p

* centre conductor
Rdc_c ac xc1 2.584
Lext_c xc1 xc2 51.66p
Rskin1_c xc2 xc3 0.958
Lskin1_c xc2 xc3 15.25p
Rskin2_c xc3 xc4 3.523
Lskin2_c xc3 xc4 18.69p
Rskin3_c xc4 bc 3.130
Lskin3_c xc4 bc 4.98p

* right conductor
Rdc_r ar xr1 2.584
Lext_r xr1 xr2 59.92p
Rskin1_r xr2 xr3 0.958
Lskin1_r xr2 xr3 15.25p
Rskin2_r xr3 xr4 3.523
Lskin2_r xr3 xr4 18.69p
Rskin3_r xr4 br 3.130
Lskin3_r xr4 br 4.98p

* external inductive coupling
Klc Lext_l Lext_c 0.1857
Kcr Lext_c Lext_r 0.1857
Klr Lext_l Lext_r 0.0345
.ends chan_series

* Shunt arm of one section, share = 0.5 at the two ends of the ladder. Four
* series R-C branches with corners at 0.1, 1, 10 and 100 GHz hold the loss
* tangent at 0.002 within 10% from 100 MHz to 10 GHz. Cm is lossless.
.subckt chan_shunt l c r gnd share=1

* left conductor
Cg_l l gnd {share*23.72f}
Cd1_l l dl1 {share*0.0704f}
Rd1_l dl1 gnd {22.62meg/share}
Cd2_l l dl2 {share*0.0704f}
Rd2_l dl2 gnd {2.262meg/share}
Cd3_l l dl3 {share*0.0704f}
Rd3_l dl3 gnd {226.2k/share}
Cd4_l l dl4 {share*0.0704f}
Rd4_l dl4 gnd {22.62k/share}

* centre conductor
Cg_c c gnd {share*23.72f}
Cd1_c c dc1 {share*0.0704f}
Rd1_c dc1 gnd {22.62meg/share}
Cd2_c c dc2 {share*0.0704f}
Rd2_c dc2 gnd {2.262meg/share}
Cd3_c c dc3 {share*0.0704f}
Rd3_c dc3 gnd {226.2k/share}
Cd4_c c dc4 {share*0.0704f}
Rd4_c dc4 gnd {22.62k/share}

* right conductor
Cg_r r gnd {share*23.72f}
Cd1_r r dr1 {share*0.0704f}
Rd1_r dr1 gnd {22.62meg/share}
Cd2_r r dr2 {share*0.0704f}
Rd2_r dr2 gnd {2.262meg/share}
Cd3_r r dr3 {share*0.0704f}
Rd3_r dr3 gnd {226.2k/share}
Cd4_r r dr4 {share*0.0704f}
Rd4_r dr4 gnd {22.62k/share}

* mutual capacitance
Cm_lc l c {share*6f}
Cm_cr c r {share*6f}
.ends chan_shunt
