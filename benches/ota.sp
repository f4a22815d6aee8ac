* ota: transconductance, open-loop gain, excess phase and input noise of ota_gm1 and ota_gm2 at VCM

.param vcm=0.795 nominal_code=39 code=nominal_code

vdd vdd 0 {vdd}
vref cm 0 {vcm}

* tail bias from bias_gm at the nominal code, trim bits at CMOS levels
.include trim_bits.sp
xtrim vdd trim5 trim4 trim3 trim2 trim1 trim0 trim_bits
xbias vbn1 vbn2 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 bias_gm

* transconductance with the output held at VCM
vgm1 in1 cm dc 0 ac 1
x1 in1 cm out1 vbn1 vdd 0 ota_gm1
vout1 out1 cm 0
vgm2 in2 cm dc 0 ac 1
x2 in2 cm out2 vbn2 vdd 0 ota_gm2
vout2 out2 cm 0

* output current noise read as a voltage across 1 ohm
hnoise1 noise1 0 vout1 1
hnoise2 noise2 0 vout2 1

* open-loop gain in unity feedback for DC, open for AC
vga1 ina1 cm dc 0 ac 1
x3 ina1 fb1 outa1 vbn1 vdd 0 ota_gm1
lfb1 outa1 fb1 1e9
cfb1 fb1 0 1
vga2 ina2 cm dc 0 ac 1
x4 ina2 fb2 outa2 vbn2 vdd 0 ota_gm2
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

* excess phase of gm at f0, which sets the Q error of the filter
ac dec 1 100 1meg
foreach ota 1 2
  let current = i(vout{$ota})
  let excess_phase{$ota}_deg = 180 / pi * ph(current[length(current) - 1] / current[0])
end
print excess_phase1_deg excess_phase2_deg

* input-referred noise at 1 kHz and 1 MHz, the first and last points of the sweep
foreach ota 1 2
  noise v(noise{$ota}) vgm{$ota} dec 1 1k 1meg
  * noise leaves the integrated plot current, and the spectra sit in the one before it
  setplot previous
  let noise{$ota}_1khz_nv = 1e9 * inoise_spectrum[0]
  let noise{$ota}_1mhz_nv = 1e9 * inoise_spectrum[3]
  print noise{$ota}_1khz_nv noise{$ota}_1mhz_nv
end
.endc
.end
