* Test case: the limiting stand-in of osc_limiter.spice, which oscillates steadily, with 300 uA driven
* back into VDD, so that its mean supply current is negative.
.subckt pierce_xo VDD VSS XIN XOUT EN
Eport sense VSS XIN XOUT 1
Cpass sense high 10p
Rpass high VSS 10k
Blimit XIN XOUT I = -6e-6 * tanh(V(high, VSS) / 0.2)
Rin XIN VSS 10meg
Rout XOUT VSS 10meg
Rload VDD VSS 100k
Ren EN VSS 1meg
Eready ready VSS VDD VSS 1
Vibias ibias VSS 0.6
Rgate ibias filtered_gate 1k
Ireverse VSS VDD 300u
.ends pierce_xo
