* harmonics of v(out) against a 100 kHz tone, included by the hd3 deck after it has set its source
* The tone settles for 30 us, about 130 time constants of the filter's poles (2 Q / w0 = 0.23 us), and ten whole
* periods follow on a fixed 10 ns step. linearize puts them on that grid, and the last point, which repeats the first
* of the next period, is dropped, so each harmonic's sine and cosine sums are exact on the samples.
tran 10n 130u 30u 10n
linearize v(out)
let harmonics_last = length(time) - 2
let harmonics_out = v(out)[0, harmonics_last]
let harmonics_phase = 2 * pi * 100k * time[0, harmonics_last]
let harmonics_c1 = 2 * mean(harmonics_out * cos(harmonics_phase))
let harmonics_s1 = 2 * mean(harmonics_out * sin(harmonics_phase))
let harmonics_c2 = 2 * mean(harmonics_out * cos(2 * harmonics_phase))
let harmonics_s2 = 2 * mean(harmonics_out * sin(2 * harmonics_phase))
let harmonics_c3 = 2 * mean(harmonics_out * cos(3 * harmonics_phase))
let harmonics_s3 = 2 * mean(harmonics_out * sin(3 * harmonics_phase))
* A fundamental under 1 mV leaves nothing to measure against, so it is set to zero there; the ratios then divide by
* zero, and ngspice's error voids the run rather than reading the interpolation's ripple as a tone.
let harmonics_first = sqrt(harmonics_c1^2 + harmonics_s1^2)
let harmonics_first = harmonics_first * (harmonics_first ge 1m)
let hd2_db = 20 * log10(sqrt(harmonics_c2^2 + harmonics_s2^2) / harmonics_first)
let hd3_db = 20 * log10(sqrt(harmonics_c3^2 + harmonics_s3^2) / harmonics_first)
let out_vpp = vecmax(harmonics_out) - vecmin(harmonics_out)
print hd3_db
print hd2_db
print out_vpp
