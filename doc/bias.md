# Constant-gm bias

`bias_gm` sets the tail currents of `ota_gm1` and `ota_gm2` so that the transconductance of their input devices is fixed by a resistor. It is a beta-multiplier core whose resistor is trimmed with six bits, one reference that copies the core current into a replica of OTA1's tail, and a start-up latch that draws no current once the core runs. The plan it follows is the section Bias and trim of the zarif-sizer architecture.

The measured figures in this document come from the sign-off run on the final views, made on 25 December 2026 and ended at 09:55 UTC (`signoff run signoff/gmc_lpf.toml`, SIGNOFF OPEN with lock, rebuilt, drc, lvs, pex and faults passing and the filter block's rows open), except those of section Start-up, which name their own run. That run ran the benches on the extracted cells, with the wiring capacitance extracted and no wire resistance, at the five corners tt, ss, ff, ss_rclow and ff_rchigh and at -40, 27 and 85 C.

## Design

### Core

The core device MN1 has two fingers of the input pair's size, W 4 um and L 1.5 um, so it runs at the current density of the input devices. MN2 is K = 4 times wider and carries the same current, with the trimmed resistor string between its source s and vss. MN1 has its drain on a and its gate on x, the drain of its cascode. The pfet_01v8_lvt mirror keeps the two currents equal. MP2 is the diode on y, and MP1 copies its current into x. The cascodes MC1 and MC2 are in the same ratio as MN1 and MN2 and share the gate vc, so both core devices see the same drain voltage. The diode MV sets vc from the current of MP3, a further copy of the mirror.

The loop settles where the drop across the string equals the difference of the two core devices' gate voltages. gm·R of the core device then depends on K and the inversion level alone. It is 2(1 - 1/√K) = 1.0 in strong inversion and ln K = 1.386 in weak inversion, and the core runs between the two. The tool predicts gm·R between the two at every corner and temperature (section Predicted and measured figures). The input devices run at the core device's current density, so their gm follows 1/R of the string.

### Reference

MP4 has one pfet finger for each finger of OTA1's input pair, twelve against the diode's two, so it carries six times the core current. That is the tail current that puts OTA1's pair at the core device's current density. It flows into MR, a replica of OTA1's tail, which is diode-connected through MRC. MRC is a replica of the whole input pair with its gate at vce. vce comes from a divider of 17 equal res_xhigh_po_0p35 units, 6 above vce and 11 below, which gives 0.776 V, the nearest the divider comes to VCM = 0.78 V. MR's drain therefore sits where a tail's drain sits in the OTA, one pair Vgs below the common mode, and the tails copy the reference without a drain-voltage error at every corner. The prediction puts the reference's drain 4 to 13 mV below the tails' at every corner and temperature.

The gate node vbn reaches the ports through the isolation resistors RI1 and RI2. They carry no DC current, so the tails of both OTAs sit at the reference's gate voltage. OTA2's tail has twice the fingers of OTA1's and carries twice its current.

### Trim

The string runs from s through the fixed pieces and then through the segments of bit 5 down to bit 0 to vss. The segment of bit k holds 2^k least segments, and the switch MSk across it has trim[k] on its gate. A bit at vdd shorts its segment, so R falls and gm rises as the code rises. Code 0 leaves every segment in the string, and code 63 leaves the fixed pieces and six closed switches. The nominal code is 39, where the string is 74.36 kOhm at tt and 27 C. The least segment is 1203 Ohm, and over the codes the string spans 0.615 to 1.623 of its nominal value.

### Start-up

The start-up circuit is a latch of zero static current. At power-up the hold capacitors keep q low (MCQ, an nfet MOS capacitor on q) and z high (MCZ, a pfet MOS capacitor on z). With z high, MU pulls the diode node y low, which turns the mirror on and starts the core, and MH holds q low. Once the core runs, the sense copy MQ, with its gate on y, pulls q high against MH, which is the narrowest nfet so that it gives way as soon as the core conducts. The inverter MIP and MIN then drives z low, and MU and MH turn off. The latch then has no path from vdd to vss and draws only leakage.

## Ports

| port | direction | description |
|---|---|---|
| `vbn1` | output | tail gate of `ota_gm1`, through RI1 |
| `vbn2` | output | tail gate of `ota_gm2`, through RI2 |
| `trim[5:0]` | input | trim code at CMOS levels, a bit at vdd shorting its segment |
| `vdd` | supply | 1.2 V, and the pfet wells |
| `vss` | supply | ground and substrate |

## Devices

`zarif-sizer size` writes the sizes into the table `[bias_gm]` of `design/gmc_lpf.sizes.toml`, from which `make` draws the schematic and the layout. The core devices, their cascodes and the pair replica take the input pair's finger, and the reference takes OTA1's tail.

| device | role | model | finger W (um) | L (um) | fingers |
|---|---|---|---|---|---|
| MN1 | core device | nfet_01v8_lvt | 4 | 1.5 | 2 |
| MN2 | wide core device, K = 4 | nfet_01v8_lvt | 4 | 1.5 | 8 |
| MC1 | cascode of MN1 | nfet_01v8_lvt | 4 | 1.5 | 2 |
| MC2 | cascode of MN2 | nfet_01v8_lvt | 4 | 1.5 | 8 |
| MV | diode that sets the cascode gate vc | nfet_01v8_lvt | 4 | 4 | 1 |
| MP2 | mirror diode on y | pfet_01v8_lvt | 2 | 4 | 2 |
| MP1 | mirror copy into x | pfet_01v8_lvt | 2 | 4 | 2 |
| MP3 | feed of MV | pfet_01v8_lvt | 2 | 4 | 7 |
| MP4 | feed of the reference | pfet_01v8_lvt | 2 | 4 | 12 |
| MR | reference, replica of OTA1's tail | nfet_01v8_lvt | 4 | 4 | 9 |
| MRC | replica of OTA1's input pair, gate at vce | nfet_01v8_lvt | 4 | 1.5 | 12 |
| MS0 to MS5 | trim switches | nfet_01v8_lvt | 4 | 0.35 | 4 each |
| MQ | start-up sense copy | pfet_01v8_lvt | 2 | 2 | 8 |
| MU | start-up pull on y | nfet_01v8_lvt | 4 | 4 | 1 |
| MH | latch hold on q | nfet_01v8_lvt | 0.42 | 4 | 1 |
| MIP | latch inverter | pfet_01v8_lvt | 2 | 4 | 1 |
| MIN | latch inverter | nfet_01v8_lvt | 4 | 1 | 1 |
| MCQ | hold capacitor on q | nfet_01v8_lvt | 4 | 4 | 8 |
| MCZ | hold capacitor on z | pfet_01v8_lvt | 2 | 4 | 8 |

The resistors are bars of a fixed width. The string's pieces are at most 34 um long, the longest bar that the layout draws, and the table gives each group's resistance at tt and 27 C from `bias.piece_resistance`.

| resistors | role | model | W (um) | L (um) | at tt, 27 C |
|---|---|---|---|---|---|
| RF1 to RF6 | fixed part of the string | res_high_po_1p41 | 1.41 | five of 34 and one of 17.87 | 44.94 kOhm |
| RB5_1 to RB5_5 | segment of bit 5 | res_high_po_1p41 | 1.41 | 32.22 each | 38.49 kOhm |
| RB4_1 to RB4_3 | segment of bit 4 | res_high_po_1p41 | 1.41 | 26.65 each | 19.25 kOhm |
| RB3_1, RB3_2 | segment of bit 3 | res_high_po_1p41 | 1.41 | 19.68 each | 9.62 kOhm |
| RB2_1 | segment of bit 2 | res_high_po_1p41 | 1.41 | 19.68 | 4.81 kOhm |
| RB1_1 | segment of bit 1 | res_high_po_1p41 | 1.41 | 9.24 | 2.41 kOhm |
| RB0_1 | segment of bit 0 | res_high_po_1p41 | 1.41 | 4.02 | 1204 Ohm |
| RD1 to RD17 | VCM divider, 6 units above vce and 11 below | res_xhigh_po_0p35 | 0.35 | 40 each | |
| RI1, RI2 | isolation of vbn1 and vbn2 | res_high_po_1p41 | 1.41 | 10 each | |

The device tables hold res_high_po at 10 and 20 um only, and the tool takes each piece as two heads plus a body linear in the length. The segments of bits 0 and 1 are shorter than 10 um, so their resistance is read off that line below the table's lengths. The trim rows measure the steps they make.

The divider is a ratio of like units, so the temperature coefficient that ngspice leaves out of res_xhigh_po cancels in vce.

## Sizing

`zarif-sizer size` sizes the bias after the transconductors, for gm of OTA1 at the nominal code at tt and 27 C, and writes its predicted figures into the table `[bias_gm]` of `design/gmc_lpf.predicted.toml`. It solves the core, the reference and OTA1 together from the device tables, so each predicted gm is that of OTA1 through the bias. The budgets are those of `bias.Budget`.

| budget | where it holds | how the tool meets it |
|---|---|---|
| the gm that puts gm/C of each corner back on its tt value, for a part whose f0 before the trim lies 3 sigma high or 3 sigma low, reached with two codes to spare at each end | each corner at 27 C, where the factory trim chooses its code | the string's span and the place of the nominal code in it |
| change of gm from one code to the next of at most 3 %, and gm rising at every code | every corner and temperature | six binary segments, the least of them the span over 63 |
| drain voltage of the core devices of at least 80 mV, four thermal voltages at -40 C | every corner and temperature, at the nominal code | the finger count of MP3, which sets vc |
| drain-source voltage of the cascodes of at least 0.1 V | every corner and temperature, at the nominal code | the pfet mirror length |
| closed switch at most 20 % of the least segment | every corner and temperature | the switch finger count |

The tool takes the divider of 6 to 18 units whose ratio lies nearest VCM. It then tries K = 2, 4 and 8. For each K it takes the pfet mirror length from the longest down and the feed of MV from one finger up, finds the string that gives OTA1 its gm at tt and 27 C, and keeps the first that meets both drain-voltage budgets. Both are checked with the core solved at every corner and temperature, the string moved by its passive corner and temperature. Of these it keeps the K whose gm drifts least over temperature at the nominal code, which gives K = 4, a mirror length of 4 um and a seven-finger feed of MV.

The trim is then sized on that core, from the spread of f0 that threshold mismatch leaves before the trim (section Spread of f0 before the trim). At each corner the tool takes the gm of OTA1 that puts gm/C back on its value at tt, with the capacitance of the corner from the cap_mim_m3_1 table, and moves it by 3 sigma of that spread either way. It finds the string that gives each of these gm at the corner's process, and divides it by the corner's passive factor to get the string as drawn. The greatest of these strings over the corners sets code 2 and the least sets code 61, each half a code further in, because the rounding of the nominal code moves the whole ladder by up to half a code. The exponent of gm against R comes from gm at the two ends at tt and 27 C. The switch takes the fewest fingers that meet its budget at every corner and temperature, against the least segment moved by its passive corner and temperature, which gives four. The nominal code is the one whose string lies nearest the nominal resistance, and the pieces are cut to at most 34 um, with the fixed part taking up what the rounding of the pieces leaves. `bias.verify` checks the trim budgets at all 64 codes and the core devices' drain voltage at the nominal code, on the prediction at every corner and temperature, and `zarif-sizer size` stops and writes nothing when one is missed.

The prediction puts the core devices' drain at 87.0 mV at the lowest, at ff_rchigh and -40 C. The closed switch comes closest to its budget at ss_rclow and 85 C, where it has 183 Ohm against a least segment of 1059 Ohm, 17.3 %.

The table gives the codes that the prediction needs at 27 C for a part 3 sigma fast and one 3 sigma slow, from `[bias_gm.coverage]` of `design/gmc_lpf.predicted.toml`. The passive crossings need the ends of the range, and each keeps the same room in sigma, 3 sigma and two codes, so the nominal code sits in the middle of the two.

| corner | part 3 sigma fast | part 3 sigma slow |
|---|---|---|
| tt | 25.9 | 49.6 |
| ss | 27.3 | 50.7 |
| ff | 24.6 | 48.7 |
| ss_rclow | 2.7 | 33.8 |
| ff_rchigh | 41.4 | 60.3 |

`tests/test_bias.py` holds the coverage budget with a case just met and just missed at each end, and names the corner that misses with the failing corner listed first and last.

## Spread of f0 before the trim

Threshold mismatch moves gm of both OTAs before the trim, and the trim must take that out at every corner. The kit's mismatch of nfet_01v8_lvt and pfet_01v8_lvt is a threshold shift alone, with a sigma of 5.456 mV um and 10.89 mV um over the square root of the gate area. `tests/test_transconductor.py` reads both coefficients from the kit's model cards. For each device whose threshold reaches gm, the tool moves that threshold 1 mV either way in its solve of the core, the reference and both OTAs at tt, 27 C and the nominal code. It takes the change of ln f0, with f0 as the square root of gm1 gm2, as the device's sensitivity, and multiplies it by the device's threshold sigma. The shares add in quadrature. `[bias_gm.mismatch]` of `design/gmc_lpf.predicted.toml` holds them.

| device | role | gate area (um²) | threshold sigma (mV) | sensitivity of ln f0 (1/V) | share of sigma of f0 |
|---|---|---|---|---|---|
| MP2 | mirror diode on y | 16 | 2.72 | 15.96 | 4.35 % |
| MN1 | core device | 12 | 1.58 | 17.08 | 2.69 % |
| MP1 | mirror copy into x | 16 | 2.72 | -7.17 | 1.95 % |
| MN2 | wide core device | 48 | 0.79 | -17.11 | 1.35 % |
| M4 of `ota_gm1` | output side of the mirror | 6 | 4.45 | -2.37 | 1.06 % |
| M3 of `ota_gm1` | mirror diode | 6 | 4.45 | 2.33 | 1.04 % |
| MP4 | feed of the reference | 96 | 1.11 | -8.86 | 0.99 % |
| MR | reference | 144 | 0.45 | 18.19 | 0.83 % |
| M4 of `ota_gm2` | output side of the mirror | 12 | 3.14 | -2.37 | 0.75 % |
| M3 of `ota_gm2` | mirror diode | 12 | 3.14 | 2.33 | 0.73 % |
| M5 of `ota_gm1` | tail | 144 | 0.45 | -9.12 | 0.41 % |
| M5 of `ota_gm2` | tail | 288 | 0.32 | -9.12 | 0.29 % |
| MRC | pair replica | 72 | 0.64 | 0.13 | 0.01 % |
| all | | | | | 6.08 % |

The core's pfet mirror and the core devices set most of the spread. MP2 counts twice, since its gate voltage sets both the copy into MN1 and the copy into the reference. The input pairs are left out, because a threshold step there only shares the tail current unequally and moves the summed gm in the second order, and so are the cascodes, MV and MP3, which set drain voltages alone.

`tests/test_bias.py` holds the sensitivities of MP2 and MN1 within 10 % of an ngspice run of the schematic netlists in which the device's gate is moved 1 mV either way by a voltage source. Such runs on the committed netlists gave 15.92 and 16.76 per volt. The same sign-off run measured the spread on its 30 mismatch samples at tt. The bias bench read gm of OTA1 and OTA2 at the nominal code, with a sigma of ln sqrt(gm1 gm2) of 5.88 % against the 6.08 % predicted, 6.52 % for gm1 against 6.55 % and 5.64 % for gm2 against 6.18 %. The block's own samples, taken back through the code arithmetic from the code that each trim chose, spread gm by 5.56 % at tt, 5.96 % at ss_rclow and 5.30 % at ff_rchigh. The tool's figure is the larger by 2 to 15 %, so the span is sized on the safe side.

A span that covers this spread is cheaper than a spread small enough for the span of the plan. The devices of the two OTAs leave 1.89 % by themselves, so bringing the sigma of f0 to 3 % would take about six times the gate area in the pfet mirror, the feed of the reference, the reference and the core devices. The trim string grows instead, by 34 um of res_high_po.

## Trim

The table gives the string at tt and 27 C from `bias.string_resistance`, and gm of OTA1 through the bias at 27 C, predicted by `bias.operate` and measured by `benches/bias.sp` on the extracted cells in that run. The bias bench prints gm at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63 as `gm_code{N}_us` in its run log, and gm at the nominal code as `gm1_us`.

| code | string at tt, 27 C (kOhm) | predicted at tt (uS) | predicted at ss_rclow (uS) | predicted at ff_rchigh (uS) | measured at tt (uS) | measured at ss_rclow (uS) | measured at ff_rchigh (uS) |
|---|---|---|---|---|---|---|---|
| 0 | 120.71 | 27.96 | 31.98 | 25.17 | 27.88 | 32.16 | 24.94 |
| 8 | 111.23 | 30.25 | 34.59 | 27.23 | 30.16 | 34.79 | 26.96 |
| 16 | 101.61 | 33.00 | 37.69 | 29.69 | 32.89 | 37.95 | 29.39 |
| 24 | 92.12 | 36.21 | 41.38 | 32.57 | 36.13 | 41.69 | 32.28 |
| 32 | 82.36 | 40.30 | 46.09 | 36.19 | 40.22 | 46.44 | 35.90 |
| 39 | 74.36 | 44.43 | 50.74 | 39.96 | 44.37 | 51.19 | 39.62 |
| 40 | 72.88 | 45.29 | 51.76 | 40.71 | 45.21 | 52.20 | 40.35 |
| 48 | 63.25 | 51.84 | 59.21 | 46.64 | 51.76 | 59.75 | 46.17 |
| 56 | 53.77 | 60.46 | 68.93 | 54.50 | 60.42 | 69.71 | 53.90 |
| 63 | 45.77 | 70.41 | 80.15 | 63.55 | 70.47 | 81.10 | 62.94 |

The bias bench steps through all 64 codes at each corner and temperature. It reads gm at codes 0 and 63 against gm at the nominal code, and the largest and least change of gm from one code to the next. The tool sizes the range from its coverage of the corners (section Sizing). The sign-off rows `trim_least` and `trim_greatest` hold gm at code 0 at 0.65 or less and at code 63 at 1.52 or more of gm at the nominal code, a little inside the predicted span, and the run met both at every point.

| row | limit | predicted | measured |
|---|---|---|---|
| `trim_least`, gm at code 0 over gm at the nominal code | at most 0.65 | 0.625 to 0.635 | 0.621 to 0.634 |
| `trim_greatest`, gm at code 63 over gm at the nominal code | at least 1.52 | 1.566 to 1.602 | 1.573 to 1.610 |
| `trim_step`, largest change from one code to the next | at most 3 % | 2.44 to 2.77 % | 2.51 to 2.72 % |
| `trim_monotonic`, least change from one code to the next | at least 0.1 % | 0.81 to 0.91 % | 0.82 to 0.91 % |

### Code arithmetic

`bias.code_for` turns a relative error of gm at the nominal code, gm measured over gm wanted less 1, into the code that brings gm back. gm goes as R to the power -0.953, the exponent that the tool finds from its own gm(R) of the sized core. The wanted string is the nominal string times (1 + error) to the power 1/0.953, and the code moves from 39 by the difference from the nominal string in least segments, rounded. An error of +5 % gives code 36, -5 % gives 42, +10 % gives 32 and -10 % gives 45. The codes reach errors from -37.4 % (code 63) to +59.3 % (code 0). A code outside 0 to 63 raises `SpecificationError` naming the error and the code it would need, and is never clipped to the range.

Against the 44.43 uS wanted, the measured gm at the nominal code in the table above needs code 29 at ss_rclow and code 46 at ff_rchigh. The block chooses its code from ω0 of the whole filter, and in the same run it chose code 20 at ss_rclow and 51 at ff_rchigh (Lowpass block gmc_lpf).

The passive corner moves the capacitors as well as the string, so the trim must reach the gm that puts gm/C back on its tt value. At 27 C the prediction and the cap_mim_m3_1 table put that gm at 0.774 of the corner's gm at the nominal code at ss_rclow and at 1.248 at ff_rchigh, the least and the greatest of the five corners. `tests/test_bias.py::test_trim_covers_the_passive_spread` requires this gm, moved 3 sigma of the spread of f0 either way, to lie strictly between the predicted ratios at codes 0 and 63 at every corner, and `test_passive_crossings_need_the_most_trim` requires ss_rclow to need the least and ff_rchigh the greatest.

`tests/test_bias.py` holds `code_for` to the nominal code at zero error, to the sign of the change, to exact shifts of 1 to 5 codes, to codes 0 and 63 a hundredth of a code inside the range's ends, and to a refusal a hundredth of a code past them.

## Start-up

`benches/startup.sp` runs three copies of `bias_gm`, each loaded by both OTAs as followers at VCM. One runs from a steady supply, one from a supply ramp of 1 us and one from a ramp of 1 ms. Each copy takes its trim bits from logic on its own supply, so the bits rise with its ramp as they do in the product. The bench compares the core current of each ramped copy with the steady copy's 100 us after its ramp ends. It also reads the current of MU, MH and MIP in the steady copy through copies of them at their operating points. The plan asks for the ramps at ss and -40 C and at ff and 85 C, and sign-off runs them at all 15 points.

Every start-up row runs at the nominal code 39 and at codes 2 and 61, the ends of what the factory trim may choose on mismatch at the passive crossings (the row `trim_code_mismatch_passive` of Lowpass block gmc_lpf). The code sets the core current, which at tt and 27 C read 0.386 uA at code 2, 0.630 uA at code 39 and 1.002 uA at code 61 in the run named below.

The measured figures of this section come from the sign-off run made on 25 December 2026, started at 15:43 and ended at 15:59 UTC (`signoff run signoff/gmc_lpf.toml`, SIGNOFF PASS). Each row held at all 45 points of the five corners, three temperatures and three codes.

| row | figure | limit | measured |
|---|---|---|---|
| `startup_fast` | core current 100 us after a 1 us ramp, over the steady copy's | 0.99 to 1.01 | 0.99715 to 1.00126, the furthest at ss, -40 C and code 39 |
| `startup_slow` | core current 100 us after a 1 ms ramp, over the steady copy's | 0.99 to 1.01 | 1.0000 at every point, within 2.6e-7 |
| `startup_current` | current of MU, MH and MIP once the core runs, over the core current | at most 0.01 | 2.7e-6 to 1.45e-3, the highest at ff_rchigh, 85 C and code 2 |
| `divider_range` | greatest excursion of the VCM divider's nodes past either rail of their copy's supply, over the three copies and the whole run | at most 0.1 V | 0 V at every point |

The planted fault `startup_pull_off` ties the gate of MU to vss, so the pull device never conducts. Sign-off builds the patched copy and runs the start-up rows on it. In the same run `startup_fast` caught it at 24 of the 45 points, the furthest with -1.6e-6 at ff, -40 C and code 39. At the other 21 points the core came within the row without the pull device.

Before the trim bits followed the ramps, the row read 0.99538 to 1.00054 at code 39, the furthest at ss_rclow and -40 C. The margin of the start-up over the ramp speed and the wiring is thin, as finding R19 of the shared design review reports.

### Divider range

The VCM divider is a string of res_xhigh_po units. The shared design review reports (finding R27) that the kit's model gives the body of such a unit a negative resistance above about 7 V per um of length, so a ramp in which one numerical excursion reaches that field can leave the divider, and the core with it, in a solution that is not physical. For each copy the start-up bench prints the divider output vce when that copy is measured (`vce_run_v`, `vce_fast_v`, `vce_slow_v`) and the greatest excursion of the divider's inner nodes past either rail of the copy's own supply over the whole run, negative while every node stays inside. The row `divider_range` holds the greatest of the three copies at 0.1 V or less, so that a run in such a solution fails on that row instead of passing or failing the start-up rows as a part. Both ramped copies start from 0 V on every node and rail, so their excursion reads 0 V, while the steady copy reads -70.6 mV, one unit of the divider inside each rail. vce read 0.7764 to 0.7767 V in every copy at every point of the run.

The bench lists the divider's nodes by their schematic names, and `tests/test_startup_bench.py` holds that list to the divider of the sizes. After extraction the nodes carry those names through the labels of the layout (section Layout). A node that ngspice cannot find leaves its copy's figure and `divider_excursion_v` unprinted, so the row fails as not measured. The same test runs the bench on stand-ins of resistors and controlled sources whose divider nodes are moved past a rail of one copy by known amounts. It reads the steady copy at one unit inside the rails, 0.11 V as 0.11 V, and the greatest of 0.15 and 0.25 V in both orders, above and below a rail and across copies.

### The case of OTA2's tail at 9 fingers

A random change of the sizes file put OTA2's tail at 9 fingers instead of 18, and the start-up bench then read 11.09 times the steady current after the fast ramp at ss and -40 C (finding R27 of the shared design review). The change was run again on 25 December 2026 outside CI, in copies of the tree with that one change, built again by `make schematics netlists layout`, extracted by `signoff run signoff/gmc_lpf.toml --only drc,lvs,pex` and run by `signoff sim signoff/gmc_lpf.toml`.

| run, ended | views and bench | points | `startup_fast` | divider excursion | vce of the fast copy at 101 us |
|---|---|---|---|---|---|
| 15:42 UTC | the views and start-up bench as they were before this change, at code 39, with the divider measurement added to the end of the bench's control block and the nodes named as the extraction names them | ss, -40 C | 11.089 | 5.84e8 V, in the fast copy | 2091 V |
| 16:04 UTC | the views and bench of this change | the five corners at -40, 27 and 85 C, codes 2, 39 and 61 | 0.99878 to 1.00076 | 0 V at every point | 0.7764 to 0.7767 V |

The first run repeats the finding, and `divider_range` reads 5.84e8 V on it against its limit of 0.1 V. In the second run the solution did not appear. The labels and the trim bits of this change alter the order in which ngspice solves, and three controlled sources added to the first run's deck, which change no node of the cells, removed it as well (`startup_fast` 1.0001). Whether a run lands in it depends on the solver's path, and the row fails such a run wherever it appears.

## Tracking over temperature

The trim is a factory trim, chosen at 27 C and held over temperature. The string is res_high_po alone, whose temperature coefficient ngspice applies. In the same run at tt, the string moved by -2.4 % at -40 C and +2.9 % at 85 C against 27 C, while gm·R of the core device rose from 1.094 through 1.107 to 1.116. The two nearly cancel, so gm of OTA1 moves far less than the resistor.

The bias bench reads gm of OTA1 at the nominal code at -40 and 85 C over its value at 27 C, changing the temperature with `option temp` inside its control block. The shared design review reports that its reviewer checked such a change against a fresh run at the new temperature and found the two to match. This document takes that from the review. The row `gm1_drift` holds the ratio within 0.95 to 1.05, and every point met it.

| corner | -40 C, predicted | -40 C, measured | 85 C, predicted | 85 C, measured |
|---|---|---|---|---|
| tt | 0.9916 | 0.9956 | 0.9916 | 0.9905 |
| ss | 0.9870 | 0.9925 | 0.9927 | 0.9902 |
| ff | 0.9943 | 0.9967 | 0.9928 | 0.9940 |
| ss_rclow | 0.9933 | 0.9958 | 0.9924 | 0.9888 |
| ff_rchigh | 0.9918 | 0.9946 | 0.9957 | 0.9953 |

The drift of f0 also holds the capacitors, to which ngspice applies no temperature coefficient, and the Q of the filter. The block's `ac` rows at -40 and 85 C measure it, and f-3dB moved -0.3 to -1.1 % at -40 C and -0.5 to -1.0 % at 85 C against 27 C after the 27 C trim (Lowpass block gmc_lpf).

## Tail ratio

Threshold mismatch between the two tails sets the ratio of the OTAs' gm in weak inversion. The tool sizes the tails of both OTAs for it (Transconductor cells, section Sizing), and predicts a sigma of the ratio of 1.13 % against its budget of 4 % over 3.5. The bias bench reads the ratio of OTA2's tail current to OTA1's, and the row `tail_ratio` holds it within 1.92 to 2.08 on 30 samples of mismatch at tt and 27 C with fixed seeds. In the same run the samples gave 1.9660 to 2.0361, with a sample sigma of 0.94 % of 2.

The same samples gave gm of OTA1 at the nominal code from 39.30 to 51.31 uS. The code arithmetic gives codes 46 and 29 for them, inside the range. Under mismatch each copy of the core device in the bias bench draws its own mismatch, so the bench's core current, string and gm·R hold only at the corners and are not given for the samples.

## Shared reference

The section Bias and trim of the zarif-sizer architecture gives each `vbn` its own reference diode, matched in drain voltage to the tail it feeds. `bias_gm` departs from the plan there and has one reference for both OTAs. A separate reference for each `vbn` needs its own pfet copy of the core current, and the mismatch of those copies adds to the tail ratio. In schematic-level prototype runs made while the bias was sized, which the project does not keep, separate copies added about 1.3 to 1.9 % sigma to the ratio, more than the 1.13 % that the tool predicts for the tails alone. With one reference both tails copy the same gate voltage, and the ratio is set by the tails alone. The reference still sees its tail's drain voltage at every corner, which is what the plan asks of it.

## Schematic

`make schematics` draws `schematics/bias_gm.sch` from the sizes, placed by function with a title over each group. The pfet mirror and its copies MP1 to MP4 form a row under vdd. Under them stand the cascodes over the core devices they feed, MC1 over MN1 and MC2 over MN2, MV under MP3, and MRC over MR under MP4. The string hangs from the source of MN2 in one column down to vss, with each trim switch beside the segment it shorts. The isolation resistors and the VCM divider take the next two columns, and the start-up latch stands apart on the right. `tests/test_emit.py` reads the placement back and checks each of these relations, with a case for each that a moved group fails.

## Layout

`layout/bias_cell.py` plans the rows, and `layout/drawing.py` places and wires them as it does the transconductor cells (Transconductor cells, section Layout). Neighbouring bars in series meet at the same end and are joined there in met1, and a node that joins only two bars stays on its row. Such a node carries a met1 label with its schematic name on its join, so that the extracted netlist names it as the schematic does, and the start-up bench probes the divider's inner nodes by those names (section Start-up). From the bottom up the rows are these.

1. The VCM divider, RD1 to RD17 in series.
2. The string, RF1 to RF6 and the segments from bit 5 down to bit 0, followed by RI1 and RI2.
3. The trim switches MS0 to MS5, beside the string.
4. The reference MR, with a one-finger dummy at each end.
5. The pair replica MRC, with a dummy at each end.
6. MV, MU, MH, MIN and MCQ.
7. The core, MN1 in the middle with half of MN2 on each side and a dummy at each end, so that both devices share one centre.
8. The cascodes, MC1 and MC2 placed the same way.
9. In the well, MP3 and then the mirror, MP1 and MP2 interdigitated finger by finger with a dummy at each end.
10. MP4 and MQ.
11. MIP and MCZ.

Dummies have every terminal on the rail of their row. A substrate tap runs under the lowest row and between every two neighbouring rows outside the well, and a well tap runs between the pfet rows and above the top one. In the run the cell passed drc, lvs (62 devices and 10 ports) and pex with 910.2 fF of wiring, and covers 16903 um². Before the trim string was lengthened for the spread of f0, the cell held 60 devices and 902.8 fF of wiring in the same outline, since the string row still fits in the width that the other rows set.

## Predicted and measured figures

The table sums up the bias bench in the run against the prediction, each over the five corners and three temperatures. Point by point, the measured figure lies within -0.5 to +1.1 % of the prediction for the core current, -1.5 to +0.2 % for the string, -1.9 to +0.5 % for gm·R and -1.0 to +1.3 % for gm of OTA1.

| figure | predicted | measured |
|---|---|---|
| core current (uA) | 0.478 to 0.824 | 0.477 to 0.833 |
| string at the nominal code (kOhm) | 61.68 to 87.34 | 61.43 to 86.41 |
| gm·R of the core device | 1.084 to 1.147 | 1.087 to 1.125 |
| gm of OTA1 at the nominal code (uS) | 39.63 to 50.74 | 39.41 to 51.19 |
| gm of OTA2 at the nominal code (uS) | 79.27 to 101.5 | 78.81 to 102.4 |

Every row of the bias met its limit at every point, and the trim, start-up, temperature and tail ratio figures are in their sections above. The bias bench reads 5.40 to 9.48 uA from vdd for the whole cell, the divider and the latch included, as it did before the string was lengthened, since the string at the nominal code is the same.

The ota bench takes both tails from `bias_gm` at the nominal code, and its stretch row `ota_gm1` holds gm of OTA1 within 37.7 to 51.1 uS. It missed at ss_rclow and 27 C, 0.1 uS above the limit, because the passive corner moves the string and the bias follows it, as designed. The factory trim of the filter brings gm back, and every bench of the block trims it. `tests/test_bias.py` compares gm·R and the core current at the nominal code at tt and 27 C with an ngspice operating point of the schematic netlist, within 5 %.
