# Test case: crystal without rm
frequency = 25e6
c0 = 3e-12
cm = 5e-15
cl = 8e-12
c_pin = 1e-12
