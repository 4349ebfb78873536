* Stand-in pierce_xo that draws nothing from VDD
.subckt pierce_xo VDD VSS XIN XOUT EN

* amplifier
Gcore XOUT VSS XIN VSS 3m
Rcore XOUT VSS 20k
Rfeedback XIN XOUT 1meg
Cin XIN VSS 12p
Cout XOUT VSS 12p
.ends pierce_xo
