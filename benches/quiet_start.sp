* quiet_start: the filtered gate as EN rises and falls, and as VDD ramps up with EN tied to it
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Ven en 0 dc {vdd} pwl(0 0 {enable} 0 {enable_edge} {vdd} {disable} {vdd} {disable_edge} 0)
Xdut vdd 0 xin xout en pierce_xo
Cpin_in xin 0 {crystal_cpin}
Cpin_out xout 0 {crystal_cpin}
C0 xin xout {crystal_c0}
* test current into the mirror diode, for the filter's transfer
Iprobe 0 xdut.ibias dc 0 ac 1u

.control
set wr_singlescale
set wr_vecnames
op
let gate_v = v(xdut.filtered_gate)
let ibias_v = v(xdut.ibias)
let ready_v = v(xdut.ready)
print gate_v ibias_v ready_v

* the filter's pole, where the gate falls 3 dB under the mirror diode
ac dec 40 1 100k
let transfer_db = db(v(xdut.filtered_gate) / v(xdut.ibias))
meas ac pole_hz when transfer_db=-3
destroy all

* EN rises and falls on a steady supply, from the EN-low operating point
tran {step} {enable_stop}
wrdata enable.txt v(vdd) v(xdut.filtered_gate) v(xdut.ibias) v(xdut.ready) v(en)
destroy all

* every node at 0 V, then VDD and EN ramp together
alter @vdd[pwl] = [ 0 0 {ramp} {vdd} ]
alter @ven[pwl] = [ 0 0 {ramp} {vdd} ]
tran {step} {ramp_stop} uic
wrdata ramp.txt v(vdd) v(xdut.filtered_gate) v(xdut.ibias) v(xdut.ready) v(en)
quit
.endc
.end
