* Core and mirror operating points at one corner, for hand-sizing
.lib {models} {process}
.include ../netlist/pierce_core.spice
.temp {temp}

* core current forced into XOUT with the feedback resistor closing the bias loop
Vdd vdd 0 {vdd}
Ibias ibias 0 {iref}
Xcore vdd 0 xin xout ibias pierce_core

.control
set num_threads=1
op
let vgs = v(xin)
let vsg_mirror = {vdd} - v(ibias)
let idd_ua = -i(vdd) * 1e6
print vgs vsg_mirror idd_ua
print @m.xcore.xcore.msky130_fd_pr__nfet_01v8[gm]
print @m.xcore.xcore.msky130_fd_pr__nfet_01v8[gds]
print @m.xcore.xsource.msky130_fd_pr__pfet_01v8[gds]
print @m.xcore.xsource.msky130_fd_pr__pfet_01v8[vdsat]
quit
.endc
.end
