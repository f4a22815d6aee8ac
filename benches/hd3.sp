* hd3: harmonics of gmc_lpf at 200 mVpp on out and 100 kHz, trimmed at 27 C and measured at the run temperature

.param vcm=0.795 nominal_code=39 code=nominal_code amplitude=0.1

vdd vdd 0 {vdd}
* the previous stage: an ideal source at VCM, with ac 1 for the trim search and the gain at the tone
vsource vin 0 dc {vcm} ac 1 sin({vcm} {amplitude} 100k)

* trim bits at CMOS levels, from the code that the search sets
.include trim_bits.sp
xtrim vdd trim5 trim4 trim3 trim2 trim1 trim0 trim_bits

xdut vin out trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 gmc_lpf
cload out 0 1p

.control
set num_threads=1
.include trim_search.sp

* the input amplitude that gives 100 mV peak on out, from the gain at the tone at the run temperature
ac lin 1 100k 100k
let hd3_gain = mag(v(out) / v(vin))
let hd3_amplitude = 0.1 / hd3_gain
print hd3_amplitude
alterparam amplitude = $&hd3_amplitude
destroy $curplot
reset
option temp = $trim_run_temp

.include harmonics.sp
.endc
.end
