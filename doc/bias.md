# Constant-gm bias

`bias_gm` sets the tail currents of `ota_gm1` and `ota_gm2` so that the transconductance of their input devices is fixed by a resistor. It is a beta-multiplier core whose resistor is trimmed with six bits, one reference that copies the core current into a replica of OTA1's tail, and a start-up latch that draws no current once the core runs. The plan it follows is the section Bias and trim of the zarif-sizer architecture.

The measured figures in this document come from the sign-off run on the final views, made on 25 December 2026 and ended at 18:43 UTC (`signoff run signoff/gmc_lpf.toml`, SIGNOFF PASS with 35 of 35 spec rows and 5 of 5 faults caught), except where a section names another run. That run ran the benches on the extracted cells, with the wiring capacitance extracted and no wire resistance, at the five corners tt, ss, ff, ss_rclow and ff_rchigh and at -40, 27 and 85 C.

## Design

### Core

The core device MN1 has two fingers of the input pair's size, W 4 um and L 1.5 um, so it runs at the current density of the input devices. MN2 is K = 8 times wider and carries the same current, with the trimmed resistor string between its source s and vss. MN1 has its drain on a and its gate on x, the drain of its cascode. The pfet_01v8_lvt mirror keeps the two currents equal. MP2 is the diode on y, and MP1 copies its current into x. The cascodes MC1 and MC2 are in the same ratio as MN1 and MN2 and share the gate vc, so both core devices see the same drain voltage. The diode MV sets vc from the current of MP3, a further copy of the mirror.

The loop settles where the drop across the string equals the difference of the two core devices' gate voltages. gm·R of the core device then depends on K and the inversion level alone. It is 2(1 - 1/√K) = 1.293 in strong inversion and ln K = 2.079 in weak inversion, and the core runs between the two. The tool predicts gm·R between the two at every corner and temperature (section Predicted and measured figures). The input devices run at the core device's current density, so their gm follows 1/R of the string.

### Reference

MP4 has one pfet finger for each finger of OTA1's input pair, eight against the diode's two, so it carries four times the core current. That is the tail current that puts OTA1's pair at the core device's current density. It flows into MR, a replica of OTA1's tail, which is diode-connected through MRC. MRC is a replica of the whole input pair with its gate at vce. vce comes from a divider of 6 equal res_xhigh_po_0p35 units, 2 above vce and 4 below, which gives 0.800 V, the nearest the divider comes to VCM = 0.795 V. MR's drain therefore sits where a tail's drain sits in the OTA, one pair Vgs below the common mode, and the tails copy the reference without a drain-voltage error at every corner. The prediction puts the reference's drain between 5.7 mV below and 3.1 mV above the tails' at every corner and temperature.

The gate node vbn reaches the ports through the isolation resistors RI1 and RI2. They carry no DC current, so the tails of both OTAs sit at the reference's gate voltage. OTA2's tail has twice the fingers of OTA1's and carries twice its current.

### Trim

The string runs from s through the fixed pieces and then through the segments of bit 5 down to bit 0 to vss. The segment of bit k holds 2^k least segments, and the switch MSk across it has trim[k] on its gate. A bit at vdd shorts its segment, so R falls and gm rises as the code rises. Code 0 leaves every segment in the string, and code 63 leaves the fixed pieces and six closed switches. The nominal code is 39, where the string is 71.26 kOhm at tt and 27 C. The least segment is 1193 Ohm, and over the codes the string spans 0.602 to 1.645 of its nominal value.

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
| MN2 | wide core device, K = 8 | nfet_01v8_lvt | 4 | 1.5 | 16 |
| MC1 | cascode of MN1 | nfet_01v8_lvt | 4 | 1.5 | 2 |
| MC2 | cascode of MN2 | nfet_01v8_lvt | 4 | 1.5 | 16 |
| MV | diode that sets the cascode gate vc | nfet_01v8_lvt | 4 | 4 | 1 |
| MP2 | mirror diode on y | pfet_01v8_lvt | 2 | 4 | 2 |
| MP1 | mirror copy into x | pfet_01v8_lvt | 2 | 4 | 2 |
| MP3 | feed of MV | pfet_01v8_lvt | 2 | 4 | 6 |
| MP4 | feed of the reference | pfet_01v8_lvt | 2 | 4 | 8 |
| MR | reference, replica of OTA1's tail | nfet_01v8_lvt | 4 | 4 | 9 |
| MRC | replica of OTA1's input pair, gate at vce | nfet_01v8_lvt | 4 | 1.5 | 8 |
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
| RF1 to RF6 | fixed part of the string | res_high_po_1p41 | 1.41 | five of 34 and one of 5.42 | 42.07 kOhm |
| RB5_1 to RB5_5 | segment of bit 5 | res_high_po_1p41 | 1.41 | 31.96 each | 38.19 kOhm |
| RB4_1 to RB4_3 | segment of bit 4 | res_high_po_1p41 | 1.41 | 26.43 each | 19.09 kOhm |
| RB3_1, RB3_2 | segment of bit 3 | res_high_po_1p41 | 1.41 | 19.52 each | 9.55 kOhm |
| RB2_1 | segment of bit 2 | res_high_po_1p41 | 1.41 | 19.52 | 4.77 kOhm |
| RB1_1 | segment of bit 1 | res_high_po_1p41 | 1.41 | 9.16 | 2.39 kOhm |
| RB0_1 | segment of bit 0 | res_high_po_1p41 | 1.41 | 3.98 | 1195 Ohm |
| RD1 to RD6 | VCM divider, 2 units above vce and 4 below | res_xhigh_po_0p35 | 0.35 | 40 each | |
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
| gm at code 0 at most 0.63 and gm at code 63 at least 1.56 of gm at the nominal code | every corner and temperature | the span, widened past the coverage where either ratio misses |

The tool takes the divider of 6 to 18 units whose ratio lies nearest VCM. It then tries K = 2, 4 and 8. For each K it takes the pfet mirror length from the longest down and the feed of MV from one finger up, finds the string that gives OTA1 its gm at tt and 27 C, and keeps the first that meets both drain-voltage budgets. Both are checked with the core solved at every corner and temperature, the string moved by its passive corner and temperature. Of these it keeps the K whose gm drifts least over temperature at the nominal code, which gives K = 8, a mirror length of 4 um and a six-finger feed of MV.

The trim is then sized on that core, from the spread of f0 that threshold mismatch leaves before the trim (section Spread of f0 before the trim). At each corner the tool takes the gm of OTA1 that puts gm/C back on its value at tt, with the capacitance of the corner from the cap_mim_m3_1 table, and moves it by 3 sigma of that spread either way. It finds the string that gives each of these gm at the corner's process, and divides it by the corner's passive factor to get the string as drawn. The greatest of these strings over the corners sets code 2 and the least sets code 61, each half a code further in, because the rounding of the nominal code moves the whole ladder by up to half a code. Where gm at code 0 or at code 63 then misses its ratio budget at any corner and temperature, the tool moves that end of the span out by the ratio's shortfall, taken through the exponent of gm against R, and sizes the ladder again, for up to eight rounds. The exponent of gm against R comes from gm at the two ends at tt and 27 C. The switch takes the fewest fingers that meet its budget at every corner and temperature, against the least segment moved by its passive corner and temperature, which gives four. The nominal code is the one whose string lies nearest the nominal resistance, and the pieces are cut to at most 34 um, with the fixed part taking up what the rounding of the pieces leaves. `bias.verify` checks the trim budgets, the code ratios among them, at all 64 codes and the core devices' drain voltage at the nominal code, on the prediction at every corner and temperature, and `zarif-sizer size` stops and writes nothing when one is missed.

The prediction puts the core devices' drain at 88.5 mV at the lowest, at ff_rchigh and -40 C. The closed switch comes closest to its budget at ss_rclow and 85 C, where it has 183 Ohm against a least segment of 1051 Ohm, 17.4 %.

The table gives the codes that the prediction needs at 27 C for a part 3 sigma fast and one 3 sigma slow, from `[bias_gm.coverage]` of `design/gmc_lpf.predicted.toml`. The passive crossings need the codes furthest out. The ratio budget widened the range past the coverage at both ends, so even there more than the two spare codes remain.

| corner | part 3 sigma fast | part 3 sigma slow |
|---|---|---|
| tt | 30.0 | 47.0 |
| ss | 31.1 | 47.6 |
| ff | 28.9 | 46.2 |
| ss_rclow | 8.2 | 30.8 |
| ff_rchigh | 44.3 | 57.8 |

`tests/test_bias.py` holds the coverage budget with a case just met and just missed at each end, and names the corner that misses with the failing corner listed first and last. `test_a_wider_ratio_budget_widens_the_range` sizes the bias again with the ratio budget moved to 0.62 and 1.6 and requires a longer least segment.

## Spread of f0 before the trim

Threshold mismatch moves gm of both OTAs before the trim, and the trim must take that out at every corner. The kit's mismatch of nfet_01v8_lvt and pfet_01v8_lvt is a threshold shift alone, with a sigma of 5.456 mV um and 10.89 mV um over the square root of the gate area. `tests/test_transconductor.py` reads both coefficients from the kit's model cards. For each device whose threshold reaches gm, the tool moves that threshold 1 mV either way in its solve of the core, the reference and both OTAs at tt, 27 C and the nominal code. It takes the change of ln f0, with f0 as the square root of gm1 gm2, as the device's sensitivity, and multiplies it by the device's threshold sigma. The shares add in quadrature. `[bias_gm.mismatch]` of `design/gmc_lpf.predicted.toml` holds them.

| device | role | gate area (um²) | threshold sigma (mV) | sensitivity of ln f0 (1/V) | share of sigma of f0 |
|---|---|---|---|---|---|
| MP2 | mirror diode on y | 16 | 2.72 | 11.61 | 3.16 % |
| MN1 | core device | 12 | 1.58 | 11.23 | 1.77 % |
| MP1 | mirror copy into x | 16 | 2.72 | -4.24 | 1.15 % |
| MP4 | feed of the reference | 64 | 1.36 | -7.51 | 1.02 % |
| M4 of `ota_gm1` | output side of the mirror | 6 | 4.45 | -2.30 | 1.02 % |
| M3 of `ota_gm1` | mirror diode | 6 | 4.45 | 2.26 | 1.01 % |
| MR | reference | 144 | 0.45 | 17.47 | 0.79 % |
| M4 of `ota_gm2` | output side of the mirror | 12 | 3.14 | -2.30 | 0.72 % |
| M3 of `ota_gm2` | mirror diode | 12 | 3.14 | 2.26 | 0.71 % |
| MN2 | wide core device | 96 | 0.56 | -11.25 | 0.63 % |
| M5 of `ota_gm1` | tail | 144 | 0.45 | -8.75 | 0.40 % |
| M5 of `ota_gm2` | tail | 288 | 0.32 | -8.75 | 0.28 % |
| MRC | pair replica | 48 | 0.79 | 0.12 | 0.01 % |
| all | | | | | 4.45 % |

The core's pfet mirror and MN1 set most of the spread. MP2 counts twice, since its gate voltage sets both the copy into MN1 and the copy into the reference. The input pairs are left out, because a threshold step there only shares the tail current unequally and moves the summed gm in the second order, and so are the cascodes, MV and MP3, which set drain voltages alone.

`tests/test_bias.py` holds the sensitivities of MP2 and MN1 within 10 % of an ngspice run of the schematic netlists in which the device's gate is moved 1 mV either way by a voltage source. The test's decks, run on the schematic netlists of the sign-off run's inputs with the OTA inputs at VCM and ended at 18:59 UTC on 25 December 2026, gave 11.57 and 11.01 per volt. The sign-off run measured the spread on its 30 mismatch samples at tt. The bias bench read gm of OTA1 and OTA2 at the nominal code, with a sample sigma of ln sqrt(gm1 gm2) of 4.45 % against the 4.45 % predicted, 4.87 % for gm1 against 5.04 % and 4.47 % for gm2 against 4.58 %. The block's own samples, taken back through the code arithmetic from the code that each trim chose at 27 C, spread gm by 4.10 % at tt, 4.35 % at ss_rclow and 3.75 % at ff_rchigh. The tool's figure is the larger by 2.5 to 19 %, so the span is sized on the safe side.

A span that covers this spread is cheaper than a spread small enough for the span of the plan. The devices of the two OTAs leave 1.82 % by themselves, so bringing the sigma of f0 to 3 % would take about three times the gate area in the pfet mirror, the feed of the reference, the reference and the core devices. The trim string grows instead.

## Trim

The table gives the string at tt and 27 C from `bias.string_resistance`, and gm of OTA1 through the bias at 27 C, predicted by `bias.operate` and measured by `benches/bias.sp` on the extracted cells in that run. The bias bench prints gm at codes 0, 8, 16, 24, 32, 40, 48, 56 and 63 as `gm_code{N}_us` in its run log, and gm at the nominal code as `gm1_us`.

| code | string at tt, 27 C (kOhm) | predicted at tt (uS) | predicted at ss_rclow (uS) | predicted at ff_rchigh (uS) | measured at tt (uS) | measured at ss_rclow (uS) | measured at ff_rchigh (uS) |
|---|---|---|---|---|---|---|---|
| 0 | 117.26 | 27.65 | 31.71 | 24.85 | 27.66 | 31.95 | 24.68 |
| 8 | 107.85 | 29.94 | 34.33 | 26.92 | 29.96 | 34.60 | 26.73 |
| 16 | 98.30 | 32.71 | 37.53 | 29.38 | 32.73 | 37.80 | 29.20 |
| 24 | 88.89 | 36.02 | 41.27 | 32.34 | 36.02 | 41.59 | 32.13 |
| 32 | 79.20 | 40.19 | 46.05 | 36.09 | 40.19 | 46.41 | 35.84 |
| 39 | 71.26 | 44.43 | 50.84 | 39.90 | 44.44 | 51.25 | 39.65 |
| 40 | 69.79 | 45.31 | 51.89 | 40.67 | 45.31 | 52.28 | 40.40 |
| 48 | 60.25 | 52.02 | 59.51 | 46.75 | 52.05 | 60.00 | 46.41 |
| 56 | 50.84 | 60.99 | 69.68 | 54.82 | 61.02 | 70.23 | 54.46 |
| 63 | 42.90 | 71.37 | 81.26 | 64.35 | 71.51 | 82.02 | 63.96 |

The bias bench steps through all 64 codes at each corner and temperature. It reads gm at codes 0 and 63 against gm at the nominal code, and the largest and least change of gm from one code to the next. The sign-off rows `trim_least` and `trim_greatest` hold gm at code 0 at 0.65 or less and at code 63 at 1.52 or more of gm at the nominal code. A range sized from the coverage of the corners alone missed both rows in sign-off after the device tables were re-gridded, since the extracted ratios came out short of the predicted ones. The tool therefore also sizes the range to a budget on these ratios that keeps room inside the rows' limits (section Sizing), and the run met both rows at every point.

| row | limit | predicted | measured |
|---|---|---|---|
| `trim_least`, gm at code 0 over gm at the nominal code | at most 0.65 | 0.613 to 0.630 | 0.613 to 0.628 |
| `trim_greatest`, gm at code 63 over gm at the nominal code | at least 1.52 | 1.583 to 1.638 | 1.586 to 1.638 |
| `trim_step`, largest change from one code to the next | at most 3 % | 2.65 to 2.88 % | 2.61 to 2.77 % |
| `trim_monotonic`, least change from one code to the next | at least 0.1 % | 0.80 to 0.93 % | 0.83 to 0.93 % |

### Code arithmetic

`bias.code_for` turns a relative error of gm at the nominal code, gm measured over gm wanted less 1, into the code that brings gm back. gm goes as R to the power -0.944, the exponent that the tool finds from its own gm(R) of the sized core. The wanted string is the nominal string times (1 + error) to the power 1/0.944, and the code moves from 39 by the difference from the nominal string in least segments, rounded. An error of +5 % gives code 36, -5 % gives 42, +10 % gives 33 and -10 % gives 45. The codes reach errors from -38.5 % (code 63) to +60.8 % (code 0). A code outside 0 to 63 raises `SpecificationError` naming the error and the code it would need, and is never clipped to the range.

Against the 44.43 uS wanted, the measured gm at the nominal code in the table above needs code 29 at ss_rclow and code 46 at ff_rchigh. The block chooses its code from ω0 of the whole filter, and in the same run it chose code 20 at ss_rclow and 51 at ff_rchigh (Lowpass block gmc_lpf).

The passive corner moves the capacitors as well as the string, so the trim must reach the gm that puts gm/C back on its tt value. At 27 C the prediction and the cap_mim_m3_1 table put that gm at 0.773 of the corner's gm at the nominal code at ss_rclow and at 1.249 at ff_rchigh, the least and the greatest of the five corners. `tests/test_bias.py::test_trim_covers_the_passive_spread` requires this gm, moved 3 sigma of the spread of f0 either way, to lie strictly between the predicted ratios at codes 0 and 63 at every corner, and `test_passive_crossings_need_the_most_trim` requires ss_rclow to need the least and ff_rchigh the greatest.

`tests/test_bias.py` holds `code_for` to the nominal code at zero error, to the sign of the change, to exact shifts of 1 to 5 codes, to codes 0 and 63 a hundredth of a code inside the range's ends, and to a refusal a hundredth of a code past them.

## Start-up

`benches/startup.sp` runs three copies of `bias_gm`, each loaded by both OTAs as followers at VCM. One runs from a steady supply, one from a supply ramp of 1 us and one from a ramp of 1 ms. Each copy takes its trim bits from logic on its own supply, so the bits rise with its ramp as they do in the product. The bench compares the core current of each ramped copy with the steady copy's 100 us after its ramp ends. It also reads the current of MU, MH and MIP in the steady copy through copies of them at their operating points. The plan asks for the ramps at ss and -40 C and at ff and 85 C, and sign-off runs them at all 15 points.

The bench integrates with Gear's method (`.option method=gear`). Under the trapezoidal rule the core drain node of a started copy toggles by microvolts from one step to the next, and the ratio reads that as a core current above or below the steady copy's. The 18:43 run's deck at ss_rclow, code 2 and -40 C, run again without the option and ended at 18:55 UTC on 25 December 2026, read `startup_fast` 1.0201 and failed the row.

Every start-up row runs at the nominal code 39 and at codes 2 and 61, the ends of what the factory trim may choose on mismatch at the passive crossings (the row `trim_code_mismatch_passive` of Lowpass block gmc_lpf). The code sets the core current, which at tt and 27 C read 0.596 uA at code 2, 0.989 uA at code 39 and 1.616 uA at code 61 in the run.

The table gives the figures of the sign-off run ended at 18:43 UTC on 25 December 2026, the run named at the top. Each row held at all 45 points of the five corners, three temperatures and three codes.

| row | figure | limit | measured |
|---|---|---|---|
| `startup_fast` | core current 100 us after a 1 us ramp, over the steady copy's | 0.99 to 1.01 | 1.0000000000 at every point, as the bench prints it |
| `startup_slow` | core current 100 us after a 1 ms ramp, over the steady copy's | 0.99 to 1.01 | 1.0000000000 at every point |
| `startup_current` | current of MU, MH and MIP once the core runs, over the core current | at most 0.01 | 1.6e-6 to 9.5e-4, the highest at ff_rchigh, 85 C and code 2 |
| `divider_range` | greatest excursion of the VCM divider's nodes past either rail of their copy's supply, over the three copies and the whole run | at most 0.1 V | 0 V at every point |

The planted fault `startup_pull_off` ties the gate of MU to vss, so the pull device never conducts. Sign-off builds the patched copy and runs the start-up rows on it. In the same run `startup_fast` caught it at 21 of the 45 points, the furthest with -1.2e-7 at ff_rchigh, -40 C and code 2. At the other 24 points the core came within the row without the pull device.

### Divider range

The VCM divider is a string of res_xhigh_po units. The shared design review reports (finding R27) that the kit's model gives the body of such a unit a negative resistance above about 7 V per um of length, so a ramp in which one numerical excursion reaches that field can leave the divider, and the core with it, in a solution that is not physical. For each copy the start-up bench prints the divider output vce when that copy is measured (`vce_run_v`, `vce_fast_v`, `vce_slow_v`) and the greatest excursion of the divider's inner nodes past either rail of the copy's own supply over the whole run, negative while every node stays inside. The row `divider_range` holds the greatest of the three copies at 0.1 V or less, so that a run in such a solution fails on that row instead of passing or failing the start-up rows as a part. Both ramped copies start from 0 V on every node and rail, so their excursion reads 0 V, while the steady copy reads -199.9 mV, one unit of the divider inside each rail. vce read 0.8001 V in every copy at every point of the run.

The bench lists the divider's nodes by their schematic names, d1, vce, d3, d4 and d5, and `tests/test_startup_bench.py` holds that list to the divider of the sizes. After extraction the nodes carry those names through the labels of the layout (section Layout). A node that ngspice cannot find leaves its copy's figure and `divider_excursion_v` unprinted, so the row fails as not measured. The same test runs the bench on stand-ins of resistors and controlled sources whose divider nodes are moved past a rail of one copy by known amounts. It reads the steady copy at one unit inside the rails, 0.11 V as 0.11 V, and the greatest of 0.15 and 0.25 V in both orders, above and below a rail and across copies.

### The case of OTA2's tail at 9 fingers

On the former design, with K = 4 and a divider of 6 units above vce and 11 below, a random change of the sizes file put OTA2's tail at 9 fingers instead of 18, and the start-up bench then read 11.09 times the steady current after the fast ramp at ss and -40 C (finding R27 of the shared design review). The change was run again on that design on 25 December 2026 outside CI, under the trapezoidal rule, and the present design has not been run with it. A run ended at 15:42 UTC, on the earlier views and bench with only the divider measurement added, repeated it at ss, -40 C and code 39. `startup_fast` read 11.089, the fast copy's divider nodes reached 5.84e8 V past a rail and its vce read 2091 V at 101 us. A run ended at 16:04 UTC, on views with the divider's labels and a bench with the trim bits on the ramps, read 0.99878 to 1.00076 at all 45 points with no excursion. Three controlled sources added to the first deck, which change no node of the cells, also removed the solution (`startup_fast` 1.0001). Whether a run lands in it depends on the solver's path, and `divider_range` fails such a run wherever it appears.

## Tracking over temperature

The trim is a factory trim, chosen at 27 C and held over temperature. The string is res_high_po alone, whose temperature coefficient ngspice applies. In the run at tt, the string moved by -2.5 % at -40 C and +3.0 % at 85 C against 27 C, while gm·R of the core device rose from 1.586 through 1.601 to 1.616. The two nearly cancel, so gm of OTA1 moves far less than the resistor.

The bias bench reads gm of OTA1 at the nominal code at -40 and 85 C over its value at 27 C, changing the temperature with `option temp` inside its control block. The shared design review reports that its reviewer checked such a change against a fresh run at the new temperature and found the two to match. This document takes that from the review. The row `gm1_drift` holds the ratio within 0.95 to 1.05, and every point met it.

| corner | -40 C, predicted | -40 C, measured | 85 C, predicted | 85 C, measured |
|---|---|---|---|---|
| tt | 0.9982 | 0.9981 | 0.9897 | 0.9906 |
| ss | 0.9970 | 0.9959 | 0.9906 | 0.9903 |
| ff | 0.9983 | 0.9986 | 0.9931 | 0.9935 |
| ss_rclow | 1.0007 | 1.0005 | 0.9883 | 0.9884 |
| ff_rchigh | 0.9964 | 0.9954 | 0.9958 | 0.9952 |

The drift of f0 also holds the capacitors, to which ngspice applies no temperature coefficient, and the Q of the filter. The block's `ac` rows at -40 and 85 C measure it, and f-3dB moved -0.86 to +0.01 % at -40 C and -0.58 to -0.98 % at 85 C against 27 C after the 27 C trim (Lowpass block gmc_lpf).

## Tail ratio

Threshold mismatch between the two tails sets the ratio of the OTAs' gm in weak inversion. The tool sizes the tails of both OTAs for it (Transconductor cells, section Sizing), and predicts a sigma of the ratio of 1.12 % against its budget of 4 % over 3.5. The bias bench reads the ratio of OTA2's tail current to OTA1's, and the row `tail_ratio` holds it within 1.92 to 2.08 on 30 samples of mismatch at tt and 27 C with fixed seeds. In the run the samples gave 1.9529 to 2.0650, with a sample sigma of 1.14 % of 2.

The same samples gave gm of OTA1 at the nominal code from 40.46 to 50.82 uS. The code arithmetic gives codes 45 and 30 for them, inside the range. Under mismatch each copy of the core device in the bias bench draws its own mismatch, so the bench's core current, string and gm·R hold only at the corners and are not given for the samples.

## Shared reference

The section Bias and trim of the zarif-sizer architecture gives each `vbn` its own reference diode, matched in drain voltage to the tail it feeds. `bias_gm` departs from the plan there and has one reference for both OTAs. A separate reference for each `vbn` needs its own pfet copy of the core current, and the mismatch of those copies adds to the tail ratio. With one reference both tails copy the same gate voltage, and the ratio is set by the tails alone. The reference still sees its tail's drain voltage at every corner, which is what the plan asks of it.

## Schematic

`make schematics` draws `schematics/bias_gm.sch` from the sizes, placed by function with a title over each group. The pfet mirror and its copies MP1 to MP4 form a row under vdd. Under them stand the cascodes over the core devices they feed, MC1 over MN1 and MC2 over MN2, MV under MP3, and MRC over MR under MP4. The string hangs from the source of MN2 in one column down to vss, with each trim switch beside the segment it shorts. The isolation resistors and the VCM divider take the next two columns, and the start-up latch stands apart on the right. `tests/test_emit.py` reads the placement back and checks each of these relations, with a case for each that a moved group fails.

## Layout

`layout/bias_cell.py` plans the rows, and `layout/drawing.py` places and wires them as it does the transconductor cells (Transconductor cells, section Layout). Neighbouring bars in series meet at the same end and are joined there in met1, and a node that joins only two bars stays on its row. Such a node carries a met1 label with its schematic name on its join, so that the extracted netlist names it as the schematic does, and the start-up bench probes the divider's inner nodes by those names (section Start-up). From the bottom up the rows are these.

1. The VCM divider, RD1 to RD6 in series.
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

Dummies have every terminal on the rail of their row. A substrate tap runs under the lowest row and between every two neighbouring rows outside the well, and a well tap runs between the pfet rows and above the top one. In the run the cell passed drc, lvs (51 devices and 10 ports) and pex with 833.7 fF of wiring, and covers 14179 um².

## Predicted and measured figures

The table sums up the bias bench in the run against the prediction, each over the five corners and three temperatures. Point by point, the measured figure lies within -0.6 to +1.2 % of the prediction for the core current, -1.2 to +0.5 % for the string, -1.2 to +0.5 % for gm·R and -0.7 to +0.9 % for gm of OTA1.

| figure | predicted | measured |
|---|---|---|
| core current (uA) | 0.753 to 1.295 | 0.749 to 1.309 |
| string at the nominal code (kOhm) | 59.12 to 83.70 | 58.98 to 83.21 |
| gm·R of the core device | 1.568 to 1.650 | 1.575 to 1.630 |
| gm of OTA1 at the nominal code (uS) | 39.74 to 50.87 | 39.47 to 51.27 |
| gm of OTA2 at the nominal code (uS) | 79.47 to 101.7 | 78.93 to 102.5 |

Every row of the bias met its limit at every point, and the trim, start-up, temperature and tail ratio figures are in their sections above. The bias bench reads 6.99 to 12.13 uA from vdd for the whole cell, the divider and the latch included.

The ota bench takes both tails from `bias_gm` at the nominal code, and its stretch row `ota_gm1` holds gm of OTA1 within 37.7 to 51.1 uS. It missed at ss_rclow at -40 and 27 C, up to 0.17 uS above the limit, because the passive corner moves the string and the bias follows it, as designed. The factory trim of the filter brings gm back, and every bench of the block trims it. `tests/test_bias.py` compares gm·R and the core current at the nominal code at tt and 27 C with an ngspice operating point of the schematic netlist, within 5 %.
