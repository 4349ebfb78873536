* Test case: two nfets from XIN to XOUT where one merged core should be
.subckt pierce_xo VDD VSS XIN XOUT EN
X3 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=8 mult=8
X4 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=8 mult=8
C1 XIN VSS 0.5p
.ends
