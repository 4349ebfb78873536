# Test case: a low-Q crystal at 25 MHz for the transient noise check. Q = 1 / (w Cm Rm) is about 35 and
# the large Cm pulls it to 26.4 MHz. Its phase noise falls as 1/f^2 up to some 300 kHz, which a 300 us
# record resolves.
frequency = 25e6
rm = 150.0
c0 = 3e-12
cm = 1.2e-12
cl = 8e-12
c_pin = 1e-12
