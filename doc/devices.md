# Device tables

The sizing tool reads the kit's devices from tables, not from equations. `zarif_sizer.characterise` runs ngspice on single devices of the sky130A models and writes the tables into the package, and `zarif_sizer.devices` reads them back. `make tables` remakes them, with one ngspice run for each model, corner and temperature, each in its own folder under `build/tables/work` and on one thread. The files say in their first line that they are generated. Sign-off remakes the tables apart (`make build/tables`) and compares them byte for byte with the committed ones, so a change to the generator or the models shows as a difference.

## Transistors

Each transistor table holds one finger (nf = 1) of a fixed width. The tool sizes every device in whole fingers of that width, so a table value times the finger count is the device.

| axis | values |
|---|---|
| model and finger width | nfet_01v8_lvt, 4 um; pfet_01v8_lvt, 2 um |
| corner | tt, ss, ff |
| temperature | -40, 27 and 85 C |
| L | 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um |
| Vgs | 0 to 1.2 V in steps of 25 mV |
| Vds | 0.025, 0.05, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.9 and 1.2 V |
| Vsb | 0, 0.3, 0.6 and 0.9 V for the nfet; 0 V for the pfet, whose body is on its source in every cell |

The pfet is driven with negative voltages and stored in magnitudes, so both models read alike. Over the whole grid the table holds the drain current, gm and gds. At |Vds| = 0.4 V with the body on the source it also holds the gate capacitance cgg, the drain capacitance (junction plus gate-drain overlap), the magnitude of the drain charge's derivative with respect to the gate voltage, cdg, and the drain current noise density at 10 Hz, 1 kHz and 100 MHz. cdg over gm is the channel's transit time, which delays the drain current behind the gate. The noise comes from an ngspice `noise` run in which the drain current flows through a zero-volt source that a 1 ohm current-controlled source reads. The white part is the 100 MHz value. At 1 GHz the noise of the body resistors, coupled through the junction capacitance, shows above the channel noise of a finger below about 10 nA, so 1 GHz is not used. The flicker part at 1 kHz is the 1 kHz value less the white part, and its slope comes from the 10 Hz value.

`Model.point` reads the current, gm and gds at any (Vgs, Vds, Vsb) inside the grid by trilinear interpolation of their logarithms, which is exact in weak inversion. `Model.saturation` reads the capacitances and noise against the logarithm of the current per finger, so that a device with its source above the body finds the value of its own current density. A query outside the grid raises `TableError` and is never extrapolated. Lengths, corners and temperatures are read only at their grid values.

The values keep 14 mantissa bits, a relative step of 6e-5, and the archive is an npz compressed with xz, about 1.3 MB. A missing, truncated or garbled file, an array of the wrong shape and a value that is not a positive number each raise `TableError` when the tables load.

## Passives

`passives.toml` holds res_high_po (w = 1.41 um at l = 10 and 20 um) and cap_mim_m3_1 (10 by 10 and 30 by 30 um) at the passive corners nominal, low and high (the kit's tt, ll and hh sections) and at the three temperatures. The table from `make tables` gives these figures.

| figure | low | nominal | high |
|---|---|---|---|
| res_high_po body, ohm per square at 27 C (from the two lengths) | 277 | 325 | 370 |
| res_high_po at l = 20 um, -40 C and 85 C against 27 C | | -2.7 %, +3.2 % | |
| cap_mim_m3_1, fF per um² (30 by 30 um) | 1.79 | 2.02 | 2.27 |

ngspice applies the temperature coefficient of res_high_po and none to the capacitor.

## Checks

`tests/test_devices.py` compares the tables with ngspice runs of single devices at points off the grid. At Vgs = 0.4625 V, Vds = 0.5 V and Vsb = 0.15 V the table's current and gm of an nfet_01v8_lvt finger at L = 2 um lie within 0.4 % and 1.6 % of ngspice, and those of a pfet_01v8_lvt finger within 0.5 %. At 0.5 uA per finger the white noise and the flicker noise at 1 kHz lie within 0.5 % of an ngspice noise run. The tests also refuse each kind of garbled table and each query outside the grid. `tests/test_characterise.py` runs one small job of the generator and holds its parsers to garbled input.
