* Stand-in block for the noise bench: one res_xhigh_po_0p35 of 100 um from XOUT to ground, a
* resistor whose body the kit's model leaves noiseless in ngspice.
.subckt pierce_xo VDD VSS XIN XOUT EN
X1 XOUT VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=100
.ends
