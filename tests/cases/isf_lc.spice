* A test-only oscillator whose ISF is known in closed form: a parallel LC tank at 25 MHz with a
* memoryless tanh negative conductance across it. Its voltage is close to a sinusoid, so charge q at
* the tank node at phase theta of that voltage (0 at its peak) moves the phase by -sin(theta) q / (C A),
* with C the tank capacitance and A the amplitude. XIN is tied to the tank through 1 ohm, so both pins
* carry the same ISF. The inductor's current, through Vpreset, stands for the crystal's motional current,
* and Vpreset holds the tank at its preset voltage until the first time point.
.options method=trap
.param preset=0.25
Ctank xout 0 20p
Rtank xout 0 5k
Ltank xout lt 2.0264u
Vpreset lt 0 pwl(0 {preset} 1p 0)
Blimit xout 0 I = 40u*tanh(-v(xout)/0.1)
Rtie xin xout 1
* witness: the design crystal's arm alone, sharing every time step
Rw w1 0 50
Lw w1 w2 8.1057m
Cw w2 w3 5f
Vwitness w3 0 pwl(0 {preset} 1p 0)
