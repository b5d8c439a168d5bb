* Pin termination
.subckt rxterm pad VDD VSS

* two strings of two resistors
* Each resistor is two 5.73 um strips in parallel, short and wide, so half of its value is
* head resistance, which has no temperature coefficient in the kit model and a smaller
* corner spread than the body.
XRa1 VDD ta VSS sky130_fd_pr__res_high_po w=5.73 l=0.835 m=2 mult=2 ; 60 ohm, a string carries 7.5 mA at the low level, 0.65 mA/um
XRa2 ta pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.835 m=2 mult=2
XRb1 VDD tb VSS sky130_fd_pr__res_high_po w=5.73 l=0.835 m=2 mult=2
XRb2 tb pad VSS sky130_fd_pr__res_high_po w=5.73 l=0.835 m=2 mult=2
.ends rxterm
