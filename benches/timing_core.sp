* Crystal transient on the extracted core and load caps, for the time-point budget
{models}
.include {extracted}/pierce_core.spice
.include {extracted}/load_caps.spice
.options method=trap

Vdd vdd 0 1.8
Ibias ibias 0 20u
Xcore vdd 0 xin xout ibias pierce_core
Xcaps xin xout 0 load_caps
Cpin_in xin 0 1p
Cpin_out xout 0 1p

* crystal, preset through a source in series with Cm that drops at the first time point
C0 xin xout 3p
Rm xin m1 50
Lm m1 m2 8.1057m
Cm m2 m3 5f
Vpreset m3 xout pwl(0 1600 1p 0)

* witness arm, started charged, sharing every time step
Rw w1 0 50
Lw w1 w2 8.1057m
Cw w2 w3 5f
Vwitness w3 0 pwl(0 1600 1p 0)

.control
set num_threads=1
tran {step} 100u 0 {step}
let points = length(time)
print points
meas tran xout_pp pp v(xout) from=90u to=100u
meas tran witness_pp pp i(vwitness) from=90u to=100u
meas tran witness_start pp i(vwitness) from=0 to=2u
rusage all
quit
.endc
.end
