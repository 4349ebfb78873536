* Headroom of every stack of the block at its DC operating point, EN high
.include models.sp
.include ../../netlist/pierce_xo.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xdut vdd 0 xin xout en pierce_xo

.control
set num_threads=1
op
let vdd_v = v(vdd)
* PTAT branches: pfet source above each emitter, the resistor and the nfet diode
let single_source_vsd = v(vdd) - v(xdut.xptat.e1)
let single_veb = v(xdut.xptat.e1)
let eight_source_vsd = v(vdd) - v(xdut.xptat.ea)
let resistor_v = v(xdut.xptat.ea) - v(xdut.xptat.e8)
let eight_veb = v(xdut.xptat.e8)
let diode_source_vsd = v(vdd) - v(xdut.xptat.nd)
let diode_vgs = v(xdut.xptat.nd)
print single_source_vsd single_veb eight_source_vsd resistor_v eight_veb diode_source_vsd diode_vgs
print @m.xdut.xptat.xsource_single.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xptat.xsource_single.msky130_fd_pr__pfet_01v8[vgs]
* amplifier: load diode, input pair and tail
let load_vsg = v(vdd) - v(xdut.xptat.load)
let input_vds = v(xdut.xptat.load) - v(xdut.xptat.tail)
let output_load_vsd = v(vdd) - v(xdut.xptat.pgate)
let output_input_vds = v(xdut.xptat.pgate) - v(xdut.xptat.tail)
let tail_vds = v(xdut.xptat.tail)
print load_vsg input_vds output_load_vsd output_input_vds tail_vds
print @m.xdut.xptat.xinput_single.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xptat.xtail_source.msky130_fd_pr__nfet_01v8[vdsat]
* core mirror and core
let mirror_vsg = v(vdd) - v(xdut.ibias)
let sink_vds = v(xdut.ibias)
let core_vgs = v(xin)
let core_source_vsd = v(vdd) - v(xout)
print mirror_vsg sink_vds core_vgs core_source_vsd
print @m.xdut.xptat.xsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xsource.msky130_fd_pr__pfet_01v8[vdsat]
quit
.endc
.end
