# Transconductor cells

`ota_gm1` and `ota_gm2` are the two transconductors of `gmc_lpf`. Each is a five-transistor OTA with an nfet_01v8_lvt input pair in weak inversion, a pfet_01v8_lvt mirror load and an nfet_01v8_lvt tail. Its transconductance is that of one input device. OTA2 repeats OTA1 with twice the fingers in every device, so it has twice the tail current and twice the gm at the same current density.

## Ports

| port | direction | description |
|---|---|---|
| `inp` | input | non-inverting input, the gate of M1 |
| `inn` | input | inverting input, the gate of M2 |
| `out` | output | output current into the filter capacitor |
| `vbn` | input | tail gate, from the bias |
| `vdd` | supply | 1.2 V, and the mirror's well |
| `vss` | supply | ground and substrate |

## Devices

`zarif-sizer size` sizes both cells from the device tables and writes `design/gmc_lpf.sizes.toml`, from which `make` draws the schematics and the layout and the benches take their bias. `zarif-sizer emit` refuses sizes in which OTA2 is not OTA1 with twice the fingers.

| device | role | model | finger W (um) | L (um) | fingers in ota_gm1 | fingers in ota_gm2 |
|---|---|---|---|---|---|---|
| M1, M2 | input pair | nfet_01v8_lvt | 4 | 1.5 | 6 each | 12 each |
| M3, M4 | mirror, M3 the diode | pfet_01v8_lvt | 2 | 1 | 3 each | 6 each |
| M5 | tail | nfet_01v8_lvt | 4 | 1 | 1 | 2 |

In the benches the tail is biased from one tail finger carrying 4.0 uA, which gives gm1 = 44.43 uS at tt and 27 C with every input and output at VCM = 0.805 V. The constant-gm bias takes over this job in the filter.

## Sizing

The tool sizes OTA1 for gm1 of the synthesis and repeats it at the same current density for OTA2. It solves each OTA from the tables (the tail copying the bias finger at its own drain voltage, the diode side of the pair at the mirror's gate voltage, the output side at VCM, and the pair's body effect), so every figure below comes from the same model. The budgets are those of the section Transconductor cells of the zarif-sizer architecture.

| budget | where it holds | how the tool meets it |
|---|---|---|
| pair gm/Id of 20 or more | every corner and temperature | the pair finger count at each length, from the least that the saturation curves allow |
| mirror Vsg of at most 0.8 V | ss, -40 C | the mirror finger count |
| mirror pole of 30 f0 or more | every corner and temperature | gm3 over the mirror node's gate, junction and overlap capacitance plus 9.6 fF of wiring per mirror finger, the most that the extracted cells of these sizes show |
| DC gain of 31 dB or more, with 0.5 dB kept for the model | every corner and temperature | the pair and mirror lengths |
| flicker noise of the filter of at most 30 uVrms from 1 kHz to 1 MHz | every corner and temperature | a check on the sized pair and mirror |
| VCM plus and minus 130 mV inside the common-mode window, with 10 mV kept for the model | ss, -40 C and ff, 85 C | the tail and mirror sizes, and VCM where the room is greatest |

Pairs and mirrors that pass the first four budgets on the saturation curves are tried in order of gate area, the pair laid out ABBA with an even finger count. For each the tool takes the tail of least area whose window holds, and then checks every budget on the full solution at every corner. The first that passes is the design. A window that no size can hold stops the tool with the corner and the shortfall, and nothing is written.

The common-mode window is the range of input common mode, with the output held at the same voltage, over which gm stays at 95 % or more of its value at VCM. The tool finds it on a 5 mV grid from 0.30 to 1.20 V, and `benches/window.sp` sweeps the same range in DC with the same rule.

## Layout

The layout has three device rows, the tail at the bottom, the input pair in the middle and the mirror in its well at the top. The input pair is placed ABBA, each half holding half the fingers of its device, with a one-finger dummy at each end. The mirror is interdigitated finger by finger, ABAB, with a dummy at each end. Dummies have every terminal on the rail of their row. Each row gets one implant box over all its devices, and the rows share one vertical axis.

Gates are joined on met1 above each device, sources on a met1 bar below it, and drains on met2 across its middle. Vertical met2 risers take every terminal to horizontal met3 tracks in the channels between the rows, and vertical met4 trunks on the right join the tracks of each net. The ports are labelled on the trunks. A substrate tap runs under the tail row and between the tail and pair rows, and a well tap runs above the mirror.

## Predicted and measured figures

`zarif-sizer size` writes the predicted figures of both cells at every corner and temperature into `design/gmc_lpf.predicted.toml`. The sign-off run made for this document on 25 December 2026 (`signoff run signoff/gmc_lpf.toml`, SIGNOFF OPEN with drc, lvs, pex and rebuilt passing) ran `benches/ota.sp` and `benches/window.sp` on the extracted cells at the five corners and three temperatures. The table gives OTA1 at the process corners. OTA2 gave twice the gm of OTA1, the same gain and window and noise lower by the square root of 2, and the passive crossings matched their process corners, since the cells hold no resistor or capacitor. Each cell shows the figure predicted and then the figure measured.

| corner | gm (uS) | DC gain (dB) | noise at 1 kHz (nV/√Hz) | noise at 1 MHz (nV/√Hz) | window (V) |
|---|---|---|---|---|---|
| tt, -40 C | 48.59, 48.78 | 32.84, 32.67 | 95.8, 98.4 | 27.5, 28.3 | 0.629 to 1.027, 0.622 to 1.041 |
| tt, 27 C | 44.43, 44.51 | 32.57, 32.54 | 103.4, 104.9 | 34.4, 35.5 | 0.602 to 1.027, 0.594 to 1.041 |
| tt, 85 C | 40.31, 40.41 | 31.97, 32.02 | 112.7, 113.1 | 40.8, 42.0 | 0.583 to 1.016, 0.572 to 1.026 |
| ss, -40 C | 47.49, 47.76 | 32.92, 32.68 | 98.8, 102.3 | 27.6, 28.5 | 0.641 to 0.973, 0.635 to 0.986 |
| ss, 27 C | 43.69, 43.74 | 32.71, 32.60 | 106.0, 108.6 | 34.5, 35.7 | 0.621 to 1.006, 0.608 to 1.026 |
| ss, 85 C | 39.70, 39.76 | 32.15, 32.14 | 115.4, 117.0 | 40.9, 42.3 | 0.597 to 1.014, 0.587 to 1.027 |
| ff, -40 C | 49.71, 49.76 | 32.73, 32.65 | 92.6, 94.3 | 27.4, 28.1 | 0.620 to 1.051, 0.609 to 1.058 |
| ff, 27 C | 45.18, 45.28 | 32.43, 32.45 | 100.6, 101.0 | 34.3, 35.2 | 0.590 to 1.029, 0.581 to 1.039 |
| ff, 85 C | 41.01, 41.13 | 31.74, 31.86 | 110.0, 109.1 | 40.7, 41.8 | 0.565 to 1.014, 0.558 to 1.021 |

Measured gm lies within 0.6 % of the prediction and the DC gain within 0.25 dB, well inside 10 % and 3 dB. The noise lies within 4 % and the window ends within 20 mV. The window rows of sign-off, VCM ± 130 mV inside the window at every corner and temperature, hold with 40 mV to spare at the narrowest, ss and -40 C.

The prediction puts the mirror pole at 45 to 58 MHz. The bench reads no pole, because the mirror node is not a port. It reads the excess phase of gm at 1 MHz instead, which counts in the Q of the filter. The tool predicts that phase from the mirror doublet and from the transit time of the input pair, cdg/gm from the tables, 1.0 to 1.1 ns at L = 1.5 um. In weak inversion the pair's drain charge follows its gate late, and at f0 this delays the output current about as much as the doublet does. The prediction is -0.86 to -1.04 degrees at the corners above. After extraction the bench gives -0.99 to -1.21 degrees for OTA1 and -0.95 to -1.15 degrees for OTA2, 10 to 17 % more lag than predicted. The remainder is not separated into its sources here. `tests/test_ota_bench.py` holds the bench's excess phase on the schematic cells to the doublet and the transit time from an operating point within 20 %.

## Noise

The thermal noise of each OTA, referred to its input, is 4 k T n / gm with n between 2.8 (-40 C) and 3.4 (85 C) from the tables, below the n of 5 that the design review budgets from γ of 1.8 and 0.85. The pair and mirror in weak inversion show a smaller γ than the strong-inversion values of the review. Integrated over 1 kHz to 1 MHz through the filter, with C1 = C2 = 10 pF and each OTA at its target gm, the predicted thermal output noise is 41.0 uVrms at the worst corner (ff, 85 C), against 49.7 uVrms for n = 5 in the review's hand calculation n k T / C. The tool's integral agrees within 3 % with (0.78 n1 + 0.22 n2) k T / C for the tool's own n, where 0.78 and 0.22 are the shares of the Butterworth lowpass and bandpass shapes below f0. The flicker noise adds at most 10.6 uVrms (ss, 85 C), inside its 30 uVrms budget. `tests/test_transconductor.py` holds both comparisons. `tests/test_devices.py` compares the tables' white and flicker noise of one input-pair finger with an ngspice noise run of that device, and `tests/test_ota_bench.py` compares the bench's noise at 1 MHz with separate noise runs of the four signal devices at their operating points.

## Hand calculation

`tests/test_ota_bench.py` runs the bench on the schematic netlists at tt and 27 C and compares it with a calculation from the operating point of the devices: gm with (gm/Id) Id of M1 within 5 %, and the gain with gm/(gds2 + gds4) within 1 dB. `tests/test_transconductor.py` compares the tool's gm with the harmonic mean of the two input devices' gm (they carry unequal currents with the output at VCM) times the mirror's loss, within 3 %, and its gain with gm over the output devices' gds, within 0.5 dB.
