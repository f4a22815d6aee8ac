# Device tables

The sizing tool reads the kit's devices from tables, not from equations. `zarif_sizer.characterise` runs ngspice on single devices of the sky130A models and writes the tables into the package, and `zarif_sizer.devices` reads them back. `make tables` remakes them, with one ngspice run for each model, corner and temperature, each in its own folder under `build/tables/work` and on one thread. The files say in their first line that they are generated. Sign-off remakes the tables apart (`make build/tables`) and compares them byte for byte with the committed ones, so a change to the generator or the models shows as a difference.

## Transistors

Each transistor table holds one finger (nf = 1) of a fixed width. The tool sizes every device in whole fingers of that width, so a table value times the finger count is the device. That holds to a few per cent: the kit's multi-finger devices carry 1.5 to 4 % more current than as many single fingers at the operating points of the transconductors (Lowpass block gmc_lpf, section Prediction against extraction).

| axis | values |
|---|---|
| model and finger width | nfet_01v8_lvt, 4 um; pfet_01v8_lvt, 2 um |
| corner | tt, ss, ff |
| temperature | -40, 27 and 85 C |
| L | 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um |
| Vgs | 0 to 1.2 V, in steps of 12.5 mV from 0.25 to 0.7 V and of 25 mV outside that band |
| Vds | 0.025 to 0.075 V in steps of 5 mV, then 0.0875, 0.1, 0.125, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.9 and 1.2 V |
| Vsb | 0, 0.1, 0.2, 0.3, 0.4, 0.6 and 0.9 V for the nfet; 0 V for the pfet, whose body is on its source in every cell |

The gate steps are coarser outside the band, since the logarithm of the current is linear in the gate voltage in weak inversion and nearly so in strong inversion. The band, the fine drain steps near the foot of the output curve and the body steps of 0.1 V keep the interpolation within the bar of `tests/test_table_accuracy.py` where the sized devices operate (see Checks).

The pfet is driven with negative voltages and stored in magnitudes, so both models read alike. Over the whole grid the table holds the drain current, gm and gds. At |Vds| = 0.4 V with the body on the source it also holds the gate capacitance cgg, the drain capacitance (junction plus gate-drain overlap), the magnitude of the drain charge's derivative with respect to the gate voltage, cdg, and the drain current noise density at 10 Hz, 1 kHz and 100 MHz. cdg over gm is the channel's transit time, which delays the drain current behind the gate. The noise comes from an ngspice `noise` run in which the drain current flows through a zero-volt source that a 1 ohm current-controlled source reads. The white part is the 100 MHz value. At 1 GHz the noise of the body resistors, coupled through the junction capacitance, shows above the channel noise of a finger below about 10 nA, so 1 GHz is not used. The flicker part at 1 kHz is the 1 kHz value less the white part, and its slope comes from the 10 Hz value.

`Model.point` reads the current, gm and gds at any (Vgs, Vds, Vsb) inside the grid by trilinear interpolation of their logarithms, which is exact in weak inversion. `Model.saturation` reads the capacitances and noise against the logarithm of the current per finger, so that a device with its source above the body finds the value of its own current density. A query outside the grid raises `TableError` and is never extrapolated. Lengths, corners and temperatures are read only at their grid values.

The values keep 14 mantissa bits, a relative step of 6e-5, and the archive is an npz compressed with xz of 5.5 MB (5 505 260 bytes). On 25 December 2026 `.venv/bin/python -m zarif_sizer.characterise --out build/accuracy2/tables --work build/accuracy2/work --jobs 3`, the job of `make tables` with three ngspice runs at a time, took 28 s on three cores, and `cmp` found its two files the same as the committed ones. A missing, truncated or garbled file, an array of the wrong shape and a value that is not a positive number each raise `TableError` when the tables load.

## Passives

`passives.toml` holds res_high_po (w = 1.41 um at l = 10 and 20 um) and cap_mim_m3_1 (10 by 10 and 30 by 30 um) at the passive corners nominal, low and high (the kit's tt, ll and hh sections) and at the three temperatures. The table from `make tables` gives these figures.

| figure | low | nominal | high |
|---|---|---|---|
| res_high_po body, ohm per square at 27 C (from the two lengths) | 277 | 325 | 370 |
| res_high_po at l = 20 um, -40 C and 85 C against 27 C | | -2.7 %, +3.2 % | |
| cap_mim_m3_1, fF per um² (30 by 30 um) | 1.79 | 2.02 | 2.27 |

ngspice applies the temperature coefficient of res_high_po and none to the capacitor.

## Checks

`tests/test_devices.py` compares the tables with ngspice runs of single devices at points off the grid. At Vgs = 0.45625 V, Vds = 0.45 V and Vsb = 0.15 V a run on 25 December 2026 gave the table's current and gm of an nfet_01v8_lvt finger at L = 2 um within 0.09 % and 0.23 % of ngspice, and those of a pfet_01v8_lvt finger within 0.12 % and 0.15 %. At 0.5 uA per finger the white noise and the flicker noise at 1 kHz lie within 0.5 % of an ngspice noise run. The tests also refuse each kind of garbled table and each query outside the grid. `tests/test_characterise.py` runs one small job of the generator and holds its parsers to garbled input.

`tests/test_table_accuracy.py` holds the tables to ngspice where the sized design operates. It solves ota_gm1, ota_gm2 and bias_gm of `design/gmc_lpf.sizes.toml` with the tool's own solves (`bias.operate` and `transconductor.operate`) at the five sign-off corners, the three temperatures and the 64 trim codes, and takes the terminal voltages of each device from the nets of the emitted cells. Each device gets a box of Vgs, Vds and Vsb at each process corner and temperature, widened by 20 mV and kept on the grid. The start-up latch is left out, since it is sized by simulation and idles once the core runs. The closed trim switches are taken where the tool reads them, with the gate at 1.2 V and the drain at 25 mV.

With a fixed seed the test draws 10 points in each box, 1980 in all, and runs single fingers of the tables' width at them in one ngspice operating point run per corner and temperature, each on one thread. The table's id and gm must lie within 1 % of ngspice. gds must lie within 5 % on the devices of the OTAs, whose gain and mirror pole read it, and is not held on the bias devices, whose solves read no gds. A point that ngspice does not run or whose line cannot be read fails the test. The test also refuses each kind of garbled ngspice output and holds its comparison to made-up values.

`PYTHONPATH=. .venv/bin/python tests/test_table_accuracy.py` prints the region and the worst errors inside it. It also prints the worst errors outside it, on a draw of 16 points for each model, length, corner and temperature over the whole grid, less those that fall in a box. `PYTHONPATH=.` makes the script read the package of its own tree, since a worktree that shares its `.venv` would otherwise read the tables of the tree that the editable install names. With `ACCURACY_TABLES` set to another table folder, such as one that the generator writes with `--out`, the test and the script read their lookups from that folder, while the region is still solved on the committed tables.

### Region of the sized design

The script gave this region on 25 December 2026 for the committed tables and `design/gmc_lpf.sizes.toml`. The voltages are the widened boxes over every corner and temperature, and the currents are those of the tables at the solved points. Both OTAs give the same boxes.

| device | model, L | Vgs (V) | Vds (V) | Vsb (V) | current per finger |
|---|---|---|---|---|---|
| bias_gm MP1 | pfet, 4 um | 0.397 to 0.911 | 0.633 to 0.854 | 0 | 220 nA to 1.11 uA |
| bias_gm MP2 | pfet, 4 um | 0.397 to 0.911 | 0.397 to 0.911 | 0 | 219 nA to 1.11 uA |
| bias_gm MP3 | pfet, 4 um | 0.397 to 0.911 | 0.500 to 0.725 | 0 | 220 nA to 1.10 uA |
| bias_gm MP4 | pfet, 4 um | 0.397 to 0.911 | 0.622 to 0.839 | 0 | 220 nA to 1.11 uA |
| bias_gm MC1 | nfet, 1.5 um | 0.364 to 0.584 | 0.235 to 0.452 | 0.058 to 0.194 | 220 nA to 1.12 uA |
| bias_gm MN1 | nfet, 1.5 um | 0.346 to 0.567 | 0.058 to 0.194 | 0 to 0.020 | 220 nA to 1.11 uA |
| bias_gm MC2 | nfet, 1.5 um | 0.286 to 0.521 | 0.110 to 0.613 | 0.115 to 0.279 | 28.2 to 135 nA |
| bias_gm MN2 | nfet, 1.5 um | 0.267 to 0.503 | 0.058 to 0.194 | 0.037 to 0.105 | 27.4 to 139 nA |
| bias_gm MV | nfet, 4 um | 0.475 to 0.700 | 0.475 to 0.700 | 0 to 0.020 | 1.31 to 6.69 uA |
| bias_gm MRC | nfet, 1.5 um | 0.437 to 0.603 | 0.026 to 0.362 | 0.197 to 0.363 | 220 nA to 1.11 uA |
| bias_gm MR | nfet, 4 um | 0.361 to 0.578 | 0.197 to 0.363 | 0 to 0.020 | 196 to 989 nA |
| bias_gm MS | nfet, 0.35 um | 1.180 to 1.200 | 0.025 to 0.045 | 0 to 0.020 | 34.1 to 64.5 uA |
| ota_gm1 and ota_gm2 M1 | nfet, 1.5 um | 0.407 to 0.602 | 0.206 to 0.559 | 0.193 to 0.388 | 217 nA to 1.09 uA |
| ota_gm1 and ota_gm2 M2 | nfet, 1.5 um | 0.407 to 0.602 | 0.407 to 0.602 | 0.193 to 0.388 | 224 nA to 1.13 uA |
| ota_gm1 and ota_gm2 M3 | pfet, 1 um | 0.273 to 0.781 | 0.273 to 0.781 | 0 | 289 nA to 1.46 uA |
| ota_gm1 and ota_gm2 M4 | pfet, 1 um | 0.273 to 0.781 | 0.385 to 0.425 | 0 | 281 nA to 1.40 uA |
| ota_gm1 and ota_gm2 M5 | nfet, 4 um | 0.361 to 0.578 | 0.193 to 0.388 | 0 to 0.020 | 196 to 988 nA |

Every device runs far above deep subthreshold. Two of them sit where the output curve bends. bias_gm MRC comes down to a drain voltage of 46 mV at ff and 85 C, among the 5 mV drain steps, and the mirror diode M3 of the OTAs comes down to |Vds| = 0.29 V at ff and 85 C, in the cell between 0.25 and 0.3 V where the pfet's knee lies.

### Worst errors

On 25 December 2026 `.venv/bin/python -m pytest -q -p no:cacheprovider tests/test_table_accuracy.py tests/test_devices.py tests/test_characterise.py` passed all 161 tests on the committed tables, so no value in the region misses its bar. The script's run of the same day gave these worst errors, inside the region and outside it on 2295 points of the whole grid, 1823 of them at 1 nA per finger and above.

| figure | worst error | device | corner | Vgs, Vds, Vsb (V) |
|---|---|---|---|---|
| id inside | -0.50 % | ota_gm2 M3, pfet, L = 1 um | ss, -40 C | 0.713, 0.731, 0 |
| gm inside | -0.83 % | bias_gm MRC, nfet, L = 1.5 um | ff, 85 C | 0.492, 0.079, 0.346 |
| gds inside, OTA devices | +3.8 % | ota_gm1 M3, pfet, L = 1 um | ff, 85 C | 0.311, 0.340, 0 |
| gds inside, bias devices, not held | +15 % | bias_gm MP3, pfet, L = 4 um | ff, 85 C | 0.596, 0.711, 0 |
| id outside, at 6 fA | +2.9 % | nfet, L = 0.35 um | tt, -40 C | 0.144, 0.149, 0.797 |
| id outside, 1 nA and above | -1.8 % | pfet, L = 0.75 um | tt, 85 C | 1.189, 0.715, 0 |
| gm outside | -3.9 % | nfet, L = 3 um | tt, 85 C | 1.123, 0.700, 0.170 |
| gds outside | +43 % | nfet, L = 3 um | ss, 85 C | 1.132, 0.734, 0.170 |

The former grid, with gate steps of 25 mV, 11 drain and 4 body points, erred by up to -7.1 % in gm at bias_gm MRC at ff and 85 C inside the region of the former design, in a run of this test on 25 December 2026, and was refined for that reason.
