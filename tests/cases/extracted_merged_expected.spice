* Test case: merged extraction with fets, pnps, a MiM, a resistor and parasitics

.subckt small VDD VSS XIN XOUT EN
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 M=16 mult=16
X1 VDD bias XOUT VDD sky130_fd_pr__pfet_01v8 ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1 M=3 mult=3
X2 VSS VSS e8 sky130_fd_pr__pnp_05v5_W3p40L3p40 M=8 mult=8
X3 VSS VSS e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X4 nd nd VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X5 VSS XIN sky130_fd_pr__cap_mim_m3_1 l=28 w=30
X6 a e8 VSS sky130_fd_pr__res_high_po_1p41 l=26.5
X7 bias EN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=0.5 M=1 mult=1
X8 ibias nd VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2 M=5 mult=5
C0 XIN XOUT 0.27605f
C1 a VSS 0.86626f $ **FLOATING
C2 XOUT EN 0
.ends
