* osc_op: the block at its DC operating point with EN high, for the level at which the benches hold the filtered gate
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 xin xout en pierce_xo
Cpin_in xin 0 {crystal_cpin}
Cpin_out xout 0 {crystal_cpin}
C0 xin xout {crystal_c0}

.control
op
let gate_v = v(xdut.filtered_gate)
let ibias_v = v(xdut.ibias)
let ready_v = v(xdut.ready)
print gate_v ibias_v ready_v
quit
.endc
.end
