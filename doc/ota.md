# Transconductor cells

`ota_gm1` and `ota_gm2` are the two transconductors of `gmc_lpf`. Each is a five-transistor OTA with an nfet_01v8_lvt input pair in weak inversion, a pfet_01v8_lvt mirror load and an nfet_01v8_lvt tail. Its transconductance is that of one input device. OTA2 repeats OTA1 with twice the fingers in every device, so it has twice the tail current and twice the gm at the same current density.

## Ports

| port | direction | description |
|---|---|---|
| `inp` | input | non-inverting input, the gate of M1 |
| `inn` | input | inverting input, the gate of M2 |
| `out` | output | output current into the filter capacitor |
| `vbn` | input | tail gate, from `vbn1` or `vbn2` of `bias_gm` |
| `vdd` | supply | 1.2 V, and the mirror's well |
| `vss` | supply | ground and substrate |

## Devices

`zarif-sizer size` sizes both cells from the device tables and writes `design/gmc_lpf.sizes.toml`, from which `make` draws the schematics and the layout and the benches take their bias. A test of the committed sizes fails where OTA2 is not OTA1 with twice the fingers. The sizes reader takes such sizes, so that the planted width swap is built and judged (Lowpass block gmc_lpf, section Named faults).

| device | role | model | finger W (um) | L (um) | fingers in ota_gm1 | fingers in ota_gm2 |
|---|---|---|---|---|---|---|
| M1, M2 | input pair | nfet_01v8_lvt | 4 | 1.5 | 4 each | 8 each |
| M3, M4 | mirror, M3 the diode | pfet_01v8_lvt | 2 | 1 | 3 each | 6 each |
| M5 | tail | nfet_01v8_lvt | 4 | 4 | 9 | 18 |

The tool sizes OTA1 for a tail finger current of 0.450 uA, which gives gm1 = 44.43 uS at tt and 27 C with every input and output at VCM = 0.795 V. The ota bench takes both tails from `bias_gm` at the nominal code (Constant-gm bias). The window bench keeps one tail finger as a diode, fed with that current from an ideal bench source, as in the tool's window prediction.

## Sizing

The tool sizes OTA1 for gm1 of the synthesis and repeats it at the same current density for OTA2. It solves each OTA from the tables (the tail copying the bias finger at its own drain voltage, the diode side of the pair at the mirror's gate voltage, the output side at VCM, and the pair's body effect), so every figure below comes from the same model. The budgets are those of the section Transconductor cells of the zarif-sizer architecture.

| budget | where it holds | how the tool meets it |
|---|---|---|
| pair gm/Id of 20 or more | every corner and temperature | the pair finger count at each length, from the least that the saturation curves allow |
| mirror Vsg of at most 0.8 V | ss, -40 C | the mirror finger count |
| mirror pole of 30 f0 or more | every corner and temperature | gm3 over the mirror node's gate, junction and overlap capacitance plus 9.6 fF of wiring per mirror finger, the most that the extracted cells of the former sizes showed |
| DC gain of 31 dB or more, with 0.5 dB kept for the model | every corner and temperature | the pair and mirror lengths |
| flicker noise of the filter of at most 30 uVrms from 1 kHz to 1 MHz | every corner and temperature | a check on the sized pair and mirror |
| VCM plus and minus 130 mV inside the common-mode window, with 10 mV kept for the model | ss, -40 C and ff, 85 C | the tail and mirror sizes, and VCM where the room is greatest |
| sigma of the ratio of OTA2's tail current to OTA1's of at most 4 % over 3.5, so that 30 samples stay within 4 % | tt, 27 C | the tail length and finger count |

Pairs and mirrors that pass the first four budgets on the saturation curves are tried in order of gate area, the pair laid out ABBA with an even finger count. For each the tool takes the tail of least area whose window holds. It then sizes the tail again for matching. The sigma of the tail ratio comes from threshold mismatch alone. It is gm/Id of one tail finger at tt and 27 C, times the kit's mismatch coefficient of nfet_01v8_lvt (5.456 mV um), times the square root of 1/A1 + 1/A2, where A1 and A2 are the gate areas of the two tails. Of the tails of 1 um or longer that meet the budget, the one with the fewest fingers whose window still holds wins, and VCM is placed again for it. A pair and mirror for which no tail meets the budget and holds the window are passed over for the next. The tool then checks every budget on the full solution at every corner, and the first design that passes is kept. For these cells the tail is L = 4 um with 9 fingers, and the predicted sigma is 1.12 %. A window that no size can hold stops the tool with the corner and the shortfall, and nothing is written.

The common-mode window is the range of input common mode, with the output held at the same voltage, over which gm stays at 95 % or more of its value at VCM. The tool finds it on a 5 mV grid from 0.30 to 1.20 V, and `benches/window.sp` sweeps the same range in DC with the same rule.

## Layout

`layout/ota_cell.py` plans the rows of each cell and `layout/drawing.py` places and wires them. The tail rows are at the bottom, the input pair above them and the mirror in its well at the top. The tail is folded into rows of equal size with at most 12 fingers each, and each row has a one-finger dummy at each end. The fold doubles the row count while a row would hold more than 12 fingers, so a device of twice the fingers folds into twice the rows of the same size. `ota_gm1` has its 9 tail fingers in one row and `ota_gm2` its 18 in two rows of 9. A device of more than 12 fingers that does not fold into equal rows of 4 to 12 fingers stops the placement. The input pair is placed ABBA, each half holding half the fingers of its device, with a one-finger dummy at each end. The mirror is interdigitated finger by finger, ABAB, with a dummy at each end. Dummies have every terminal on the rail of their row. Each row gets one implant box over all its devices, and the rows share one vertical axis.

Gates are joined on met1 above each device, sources on a met1 bar below it, and drains on met2 across its middle. Vertical met2 risers take every terminal to horizontal met3 tracks in the channels between the rows, and vertical met4 trunks on the right join the tracks of each net. The ports are labelled on the trunks. A substrate tap runs under the lowest row and between every two neighbouring nfet rows, so between the tail rows and between the tail and the pair, and a well tap runs above the mirror.

## Predicted and measured figures

`zarif-sizer size` writes the predicted figures of both cells at every corner and temperature into `design/gmc_lpf.predicted.toml`, each cell at the finger current of the sizes and each OTA through the bias at the nominal code, as the ota bench runs it. The sign-off run on the final views, made on 25 December 2026 and ended at 18:43 UTC (`signoff run signoff/gmc_lpf.toml`, SIGNOFF PASS), ran `benches/ota.sp` and `benches/window.sp` on the extracted cells, with the wiring capacitance extracted and no wire resistance, at the five corners and three temperatures. The ota bench took its tails from `bias_gm` at the nominal code, and the window bench from its ideal finger.

The table gives OTA1 at the process corners. Each cell shows the figure predicted and then the figure measured. The predicted gm and gain are those of OTA1 through the bias, and the noise and window those of the cell at the finger current of the sizes.

| corner | gm (uS) | DC gain (dB) | noise at 1 kHz (nV/√Hz) | noise at 1 MHz (nV/√Hz) | window (V) |
|---|---|---|---|---|---|
| tt, -40 C | 44.35, 44.36 | 32.87, 32.70 | 103.5, 107.3 | 28.1, 30.4 | 0.593 to 1.021, 0.592 to 1.031 |
| tt, 27 C | 44.43, 44.44 | 32.73, 32.67 | 111.8, 113.3 | 35.3, 36.3 | 0.558 to 1.014, 0.558 to 1.025 |
| tt, 85 C | 43.97, 44.03 | 32.17, 32.20 | 121.5, 120.2 | 41.9, 41.3 | 0.531 to 1.005, 0.531 to 1.011 |
| ss, -40 C | 43.64, 43.96 | 32.94, 32.71 | 106.3, 110.5 | 28.1, 30.5 | 0.613 to 0.975, 0.611 to 0.986 |
| ss, 27 C | 43.77, 44.15 | 32.85, 32.73 | 114.7, 116.6 | 35.4, 36.4 | 0.577 to 1.006, 0.577 to 1.016 |
| ss, 85 C | 43.36, 43.72 | 32.36, 32.32 | 124.1, 123.7 | 41.9, 41.5 | 0.552 to 1.004, 0.551 to 1.013 |
| ff, -40 C | 44.99, 44.70 | 32.79, 32.68 | 100.4, 103.9 | 28.0, 30.2 | 0.573 to 1.032, 0.574 to 1.042 |
| ff, 27 C | 45.06, 44.76 | 32.57, 32.58 | 109.1, 109.8 | 35.2, 36.2 | 0.537 to 1.014, 0.539 to 1.023 |
| ff, 85 C | 44.75, 44.47 | 31.93, 32.03 | 118.7, 116.4 | 41.7, 41.1 | 0.511 to 1.001, 0.512 to 1.006 |

Measured gm lies within -0.7 to +0.9 % of the prediction and the DC gain within 0.24 dB, well inside 10 % and 3 dB, and the window ends within 12 mV. The window rows of sign-off ask for the upper end at 0.925 V (VCM + 130 mV) or above and the lower end at 0.65 V or below. The lower limit was set for the former VCM of 0.78 V and is 15 mV stricter than VCM - 130 mV. At the narrowest window, ss and -40 C, they hold with 39 mV to spare below and 61 mV above. The noise at 1 kHz lies within 4 % of the prediction. At 1 MHz it lies within 3 % at 27 and 85 C, but at -40 C the bench reads 8 to 9 % more. The prediction counts the noise of the pair and the mirror with an ideal tail bias, and the remainder is not separated into its sources here.

OTA2 gave twice the gm of OTA1 at every point, the same gain and window, and noise lower by the square root of 2 within 2 %. At the passive crossings the cells are the same as at their process corners, but the bias follows the string. gm of OTA1 measured 50.65 to 51.27 uS at ss_rclow against 50.25 to 50.87 uS predicted, and 39.47 to 39.65 uS at ff_rchigh against 39.74 to 39.90 uS. The stretch row `ota_gm1`, 37.7 to 51.1 uS, missed at ss_rclow at -40 and 27 C for that reason. The factory trim of the filter brings gm back (Constant-gm bias, section Trim), and every bench of the block trims it (Lowpass block gmc_lpf, section Factory trim). The gain of both cells lies within 32.03 to 32.82 dB at all 15 points, and the stretch rows of gain and of the gm ratio were met.

The prediction puts the mirror pole at 47.3 to 63.0 MHz. It counts 9.6 fF of wiring per mirror finger (section Sizing), while the extracted cells of the sign-off run carry 31.2 fF on the mirror node of `ota_gm1` and 43.9 fF on that of `ota_gm2`, 10.4 and 7.3 fF per finger. The bench reads no pole, because the mirror node is not a port. It reads the excess phase of gm at 1 MHz instead, which counts in the Q of the filter. The tool predicts that phase from the mirror doublet and from the transit time of the input pair, cdg/gm from the tables, 0.69 to 0.79 ns at L = 1.5 um. In weak inversion the pair's drain charge follows its gate late, and at f0 this delays the output current about half as much as the doublet does. Through the bias at the nominal code the prediction is -0.77 to -0.82 degrees at the process corners, growing with temperature. After extraction the bench gives -0.95 to -0.99 degrees for OTA1 and -0.86 to -0.90 degrees for OTA2. That is 20 to 26 % more lag than predicted for OTA1 and 9 to 15 % more for OTA2, the most at -40 C. The remainder is not separated into its sources here. `tests/test_ota_bench.py` holds the bench's excess phase on the schematic cells to the doublet and the transit time from an operating point within 20 %.

## Noise

The thermal noise of each OTA, referred to its input, is 4 k T n / gm with n between 2.9 (-40 C) and 3.6 (85 C) from the tables, below the n of 5 that the design review budgets from γ of 1.8 and 0.85. The pair and mirror in weak inversion show a smaller γ than the strong-inversion values of the review. Integrated over 1 kHz to 1 MHz through the filter, with C1 = C2 = 10 pF and each OTA at its target gm, the predicted thermal output noise is 42.0 uVrms at the worst corner (ff, 85 C), against 49.7 uVrms for n = 5 in the review's hand calculation n k T / C. The tool's integral agrees within 3 % with (0.78 n1 + 0.22 n2) k T / C for the tool's own n, where 0.78 and 0.22 are the shares of the Butterworth lowpass and bandpass shapes below f0. The flicker noise adds at most 11.1 uVrms (ss, 85 C), inside its 30 uVrms budget. `tests/test_transconductor.py` holds both comparisons. `tests/test_devices.py` compares the tables' white and flicker noise of one input-pair finger with an ngspice noise run of that device, and `tests/test_ota_bench.py` compares the bench's noise at 1 MHz with separate noise runs of the four signal devices at their operating points.

## Hand calculation

`tests/test_ota_bench.py` runs the bench on the schematic netlists at tt and 27 C and compares it with a calculation from the operating point of the devices: gm with (gm/Id) Id of M1 within 5 %, and the gain with gm/(gds2 + gds4) within 1 dB. `tests/test_transconductor.py` compares the tool's gm with the harmonic mean of the two input devices' gm (they carry unequal currents with the output at VCM) times the mirror's loss, within 3 %, and its gain with gm over the output devices' gds, within 0.5 dB.
