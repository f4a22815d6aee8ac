* first sizing of ota_gm1: op and gain of the five-transistor OTA at VCM over temperature
* the corner comes from the wrapper that make sweep writes around this file

.param wi=5 li=2 ni=4 wm=2 lm=1 nm=2 wt=4 lt=1 nt=2 ifinger=2.09u vcm=0.75

.subckt sweep_ota inp inn out vbn vdd vss
xm1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w={wi*ni} l={li} nf={ni}
xm2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w={wi*ni} l={li} nf={ni}
xm3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wm*nm} l={lm} nf={nm}
xm4 out mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wm*nm} l={lm} nf={nm}
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt w={wt*nt} l={lt} nf={nt}
.ends

vdd vdd 0 1.2
vcm cm 0 {vcm}
ibias vdd vbn {ifinger}
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w={wt} l={lt} nf=1

* output held at VCM for gm, unity feedback at DC for the gain
vin1 in1 cm dc 0 ac 1
x1 in1 cm out1 vbn vdd 0 sweep_ota
vout1 out1 cm 0
vin2 in2 cm dc 0 ac 1
x2 in2 fb out2 vbn vdd 0 sweep_ota
lfb out2 fb 1e9
cfb fb 0 1

.control
set num_threads=1
foreach t -40 27 85
  option temp=$t
  op
  echo "temp = $t"
  let id = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
  let gm = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let pair_gm_over_id = gm / id
  let pair_id_ua = 1e6 * id
  let mirror_vsg = 1.2 - v(x1.mirror)
  let cgg = abs(@m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[cgg]) + abs(@m.x1.xm4.msky130_fd_pr__pfet_01v8_lvt[cgg])
  let mirror_pole_mhz = @m.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[gm] / (2 * pi * cgg) / 1e6
  let tail_vds = v(x1.tail)
  print pair_id_ua pair_gm_over_id mirror_vsg mirror_pole_mhz tail_vds
  ac lin 1 100 100
  let gm_us = 1e6 * mag(i(vout1))
  let gain_db = vdb(out2)
  print gm_us gain_db
end
.endc
.end
