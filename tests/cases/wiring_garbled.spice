* Test case: a capacitor line without its value
.subckt pierce_xo VDD VSS XIN XOUT EN
C1 XIN VSS 0.5p
C2 XOUT VSS
.ends
