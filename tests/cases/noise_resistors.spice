* Stand-in block for the noise bench: 1 kohm from XOUT to ground and 2 kohm between the pins, each
* inside a subcircuit instance as the kit's devices are.
.subckt resistor a b value=1k
R1 a b {value}
.ends
.subckt pierce_xo VDD VSS XIN XOUT EN
X1 XOUT VSS resistor value=1k
X2 XIN XOUT resistor value=2k
.ends
