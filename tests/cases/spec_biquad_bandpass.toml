name = "biquad_bandpass"
section = "c"

[filter]
kind = "bandpass"
prototype = "biquad"
f0_hz = 1.0e6
q = 5.0
gain = 2.0

[capacitors]
c1_pf = 10.0
c2_pf = 10.0
load_pf = 1.0

[supply]
vdd_v = 1.2

[amplitude]
passband_hz = [0.9e6, 1.1e6]
test_hz = 1.0e6
test_peak_v = 0.1
margin = 3.0
