# Sizes for the layout plan tests: tails long enough to fold, a bias_gm table, and capacitor arrays of
# unequal unit counts with a unit that is not square.
# w_um is the width of one finger and fingers counts the fingers of one device.

[ota_gm1]
gm_us = 44.43

[ota_gm1.pair]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 1.5
fingers = 6

[ota_gm1.mirror]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 1
fingers = 3

[ota_gm1.tail]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 4
fingers = 16

[ota_gm2]
gm_us = 88.86

[ota_gm2.pair]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 1.5
fingers = 12

[ota_gm2.mirror]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 1
fingers = 6

[ota_gm2.tail]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 4
fingers = 32

# The tail gates share vbn, fed in the benches from one tail finger carrying this current,
# and every OTA input and output sits at vcm_v.
[bias]
finger_current_ua = 3.998
vcm_v = 0.805

[bias_gm]
nominal_code = 38
resistance_ohm = 78000
lsb_ohm = 1014

[bias_gm.core]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 1.5
fingers = 2

[bias_gm.wide]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 1.5
fingers = 8

[bias_gm.level]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 4
fingers = 1

[bias_gm.mirror]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 2
fingers = 2

[bias_gm.level_feed]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 2
fingers = 8

[bias_gm.reference_feed]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 2
fingers = 12

[bias_gm.reference]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 4
fingers = 16

[bias_gm.reference_cascode]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 1.5
fingers = 12

[bias_gm.switch]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 0.35
fingers = 4

[bias_gm.startup_sense]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 2
fingers = 8

[bias_gm.startup_pull]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 4
fingers = 1

[bias_gm.startup_hold]
model = "nfet_01v8_lvt"
w_um = 0.42
l_um = 4
fingers = 1

[bias_gm.inverter_p]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 4
fingers = 1

[bias_gm.inverter_n]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 1
fingers = 1

[bias_gm.hold_cap_n]
model = "nfet_01v8_lvt"
w_um = 4
l_um = 4
fingers = 8

[bias_gm.hold_cap_p]
model = "pfet_01v8_lvt"
w_um = 2
l_um = 4
fingers = 8

[bias_gm.resistor]
model = "res_high_po_1p41"
w_um = 1.41
fixed_um = [34.02, 34.02, 34.02, 34.02, 34.02, 34.02, 16.4]
bit0_um = [3.2]
bit1_um = [7.6]
bit2_um = [16.4]
bit3_um = [34.02]
bit4_um = [34.02, 34.02]
bit5_um = [34.02, 34.02, 34.02, 34.02]

[bias_gm.divider]
model = "res_xhigh_po_0p35"
w_um = 0.35
l_um = 40
upper = 3
lower = 6

[bias_gm.isolation]
model = "res_high_po_1p41"
w_um = 1.41
l_um = 10

[gmc_lpf.c1]
model = "cap_mim_m3_1"
w_um = 28
l_um = 26.5
units = 6

[gmc_lpf.c2]
model = "cap_mim_m3_1"
w_um = 20.1
l_um = 20.1
units = 11
