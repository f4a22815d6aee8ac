# zarif-sizer

zarif-sizer turns a filter specification into sized transistor netlists, schematics and layouts on SKY130. Its method is the OTA-C synthesis of Analog Signal Processing, section 8.3 (CMOS OTA-C active filters). The first block is `gmc_lpf`, a second-order gm-C Butterworth lowpass at 1 MHz on a 1.2 V supply, built from two five-transistor transconductors, `ota_gm1` and `ota_gm2`, whose tails are set by the constant-gm bias `bias_gm` with a six-bit trim of its resistor.

## Commands

On a fresh machine these two commands do all set-up.

| command | what it does |
|---|---|
| `make` | makes the virtual environment `.venv`, installs the package and runs the main job on the default specification `specs/gmc_lpf.toml`: it sizes the section, both transconductors, the bias core and the two capacitor arrays from the device tables, predicts the block's figures after the factory trim, and writes the sizes, the predicted figures and the report `gmc_lpf.md` into `build/sized/` (under 10 s, as `make bench` gives) |
| `make test` | makes the environment and the schematic netlists, then runs the tests with pytest |

Further targets build the views and judge them.

| target | output |
|---|---|
| `make sizes` | runs the main job and copies its sizes and predicted figures into `design/`, where the schematics and the layout are made from |
| `make bench` | runs the main job five times on one core and prints the median wall time, 8.49 s in the run of 25 December 2026 at 18:46 UTC |
| `make tables` | characterises the kit's devices with ngspice into the device tables in `zarif_sizer/tables/` (about 20 s on 8 cores) |
| `make schematics` | rewrites the committed schematics and symbols in `schematics/` from `design/gmc_lpf.sizes.toml` |
| `make netlists` | SPICE netlists of the schematics in `build/netlist/`, written by xschem |
| `make layout` | device cells from Magic's generators (`layout/devices.tcl`) and the placed and wired cells from `layout/place.py`, in `build/gds/` |
| `make views` | the schematics, netlists, layouts and device tables made again apart, which sign-off reads and compares |
| `make signoff` | `signoff run signoff/gmc_lpf.toml` on the views just built |
| `make compare` | `zarif-sizer compare`: every predicted figure against its value after extraction in the last sign-off run, with its accuracy band, and the misses, which `signoff/pending` must list as `sizer:prediction:FIGURE` |

The command `zarif-sizer synth` sizes any section of Table 8.1, or the general structure of equation 8.12, for a target given by f0 and Q, by a named prototype or by its coefficients, and prints the gm of every OTA and the maximum input amplitude of equation 8.15. For example, `.venv/bin/zarif-sizer synth c --f0 1e6 --q 5 --c1 10 --c2 10 --vs 0.1 --is 4` sizes a 1 MHz bandpass with Q = 5. The networks and their derivation are in the note OTA-C synthesis.

## Tools

The flow needs ngspice, xschem, Magic, KLayout's Python module and the sky130A process kit under `PDK_ROOT`. It also needs `signoff`, the sign-off command of the analog platform group. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. What is not met yet stands in `signoff/pending`, one row each. The limits of the specification are in `signoff/gmc_lpf.limits.toml`, which the project copies unchanged and never edits.

## Layout of the repository

| folder | contents |
|---|---|
| `zarif_sizer/` | the package: prototypes, synthesis, nodal analysis, the amplitude bound, the specification reader, the device tables and their generator, the transconductor sizing, the bias core sizing with the spread of f0 from mismatch and the trim arithmetic, the block's prediction with the capacitor pre-distortion, its noise and HD3, the outline of each cell, the comparison with a sign-off run, the schematic writer and the command line |
| `specs/` | filter specifications |
| `design/` | the committed sizes and predicted figures, both written by the main job |
| `schematics/` | xschem schematics and symbols of `ota_gm1`, `ota_gm2`, `bias_gm` and the block `gmc_lpf`, generated from the sizes |
| `layout/` | the device generator script, the row plans of the transconductor cells and of the bias cell, the placement and wiring of the rows, and the floorplan of the block with its capacitor arrays |
| `benches/` | the ngspice decks that sign-off runs, `ota` and `window` for the transconductors, `bias` and `startup` for the bias, and `ac`, `op`, `noise` and `hd3` for the block, with the factory trim that every block deck shares, the harmonic analysis of the `hd3` deck and the script that parts the flicker noise from the thermal |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the synthesis method, the device tables, the transconductor notes, the constant-gm bias notes, the notes of the lowpass block and the design review table |
| `tests/` | unit tests, their cases and the planted faults |
| `benchmarks/` | the timing of the main job behind `make bench` |
