import math

import numpy as np
import pytest

from zarif_sizer.errors import SpecificationError
from zarif_sizer.nodal import solve
from zarif_sizer.prototype import Biquad, butterworth, standard
from zarif_sizer.synthesis import (
    COEFFICIENT_TOLERANCE,
    GENERAL,
    LOWPASS_B,
    SECTIONS,
    TABLE_8_1,
    Sizing,
    get_section,
)

F0 = 1e6
OMEGA0 = 2 * math.pi * F0
Q = 0.9
B1, B0 = OMEGA0 / Q, OMEGA0**2
C = 10e-12
# away from the zeros of the notch targets, at 0.39 f0 (h) and 1.41 f0 (g)
FREQUENCIES = np.array([1e3, 1e5, 5e5, 0.9e6, 1.1e6, 2e6, 1e7])
CAPACITORS = [(C, C), (100e-12, 50e-12), (5e-12, 20e-12)]
TOLERANCE = 1e-6

# one target of each section's form: (a2, a1, a0)
TARGETS = {
    "general": (0.7, 2.0e6, 3.0e13),
    "a": (0.0, 0.0, 2.0 * B0),
    "b": (0.0, 0.0, B0),
    "c": (0.0, 1.5 * B1, 0.0),
    "d": (2.0, 0.0, 0.0),
    "e": (0.0, 3.0e6, 2.0e13),
    "f": (0.0, B0 / B1, B0),
    "g": (0.5, 0.0, B0),
    "h": (2.0, 0.0, 0.3 * B0),
    "i": (1.0, -B1, B0),
}
OTA_COUNTS = {"general": 6, "a": 3, "b": 2, "c": 3, "d": 4, "e": 4, "f": 2, "g": 4, "h": 5, "i": 5}


def target(name):
    a2, a1, a0 = TARGETS[name]
    return Biquad(a2=a2, a1=a1, a0=a0, b1=B1, b0=B0)


def expected_gm(name, biquad, c1, c2):
    """gm of each OTA from the relations of equation 8.12 and Table 8.1, OTA4 taking gm2."""
    a2, a1, a0, b1, b0 = biquad.a2, biquad.a1, biquad.a0, biquad.b1, biquad.b0
    gm1 = c1 * b0 / b1
    if name in ("a", "b", "c", "e", "f"):
        extra = {"a": [c1 * a0 / b1], "b": [], "c": [c2 * a1], "e": [c1 * a0 / b1, c2 * a1], "f": []}[name]
        return [gm1, c2 * b1] + extra
    gm2 = c2 * b1 / a2
    extra = {"d": [], "g": [], "h": [c1 * a0 / b1], "i": [c2 * b1], "general": [c1 * abs(a0) / b1, c2 * abs(a1) / a2]}
    return [gm1, gm2, a2 * gm2, gm2] + extra[name]


def relative(a, b):
    return abs(a - b) / max(abs(b), 1e-300)


# every section against nodal analysis

@pytest.mark.parametrize("c1, c2", CAPACITORS)
@pytest.mark.parametrize("name", list(SECTIONS))
def test_nodal_analysis_gives_the_target(name, c1, c2):
    biquad = target(name)
    sizing = SECTIONS[name].size(biquad, c1, c2)
    for s in 2j * math.pi * FREQUENCIES:
        output = solve(sizing, s).voltages[sizing.topology.output]
        assert relative(output, biquad(s)) < TOLERANCE


@pytest.mark.parametrize("c1, c2", CAPACITORS)
@pytest.mark.parametrize("name", list(SECTIONS))
def test_node_functions_match_nodal_analysis(name, c1, c2):
    section = SECTIONS[name]
    sizing = section.size(target(name), c1, c2)
    network = section.network(sizing)
    for s in 2j * math.pi * FREQUENCIES:
        solution = solve(sizing, s)
        assert relative(network.transfer(s), solution.voltages[sizing.topology.output]) < TOLERANCE
        for k in range(section.ota_count):
            assert relative(network.voltages[k](s), solution.voltages[network.outputs[k]]) < TOLERANCE
            assert relative(network.currents[k](s), solution.currents[k]) < TOLERANCE


@pytest.mark.parametrize("name", list(SECTIONS))
def test_relations(name):
    c1, c2 = 12e-12, 7e-12
    biquad = target(name)
    sizing = SECTIONS[name].size(biquad, c1, c2)
    assert sizing.gm == pytest.approx(expected_gm(name, biquad, c1, c2), rel=1e-12)
    assert sizing.capacitance == (c1, c2)


@pytest.mark.parametrize("name", list(SECTIONS))
def test_ota_count(name):
    section = SECTIONS[name]
    assert section.ota_count == OTA_COUNTS[name]
    sizing = section.size(target(name), C, C)
    network = section.network(sizing)
    assert len(sizing.gm) == len(network.voltages) == len(network.currents) == OTA_COUNTS[name]


@pytest.mark.parametrize("name, constraints", [
    ("b", ("a2 = 0", "a1 = 0", "a0 = b0")),
    ("f", ("a2 = 0", "a1 = b0/b1", "a0 = b0")),
    ("i", ("a2 = 1", "a1 = -b1", "a0 = b0")),
    ("general", ("a2 > 0", "a1 ≠ 0", "a0 ≠ 0")),
])
def test_constraints_are_the_checked_ones(name, constraints):
    assert SECTIONS[name].constraints == constraints


def test_table_has_nine_sections():
    assert [section.name for section in TABLE_8_1] == list("abcdefghi")
    kinds = [section.kind for section in TABLE_8_1]
    assert kinds == ["lowpass", "lowpass", "bandpass", "highpass", "bandpass", "bandpass", "notch", "notch", "allpass"]


@pytest.mark.parametrize("name", list(SECTIONS))
def test_node_functions_take_arrays(name):
    section = SECTIONS[name]
    network = section.network(section.size(target(name), C, C))
    s = 2j * math.pi * FREQUENCIES
    for function in (*network.voltages, *network.currents, network.transfer, *network.inputs.values()):
        assert np.shape(function(s)) == s.shape


# the general structure

@pytest.mark.parametrize("a1", [2.0e6, -2.0e6])
@pytest.mark.parametrize("a0", [3.0e13, -3.0e13])
def test_general_signs(a1, a0):
    biquad = Biquad(a2=0.7, a1=a1, a0=a0, b1=B1, b0=B0)
    sizing = GENERAL.size(biquad, C, C)
    ota5, ota6 = sizing.topology.otas[4:]
    assert (ota5.plus == "vin") == (a0 > 0)
    assert (ota6.minus == "vin") == (a1 > 0)
    network = GENERAL.network(sizing)
    for s in 2j * math.pi * FREQUENCIES:
        assert relative(solve(sizing, s).voltages["out"], biquad(s)) < TOLERANCE
        assert relative(network.transfer(s), biquad(s)) < TOLERANCE


def test_general_reproduces_the_allpass():
    allpass = Biquad(a2=1.0, a1=-B1, a0=B0, b1=B1, b0=B0)
    general = GENERAL.network(GENERAL.size(allpass, C, C))
    minimum = get_section("i").network(get_section("i").size(allpass, C, C))
    for s in 2j * math.pi * FREQUENCIES:
        assert general.transfer(s) == pytest.approx(minimum.transfer(s), rel=1e-12)
        assert abs(general.transfer(s)) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("a2, a1, a0, quantity", [
    (0.0, 2.0e6, 3.0e13, "a2"),
    (-0.7, 2.0e6, 3.0e13, "a2"),
    (0.7, 0.0, 3.0e13, "a1"),
    (0.7, 2.0e6, 0.0, "a0"),
])
def test_general_needs_every_coefficient(a2, a1, a0, quantity):
    with pytest.raises(SpecificationError, match=f"^{quantity}: section \\(general\\)"):
        GENERAL.size(Biquad(a2=a2, a1=a1, a0=a0, b1=B1, b0=B0), C, C)


# the lowpass of the first block

def test_equal_capacitors_at_one_megahertz():
    biquad = butterworth(F0)
    gm1, gm2 = LOWPASS_B.size(biquad, C, C).gm
    assert gm1 == pytest.approx(OMEGA0 * C * biquad.q, rel=1e-12)
    assert gm2 == pytest.approx(2 * gm1, rel=1e-12)
    assert gm1 == pytest.approx(44.4e-6, rel=1e-3)
    assert gm2 == pytest.approx(88.9e-6, rel=1e-3)


def test_lowpass_b_node_functions_of_the_text():
    # H1 = (1 + s Q/ω0) H2, Y1 = gm (1 - H2), Y2 = gm (H1 - H2)
    biquad = butterworth(F0)
    sizing = LOWPASS_B.size(biquad, C, C)
    gm1, gm2 = sizing.gm
    network = LOWPASS_B.network(sizing)
    for s in 2j * math.pi * FREQUENCIES:
        h2 = biquad(s)
        h1 = (1 + s * biquad.q / biquad.omega0) * h2
        assert network.voltages[0](s) == pytest.approx(h1, rel=1e-9)
        assert network.voltages[1](s) == pytest.approx(h2, rel=1e-9)
        assert network.currents[0](s) == pytest.approx(gm1 * (1 - h2), rel=1e-9)
        assert network.currents[1](s) == pytest.approx(gm2 * (h1 - h2), rel=1e-9)


def test_input_nodes_and_the_otas_they_drive():
    network = LOWPASS_B.network(LOWPASS_B.size(butterworth(F0), C, C))
    assert network.drives == {"vin": (1,), "v1": (2,), "out": (1, 2)}
    s = 2j * math.pi * FREQUENCIES
    assert network.inputs["vin"](s) == pytest.approx(np.ones_like(s))
    assert network.inputs["v1"] is network.voltages[0]
    assert network.inputs["out"] is network.voltages[1]


def test_bandpass_f_is_the_lowpass_read_at_v1():
    biquad = target("f")
    f = get_section("f")
    lowpass = LOWPASS_B.network(LOWPASS_B.size(Biquad(0.0, 0.0, B0, B1, B0), C, C))
    bandpass = f.network(f.size(biquad, C, C))
    for s in 2j * math.pi * FREQUENCIES:
        assert bandpass.transfer(s) == pytest.approx(lowpass.voltages[0](s), rel=1e-12)


# forms a section cannot realise

WRONG_KIND = [
    ("a", standard("bandpass", F0, Q), "a1"),
    ("b", butterworth(F0, gain=2.0), "a0"),
    ("b", standard("highpass", F0, Q), "a2"),
    ("c", standard("lowpass", F0, Q), "a0"),
    ("c", Biquad(0.0, -B1, 0.0, B1, B0), "a1"),
    ("d", standard("notch", F0, Q), "a0"),
    ("e", standard("bandpass", F0, Q), "a0"),
    ("e", standard("highpass", F0, Q), "a2"),
    ("f", standard("bandpass", F0, Q), "a1"),
    ("g", standard("notch", F0, Q, gain=2.0), "a0"),
    ("g", standard("allpass", F0, Q), "a1"),
    ("h", standard("lowpass", F0, Q), "a2"),
    ("h", standard("highpass", F0, Q), "a0"),
    ("i", standard("allpass", F0, Q, gain=2.0), "a2"),
    ("i", standard("notch", F0, Q), "a1"),
]


@pytest.mark.parametrize("name, biquad, quantity", WRONG_KIND)
def test_form_the_section_cannot_realise(name, biquad, quantity):
    with pytest.raises(SpecificationError, match=f"^{quantity}: section \\({name}\\) is an? "):
        SECTIONS[name].size(biquad, C, C)


# fixed coefficients, just inside and just past the tolerance
EQUALITIES = [
    ("b", lambda x: Biquad(0.0, 0.0, B0 * x, B1, B0), "a0"),
    ("f", lambda x: Biquad(0.0, B0 / B1 * x, B0, B1, B0), "a1"),
    ("f", lambda x: Biquad(0.0, B0 / B1, B0 * x, B1, B0), "a0"),
    ("g", lambda x: Biquad(0.5, 0.0, B0 * x, B1, B0), "a0"),
    ("i", lambda x: Biquad(x, -B1, B0, B1, B0), "a2"),
    ("i", lambda x: Biquad(1.0, -B1 * x, B0, B1, B0), "a1"),
    ("i", lambda x: Biquad(1.0, -B1, B0 * x, B1, B0), "a0"),
]


@pytest.mark.parametrize("name, make, quantity", EQUALITIES)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_fixed_coefficient_just_past_the_tolerance(name, make, quantity, sign):
    with pytest.raises(SpecificationError, match=f"^{quantity}: "):
        SECTIONS[name].size(make(1 + sign * 2 * COEFFICIENT_TOLERANCE), C, C)


@pytest.mark.parametrize("name, make, quantity", EQUALITIES)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_fixed_coefficient_just_inside_the_tolerance(name, make, quantity, sign):
    assert SECTIONS[name].size(make(1 + sign * 0.5 * COEFFICIENT_TOLERANCE), C, C).section == name


@pytest.mark.parametrize("factor, fails", [(2.0, True), (0.5, False)])
def test_zero_coefficient_against_the_tolerance(factor, fails):
    # a1 of a lowpass counts as zero while a1 ω0 stays under the tolerance times a0
    a1 = factor * COEFFICIENT_TOLERANCE * B0 / OMEGA0
    biquad = Biquad(0.0, a1, B0, B1, B0)
    if fails:
        with pytest.raises(SpecificationError, match="^a1: "):
            LOWPASS_B.size(biquad, C, C)
    else:
        assert LOWPASS_B.size(biquad, C, C).section == "b"


# bad input

@pytest.mark.parametrize("name", list(SECTIONS))
@pytest.mark.parametrize("c1, c2, quantity", [
    (0.0, C, "C1"),
    (-C, C, "C1"),
    (C, 0.0, "C2"),
    (C, -C, "C2"),
    (float("nan"), C, "C1"),
    (C, "10p", "C2"),
])
def test_bad_capacitor(name, c1, c2, quantity):
    with pytest.raises(SpecificationError, match=f"^{quantity}: "):
        SECTIONS[name].size(target(name), c1, c2)


@pytest.mark.parametrize("name", list(SECTIONS))
def test_not_a_biquad(name):
    with pytest.raises(SpecificationError, match="^biquad: "):
        SECTIONS[name].size((0.0, 0.0, B0, B1, B0), C, C)


def test_missing_coefficient():
    with pytest.raises(SpecificationError, match="^a0: "):
        Biquad(a2=0.0, a1=0.0, a0=None, b1=B1, b0=B0)
    with pytest.raises(TypeError, match="b0"):
        Biquad(a2=0.0, a1=0.0, a0=B0, b1=B1)


def test_bad_sizing():
    sizing = LOWPASS_B.size(butterworth(F0), C, C)
    with pytest.raises(SpecificationError, match="^gm2: "):
        LOWPASS_B.network(Sizing("b", (44e-6, 0.0), (C, C), sizing.topology))
    with pytest.raises(SpecificationError, match="^sizing: "):
        LOWPASS_B.network(Sizing("a", sizing.gm, (C, C), sizing.topology))
    with pytest.raises(SpecificationError, match="^sizing: "):
        LOWPASS_B.network(Sizing("b", sizing.gm + (1e-5,), (C, C), sizing.topology))
    with pytest.raises(SpecificationError, match="^sizing: "):
        get_section("c").network(sizing)


@pytest.mark.parametrize("name", ["z", "B", None, "table"])
def test_unknown_section(name):
    with pytest.raises(SpecificationError, match="^section: "):
        get_section(name)
