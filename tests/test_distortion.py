import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from zarif_sizer import bias, devices, distortion, predict
from zarif_sizer.emit import Part
from zarif_sizer.errors import SpecificationError
from zarif_sizer.spec import read_specification
from zarif_sizer.transconductor import Cell

NFET, PFET = devices.MODELS
VDD = 1.2
VCM = 0.78
C = 10e-12
PEAK = 0.1
# n UT of the ideal fingers, half the span of their pair's tanh
SLOPE_V = 0.04
TAIL_A = 3.6e-6
# Id at VCM of a pair finger of OTA1, which carries half the tail over 6 fingers
PAIR_A = TAIL_A / 12
# the output cubic that puts the output's term near the pair's at the test tone
CUBIC = 4.0
NOMINAL = bias.NOMINAL


class Ideal:
    """Device table of an ideal weak-inversion finger, Id = PAIR_A exp((vgs - 0.5 V - 0.2 vsb) / n UT) g(vds) with
    g = 1 + early vds + cubic (vds - centre)³, on a fine grid. Its gm and gds are exact."""

    def __init__(self, name, bodies, early=1e-6, cubic=0.0, centre=VDD - VCM):
        self.name = name
        self.vgs = np.round(np.arange(0.0, 1.2001, 0.025), 6)
        self.vds = np.round(np.arange(0.025, 1.2001, 0.025), 6)
        self.vsb = np.asarray(bodies, dtype=float)
        self.saturation_vds = 0.4
        self.early, self.cubic, self.centre = early, cubic, centre

    def drain(self, vds):
        return 1 + self.early * vds + self.cubic * (vds - self.centre) ** 3

    def point(self, corner, temperature_c, length_um, vgs, vds, vsb=0.0):
        vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vgs, vds, vsb)))
        channel = PAIR_A * np.exp((vgs - 0.5 - 0.2 * vsb) / SLOPE_V)
        slope = self.early + 3 * self.cubic * (vds - self.centre) ** 2
        return devices.Point(id=channel * self.drain(vds), gm=channel * self.drain(vds) / SLOPE_V, gds=channel * slope)


def ideal_tables(cubic=0.0):
    return {NFET: Ideal(NFET, (0.0, 0.3, 0.6, 0.9)), PFET: Ideal(PFET, (0.0,), cubic=cubic)}


def output_cubic(tables, tail_a):
    """a3 of an OTA's output current against its output voltage about VCM. At the DC point the output device
    carries the output side's current, and the diode the rest of the tail: I3 g(Vsd) / g(Vsg of the diode) = I2 with
    g(Vsd) = 1 at VCM, so the output device gives I3 g(Vsd) / g(Vsg) = I_tail g(Vsd) / (1 + g(Vsg))."""
    mirror = tables[PFET]
    diode_a, gate = tail_a / 2, 0.5
    for _ in range(50):
        gate = 0.5 + SLOPE_V * math.log(diode_a / 3 / PAIR_A / mirror.drain(gate))
        diode_a = tail_a * mirror.drain(gate) / (1 + mirror.drain(gate))
    return -mirror.cubic * tail_a / (1 + mirror.drain(gate))


def cells():
    return tuple(Cell(name, 0.0, {"pair": Part(NFET, 4, 1.5, 6 * ratio), "mirror": Part(PFET, 2, 1, 3 * ratio),
                                  "tail": Part(NFET, 4, 4, 9 * ratio)})
                 for name, ratio in (("ota_gm1", 1), ("ota_gm2", 2)))


def ideal_case(cubic=0.0):
    """Design, OTAs, network and tables of section (b) built from ideal fingers: each OTA gives
    I_tail tanh(vd / 2 n UT) and, with `cubic`, a cubic in its output voltage."""
    design = SimpleNamespace(cells=cells(), vcm_v=VCM)
    tails = (TAIL_A, 2 * TAIL_A)
    otas = tuple(predict.Ota(gm=tail / (2 * SLOPE_V), go=0.0, pole=math.inf, delay=0.0, gate_f=0.0, drain_f=0.0,
                             tail_a=tail, span_v=2 * SLOPE_V) for tail in tails)
    network = predict.Network(gm=tuple(ota.gm for ota in otas), c_v1=C, c_out=C)
    return design, otas, network, ideal_tables(cubic)


def ideal_harmonic(case, tone_hz, **terms):
    design, otas, network, tables = case
    return distortion.harmonic(design, otas, network, tables, "tt", 27.0, VDD, tone_hz, PEAK, **terms)


def decibels(value):
    return 20 * math.log10(abs(value) / PEAK)


# hand-calculated cases

@pytest.mark.parametrize("tone_hz, within", [(1e4, 0.005), (1e5, 0.2)])
def test_an_ideal_pair_gives_the_cubic_of_its_tanh(tone_hz, within):
    """Ideal fingers make each OTA I_tail tanh(vd / 2 n UT), whose cubic term predict.third_harmonic takes alone. The
    tanh's fifth-order term takes about 0.1 dB off at 100 kHz, and nothing else may differ."""
    case = ideal_case()
    hand = predict.third_harmonic(case[2], (2 * SLOPE_V, 2 * SLOPE_V), tone_hz, PEAK)
    assert decibels(ideal_harmonic(case, tone_hz)) == pytest.approx(hand, abs=within)


def test_a_static_cubic_of_the_output_at_a_low_tone():
    """Far below f0 v1 and out follow vin, and OTA1's output current a3 v1³ reaches out as a3 v1³ / gm1, so
    HD3 = 20 log10(|a3| A² / (4 gm1)), about -60 dB here. The pair's own cubic lies 120 dB lower at 1 kHz."""
    case = ideal_case(10.0)
    hand = 20 * math.log10(abs(output_cubic(case[3], TAIL_A)) * PEAK ** 2 / (4 * case[2].gm[0]))
    assert decibels(ideal_harmonic(case, 1e3)) == pytest.approx(hand, abs=0.02)


def test_the_output_cubic_reaches_out_through_the_network_with_its_phase():
    """At the test tone the output cubic of each OTA, a3 V³ / 4 at three times the tone, enters out as an error
    -I3 / gm in series with that OTA's input."""
    tone_hz = 1e5
    case = ideal_case(CUBIC)
    network, tables = case[2], case[3]
    v1, out = (value[0] for value in predict.nodes(network, tone_hz))
    scale = PEAK / abs(out)
    hand = 0j
    for source, tail, swing, gm in zip(distortion.SOURCES, (TAIL_A, 2 * TAIL_A), (scale * v1, scale * out),
                                       network.gm):
        current = output_cubic(tables, tail) * swing ** 3 / 4
        hand += predict.nodes(network, 3 * tone_hz, source)[1][0] * -current / gm
    found = ideal_harmonic(case, tone_hz, swings=("output",))
    assert abs(found - hand) < 0.01 * abs(hand)


# terms switched off

def test_the_terms_add_as_phasors():
    """With the output cubic the pair's term and the output's add with their phases; their cross term is of fourth
    order in the ideal fingers. At the test tone the two are of a size and more than 90 degrees apart, so that
    their sum is less than their quadrature sum."""
    case = ideal_case(CUBIC)
    pair, common, output = (ideal_harmonic(case, 1e5, swings=(swing,)) for swing in distortion.SWINGS)
    both = ideal_harmonic(case, 1e5)
    assert abs(both - (pair + output + common)) < 0.02 * abs(both)
    assert abs(common) < 1e-3 * abs(both)
    assert abs(both) ** 2 < abs(pair) ** 2 + abs(output) ** 2


def test_without_the_output_cubic_only_the_pair_is_left():
    with_cubic, without = ideal_case(CUBIC), ideal_case(0.0)
    pair = ideal_harmonic(with_cubic, 1e5, swings=("difference",))
    assert abs(ideal_harmonic(without, 1e5) - pair) < 0.01 * abs(pair)


def test_each_ota_on_its_own_adds_to_both():
    case = ideal_case(CUBIC)
    one, two = (ideal_harmonic(case, 1e5, sources=(source,)) for source in distortion.SOURCES)
    both = ideal_harmonic(case, 1e5)
    assert both == pytest.approx(one + two, rel=1e-9)
    # OTA2's error reaches out through s C1 / gm1, below one at three times the tone
    assert 0 < abs(two) < abs(one)


def test_with_no_swing_there_is_no_harmonic():
    case = ideal_case(CUBIC)
    assert abs(ideal_harmonic(case, 1e5, swings=())) < 1e-12 * PEAK
    design, otas, network, tables = case
    with pytest.raises(SpecificationError, match="^HD3: the OTAs give no third harmonic"):
        distortion.third_harmonic(design, otas, network, tables, "tt", 27.0, VDD, 1e5, PEAK, swings=(),
                                  sources=())


@pytest.mark.parametrize("name, keyword", [("swings", ("difference", "drain")), ("sources", ("ota3",))])
def test_an_unknown_term_is_refused(name, keyword):
    with pytest.raises(ValueError, match="is not one of"):
        ideal_harmonic(ideal_case(), 1e5, **{name: keyword})


# the committed design on the device tables

@pytest.fixture(scope="module")
def committed(designed, bias_design, tables, passives):
    """The design with the arrays that the prediction draws, at tt and each temperature, on its trim code."""
    specification = read_specification(Path(__file__).resolve().parent.parent / "specs" / "gmc_lpf.toml")
    prediction = predict.predict(designed, bias_design, specification, tables, passives)
    found = {}
    for temperature in bias.TEMPERATURES_C:
        code = prediction.figures["tt", temperature].trim_code
        otas = predict.otas(designed, bias_design, tables, "tt", temperature, code)
        network = predict.drawn_network(designed, bias_design, prediction.capacitors, specification.load_f, tables,
                                        passives, "tt", temperature, code)[0]
        found[temperature] = (otas, network)
    return designed, specification, found


def committed_harmonic(committed, temperature, tables, **terms):
    design, specification, found = committed
    otas, network = found[temperature]
    return distortion.harmonic(design, otas, network, tables, "tt", temperature, specification.vdd_v,
                               specification.test_hz, specification.test_peak_v, **terms)


def test_the_pair_in_moderate_inversion_is_a_little_more_linear_than_its_tanh(committed, tables):
    """At gm/Id near 24 the pair's cubic lies about 1 dB below the tanh's of the same gm/Id."""
    design, specification, found = committed
    otas, network = found[NOMINAL[1]]
    tanh = predict.third_harmonic(network, [ota.span_v for ota in otas], specification.test_hz,
                                  specification.test_peak_v)
    pair = decibels(committed_harmonic(committed, NOMINAL[1], tables, swings=("difference",)))
    assert -2.0 < pair - tanh < -0.5


def test_the_output_term_partly_cancels_the_pair_and_grows_with_temperature(committed, tables):
    """The gds of the mirror's output device falls steeply between 0.3 and 0.6 V of Vsd, which makes a static cubic
    in OTA1's output voltage. At tt, 27 C it is of a size with the pair's term at the test tone and more than 90
    degrees from it."""
    pair = committed_harmonic(committed, NOMINAL[1], tables, swings=("difference",))
    output = committed_harmonic(committed, NOMINAL[1], tables, swings=("output",))
    both = committed_harmonic(committed, NOMINAL[1], tables)
    assert abs(np.angle(output / pair)) > math.pi / 2
    assert abs(both) < 0.6 * abs(pair)
    outputs = [decibels(committed_harmonic(committed, temperature, tables, swings=("output",)))
               for temperature in bias.TEMPERATURES_C]
    assert outputs == sorted(outputs)
    assert -80 < outputs[1] < -70


# inputs that cannot be used

def garbled(case, what):
    design, otas, network, tables = case
    arguments = dict(design=design, otas=otas, network=network, tables=tables, process="tt", temperature_c=27.0,
                     vdd_v=VDD, tone_hz=1e5, peak_v=PEAK)
    if what == "peak":
        arguments["peak_v"] = -0.1
    elif what == "tone":
        arguments["tone_hz"] = math.nan
    elif what == "gm":
        arguments["network"] = replace(network, gm=(math.nan, network.gm[1]))
    elif what == "tail":
        arguments["otas"] = (replace(otas[0], tail_a=math.nan), otas[1])
    elif what == "count":
        arguments["otas"] = otas[:1]
    elif what == "lengths":
        parts = dict(design.cells[1].parts, tail=Part(NFET, 4, 2, 18))
        arguments["design"] = SimpleNamespace(cells=(design.cells[0], replace(design.cells[1], parts=parts)),
                                              vcm_v=VCM)
    elif what == "process":
        arguments["tables"] = devices.load()
        arguments["process"] = "fs"
    elif what == "temperature":
        arguments["tables"] = devices.load()
        arguments["temperature_c"] = 50.0
    elif what == "vcm":
        arguments["design"] = SimpleNamespace(cells=design.cells, vcm_v=1.19)
    elif what == "supply":
        arguments["vdd_v"] = "1.2"
    return arguments


@pytest.mark.parametrize("what, quantity", [("peak", "test peak"), ("tone", "test tone"), ("gm", "gm1"),
                                            ("tail", "tail current of ota_gm1"), ("count", "HD3"), ("lengths", "HD3"),
                                            ("process", "corner"), ("temperature", "temperature"), ("vcm", "vds"),
                                            ("supply", "supply")])
def test_an_input_that_cannot_be_used_raises(what, quantity):
    """A VCM of 1.19 V leaves the mirror's output device 10 mV, below the drain grid, which is not extrapolated."""
    with pytest.raises(SpecificationError, match=f"^{quantity}"):
        distortion.third_harmonic(**garbled(ideal_case(), what))
