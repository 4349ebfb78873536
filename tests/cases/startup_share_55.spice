* Stand-in pierce_xo that draws 0.55 of its DC current once started from rest
.subckt pierce_xo VDD VSS XIN XOUT EN

* amplifier
Gcore XOUT VSS XIN VSS 3m
Rcore XOUT VSS 20k
Rfeedback XIN XOUT 1meg
Cin XIN VSS 12p
Cout XOUT VSS 12p

* full current in the DC solution only
Cwarm warm VSS 1p
Rwarm warm VDD 1e12

* supply current
Bsupply VDD VSS I = v(EN) > 0.9 ? (v(warm) > 0.9 ? 300u : 0.55 * 300u) : 0
.ends pierce_xo
