* isf: charge injected at XIN and XOUT of the block in steady oscillation, EN rising at t = 0
* ngspice's default reltol: the runs of a session must take the same time steps, so that their
* integration errors cancel in each step. At reltol 1e-4 the step control parted them after the pulses:
* the fit residual at the typical corner rose from 7.0e6 to 1.3e8 rad/C at XIN and from 1.3e5 to 1.2e8
* at XOUT, and 1 kHz moved from -137.16 to -133.47 dBc/Hz (milcos isf --jobs 2, 2026-12-21). The filtered
* gate's drift at this tolerance is the same in every run of a session and cancels with the rest.
.options method=trap
.param preset={preset}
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
Vpreset m3 xout pwl(0 {{preset}} 1p 0)

* witness: the same arm alone, started the same way, sharing every time step; a low-Q crystal's
* witness takes a smaller resistance so that it rings through the run
Rw w1 0 {witness_rm}
Lw w1 w2 {crystal_lm}
Cw w2 w3 {crystal_cm}
Vwitness w3 0 pwl(0 {{preset}} 1p 0)

{hold}

* charge pulses at the pins, and the runs that alter their charge and the preset
{injections}
{control}
