# Test case: crystal with a negative cm
frequency = 25e6
rm = 50.0
c0 = 3e-12
cm = -5e-15
cl = 8e-12
c_pin = 1e-12
