* window: input common-mode window of ota_gm1 and ota_gm2 around VCM

.param vcm=0.795 ifinger=0.4503u
.csparam vcm_v={vcm}

vdd vdd 0 {vdd}
vc cm 0 {vcm}

* tail bias: one tail finger as the diode, fed from an ideal bench source
ibias vdd vbn {ifinger}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1

* inputs half a millivolt either side of the common mode
vplus up cm 0.5m
vminus down cm -0.5m

* each OTA twice with its inputs swapped, so that the systematic offset current cancels
x1a up down out1a vbn vdd 0 ota_gm1
vout1a out1a cm 0
x1b down up out1b vbn vdd 0 ota_gm1
vout1b out1b cm 0
x2a up down out2a vbn vdd 0 ota_gm2
vout2a out2a cm 0
x2b down up out2b vbn vdd 0 ota_gm2
vout2b out2b cm 0

.control
set num_threads=1
dc vc 0.3 1.2 5m
let common = v(cm)
let last = length(common) - 1
* the inputs are 1 mV apart and swapping them reverses the signal, so the difference holds 2 mV of input
let gm1 = (i(vout1a) - i(vout1b)) / 2m
let gm2 = (i(vout2a) - i(vout2b)) / 2m
let failed = 0
if vcm_v <= common[0] or vcm_v >= common[last]
  echo "Error: VCM = $&vcm_v V is not inside the sweep"
  let failed = 1
end

foreach ota 1 2
  if failed = 0
    let gm = gm{$ota}

    * gm_ref between the sweep points either side of VCM
    let above = 1
    while common[above] < vcm_v
      let above = above + 1
    end
    let share = (vcm_v - common[above - 1]) / (common[above] - common[above - 1])
    let gm_ref = gm[above - 1] + share * (gm[above] - gm[above - 1])
    let limit = 0.95 * gm_ref
    if gm_ref <= 0
      echo "Error: gm of ota $ota at VCM is $&gm_ref S, not positive"
      let failed = 1
    end

    * first sweep point under the limit on each side of VCM
    let low = common[0]
    let index = above - 1
    while index >= 0
      if gm[index] < limit
        let low = common[index] + (limit - gm[index]) * (common[index + 1] - common[index]) / (gm[index + 1] - gm[index])
        break
      end
      let index = index - 1
    end
    let high = common[last]
    let index = above
    while index <= last
      if gm[index] < limit
        let high = common[index - 1] + (limit - gm[index - 1]) * (common[index] - common[index - 1]) / (gm[index] - gm[index - 1])
        break
      end
      let index = index + 1
    end

    let window_low{$ota}_v = low
    let window_high{$ota}_v = high
    let gm_ref{$ota}_us = 1e6 * gm_ref
  end
end

if failed = 0
  print window_low1_v window_high1_v window_low2_v window_high2_v gm_ref1_us gm_ref2_us
else
  quit 1
end
.endc
.end
