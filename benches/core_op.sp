* Core and mirror operating points at one corner, for hand-sizing
.include models.sp
.include ../netlist/pierce_core.spice
.include ../netlist/load_caps.spice

* design crystal frequency, which a test holds equal to the design crystal file
.param crystal_frequency=25e6
.csparam crystal_hz={crystal_frequency}

* core current forced into XOUT with the feedback resistor closing the bias loop
Vdd vdd 0 {vdd}
Ibias ibias 0 {iref}
Xcore vdd 0 xin xout ibias ibias pierce_core

* feedback resistor with 0.2 V across it, and one load-cap array driven at XIN
Vddprobe vddprobe 0 {vdd}
Xprobe vddprobe 0 rin rout ibias_probe ibias_probe pierce_core
Iprobe ibias_probe 0 {iref}
Vrin rin 0 0.7
Vrout rout 0 0.9
Xcaps cin cout 0 load_caps
Vcin cin 0 dc 0 ac 1
Vcout cout 0 0

.control
set num_threads=1
op
let vgs = v(xin)
let vsg_mirror = {vdd} - v(ibias)
let idd_ua = -i(vdd) * 1e6
let feedback_kohm = 0.2 / i(vrin) / 1e3
print vgs vsg_mirror idd_ua feedback_kohm
print @m.xcore.xcore.msky130_fd_pr__nfet_01v8[gm]
print @m.xcore.xcore.msky130_fd_pr__nfet_01v8[gds]
print @m.xcore.xsource.msky130_fd_pr__pfet_01v8[gds]
print @m.xcore.xsource.msky130_fd_pr__pfet_01v8[vdsat]
ac lin 1 $&crystal_hz $&crystal_hz
let load_cap_pf = imag(-i(vcin)) / (2 * pi * crystal_hz) * 1e12
print load_cap_pf
quit
.endc
.end
