# Test case: a 40 MHz fundamental with a 6 pF load, which the design point's arrays overload
frequency = 40e6
rm = 30.0
c0 = 2e-12
cm = 6e-15
cl = 6e-12
c_pin = 1e-12
