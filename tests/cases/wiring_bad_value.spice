* Test case: a capacitor value with an unknown suffix
.subckt pierce_xo VDD VSS XIN XOUT EN
C1 XIN VSS 0.5x
.ends
