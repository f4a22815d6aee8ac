name = "coefficients_notch"
section = "g"

[filter]
kind = "notch"
prototype = "coefficients"

[filter.coefficients]
a2 = 1.0
a1 = 0.0
a0 = 4.0e13
b1 = 2.0e6
b0 = 4.0e13

[capacitors]
c1_pf = 10.0
c2_pf = 10.0
load_pf = 1.0

[supply]
vdd_v = 1.2

[amplitude]
passband_hz = [0.0, 1.0e5]
test_hz = 1.0e5
test_peak_v = 0.1
margin = 3.0
