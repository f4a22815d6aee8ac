* ac: gain at 10 kHz and -3 dB frequency of gmc_lpf, trimmed at 27 C and measured at the run temperature

.param vcm=0.795 nominal_code=39 code=nominal_code

vdd vdd 0 {vdd}
* the previous stage: an ideal source at VCM
vsource vin 0 dc {vcm} ac 1

* trim bits at CMOS levels, from the code that the search sets
.include trim_bits.sp
xtrim vdd trim5 trim4 trim3 trim2 trim1 trim0 trim_bits

xdut vin out trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 gmc_lpf
cload out 0 1p

.control
set num_threads=1
.include trim_search.sp

ac dec 100 1k 10meg
let response_db = db(v(out) / v(vin))
meas ac passband_gain_db find response_db at=10k
* The -3 dB point is taken against the gain at 10 kHz, the passband gain of the row next to it, so that both
* rows judge one reference; the block is DC-coupled, and 10 kHz lies within a thousandth of a dB of DC.
let corner_db = passband_gain_db - 3
meas ac f3db_hz when response_db = corner_db fall=1
.endc
.end
