* Stand-in pierce_xo that starts only if EN rises after VDD has settled
.subckt pierce_xo VDD VSS XIN XOUT EN

* amplifier
Gcore XOUT VSS XIN VSS 3m
Rcore XOUT VSS 20k
Rfeedback XIN XOUT 1meg
Cin XIN VSS 12p
Cout XOUT VSS 12p

* start-up latches
* The block is armed by a settled supply with EN low, and set when EN then rises. Rarmed and
* Rhold put the DC solution in the started state, and from rest they leak only 1.8 pA.
Barm VSS armed I = ((v(VDD) > 1.5 && v(EN) < 0.3) || v(armed) > 0.25) ? (v(VDD) - v(armed)) * 1m : 0
Carmed armed VSS 1p
Rarmed armed VDD 1e12
Bset VSS on I = ((v(armed) > 0.9 && v(EN) > 0.9) || v(on) > 0.25) ? (v(VDD) - v(on)) * 1m : 0
Con on VSS 1p
Rhold on VDD 1e12

* supply current
Bsupply VDD VSS I = v(on) > 0.9 ? 300u : 0
.ends pierce_xo
