* osc: one settling pass of the block in oscillation, EN rising at t = 0 from its EN-low operating point
* reltol 1e-4: at ngspice's default 1e-3 the filtered gate, 50 pF on 40 Mohm, drifted 1.4 mV in 9 us
* at fast_low_hot from integration error alone, against 0.19 mV at 1e-4 for 12 % more CPU
.options method=trap reltol=1e-4
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n {vdd})
Xdut vdd 0 xin xout en pierce_xo
Cpin_in xin 0 {crystal_cpin}
Cpin_out xout 0 {crystal_cpin}

* crystal, preset through a source in series with Cm that holds the Cm voltage at DC and drops
* at the first time point; .ic on the arm's inner nodes would drag XIN and XOUT to that voltage
C0 xin xout {crystal_c0}
Rm xin m1 {crystal_rm}
Lm m1 m2 {crystal_lm}
Cm m2 m3 {crystal_cm}
Vpreset m3 xout pwl(0 {preset} 1p 0)

* witness: the same arm alone, started the same way, sharing every time step; a low-Q crystal's
* witness takes a smaller resistance so that it rings through the run
Rw w1 0 {witness_rm}
Lw w1 w2 {crystal_lm}
Cw w2 w3 {crystal_cm}
Vwitness w3 0 pwl(0 {preset} 1p 0)

{hold}

.control
set wr_singlescale
set wr_vecnames
tran {step} {stop} {start} {step}
wrdata {data} i(vpreset) v(xout) v(xin) i(vdd) i(vwitness) v(xdut.ready) v(xdut.filtered_gate) v(xdut.ibias)
quit
.endc
.end
