# Test case: crystal with c0 of zero
frequency = 25e6
rm = 50.0
c0 = 0.0
cm = 5e-15
cl = 8e-12
c_pin = 1e-12
