# Test case: crystal with a text c0
frequency = 25e6
rm = 50.0
c0 = "3 pF"
cm = 5e-15
cl = 8e-12
c_pin = 1e-12
