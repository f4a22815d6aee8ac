# Lowpass block gmc_lpf

`gmc_lpf` is the second-order gm-C Butterworth lowpass of the first release, with f-3dB at 1 MHz on a 1.2 V supply. It is section (b) of Table 8.1 of Analog Signal Processing, section 8.3, with a0 = b0. OTA1 (`ota_gm1`) compares the input with the output and charges C1 on the node `v1`. OTA2 (`ota_gm2`) compares `v1` with the output and charges C2 on `out`. Both capacitors are grounded arrays of cap_mim_m3_1 units. The constant-gm bias `bias_gm` sets both tail currents, and its six-bit resistor trim sets the natural frequency. The block holds no ideal element.

The measured figures in this document come from the sign-off run on the final views, made on 25 December 2026 and ended at 09:55 UTC (`signoff run signoff/gmc_lpf.toml`, described in the section Predicted and measured figures).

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

The trim is a factory trim at 27 C. Every bench of the block includes `benches/trim_search.sp` at the head of its control block. The search sets 27 C and finds, by binary search over the code, the two neighbouring codes whose -90 degree points of v(out)/v(vin) lie either side of 1 MHz, and keeps the nearer. It then restores the run temperature and leaves the block at that code, so each bench measures the trimmed part, and it prints `trim_code`. The trim target is ω0 rather than the -3 dB point, so a Q error is left in f-3dB for the rows to see. A part that cannot reach 1 MHz ends at code 0 or 63, and the project's `trim_code` row refuses both.

## Benches and rows

| bench | deck | prints |
|---|---|---|
| `ac` | `benches/ac.sp` | `f3db_hz`, the -3 dB point against the gain at 10 kHz, `passband_gain_db` at 10 kHz, and `trim_code` |
| `op` | `benches/op.sp` | `supply_current_ua`, the current from vdd with the trim sources left out, and `trim_code` |

Both drive `vin` at VCM from an ideal source with 1 pF on `out`. The locked rows f3db, passband_gain, supply_current and area hold after extraction at the five corners and at -40, 27 and 85 C, and f3db_mismatch, passband_gain_mismatch and supply_current_mismatch hold on 30 fixed-seed samples at tt and 27 C, each sample trimmed by its own search. The project adds the rows below.

| row | figure | limit | where |
|---|---|---|---|
| `f3db_mismatch_temperature` | `ac.f3db_hz` | 850 kHz to 1.15 MHz | 30 samples at -40 and 85 C, each trimmed at 27 C |
| `passband_gain_mismatch_temperature` | `ac.passband_gain_db` | -0.5 to 0.5 dB | the same samples |
| `trim_code` | `ac.trim_code` | 1 to 62 | every corner and temperature |
| `f3db_mismatch_passive` | `ac.f3db_hz` | 850 kHz to 1.15 MHz | 30 samples at ss_rclow and at ff_rchigh, each at -40, 27 and 85 C and trimmed at 27 C |
| `trim_code_mismatch_passive` | `ac.trim_code` | 2 to 61 | the same samples |
| `supply_current_budget` | `op.supply_current_ua` | 40 uA, printed only | every corner and temperature |
| `area_budget` | `gmc_lpf.area_um2` | 30000 um², printed only | |

The noise and HD3 rows of the specification are not built yet and stand in `signoff/pending`.

## Layout

`layout/filter_cell.py` places the three drawn cells as subcells beside the two capacitor arrays, and `layout/place.py` writes the block with the cells. Magic's generator draws one MIM unit of each capacitor. Its top plate is contacted by a 2 um strip down the middle of the unit rather than by a full met4 plate, because Magic's extraction counts met4 over the bottom plate as about 470 fF on each node, which the plate between them shields on silicon.

From the bottom up, `bias_gm` lies along the bottom turned a quarter to the left, with its port trunks facing up and its resistor bars at the right end, away from the capacitors. Above it runs a channel of met4 tracks, from the bottom the six trim bits, vdd, vbn1, vbn2 and vss, so that vdd separates the digital trim lines from the bias lines. The trim bits, vdd and vss end at the block's left edge, where they are labelled. The arrays sit on the left over bare substrate, C2 with C1 above it. Each column's top plates join into the node's bus on the inner side of its array, and its bottom plate contacts join to vss on the outer side, so the `v1` and `out` buses meet between the arrays with a vss shield between them. A vertical channel beside the arrays carries v1, vss, out, vbn2, vbn1, vdd and vin, and `vin` and `out` run up to the top edge, where they are labelled. The transconductors sit right of it, `ota_gm2` below `ota_gm1`, mirrored so that their trunks face the channel. The lines that climb from the horizontal channel nest, so that no met4 line crosses another.

The floorplan takes the array column count that gives the least area. The block covers 42817 um², over the design's own budget of 30000 um² and inside the specification's 60000 um². The budget cannot be met with these cells, since `bias_gm` (16903 um²), both transconductors (4204 um²) and the bare plates (about 9000 um²) already add up to it before any spacing or routing.

## Named fault

`tests/faults/gm_width_swap.patch` exchanges every finger count of `ota_gm1` and `ota_gm2` in the committed sizes, tail included. OTA1 then carries twice the tail current of OTA2, ω0 stays and Q goes from 0.707 to about 1.4, so f-3dB after the trim moves to about 1.4 MHz. The prediction gives Q = 1.374 and f-3dB = 1.398 MHz at tt and 27 C. Sign-off builds the patched views again and the f3db row fails them, and the test of the committed sizes in `make test` fails on the same patch. The sizes reader takes such sizes, so the patched block is built and judged.

## Predicted and measured figures

The run ran every bench on the extracted block, with the wiring capacitance extracted and no wire resistance. It ended SIGNOFF OPEN, with lock, rebuilt, drc, lvs, pex and faults passing and every row of the block met but the noise and HD3 rows, which have no bench yet. `gmc_lpf` passed drc, lvs (83 devices and 10 ports) and pex with 1560 fF of wiring.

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

In the fault run of the same sign-off, the patched block reached f-3dB of 1387 to 1416 kHz at all 15 points, and the `gm_width_swap_sizes` entry saw the test of the committed sizes fail.
