* ota_gm1 operating point for the hand calculation of its gm and gain
* bias and VCM as in the ota bench; the test includes the models and the schematic netlist

.param vcm=0.75 ifinger=2.09u

vdd vdd 0 {vdd}
vref cm 0 {vcm}
ibias vdd vbn {ifinger}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
x1 cm cm out vbn vdd 0 ota_gm1
vout out cm 0

.control
set num_threads=1
op
let pair_id = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let pair_gm_over_id = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] / pair_id
let output_gds = @m.x1.xm2.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
print pair_id pair_gm_over_id output_gds
.endc
.end
