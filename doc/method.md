# OTA-C synthesis

zarif-sizer sizes second-order OTA-C sections by the method of Analog Signal Processing, section 8.3 (CMOS OTA-C active filters). A section realises

G(s) = (a2 s² + a1 s + a0) / (s² + b1 s + b0)

with ideal transconductors and two grounded capacitors, C1 and C2. The text gives the design relations of the general structure (equation 8.12) and of nine minimum-OTA sections (Table 8.1), but its figures were lost in transcription. This note derives the networks that those relations size. The package holds them as data in `zarif_sizer.synthesis`.

## Conventions

An OTA with inputs p and m and output node n drives the current gm (V(p) − V(m)) into n. The node `vin` is the filter input at 1 V, and `gnd` is the signal ground, which is VCM on chip. C1 and C2 go from their nodes to ground. Throughout, ω1 = gm1/C1 and ω2 = gm2/C2. An input OTA that feeds `vin` into a node is counted by its signed transconductance g, positive when `vin` is at its + input, and k = g/C of the capacitor at that node.

## Reduced structure

This structure has no s² term (a2 = 0). It is the two-integrator loop of the lowpass block.

| OTA | + input | − input | output | role |
|---|---|---|---|---|
| 1 | gnd | out | v1 | first integrator |
| 2 | v1 | out | out | damped second integrator |
| input | vin | gnd | v1 | sets a0, gain g1 |
| input | vin | gnd | out | sets a1, gain g2 |

C1 is at `v1` and C2 at `out`, which carries G. Kirchhoff's current law at the two nodes gives

s C1 V1 = −gm1 Vout + g1 Vin, and s C2 Vout = gm2 (V1 − Vout) + g2 Vin.

With k1 = g1/C1 and k2 = g2/C2 this solves to

Vout/Vin = (k2 s + ω2 k1) / (s² + ω2 s + ω1 ω2),

V1/Vin = (k1 s + ω2 k1 − ω1 k2) / (s² + ω2 s + ω1 ω2).

Matching coefficients gives b1 = ω2, b0 = ω1 ω2, a1 = k2 and a0 = b1 k1. So gm2/C2 = b1, gm1/C1 = b0/b1, g2/C2 = a1 and g1/C1 = a0/b1. When a0 = b0, the input OTA into `v1` has the transconductance of OTA1 and drives the same node. OTA1 then takes `vin` at its + input instead of ground, and the input OTA is saved. This is the merge of the rows marked a0 = b0 in Table 8.1.

## General structure

The general structure adds an output stage for the s² term. OTA3 compares `vin` with `v2` and drives `out`, where OTA4, wired as a resistor of 1/gm4, is the only load.

| OTA | + input | − input | output | relation of equation 8.12 |
|---|---|---|---|---|
| 1 | gnd | out | v1 | gm1/C1 = b0/b1 |
| 2 | out | v1 | v2 | gm2/C2 = b1/a2 |
| 3 | vin | v2 | out | gm3/gm4 = a2 |
| 4 | gnd | out | out | load of out, set with OTA3 |
| 5 | vin | gnd | v1 | gm5/C1 = a0/b1 |
| 6 | gnd | vin | v2 | gm6/C2 = a1/a2 |

C1 is at `v1` and C2 at `v2`. The node equations are

s C1 V1 = −gm1 Vout + g5 Vin, s C2 V2 = gm2 (Vout − V1) + g6 Vin, and gm4 Vout = gm3 (Vin − V2).

With a = gm3/gm4, k5 = g5/C1 and k6 = g6/C2 they solve to

Vout/Vin = a (s² − k6 s + ω2 k5) / (s² + a ω2 s + a ω1 ω2),

V2/Vin = ((a ω2 + k6) s + a ω1 ω2 − ω2 k5) / (s² + a ω2 s + a ω1 ω2),

V1/Vin = ((k5 − a ω1) s + a (k5 ω2 + ω1 k6)) / (s² + a ω2 s + a ω1 ω2).

Matching coefficients gives a2 = a, b1 = a2 ω2, b0 = a2 ω1 ω2 = b1 ω1, a0 = b1 k5 and a1 = −a2 k6. These are the five relations of equation 8.12. OTA6 must feed −Vin into `v2` for a1 > 0, so its inputs are swapped against OTA5. The tool swaps the inputs of OTA5 for a0 < 0 and those of OTA6 for a1 < 0, and asks a2 > 0, a1 ≠ 0 and a0 ≠ 0 of the general section.

The relations fix only the ratio gm3/gm4. The tool sets gm4 = gm2, so that with a2 = 1 the loop and the output stage use one transconductor design.

As a2 goes to zero the output stage vanishes. Writing the voltage of `v2` as −Vout/a2 and C2 as a2 times the capacitor at that node turns the general structure into the reduced one, with OTA2 driving `out` from `v1` and `out`, and OTA6 feeding +Vin into `out` with g/C2 = a1. This is why the sections without an s² term use the reduced structure.

## Sections of Table 8.1

Each section is one of the two structures with the OTAs it does not need left out, numbered as in the table. Where the table fixes a0 = b0, the input OTA into `v1` is merged into OTA1.

| section | kind | G(s) | structure | OTAs | inputs from vin | constraints |
|---|---|---|---|---|---|---|
| (a) | lowpass | a0 / D | reduced | 3 | OTA3 into v1, gm3/C1 = a0/b1 | a0 > 0 |
| (b) | lowpass | a0 / D | reduced | 2 | OTA1 at + input | a0 = b0 |
| (c) | bandpass | a1 s / D | reduced | 3 | OTA3 into out, gm3/C2 = a1 | a1 > 0 |
| (d) | highpass | a2 s² / D | general | 4 | OTA3 only | a2 > 0 |
| (e) | bandpass | (a1 s + a0) / D | reduced | 4 | OTA3 into v1, gm3/C1 = a0/b1, OTA4 into out, gm4/C2 = a1 | a1 > 0, a0 > 0 |
| (f) | bandpass | (a1 s + a0) / D | reduced, read at v1 | 2 | OTA1 at + input | a1 = b0/b1, a0 = b0 |
| (g) | notch | (a2 s² + a0) / D | general | 4 | OTA1 at + input | a2 > 0, a0 = b0 |
| (h) | notch | (a2 s² + a0) / D | general | 5 | OTA5 into v1, gm5/C1 = a0/b1 | a2 > 0, a0 > 0 |
| (i) | allpass | (s² − b1 s + b0) / D | general | 5 | OTA1 at + input, OTA5 into v2 with + input at vin, gm5/C2 = b1 | a2 = 1, a1 = −b1, a0 = b0 |

D is s² + b1 s + b0. Every section also has gm1/C1 = b0/b1, and gm2/C2 = b1 in the reduced structure or b1/a2 in the general one. Zero coefficients and the fixed ones are compared to a relative tolerance of 1e-9, since the prototypes come from scipy.signal in floating point.

Section (f) is the lowpass (b) read at `v1`. There V1/Vin = ω1 (s + ω2)/D, so a1 = b0/b1 and a0 = b0 with no further OTA.

In the allpass (i) the text prints the numerator as s² + b1 s + b0, which is the denominator. The relation gm5/C2 = b1 with a2 = 1 is the general structure's gm6/C2 = |a1|/a2 at a1 = −b1, so the numerator is s² − b1 s + b0. OTA5 then feeds +Vin into `v2`.

## Node functions

The amplitude bound of equation 8.15 needs, for every OTA k, the voltage transfer function H_k from `vin` to its output node and the transfer admittance Y_k from `vin` to its output current. The tool takes H_k from the closed forms above and Y_k = gm_k (H(p) − H(m)) of its inputs. For section (b) these are the functions of the text's first example, H1 = (1 + s Q/ω0) H2 and Y1 = gm1 (1 − H2). OTAs that share an output node share H_k.

## Check by nodal analysis

`zarif_sizer.nodal` solves the ideal network of a sized section numerically, each OTA a voltage-controlled current source and each capacitor grounded. tests/test_synthesis.py compares its output node with the target G(s), and its node voltages and OTA currents with the closed forms, at seven frequencies from 1 kHz to 10 MHz and three pairs of C1 and C2, to 1e-6 relative. All ten sections pass in `make test`.

## Worked examples

Both examples of the text use symmetric OTAs at ±5 V with Vs = 3.27 V and Is = 560 uA, a 3 MHz Butterworth denominator, C1 = 100 pF and C2 = 50 pF. They are comparison tests in tests/test_worked_example.py and never a pass mark for the blocks of the project.

| example | section | text | tool | least term |
|---|---|---|---|---|
| Butterworth lowpass | (b) | 0.34 V | 0.343 V | Is1/\|Y1\|max |
| allpass | (i) | 0.21 V | 0.2101 V | Is1/\|Y1\|max |

The text gives no band or gm4 for the allpass. The tool's figure takes the first example's passband, 0 to 3 MHz, and gm4 = gm2, which makes all five OTAs 1.33 mA/V as the text's "the same OTAs" asks. OTA1 then carries gm1 (1 − G), which reaches 2 gm1 at f0, where the allpass phase is −180 degrees. The five current terms (0.21 to 0.42 V) lie well below the five voltage terms (1.6 to 3.3 V), as the text says.

## Command line

`zarif-sizer synth` sizes one section and prints the gm of every OTA, the maxima of |H_k| and |Y_k| over a band and the bound of equation 8.15. The target comes from `--f0` with `--q` (the standard form of the section's kind), from `--f0` with `--prototype` (Butterworth, Chebyshev with `--ripple-db`, or Bessel, lowpass and highpass), or from `--a2 --a1 --a0 --b1 --b0` in rad/s. The band is 0 to f0 unless `--band` gives it. A negative value is written with an equals sign, as in `--a1=-2.67e7`. The second worked example is

    zarif-sizer synth i --a2 1 --a1=-2.66573e7 --a0 3.55306e14 --b1 2.66573e7 --b0 3.55306e14 \
        --c1 100 --c2 50 --vs 3.27 --is 560

A target that the section cannot realise, Q or f0 at or below zero, a missing coefficient or a bad capacitor stops the command with the quantity named, and nothing is printed on the standard output.
