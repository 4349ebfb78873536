* Test case: a limiting negative conductance across the crystal port in place of the block, whose
* steady amplitude follows from the describing function of tanh. The conductance acts on the port
* voltage through a 100 ns high-pass, so the port is stable at DC and slower than the limiter's
* own pole.
.subckt pierce_xo VDD VSS XIN XOUT EN
Eport sense VSS XIN XOUT 1
Cpass sense high 10p
Rpass high VSS 10k
Blimit XIN XOUT I = -6e-6 * tanh(V(high, VSS) / 0.2)
Rin XIN VSS 10meg
Rout XOUT VSS 10meg
Rload VDD VSS 100k
Ren EN VSS 1meg
* READY high and the filtered gate on the mirror diode's level, as in the block once its switch is open
Eready ready VSS VDD VSS 1
Vibias ibias VSS 0.6
Rgate ibias filtered_gate 1k
.ends pierce_xo
