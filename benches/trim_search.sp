* factory trim of gmc_lpf, included by every deck of the block at the head of its control block
* The search runs at 27 C and on the nominal 1.2 V, and the chosen code is held at the run's temperature and
* supply, since the supply may move after the trim. reset reloads the deck's .temp, so 27 C is set again after every
* reset. The run's supply is read from the source vdd. A run is one mismatch sample, and signoff keeps it across
* alterparam and reset.
* The -90 degree point is where the real part of v(out)/v(vin) turns negative, so no phase unit is read. The code
* found is the nearer of the two whose -90 degree points lie either side of 1 MHz, and a block that cannot reach
* 1 MHz ends at code 0 or 63, which the trim_code row refuses.

if $?temp
  set trim_run_temp = $temp
else
  set trim_run_temp = 27
end
* the search's vectors go to the const plot, which every later plot reads, and are changed in place
setplot const
let trim_run_vdd = @vdd[dc]
alterparam vdd = 1.2
let trim_target_hz = 1e6
let trim_f90 = vector(64) * 0
let trim_low = 0
let trim_high = 64
let trim_middle = 0
let trim_code = 0

while trim_low < trim_high
  let trim_middle[0] = floor((trim_low + trim_high) / 2)
  alterparam code = $&trim_middle
  reset
  option temp = 27
  * 10 kHz steps, a third of the largest trim step, and wide enough for the crossings of both neighbours
  ac lin 151 0.5meg 2meg
  let trim_cos = real(v(out) / v(vin)) / mag(v(out) / v(vin))
  let trim_hz = real(frequency)
  let trim_last = length(trim_hz) - 1
  * the points below the crossing, where the phase is above -90 degrees
  let trim_below = mean(trim_cos gt 0) * length(trim_cos)
  if trim_below = 0
    let trim_f90[trim_middle] = trim_hz[0]
  else
    if trim_below > trim_last
      let trim_f90[trim_middle] = trim_hz[trim_last]
    else
      * linear between the points either side of the crossing
      let trim_share = trim_cos[trim_below - 1] / (trim_cos[trim_below - 1] - trim_cos[trim_below])
      let trim_f90[trim_middle] = trim_hz[trim_below - 1] + trim_share * (trim_hz[trim_below] - trim_hz[trim_below - 1])
    end
  end
  if trim_f90[trim_middle] ge trim_target_hz
    let trim_high[0] = trim_middle
  else
    let trim_low[0] = trim_middle + 1
  end
  * the sweep's plot is read no more
  destroy $curplot
end

if trim_low = 0
  let trim_code[0] = 0
else
  if trim_low = 64
    let trim_code[0] = 63
  else
    if trim_f90[trim_low] - trim_target_hz le trim_target_hz - trim_f90[trim_low - 1]
      let trim_code[0] = trim_low
    else
      let trim_code[0] = trim_low - 1
    end
  end
end
let trim_f90_hz = trim_f90[trim_code]
print trim_code trim_f90_hz

alterparam code = $&trim_code
alterparam vdd = $&trim_run_vdd
reset
option temp = $trim_run_temp
