* Test case: an extracted block without capacitors
.subckt pierce_xo VDD VSS XIN XOUT EN
X3 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=16 mult=16
.ends
