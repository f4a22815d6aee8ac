* startup: core current of bias_gm after a supply ramp of 1 us and of 1 ms, against a copy that runs from a steady supply

.param nominal_code=39 code=nominal_code fast=1u slow=1m
* Gear integration, because the trapezoidal rule leaves the core's drain node of a started copy toggling by a few
* microvolts from one step to the next, which reads as a core current 2.9 % above and below the steady copy's.
.option method=gear

.include trim_bits.sp

* three copies: steady supply, fast ramp and slow ramp, each loaded by both OTAs as followers of VCM
vrun vddrun 0 {vdd}
vfast vddfast 0 pwl(0 0 {fast} {vdd})
vslow vddslow 0 pwl(0 0 {slow} {vdd})
* The trim bits of each copy come from logic on that copy's own supply, so they rise with its ramp.
.subckt loaded supply
xtrim supply trim5 trim4 trim3 trim2 trim1 trim0 trim_bits
xbias vbn1 vbn2 trim5 trim4 trim3 trim2 trim1 trim0 supply 0 bias_gm
x1 cm out1 out1 vbn1 supply 0 ota_gm1
x2 cm out2 out2 vbn2 supply 0 ota_gm2
rcm1 supply cm 1meg
rcm2 cm 0 1.963meg
.ends
xrun vddrun loaded
xfast vddfast loaded
xslow vddslow loaded

* two fingers of the core device of each copy, at the gate and drain voltages of its MN1
.subckt core_copy gate drain
egate g 0 gate 0 1
edrain d 0 drain 0 1
vcore d m 0
x1 m g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1
x2 m g 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1.5 nf=1
.ends
xcorerun xrun.xbias.x xrun.xbias.a core_copy
xcorefast xfast.xbias.x xfast.xbias.a core_copy
xcoreslow xslow.xbias.x xslow.xbias.a core_copy

* the start-up devices of the steady copy at their gate and drain voltages: its pull, hold and inverter pfet
egatepull gatepull 0 xrun.xbias.z 0 1
edrainpull drainpull 0 xrun.xbias.y 0 1
vpull drainpull pull 0
xpull pull gatepull 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1
edrainhold drainhold 0 xrun.xbias.q 0 1
vhold drainhold hold 0
xhold hold gatepull 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1
egateinverter gateinverter 0 xrun.xbias.q 0 1
edraininverter draininverter 0 xrun.xbias.z 0 1
vinverter inverter draininverter 0
xinverter inverter gateinverter vddrun vddrun sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1

.control
set num_threads=1
op
let core_current_ua = 1e6 * i(v.xcorerun.vcore)
let startup_current_fraction = (i(vpull) + i(vhold) + i(vinverter)) / i(v.xcorerun.vcore)
print core_current_ua startup_current_fraction

tran 10n 1.1m 0 1u
* 100 us after the end of each ramp
meas tran fast_core find i(v.xcorefast.vcore) at=101u
meas tran fast_steady find i(v.xcorerun.vcore) at=101u
meas tran slow_core find i(v.xcoreslow.vcore) at=1.1m
meas tran slow_steady find i(v.xcorerun.vcore) at=1.1m
let startup_fast = fast_core / fast_steady
let startup_slow = slow_core / slow_steady
print startup_fast startup_slow

* VCM divider of each copy
* The kit's res_xhigh_po model has a negative body resistance above about 7 V per um of length, so one numerical
* excursion during a ramp can settle the divider in a solution that is not physical, and the core currents with it.
* Each copy prints its divider output when it is measured and the greatest excursion of the divider's nodes past
* either rail of its own supply over the run, negative while every node stays inside; divider_excursion_v is the
* greatest of the three. The nodes are those of the divider in the sizes, vce at the tap.
meas tran vce_run_v find v(xrun.xbias.vce) at=1.1m
meas tran vce_fast_v find v(xfast.xbias.vce) at=101u
meas tran vce_slow_v find v(xslow.xbias.vce) at=1.1m
let divider_excursion_v = -1
let divider_complete = 1
foreach copy run fast slow
  let excursion = -1
  let listed = 0
  let read = 0
  foreach node d1 vce d3 d4 d5
    * A node that ngspice cannot find keeps these marks, so it is counted as not read rather than as the last
    * node's value.
    let above = -1e30
    let below = -1e30
    let above = vecmax(v(x{$copy}.xbias.{$node}) - v(vdd{$copy}))
    let below = vecmax(-v(x{$copy}.xbias.{$node}))
    let listed = listed + 1
    let read = read + (above gt -1e29) * (below gt -1e29)
    if above > excursion
      let excursion = above
    end
    if below > excursion
      let excursion = below
    end
  end
  * a copy with a node not read prints nothing, and neither does the whole
  if read = listed
    echo "divider_excursion_{$copy}_v = $&excursion"
  else
    let divider_complete = 0
  end
  if excursion > divider_excursion_v
    let divider_excursion_v = excursion
  end
end
if divider_complete = 1
  print divider_excursion_v
end
.endc
.end
