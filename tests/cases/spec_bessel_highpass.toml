name = "bessel_highpass"
section = "d"

[filter]
kind = "highpass"
prototype = "bessel"
f0_hz = 2.0e6
gain = 2.0

[capacitors]
c1_pf = 10.0
c2_pf = 10.0
load_pf = 1.0

[supply]
vdd_v = 1.2

[amplitude]
passband_hz = [2.0e6, 2.0e7]
test_hz = 1.0e7
test_peak_v = 0.1
margin = 3.0
