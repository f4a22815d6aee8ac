* noise: output noise of gmc_lpf from 1 kHz to 1 MHz, trimmed at 27 C and measured at the run temperature

.param vcm=0.795 nominal_code=39 code=nominal_code

vdd vdd 0 {vdd}
* the previous stage: an ideal source at VCM, and the noise input of the analysis
vsource vin 0 dc {vcm} ac 1

* trim bits at CMOS levels, from the code that the search sets
.include trim_bits.sp
xtrim vdd trim5 trim4 trim3 trim2 trim1 trim0 trim_bits

xdut vin out trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 gmc_lpf
cload out 0 1p

.control
set num_threads=1
.include trim_search.sp

* One summary point keeps every noise generator apart, so that the post script can part flicker from thermal noise.
noise v(out) vsource dec 50 1k 1meg 1
setplot noise1
* the sweep holds each decade's end as a point, so the density there is read and not interpolated
let noise_hz = real(frequency)
let noise_density = onoise_spectrum * 1e9
let out_density_1khz_nv = noise_density[floor(mean(noise_hz lt 0.999e3) * length(noise_hz) + 0.5)]
let out_density_100khz_nv = noise_density[floor(mean(noise_hz lt 0.999e5) * length(noise_hz) + 0.5)]
let out_density_1mhz_nv = noise_density[floor(mean(noise_hz lt 0.999e6) * length(noise_hz) + 0.5)]
print out_density_1khz_nv
print out_density_100khz_nv
print out_density_1mhz_nv
setplot noise2
let out_noise_uvrms = onoise_total * 1e6
print out_noise_uvrms
set filetype=ascii
write noise_parts.raw
.endc
.end
