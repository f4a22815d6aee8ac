# Lowpass block gmc_lpf

`gmc_lpf` is the second-order gm-C Butterworth lowpass of the first release, with f-3dB at 1 MHz on a 1.2 V supply. It is section (b) of Table 8.1 of Analog Signal Processing, section 8.3, with a0 = b0. OTA1 (`ota_gm1`) compares the input with the output and charges C1 on the node `v1`. OTA2 (`ota_gm2`) compares `v1` with the output and charges C2 on `out`. Both capacitors are grounded arrays of cap_mim_m3_1 units. The constant-gm bias `bias_gm` sets both tail currents, and its six-bit resistor trim sets the natural frequency. The block holds no ideal element.

The measured figures in this document come from the sign-off run on the final views, made on 25 December 2026 and ended at 13:03 UTC (`signoff run signoff/gmc_lpf.toml`, described in the section Predicted and measured figures).

## Ports

| port | direction | description |
|---|---|---|
| `vin` | input | filter input at VCM = 0.78 V, driven by the previous stage |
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
| C1 | `v1` | 9.665 | 6 | 28.23 | 311 | 10.5 | 131 |
| C2 | `out` | 8.398 | 5 | 28.83 | 467 | 21.0 | 139 |

The gate term is the table cgg of one pair device for each OTA input on the node. Half of it sits between the two inputs of its pair through the tail node, and the prediction places it there. The tables read cgg with the source on the body, which gives about 38 % more than an ngspice operating point of `ota_gm2` with its source 0.3 V up (311 fF against 226 fF). That costs about 0.3 % of Q. The wiring terms are those of the extracted block of these sizes, which gave 130.9 fF on `v1` and 139.0 fF on `out` in the run named below.

### Factory trim

The trim is a factory trim at 27 C on the nominal supply of 1.2 V. Every bench of the block includes `benches/trim_search.sp` at the head of its control block. The search sets 27 C and 1.2 V and finds, by binary search over the code, the two neighbouring codes whose -90 degree points of v(out)/v(vin) lie either side of 1 MHz, and keeps the nearer. It then restores the run's temperature and supply and leaves the block at that code, so each bench measures the part as trimmed, and it prints `trim_code`. The supply is restored as well as the temperature because it moves after the trim, over the LDO's output of 1.164 to 1.236 V in the product. The trim target is ω0 rather than the -3 dB point, so a Q error is left in f-3dB for the rows to see. A part that cannot reach 1 MHz ends at code 0 or 63, and the project's `trim_code` row refuses both.

The trim bits come from `benches/trim_bits.sp`, a subcircuit of controlled sources that sets each bit of the parameter `code` at the level of the supply that it is given and draws no current from it. `tests/test_filter_benches.py` runs the search on an ideal stand-in whose f0 moves 2.2 % over 36 mV of supply, where a search on the run's supply would choose code 22 at 1.164 V and code 19 at 1.236 V, and holds it to the 1.2 V code 20 with the -3 dB point measured on the run's supply. It also runs the `ac` bench on the schematic netlists at ff_rchigh and 27 C at 1.164 V and at 1.2 V, and holds the search's -90 degree frequency at 1.164 V to that of the 1.2 V run within 10 ppm, while the gain at 10 kHz, which the supply moves by 0.016 dB there, must differ. The locked rows all run at 1.2 V, so the search on the nominal supply leaves their figures as they were.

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

The floorplan takes the array column count that gives the least area. The block covers 42817 um², over the design's own budget of 30000 um² and inside the specification's 60000 um². The budget cannot be met with these cells, since `bias_gm` (16903 um²), both transconductors (4204 um²) and the bare plates (about 9000 um²) already add up to it before any spacing or routing.

## Named faults

`tests/faults/gm_width_swap.patch` exchanges every finger count of `ota_gm1` and `ota_gm2` in the committed sizes, tail included. OTA1 then carries twice the tail current of OTA2, ω0 stays and Q goes from 0.707 to about 1.4, so f-3dB after the trim moves to about 1.4 MHz. The prediction gives Q = 1.374 and f-3dB = 1.398 MHz at tt and 27 C. Sign-off builds the patched views again and the f3db row fails them, and the test of the committed sizes in `make test` fails on the same patch. The sizes reader takes such sizes, so the patched block is built and judged.

`tests/faults/harmonics_swap.patch` exchanges the second and third harmonics in `benches/harmonics.sp`, so that `hd3_db` reports the second. `tests/test_harmonics.py` applies the analysis to a polynomial source with its third harmonic at -46 dB and its second at -60 dB and requires both within 0.5 dB. The same source with the two exchanged must read exchanged. Sign-off applies the patch to a copy of the tree, and the test fails there.

## Predicted and measured figures

The run ran every bench on the extracted block, with the wiring capacitance extracted and no wire resistance. It ended SIGNOFF PASS, with every row of the specification and of the project met, and every planted fault caught. Two stretch rows were missed, `area_budget` (section Layout) and the transconductors' `ota_gm1` at ss_rclow (Transconductor cells). `gmc_lpf` passed drc, lvs (83 devices and 10 ports) and pex with 1560 fF of wiring.

The prediction is that of `design/gmc_lpf.predicted.toml`, made by the same sizes. Each cell shows the figure predicted and then the figure measured after extraction, at -40, 27 and 85 C.

| corner | trim code | f-3dB at -40 C (kHz) | f-3dB at 27 C (kHz) | f-3dB at 85 C (kHz) | supply at 85 C (uA) |
|---|---|---|---|---|---|
| tt | 39, 39 | 990.7, 1004.6 | 1000.2, 1010.1 | 991.2, 1000.8 | 20.77, 21.04 |
| ss | 40, 39 | 983.9, 993.4 | 997.9, 1001.4 | 990.1, 991.5 | 20.92, 21.04 |
| ff | 38, 38 | 995.7, 1000.2 | 1002.3, 1005.8 | 994.4, 1000.6 | 20.62, 20.78 |
| ss_rclow | 21, 20 | 1001.7, 1009.0 | 1009.7, 1020.1 | 1001.6, 1011.7 | 18.87, 18.90 |
| ff_rchigh | 51, 51 | 977.8, 985.7 | 986.7, 988.8 | 981.7, 982.1 | 22.68, 23.04 |

Over the corners f-3dB after the trim lies from 982.1 to 1020.1 kHz, against 850 kHz to 1.15 MHz, and the prediction lies within -1.4 to 0.0 % of it. One code moves gm by 0.8 to 2.7 % over the range (Constant-gm bias, section Trim), so the trim leaves up to half a step in f0. The passband gain lies from -0.218 to -0.203 dB (predicted -0.219 to -0.194 dB), and the supply current from 14.66 to 23.04 uA, against 100 uA and the design's budget of 40 uA. The trim codes run from 20 at ss_rclow to 51 at ff_rchigh, and the prediction misses them by 1 code at most.

| samples | f-3dB (kHz) | sigma of f-3dB | gain at 10 kHz (dB) | supply (uA) |
|---|---|---|---|---|
| 30 at tt, 27 C | 956.3 to 1046.1 | 1.7 % | -0.211 to -0.198 | 17.94 to 19.27 |
| the same at -40 C | 941.6 to 1058.4 | 2.7 % | -0.219 to -0.203, both temperatures | |
| the same at 85 C | 952.2 to 1028.5 | 1.5 % | | |
| 30 at ss_rclow, 27 C | 957.3 to 1060.4 | 1.8 % | | |
| the same at -40 C | 937.3 to 1069.6 | 2.9 % | | |
| the same at 85 C | 954.3 to 1040.6 | 1.6 % | | |
| 30 at ff_rchigh, 27 C | 949.5 to 1024.7 | 1.5 % | | |
| the same at -40 C | 937.8 to 1040.0 | 2.4 % | | |
| the same at 85 C | 947.8 to 1009.5 | 1.4 % | | |

The samples trim to codes 31 to 48 at tt, 10 to 32 at ss_rclow and 46 to 58 at ff_rchigh, at least five codes inside each end of the range. The spread of f0 before the trim that these codes show, and the tool's prediction of it, are in Constant-gm bias, section Spread of f0 before the trim. After the trim the -90 degree points of the samples at tt and 27 C (`trim_f90_hz` in each run's log) lie from 990.9 to 1008.8 kHz, a σ of 0.46 %, so the spread of f-3dB is mostly a Q error, which a trim of ω0 cannot take out. Q rests on the ratio of the tail currents and of the capacitors (Constant-gm bias, section Tail ratio). It is wider than the σ of 1 % that the plan's f-3dB budget allowed, and the worst sample lies 10 % above the lower limit.

In the fault run of the same sign-off, the patched block reached f-3dB of 1387 to 1416 kHz at all 15 points, the `gm_width_swap_sizes` entry saw the test of the committed sizes fail, and the `harmonics_swap` entry saw `test_known_distortion` fail.

## Noise

Each OTA's noise is a current into its own node. OTA1's charges C1 and reaches `out` through the lowpass, so its density is flat in the passband and falls above f0. OTA2's charges C2 inside the loop, so it reaches `out` through a bandpass that rises towards f0. With C1 = C2, the Butterworth shapes put 78 % of OTA1's noise and 22 % of OTA2's below f0, and the thermal noise in the band is n k T / C, with n the OTAs' excess factor. The tool predicts n of 2.8 to 3.4 from the device tables (Transconductor cells, section Noise).

A schematic-level run of the noise bench at tt and 27 C, made on 25 December 2026, had each generator's integral grouped by the instance that holds it. The table gives that split. The run chose code 37 and read 38.19 uVrms in all.

| source | thermal (uVrms) | flicker (uVrms) | share of the noise power |
|---|---|---|---|
| OTA1 input pair | 28.38 | 2.78 | 55.7 % |
| OTA1 mirror | 15.71 | 8.86 | 22.3 % |
| OTA2 input pair | 15.31 | 0.49 | 16.1 % |
| OTA2 mirror | 8.47 | 2.56 | 5.4 % |
| both tails | 0.67 | 0.04 | under 0.1 % |
| `bias_gm` | 2.56 | 0.26 | 0.4 % |
| total | 36.95 | 9.65 | |

OTA1 gives 77 % of the thermal power and OTA2 23 %, the split of the two shapes. OTA1's thermal density at `out` stays at 35 nV/√Hz up to 300 kHz and falls to 24.6 nV/√Hz at 1 MHz. OTA2's rises from 0.6 nV/√Hz at 1 kHz to 25.1 nV/√Hz at 1 MHz. The flicker noise comes almost all from OTA1, and most of it from its pfet mirror, whose devices are smaller than the pair's. It meets OTA1's thermal density near 10 kHz, and at 1 kHz it sets the output density. The bias core's noise reaches each OTA through its tail as a common-mode current, which the pair and its mirror largely cancel, so `bias_gm` adds 2.6 uVrms, 0.4 % of the power.

`tests/test_noise_bench.py` runs the bench on the schematic netlists at tt and 27 C and holds its thermal part within 15 % of sqrt((0.78 n1 + 0.22 n2) k T / C), with n1 and n2 from the predicted figures and C = 10 pF. It read 36.95 uVrms against 36.09 uVrms. The same test requires the comparison to refuse the hand figure with C doubled and with the square root left out.

The prediction is the tool's integral of the OTAs' thermal and flicker noise through the section, with the thermal part moved by the root of the capacitance that each passive corner takes away. Each cell of the table shows the figure predicted and then the figure of the sign-off run, with the code of each.

| corner | trim code | noise at -40 C (uVrms) | noise at 27 C (uVrms) | noise at 85 C (uVrms) | flicker at 27 C (uVrms) |
|---|---|---|---|---|---|
| tt | 39, 39 | 31.5, 31.9 | 37.3, 37.8 | 42.1, 42.8 | 9.6, 9.6 |
| ss | 40, 39 | 31.4, 32.0 | 37.2, 38.0 | 41.9, 43.0 | 9.9, 10.1 |
| ff | 38, 38 | 31.6, 31.9 | 37.5, 37.9 | 42.2, 42.7 | 9.2, 9.1 |
| ss_rclow | 21, 20 | 33.2, 33.7 | 39.4, 39.9 | 44.4, 45.2 | 9.9, 10.3 |
| ff_rchigh | 51, 51 | 30.0, 30.4 | 35.5, 36.1 | 40.0, 40.7 | 9.2, 8.9 |

The noise rises with temperature, through k T and n, and is highest at ss_rclow and 85 C, 45.16 uVrms, where the low capacitance leaves the most k T / C. That is inside the specification's 120 uVrms and the design's budget of 60 uVrms at every point, and the flicker part, 8.78 to 10.66 uVrms, is inside its budget of 30 uVrms. The prediction lies within -2.4 to -1.0 % of the measured total. At the process corners its thermal part lies within -2.7 to -0.8 % and its flicker part within -5.7 to +6.3 %. The density at `out` reads 94.1 to 115.9 nV/√Hz at 1 kHz, 29.8 to 43.6 nV/√Hz at 100 kHz and 28.1 to 42.6 nV/√Hz at 1 MHz over the corners.

## Distortion

With 100 mV peak on `out` at 100 kHz, OTA1's inputs see vin - out = s C1 v1 / gm1 and OTA2's see v1 - out = s C2 out / gm2, about 14.6 mV and 7.3 mV peak. Every input also moves 100 mV either way in common mode. The prediction takes each pair as tanh(vd / 2 n UT) in weak inversion, with 2 n UT = 2 / (gm/Id) of the pair from the tables, 72 mV at -40 C to 94 mV at 85 C. Its cubic term is an error of vd³ / (12 (2 n UT)²) at three times the tone, in series with the OTA's input. OTA1's error reaches `out` through the lowpass and sets the predicted HD3. OTA2's error has an eighth of the cube and reaches `out` through s C1 / gm1, 25 dB lower.

| corner | HD3 at -40 C (dB) | HD3 at 27 C (dB) | HD3 at 85 C (dB) | HD2 over temperature (dB) |
|---|---|---|---|---|
| tt | -65.7, -73.2 | -68.3, -78.3 | -70.2, -76.2 | -60.9 to -55.7 |
| ss | -65.6, -76.1 | -68.3, -79.4 | -70.2, -76.9 | -60.5 to -56.3 |
| ff | -65.8, -72.1 | -68.3, -77.5 | -70.2, -75.5 | -60.2 to -54.8 |
| ss_rclow | -66.0, -75.4 | -68.5, -79.1 | -70.4, -77.6 | -60.7 to -56.6 |
| ff_rchigh | -65.4, -72.3 | -68.0, -77.6 | -70.0, -74.9 | -60.2 to -54.5 |

Each HD3 cell shows the prediction and then the sign-off run, and the HD2 column the run alone. HD3 is worst at ff and -40 C, -72.1 dB, 32 dB inside the specification's -40 dB and 22 dB inside the plan's budget of -50 dB. The measured figure lies 4.9 to 11.1 dB below the prediction. `out_vpp` read 199.77 to 199.89 mV at every point.

Schematic-level runs of the HD3 bench made on 25 December 2026, with the tone moved to 50 and 200 kHz and the analysis kept to ten whole periods, show why. Each cell gives the prediction and then the bench.

| point | HD3 at 50 kHz (dB) | HD3 at 100 kHz (dB) | HD3 at 200 kHz (dB) |
|---|---|---|---|
| ff, -40 C | -83.0, -79.5 | -65.8, -71.9 | -48.1, -49.6 |
| tt, 27 C | -85.4, -75.5 | -68.3, -77.6 | -50.6, -52.6 |
| tt, 85 C | -87.2, -72.3 | -70.2, -76.7 | -52.5, -55.6 |

At 200 kHz, where OTA1's swing is twice as large, the bench lies 1.5 to 3.1 dB below the pair's term, as expected of a pair at gm/Id near 24, which is in moderate inversion and so a little more linear than the tanh. At 50 kHz it lies 3.5 to 14.9 dB above it, so a second term is at work there. That term grows with temperature and falls more slowly with the tone than the pair's. At 100 kHz the two are of a size and partly cancel, which leaves the specified HD3 below either. The second term is not separated into its sources here. HD3 rises by 21 to 25 dB over the octave above the test tone.

The common-mode swing stays well inside the window. At ff and -40 C, where HD3 is worst, the window rows measured 0.557 to 1.042 V for both OTAs, so `out` at 0.68 to 0.88 V leaves 123 mV below and 162 mV above. At ss and -40 C, the narrowest window, 0.594 to 0.979 V, leaves 86 mV and 99 mV, and HD3 there was -76.1 dB.

On the 30 mismatch samples at tt and 27 C, each trimmed by its own search to codes 31 to 48, HD3 read -78.5 to -76.1 dB and `out_vpp` 199.83 to 199.87 mV. HD2 spread from -67.3 to -54.5 dB there, against -58.4 dB for the block without mismatch.
