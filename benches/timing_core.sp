* Crystal transient on the extracted core and load caps, for the time-point budget
{models}
.include {extracted}/pierce_core.spice
.include {extracted}/load_caps.spice
.options method=trap

Vdd vdd 0 1.8
Ibias ibias 0 20u
Xcore vdd 0 xin xout ibias ibias pierce_core
Xcaps xin xout 0 load_caps
Cpin_in xin 0 {cpin}
Cpin_out xout 0 {cpin}

* design crystal, preset through a source in series with Cm that drops at the first time point
C0 xin xout {c0}
Rm xin m1 {rm}
Lm m1 m2 {lm}
Cm m2 m3 {cm}
Vpreset m3 xout pwl(0 1600 1p 0)

* witness arm, started charged, sharing every time step
Rw w1 0 {rm}
Lw w1 w2 {lm}
Cw w2 w3 {cm}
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
