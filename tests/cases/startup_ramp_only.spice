* Stand-in pierce_xo that starts only if EN is already high while VDD rises
.subckt pierce_xo VDD VSS XIN XOUT EN

* amplifier
Gcore XOUT VSS XIN VSS 3m
Rcore XOUT VSS 20k
Rfeedback XIN XOUT 1meg
Cin XIN VSS 12p
Cout XOUT VSS 12p

* start-up latch
* Rhold puts the DC solution in the started state. From rest it leaks only 1.8 pA into Con,
* which is far too little to set the latch within the bench's transients.
Bset VSS on I = ((v(EN) > 0.3 && v(VDD) < 1) || v(on) > 0.25) ? (v(VDD) - v(on)) * 1m : 0
Con on VSS 1p
Rhold on VDD 1e12

* supply current
Bsupply VDD VSS I = v(on) > 0.9 ? 300u : 0
.ends pierce_xo
