* dc shift: a small DC current into XIN or XOUT of the block in steady oscillation
* reltol 1e-4: at ngspice's default 1e-3 the filtered gate, 50 pF on 40 Mohm, drifted 1.4 mV in 9 us
* at fast_low_hot from integration error alone, against 0.19 mV at 1e-4 for 12 % more CPU
.options method=trap reltol=1e-4
.param preset={preset} i_xin=0 i_xout=0
Vdd vdd 0 {vdd}
Ven en 0 pwl(0 0 10n {vdd})
Xdut vdd 0 xin xout en pierce_xo
Cpin_in xin 0 {crystal_cpin}
Cpin_out xout 0 {crystal_cpin}

* crystal, preset through a source in series with Cm
C0 xin xout {crystal_c0}
Rm xin m1 {crystal_rm}
Lm m1 m2 {crystal_lm}
Cm m2 m3 {crystal_cm}
Vpreset m3 xout pwl(0 {{preset}} 1p 0)

* witness: the same arm alone, sharing every time step
Rw w1 0 {witness_rm}
Lw w1 w2 {crystal_lm}
Cw w2 w3 {crystal_cm}
Vwitness w3 0 pwl(0 {{preset}} 1p 0)

{hold}

* the currents switch on once the bias has settled
Idc_xin 0 xin pwl(0 0 {start} 0 {ramp} {{i_xin}})
Idc_xout 0 xout pwl(0 0 {start} 0 {ramp} {{i_xout}})
{control}
