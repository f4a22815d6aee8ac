* ota: transconductance and open-loop gain of ota_gm1 and ota_gm2 at VCM

.param vcm=0.75 ifinger=2.09u

vdd vdd 0 {vdd}
vref cm 0 {vcm}

* tail bias: one tail finger as the diode, fed from an ideal bench source
ibias vdd vbn {ifinger}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1

* transconductance with the output held at VCM
vgm1 in1 cm dc 0 ac 1
x1 in1 cm out1 vbn vdd 0 ota_gm1
vout1 out1 cm 0
vgm2 in2 cm dc 0 ac 1
x2 in2 cm out2 vbn vdd 0 ota_gm2
vout2 out2 cm 0

* open-loop gain in unity feedback for DC, open for AC
vga1 ina1 cm dc 0 ac 1
x3 ina1 fb1 outa1 vbn vdd 0 ota_gm1
lfb1 outa1 fb1 1e9
cfb1 fb1 0 1
vga2 ina2 cm dc 0 ac 1
x4 ina2 fb2 outa2 vbn vdd 0 ota_gm2
lfb2 outa2 fb2 1e9
cfb2 fb2 0 1

.control
set num_threads=1
ac lin 1 100 100
let gm1_us = 1e6 * mag(i(vout1))
let gm2_us = 1e6 * mag(i(vout2))
let gm_ratio = gm2_us / gm1_us
let gain1_db = vdb(outa1)
let gain2_db = vdb(outa2)
print gm1_us gm2_us gm_ratio gain1_db gain2_db
.endc
.end
