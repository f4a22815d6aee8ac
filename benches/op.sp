* op: supply current of gmc_lpf, trimmed at 27 C and measured at the run temperature

.param vcm=0.795 nominal_code=39 code=nominal_code

vdd vdd 0 {vdd}
* the previous stage: an ideal source at VCM, with ac 1 for the trim search
vsource vin 0 dc {vcm} ac 1

* trim bits at CMOS levels, from the code that the search sets; they follow vdd through controlled sources that
* draw nothing from it, so the current that they drive into the trim switches' gates is not supply current
.include trim_bits.sp
xtrim vdd trim5 trim4 trim3 trim2 trim1 trim0 trim_bits

xdut vin out trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 gmc_lpf
cload out 0 1p

.control
set num_threads=1
.include trim_search.sp

op
* every current that the block draws from vdd: both OTAs, the bias core with its trim string, start-up and divider
let supply_current_ua = -1e6 * i(vdd)
print supply_current_ua
.endc
.end
