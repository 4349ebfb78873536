* Test case: extraction lines that must each be refused on their own
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=2.5
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=0
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=16 mult=16
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=16 m=16
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M=16 stray
X0 VSS XIN XOUT VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 M = 16
X0 VSS XIN XOUT VSS w=10 l=0.5 M=16
X0 VSS XIN XOUT VSS own_nfet w=10 l=0.5 M=16
X0 sky130_fd_pr__nfet_01v8 M=16
X0 a b VSS sky130_fd_pr__res_generic_nd__hv w=1 l=10 M=2
M0 XOUT XIN VSS VSS nshort w=10 l=0.5
Q0 VSS VSS e8 pnp
C0 XIN XOUT
C0 XIN XOUT 0.27605f 0.1f
C0 XIN XOUT many
.include models.spice
