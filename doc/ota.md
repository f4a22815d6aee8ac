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

The sizes live in `design/gmc_lpf.sizes.toml`. The schematics, the layout and the bench bias are made from that file, and `zarif-sizer emit` refuses sizes in which OTA2 is not OTA1 with twice the fingers.

| device | role | model | finger W (um) | L (um) | fingers in ota_gm1 | fingers in ota_gm2 |
|---|---|---|---|---|---|---|
| M1, M2 | input pair | nfet_01v8_lvt | 5 | 2 | 4 each | 8 each |
| M3, M4 | mirror, M3 the diode | pfet_01v8_lvt | 2 | 1 | 2 each | 4 each |
| M5 | tail | nfet_01v8_lvt | 4 | 1 | 2 | 4 |

In the benches the tail is biased from one tail finger carrying 2.09 uA, so that the tail of OTA1 carries about 4.2 uA and gm1 is 44.4 uS at tt and 27 C.

## Layout

The layout has three device rows, the tail at the bottom, the input pair in the middle and the mirror in its well at the top. The input pair is placed ABBA, each half holding half the fingers of its device, with a one-finger dummy at each end. The mirror is interdigitated finger by finger, ABAB, with a dummy at each end. Dummies have every terminal on the rail of their row. Each row gets one implant box over all its devices, and the rows share one vertical axis.

Gates are joined on met1 above each device, sources on a met1 bar below it, and drains on met2 across its middle. Vertical met2 risers take every terminal to horizontal met3 tracks in the channels between the rows, and vertical met4 trunks on the right join the tracks of each net. The ports are labelled on the trunks. A substrate tap runs under the tail row and between the tail and pair rows, and a well tap runs above the mirror.

## First sizing

The first sizes came from the operating-point sweep of `make sweep`, which simulates the sized OTA1 at tt, ss and ff and at -40, 27 and 85 C. The table gives the figures of that run at the ends of the range.

| corner | pair gm/Id (1/V) | mirror Vsg (V) | mirror pole (MHz) | tail Vds at VCM (V) | gm (uS) | DC gain (dB) |
|---|---|---|---|---|---|---|
| tt, 27 C | 23.3 | 0.55 | 119 | 0.26 | 44.1 | 34.0 |
| ss, -40 C | 27.0 | 0.74 | 152 | 0.20 | 47.7 | 34.1 |
| ff, 85 C | 20.6 | 0.38 | 100 | 0.31 | 40.7 | 33.4 |

The mirror pole is estimated from gm of M3 and the gate capacitance of M3 and M4 alone, so it leaves out the drain and wiring capacitance of the mirror node.

## Figures after extraction

`signoff run signoff/gmc_lpf.toml` runs `benches/ota.sp` on the extracted cells at the five corners of the specification and at -40, 27 and 85 C. The rows are stretch rows, printed and not gating. The tail current is set by the ideal bench source, so gm follows the temperature here; in the filter the constant-gm bias holds it.

| figure | least | greatest | stretch range |
|---|---|---|---|
| gm of ota_gm1 | 39.6 uS (ss, 85 C) | 49.2 uS (ff, -40 C) | 37.7 to 51.1 uS |
| gm of ota_gm2 against ota_gm1 | 2.000 | 2.000 | 1.9 to 2.1 |
| DC gain of ota_gm1 and of ota_gm2 | 33.4 dB (ff, 85 C) | 34.1 dB (tt, -40 C) | at least 31 dB |

## Hand calculation

`tests/test_ota_bench.py` runs the bench on the schematic netlists at tt and 27 C and compares it with a calculation from the operating point of M1. There M1 carries 1.93 uA at a gm/Id of 23.3 V⁻¹, so gm = (gm/Id) Id = 45.0 uS, against 44.1 uS from the bench. The gain gm/(gds2 + gds4) comes to 34.1 dB, against 34.0 dB from the bench. The test holds gm within 5 % and the gain within 1 dB.
