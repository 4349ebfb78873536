* Test case: capacitor lines as Magic's ext2spice writes them, for the pin-wiring sum
.subckt pierce_xo VDD VSS XIN XOUT EN
X3 XOUT XIN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5 M=16 mult=16
C1 XIN VSS 0.5p
C2 VSS XIN 250f
C3 XOUT VSS 0.7p
C4 VDD XOUT 30f $ **FLOATING
C5 XIN XOUT 10f
C6 XOUT XIN 2.5f
C7 a_1# a_2# 1p
C8 XIN a_3# 0
.ends
