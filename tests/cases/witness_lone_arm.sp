* witness: the design crystal's motional arm alone, preset to 1600 V on Cm and left to ring
.param cm=5f
.param omega={2 * 3.141592653589793 * 25meg}
.param lm={1 / (omega^2 * cm)}

* Vpreset holds Cm at 1600 V in the DC solution and lets go at 1 ps
Rm arm 0 50
Lm arm inner {lm}
Cm inner preset {cm}
Vpreset preset 0 pwl(0 1600 1p 0)

.options method=trap
.tran {max_step} 20u 0 {max_step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata witness.txt i(vpreset)
.endc
.end
