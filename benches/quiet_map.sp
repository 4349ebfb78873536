* quiet_map: supply current against the core source's VSG, the filtered gate forced, EN high
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 xin xout en pierce_xo
Cpin_in xin 0 {crystal_cpin}
Cpin_out xout 0 {crystal_cpin}
C0 xin xout {crystal_c0}
Vforce xdut.filtered_gate 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames
dc vforce 0 {vdd} {map_step}
let vsg = v(vdd) - v(xdut.filtered_gate)
let supply = -i(vdd)
wrdata map.txt vsg supply
quit
.endc
.end
