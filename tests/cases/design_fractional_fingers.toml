# Test case: design fractional fingers
# Design point of pierce_xo: every size that the schematic and layout generators read.
# Widths and lengths in um, resistances in ohm, currents in A.

[core]
# nfet_01v8 amplifier, 16 equal fingers
finger_width = 10.0
length = 0.5
fingers = 16.5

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
unit_length = 30.0
units = 8

[bias]
# mirror reference current at the typical corner; a bench-side source until the PTAT cell exists
reference_current = 20e-6
