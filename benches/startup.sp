* startup: core current of bias_gm after a supply ramp of 1 us and of 1 ms, against a copy that runs from a steady supply

.param nominal_code=39 code=nominal_code fast=1u slow=1m

* trim bits at the nominal code, at CMOS levels of the steady supply
.include trim_bits.sp

* three copies: steady supply, fast ramp and slow ramp, each loaded by both OTAs as followers of VCM
vdd vdd 0 {vdd}
vfast vddfast 0 pwl(0 0 {fast} {vdd})
vslow vddslow 0 pwl(0 0 {slow} {vdd})
.subckt loaded supply trim5 trim4 trim3 trim2 trim1 trim0
xbias vbn1 vbn2 trim5 trim4 trim3 trim2 trim1 trim0 supply 0 bias_gm
x1 cm out1 out1 vbn1 supply 0 ota_gm1
x2 cm out2 out2 vbn2 supply 0 ota_gm2
rcm1 supply cm 1meg
rcm2 cm 0 1.86meg
.ends
xrun vdd trim5 trim4 trim3 trim2 trim1 trim0 loaded
xfast vddfast trim5 trim4 trim3 trim2 trim1 trim0 loaded
xslow vddslow trim5 trim4 trim3 trim2 trim1 trim0 loaded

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
xinverter inverter gateinverter vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1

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
.endc
.end
