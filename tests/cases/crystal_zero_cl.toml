# Test case: crystal with cl of zero
frequency = 25e6
rm = 50.0
c0 = 3e-12
cm = 5e-15
cl = 0
c_pin = 1e-12
