# Lowpass block gmc_lpf

`gmc_lpf` is the second-order gm-C Butterworth lowpass of the first release, with f-3dB at 1 MHz on a 1.2 V supply. It is section (b) of Table 8.1 of Analog Signal Processing, section 8.3, with a0 = b0. OTA1 (`ota_gm1`) compares the input with the output and charges C1 on the node `v1`. OTA2 (`ota_gm2`) compares `v1` with the output and charges C2 on `out`. Both capacitors are grounded arrays of cap_mim_m3_1 units. The constant-gm bias `bias_gm` sets both tail currents, and its six-bit resistor trim sets the natural frequency. The block holds no ideal element.

The measured figures in this document come from the sign-off run on the final views, made on 25 December 2026 and ended at 18:43 UTC (`signoff run signoff/gmc_lpf.toml`, described in the section Predicted and measured figures).

## Ports

| port | direction | description |
|---|---|---|
| `vin` | input | filter input at VCM = 0.795 V, driven by the previous stage |
| `out` | output | filter output at VCM, specified at a load of 1 pF |
| `trim[5:0]` | input | frequency trim code at CMOS levels, held after the factory trim |
| `vdd` | supply | 1.2 V |
| `vss` | supply | ground and substrate |

## Design

The transfer function is H = gm1 gm2 / (s² C1 C2 + s C1 gm2 + gm1 gm2). With equal totals of 10 pF on both nodes, ω0² = gm1 gm2 / (C1 C2) and Q = sqrt(gm1 C2 / (gm2 C1)) give gm1 = 44.4 uS and gm2 = 88.9 uS, so OTA2 is OTA1 with twice the fingers in every device (Transconductor cells). Q therefore rests on the ratio of the two tail currents and of the two capacitors, and ω0 on gm over C, which the bias ties to 1/(R C).

### Capacitors

Each total counts everything on its node. `zarif-sizer size` draws C1 net of the gate, drain and wiring capacitance on `v1`, and C2 net of the 1 pF load and of the same terms on `out`. It then pre-distorts both so that, at tt and 27 C and the nominal code, the -90 degree point and f-3dB both fall on 1 MHz with the OTAs' finite gain, the mirror doublet and the input pair's transit time counted. The arrays are equal square units of at most 30 um, each with its top plate on the node and its bottom plate on vss.

| capacitor | node | drawn (pF) | units | unit side (um) | gate (fF) | drain (fF) | wiring (fF) |
|---|---|---|---|---|---|---|---|
| C1 | `v1` | 9.733 | 6 | 28.33 | 214 | 7.4 | 131 |
| C2 | `out` | 8.579 | 5 | 29.14 | 321 | 14.8 | 139 |

The gate term is the table cgg of one pair device for each OTA input on the node. Half of it sits between the two inputs of its pair through the tail node, and the prediction places it there. The tables read cgg with the source on the body. An ngspice operating point of `ota_gm2` at tt, 27 C and the nominal code, made on 25 December 2026 with its tail node 0.294 V up, gave 204.6 fF for one pair device against the tables' 213.8 fF, so the gate term is about 4.5 % high, 9 fF on a node of 10 pF. The wiring terms are those that the extracted block of the former sizes gave. The extracted block of these sizes in the run named below carries 123.0 fF on `v1` and 128.1 fF on `out`, the sum of the wiring capacitors on each net of its netlist.

### Factory trim

The trim is a factory trim at 27 C on the nominal supply of 1.2 V. Every bench of the block includes `benches/trim_search.sp` at the head of its control block. The search sets 27 C and 1.2 V and finds, by binary search over the code, the two neighbouring codes whose -90 degree points of v(out)/v(vin) lie either side of 1 MHz, and keeps the nearer. It then restores the run's temperature and supply and leaves the block at that code, so each bench measures the part as trimmed, and it prints `trim_code`. The supply is restored as well as the temperature because it moves after the trim, over the LDO's output of 1.164 to 1.236 V in the product. The trim target is ω0 rather than the -3 dB point, so a Q error is left in f-3dB for the rows to see. A part that cannot reach 1 MHz ends at code 0 or 63, and the project's `trim_code` row refuses both.

The trim bits come from `benches/trim_bits.sp`, a subcircuit of controlled sources that sets each bit of the parameter `code` at the level of the supply that it is given and draws no current from it. `tests/test_filter_benches.py` runs the search on an ideal stand-in whose f0 moves 2.2 % over 36 mV of supply, where a search on the run's supply would choose code 22 at 1.164 V and code 19 at 1.236 V, and holds it to the 1.2 V code 20 with the -3 dB point measured on the run's supply. It also runs the `ac` bench on the schematic netlists at ff_rchigh and 27 C at 1.164 V and at 1.2 V, and holds the search's -90 degree frequency at 1.164 V to that of the 1.2 V run within 10 ppm, while the gain at 10 kHz must differ. The supply moved it by 0.019 dB there in a run of the two benches on 25 December 2026. The locked rows all run at 1.2 V, so the search on the nominal supply leaves their figures as they were.

## Benches and rows

| bench | deck | prints |
|---|---|---|
| `ac` | `benches/ac.sp` | `f3db_hz`, the -3 dB point against the gain at 10 kHz, `passband_gain_db` at 10 kHz, and `trim_code` |
| `op` | `benches/op.sp` | `supply_current_ua`, the current from vdd with the trim sources left out, and `trim_code` |
| `noise` | `benches/noise.sp` | `out_noise_uvrms`, the output noise from 1 kHz to 1 MHz, its parts `out_flicker_uvrms` and `out_thermal_uvrms`, the density at 1 kHz, 100 kHz and 1 MHz, and `trim_code` |
| `hd3` | `benches/hd3.sp` | `hd3_db` and `hd2_db` against the fundamental at 100 kHz, `out_vpp`, the input amplitude `hd3_amplitude`, and `trim_code` |

Every bench drives `vin` at VCM from an ideal source with 1 pF on `out`. The locked rows f3db, passband_gain, noise, hd3, supply_current and area hold after extraction at the five corners and at -40, 27 and 85 C, and f3db_mismatch, passband_gain_mismatch, hd3_mismatch and supply_current_mismatch hold on 30 fixed-seed samples at tt and 27 C, each sample trimmed by its own search.

The noise bench runs `.noise` from `vin` to `out` with 50 points a decade from 1 kHz to 1 MHz and one summary point, so ngspice keeps the integral of every noise generator apart. It writes them to `noise_parts.raw`, and `benches/noise_parts.py`, run by sign-off after each run, adds the flicker generators in power and gives the rest of the total as thermal noise.

The HD3 bench first finds the gain at 100 kHz at the run temperature and sets the input amplitude that gives 100 mV peak on `out`. `benches/harmonics.sp` then lets the tone settle for 30 us and takes ten whole periods on a fixed 10 ns step. It reads the fundamental and the second and third harmonics from the sine and cosine sums of those samples, and `out_vpp` from their extremes. A fundamental under 1 mV voids the run. The project's `out_vpp` rows hold the swing at 200 mVpp within 2 %, so that the test condition is judged with the figure.

The project adds the rows below.

| row | figure | limit | where |
|---|---|---|---|
| `f3db_mismatch_temperature` | `ac.f3db_hz` | 850 kHz to 1.15 MHz | 30 samples at -40 and 85 C, each trimmed at 27 C |
| `passband_gain_mismatch_temperature` | `ac.passband_gain_db` | -0.5 to 0.5 dB | the same samples |
| `trim_code` | `ac.trim_code` | 1 to 62 | every corner and temperature |
| `f3db_mismatch_passive` | `ac.f3db_hz` | 850 kHz to 1.15 MHz | 30 samples at ss_rclow and at ff_rchigh, each at -40, 27 and 85 C and trimmed at 27 C |
| `trim_code_mismatch_passive` | `ac.trim_code` | 2 to 61 | the same samples |
| `trim_code_noise` | `noise.trim_code` | 1 to 62 | every corner and temperature |
| `trim_code_hd3` | `hd3.trim_code` | 1 to 62 | every corner and temperature |
| `trim_code_hd3_mismatch` | `hd3.trim_code` | 1 to 62 | 30 samples at tt and 27 C |
| `out_vpp` | `hd3.out_vpp` | 0.196 to 0.204 V | every corner and temperature |
| `out_vpp_mismatch` | `hd3.out_vpp` | 0.196 to 0.204 V | 30 samples at tt and 27 C |
| `supply_current_budget` | `op.supply_current_ua` | 40 uA, printed only | every corner and temperature |
| `noise_budget` | `noise.out_noise_uvrms` | 60 uVrms, printed only | every corner and temperature |
| `flicker_budget` | `noise.out_flicker_uvrms` | 30 uVrms, printed only | every corner and temperature |
| `area_budget` | `gmc_lpf.area_um2` | 30000 um², printed only | |

## Layout

`layout/filter_cell.py` places the three drawn cells as subcells beside the two capacitor arrays, and `layout/place.py` writes the block with the cells. Magic's generator draws one MIM unit of each capacitor. Its top plate is contacted by a 2 um strip down the middle of the unit rather than by a full met4 plate, because Magic's extraction counts met4 over the bottom plate as about 470 fF on each node, which the plate between them shields on silicon.

From the bottom up, `bias_gm` lies along the bottom turned a quarter to the left, with its port trunks facing up and its resistor bars at the right end, away from the capacitors. Above it runs a channel of met4 tracks, from the bottom the six trim bits, vdd, vbn1, vbn2 and vss, so that vdd separates the digital trim lines from the bias lines. The trim bits, vdd and vss end at the block's left edge, where they are labelled. The arrays sit on the left over bare substrate, C2 with C1 above it. Each column's top plates join into the node's bus on the inner side of its array, and its bottom plate contacts join to vss on the outer side, so the `v1` and `out` buses meet between the arrays with a vss shield between them. A vertical channel beside the arrays carries v1, vss, out, vbn2, vbn1, vdd and vin, and `vin` and `out` run up to the top edge, where they are labelled. The transconductors sit right of it, `ota_gm2` below `ota_gm1`, mirrored so that their trunks face the channel. The lines that climb from the horizontal channel nest, so that no met4 line crosses another.

The floorplan takes the array column count that gives the least area. The block covers 39755 um², over the design's own budget of 30000 um² and inside the specification's 60000 um². `bias_gm` (14179 um²), both transconductors (4110 um²) and the bare plates (9061 um²) add up to 27350 um² before any spacing or routing, and the channels and spacing take the other 12405 um².

## Named faults

`tests/faults/gm_width_swap.patch` exchanges every finger count of `ota_gm1` and `ota_gm2` in the committed sizes, tail included. OTA1 then carries twice the tail current of OTA2, ω0 stays and Q goes from 0.707 to about 1.4, so f-3dB after the trim moves to about 1.4 MHz. The prediction gives Q = 1.375 and f-3dB = 1.415 MHz at tt and 27 C. Sign-off builds the patched views again and the f3db row fails them, and the test of the committed sizes in `make test` fails on the same patch. The sizes reader takes such sizes, so the patched block is built and judged.

`tests/faults/harmonics_swap.patch` exchanges the second and third harmonics in `benches/harmonics.sp`, so that `hd3_db` reports the second. `tests/test_harmonics.py` applies the analysis to a polynomial source with its third harmonic at -46 dB and its second at -60 dB and requires both within 0.5 dB. The same source with the two exchanged must read exchanged. Sign-off applies the patch to a copy of the tree, and the test fails there.

## Predicted and measured figures

The run ran every bench on the extracted block, with the wiring capacitance extracted and no wire resistance. It ended SIGNOFF PASS, with every row of the specification and of the project met, and every planted fault caught. Two stretch rows were missed, `area_budget` (section Layout) and the transconductors' `ota_gm1` at ss_rclow (Transconductor cells). `gmc_lpf` passed drc, lvs (72 devices and 10 ports) and pex with 1456 fF of wiring.

The prediction is that of `design/gmc_lpf.predicted.toml`, made by the same sizes. Each cell shows the figure predicted and then the figure measured after extraction, at -40, 27 and 85 C.

| corner | trim code | f-3dB at -40 C (kHz) | f-3dB at 27 C (kHz) | f-3dB at 85 C (kHz) | supply at 85 C (uA) |
|---|---|---|---|---|---|
| tt | 39, 39 | 997.1, 1004.9 | 999.7, 1007.7 | 988.9, 998.4 | 23.02, 23.86 |
| ss | 40, 39 | 996.6, 996.2 | 1000.5, 1000.7 | 990.6, 990.9 | 23.27, 23.91 |
| ff | 38, 38 | 996.0, 997.6 | 998.4, 1001.1 | 990.9, 995.3 | 22.79, 23.49 |
| ss_rclow | 21, 20 | 1006.2, 1004.4 | 1006.6, 1013.1 | 994.5, 1005.2 | 20.87, 21.40 |
| ff_rchigh | 51, 51 | 986.3, 991.4 | 990.4, 991.3 | 985.6, 983.5 | 25.23, 26.21 |

Over the corners f-3dB after the trim lies from 983.5 to 1013.1 kHz, against 850 kHz to 1.15 MHz, and the prediction lies within -1.1 to +0.2 % of it. One code moves gm by 0.8 to 2.8 % over the range (Constant-gm bias, section Trim), so the trim leaves up to half a step in f0. The passband gain lies from -0.222 to -0.209 dB (predicted -0.222 to -0.196 dB), and the supply current from 16.81 to 26.21 uA, against 100 uA and the design's budget of 40 uA. The trim codes run from 20 at ss_rclow to 51 at ff_rchigh, and the prediction misses them by 1 code at most.

| samples | f-3dB (kHz) | sigma of f-3dB | gain at 10 kHz (dB) | supply (uA) |
|---|---|---|---|---|
| 30 at tt, 27 C | 981.9 to 1048.0 | 1.8 % | -0.222 to -0.205 | 20.44 to 21.76 |
| the same at -40 C | 967.4 to 1073.4 | 2.8 % | -0.233 to -0.210, both temperatures | |
| the same at 85 C | 975.1 to 1022.8 | 1.4 % | | |
| 30 at ss_rclow, 27 C | 985.8 to 1054.9 | 2.0 % | | |
| the same at -40 C | 967.6 to 1079.1 | 3.2 % | | |
| the same at 85 C | 981.2 to 1034.8 | 1.5 % | | |
| 30 at ff_rchigh, 27 C | 971.6 to 1040.3 | 1.8 % | | |
| the same at -40 C | 961.2 to 1065.7 | 2.7 % | | |
| the same at 85 C | 965.0 to 1017.7 | 1.4 % | | |

The samples trim to codes 32 to 42 at tt, 11 to 25 at ss_rclow and 47 to 54 at ff_rchigh, at least nine codes inside each end of the range. The spread of f0 before the trim that these codes show, and the tool's prediction of it, are in Constant-gm bias, section Spread of f0 before the trim. After the trim the -90 degree points of the samples at tt and 27 C (`trim_f90_hz` in each run's log) lie from 991.9 to 1008.1 kHz, a σ of 0.44 %, so the spread of f-3dB is mostly a Q error, which a trim of ω0 cannot take out. Q rests on the ratio of the tail currents and of the capacitors (Constant-gm bias, section Tail ratio). It is wider than the σ of 1 % that the plan's f-3dB budget allowed, and the worst sample, 1079.1 kHz at ss_rclow and -40 C, lies 6 % below the upper limit.

In the fault run of the same sign-off, the patched block reached f-3dB of 1387 to 1419 kHz at all 15 points, the `gm_width_swap_sizes` entry saw the test of the committed sizes fail, and the `harmonics_swap` entry saw `test_known_distortion` fail.

## Prediction against extraction

`zarif-sizer compare` (`make compare`, and in CI after `signoff run`) sets every predicted figure of `design/gmc_lpf.predicted.toml` beside its value after extraction in the last sign-off run, `build/signoff/gmc_lpf/`, at every corner and temperature. It reads the run's `report.json` for the block's area, `spec/values.csv` for the rows, and the ota bench's logs for the excess phase, which no row holds. gm of OTA2 is the row `ota_gm1` times the row `ota_gm_ratio`. It prints one line per figure and point with the predicted value, the extracted value and their difference, then the misses, each figure at its worst point.

| figure | predicted | extracted | band |
|---|---|---|---|
| f-3dB after the trim | `filter.CORNER.f3db_hz` | row `f3db` | 5 % |
| passband gain | `filter.CORNER.passband_gain_db` | row `passband_gain` | 0.1 dB |
| trim code | `filter.CORNER.trim_code` | row `trim_code` | 2 codes |
| output noise | `filter.CORNER.noise_uvrms` | row `noise` | 15 % |
| HD3 | `filter.CORNER.hd3_db` | row `hd3` | 3 dB |
| supply current | `filter.CORNER.supply_current_ua` | row `supply_current` | 10 % |
| area of the block | `area_um2.gmc_lpf` | report figure `gmc_lpf.area_um2` | 20 % |
| gm of each OTA | `ota_gmN.biased.CORNER.gm_us` | rows `ota_gm1` and `ota_gm_ratio` | 3 % |
| DC gain of each OTA | `ota_gmN.biased.CORNER.gain_db` | rows `ota_gain1`, `ota_gain2` | 0.1 dB |
| excess phase of each OTA | `ota_gmN.biased.CORNER.excess_phase_deg` | `excess_phaseN_deg` in the ota bench's log | 30 % |

The difference is extracted less predicted, over the predicted magnitude where the band is relative. The 0.1 dB band of the gain holds for the passband gain and for the DC gain of each OTA. A point outside its band is a miss. The worst point of a figure is the one furthest out as a fraction of the band, of either sign. Every missed figure must stand in `signoff/pending` as `sizer:prediction:FIGURE`, and a figure so listed must miss, or the command exits 1. A missing or garbled file, a row, point or figure that either side lacks, a point of the run at a corner that the prediction does not hold, a value in another unit than the one read, and a value simulated on the schematic netlist each end it with exit 2 and nothing printed as a figure. `tests/test_compare.py` tries every band just inside and just outside on both sides, the worst pick with unequal values in both orders, each of those errors, and the pending rules. It also holds the committed f-3dB at tt and 27 C within 3 % of the closed form of section (b) from the predicted gm of both OTAs and every capacitance on each node, which a factor of 2 in either gm would move by more than 30 %.

The sign-off run named at the head of this document gave these differences over the 15 points.

| figure | band | least to greatest difference | worst point | points outside |
|---|---|---|---|---|
| f-3dB | 5 % | -0.21 % to +1.08 % | ss_rclow, 85 C | 0 |
| passband gain | 0.1 dB | -0.026 to +0.002 dB | ss_rclow, -40 C | 0 |
| trim code | 2 codes | -1 to 0 | ss, -40 C | 0 |
| noise | 15 % | +0.48 % to +1.84 % | ss, 85 C | 0 |
| HD3 | 3 dB | -4.90 to -0.08 dB | ss, -40 C | 2 |
| supply current | 10 % | +0.98 % to +3.89 % | ff_rchigh, 85 C | 0 |
| area | 20 % | 0.00 % | | 0 |
| gm, both OTAs | 3 % | -0.72 % to +0.86 % | ss, 27 C | 0 |
| DC gain, both OTAs | 0.1 dB | -0.24 to +0.11 dB | ss_rclow, -40 C | 9 |
| excess phase, OTA1 | 30 % | -26.4 % to -20.0 % | ss_rclow, -40 C | 0 |
| excess phase, OTA2 | 30 % | -15.3 % to -8.7 % | ss_rclow, -40 C | 0 |

The supply current leaves out the VCM divider, which the op bench counts. The area comes from `zarif_sizer.area`, a model of the placer's rows, channels, trunks and floorplan on the generators' device outlines, and gives the drawn outline of every cell. On the schematic cells the ota bench reads less lag than the prediction, -0.57 degrees against -0.68 for OTA1 at ss_rclow and -40 C in a run of `signoff sim` on 25 December 2026, so the further lag after extraction comes from the cells' wiring.

HD3 misses at ss and ss_rclow at -40 C, where the pair's cubic and the mirror output device's cubic (section Distortion) are of a size and cancel to -80.0 and -78.6 dB. Near such a cancellation a small error in either term moves the result by several dB. The terms that the prediction leaves out, the tail node's capacitance, the shared tail bias line and the tail node's harmonic reaching `v1` through OTA2's gates, come to 0.1 to 1.8 dB in schematic runs of the former design on 25 December 2026.

The DC gain misses by up to 0.24 dB, low in the cold and high in the heat. At ss_rclow and -40 C an ngspice operating point of the schematic `ota_gm1` and the tables at the same terminal voltages give gm over gds2 + gds4 within 0.06 dB of each other, so the table's interpolation is not the cause. The rest of the difference comes from the operating point that the tool solves. One cause found is that the kit's multi-finger devices carry more current than as many single fingers at the same voltages, 1.5 % more for the pair's four fingers and 4 % more for the mirror's three there, while the tables hold one finger, so the solve finds other mirror and tail voltages, on which the output conductances depend steeply. Tables of multi-finger devices would take that out. Both gain rows stay in `signoff/pending` with their worst values.

## Noise

Each OTA's noise is a current into its own node. OTA1's charges C1 and reaches `out` through the lowpass, so its density is flat in the passband and falls above f0. OTA2's charges C2 inside the loop, so it reaches `out` through a bandpass that rises towards f0. With C1 = C2, the Butterworth shapes put 78 % of OTA1's noise and 22 % of OTA2's below f0, and the thermal noise in the band is n k T / C, with n the OTAs' excess factor. The tool predicts n of 2.9 to 3.6 from the device tables (Transconductor cells, section Noise).

The noise run of the sign-off run at tt and 27 C chose code 39 and read 38.50 uVrms in all. Its `noise_parts.raw` holds the integral of every generator of the extracted block. The table groups them by the device that holds them, each device placed by its nets in the extracted netlist.

| source | thermal (uVrms) | flicker (uVrms) | share of the noise power |
|---|---|---|---|
| OTA1 input pair | 28.69 | 3.54 | 56.4 % |
| OTA1 mirror | 15.78 | 9.03 | 22.3 % |
| OTA2 input pair | 15.29 | 0.62 | 15.8 % |
| OTA2 mirror | 8.41 | 2.58 | 5.2 % |
| both tails | 0.64 | 0.04 | under 0.1 % |
| `bias_gm` | 1.88 | 0.20 | 0.2 % |
| total | 37.16 | 10.06 | |

OTA1 gives 78 % of the thermal power and OTA2 22 %, the split of the two shapes. The flicker noise comes almost all from OTA1, and most of it from its pfet mirror, whose devices are smaller than the pair's. At 1 kHz it sets the output density, 111.8 nV/√Hz against 37.5 nV/√Hz at 100 kHz. The bias core's noise reaches each OTA through its tail as a common-mode current, which the pair and its mirror largely cancel, so `bias_gm` adds 1.9 uVrms, 0.2 % of the power.

`tests/test_noise_bench.py` runs the bench on the schematic netlists at tt and 27 C and holds its thermal part within 15 % of sqrt((0.78 n1 + 0.22 n2) k T / C), with n1 and n2 from the predicted figures and C = 10 pF. Run on 25 December 2026 on the netlists of these sizes, the bench chose code 37 and its thermal part read 37.53 uVrms against 36.88 uVrms. The same test requires the comparison to refuse the hand figure with C doubled and with the square root left out.

The prediction is the tool's integral of the OTAs' thermal and flicker noise through the section, with the thermal part moved by the root of the capacitance that each passive corner takes away. Each cell of the table shows the figure predicted and then the figure of the sign-off run, with the code of each.

| corner | trim code | noise at -40 C (uVrms) | noise at 27 C (uVrms) | noise at 85 C (uVrms) | flicker at 27 C (uVrms) |
|---|---|---|---|---|---|
| tt | 39, 39 | 32.2, 32.4 | 38.2, 38.5 | 43.1, 43.5 | 10.0, 10.1 |
| ss | 40, 39 | 32.1, 32.6 | 38.1, 38.7 | 42.9, 43.7 | 10.4, 10.5 |
| ff | 38, 38 | 32.3, 32.5 | 38.3, 38.5 | 43.2, 43.5 | 9.7, 9.6 |
| ss_rclow | 21, 20 | 33.9, 34.3 | 40.4, 40.7 | 45.5, 46.0 | 10.4, 10.8 |
| ff_rchigh | 51, 51 | 30.6, 30.9 | 36.3, 36.7 | 41.0, 41.4 | 9.7, 9.4 |

The noise rises with temperature, through k T and n, and is highest at ss_rclow and 85 C, 46.02 uVrms, where the low capacitance leaves the most k T / C. That is inside the specification's 120 uVrms and the design's budget of 60 uVrms at every point, and the flicker part, 9.19 to 11.12 uVrms, is inside its budget of 30 uVrms. The prediction lies within -1.8 to -0.5 % of the measured total. At the process corners its thermal part lies within -2.1 to -0.3 % and its flicker part within -5.5 to +5.9 %. The density at `out` reads 101.3 to 124.1 nV/√Hz at 1 kHz, 30.3 to 44.6 nV/√Hz at 100 kHz and 28.5 to 43.1 nV/√Hz at 1 MHz over the corners.

## Distortion

With 100 mV peak on `out` at 100 kHz, OTA1's inputs see vin - out = s C1 v1 / gm1 and OTA2's see v1 - out = s C2 out / gm2, about 14.7 mV and 7.4 mV peak. Every input also moves 100 mV either way in common mode, and so does each OTA's output.

`zarif_sizer.distortion` predicts HD3 from each OTA's large-signal output current as a function of its differential input, its input common mode and its output voltage. It solves the OTA at its tail and mirror nodes from the device tables, samples the current over one period of the swings that the linear network sets, and injects the third harmonic at the OTA's output. There it acts as an error in series with the OTA's input and reaches `out` at three times the tone with its phase. Two mechanisms are of a size at the test tone. The pair gives the cubic of its tanh, with 2 n UT = 2 / (gm/Id) of the pair from 75 mV at -40 C to 97 mV at 85 C. The mirror's output device M4 sits at |Vds| near 0.4 V, where its gds falls steeply with Vds. That curvature gives a static cubic in the output voltage and a cross term of the output voltage with the differential input. The pair's tanh alone is kept as `hd3_pair_db` in the predicted figures.

A run of the prediction on 25 December 2026 at tt, with one swing at a time, split the terms as below. The cross term is what the differential input and the output voltage add when they swing together. The pair's term, that of the differential input alone, lies 1.4 to 1.9 dB below its tanh, since the pair is in moderate inversion. The phases are against the pair's term.

| term | -40 C (dB) | 27 C (dB) | 85 C (dB) | phase (degrees) |
|---|---|---|---|---|
| pair | -68.0 | -70.3 | -72.6 | |
| output voltage | -76.9 | -73.3 | -70.3 | 133 to 136 |
| cross term | -77.3 | -77.1 | -75.4 | 155 to 193 |
| all, with the common mode | -75.1 | -76.1 | -72.2 | |

The output and cross terms lie more than 90 degrees from the pair's, so they take from it. The pair's term falls with temperature as its gm/Id falls, and the output term rises, so the predicted HD3 is best near 27 C and worst at 85 C. At every corner the input common mode and its cross terms stay at -78 dB or below. Runs of the former design at 50 and 200 kHz on 25 December 2026, at schematic level, had first shown a second term beside the pair's that grew with temperature.

| corner | HD3 at -40 C (dB) | HD3 at 27 C (dB) | HD3 at 85 C (dB) | HD2 over temperature (dB) |
|---|---|---|---|---|
| tt | -75.1, -76.1 | -76.1, -77.9 | -72.2, -72.4 | -59.9 to -54.0 |
| ss | -75.1, -80.0 | -75.9, -78.2 | -72.1, -72.8 | -59.2 to -54.5 |
| ff | -74.4, -74.6 | -76.0, -77.3 | -71.4, -71.9 | -59.3 to -53.2 |
| ss_rclow | -75.0, -78.6 | -76.2, -78.9 | -73.0, -73.9 | -59.6 to -55.0 |
| ff_rchigh | -74.7, -75.4 | -75.6, -76.7 | -70.8, -70.9 | -59.2 to -52.8 |

Each HD3 cell shows the prediction and then the sign-off run, and the HD2 column the run alone. HD3 is worst at ff_rchigh and 85 C, -70.9 dB, 30.9 dB inside the specification's -40 dB and 20.9 dB inside the plan's budget of -50 dB. The prediction lies 0.1 to 4.9 dB above the measured figure at every point, within 0.9 dB at 85 C and farthest at -40 C at ss and ss_rclow. The pair's tanh alone, -66.3 to -70.8 dB, lies 0.3 to 13.5 dB above it. `out_vpp` read 199.70 to 199.86 mV at every point.

The common-mode swing stays well inside the window. At ff_rchigh and 85 C, where HD3 is worst, the window rows measured 0.512 to 1.006 V for both OTAs, so `out` at 0.695 to 0.895 V leaves 183 mV below and 111 mV above. At ss and -40 C, the narrowest window, 0.611 to 0.986 V, leaves 84 mV and 91 mV, and HD3 there was -80.0 dB.

On the 30 mismatch samples at tt and 27 C, each trimmed by its own search to codes 32 to 42, HD3 read -78.9 to -74.9 dB and `out_vpp` 199.77 to 199.82 mV. HD2 spread from -60.5 to -52.5 dB there, against -57.0 dB for the block without mismatch.
