* PTAT start-up state at the DC operating point, EN high, on the schematic
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 xin xout en pierce_xo

.control
op
let idd_ua = -i(vdd) * 1e6
let su_mv = v(xdut.xptat.su) * 1e3
let pgate_v = v(xdut.xptat.pgate)
let resistor_mv = (v(xdut.xptat.ea) - v(xdut.xptat.e8)) * 1e3
let kick_na = @m.xdut.xptat.xkick_device.msky130_fd_pr__nfet_01v8[id] * 1e9
let pullup_ua = abs(@m.xdut.xptat.xpullup.msky130_fd_pr__pfet_01v8[id]) * 1e6
let branch_ua = abs(@m.xdut.xptat.xsource_single.msky130_fd_pr__pfet_01v8[id]) * 1e6
print idd_ua su_mv pgate_v resistor_mv kick_na pullup_ua branch_ua
quit
.endc
.end
