* bias: core current, gm R of the core device, gm of both OTAs through bias_gm, the trim ladder and the tail ratio

.param vcm=0.795 nominal_code=39 code=nominal_code
.csparam nominal={nominal_code}

vdd vdd 0 {vdd}
vref cm 0 {vcm}

* trim bits at CMOS levels
.include trim_bits.sp
xtrim vdd trim5 trim4 trim3 trim2 trim1 trim0 trim_bits
xbias vbn1 vbn2 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 bias_gm

* transconductance with the output held at VCM; each OTA returns its tail current through its own source
vgm1 in1 cm dc 0 ac 1
x1 in1 cm out1 vbn1 vdd tail1 ota_gm1
vout1 out1 cm 0
vtail1 tail1 0 0
vgm2 in2 cm dc 0 ac 1
x2 in2 cm out2 vbn2 vdd tail2 ota_gm2
vout2 out2 cm 0
vtail2 tail2 0 0

* Two fingers of the core device, copied at the gate and drain voltages of MN1 and 1 mV either side of its gate,
* give the core current and gm without loading the core. Under mismatch samples each copy draws its own mismatch,
* so the core figures hold only at the corners.
egate gate 0 xbias.x 0 1
edrain drain 0 xbias.a 0 1
vup up gate 1m
vdown down gate -1m
vcore drain mid 0
vcoreup drain midup 0
vcoredown drain middown 0
xcore1 mid gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1
xcore2 mid gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1
xcoreup1 midup up 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1
xcoreup2 midup up 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1
xcoredown1 middown down 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1
xcoredown2 middown down 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1

.control
set num_threads=1
* Vectors made before the first analysis sit in the const plot, which every later plot still reads, so the loop
* keeps its count and its ladder across the resets.
let ladder = vector(64)
let step = 0
let gm1_run = 0
op
let core_current = i(vcore)
let core_gm = (i(vcoreup) - i(vcoredown)) / 2m
let core_current_ua = 1e6 * core_current
* the string carries the core current, so its drop over that current is the string resistance
let resistance_kohm = 1e-3 * v(xbias.s) / core_current
let gm_r = core_gm * v(xbias.s) / core_current
let tail_ratio = i(vtail2) / i(vtail1)
let bias_supply_ua = -1e6 * i(vdd) - 1e6 * (i(vtail1) + i(vtail2))
print core_current_ua resistance_kohm gm_r tail_ratio bias_supply_ua

ac lin 1 100 100
let gm1_us = 1e6 * mag(i(vout1))
let gm2_us = 1e6 * mag(i(vout2))
let gm1_run[0] = mag(i(vout1))
print gm1_us gm2_us

* gm of OTA1 at every code, at the run's temperature
while step < 64
  alterparam code = $&step
  reset
  ac lin 1 100 100
  let ladder[step] = mag(i(vout1))
  let step[0] = step + 1
end
let least_code_ratio = ladder[0] / ladder[nominal]
let greatest_code_ratio = ladder[63] / ladder[nominal]
let ratios = ladder[1, 63] / ladder[0, 62]
let largest_step = vecmax(ratios) - 1
let least_step = vecmin(ratios) - 1
print least_code_ratio greatest_code_ratio largest_step least_step
foreach code 0 8 16 24 32 40 48 56 63
  let gm_code{$code}_us = 1e6 * ladder[$code]
  print gm_code{$code}_us
end

* gm of OTA1 at the nominal code against its value at 27 C
alterparam code = $&nominal
reset
option temp = 27
ac lin 1 100 100
let gm1_drift = gm1_run / mag(i(vout1))
print gm1_drift
.endc
.end
