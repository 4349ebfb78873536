* nr: negative resistance that the crystal's motional arm sees, at the DC operating point
.param crystal_frequency=25e6 crystal_rm=50 crystal_c0=3e-12 crystal_cm=5e-15 crystal_cpin=1e-12
.csparam frequency={crystal_frequency}
.csparam rm={crystal_rm}
.csparam c0={crystal_c0}
.csparam cm={crystal_cm}
.csparam supply={vdd}

* The supply and EN ramp together from 0 V in the transient that checks the start-up;
* every DC and AC analysis takes the DC values.
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Ven en 0 dc {vdd} pwl(0 0 2u {vdd})
Xdut vdd 0 xin xout en pierce_xo
Cpin_in xin 0 {crystal_cpin}
Cpin_out xout 0 {crystal_cpin}
C0 xin xout {crystal_c0}

* test currents: into XIN and out of XOUT
Iin 0 xin dc 0 ac 1
Iout xout 0 dc 0 ac 1

.control
op
let idd_ua = -i(vdd) * 1e6
* A current of zero or less is left unprinted with the reason, so that its rows fail for want of
* a value; sign-off would pass a negative one against their lone max.
if idd_ua > 0
  print idd_ua
else
  echo "no idd_ua: the block draws $&idd_ua uA from VDD at rest, which is no supply current"
end

* Three passes find the loaded resonance, where w Lm - 1/(w Cm) + Im(Z) = 0.
* Results are kept in the const plot, because each ac run opens a plot of its own.
setplot const
let lm = 1 / ((2 * pi * frequency)^2 * cm)
let f = frequency
ac lin 1 $&f $&f
setplot const
let x = imag(ac1.v(xin) - ac1.v(xout))
let f = (-x + sqrt(x^2 + 4 * lm / cm)) / (4 * pi * lm)
ac lin 1 $&f $&f
setplot const
let x = imag(ac2.v(xin) - ac2.v(xout))
let f = (-x + sqrt(x^2 + 4 * lm / cm)) / (4 * pi * lm)
ac lin 1 $&f $&f
setplot const
let z = ac3.v(xin) - ac3.v(xout)
let w = 2 * pi * f

* single-ended runs give the two-port, for gm and the pin capacitances
alter @iout[acmag] = 0
ac lin 1 $&f $&f
alter @iout[acmag] = 1
alter @iin[acmag] = 0
ac lin 1 $&f $&f
setplot const
let z11 = ac4.v(xin)
let z21 = ac4.v(xout)
let z12 = -ac5.v(xin)
let z22 = -ac5.v(xout)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let gm = real(y21 - y12)
let c1 = imag(y11 + y12) / w
let c2 = imag(y22 + y12) / w
let cl = c1 * c2 / (c1 + c2)
let gm_crit = rm * w^2 * c1 * c2 * (1 + c0 / cl)^2
let zarm = 1 / (1 / z - j(w * c0))

* Start-up: from every node at 0 V, the supply current must reach half of its DC value 20 us
* after VDD ramps up with EN tied to it, and again 20 us after EN rises on a steady supply;
* else the block is taken as never started and its margin as zero. A DC solution alone cannot
* show this, because ngspice's stepping finds the biased state even without a start-up circuit.
tran 10n 20u uic
meas tran idd_after_ramp avg i(vdd) from=18u to=20u
* A block with a DC current of zero or less has no ratio. It counts as never started, and the
* flag no_dc_current is printed.
let started_ramp = 0
if op1.idd_ua > 0
  let started_ramp = -idd_after_ramp * 1e6 / op1.idd_ua
end
* a control variable carries the ratio past the next transient, which opens a plot of its own
set ramp_ratio = "$&started_ramp"
alter @vdd[pwl] = [ 0 $&supply 20u $&supply ]
alter @ven[pwl] = [ 0 0 1u 0 2u $&supply ]
tran 10n 22u uic
meas tran idd_after_enable avg i(vdd) from=20u to=22u
let started = 0
if op1.idd_ua > 0
  let started = -idd_after_enable * 1e6 / op1.idd_ua
end
let started_ramp = $ramp_ratio
if started_ramp < started
  let started = started_ramp
end

let rneg_ohm = -real(z)
let gain_margin = rneg_ohm / rm
if started < 0.5
  let gain_margin = 0
end
if op1.idd_ua <= 0
  let no_dc_current = 1
  print no_dc_current
end
let gm_ratio = gm / gm_crit
let cload_pf = -1e12 / (w * imag(zarm))
let f_loaded_hz = f
print gain_margin rneg_ohm gm_ratio cload_pf f_loaded_hz started
.endc
.end
