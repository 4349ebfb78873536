# Test case: a second crystal for the negative-resistance proof, 16 MHz fundamental
frequency = 16e6
rm = 80.0
c0 = 2e-12
cm = 3e-15
cl = 10e-12
c_pin = 1e-12
