# Test case: design text width
# Design point of pierce_xo: every size that the schematic and layout generators read.
# Widths and lengths in um, resistances in ohm, currents in A.

[core]
# nfet_01v8 amplifier, 16 equal fingers
finger_width = "ten"
length = 0.5
fingers = 16

[source]
# pfet_01v8 current source and its diode-connected mirror reference, built of equal units
unit_width = 16.0
unit_fingers = 2
length = 1.0
source_units = 16
reference_units = 1

[feedback]
# res_high_po_0p35 in equal series segments, about 200 kohm at the typical corner
segment_length = 13.5
segments = 16

[load_caps]
# cap_mim_m3_1 units on each of XIN and XOUT
unit_width = 30.0
unit_length = 28.0
units = 8

[ptat]
# pnp_05v5 W3p40L3p40 pair, one emitter against eight
pnp_ratio = 8
# res_high_po_1p41 in series segments
resistor_segment_length = 26.5
resistor_segments = 2
# pfet sources of both emitters and of the nfet diode, equal
source_width = 16.0
source_length = 4.0
# nfet-input amplifier that holds the emitters equal
input_width = 32.0
input_length = 2.0
load_width = 12.0
load_length = 4.0
tail_width = 4.0
# nfet diode and the sink that feeds the core's mirror
diode_width = 8.0
diode_length = 4.0
sink_units = 4
# compensation at the pfet gates, cap_mim_m3_1 to VDD
compensation_width = 20.0
compensation_length = 24.0
# start-up: weak pull-up, detector on the diode, kick on the pfet gates
pullup_width = 0.5
pullup_length = 8.0
detector_width = 16.0
detector_length = 1.0
kick_width = 0.42
kick_length = 4.0
# EN switches and inverter
switch_width = 0.42
switch_length = 0.5
# READY delay: a PTAT-mirrored charge current into cap_mim_m3_1 units to VSS, about 1.7 pF
charge_width = 1.0
charge_length = 8.0
delay_width = 19.6
delay_length = 22.5
delay_units = 2

[quiet_bias]
# low-pass on the core source's gate: res_xhigh_po_0p35 in equal series segments, about 40 Mohm
resistor_segment_length = 135.0
resistor_segments = 40
# pfet MOS capacitor units from the gate to VDD, and cap_mim_m3_1 units over them
capacitor_width = 10.0
capacitor_length = 10.0
capacitor_units = 60
mim_width = 25.0
mim_length = 25.0
mim_units = 8
# transmission gate across the resistor until READY
switch_width = 2.0
switch_length = 0.5
# two EN-low pull-ups of the gate in series
pullup_width = 1.0
pullup_length = 0.5
