name = "chebyshev_lowpass"
section = "a"

[filter]
kind = "lowpass"
prototype = "chebyshev"
f0_hz = 1.0e6
gain = 2.0
ripple_db = 1.0

[capacitors]
c1_pf = 10.0
c2_pf = 10.0
load_pf = 1.0

[supply]
vdd_v = 1.2

[amplitude]
passband_hz = [0.0, 1.0e6]
test_hz = 1.0e5
test_peak_v = 0.1
margin = 3.0
