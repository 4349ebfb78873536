* Stand-in pierce_xo that drives 300 uA back into VDD at all times
.subckt pierce_xo VDD VSS XIN XOUT EN

* amplifier
Gcore XOUT VSS XIN VSS 3m
Rcore XOUT VSS 20k
Rfeedback XIN XOUT 1meg
Cin XIN VSS 12p
Cout XOUT VSS 12p

* supply current
Isupply VSS VDD 300u
.ends pierce_xo
